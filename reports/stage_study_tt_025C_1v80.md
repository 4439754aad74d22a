# Stage identifiability study at tt_025C_1v80

The study takes the reconfigurable stage alto_loop__trinv_1 in each loop kind and asks whether the six rows of the solve can tell the three measured devices (PG1, PG2, PD) apart, how much every other transistor and the error of the refined global shifts move their estimates, and whether one Newton update recovers shifts at the corners of the plus or minus 30 mV cube. The solve is in frequency with an offset column of -1/T^2, the image of a time common to every row. S is a central difference of 2 mV, leaks are central differences of plus and minus 1 sigma of the mismatch law, and the common couplings are central differences of plus and minus 5 mV. Generated from stage study run of 2026-12-20 (alto-loop study --workers 8 --runs-per-session 32, 8-core machine; its runs were simulated by earlier runs of the same command at revisions f8597c2 and ad4914a and served from the run cache) at revision 86c0272.

## 1 Families that failed

The stage families below failed in the design study of the design review (DR-1 and its section "Stage study"), in the inv_1 loop on scratch decks. Their figures are that study's and were not run again here.

| Family | Condition number | Random error (PG, PD) | Why it failed |
|---|---:|---:|---|
| pass-gates drive the pull-down's gate | 78 to 13,700 | not taken | the same sum of thresholds in every N topology |
| pass-gates in the discharge path at full gate voltage | 5.5 to 6.2 | not taken | 0.012 to 0.018 ps/mV, and the homogeneous bypass leaked 1 to 9 mV per mV |
| the same, pass-gates' gates at a 1.0 V to 1.3 V bias | 83 to 510 | not taken | the pull-down works at full drive in H and N alike, so the difference against H loses it |
| long-channel series stack (0.5 to 2 um) | 5.7 to 120 | not taken | the bypass, the pull-up and the NAND's pMOS leaked 0.6 to 3.8 mV per mV into the pull-down's estimate |
| pass-gates drive the pull-down's gate, high and low times as two observables | 81 to 160 | not taken | both edges see the same sum of thresholds |
| pull-down gate at A, pass-gates at VB in the discharge path, no buffer | 33.8 | 2.5 mV, 30 mV | the NAND's B-input pMOS leaked 1.1 to 1.9 mV per mV into PD |
| the same with a two-inverter buffer, pass-gates above the pull-down | 13.3 | 0.87 mV, 3.7 mV | PD's column is nearly constant and the offset takes it, and the Newton step diverged on corners with unequal pass-gates |
| the same with the pull-down above the pass-gates | 16.4 | 0.8 mV, 0.75 mV | a global pMOS shift moves the buffer's trip point and every row's discharge time in proportion, 0.066 mV per mV into the pass-gates |

## 2 The stage in five loops

Each figure below was measured in this run on the full cell, with the transmission gates and the calibrated row levels of the row table. The random error is the largest of the three estimates, and the corner figure the largest error after one update over the eight corners at zero globals and the four global corners at the worst of them.

| Loop | Cond. P S | Cond. 3 by 3 | Random error (mV) | Corner, 1/T (mV) | Corner, T (mV) | Corner, ln T (mV) | Least share | Bounds |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| inv_1 | 8.70 | 468.4 | 0.432 | 0.140 | 1.417 | 0.232 | 0.833 | missed |
| nor2_2 | 8.89 | 537.9 | 0.442 | 0.036 | 1.457 | 0.341 | 0.770 | missed |
| a21oi_1 | 8.95 | 435.3 | 0.439 | 0.102 | 1.448 | 0.339 | 0.730 | missed |
| mux2i_1 | 8.99 | 1578.9 | 0.441 | 0.078 | 1.396 | 0.340 | 0.722 | missed |
| clkinv_4 | 8.73 | 413.8 | 0.431 | 0.114 | 1.397 | 0.217 | 0.826 | missed |

The bounds are a condition number of 20, a random error of 0.35 mV at 1 sigma, 1.5 mV on the corner cube in the frequency solve, and a share of 0.20. The T and ln T solves use the same corners with an offset column of 1 and 1/T, and are shown for comparison only.

Missed in this run:

