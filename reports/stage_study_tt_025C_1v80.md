# Stage identifiability study at tt_025C_1v80

The study takes the reconfigurable stage alto_loop__trinv_1 in each loop kind and asks whether the six rows of the solve can tell the three measured devices (PG1, PG2, PD) apart, how much every other transistor and the error of the refined global shifts move their estimates, and whether one Newton update recovers shifts at the corners of the plus or minus 30 mV cube. The solve is in frequency with an offset column of -1/T^2, the image of a time common to every row. S is a central difference of 2 mV, leaks are central differences of plus and minus 1 sigma of the mismatch law, and the common couplings are central differences of plus and minus 5 mV. Generated from stage study run of 2026-12-20 (alto-loop study --compare inv_1 --workers 7 --runs-per-session 32 --report, 8-core machine; every run came from the run cache, simulated by the same command at revision d718615 but for the 60 runs of the resolved leak check, which a script over study.resolved_check_state simulated on the same row table) at revision 1c442e1.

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
| inv_1 | 8.71 | 322.7 | 0.246 | 0.129 | 1.423 | 0.236 | 0.833 | met |
| nor2_2 | 8.93 | 429.6 | 0.241 | 0.120 | not run | not run | 0.770 | met |
| a21oi_1 | 8.86 | 493.2 | 0.234 | 0.114 | not run | not run | 0.730 | met |
| mux2i_1 | 9.02 | 375.4 | 0.229 | 0.196 | not run | not run | 0.722 | met |
| clkinv_4 | 8.84 | 459.1 | 0.246 | 0.119 | not run | not run | 0.826 | met |

The bounds are a condition number of 20, a random error of 0.35 mV at 1 sigma, 1.5 mV on the corner cube in the frequency solve, and a share of 0.20. The T and ln T solves use the same corners with an offset column of 1 and 1/T, and are shown for comparison only. In this run they ran in the inv_1 loop alone, and not in nor2_2, a21oi_1, mux2i_1, clkinv_4.

Missed in this run:

- loop inv_1: the leak-check state moved xstage.xpg1 by 0.3378 mV against 0.3937 mV summed from the leak table (-14.2 %, bound 10 %) (listed on signoff/pending)
- central: loop inv_1: the leak-check state moved xstage.xpg1 by 0.3339 mV against 0.3937 mV summed from the leak table (-15.2 %, bound 10 %) (listed on signoff/pending)
- loop nor2_2: the leak-check state moved xstage.xpg1 by 0.3117 mV against 0.5613 mV summed from the leak table (-44.5 %, bound 10 %) (listed on signoff/pending)
- central: loop nor2_2: the leak-check state moved xstage.xpg1 by 0.3188 mV against 0.5613 mV summed from the leak table (-43.2 %, bound 10 %) (listed on signoff/pending)
- resolved leaks alone, loop nor2_2: the leak-check state moved xstage.xpg1 by 0.2761 mV against 0.3075 mV summed from the leak table (-10.2 %, bound 10 %) (listed on signoff/pending)
- loop a21oi_1: the leak-check state moved xstage.xpg2 by 0.3081 mV against 0.4580 mV summed from the leak table (-32.7 %, bound 10 %) (listed on signoff/pending)
- central: loop a21oi_1: the leak-check state moved xstage.xpg2 by 0.3082 mV against 0.4580 mV summed from the leak table (-32.7 %, bound 10 %) (listed on signoff/pending)
- loop mux2i_1: the leak-check state moved xstage.xpg2 by 0.3069 mV against 0.5658 mV summed from the leak table (-45.8 %, bound 10 %) (listed on signoff/pending)
- central: loop mux2i_1: the leak-check state moved xstage.xpg2 by 0.2830 mV against 0.5658 mV summed from the leak table (-50.0 %, bound 10 %) (listed on signoff/pending)
- resolved leaks alone, loop mux2i_1: the leak-check state moved xstage.xpg2 by 0.2532 mV against 0.2975 mV summed from the leak table (-14.9 %, bound 10 %) (listed on signoff/pending)
- loop clkinv_4: the leak-check state moved xstage.xpg2 by 0.2955 mV against 0.6153 mV summed from the leak table (-52.0 %, bound 10 %) (listed on signoff/pending)
- central: loop clkinv_4: the leak-check state moved xstage.xpg2 by 0.2949 mV against 0.6153 mV summed from the leak table (-52.1 %, bound 10 %) (listed on signoff/pending)
- resolved leaks alone, central, loop clkinv_4: the leak-check state moved xstage.xpg2 by 0.2947 mV against 0.3304 mV summed from the leak table (-10.8 %, bound 10 %) (listed on signoff/pending)

