# Period noise of the loop runs at tt_025C_1v80

The delvto of one measured device of the inv_1 loop was stepped from -1.0 mV to +1.0 mV in 0.1 mV steps on top of its nominal value, 21 runs a sweep, and the period of every run was measured as in the identifiability study (rising crossings of v(n1) at VDD/2, 3 periods skipped and 4 averaged). The devices swept were XPG1 (pass-gate 1) in row na_pg and XPD (pull-down) in row na_pd. Each sweep was repeated at 5 run settings, given as (steps a period, reltol). The maximum time step is the anchor period over the steps, and reltol is written into the deck. (200, 1e-5) is the study's own setting. Generated from stage study run of 2026-12-20 (alto-loop study --compare inv_1 --workers 7 --runs-per-session 32 --report, 8-core machine, empty run cache) at revision d718615.

## 1 Figures

A quadratic least-squares fit of period against shift takes out the response, so its residuals hold the noise of the measured period. The period noise is the RMS of those residuals over 18 degrees of freedom (21 points less 3 coefficients). The fitted slope at zero shift times 0.1 mV is the period change of a step. The worst step error is the largest relative difference between a single step's period change and that figure, and the mean step error is that of the mean of all 20 step changes.

The precision rule requires the period noise carried into frequency (sigma_T / T^2) times the 2-norm of the estimate rows of pinv([S | u]) to stay under 0.1 mV. T is the fitted period of the swept row. S and u come from the frequency solve at the nominal state with steps of 2 mV in the 6 solve rows, run at (200, 1e-5), and the 2-norm of those estimate rows is 4.603 mV/MHz.

## 2 Results

Of the 210 sweep runs, 2 came from the run cache and the rest were simulated in this run.

The table below gives one line a sweep. The one-core time a run is the CPU time of the sweep's ngspice session less one model load (6.62 s, measured on a session that loads the study's deck and quits), divided by the runs simulated in it. It is blank where every run of the sweep came from the run cache.

| Steps a period | reltol | Row | Device | Noise (fs) | Noise / T | Worst step error (%) | Mean step error (%) | Step (ps) | Rule figure (mV) | Rule | One-core time a run (s) |
|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---|---:|
| 800 | 1e-5 | na_pg | XPG1 | 10.640 | 2.57e-06 | 2.13 | +0.059 | 1.4179 | 0.00285 | pass | 3.42 |
| 800 | 1e-5 | na_pd | XPD | 8.318 | 2.26e-06 | 1.95 | +0.027 | 2.5998 | 0.00281 | pass | 3.13 |
| 400 | 1e-5 | na_pg | XPG1 | 15.143 | 3.65e-06 | 2.53 | +0.065 | 1.4187 | 0.00406 | pass | 2.40 |
| 400 | 1e-5 | na_pd | XPD | 18.445 | 5.00e-06 | 2.54 | +0.017 | 2.6004 | 0.00624 | pass | 2.03 |
| 200 | 1e-5 | na_pg | XPG1 | 29.342 | 7.08e-06 | 4.86 | +0.057 | 1.4165 | 0.00786 | pass | 1.60 |
| 200 | 1e-5 | na_pd | XPD | 18.625 | 5.05e-06 | 2.20 | +0.057 | 2.5978 | 0.00630 | pass | 1.61 |
| 100 | 1e-5 | na_pg | XPG1 | 56.140 | 1.35e-05 | 18.08 | +0.318 | 1.4180 | 0.01505 | pass | 1.48 |
| 100 | 1e-5 | na_pd | XPD | 50.556 | 1.37e-05 | 3.68 | +0.231 | 2.5972 | 0.01711 | pass | 1.16 |
| 400 | 1e-4 | na_pg | XPG1 | 417.450 | 1.01e-04 | 93.30 | -1.427 | 1.4144 | 0.11174 | miss | 1.45 |
| 400 | 1e-4 | na_pd | XPD | 455.557 | 1.23e-04 | 40.03 | +0.325 | 2.5882 | 0.15390 | miss | 1.32 |

## 3 Run settings that meet the rule

Every sweep meets the rule at (800, 1e-5), (400, 1e-5), (200, 1e-5) and (100, 1e-5). At least one sweep misses it at (400, 1e-4). The largest rule figure is 0.15390 mV (153.9 % of the limit), in row na_pd at (400, 1e-4). The cheapest setting whose rule figure stays within 25% of the limit in every sweep is (100, 1e-5), at 1.32 s a run on one core. The rows run at (200, 1e-5), which is not that setting, for the reason that the loops report gives.

## 4 Periods against the row table

The table below compares the zero-shift period of each sweep at (200, 1e-5) with the period of its row in the row table.

| Row | Row table (ps) | Zero shift (ps) | Difference (%) |
|---|---:|---:|---:|
| na_pg | 4143.884 | 4143.884 | +0.0000 |
| na_pd | 3687.863 | 3687.863 | +0.0000 |

Every row is within the 0.01 % that the row check allows.
