# Ring-oscillator loops at tt_025C_1v80

Each loop closes the enable NAND, five kit cells and the reconfigurable stage alto_loop__trinv_1 into a ring, and each row sets the stage's topology and its VB and VP levels. Generated from loops report run of 2026-12-20 on an 8-core machine, otherwise idle at revision bb66964. That run simulated every row of inv_1, nor2_2, a21oi_1, mux2i_1, clkinv_4 at the levels of the row table (revision 430c597), timed each loop's model load and runs, ran both benchmarks and recounted the budget from those times.

## 1 Rows

The rows below were measured in this run. Z's rate is its discharge rate through the buffer trip point, and G is its largest distance from VP at Z's trip crossings.

| Loop | Row | VB (V) | VP (V) | Period (ps) | Z rate (V/ns) | Stage share | G from VP (mV) |
|---|---|---:|---:|---:|---:|---:|---:|
| inv_1 | na_pg | 0.90000 | 0.90000 | 4183.382 | 0.3851 | 0.862 | 0.010 |
| inv_1 | nb_pg | 0.90000 | 0.90000 | 4183.382 | 0.3851 | 0.862 | 0.010 |
| inv_1 | nc_pg | 0.81729 | 0.90000 | 4180.083 | 0.3852 | 0.861 | 0.011 |
| inv_1 | na_pd | 1.80000 | 0.77520 | 3697.221 | 0.3851 | 0.844 | 0.285 |
| inv_1 | nb_pd | 1.80000 | 0.77520 | 3697.221 | 0.3851 | 0.844 | 0.285 |
| inv_1 | nc_pd | 1.80000 | 0.79732 | 3443.818 | 0.3852 | 0.833 | 0.351 |
| inv_1 | h | 1.80000 | 1.80000 | 1329.994 | 6.1742 | 0.516 | 0.617 |
| nor2_2 | na_pg | 0.90000 | 0.90000 | 4450.224 | 0.3851 | 0.807 | 0.011 |
| nor2_2 | nb_pg | 0.90000 | 0.90000 | 4450.224 | 0.3851 | 0.807 | 0.011 |
| nor2_2 | nc_pg | 0.81729 | 0.90000 | 4450.073 | 0.3852 | 0.807 | 0.011 |
| nor2_2 | na_pd | 1.80000 | 0.77520 | 3966.782 | 0.3852 | 0.785 | 0.286 |
| nor2_2 | nb_pd | 1.80000 | 0.77520 | 3966.782 | 0.3852 | 0.785 | 0.286 |
| nor2_2 | nc_pd | 1.80000 | 0.79732 | 3715.026 | 0.3852 | 0.770 | 0.352 |
| nor2_2 | h | 1.80000 | 1.80000 | 1572.137 | 6.2895 | 0.417 | 0.343 |
| a21oi_1 | na_pg | 0.90000 | 0.90000 | 4829.966 | 0.3851 | 0.769 | 0.011 |
| a21oi_1 | nb_pg | 0.90000 | 0.90000 | 4829.966 | 0.3851 | 0.769 | 0.011 |
| a21oi_1 | nc_pg | 0.81724 | 0.90000 | 4836.190 | 0.3851 | 0.769 | 0.012 |
| a21oi_1 | na_pd | 1.80000 | 0.77520 | 4349.162 | 0.3851 | 0.745 | 0.285 |
| a21oi_1 | nb_pd | 1.80000 | 0.77520 | 4349.162 | 0.3851 | 0.745 | 0.285 |
| a21oi_1 | nc_pd | 1.80000 | 0.79732 | 4105.158 | 0.3852 | 0.730 | 0.352 |
| a21oi_1 | h | 1.80000 | 1.80000 | 2070.980 | 6.2052 | 0.381 | 0.014 |
| mux2i_1 | na_pg | 0.90000 | 0.90000 | 4888.905 | 0.3851 | 0.762 | 0.011 |
| mux2i_1 | nb_pg | 0.90000 | 0.90000 | 4888.905 | 0.3851 | 0.762 | 0.011 |
| mux2i_1 | nc_pg | 0.81724 | 0.90000 | 4895.773 | 0.3850 | 0.762 | 0.011 |
| mux2i_1 | na_pd | 1.80000 | 0.77520 | 4409.257 | 0.3851 | 0.738 | 0.285 |
| mux2i_1 | nb_pd | 1.80000 | 0.77520 | 4409.257 | 0.3851 | 0.738 | 0.285 |
| mux2i_1 | nc_pd | 1.80000 | 0.79732 | 4166.125 | 0.3852 | 0.722 | 0.351 |
| mux2i_1 | h | 1.80000 | 1.80000 | 2129.386 | 6.1979 | 0.374 | 0.116 |
| clkinv_4 | na_pg | 0.90000 | 0.90000 | 4088.839 | 0.3851 | 0.857 | 0.011 |
| clkinv_4 | nb_pg | 0.90000 | 0.90000 | 4088.839 | 0.3851 | 0.857 | 0.011 |
| clkinv_4 | nc_pg | 0.81724 | 0.90000 | 4084.694 | 0.3851 | 0.857 | 0.011 |
| clkinv_4 | na_pd | 1.80000 | 0.77520 | 3604.771 | 0.3852 | 0.838 | 0.286 |
| clkinv_4 | nb_pd | 1.80000 | 0.77520 | 3604.771 | 0.3852 | 0.838 | 0.286 |
| clkinv_4 | nc_pd | 1.80000 | 0.79732 | 3349.095 | 0.3852 | 0.826 | 0.352 |
| clkinv_4 | h | 1.80000 | 1.80000 | 1130.382 | 6.2543 | 0.508 | 0.255 |