## 3 Sensitivities

S is given in period for reading (ps/mV), though the solve uses it in frequency. The columns are PG1, PG2 and PD.

| Loop | Row | Period (ps) | PG1 | PG2 | PD |
|---|---|---:|---:|---:|---:|
| inv_1 | na_pg | 4143.9 | 14.196 | 0.004 | 3.399 |
| inv_1 | nb_pg | 4143.9 | 0.004 | 14.196 | 3.399 |
| inv_1 | nc_pg | 4159.6 | 8.892 | 8.885 | 4.168 |
| inv_1 | na_pd | 3687.9 | -0.513 | 0.005 | 25.990 |
| inv_1 | nb_pd | 3687.8 | 0.000 | -0.509 | 25.990 |
| inv_1 | nc_pd | 3436.6 | -0.466 | -0.466 | 20.864 |
| nor2_2 | na_pg | 4411.5 | 14.260 | -0.001 | 3.381 |
| nor2_2 | nb_pg | 4411.5 | -0.001 | 14.260 | 3.381 |
| nor2_2 | nc_pg | 4428.9 | 8.914 | 8.914 | 4.162 |
| nor2_2 | na_pd | 3957.3 | -0.523 | -0.000 | 26.153 |
| nor2_2 | nb_pd | 3957.3 | -0.000 | -0.523 | 26.153 |
| nor2_2 | nc_pd | 3707.7 | -0.446 | -0.445 | 21.007 |
| a21oi_1 | na_pg | 4792.0 | 14.151 | -0.002 | 3.404 |
| a21oi_1 | nb_pg | 4792.0 | -0.002 | 14.151 | 3.404 |
| a21oi_1 | nc_pg | 4814.3 | 8.885 | 8.875 | 4.216 |
| a21oi_1 | na_pd | 4340.0 | -0.521 | -0.000 | 25.985 |
| a21oi_1 | nb_pd | 4340.0 | -0.000 | -0.521 | 25.985 |
| a21oi_1 | nc_pd | 4098.0 | -0.467 | -0.467 | 20.872 |
| mux2i_1 | na_pg | 4850.9 | 14.140 | -0.004 | 3.411 |
| mux2i_1 | nb_pg | 4850.9 | -0.010 | 14.145 | 3.411 |
| mux2i_1 | nc_pg | 4873.7 | 8.875 | 8.860 | 4.204 |
| mux2i_1 | na_pd | 4400.0 | -0.539 | -0.000 | 25.992 |
| mux2i_1 | nb_pd | 4400.0 | -0.000 | -0.539 | 26.005 |
| mux2i_1 | nc_pd | 4158.9 | -0.432 | -0.446 | 20.901 |
| clkinv_4 | na_pg | 4049.1 | 14.324 | 0.017 | 3.403 |
| clkinv_4 | nb_pg | 4049.1 | 0.017 | 14.324 | 3.403 |
| clkinv_4 | nc_pg | 4063.6 | 8.956 | 8.962 | 4.191 |
| clkinv_4 | na_pd | 3594.5 | -0.524 | -0.006 | 26.241 |
| clkinv_4 | nb_pd | 3594.5 | -0.006 | -0.514 | 26.241 |
| clkinv_4 | nc_pd | 3342.0 | -0.450 | -0.447 | 21.104 |

## 4 Random error

Every local shift of every loop moves the estimates twice: through its leak into the stage of its own loop, and through the refined global shifts. The nMOS global is the mean of the fifteen measured totals and the pMOS global is solved from the five H periods with the nMOS global held, so both are linear in the local shifts through the loops' own H sensitivities. The two paths are summed device by device before the root sum of squares. The period-noise term is the precision rule's 0.1 mV for each of the two periods of a deviation. The leak noise of the central differences is taken out as the device count times its variance, from the period noise of section 7.