- random error reaches 0.432 mV at 1 sigma in the inv_1 loop (bound 0.35 mV) (listed on signoff/pending)
- random error reaches 0.442 mV at 1 sigma in the nor2_2 loop (bound 0.35 mV) (listed on signoff/pending)
- loop nor2_2: the leak-check state moved xstage.xpg1 by 0.7476 mV against 0.9158 mV summed from the leak table (-18.4 %, bound 10 %) (listed on signoff/pending)
- central: loop nor2_2: the leak-check state moved xstage.xpg1 by 0.7717 mV against 0.9158 mV summed from the leak table (-15.7 %, bound 10 %) (listed on signoff/pending)
- random error reaches 0.439 mV at 1 sigma in the a21oi_1 loop (bound 0.35 mV) (listed on signoff/pending)
- loop a21oi_1: the leak-check state moved xstage.xpg1 by 0.7572 mV against 0.8502 mV summed from the leak table (-10.9 %, bound 10 %) (listed on signoff/pending)
- random error reaches 0.441 mV at 1 sigma in the mux2i_1 loop (bound 0.35 mV) (listed on signoff/pending)
- loop mux2i_1: the leak-check state moved xstage.xpg2 by 0.7696 mV against 0.8640 mV summed from the leak table (-10.9 %, bound 10 %) (listed on signoff/pending)
- central: loop mux2i_1: the leak-check state moved xstage.xpg2 by 0.7757 mV against 0.8640 mV summed from the leak table (-10.2 %, bound 10 %) (listed on signoff/pending)
- random error reaches 0.431 mV at 1 sigma in the clkinv_4 loop (bound 0.35 mV) (listed on signoff/pending)
- loop clkinv_4: the leak-check state moved xstage.xpg2 by 0.8034 mV against 0.9038 mV summed from the leak table (-11.1 %, bound 10 %) (listed on signoff/pending)
- central: loop clkinv_4: the leak-check state moved xstage.xpg2 by 0.7981 mV against 0.9038 mV summed from the leak table (-11.7 %, bound 10 %) (listed on signoff/pending)

## 3 Sensitivities

S is given in period for reading (ps/mV), though the solve uses it in frequency. The columns are PG1, PG2 and PD.

| Loop | Row | Period (ps) | PG1 | PG2 | PD |
|---|---|---:|---:|---:|---:|
| inv_1 | na_pg | 4183.4 | 14.279 | -0.008 | 3.375 |
| inv_1 | nb_pg | 4183.4 | -0.008 | 14.277 | 3.375 |
| inv_1 | nc_pg | 4180.1 | 8.939 | 8.939 | 4.168 |
| inv_1 | na_pd | 3697.2 | -0.511 | 0.000 | 26.155 |
| inv_1 | nb_pd | 3697.2 | 0.000 | -0.511 | 26.155 |
| inv_1 | nc_pd | 3443.8 | -0.458 | -0.458 | 20.991 |
| nor2_2 | na_pg | 4450.2 | 14.337 | -0.002 | 3.372 |
| nor2_2 | nb_pg | 4450.2 | -0.002 | 14.337 | 3.372 |
| nor2_2 | nc_pg | 4450.1 | 9.000 | 9.000 | 4.182 |
| nor2_2 | na_pd | 3966.8 | -0.520 | -0.000 | 26.298 |
| nor2_2 | nb_pd | 3966.8 | -0.000 | -0.520 | 26.298 |
| nor2_2 | nc_pd | 3715.0 | -0.428 | -0.428 | 21.134 |
| a21oi_1 | na_pg | 4830.0 | 14.263 | 0.003 | 3.390 |
| a21oi_1 | nb_pg | 4830.0 | 0.003 | 14.263 | 3.390 |
| a21oi_1 | nc_pg | 4836.2 | 8.940 | 8.940 | 4.184 |
| a21oi_1 | na_pd | 4349.2 | -0.530 | 0.001 | 26.145 |
| a21oi_1 | nb_pd | 4349.2 | 0.001 | -0.530 | 26.145 |
| a21oi_1 | nc_pd | 4105.2 | -0.462 | -0.462 | 21.042 |
| mux2i_1 | na_pg | 4888.9 | 14.248 | 0.009 | 3.364 |
| mux2i_1 | nb_pg | 4888.9 | 0.009 | 14.248 | 3.364 |
| mux2i_1 | nc_pg | 4895.8 | 8.933 | 8.933 | 4.198 |
| mux2i_1 | na_pd | 4409.3 | -0.525 | -0.000 | 26.116 |
| mux2i_1 | nb_pd | 4409.3 | -0.000 | -0.525 | 26.116 |
| mux2i_1 | nc_pd | 4166.1 | -0.446 | -0.446 | 21.023 |
| clkinv_4 | na_pg | 4088.8 | 14.426 | 0.004 | 3.399 |
| clkinv_4 | nb_pg | 4088.8 | -0.002 | 14.426 | 3.395 |
| clkinv_4 | nc_pg | 4084.7 | 9.021 | 9.021 | 4.180 |
| clkinv_4 | na_pd | 3604.8 | -0.526 | -0.000 | 26.442 |
| clkinv_4 | nb_pd | 3604.8 | -0.000 | -0.526 | 26.442 |
| clkinv_4 | nc_pd | 3349.1 | -0.465 | -0.465 | 21.234 |