## 2 One-core time

Every time is the CPU time of one ngspice process, so it is one-core time. The model load is a session that loads the deck and quits, and the time a run is the CPU time of a session of the loop's rows less that load, divided by its runs.

| Loop | Devices | Model load (s) | Time a run (s) | Runs timed |
|---|---:|---:|---:|---:|
| inv_1 | 35 | 8.12 | 2.270 | 7 |
| nor2_2 | 65 | 6.32 | 4.410 | 7 |
| a21oi_1 | 55 | 7.63 | 3.354 | 7 |
| mux2i_1 | 75 | 7.08 | 4.197 | 7 |
| clkinv_4 | 75 | 6.12 | 4.244 | 7 |

## 3 Run budget

Each stage of each chip takes 7 measured runs (H and the six N rows), 6 predictions at the coarse global shifts and 42 runs at the first estimate, which hold the 36 runs of S. That is 55 runs when S at the coarse globals is interpolated from the committed grid of global shifts, and 91 when it is simulated. The grid costs 324 runs a loop kind, once.

The budget below charges each loop kind its own time a run and one model load a session of 64 runs. The steps of a chip run one after another, and the chips of a step share its sessions.

| Part | Chips | S at the coarse globals | Runs | Sessions | Core hours |
|---|---:|---|---:|---:|---:|
| proof | 50 | interpolated | 13,750 | 220 | 14.54 |
| proof | 50 | simulated | 22,750 | 360 | 24.06 |
| CI sample | 1 | interpolated | 275 | 15 | 0.31 |
| CI sample | 1 | simulated | 455 | 15 | 0.50 |
| grid of global shifts | | | 1,620 | 30 | 1.72 |

On 2 cores the CI sample takes 10.1 min with S interpolated and 16.1 min with S simulated, when each step's sessions are taken in loop order by the first free core.

## 4 Sessions against one process a run

The rows of the inv_1 loop were run in one session and then with one ngspice process a run, both without the cache, on 1 worker in this run. The times are wall time and the CPU time of every ngspice process.

| Mode | Runs | ngspice processes | Wall (s) | CPU (s) |
|---|---:|---:|---:|---:|
| one session | 7 | 1 | 17.3 | 17.3 |
| one process a run | 7 | 7 | 56.2 | 56.0 |

One process a run took 3.2 times the CPU time and 3.3 times the wall time of the session. The period of every row was bit-identical in both modes.

## 5 Run cache

Every row of inv_1, nor2_2, a21oi_1, mux2i_1, clkinv_4 was run into an empty cache folder, and the same batch was then run again from the filled cache.

| Pass | Runs | Simulated | Wall (s) |
|---|---:|---:|---:|
| empty cache | 35 | 35 | 31.8 |
| filled cache | 35 | 0 | 0.42 |

The filled cache returned the batch 74.9 times faster in wall time.