The refined globals' error at 1 sigma is 1.193 mV (nMOS) and 2.932 mV (pMOS).

| Loop | Estimate | Leaks (mV) | Global coupling (mV) | Noise (mV) | Total (mV) | nMOS coupling (mV/mV) | pMOS coupling (mV/mV) | Largest terms |
|---|---|---:|---:|---:|---:|---:|---:|---|
| inv_1 | PG1 | 0.162 | 0.128 | 0.141 | 0.246 | -0.0222 | +0.0444 | inv_1:xstage.xb1p 49%, mux2i_1:xcell5.x2 10%, a21oi_1:xcell5.x2 8% |
| inv_1 | PG2 | 0.161 | 0.128 | 0.141 | 0.246 | -0.0222 | +0.0445 | inv_1:xstage.xb1p 49%, mux2i_1:xcell5.x2 11%, a21oi_1:xcell5.x2 8% |
| inv_1 | PD | 0.060 | 0.049 | 0.141 | 0.160 | -0.0216 | +0.0160 | inv_1:xstage.xb1p 37%, mux2i_1:xcell5.x2 11%, a21oi_1:xcell5.x2 7% |
| nor2_2 | PG1 | 0.160 | 0.118 | 0.141 | 0.241 | -0.0206 | +0.0408 | nor2_2:xstage.xb1p 47%, mux2i_1:xcell5.x2 9%, a21oi_1:xcell5.x2 7% |
| nor2_2 | PG2 | 0.160 | 0.118 | 0.141 | 0.241 | -0.0206 | +0.0408 | nor2_2:xstage.xb1p 47%, mux2i_1:xcell5.x2 9%, a21oi_1:xcell5.x2 7% |
| nor2_2 | PD | 0.059 | 0.040 | 0.141 | 0.158 | -0.0206 | +0.0126 | nor2_2:xstage.xb1p 34%, nor2_2:xstage.xep 8%, mux2i_1:xcell5.x2 7% |
| a21oi_1 | PG1 | 0.151 | 0.125 | 0.141 | 0.234 | -0.0186 | +0.0433 | a21oi_1:xstage.xb1p 42%, mux2i_1:xcell5.x2 11%, a21oi_1:xstage.xb1n 8% |
| a21oi_1 | PG2 | 0.151 | 0.125 | 0.141 | 0.234 | -0.0186 | +0.0433 | a21oi_1:xstage.xb1p 42%, mux2i_1:xcell5.x2 11%, a21oi_1:xstage.xb1n 8% |
| a21oi_1 | PD | 0.058 | 0.043 | 0.141 | 0.156 | -0.0186 | +0.0138 | a21oi_1:xstage.xb1p 22%, a21oi_1:xstage.xb1n 10%, mux2i_1:xcell5.x2 9% |
| mux2i_1 | PG1 | 0.150 | 0.120 | 0.141 | 0.229 | -0.0218 | +0.0415 | mux2i_1:xstage.xb1p 46%, a21oi_1:xcell5.x2 8%, mux2i_1:xcell5.x2 8% |
| mux2i_1 | PG2 | 0.150 | 0.120 | 0.141 | 0.229 | -0.0213 | +0.0415 | mux2i_1:xstage.xb1p 46%, a21oi_1:xcell5.x2 8%, mux2i_1:xcell5.x2 8% |
| mux2i_1 | PD | 0.053 | 0.040 | 0.141 | 0.153 | -0.0211 | +0.0120 | mux2i_1:xstage.xb1p 28%, mux2i_1:xcell4.x8 10%, mux2i_1:xstage.xpu 9% |
| clkinv_4 | PG1 | 0.160 | 0.126 | 0.141 | 0.245 | -0.0204 | +0.0436 | clkinv_4:xstage.xb1p 39%, mux2i_1:xcell5.x2 10%, clkinv_4:xstage.xb1n 9% |
| clkinv_4 | PG2 | 0.161 | 0.126 | 0.141 | 0.246 | -0.0204 | +0.0436 | clkinv_4:xstage.xb1p 39%, mux2i_1:xcell5.x2 10%, clkinv_4:xstage.xb1n 9% |
| clkinv_4 | PD | 0.065 | 0.049 | 0.141 | 0.163 | -0.0197 | +0.0161 | clkinv_4:xstage.xb1p 17%, clkinv_4:xstage.xb1n 13%, mux2i_1:xcell5.x2 9% |