## 4 Random error

Every local shift of every loop moves the estimates twice: through its leak into the stage of its own loop, and through the refined global shifts. The nMOS global is the mean of the fifteen measured totals and the pMOS global is solved from the five H periods with the nMOS global held, so both are linear in the local shifts through the loops' own H sensitivities. The two paths are summed device by device before the root sum of squares. The period-noise term is the precision rule's 0.1 mV for each of the two periods of a deviation. The leak noise of the central differences is taken out as the device count times its variance, from the period noise of section 7.

The refined globals' error at 1 sigma is 1.233 mV (nMOS) and 2.972 mV (pMOS).

| Loop | Estimate | Leaks (mV) | Global coupling (mV) | Noise (mV) | Total (mV) | nMOS coupling (mV/mV) | pMOS coupling (mV/mV) | Largest terms |
|---|---|---:|---:|---:|---:|---:|---:|---|
| inv_1 | PG1 | 0.389 | 0.133 | 0.141 | 0.432 | -0.0326 | +0.0458 | inv_1:xstage.xs2n 60%, inv_1:xstage.xs1n 17%, inv_1:xstage.xb1p 11% |
| inv_1 | PG2 | 0.389 | 0.133 | 0.141 | 0.432 | -0.0326 | +0.0458 | inv_1:xstage.xs1n 60%, inv_1:xstage.xs2n 17%, inv_1:xstage.xb1p 11% |
| inv_1 | PD | 0.263 | 0.073 | 0.141 | 0.308 | -0.0488 | +0.0194 | inv_1:xstage.xs2n 44%, inv_1:xstage.xs1n 44%, inv_1:xstage.xb1p 2% |
| nor2_2 | PG1 | 0.399 | 0.132 | 0.141 | 0.442 | -0.0344 | +0.0456 | nor2_2:xstage.xs2n 63%, nor2_2:xstage.xs1n 13%, nor2_2:xstage.xb1p 10% |
| nor2_2 | PG2 | 0.399 | 0.132 | 0.141 | 0.442 | -0.0344 | +0.0456 | nor2_2:xstage.xs1n 63%, nor2_2:xstage.xs2n 13%, nor2_2:xstage.xb1p 10% |
| nor2_2 | PD | 0.281 | 0.072 | 0.141 | 0.324 | -0.0498 | +0.0183 | nor2_2:xstage.xs2n 45%, nor2_2:xstage.xs1n 45%, nor2_2:xstage.xb1p 2% |
| a21oi_1 | PG1 | 0.402 | 0.124 | 0.141 | 0.439 | -0.0374 | +0.0424 | a21oi_1:xstage.xs2n 67%, a21oi_1:xstage.xs1n 13%, a21oi_1:xstage.xb1p 10% |
| a21oi_1 | PG2 | 0.402 | 0.124 | 0.141 | 0.439 | -0.0374 | +0.0424 | a21oi_1:xstage.xs1n 67%, a21oi_1:xstage.xs2n 13%, a21oi_1:xstage.xb1p 10% |
| a21oi_1 | PD | 0.288 | 0.070 | 0.141 | 0.328 | -0.0527 | +0.0152 | a21oi_1:xstage.xs2n 46%, a21oi_1:xstage.xs1n 46%, a21oi_1:xstage.xb1p 2% |
| mux2i_1 | PG1 | 0.399 | 0.132 | 0.141 | 0.441 | -0.0374 | +0.0455 | mux2i_1:xstage.xs2n 69%, mux2i_1:xstage.xs1n 11%, mux2i_1:xstage.xb1p 7% |
| mux2i_1 | PG2 | 0.400 | 0.132 | 0.141 | 0.441 | -0.0374 | +0.0455 | mux2i_1:xstage.xs1n 69%, mux2i_1:xstage.xs2n 11%, mux2i_1:xstage.xb1p 8% |
| mux2i_1 | PD | 0.293 | 0.074 | 0.141 | 0.335 | -0.0525 | +0.0181 | mux2i_1:xstage.xs1n 46%, mux2i_1:xstage.xs2n 46%, a21oi_1:xcell5.x2 1% |
| clkinv_4 | PG1 | 0.385 | 0.136 | 0.141 | 0.431 | -0.0325 | +0.0468 | clkinv_4:xstage.xs2n 57%, clkinv_4:xstage.xs1n 17%, clkinv_4:xstage.xb1p 11% |
| clkinv_4 | PG2 | 0.385 | 0.136 | 0.141 | 0.431 | -0.0325 | +0.0468 | clkinv_4:xstage.xs1n 57%, clkinv_4:xstage.xs2n 18%, clkinv_4:xstage.xb1p 11% |
| clkinv_4 | PD | 0.255 | 0.076 | 0.141 | 0.302 | -0.0481 | +0.0210 | clkinv_4:xstage.xs1n 43%, clkinv_4:xstage.xs2n 43%, clkinv_4:xstage.xb1p 3% |

