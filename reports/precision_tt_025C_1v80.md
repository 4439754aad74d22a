# Period noise of the loop runs at tt_025C_1v80

The delvto of one measured device of the inv_1 loop was stepped from -1.0 mV to +1.0 mV in 0.1 mV steps on top of its nominal value, 21 runs a sweep, and the period of every run was measured as in the identifiability study (rising crossings of v(n1) at VDD/2, 3 periods skipped and 4 averaged). The devices swept were XPG1 (pass-gate 1) in row na_pg and XPD (pull-down) in row na_pd. Each sweep was repeated at 4 run settings, given as (steps a period, reltol). The maximum time step is the anchor period over the steps, and reltol is written into the deck. (400, 1e-5) is the study's own setting. Generated from precision study run of 2026-12-20 (python script of the helper, 2 workers on an 8-core machine shared with other jobs) at revision e72b3d0 with uncommitted changes.

## 1 Figures

A quadratic least-squares fit of period against shift takes out the response, so its residuals hold the noise of the measured period. The period noise is the RMS of those residuals over 18 degrees of freedom (21 points less 3 coefficients). The fitted slope at zero shift times 0.1 mV is the period change of a step. The worst step error is the largest relative difference between a single step's period change and that figure, and the mean step error is that of the mean of all 20 step changes.

The precision rule requires the period noise carried into frequency (sigma_T / T^2) times the 2-norm of the estimate rows of pinv([S | u]) to stay under 0.1 mV. T is the fitted period of the swept row. S and u come from the frequency solve at the nominal state with steps of 2 mV in the 6 solve rows, run at (400, 1e-5), and the 2-norm of those estimate rows is 4.613 mV/MHz.

## 2 Results

Of the 168 sweep runs, 2 came from the run cache and the rest were simulated in this run.

The table below gives one line a sweep. The one-core time a run is the CPU time of the sweep's ngspice session less one model load (10.16 s, measured on a session that loads the study's deck and quits), divided by the runs simulated in it. It is blank where every run of the sweep came from the run cache.

| Steps a period | reltol | Row | Device | Noise (fs) | Noise / T | Worst step error (%) | Mean step error (%) | Step (ps) | Rule figure (mV) | Rule | One-core time a run (s) |
|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---|---:|
| 400 | 1e-5 | na_pg | XPG1 | 13.967 | 3.34e-06 | 3.68 | -0.012 | 1.4292 | 0.00368 | pass | 2.46 |
| 400 | 1e-5 | na_pd | XPD | 9.832 | 2.66e-06 | 1.78 | +0.018 | 2.6150 | 0.00332 | pass | 2.21 |
| 200 | 1e-5 | na_pg | XPG1 | 28.496 | 6.81e-06 | 4.08 | +0.215 | 1.4295 | 0.00751 | pass | 1.75 |
| 200 | 1e-5 | na_pd | XPD | 27.692 | 7.49e-06 | 4.01 | -0.096 | 2.6174 | 0.00935 | pass | 1.61 |
| 800 | 1e-5 | na_pg | XPG1 | 7.401 | 1.77e-06 | 2.06 | +0.015 | 1.4279 | 0.00195 | pass | 4.13 |
| 800 | 1e-5 | na_pd | XPD | 11.115 | 3.01e-06 | 2.86 | -0.032 | 2.6151 | 0.00375 | pass | 3.49 |
| 400 | 1e-4 | na_pg | XPG1 | 347.783 | 8.31e-05 | 90.85 | +2.617 | 1.4334 | 0.09157 | pass | 1.90 |
| 400 | 1e-4 | na_pd | XPD | 395.891 | 1.07e-04 | 38.33 | -1.059 | 2.6259 | 0.13342 | miss | 1.79 |

## 3 Run settings that meet the rule

Every sweep meets the rule at (400, 1e-5), (200, 1e-5) and (800, 1e-5). At least one sweep misses it at (400, 1e-4). The largest rule figure is 0.13342 mV (133.4 % of the limit), in row na_pd at (400, 1e-4).

## 4 Periods against the row table

The table below compares the zero-shift period of each sweep at (400, 1e-5) with the period of its row in the row table.

| Row | Row table (ps) | Zero shift (ps) | Difference (%) |
|---|---:|---:|---:|
| na_pg | 4096.239 | 4183.373 | +2.1272 |
| na_pd | 3601.890 | 3697.242 | +2.6473 |

Rows na_pg and na_pd differ by more than the 0.01 % that the row check allows, so the swept rows were not at their calibrated operating point. The figures above hold for the rows as run.