The largest single leaks at 1 sigma are below (mV on PG1, PG2 and PD).

| Loop | Device | Sigma (mV) | PG1 | PG2 | PD |
|---|---|---:|---:|---:|---:|
| inv_1 | xstage.xb1p | 3.89 | +0.1463 | +0.1456 | +0.0487 |
| inv_1 | xstage.xb1n | 3.36 | -0.0417 | -0.0417 | -0.0129 |
| inv_1 | xstage.xpu | 7.10 | +0.0307 | +0.0307 | +0.0162 |
| nor2_2 | xstage.xb1p | 3.89 | +0.1408 | +0.1408 | +0.0454 |
| nor2_2 | xstage.xb1n | 3.36 | -0.0447 | -0.0447 | -0.0132 |
| nor2_2 | xstage.xep | 7.10 | +0.0388 | +0.0388 | +0.0228 |
| a21oi_1 | xstage.xb1p | 3.89 | +0.1293 | +0.1294 | +0.0355 |
| a21oi_1 | xstage.xb1n | 3.36 | -0.0540 | -0.0540 | -0.0225 |
| a21oi_1 | xstage.xpu | 7.10 | +0.0365 | +0.0365 | +0.0182 |
| mux2i_1 | xstage.xb1p | 3.89 | +0.1327 | +0.1328 | +0.0374 |
| mux2i_1 | xstage.xpu | 7.10 | +0.0379 | +0.0379 | +0.0207 |
| mux2i_1 | xstage.xb1n | 3.36 | -0.0337 | -0.0338 | -0.0144 |
| clkinv_4 | xstage.xb1p | 3.89 | +0.1303 | +0.1303 | +0.0357 |
| clkinv_4 | xstage.xb1n | 3.36 | -0.0632 | -0.0632 | -0.0305 |
| clkinv_4 | xstage.xpu | 7.10 | +0.0379 | +0.0379 | +0.0208 |

## 5 Corner cube

Each corner shifts PG1, PG2 and PD by plus or minus 30 mV on top of the global shifts, which are zero for the eight corners and at their plus or minus 10 mV corners for the worst of them. The prediction and S are simulated at the true global shifts, so the cube tests the non-linearity of the update alone, and the error of the globals stands in the random error. Each run of the cube is a transient of 14 nominal periods. The figures are the largest of the three estimate errors.

| Loop | Solve | Worst corner | First estimate (mV) | After one update (mV) | Global corners (mV) |
|---|---|---|---:|---:|---:|
| inv_1 | 1/T | mpp | 7.149 | 0.070 | 0.129 |
| inv_1 | T | ppp | 11.784 | 1.346 | 1.423 |
| inv_1 | ln T | pmp | 7.768 | 0.206 | 0.236 |
| nor2_2 | 1/T | mpp | 7.436 | 0.108 | 0.120 |
| a21oi_1 | 1/T | mpm | 6.914 | 0.099 | 0.114 |
| mux2i_1 | 1/T | pmm | 7.201 | 0.086 | 0.196 |
| clkinv_4 | 1/T | pmp | 7.158 | 0.105 | 0.119 |

## 6 Leak table against a second simulation

