# Ring-oscillator loops at tt_025C_1v80

Each loop closes the enable NAND, five kit cells and the reconfigurable stage alto_loop__trinv_1 into a ring, and each row sets the stage's topology and its VB and VP levels. Generated from loops report run of 2026-12-20 on an 8-core machine, otherwise idle at revision 911d94a. That run simulated every row of inv_1, nor2_2, a21oi_1, mux2i_1, clkinv_4 at the levels of the row table (revision 5d3667a), timed each loop's model load and runs, ran both benchmarks and recounted the budget from those times.

## 1 Rows

The rows below were measured in this run. Z's rate is its discharge rate through the buffer trip point, and G is its largest distance from VP at Z's trip crossings.

| Loop | Row | VB (V) | VP (V) | Period (ps) | Z rate (V/ns) | Stage share | G from VP (mV) |
|---|---|---:|---:|---:|---:|---:|---:|
| inv_1 | na_pg | 0.90000 | 0.90000 | 4096.239 | 0.3851 | 0.869 | 0.012 |
| inv_1 | nb_pg | 0.90000 | 0.90000 | 4096.239 | 0.3851 | 0.869 | 0.012 |
| inv_1 | nc_pg | 0.81729 | 0.90000 | 4091.330 | 0.3852 | 0.869 | 0.012 |
| inv_1 | na_pd | 1.80000 | 0.77520 | 3601.890 | 0.3851 | 0.852 | 0.288 |
| inv_1 | nb_pd | 1.80000 | 0.77520 | 3601.890 | 0.3851 | 0.852 | 0.288 |
| inv_1 | nc_pd | 1.80000 | 0.79732 | 3346.706 | 0.3852 | 0.840 | 0.355 |
| inv_1 | h | 1.80000 | 1.80000 | 1346.496 | 6.1424 | 0.576 | 31.750 |
| nor2_2 | na_pg | 0.90000 | 0.90000 | 4372.693 | 0.3851 | 0.813 | 0.012 |
| nor2_2 | nb_pg | 0.90000 | 0.90000 | 4372.693 | 0.3851 | 0.813 | 0.012 |
| nor2_2 | nc_pg | 0.81729 | 0.90000 | 4371.161 | 0.3852 | 0.813 | 0.012 |
| nor2_2 | na_pd | 1.80000 | 0.77520 | 3881.947 | 0.3851 | 0.790 | 0.288 |
| nor2_2 | nb_pd | 1.80000 | 0.77520 | 3881.947 | 0.3851 | 0.790 | 0.288 |
| nor2_2 | nc_pd | 1.80000 | 0.79732 | 3629.262 | 0.3852 | 0.775 | 0.355 |
| nor2_2 | h | 1.80000 | 1.80000 | 1597.897 | 6.2120 | 0.469 | 27.246 |
| a21oi_1 | na_pg | 0.90000 | 0.90000 | 4687.687 | 0.3851 | 0.780 | 0.012 |
| a21oi_1 | nb_pg | 0.90000 | 0.90000 | 4687.687 | 0.3851 | 0.780 | 0.012 |
| a21oi_1 | nc_pg | 0.81729 | 0.90000 | 4691.323 | 0.3852 | 0.780 | 0.012 |
| a21oi_1 | na_pd | 1.80000 | 0.77520 | 4202.151 | 0.3851 | 0.755 | 0.288 |
| a21oi_1 | nb_pd | 1.80000 | 0.77520 | 4202.151 | 0.3851 | 0.755 | 0.288 |
| a21oi_1 | nc_pd | 1.80000 | 0.79732 | 3955.253 | 0.3852 | 0.740 | 0.355 |
| a21oi_1 | h | 1.80000 | 1.80000 | 2023.528 | 6.1770 | 0.428 | 39.526 |
| mux2i_1 | na_pg | 0.90000 | 0.90000 | 4747.306 | 0.3851 | 0.773 | 0.012 |
| mux2i_1 | nb_pg | 0.90000 | 0.90000 | 4747.306 | 0.3851 | 0.773 | 0.012 |
| mux2i_1 | nc_pg | 0.81729 | 0.90000 | 4751.549 | 0.3852 | 0.773 | 0.012 |
| mux2i_1 | na_pd | 1.80000 | 0.77520 | 4263.051 | 0.3851 | 0.747 | 0.287 |
| mux2i_1 | nb_pd | 1.80000 | 0.77520 | 4263.052 | 0.3851 | 0.747 | 0.287 |
| mux2i_1 | nc_pd | 1.80000 | 0.79732 | 4016.874 | 0.3852 | 0.732 | 0.355 |
| mux2i_1 | h | 1.80000 | 1.80000 | 2084.425 | 6.1796 | 0.419 | 39.747 |
| clkinv_4 | na_pg | 0.90000 | 0.90000 | 4053.665 | 0.3852 | 0.858 | 0.012 |
| clkinv_4 | nb_pg | 0.90000 | 0.90000 | 4053.665 | 0.3852 | 0.858 | 0.012 |
| clkinv_4 | nc_pg | 0.81729 | 0.90000 | 4047.807 | 0.3852 | 0.858 | 0.013 |
| clkinv_4 | na_pd | 1.80000 | 0.77520 | 3560.103 | 0.3851 | 0.839 | 0.287 |
| clkinv_4 | nb_pd | 1.80000 | 0.77520 | 3560.085 | 0.3851 | 0.839 | 0.288 |
| clkinv_4 | nc_pd | 1.80000 | 0.79732 | 3303.991 | 0.3852 | 0.827 | 0.355 |
| clkinv_4 | h | 1.80000 | 1.80000 | 1216.206 | 6.1336 | 0.557 | 26.622 |

