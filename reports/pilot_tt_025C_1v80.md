# Pilot of the estimator at tt_025C_1v80

The pilot runs committed corner chips through the five loops and the estimator with one update, before any drawn chip. In the first 8 chips the three measured totals of every stage stand at one corner of the plus or minus 30 mV cube and the global shifts are zero. The last 4 put each loop's stage at the corner whose error after the update was largest in that loop, with the global shifts at their plus or minus 10 mV corners. In every chip each device outside the solve is shifted by its global plus four times its share of the leak sum's root sum of squares, in its own sigmas, along its leak into the loop's estimate of largest leak sum, so that the outside devices together move that estimate by four times its leak term of the random error to first order. Every total of a chip stays within plus or minus 30 mV, the range of the specification, so the corner chips' measured totals stand at plus or minus 30 mV with the global shifts on the other devices and in the estimator's global steps. The chip files are in tests/cases/pilot. Generated from the pilot run of 2026-12-20 at revision bba7673 (alto-loop chips --pilot --out tests/cases/pilot --workers 7 --runs build/runs/pilot, on an 8-core machine beside one single-worker estimator run), written again from its cached runs at revision bd89c16.

Each run lasts the settling and measured periods plus two, nine periods of its own state's period predicted to first order from S at the nominal state.

## 1 Summary

The largest errors over every shift of every chip are below, against the bound of 3 mV on each recovered total.

| Shifts | Largest error before the update (mV) | Largest error after it (mV) | Beyond 1.5 mV | Beyond 3 mV |
|---:|---:|---:|---:|---:|
| 180 | 7.441 | 2.097 | 4 | 0 |

The stage's requirements bound the error after one update at the cube's corners to 1.5 mV, which the stage study measured with the injected global shifts as the prediction's base. Here the base is the refined globals of the chain. The refined nMOS global is the mean of the 15 measured totals, and in a corner chip those totals share one corner, so it stands up to 35.4 mV from the injected global in these chips, and its coupling enters every estimate through the update's prediction. Section 2 gives the refined globals chip by chip.

The worst corner of each loop, and the estimate into which its outside devices were placed, are below.

| Loop | Worst corner (PG1, PG2, PD) | Outside devices placed along |
|---|---|---|
| inv_1 | --- | xstage.xpg1 |
| nor2_2 | --- | xstage.xpg1 |
| a21oi_1 | --- | xstage.xpg2 |
| mux2i_1 | --+ | xstage.xpg2 |
| clkinv_4 | --- | xstage.xpg2 |

## 2 Chips

Each chip's global shifts as injected, from the H periods (coarse) and after the first solve (refined), are below with its largest errors.