Each loop was simulated twice more with every device outside the solve at 1 sigma, each signed to add to the estimate with the largest leak sum, and then with every sign reversed. The estimate of the first state, and half the difference of the two (which drops the even-order terms as the leak table's central differences do), are compared with the signed sum of the leak table (bound 10% for each). A miss of the first alone is the stage's own non-linearity at a state where every device stands at 1 sigma at once.

| Loop | Estimate | Summed leaks (mV) | First state (mV) | Error | Central (mV) | Error |
|---|---|---:|---:|---:|---:|---:|
| inv_1 | PG1 | 0.3937 | 0.3378 | -14.2% | 0.3339 | -15.2% |
| nor2_2 | PG1 | 0.5613 | 0.3117 | -44.5% | 0.3188 | -43.2% |
| a21oi_1 | PG2 | 0.4580 | 0.3081 | -32.7% | 0.3082 | -32.7% |
| mux2i_1 | PG2 | 0.5658 | 0.3069 | -45.8% | 0.2830 | -50.0% |
| clkinv_4 | PG2 | 0.6153 | 0.2955 | -52.0% | 0.2949 | -52.1% |

The same check was run on the resolved leaks alone. Every device whose leak into that estimate lies within 3 sigmas of the leak table's noise of zero stays at zero shift, in the state and in the sum. In the full state each sign follows a leak that holds noise, so every unresolved device adds about 0.8 noise sigmas to the summed table and nothing to the simulated move.

| Loop | Estimate | Devices kept | Noise a leak (mV) | Summed leaks (mV) | State (mV) | Error | Central (mV) | Error |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| inv_1 | PG1 | 7 of 32 | 0.0040 | 0.3050 | 0.3027 | -0.8% | 0.2951 | -3.2% |
| nor2_2 | PG1 | 7 of 62 | 0.0043 | 0.3075 | 0.2761 | -10.2% | 0.2801 | -8.9% |
| a21oi_1 | PG2 | 6 of 52 | 0.0047 | 0.2936 | 0.2651 | -9.7% | 0.2850 | -2.9% |
| mux2i_1 | PG2 | 7 of 72 | 0.0048 | 0.2975 | 0.2532 | -14.9% | 0.2494 | -16.2% |
| clkinv_4 | PG2 | 7 of 72 | 0.0039 | 0.3304 | 0.3070 | -7.1% | 0.2947 | -10.8% |

Where either check missed, the five devices of largest leak into that estimate were shifted two at a time, each at 1 sigma with its sign of the check (plus) and then both reversed (minus). The pair's move of the estimate is set against the sum of its two leaks in the table. The interaction is the plus move less that sum, and its share is taken of the check's own gap (the first state less the summed leaks). Its noise at 1 sigma is the resolution of one state (section 7) with the noise of the two leaks, given where the resolved check ran.

| Loop | Pair | Summed (mV) | Plus (mV) | Minus (mV) | Central (mV) | Interaction (mV) | Its noise (mV) | Share of the gap |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| inv_1 | xstage.xb1p and xstage.xb1n | +0.1880 | +0.1939 | -0.1826 | +0.1882 | +0.0058 | 0.0081 | -10% |
| inv_1 | xstage.xb1p and xstage.xpu | +0.1771 | +0.1740 | -0.1561 | +0.1650 | -0.0031 | 0.0081 | +6% |
| inv_1 | xstage.xb1p and xstage.xep | +0.1751 | +0.1883 | -0.1673 | +0.1778 | +0.0132 | 0.0081 | -24% |
| inv_1 | xstage.xb1p and xstage.xs2n | +0.1749 | +0.1872 | -0.1554 | +0.1713 | +0.0124 | 0.0081 | -22% |
| inv_1 | xstage.xb1n and xstage.xpu | +0.0724 | +0.0781 | -0.0725 | +0.0753 | +0.0056 | 0.0081 | -10% |
| inv_1 | xstage.xb1n and xstage.xep | +0.0704 | +0.0776 | -0.0628 | +0.0702 | +0.0071 | 0.0081 | -13% |
| inv_1 | xstage.xb1n and xstage.xs2n | +0.0702 | +0.0776 | -0.0748 | +0.0762 | +0.0074 | 0.0081 | -13% |
| inv_1 | xstage.xpu and xstage.xep | +0.0594 | +0.0491 | -0.0546 | +0.0519 | -0.0104 | 0.0081 | +19% |
| inv_1 | xstage.xpu and xstage.xs2n | +0.0592 | +0.0544 | -0.0569 | +0.0557 | -0.0048 | 0.0081 | +9% |
| inv_1 | xstage.xep and xstage.xs2n | +0.0572 | +0.0525 | -0.0628 | +0.0576 | -0.0047 | 0.0081 | +8% |
| nor2_2 | xstage.xb1p and xstage.xb1n | +0.1855 | +0.1981 | -0.1713 | +0.1847 | +0.0125 | 0.0087 | -5% |
| nor2_2 | xstage.xb1p and xstage.xep | +0.1796 | +0.1699 | -0.1714 | +0.1707 | -0.0097 | 0.0087 | +4% |
| nor2_2 | xstage.xb1p and xstage.xpu | +0.1678 | +0.1904 | -0.1741 | +0.1823 | +0.0226 | 0.0087 | -9% |
| nor2_2 | xstage.xb1p and xstage.xs2n | +0.1654 | +0.1706 | -0.1769 | +0.1738 | +0.0053 | 0.0087 | -2% |
| nor2_2 | xstage.xb1n and xstage.xep | +0.0835 | +0.0701 | -0.0699 | +0.0700 | -0.0135 | 0.0087 | +5% |
| nor2_2 | xstage.xb1n and xstage.xpu | +0.0717 | +0.0832 | -0.0691 | +0.0761 | +0.0114 | 0.0087 | -5% |
| nor2_2 | xstage.xb1n and xstage.xs2n | +0.0693 | +0.0731 | -0.0644 | +0.0687 | +0.0037 | 0.0087 | -1% |
| nor2_2 | xstage.xep and xstage.xpu | +0.0658 | +0.0615 | -0.0533 | +0.0574 | -0.0043 | 0.0087 | +2% |
| nor2_2 | xstage.xep and xstage.xs2n | +0.0634 | +0.0617 | -0.0642 | +0.0630 | -0.0017 | 0.0087 | +1% |
| nor2_2 | xstage.xpu and xstage.xs2n | +0.0516 | +0.0573 | -0.0499 | +0.0536 | +0.0057 | 0.0087 | -2% |
| a21oi_1 | xstage.xb1p and xstage.xb1n | +0.1834 | +0.1583 | -0.2061 | +0.1822 | -0.0251 | 0.0094 | +17% |
| a21oi_1 | xstage.xb1p and xstage.xpu | +0.1658 | +0.1409 | -0.1911 | +0.1660 | -0.0249 | 0.0094 | +17% |
| a21oi_1 | xstage.xb1p and xstage.xs1n | +0.1616 | +0.1331 | -0.1806 | +0.1569 | -0.0285 | 0.0094 | +19% |
| a21oi_1 | xstage.xb1p and xstage.xep | +0.1556 | +0.1548 | -0.1810 | +0.1679 | -0.0009 | 0.0094 | +1% |
| a21oi_1 | xstage.xb1n and xstage.xpu | +0.0905 | +0.0528 | -0.0848 | +0.0688 | -0.0376 | 0.0094 | +25% |
| a21oi_1 | xstage.xb1n and xstage.xs1n | +0.0862 | +0.0660 | -0.0999 | +0.0830 | -0.0202 | 0.0094 | +13% |
| a21oi_1 | xstage.xb1n and xstage.xep | +0.0803 | +0.0710 | -0.0728 | +0.0719 | -0.0093 | 0.0094 | +6% |
| a21oi_1 | xstage.xpu and xstage.xs1n | +0.0687 | +0.0754 | -0.0693 | +0.0724 | +0.0067 | 0.0094 | -4% |
| a21oi_1 | xstage.xpu and xstage.xep | +0.0628 | +0.0633 | -0.0712 | +0.0673 | +0.0006 | 0.0094 | -0% |
| a21oi_1 | xstage.xs1n and xstage.xep | +0.0585 | +0.0435 | -0.0633 | +0.0534 | -0.0150 | 0.0094 | +10% |
| mux2i_1 | xstage.xb1p and xstage.xpu | +0.1707 | +0.1843 | -0.1474 | +0.1659 | +0.0137 | 0.0097 | -5% |
| mux2i_1 | xstage.xb1p and xstage.xb1n | +0.1666 | +0.1770 | -0.1804 | +0.1787 | +0.0104 | 0.0097 | -4% |
| mux2i_1 | xstage.xb1p and xcell4.x8 | +0.1622 | +0.1494 | -0.1375 | +0.1435 | -0.0128 | 0.0097 | +5% |
| mux2i_1 | xstage.xb1p and xstage.xs1n | +0.1593 | +0.1778 | -0.1596 | +0.1687 | +0.0185 | 0.0097 | -7% |
| mux2i_1 | xstage.xpu and xstage.xb1n | +0.0716 | +0.0704 | -0.0641 | +0.0673 | -0.0012 | 0.0097 | +0% |
| mux2i_1 | xstage.xpu and xcell4.x8 | +0.0673 | +0.0454 | -0.0141 | +0.0298 | -0.0219 | 0.0097 | +8% |
| mux2i_1 | xstage.xpu and xstage.xs1n | +0.0644 | +0.0679 | -0.0339 | +0.0509 | +0.0035 | 0.0097 | -1% |
| mux2i_1 | xstage.xb1n and xcell4.x8 | +0.0632 | +0.0616 | -0.0383 | +0.0499 | -0.0016 | 0.0097 | +1% |
| mux2i_1 | xstage.xb1n and xstage.xs1n | +0.0603 | +0.0773 | -0.0764 | +0.0769 | +0.0170 | 0.0097 | -7% |
| mux2i_1 | xcell4.x8 and xstage.xs1n | +0.0559 | +0.0472 | -0.0693 | +0.0582 | -0.0087 | 0.0097 | +3% |
| clkinv_4 | xstage.xb1p and xstage.xb1n | +0.1935 | +0.1918 | -0.1735 | +0.1826 | -0.0017 | 0.0079 | +1% |
| clkinv_4 | xstage.xb1p and xstage.xpu | +0.1682 | +0.1726 | -0.1554 | +0.1640 | +0.0044 | 0.0079 | -1% |
| clkinv_4 | xstage.xb1p and xstage.xep | +0.1641 | +0.1757 | -0.1714 | +0.1735 | +0.0116 | 0.0079 | -4% |
| clkinv_4 | xstage.xb1p and xstage.xs1n | +0.1629 | +0.1726 | -0.1568 | +0.1647 | +0.0097 | 0.0079 | -3% |
| clkinv_4 | xstage.xb1n and xstage.xpu | +0.1011 | +0.0784 | -0.0730 | +0.0757 | -0.0226 | 0.0079 | +7% |
| clkinv_4 | xstage.xb1n and xstage.xep | +0.0969 | +0.0763 | -0.0764 | +0.0764 | -0.0206 | 0.0079 | +6% |
| clkinv_4 | xstage.xb1n and xstage.xs1n | +0.0957 | +0.0811 | -0.0772 | +0.0792 | -0.0146 | 0.0079 | +5% |
| clkinv_4 | xstage.xpu and xstage.xep | +0.0717 | +0.0704 | -0.0599 | +0.0652 | -0.0012 | 0.0079 | +0% |
| clkinv_4 | xstage.xpu and xstage.xs1n | +0.0705 | +0.0555 | -0.0686 | +0.0621 | -0.0150 | 0.0079 | +5% |
| clkinv_4 | xstage.xep and xstage.xs1n | +0.0663 | +0.0528 | -0.0572 | +0.0550 | -0.0135 | 0.0079 | +4% |

## 7 Period noise

The period noise at the study's settings is 29.34 fs (7.08e-06 of the period), from the precision study run of the same command (reports/precision_tt_025C_1v80.md). Carried into each estimate it gives the resolutions below, and the precision rule's figure is that noise in frequency times the 2-norm of the estimate rows of pinv([S | u]) (bound 0.1 mV).

| Loop | Resolution PG1, PG2, PD (mV) | Rule figure (mV) |
|---|---|---:|
| inv_1 | 0.0057, 0.0057, 0.0043 | 0.0095 |
| nor2_2 | 0.0061, 0.0061, 0.0046 | 0.0102 |
| a21oi_1 | 0.0067, 0.0067, 0.0050 | 0.0110 |
| mux2i_1 | 0.0068, 0.0068, 0.0051 | 0.0113 |
| clkinv_4 | 0.0056, 0.0056, 0.0042 | 0.0093 |

## 8 Against the design study

The design study gave, on scratch decks without the transmission gates and with a column of ones, condition numbers of 7.67 to 7.79, total random errors of 0.238 to 0.286 mV with unrefined globals, worst corner errors of 0.18 to 0.32 mV in 1/T and 1.25 to 1.31 mV in T, and shares of 0.73 to 0.86. Those were starting points, and the figures of section 2 replace them.