## 2 One-core time

Every time is the CPU time of one ngspice process, so it is one-core time. The model load is a session that loads the deck and quits, and the time a run is the CPU time of a session of the loop's rows less that load, divided by its runs.

| Loop | Devices | Model load (s) | Time a run (s) | Runs timed |
|---|---:|---:|---:|---:|
| inv_1 | 35 | 9.79 | 2.356 | 7 |
| nor2_2 | 65 | 9.18 | 4.030 | 7 |
| a21oi_1 | 55 | 10.37 | 3.240 | 7 |
| mux2i_1 | 75 | 8.12 | 5.206 | 7 |
| clkinv_4 | 75 | 10.79 | 5.047 | 7 |

## 3 Run budget

Each stage of each chip takes 7 measured runs (H and the six N rows), 6 predictions at the coarse global shifts and 42 runs at the first estimate, which hold the 36 runs of S. That is 55 runs when S at the coarse globals is interpolated from the committed grid of global shifts, and 91 when it is simulated. The grid costs 324 runs a loop kind, once.

The budget below charges each loop kind its own time a run and one model load a session of 64 runs. The steps of a chip run one after another, and the chips of a step share its sessions.

| Part | Chips | S at the coarse globals | Runs | Sessions | Core hours |
|---|---:|---|---:|---:|---:|
| proof | 50 | interpolated | 13,750 | 220 | 15.78 |
| proof | 50 | simulated | 22,750 | 360 | 26.09 |
| CI sample | 1 | interpolated | 275 | 15 | 0.34 |
| CI sample | 1 | simulated | 455 | 15 | 0.54 |
| grid of global shifts | | | 1,620 | 30 | 1.87 |

On 2 cores the CI sample takes 11.3 min with S interpolated and 17.7 min with S simulated, when each step's sessions are taken in loop order by the first free core.

## 4 Sessions against one process a run

The rows of the inv_1 loop were run in one session and then with one ngspice process a run, both without the cache, on 1 worker in this run. The times are wall time and the CPU time of every ngspice process.

| Mode | Runs | ngspice processes | Wall (s) | CPU (s) |
|---|---:|---:|---:|---:|
| one session | 7 | 1 | 24.6 | 24.6 |
| one process a run | 7 | 7 | 75.6 | 75.4 |

One process a run took 3.1 times the CPU time and 3.1 times the wall time of the session. The period of every row was bit-identical in both modes.

## 5 Run cache

Every row of inv_1, nor2_2, a21oi_1, mux2i_1, clkinv_4 was run into an empty cache folder, and the same batch was then run again from the filled cache.

| Pass | Runs | Simulated | Wall (s) |
|---|---:|---:|---:|
| empty cache | 35 | 35 | 42.0 |
| filled cache | 35 | 0 | 0.49 |

The filled cache returned the batch 85.5 times faster in wall time.