The largest single leaks at 1 sigma are below (mV on PG1, PG2 and PD).

| Loop | Device | Sigma (mV) | PG1 | PG2 | PD |
|---|---|---:|---:|---:|---:|
| inv_1 | xstage.xs1n | 8.67 | +0.1662 | -0.3161 | -0.1817 |
| inv_1 | xstage.xs2n | 8.67 | -0.3161 | +0.1663 | -0.1817 |
| inv_1 | xstage.xb1p | 3.89 | +0.1374 | +0.1374 | +0.0430 |
| nor2_2 | xstage.xs2n | 8.67 | -0.3337 | +0.1528 | -0.1939 |
| nor2_2 | xstage.xs1n | 8.67 | +0.1528 | -0.3337 | -0.1939 |
| nor2_2 | xstage.xb1p | 3.89 | +0.1399 | +0.1399 | +0.0446 |
| a21oi_1 | xstage.xs2n | 8.67 | -0.3404 | +0.1485 | -0.1994 |
| a21oi_1 | xstage.xs1n | 8.67 | +0.1485 | -0.3404 | -0.1994 |
| a21oi_1 | xstage.xb1p | 3.89 | +0.1412 | +0.1412 | +0.0457 |
| mux2i_1 | xstage.xs1n | 8.67 | +0.1388 | -0.3479 | -0.2044 |
| mux2i_1 | xstage.xs2n | 8.67 | -0.3479 | +0.1388 | -0.2044 |
| mux2i_1 | xstage.xb1p | 3.89 | +0.1200 | +0.1227 | +0.0306 |
| clkinv_4 | xstage.xs1n | 8.67 | +0.1703 | -0.3071 | -0.1754 |
| clkinv_4 | xstage.xs2n | 8.67 | -0.3070 | +0.1705 | -0.1752 |
| clkinv_4 | xstage.xb1p | 3.89 | +0.1403 | +0.1403 | +0.0465 |

## 5 Corner cube

Each corner shifts PG1, PG2 and PD by plus or minus 30 mV on top of the global shifts, which are zero for the eight corners and at their plus or minus 10 mV corners for the worst of them. The prediction and S are simulated at the true global shifts, so the cube tests the non-linearity of the update alone, and the error of the globals stands in the random error. Each run of the cube is a transient of 14 nominal periods. The figures are the largest of the three estimate errors.

