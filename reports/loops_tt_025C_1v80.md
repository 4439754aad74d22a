# Ring-oscillator loops at tt_025C_1v80

Each loop closes the enable NAND, five kit cells and the reconfigurable stage alto_loop__trinv_1 into a ring, and each row sets the stage's topology and its VB and VP levels. Generated from loops run of 2026-12-20 (alto-loop loops --report --workers 7, 8-core machine otherwise idle) at revision 99df6e1. That run simulated every row of inv_1, nor2_2, a21oi_1, mux2i_1, clkinv_4 at the levels of the row table (revision b40629d with uncommitted changes), timed each loop's model load and runs, ran both benchmarks and recounted the budget from those times.

Every run takes a maximum time step of the anchor period over 200 and a reltol of 1e-5. The setting comes from the precision study of the resized stage, run twice in the inv_1 loop before this calibration on a row table of that loop calibrated at 400 steps a period (alto-loop study --precision --loops inv_1 --rows build/probe/rows_400.json, on revision b40629d with the switches resized, 7 and then 4 workers). Its rule figure was 4.6% of the limit at 400 steps a period, 7.9% at 200 and 15.4% at 100 (reltol 1e-5), and 113 to 144% at 400 steps with reltol 1e-4. Averaged over the two sweeps, a run took 1.7 and 2.3 s of one core at 400 steps in the two timings, 1.40 and 1.68 s at 200 and 1.33 and 1.64 s at 100. The cheapest setting within 25% of the limit was therefore 100 steps, 2 to 5% faster a run than 200, but at twice the period noise (56 against 29 fs in na_pg). Carried through the inv_1 loop's S into the signed sum of the leak table of a 72-device loop, that noise is 0.066 mV on a pass-gate estimate at 100 steps against 0.034 mV at 200, where the leak check holds sums of under 1 mV to 10%. The rows therefore run at 200 steps a period, which is a deviation from the cheapest-setting rule that the precision report also states.

## 1 Rows

The rows below were measured in this run. Z's rate is its discharge rate through the buffer trip point. G - VP is signed and taken at Z's trip crossing where it lies furthest from VP, which the row check holds to 1 mV. Its least and greatest are taken over every measured fall while Z lies within the trip level plus and minus 50 mV.

| Loop | Row | VB (V) | VP (V) | Period (ps) | Z rate (V/ns) | Stage share | G - VP (mV) | Least (mV) | Greatest (mV) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_1 | na_pg | 0.90000 | 0.90000 | 4143.884 | 0.3871 | 0.860 | -0.012 | -0.013 | -0.007 |
| inv_1 | nb_pg | 0.90000 | 0.90000 | 4143.884 | 0.3871 | 0.860 | -0.012 | -0.013 | -0.007 |
| inv_1 | nc_pg | 0.81763 | 0.90000 | 4159.627 | 0.3870 | 0.861 | -0.012 | -0.013 | -0.007 |
| inv_1 | na_pd | 1.80000 | 0.77559 | 3687.863 | 0.3870 | 0.844 | -0.289 | -0.292 | -0.273 |
| inv_1 | nb_pd | 1.80000 | 0.77559 | 3687.842 | 0.3870 | 0.844 | -0.288 | -0.291 | -0.273 |
| inv_1 | nc_pd | 1.80000 | 0.79776 | 3436.612 | 0.3871 | 0.833 | -0.355 | -0.356 | -0.344 |
| inv_1 | h | 1.80000 | 1.80000 | 1328.942 | 6.1843 | 0.516 | +0.668 | +0.266 | +1.037 |
| nor2_2 | na_pg | 0.90000 | 0.90000 | 4411.509 | 0.3871 | 0.805 | -0.012 | -0.013 | -0.008 |
| nor2_2 | nb_pg | 0.90000 | 0.90000 | 4411.509 | 0.3871 | 0.805 | -0.012 | -0.013 | -0.008 |
| nor2_2 | nc_pg | 0.81768 | 0.90000 | 4428.910 | 0.3871 | 0.806 | -0.012 | -0.013 | -0.007 |
| nor2_2 | na_pd | 1.80000 | 0.77559 | 3957.288 | 0.3870 | 0.784 | -0.288 | -0.290 | -0.274 |
| nor2_2 | nb_pd | 1.80000 | 0.77559 | 3957.288 | 0.3870 | 0.784 | -0.288 | -0.290 | -0.274 |
| nor2_2 | nc_pd | 1.80000 | 0.79776 | 3707.689 | 0.3871 | 0.770 | -0.355 | -0.356 | -0.342 |
| nor2_2 | h | 1.80000 | 1.80000 | 1569.970 | 6.2122 | 0.416 | +0.435 | +0.064 | +0.834 |
| a21oi_1 | na_pg | 0.90000 | 0.90000 | 4791.999 | 0.3871 | 0.767 | -0.012 | -0.013 | -0.008 |
| a21oi_1 | nb_pg | 0.90000 | 0.90000 | 4791.999 | 0.3871 | 0.767 | -0.012 | -0.013 | -0.008 |
| a21oi_1 | nc_pg | 0.81768 | 0.90000 | 4814.349 | 0.3871 | 0.768 | -0.012 | -0.013 | -0.008 |
| a21oi_1 | na_pd | 1.80000 | 0.77559 | 4340.000 | 0.3870 | 0.745 | -0.288 | -0.290 | -0.273 |
| a21oi_1 | nb_pd | 1.80000 | 0.77559 | 4340.000 | 0.3870 | 0.745 | -0.288 | -0.290 | -0.273 |
| a21oi_1 | nc_pd | 1.80000 | 0.79776 | 4097.978 | 0.3871 | 0.730 | -0.355 | -0.355 | -0.344 |
| a21oi_1 | h | 1.80000 | 1.80000 | 2070.630 | 6.0884 | 0.381 | +0.021 | -0.070 | +0.046 |
| mux2i_1 | na_pg | 0.90000 | 0.90000 | 4850.949 | 0.3871 | 0.760 | -0.013 | -0.013 | -0.007 |
| mux2i_1 | nb_pg | 0.90000 | 0.90000 | 4850.938 | 0.3871 | 0.760 | -0.013 | -0.014 | -0.007 |
| mux2i_1 | nc_pg | 0.81768 | 0.90000 | 4873.746 | 0.3871 | 0.761 | -0.011 | -0.013 | -0.007 |
| mux2i_1 | na_pd | 1.80000 | 0.77559 | 4400.048 | 0.3870 | 0.737 | -0.288 | -0.290 | -0.273 |
| mux2i_1 | nb_pd | 1.80000 | 0.77559 | 4400.048 | 0.3870 | 0.737 | -0.288 | -0.290 | -0.273 |
| mux2i_1 | nc_pd | 1.80000 | 0.79776 | 4158.878 | 0.3871 | 0.722 | -0.355 | -0.355 | -0.343 |
| mux2i_1 | h | 1.80000 | 1.80000 | 2128.898 | 6.1355 | 0.374 | -0.086 | -0.145 | -0.059 |
| clkinv_4 | na_pg | 0.90000 | 0.90000 | 4049.129 | 0.3871 | 0.856 | -0.012 | -0.014 | -0.007 |
| clkinv_4 | nb_pg | 0.90000 | 0.90000 | 4049.129 | 0.3871 | 0.856 | -0.012 | -0.014 | -0.007 |
| clkinv_4 | nc_pg | 0.81763 | 0.90000 | 4063.640 | 0.3870 | 0.856 | -0.012 | -0.016 | -0.005 |
| clkinv_4 | na_pd | 1.80000 | 0.77564 | 3594.529 | 0.3872 | 0.838 | -0.290 | -0.291 | -0.273 |
| clkinv_4 | nb_pd | 1.80000 | 0.77564 | 3594.529 | 0.3872 | 0.838 | -0.290 | -0.291 | -0.273 |
| clkinv_4 | nc_pd | 1.80000 | 0.79776 | 3342.037 | 0.3872 | 0.826 | -0.354 | -0.358 | -0.341 |
| clkinv_4 | h | 1.80000 | 1.80000 | 1128.278 | 6.2425 | 0.507 | +0.349 | +0.000 | +0.719 |