| Chip | Global n (mV) | Global p (mV) | Coarse n, p (mV) | Refined n, p (mV) | Updates | Largest before (mV) | Largest after (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|
| pilot_ppp | +0.0 | +0.0 | +1.49, +0.23 | +29.69, +22.44 | 1 | 1.059 | 0.742 |
| pilot_ppm | +0.0 | +0.0 | -5.39, -2.07 | +12.39, +11.94 | 1 | 3.488 | 0.426 |
| pilot_pmp | +0.0 | +0.0 | -4.39, -1.39 | +4.71, +5.78 | 1 | 7.441 | 0.572 |
| pilot_pmm | +0.0 | +0.0 | -11.46, -3.78 | -15.01, -6.58 | 1 | 7.038 | 0.844 |
| pilot_mpp | +0.0 | +0.0 | -4.64, -1.61 | +4.70, +5.75 | 1 | 7.384 | 0.617 |
| pilot_mpm | +0.0 | +0.0 | -11.54, -3.85 | -15.01, -6.59 | 1 | 7.130 | 0.796 |
| pilot_mmp | +0.0 | +0.0 | -10.06, -3.14 | -8.28, -1.74 | 1 | 2.665 | 1.087 |
| pilot_mmm | +0.0 | +0.0 | -16.86, -5.28 | -29.66, -15.36 | 1 | 1.108 | 1.164 |
| pilot_worst_gpp | +10.0 | +10.0 | -17.16, -3.01 | -25.36, -9.48 | 1 | 2.668 | 2.097 |
| pilot_worst_gpm | +10.0 | -10.0 | -17.80, -23.37 | -25.23, -29.21 | 1 | 3.036 | 2.016 |
| pilot_worst_gmp | -10.0 | +10.0 | -30.85, -1.20 | -24.88, +3.49 | 1 | 2.390 | 1.396 |
| pilot_worst_gmm | -10.0 | -10.0 | -31.18, -21.15 | -24.96, -16.25 | 1 | 2.563 | 1.395 |

## 3 Condition numbers

The 2-norm condition number of P S of every solve, and of the plain 3 by 3 S of the pass-gate rows in the update, are below.

| Solve | Least | Median | Greatest |
|---|---:|---:|---:|
| first, S at the nominal state | 8.65 | 9.44 | 10.75 |
| update, S at the first estimates | 5.52 | 9.65 | 16.78 |
| pass-gate 3 by 3 in the update | 75.53 | 173.30 | 966.88 |

## 4 Every shift

Every recovered total is below against the injected one. The errors are the estimate less the injected total.

| Chip | Loop | Device | Injected (mV) | First (mV) | Updated (mV) | Error before (mV) | Error after (mV) |
|---|---|---|---:|---:|---:|---:|---:|
| pilot_ppp | inv_1 | xstage.xpg1 | +30.000 | +28.982 | +30.355 | -1.018 | +0.355 |
| pilot_ppp | inv_1 | xstage.xpg2 | +30.000 | +28.945 | +30.320 | -1.055 | +0.320 |
| pilot_ppp | inv_1 | xstage.xpd | +30.000 | +29.357 | +30.665 | -0.643 | +0.665 |
| pilot_ppp | nor2_2 | xstage.xpg1 | +30.000 | +29.682 | +30.343 | -0.318 | +0.343 |
| pilot_ppp | nor2_2 | xstage.xpg2 | +30.000 | +29.646 | +30.311 | -0.354 | +0.311 |
| pilot_ppp | nor2_2 | xstage.xpd | +30.000 | +30.033 | +30.674 | +0.033 | +0.674 |
| pilot_ppp | a21oi_1 | xstage.xpg1 | +30.000 | +29.734 | +30.365 | -0.266 | +0.365 |
| pilot_ppp | a21oi_1 | xstage.xpg2 | +30.000 | +29.775 | +30.405 | -0.225 | +0.405 |
| pilot_ppp | a21oi_1 | xstage.xpd | +30.000 | +30.549 | +30.742 | +0.549 | +0.742 |
| pilot_ppp | mux2i_1 | xstage.xpg1 | +30.000 | +30.271 | +30.310 | +0.271 | +0.310 |
| pilot_ppp | mux2i_1 | xstage.xpg2 | +30.000 | +30.311 | +30.350 | +0.311 | +0.350 |
| pilot_ppp | mux2i_1 | xstage.xpd | +30.000 | +30.935 | +30.698 | +0.935 | +0.698 |
| pilot_ppp | clkinv_4 | xstage.xpg1 | +30.000 | +28.941 | +30.274 | -1.059 | +0.274 |
| pilot_ppp | clkinv_4 | xstage.xpg2 | +30.000 | +28.987 | +30.321 | -1.013 | +0.321 |
| pilot_ppp | clkinv_4 | xstage.xpd | +30.000 | +29.237 | +30.670 | -0.763 | +0.670 |
| pilot_ppm | inv_1 | xstage.xpg1 | +30.000 | +32.550 | +30.331 | +2.550 | +0.331 |
| pilot_ppm | inv_1 | xstage.xpg2 | +30.000 | +32.503 | +30.286 | +2.503 | +0.286 |
| pilot_ppm | inv_1 | xstage.xpd | -30.000 | -29.600 | -29.631 | +0.400 | +0.369 |
| pilot_ppm | nor2_2 | xstage.xpg1 | +30.000 | +33.100 | +30.324 | +3.100 | +0.324 |
| pilot_ppm | nor2_2 | xstage.xpg2 | +30.000 | +33.059 | +30.285 | +3.059 | +0.285 |
| pilot_ppm | nor2_2 | xstage.xpd | -30.000 | -28.709 | -29.674 | +1.291 | +0.326 |
| pilot_ppm | a21oi_1 | xstage.xpg1 | +30.000 | +33.009 | +30.317 | +3.009 | +0.317 |
| pilot_ppm | a21oi_1 | xstage.xpg2 | +30.000 | +33.059 | +30.361 | +3.059 | +0.361 |
| pilot_ppm | a21oi_1 | xstage.xpd | -30.000 | -28.312 | -29.630 | +1.688 | +0.370 |
| pilot_ppm | mux2i_1 | xstage.xpg1 | +30.000 | +33.439 | +30.312 | +3.439 | +0.312 |
| pilot_ppm | mux2i_1 | xstage.xpg2 | +30.000 | +33.488 | +30.351 | +3.488 | +0.351 |
| pilot_ppm | mux2i_1 | xstage.xpd | -30.000 | -27.876 | -29.574 | +2.124 | +0.426 |
| pilot_ppm | clkinv_4 | xstage.xpg1 | +30.000 | +32.826 | +30.353 | +2.826 | +0.353 |
| pilot_ppm | clkinv_4 | xstage.xpg2 | +30.000 | +32.874 | +30.392 | +2.874 | +0.392 |
| pilot_ppm | clkinv_4 | xstage.xpd | -30.000 | -29.528 | -29.666 | +0.472 | +0.334 |
| pilot_pmp | inv_1 | xstage.xpg1 | +30.000 | +23.398 | +30.319 | -6.602 | +0.319 |
| pilot_pmp | inv_1 | xstage.xpg2 | -30.000 | -34.266 | -29.447 | -4.266 | +0.553 |
| pilot_pmp | inv_1 | xstage.xpd | +30.000 | +25.888 | +30.061 | -4.112 | +0.061 |
| pilot_pmp | nor2_2 | xstage.xpg1 | +30.000 | +23.117 | +30.289 | -6.883 | +0.289 |
| pilot_pmp | nor2_2 | xstage.xpg2 | -30.000 | -34.670 | -29.498 | -4.670 | +0.502 |
| pilot_pmp | nor2_2 | xstage.xpd | +30.000 | +25.913 | +30.060 | -4.087 | +0.060 |
| pilot_pmp | a21oi_1 | xstage.xpg1 | +30.000 | +22.559 | +30.294 | -7.441 | +0.294 |
| pilot_pmp | a21oi_1 | xstage.xpg2 | -30.000 | -35.434 | -29.428 | -5.434 | +0.572 |
| pilot_pmp | a21oi_1 | xstage.xpd | +30.000 | +26.060 | +30.091 | -3.940 | +0.091 |
| pilot_pmp | mux2i_1 | xstage.xpg1 | +30.000 | +22.576 | +30.231 | -7.424 | +0.231 |
| pilot_pmp | mux2i_1 | xstage.xpg2 | -30.000 | -35.408 | -29.482 | -5.408 | +0.518 |
| pilot_pmp | mux2i_1 | xstage.xpd | +30.000 | +26.086 | +30.045 | -3.914 | +0.045 |
| pilot_pmp | clkinv_4 | xstage.xpg1 | +30.000 | +23.332 | +30.251 | -6.668 | +0.251 |
| pilot_pmp | clkinv_4 | xstage.xpg2 | -30.000 | -34.170 | -29.478 | -4.170 | +0.522 |
| pilot_pmp | clkinv_4 | xstage.xpd | +30.000 | +25.667 | +30.085 | -4.333 | +0.085 |
| pilot_pmm | inv_1 | xstage.xpg1 | +30.000 | +25.863 | +29.892 | -4.137 | -0.108 |
| pilot_pmm | inv_1 | xstage.xpg2 | -30.000 | -36.503 | -29.247 | -6.503 | +0.753 |
| pilot_pmm | inv_1 | xstage.xpd | -30.000 | -33.868 | -29.579 | -3.868 | +0.421 |
| pilot_pmm | nor2_2 | xstage.xpg1 | +30.000 | +25.418 | +29.918 | -4.582 | -0.082 |
| pilot_pmm | nor2_2 | xstage.xpg2 | -30.000 | -36.702 | -29.251 | -6.702 | +0.749 |
| pilot_pmm | nor2_2 | xstage.xpd | -30.000 | -33.703 | -29.605 | -3.703 | +0.395 |
| pilot_pmm | a21oi_1 | xstage.xpg1 | +30.000 | +24.936 | +29.915 | -5.064 | -0.085 |
| pilot_pmm | a21oi_1 | xstage.xpg2 | -30.000 | -36.952 | -29.156 | -6.952 | +0.844 |
| pilot_pmm | a21oi_1 | xstage.xpd | -30.000 | -33.596 | -29.593 | -3.596 | +0.407 |
| pilot_pmm | mux2i_1 | xstage.xpg1 | +30.000 | +24.772 | +29.787 | -5.228 | -0.213 |
| pilot_pmm | mux2i_1 | xstage.xpg2 | -30.000 | -37.038 | -29.315 | -7.038 | +0.685 |
| pilot_pmm | mux2i_1 | xstage.xpd | -30.000 | -33.589 | -29.734 | -3.589 | +0.266 |
| pilot_pmm | clkinv_4 | xstage.xpg1 | +30.000 | +26.023 | +29.925 | -3.977 | -0.075 |
| pilot_pmm | clkinv_4 | xstage.xpg2 | -30.000 | -36.355 | -29.179 | -6.355 | +0.821 |
| pilot_pmm | clkinv_4 | xstage.xpd | -30.000 | -33.928 | -29.546 | -3.928 | +0.454 |
| pilot_mpp | inv_1 | xstage.xpg1 | -30.000 | -34.238 | -29.409 | -4.238 | +0.591 |
| pilot_mpp | inv_1 | xstage.xpg2 | +30.000 | +23.337 | +30.250 | -6.663 | +0.250 |
| pilot_mpp | inv_1 | xstage.xpd | +30.000 | +25.845 | +30.047 | -4.155 | +0.047 |
| pilot_mpp | nor2_2 | xstage.xpg1 | -30.000 | -34.616 | -29.471 | -4.616 | +0.529 |
| pilot_mpp | nor2_2 | xstage.xpg2 | +30.000 | +23.083 | +30.228 | -6.917 | +0.228 |
| pilot_mpp | nor2_2 | xstage.xpd | +30.000 | +25.905 | +30.046 | -4.095 | +0.046 |
| pilot_mpp | a21oi_1 | xstage.xpg1 | -30.000 | -35.422 | -29.407 | -5.422 | +0.593 |
| pilot_mpp | a21oi_1 | xstage.xpg2 | +30.000 | +22.672 | +30.386 | -7.328 | +0.386 |
| pilot_mpp | a21oi_1 | xstage.xpd | +30.000 | +26.087 | +30.120 | -3.913 | +0.120 |
| pilot_mpp | mux2i_1 | xstage.xpg1 | -30.000 | -35.475 | -29.383 | -5.475 | +0.617 |
| pilot_mpp | mux2i_1 | xstage.xpg2 | +30.000 | +22.616 | +30.362 | -7.384 | +0.362 |
| pilot_mpp | mux2i_1 | xstage.xpd | +30.000 | +26.077 | +30.101 | -3.923 | +0.101 |
| pilot_mpp | clkinv_4 | xstage.xpg1 | -30.000 | -34.274 | -29.549 | -4.274 | +0.451 |
| pilot_mpp | clkinv_4 | xstage.xpg2 | +30.000 | +23.323 | +30.288 | -6.677 | +0.288 |
| pilot_mpp | clkinv_4 | xstage.xpd | +30.000 | +25.617 | +30.078 | -4.383 | +0.078 |
| pilot_mpm | inv_1 | xstage.xpg1 | -30.000 | -36.438 | -29.227 | -6.438 | +0.773 |
| pilot_mpm | inv_1 | xstage.xpg2 | +30.000 | +25.826 | +29.833 | -4.174 | -0.167 |
| pilot_mpm | inv_1 | xstage.xpd | -30.000 | -33.883 | -29.603 | -3.883 | +0.397 |
| pilot_mpm | nor2_2 | xstage.xpg1 | -30.000 | -36.644 | -29.211 | -6.644 | +0.789 |
| pilot_mpm | nor2_2 | xstage.xpg2 | +30.000 | +25.387 | +29.870 | -4.613 | -0.130 |
| pilot_mpm | nor2_2 | xstage.xpd | -30.000 | -33.703 | -29.618 | -3.703 | +0.382 |
| pilot_mpm | a21oi_1 | xstage.xpg1 | -30.000 | -36.937 | -29.247 | -6.937 | +0.753 |
| pilot_mpm | a21oi_1 | xstage.xpg2 | +30.000 | +25.067 | +29.943 | -4.933 | -0.057 |
| pilot_mpm | a21oi_1 | xstage.xpd | -30.000 | -33.550 | -29.614 | -3.550 | +0.386 |
| pilot_mpm | mux2i_1 | xstage.xpg1 | -30.000 | -37.130 | -29.335 | -7.130 | +0.665 |
| pilot_mpm | mux2i_1 | xstage.xpg2 | +30.000 | +24.802 | +29.860 | -5.198 | -0.140 |
| pilot_mpm | mux2i_1 | xstage.xpd | -30.000 | -33.608 | -29.676 | -3.608 | +0.324 |
| pilot_mpm | clkinv_4 | xstage.xpg1 | -30.000 | -36.451 | -29.204 | -6.451 | +0.796 |
| pilot_mpm | clkinv_4 | xstage.xpg2 | +30.000 | +26.040 | +29.988 | -3.960 | -0.012 |
| pilot_mpm | clkinv_4 | xstage.xpd | -30.000 | -33.967 | -29.524 | -3.967 | +0.476 |
| pilot_mmp | inv_1 | xstage.xpg1 | -30.000 | -27.335 | -28.915 | +2.665 | +1.085 |
| pilot_mmp | inv_1 | xstage.xpg2 | -30.000 | -27.387 | -28.971 | +2.613 | +1.029 |
| pilot_mmp | inv_1 | xstage.xpd | +30.000 | +29.979 | +29.803 | -0.021 | -0.197 |
| pilot_mmp | nor2_2 | xstage.xpg1 | -30.000 | -27.508 | -28.975 | +2.492 | +1.025 |
| pilot_mmp | nor2_2 | xstage.xpg2 | -30.000 | -27.554 | -29.036 | +2.446 | +0.964 |
| pilot_mmp | nor2_2 | xstage.xpd | +30.000 | +30.107 | +29.794 | +0.107 | -0.206 |
| pilot_mmp | a21oi_1 | xstage.xpg1 | -30.000 | -27.589 | -28.976 | +2.411 | +1.024 |
| pilot_mmp | a21oi_1 | xstage.xpg2 | -30.000 | -27.533 | -28.913 | +2.467 | +1.087 |
| pilot_mmp | a21oi_1 | xstage.xpd | +30.000 | +30.766 | +29.829 | +0.766 | -0.171 |
| pilot_mmp | mux2i_1 | xstage.xpg1 | -30.000 | -27.629 | -28.997 | +2.371 | +1.003 |
| pilot_mmp | mux2i_1 | xstage.xpg2 | -30.000 | -27.576 | -28.945 | +2.424 | +1.055 |
| pilot_mmp | mux2i_1 | xstage.xpd | +30.000 | +30.751 | +29.784 | +0.751 | -0.216 |
| pilot_mmp | clkinv_4 | xstage.xpg1 | -30.000 | -27.629 | -29.089 | +2.371 | +0.911 |
| pilot_mmp | clkinv_4 | xstage.xpg2 | -30.000 | -27.572 | -29.028 | +2.428 | +0.972 |
| pilot_mmp | clkinv_4 | xstage.xpd | +30.000 | +29.535 | +29.826 | -0.465 | -0.174 |
| pilot_mmm | inv_1 | xstage.xpg1 | -30.000 | -29.923 | -28.836 | +0.077 | +1.164 |
| pilot_mmm | inv_1 | xstage.xpg2 | -30.000 | -29.981 | -28.892 | +0.019 | +1.108 |
| pilot_mmm | inv_1 | xstage.xpd | -30.000 | -29.848 | -29.429 | +0.152 | +0.571 |
| pilot_mmm | nor2_2 | xstage.xpg1 | -30.000 | -29.826 | -28.870 | +0.174 | +1.130 |
| pilot_mmm | nor2_2 | xstage.xpg2 | -30.000 | -29.871 | -28.912 | +0.129 | +1.088 |
| pilot_mmm | nor2_2 | xstage.xpd | -30.000 | -29.580 | -29.455 | +0.420 | +0.545 |
| pilot_mmm | a21oi_1 | xstage.xpg1 | -30.000 | -29.203 | -28.972 | +0.797 | +1.028 |
| pilot_mmm | a21oi_1 | xstage.xpg2 | -30.000 | -29.138 | -28.905 | +0.862 | +1.095 |
| pilot_mmm | a21oi_1 | xstage.xpd | -30.000 | -28.892 | -29.531 | +1.108 | +0.469 |
| pilot_mmm | mux2i_1 | xstage.xpg1 | -30.000 | -29.430 | -29.021 | +0.570 | +0.979 |
| pilot_mmm | mux2i_1 | xstage.xpg2 | -30.000 | -29.371 | -28.964 | +0.629 | +1.036 |
| pilot_mmm | mux2i_1 | xstage.xpd | -30.000 | -29.022 | -29.581 | +0.978 | +0.419 |
| pilot_mmm | clkinv_4 | xstage.xpg1 | -30.000 | -30.340 | -28.905 | -0.340 | +1.095 |
| pilot_mmm | clkinv_4 | xstage.xpg2 | -30.000 | -30.281 | -28.849 | -0.281 | +1.151 |
| pilot_mmm | clkinv_4 | xstage.xpd | -30.000 | -30.219 | -29.416 | -0.219 | +0.584 |
| pilot_worst_gpp | inv_1 | xstage.xpg1 | -30.000 | -29.777 | -28.725 | +0.223 | +1.275 |
| pilot_worst_gpp | inv_1 | xstage.xpg2 | -30.000 | -29.846 | -28.796 | +0.154 | +1.204 |
| pilot_worst_gpp | inv_1 | xstage.xpd | -30.000 | -29.908 | -29.434 | +0.092 | +0.566 |
| pilot_worst_gpp | nor2_2 | xstage.xpg1 | -30.000 | -29.702 | -28.812 | +0.298 | +1.188 |
| pilot_worst_gpp | nor2_2 | xstage.xpg2 | -30.000 | -29.761 | -28.868 | +0.239 | +1.132 |
| pilot_worst_gpp | nor2_2 | xstage.xpd | -30.000 | -29.659 | -29.502 | +0.341 | +0.498 |
| pilot_worst_gpp | a21oi_1 | xstage.xpg1 | -30.000 | -29.118 | -28.888 | +0.882 | +1.112 |
| pilot_worst_gpp | a21oi_1 | xstage.xpg2 | -30.000 | -29.043 | -28.821 | +0.957 | +1.179 |
| pilot_worst_gpp | a21oi_1 | xstage.xpd | -30.000 | -28.995 | -29.562 | +1.005 | +0.438 |
| pilot_worst_gpp | mux2i_1 | xstage.xpg1 | -30.000 | -27.396 | -27.976 | +2.604 | +2.024 |
| pilot_worst_gpp | mux2i_1 | xstage.xpg2 | -30.000 | -27.332 | -27.903 | +2.668 | +2.097 |
| pilot_worst_gpp | mux2i_1 | xstage.xpd | +30.000 | +30.574 | +29.197 | +0.574 | -0.803 |
| pilot_worst_gpp | clkinv_4 | xstage.xpg1 | -30.000 | -30.163 | -28.812 | -0.163 | +1.188 |
| pilot_worst_gpp | clkinv_4 | xstage.xpg2 | -30.000 | -30.086 | -28.735 | -0.086 | +1.265 |
| pilot_worst_gpp | clkinv_4 | xstage.xpd | -30.000 | -30.233 | -29.423 | -0.233 | +0.577 |
| pilot_worst_gpm | inv_1 | xstage.xpg1 | -30.000 | -29.617 | -28.732 | +0.383 | +1.268 |
| pilot_worst_gpm | inv_1 | xstage.xpg2 | -30.000 | -29.683 | -28.801 | +0.317 | +1.199 |
| pilot_worst_gpm | inv_1 | xstage.xpd | -30.000 | -29.735 | -29.451 | +0.265 | +0.549 |
| pilot_worst_gpm | nor2_2 | xstage.xpg1 | -30.000 | -29.496 | -28.781 | +0.504 | +1.219 |
| pilot_worst_gpm | nor2_2 | xstage.xpg2 | -30.000 | -29.550 | -28.858 | +0.450 | +1.142 |
| pilot_worst_gpm | nor2_2 | xstage.xpd | -30.000 | -29.457 | -29.522 | +0.543 | +0.478 |
| pilot_worst_gpm | a21oi_1 | xstage.xpg1 | -30.000 | -28.939 | -28.927 | +1.061 | +1.073 |
| pilot_worst_gpm | a21oi_1 | xstage.xpg2 | -30.000 | -28.865 | -28.844 | +1.135 | +1.156 |
| pilot_worst_gpm | a21oi_1 | xstage.xpd | -30.000 | -28.844 | -29.604 | +1.156 | +0.396 |
| pilot_worst_gpm | mux2i_1 | xstage.xpg1 | -30.000 | -27.017 | -28.048 | +2.983 | +1.952 |
| pilot_worst_gpm | mux2i_1 | xstage.xpg2 | -30.000 | -26.964 | -27.984 | +3.036 | +2.016 |
| pilot_worst_gpm | mux2i_1 | xstage.xpd | +30.000 | +29.694 | +29.204 | -0.306 | -0.796 |
| pilot_worst_gpm | clkinv_4 | xstage.xpg1 | -30.000 | -29.976 | -28.789 | +0.024 | +1.211 |
| pilot_worst_gpm | clkinv_4 | xstage.xpg2 | -30.000 | -29.903 | -28.716 | +0.097 | +1.284 |
| pilot_worst_gpm | clkinv_4 | xstage.xpd | -30.000 | -30.039 | -29.410 | -0.039 | +0.590 |
| pilot_worst_gmp | inv_1 | xstage.xpg1 | -30.000 | -28.781 | -29.068 | +1.219 | +0.932 |
| pilot_worst_gmp | inv_1 | xstage.xpg2 | -30.000 | -28.832 | -29.121 | +1.168 | +0.879 |
| pilot_worst_gmp | inv_1 | xstage.xpd | -30.000 | -29.334 | -29.470 | +0.666 | +0.530 |
| pilot_worst_gmp | nor2_2 | xstage.xpg1 | -30.000 | -28.869 | -29.091 | +1.131 | +0.909 |
| pilot_worst_gmp | nor2_2 | xstage.xpg2 | -30.000 | -28.912 | -29.135 | +1.088 | +0.865 |
| pilot_worst_gmp | nor2_2 | xstage.xpd | -30.000 | -29.432 | -29.498 | +0.568 | +0.502 |
| pilot_worst_gmp | a21oi_1 | xstage.xpg1 | -30.000 | -29.046 | -29.121 | +0.954 | +0.879 |
| pilot_worst_gmp | a21oi_1 | xstage.xpg2 | -30.000 | -28.987 | -29.059 | +1.013 | +0.941 |
| pilot_worst_gmp | a21oi_1 | xstage.xpd | -30.000 | -29.564 | -29.481 | +0.436 | +0.519 |
| pilot_worst_gmp | mux2i_1 | xstage.xpg1 | -30.000 | -27.659 | -28.656 | +2.341 | +1.344 |
| pilot_worst_gmp | mux2i_1 | xstage.xpg2 | -30.000 | -27.610 | -28.604 | +2.390 | +1.396 |
| pilot_worst_gmp | mux2i_1 | xstage.xpd | +30.000 | +30.715 | +29.693 | +0.715 | -0.307 |
| pilot_worst_gmp | clkinv_4 | xstage.xpg1 | -30.000 | -28.848 | -29.155 | +1.152 | +0.845 |
| pilot_worst_gmp | clkinv_4 | xstage.xpg2 | -30.000 | -28.784 | -29.093 | +1.216 | +0.907 |
| pilot_worst_gmp | clkinv_4 | xstage.xpd | -30.000 | -29.317 | -29.497 | +0.683 | +0.503 |
| pilot_worst_gmm | inv_1 | xstage.xpg1 | -30.000 | -28.780 | -29.052 | +1.220 | +0.948 |
| pilot_worst_gmm | inv_1 | xstage.xpg2 | -30.000 | -28.831 | -29.101 | +1.169 | +0.899 |
| pilot_worst_gmm | inv_1 | xstage.xpd | -30.000 | -29.356 | -29.456 | +0.644 | +0.544 |
| pilot_worst_gmm | nor2_2 | xstage.xpg1 | -30.000 | -28.913 | -29.095 | +1.087 | +0.905 |
| pilot_worst_gmm | nor2_2 | xstage.xpg2 | -30.000 | -28.955 | -29.136 | +1.045 | +0.864 |
| pilot_worst_gmm | nor2_2 | xstage.xpd | -30.000 | -29.488 | -29.484 | +0.512 | +0.516 |
| pilot_worst_gmm | a21oi_1 | xstage.xpg1 | -30.000 | -29.115 | -29.165 | +0.885 | +0.835 |
| pilot_worst_gmm | a21oi_1 | xstage.xpg2 | -30.000 | -29.059 | -29.108 | +0.941 | +0.892 |
| pilot_worst_gmm | a21oi_1 | xstage.xpd | -30.000 | -29.654 | -29.529 | +0.346 | +0.471 |
| pilot_worst_gmm | mux2i_1 | xstage.xpg1 | -30.000 | -27.480 | -28.643 | +2.520 | +1.357 |
| pilot_worst_gmm | mux2i_1 | xstage.xpg2 | -30.000 | -27.437 | -28.605 | +2.563 | +1.395 |
| pilot_worst_gmm | mux2i_1 | xstage.xpd | +30.000 | +29.578 | +29.701 | -0.422 | -0.299 |
| pilot_worst_gmm | clkinv_4 | xstage.xpg1 | -30.000 | -28.846 | -29.187 | +1.154 | +0.813 |
| pilot_worst_gmm | clkinv_4 | xstage.xpg2 | -30.000 | -28.786 | -29.128 | +1.214 | +0.872 |
| pilot_worst_gmm | clkinv_4 | xstage.xpd | -30.000 | -29.332 | -29.516 | +0.668 | +0.484 |

## 5 Misses

The shifts below lie beyond the 1.5 mV corner bound after the update.

- pilot_worst_gpp mux2i_1 xstage.xpg1: +2.024 mV
- pilot_worst_gpp mux2i_1 xstage.xpg2: +2.097 mV
- pilot_worst_gpm mux2i_1 xstage.xpg1: +1.952 mV
- pilot_worst_gpm mux2i_1 xstage.xpg2: +2.016 mV

Every recovered total lies within 3 mV of the injected one.
