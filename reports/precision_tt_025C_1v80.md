# Period noise of the loop runs at tt_025C_1v80

The delvto of one measured device of the inv_1 loop was stepped from -1.0 mV to +1.0 mV in 0.1 mV steps on top of its nominal value, 21 runs a sweep, and the period of every run was measured as in the identifiability study (rising crossings of v(n1) at VDD/2, 3 periods skipped and 4 averaged). The devices swept were XPG1 (pass-gate 1) in row na_pg and XPD (pull-down) in row na_pd. Each sweep was repeated at 4 run settings, given as (steps a period, reltol). The maximum time step is the anchor period over the steps, and reltol is written into the deck. (400, 1e-5) is the study's own setting. Generated from stage study run of 2026-12-20 (alto-loop study --workers 8 --runs-per-session 32, 8-core machine; its runs were simulated by earlier runs of the same command at revisions f8597c2 and ad4914a and served from the run cache) at revision 86c0272.

## 1 Figures

A quadratic least-squares fit of period against shift takes out the response, so its residuals hold the noise of the measured period. The period noise is the RMS of those residuals over 18 degrees of freedom (21 points less 3 coefficients). The fitted slope at zero shift times 0.1 mV is the period change of a step. The worst step error is the largest relative difference between a single step's period change and that figure, and the mean step error is that of the mean of all 20 step changes.

The precision rule requires the period noise carried into frequency (sigma_T / T^2) times the 2-norm of the estimate rows of pinv([S | u]) to stay under 0.1 mV. T is the fitted period of the swept row. S and u come from the frequency solve at the nominal state with steps of 2 mV in the 6 solve rows, run at (400, 1e-5), and the 2-norm of those estimate rows is 4.615 mV/MHz.

## 2 Results

Of the 168 sweep runs, 168 came from the run cache and the rest were simulated in this run.

The table below gives one line a sweep. Every run came from the run cache, so no one-core time was measured.

| Steps a period | reltol | Row | Device | Noise (fs) | Noise / T | Worst step error (%) | Mean step error (%) | Step (ps) | Rule figure (mV) | Rule | One-core time a run (s) |
|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---|---:|
| 400 | 1e-5 | na_pg | XPG1 | 13.066 | 3.12e-06 | 2.68 | +0.007 | 1.4286 | 0.00345 | pass |  |
| 400 | 1e-5 | na_pd | XPD | 15.458 | 4.18e-06 | 2.64 | +0.002 | 2.6151 | 0.00522 | pass |  |
| 200 | 1e-5 | na_pg | XPG1 | 40.272 | 9.63e-06 | 7.48 | +0.140 | 1.4282 | 0.01062 | pass |  |
| 200 | 1e-5 | na_pd | XPD | 23.585 | 6.38e-06 | 3.17 | +0.069 | 2.6143 | 0.00796 | pass |  |
| 800 | 1e-5 | na_pg | XPG1 | 7.674 | 1.83e-06 | 1.62 | -0.031 | 1.4279 | 0.00202 | pass |  |
| 800 | 1e-5 | na_pd | XPD | 12.070 | 3.26e-06 | 2.38 | +0.031 | 2.6143 | 0.00408 | pass |  |
| 400 | 1e-4 | na_pg | XPG1 | 343.301 | 8.20e-05 | 54.26 | +0.331 | 1.4331 | 0.09043 | pass |  |
| 400 | 1e-4 | na_pd | XPD | 239.211 | 6.47e-05 | 25.60 | +0.271 | 2.6004 | 0.08065 | pass |  |

## 3 Run settings that meet the rule

Every sweep meets the rule at (400, 1e-5), (200, 1e-5), (800, 1e-5) and (400, 1e-4). The largest rule figure is 0.09043 mV (90.4 % of the limit), in row na_pg at (400, 1e-4).

## 4 Periods against the row table

The table below compares the zero-shift period of each sweep at (400, 1e-5) with the period of its row in the row table.

| Row | Row table (ps) | Zero shift (ps) | Difference (%) |
|---|---:|---:|---:|
| na_pg | 4183.382 | 4183.382 | +0.0000 |
| na_pd | 3697.221 | 3697.221 | +0.0000 |

Every row is within the 0.01 % that the row check allows.