| Loop | Solve | Worst corner | First estimate (mV) | After one update (mV) | Global corners (mV) |
|---|---|---|---:|---:|---:|
| inv_1 | 1/T | mpp | 7.221 | 0.083 | 0.140 |
| inv_1 | T | ppp | 11.701 | 1.316 | 1.417 |
| inv_1 | ln T | pmm | 7.767 | 0.219 | 0.232 |
| nor2_2 | 1/T | ppm | 2.241 | 0.036 | 0.025 |
| nor2_2 | T | ppp | 11.828 | 1.327 | 1.457 |
| nor2_2 | ln T | pmm | 8.227 | 0.297 | 0.341 |
| a21oi_1 | 1/T | pmm | 7.182 | 0.102 | 0.079 |
| a21oi_1 | T | ppp | 12.005 | 1.392 | 1.448 |
| a21oi_1 | ln T | mpm | 8.358 | 0.339 | 0.284 |
| mux2i_1 | 1/T | mpp | 7.761 | 0.071 | 0.078 |
| mux2i_1 | T | ppp | 11.985 | 1.383 | 1.396 |
| mux2i_1 | ln T | pmm | 8.406 | 0.272 | 0.340 |
| clkinv_4 | 1/T | pmp | 7.187 | 0.102 | 0.114 |
| clkinv_4 | T | ppp | 11.808 | 1.344 | 1.397 |
| clkinv_4 | ln T | mpp | 7.817 | 0.205 | 0.217 |

## 6 Leak table against a second simulation

Each loop was simulated twice more with every device outside the solve at 1 sigma, each signed to add to the estimate with the largest leak sum, and then with every sign reversed. The estimate of the first state, and half the difference of the two (which drops the even-order terms as the leak table's central differences do), are compared with the signed sum of the leak table (bound 10% for each). A miss of the first alone is the stage's own non-linearity at a state where every device stands at 1 sigma at once.

| Loop | Estimate | Summed leaks (mV) | First state (mV) | Error | Central (mV) | Error |
|---|---|---:|---:|---:|---:|---:|
| inv_1 | PG2 | 0.8206 | 0.7914 | -3.6% | 0.7971 | -2.9% |
| nor2_2 | PG1 | 0.9158 | 0.7476 | -18.4% | 0.7717 | -15.7% |
| a21oi_1 | PG1 | 0.8502 | 0.7572 | -10.9% | 0.7718 | -9.2% |
| mux2i_1 | PG2 | 0.8640 | 0.7696 | -10.9% | 0.7757 | -10.2% |
| clkinv_4 | PG2 | 0.9038 | 0.8034 | -11.1% | 0.7981 | -11.7% |

## 7 Period noise

The period noise at the study's settings is 15.46 fs (4.18e-06 of the period), from the precision study run of the same command (reports/precision_tt_025C_1v80.md). Carried into each estimate it gives the resolutions below, and the precision rule's figure is that noise in frequency times the 2-norm of the estimate rows of pinv([S | u]) (bound 0.1 mV).

| Loop | Resolution PG1, PG2, PD (mV) | Rule figure (mV) |
|---|---|---:|
| inv_1 | 0.0034, 0.0034, 0.0025 | 0.0056 |
| nor2_2 | 0.0036, 0.0036, 0.0027 | 0.0060 |
| a21oi_1 | 0.0040, 0.0040, 0.0030 | 0.0066 |
| mux2i_1 | 0.0040, 0.0040, 0.0030 | 0.0067 |
| clkinv_4 | 0.0033, 0.0033, 0.0024 | 0.0054 |

## 8 Against the design study

The design study gave, on scratch decks without the transmission gates and with a column of ones, condition numbers of 7.67 to 7.79, total random errors of 0.238 to 0.286 mV with unrefined globals, worst corner errors of 0.18 to 0.32 mV in 1/T and 1.25 to 1.31 mV in T, and shares of 0.73 to 0.86. Those were starting points, and the figures of section 2 replace them.