## 2 One-core time

Every time is the CPU time of one ngspice process, so it is one-core time. The model load is a session that loads the deck and quits, and the time a run is the CPU time of a session of the loop's rows less that load, divided by its runs.

| Loop | Devices | Model load (s) | Time a run (s) | Runs timed |
|---|---:|---:|---:|---:|
| inv_1 | 35 | 9.95 | 1.937 | 7 |
| nor2_2 | 65 | 9.74 | 3.942 | 7 |
| a21oi_1 | 55 | 9.30 | 3.241 | 7 |
| mux2i_1 | 75 | 10.17 | 3.657 | 7 |
| clkinv_4 | 75 | 9.25 | 4.116 | 7 |

## 3 Run budget

Each stage of each chip takes 7 measured runs (H and the six N rows), 6 predictions at the coarse global shifts and 42 runs at the first estimate, which hold the 36 runs of S. That is 55 runs when S at the coarse globals is interpolated from the committed grid of global shifts, and 91 when it is simulated. The grid costs 324 runs a loop kind, once.

The budget below charges each loop kind its own time a run and one model load a session of 64 runs. The steps of a chip run one after another, and the chips of a step share its sessions.

| Part | Chips | S at the coarse globals | Runs | Sessions | Core hours |
|---|---:|---|---:|---:|---:|
| proof | 50 | interpolated | 13,750 | 220 | 13.50 |
| proof | 50 | simulated | 22,750 | 360 | 22.32 |
| CI sample | 1 | interpolated | 275 | 15 | 0.30 |
| CI sample | 1 | simulated | 455 | 15 | 0.47 |
| grid of global shifts | | | 1,620 | 30 | 1.60 |

On 2 cores the CI sample takes 9.9 min with S interpolated and 15.5 min with S simulated, when each step's sessions are taken in loop order by the first free core.

## 4 Sessions against one process a run

The rows of the inv_1 loop were run in one session and then with one ngspice process a run, both without the cache, on 1 worker in this run. The times are wall time and the CPU time of every ngspice process.

| Mode | Runs | ngspice processes | Wall (s) | CPU (s) |
|---|---:|---:|---:|---:|
| one session | 7 | 1 | 17.8 | 17.8 |
| one process a run | 7 | 7 | 55.5 | 55.3 |

One process a run took 3.1 times the CPU time and 3.1 times the wall time of the session. The period of every row was bit-identical in both modes.

## 5 Run cache

Every row of inv_1, nor2_2, a21oi_1, mux2i_1, clkinv_4 was run into an empty cache folder, and the same batch was then run again from the filled cache.

| Pass | Runs | Simulated | Wall (s) |
|---|---:|---:|---:|
| empty cache | 35 | 35 | 40.6 |
| filled cache | 35 | 0 | 0.41 |

The filled cache returned the batch 100.0 times faster in wall time.
