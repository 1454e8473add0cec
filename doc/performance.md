# Job costs and CI time

Characterisation runs one worker process per corner, cell and job, and one fanout job per input pin, so its cost is the sum of the jobs' costs divided among the cores. Each job pays one model load (under 2 s, as a deck loads only the kit devices of its cells) and then its transients, whose cost grows with the number of transistors in the job's circuit, with the stop time and, between edges, with the stop time over the maximum step. `opcorner run` prints the table below at the end of every characterisation, and CI prints the time of each stage.

The budgets are those of the design: 20 minutes of characterisation for six cells at three corners on 2 cores, and 60 minutes for the whole of `.ci/run` on 2 cores.

## Per-job cost

The table was printed by the configured part of `opcorner steps` over every cell at every corner on the tree of commit 678970f, from an empty cache with `-j 8` on the 8-core machine (`build/cmake/opcorner steps -j 8` with every corner and cell). The maximum step was 50 ps, with 10 ps forced across every edge (see "Forced time points" below). The 2-core figures of the same benches are in "CI stages on 2 cores".

| job | wall (s) | CPU (s) | transients | s per transient | model load (s) | peak (MB) |
|---|---|---|---|---|---|---|
| tt_025C_1v80/reference | 1.3 | 1.3 | 6 | 0.132 | 0.2 | 58 |
| tt_025C_1v40/reference | 3.1 | 1.3 | 6 | 0.127 | 0.2 | 58 |
| tt_125C_1v80/reference | 6.1 | 1.5 | 6 | 0.161 | 0.2 | 58 |
| tt_025C_1v80/inv_2/pins | 6.0 | 4.3 | 10 | 0.357 | 0.3 | 78 |
| tt_025C_1v80/nor2_2/pins | 9.8 | 9.8 | 11 | 0.787 | 0.5 | 149 |
| tt_025C_1v80/nand3_1/pins | 11.3 | 11.3 | 8 | 1.212 | 0.7 | 192 |
| tt_025C_1v80/nor2_2/capacitor | 9.3 | 9.3 | 34 | 0.256 | 0.2 | 63 |
| tt_025C_1v80/nand3_1/capacitor | 8.3 | 8.1 | 51 | 0.151 | 0.1 | 54 |
| tt_025C_1v40/nand3_1/pins | 14.6 | 14.6 | 9 | 1.443 | 0.7 | 192 |
| tt_025C_1v80/xnor2_1/pins | 22.9 | 22.9 | 19 | 1.139 | 0.6 | 161 |
| tt_025C_1v40/nand3_1/capacitor | 11.4 | 11.4 | 51 | 0.213 | 0.2 | 54 |
| tt_025C_1v80/mux2i_1/pins | 35.2 | 35.1 | 18 | 1.854 | 0.9 | 226 |
| tt_025C_1v80/nand3_1/fanout/A | 15.2 | 15.2 | 12 | 1.202 | 0.5 | 165 |
| tt_025C_1v80/xnor2_1/capacitor | 21.9 | 21.9 | 68 | 0.313 | 0.2 | 71 |
| tt_025C_1v40/nand3_1/fanout/A | 14.9 | 14.9 | 12 | 1.188 | 0.4 | 165 |
| tt_125C_1v80/nand3_1/pins | 14.0 | 14.0 | 9 | 1.385 | 0.7 | 192 |
| tt_025C_1v80/a22oi_1/pins | 55.5 | 55.4 | 27 | 1.989 | 0.6 | 268 |
| tt_025C_1v40/mux2i_1/pins | 37.0 | 36.9 | 20 | 1.755 | 0.8 | 225 |
| tt_125C_1v80/nand3_1/capacitor | 7.8 | 7.8 | 51 | 0.146 | 0.1 | 54 |
| tt_025C_1v40/nor2_2/pins | 10.1 | 9.8 | 10 | 0.916 | 0.3 | 149 |
| tt_025C_1v40/a22oi_1/pins | 59.4 | 59.1 | 27 | 2.119 | 1.0 | 269 |
| tt_025C_1v80/mux2i_1/capacitor | 29.8 | 29.7 | 102 | 0.287 | 0.2 | 73 |
| tt_025C_1v40/nor2_2/capacitor | 9.8 | 9.8 | 34 | 0.277 | 0.1 | 63 |
| tt_125C_1v80/a22oi_1/pins | 65.1 | 65.0 | 28 | 2.227 | 1.0 | 269 |
| tt_125C_1v80/nand3_1/fanout/A | 14.0 | 13.9 | 12 | 1.089 | 0.5 | 165 |
| tt_125C_1v80/nor2_2/pins | 8.9 | 8.9 | 10 | 0.796 | 0.4 | 149 |
| tt_125C_1v80/mux2i_1/pins | 33.9 | 33.8 | 19 | 1.698 | 0.7 | 226 |
| tt_025C_1v40/xnor2_1/pins | 19.8 | 19.7 | 19 | 0.996 | 0.4 | 161 |
| tt_125C_1v80/nor2_2/capacitor | 11.1 | 11.1 | 34 | 0.310 | 0.2 | 62 |
| tt_025C_1v80/inv_2/capacitor | 1.8 | 1.8 | 17 | 0.085 | 0.1 | 45 |
| tt_125C_1v80/xnor2_1/pins | 21.4 | 21.4 | 19 | 1.076 | 0.5 | 161 |
| tt_025C_1v80/inv_2/fanout/A | 10.7 | 10.7 | 12 | 0.850 | 0.3 | 119 |
| tt_025C_1v40/mux2i_1/capacitor | 45.1 | 45.0 | 102 | 0.436 | 0.2 | 73 |
| tt_025C_1v80/a22oi_1/capacitor | 49.3 | 49.3 | 204 | 0.238 | 0.2 | 65 |
| tt_025C_1v80/buf_2/pins | 3.9 | 3.3 | 7 | 0.407 | 0.2 | 84 |
| tt_025C_1v40/inv_2/pins | 4.0 | 3.3 | 10 | 0.281 | 0.2 | 78 |
| tt_025C_1v40/buf_2/pins | 3.6 | 3.6 | 7 | 0.406 | 0.3 | 84 |
| tt_025C_1v80/buf_2/capacitor | 3.0 | 3.0 | 17 | 0.147 | 0.2 | 54 |
| tt_025C_1v40/inv_2/capacitor | 3.2 | 3.1 | 17 | 0.154 | 0.2 | 45 |
| tt_025C_1v40/buf_2/capacitor | 3.0 | 3.0 | 17 | 0.154 | 0.2 | 53 |
| tt_125C_1v80/inv_2/pins | 4.1 | 4.1 | 10 | 0.347 | 0.3 | 78 |
| tt_125C_1v80/inv_2/capacitor | 1.8 | 1.8 | 17 | 0.084 | 0.2 | 45 |
| tt_025C_1v40/xnor2_1/capacitor | 30.7 | 30.4 | 68 | 0.439 | 0.2 | 72 |
| tt_125C_1v80/buf_2/pins | 3.7 | 3.4 | 7 | 0.417 | 0.2 | 84 |
| tt_125C_1v80/xnor2_1/capacitor | 24.7 | 24.7 | 68 | 0.356 | 0.2 | 72 |
| tt_125C_1v80/buf_2/capacitor | 2.5 | 2.4 | 17 | 0.125 | 0.1 | 54 |
| tt_125C_1v80/a22oi_1/capacitor | 50.9 | 50.8 | 204 | 0.247 | 0.2 | 65 |
| tt_125C_1v80/mux2i_1/capacitor | 43.1 | 42.9 | 102 | 0.414 | 0.3 | 73 |
| tt_025C_1v40/a22oi_1/capacitor | 61.8 | 61.6 | 204 | 0.300 | 0.2 | 65 |
| tt_025C_1v40/inv_2/fanout/A | 14.4 | 13.8 | 12 | 1.088 | 0.4 | 119 |
| tt_125C_1v80/inv_2/fanout/A | 10.4 | 10.4 | 12 | 0.814 | 0.3 | 119 |
| tt_025C_1v80/a22oi_1/fanout/B1 | 41.7 | 41.6 | 18 | 2.268 | 0.5 | 203 |
| tt_025C_1v80/a22oi_1/fanout/A1 | 45.6 | 45.5 | 18 | 2.490 | 0.5 | 203 |
| tt_125C_1v80/a22oi_1/fanout/A1 | 39.4 | 39.3 | 18 | 2.131 | 0.7 | 203 |
| tt_025C_1v80/a22oi_1/fanout/B2 | 42.6 | 42.4 | 18 | 2.308 | 0.7 | 203 |
| tt_025C_1v80/a22oi_1/fanout/A2 | 50.3 | 50.2 | 18 | 2.736 | 0.6 | 203 |
| tt_025C_1v40/a22oi_1/fanout/A1 | 52.7 | 52.7 | 18 | 2.864 | 0.8 | 203 |
| tt_025C_1v40/a22oi_1/fanout/B1 | 52.4 | 52.4 | 18 | 2.864 | 0.6 | 203 |
| tt_025C_1v80/nand3_1/fanout/B | 10.4 | 10.3 | 6 | 1.550 | 0.7 | 165 |
| tt_025C_1v40/a22oi_1/fanout/A2 | 57.2 | 57.1 | 18 | 3.133 | 0.5 | 203 |
| tt_025C_1v80/nand3_1/fanout/C | 9.9 | 9.9 | 6 | 1.507 | 0.5 | 165 |
| tt_025C_1v40/nand3_1/fanout/B | 12.1 | 12.1 | 6 | 1.892 | 0.5 | 165 |
| tt_125C_1v80/a22oi_1/fanout/B1 | 37.3 | 37.3 | 18 | 2.029 | 0.6 | 203 |
| tt_125C_1v80/a22oi_1/fanout/A2 | 41.9 | 41.9 | 18 | 2.283 | 0.6 | 203 |
| tt_125C_1v80/a22oi_1/fanout/B2 | 40.5 | 40.5 | 18 | 2.185 | 0.8 | 203 |
| tt_025C_1v40/a22oi_1/fanout/B2 | 48.3 | 48.3 | 18 | 2.628 | 0.7 | 203 |
| tt_025C_1v40/nand3_1/fanout/C | 13.1 | 13.1 | 6 | 2.016 | 0.6 | 165 |
| tt_025C_1v80/mux2i_1/fanout/A1 | 39.0 | 38.8 | 12 | 3.168 | 0.7 | 246 |
| tt_125C_1v80/nand3_1/fanout/B | 9.1 | 9.1 | 6 | 1.401 | 0.4 | 165 |
| tt_025C_1v80/mux2i_1/fanout/A0 | 39.7 | 39.6 | 12 | 3.194 | 0.9 | 246 |
| tt_125C_1v80/nand3_1/fanout/C | 10.2 | 10.1 | 6 | 1.523 | 0.6 | 165 |
| tt_025C_1v80/nor2_2/fanout/A | 18.5 | 18.5 | 6 | 2.951 | 0.5 | 201 |
| tt_025C_1v40/mux2i_1/fanout/A0 | 41.5 | 41.4 | 12 | 3.346 | 0.9 | 246 |
| tt_025C_1v40/mux2i_1/fanout/A1 | 46.3 | 46.3 | 12 | 3.790 | 0.6 | 246 |
| tt_025C_1v80/mux2i_1/fanout/S | 69.3 | 69.2 | 12 | 5.660 | 1.0 | 246 |
| tt_125C_1v80/mux2i_1/fanout/A1 | 34.0 | 33.9 | 12 | 2.752 | 0.7 | 246 |
| tt_125C_1v80/mux2i_1/fanout/A0 | 34.2 | 33.9 | 12 | 2.758 | 0.7 | 246 |
| tt_025C_1v80/nor2_2/fanout/B | 16.0 | 16.0 | 6 | 2.496 | 0.7 | 201 |
| tt_025C_1v40/nor2_2/fanout/A | 21.2 | 21.2 | 6 | 3.411 | 0.5 | 201 |
| tt_025C_1v40/nor2_2/fanout/B | 20.6 | 20.5 | 6 | 3.286 | 0.5 | 201 |
| tt_125C_1v80/mux2i_1/fanout/S | 66.7 | 66.6 | 12 | 5.471 | 0.7 | 246 |
| tt_125C_1v80/nor2_2/fanout/B | 14.1 | 14.1 | 6 | 2.206 | 0.6 | 201 |
| tt_125C_1v80/nor2_2/fanout/A | 15.4 | 15.4 | 6 | 2.428 | 0.6 | 201 |
| tt_025C_1v40/mux2i_1/fanout/S | 83.8 | 83.7 | 12 | 6.911 | 0.6 | 246 |
| tt_025C_1v80/xnor2_1/fanout/B | 40.4 | 40.4 | 12 | 3.284 | 0.7 | 245 |
| tt_025C_1v80/xnor2_1/fanout/A | 53.5 | 53.5 | 12 | 4.349 | 0.9 | 245 |
| tt_025C_1v80/buf_2/fanout/A | 8.3 | 8.3 | 6 | 1.285 | 0.4 | 157 |
| tt_025C_1v40/buf_2/fanout/A | 8.4 | 8.4 | 6 | 1.268 | 0.5 | 157 |
| tt_125C_1v80/buf_2/fanout/A | 9.6 | 9.6 | 6 | 1.447 | 0.6 | 158 |
| tt_025C_1v80/chain | 9.5 | 9.4 | 2 | 4.010 | 0.7 | 244 |
| tt_125C_1v80/chain | 8.3 | 8.3 | 2 | 3.594 | 0.7 | 244 |
| tt_025C_1v40/xnor2_1/fanout/B | 49.4 | 49.3 | 12 | 3.996 | 1.0 | 245 |
| tt_025C_1v40/chain | 10.2 | 10.1 | 2 | 4.544 | 0.6 | 244 |
| tt_025C_1v40/xnor2_1/fanout/A | 60.4 | 60.1 | 12 | 4.958 | 0.6 | 245 |
| tt_125C_1v80/xnor2_1/fanout/B | 32.4 | 32.4 | 12 | 2.614 | 0.7 | 245 |
| tt_125C_1v80/xnor2_1/fanout/A | 37.6 | 37.6 | 12 | 3.032 | 0.9 | 245 |
| total | 2467.7 | 2452.6 | 2365 | 1.002 | 47.8 | 269 |

Of the 2,453 CPU-seconds the fanout jobs took 1,551, the pins jobs 440, the capacitor jobs 429, the chain jobs 28 and the reference jobs 4. A pins job runs fewer transients than its planned searches, because a search that holds its capacitor repeats a point that the cache answers. A job whose points are all cached is answered by the parent without a worker and without a model load. The fanout jobs of mux2i_1 S and xnor2_1 A and B are the largest of their kind, because they settle for 38 to 61 s_ref and their transients hold 17 benches.

The pins jobs of a22oi_1 peak at 268 to 269 MB, over the design's 250 MB per worker. Only the measured nodes are saved, so the peak is set by the circuit and not by the number of time points. Two such workers take 0.5 GB of the 24 GB machine.

### Fanout jobs with every side state

The fanout jobs run every side state of every input since commit 1a51928, where they ran the slowest state of each output edge (or of each sense) before. Only a22oi_1 gained states: A1 and A2 ran two of their three states and B1 and B2 one. mux2i_1 A0 and A1 already ran both of theirs, and the other pins have one state per edge or sense. The table compares the fanout jobs of the 2-core CI runs of commit 28ad891 and commit 4f8665d, each summed over the three corners.

| cell | CPU before (s) | transients before | CPU after (s) | transients after |
|---|---|---|---|---|
| inv_2 | 47.5 | 36 | 36.3 | 36 |
| nand3_1 | 128.3 | 72 | 129.1 | 72 |
| nor2_2 | 96.6 | 36 | 98.0 | 36 |
| a22oi_1 | 281.4 | 108 | 477.4 | 216 |
| mux2i_1 | 439.3 | 108 | 419.9 | 108 |
| xnor2_1 | 318.0 | 72 | 304.8 | 72 |
| buf_2 | 39.3 | 18 | 30.1 | 18 |
| total | 1,350.4 | 450 | 1,495.6 | 558 |

The sweep of every state added 108 transients and 196 CPU-seconds, all of them a22oi_1's, and 11% to the fanout jobs. The other cells' jobs moved by up to 24% between the two runs with the same transients, which is the load of the run beside each.

## Maximum step

`opcorner run -j 8` on the tree of commit 3250db3, with the 12 ps step and the fanout sweep of k = 1 to 8, and the same command on the tree of commit d5d161b, with the 6 ps step, were both run from an empty cache on the idle 8-core machine. They compare job kind by job kind as follows.

| job kind | jobs | CPU at 6 ps (s) | CPU at 12 ps (s) | change |
|---|---|---|---|---|
| reference | 3 | 6.9 | 5.2 | -25% |
| pins | 18 | 667.3 | 696.0 | +4% |
| capacitor | 18 | 2,062.9 | 1,410.0 | -32% |
| fanout | 45 | 491.2 | 399.1 | -19% |
| total | 84 | 3,228.1 | 2,509.9 | -22% |
| characterisation, wall on 8 cores | | 477 s | 333 s | -30% |

The pins jobs gain nothing: their benches settle for 1 ns, so their transients are mostly edges, where ngspice's error control and not the maximum step sets the step. The change of +4% is smaller than what the load of the other workers moves a job's CPU time by: the nand3_1 capacitor job at tt_025C_1v80 and 12 ps took 34.4 CPU-seconds in this run and 27.0 in the candidate run below.

While the step was chosen, `opcorner --max-step-ps N steps` characterised inv_2 and nand3_1 at the three corners at each candidate. Their reference, pins, capacitor and fanout jobs together took the CPU times below. The 3 ps and 100 ps runs had the machine to themselves with `-j 8`. The 12, 25 and 50 ps runs ran at the same time with `-j 3` each, so they carry a little more load.

| maximum step | CPU (s) | passes the step check |
|---|---|---|
| 3 ps (the check's fine run) | 694.7 | |
| 12 ps | 238.1 | at every corner |
| 25 ps | 181.3 | not at tt_025C_1v40 |
| 50 ps | 160.3 | not at tt_025C_1v40 |
| 100 ps | 133.4 | not at tt_025C_1v40 |

The 3 ps runs of all six cells at the three corners, which CI does not make, took 5,893 CPU-seconds and 16 minutes of wall time with `-j 8`.

## Forced time points

From commit 678970f every transient holds its steps to 10 ps from the start of each input edge until every measured node has passed its last threshold, and to 50 ps between edges (see "Simulation" in the user guide). In the same commit the capacitor bench holds one copy per grid load (7) instead of one per grid and unseen load (13), and alters the loads for the unseen points, and the fanout benches gained the fit efforts 6 and 12 and the validation efforts 5, 7, 10 and 14 in place of 6 and 12 for the output-slew model, so each fanout transient holds 17 benches instead of 13 (18 with the second look). Two characterisations from an empty cache with `-j 8` on the 8-core machine compare as follows: `opcorner run -j 8` on a clone of commit 8767a3d (12 ps), and the configured part of `opcorner steps` over every cell on the tree of commit 678970f. Each shared the machine with compiler runs and edits only.

| job kind | jobs | CPU at 12 ps (s) | CPU after (s) | after over before |
|---|---|---|---|---|
| reference | 3 | 6.7 | 4.1 | 0.61 |
| pins | 21 | 533.3 | 439.7 | 0.82 |
| capacitor | 21 | 1,239.5 | 428.9 | 0.35 |
| fanout | 48 | 1,442.3 | 1,551.4 | 1.08 |
| chain | 3 | 44.5 | 27.8 | 0.62 |
| total | 96 | 3,266.3 | 2,451.9 | 0.75 |

The goal of 0.6 of the 12 ps run is not met. The fanout jobs are the rest: they carry four more efforts in every transient, and their 17 benches switch at spread times, so ngspice's error control and not the maximum step sets most of their steps. An earlier all-cell run of the forced points with the 13-copy capacitor bench and the 13 efforts (commit 5089a4c, 50 ps and 10 ps) had the capacitor jobs at 0.64 and the 41 fanout jobs that it finished at 0.78 of their 12 ps cost, before its chain job stopped on a deadline rule that was then mended. The pins jobs gain least, because their benches settle for 1 ns and are mostly edges.

Single jobs were run with `opcorner worker` on the reference and pins results of the 12 ps run, up to five at a time, to choose the settings. The share is the worst change of any delay or slew against the same job at a plain 3 ps step, of 0.1 ps or 0.5%.

| job at tt_025C_1v40 | settings | CPU (s) | worst share |
|---|---|---|---|
| nand3_1 capacitor, 13 copies | plain 12 ps | 32.4 | 0.84 |
| nand3_1 capacitor, 13 copies | plain 50 ps | 16.5 | 1.08 |
| nand3_1 capacitor, 13 copies | 50 ps, 10 ps forced | 19.0 | 0.57 |
| nand3_1 capacitor, 13 copies | 50 ps, 20 ps forced | 17.7 | 0.86 |
| nand3_1 capacitor, 13 copies | 100 ps, 10 ps forced | 20.5 | 0.57 |
| nand3_1 capacitor, 13 copies | 100 ps, 20 ps forced | 17.7 | 0.83 |
| nand3_1 capacitor, 7 copies | 50 ps, 10 ps forced | 9.6 | 0.59 |
| mux2i_1 S fanout, 13 efforts | plain 50 ps | 40.8 | |
| mux2i_1 S fanout, 13 efforts | 50 ps, 10 ps forced | 47.7 | |
| mux2i_1 S fanout, 13 efforts | 50 ps, 20 ps forced | 37.7 | |
| mux2i_1 S fanout, 13 efforts | 100 ps, 10 ps forced | 45.2 | |
| mux2i_1 S fanout, 13 efforts | 100 ps, 20 ps forced | 36.9 | |

A maximum step of 100 ps saves nothing over 50 ps, and 20 ps forced saves 7% on the capacitor job and 21% on the fanout job but takes the capacitor job to 0.86 of the bound, so 10 ps and 50 ps were kept. The five mux2i_1 S trials ran at the same time, and differences of a few percent between them lie within what that load moves.

## CI stages on 2 cores

Each column is one run of `.ci/run` on a fresh clone with an empty HOME, pinned to two cores. The runs of d5d161b (`taskset -c 0,1`) and 6515e0d (`taskset -c 2,3`) ran side by side, so each shared the machine with the other for most of its time. The run of 18f7502 had cores 0 and 1 to itself, while the step check over every cell ran on the other six cores during the first ten minutes of its characterisation. The run of 0b6f33c (cores 0 and 1) shared the machine with a clean-clone run on the other six cores and later with the first characterisation and signoff run of buf_2. The run of 28ad891 (cores 2 and 3) shared it with a clean-clone run on cores 4 to 7 for its first 24 minutes, and the runs of 4f8665d and 8e2d7e8 (cores 0 and 1) each with a clean-clone run of the same commit on cores 2 to 7 for its first 16 to 18 minutes. The cells were six until 28ad891 and seven from it on.

| stage | commit bb17298 (s) | commit 9883299 (s) | commit d5d161b, 6 ps (s) | commit 6515e0d, 12 ps (s) | commit 18f7502, h = 1/4 to 16 (s) | commit 0b6f33c, conditional groups (s) | commit 28ad891, buf_2 (s) | commit 4f8665d, every side state (s) | commit 8e2d7e8, chains and mapping (s) | commit 30b5b41, forced time points (s) | commit a23588d, rings (s) | commit bb8b0bc, six chains (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| install packages | 4 | 5 | 4 | 4 | 3 | 3 | 3 | 4 | 4 | 3 | 3 | 4 |
| check tools | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| build (through ccache, empty) | 220 | 254 | 201 | 206 | 186 | 210 | 216 | 203 | 232 | 235 | 242 | 268 |
| unit tests | 18 (182 tests) | 22 (204 tests) | 45 (206 tests) | 44 (209 tests) | 31 (223 tests) | 23 (227 tests) | 31 (227 tests) | 39 (249 tests) | 16 (287 tests) | 13 (302 tests) | 24 (320 tests) | 47 (326 tests) |
| characterise and write, all cells at three corners | 2123 | 2397 | 2005 | 1342 | 1705 | 1778 | 1820 | 1790 | 1694 | 1199 | 1074 | 1219 |
| chains | - | - | - | - | - | - | - | - | 2 | 2 | 2 | 3 |
| rings | - | - | - | - | - | - | - | - | - | - | 0 | 0 |
| mapping | - | - | - | - | - | - | - | - | 2 | 1 | 1 | 1 |
| time-step check | 73 | 102 | 71 | 362 | 462 | 456 | 438 | 441 | 413 | 350 | 319 | 377 |
| signoff run, whole | 139 | 152 | 127 | 107 | 97 | 144 | 106 | 136 | 131 | 124 | 119 | 146 |
| histograms | 3 | 2 | 2 | 2 | 2 | 1 | 1 | 1 | 2 | 1 | 1 | 1 |
| total | 2580 | 2934 | 2455 | 2067 | 2486 | 2615 | 2615 | 2614 | 2496 | 1928 | 1785 | 2066 |

The run of 18f7502 took 41.4 minutes, within the 60 minutes of the budget, and ended with SIGNOFF PASS. Its characterisation took 28.4 minutes, 8.4 minutes over the design's 20, which the design left to be confirmed or replaced by this measurement. It took 3,366 CPU-seconds: the fanout jobs 1,372 against 500 in the run of 6515e0d, the capacitor jobs 1,344 against 1,457, the pins jobs 643 against 680 and the reference jobs 7 against 7. The fanout jobs grew 2.7 times with the wider sweep (13 or 14 efforts in each transient, and longer settle times for mux2i_1 S and xnor2_1). The time-step check runs every job of inv_2 and nand3_1 at 3 ps, their fanout jobs included, while the runs at the configured step are answered from the cache. The same CI run on 8 cores took 926 s, of which 499 s characterisation and 227 s the step check.

With the conditional timing groups and buf_2 (commit 28ad891) the run took 2,615 s (43.6 minutes) and its characterisation 30.3 minutes. buf_2's nine jobs took 95 of the 3,588 CPU-seconds, the fanout jobs 1,350, the capacitor jobs 1,479 and the pins jobs 750. signoff took 106 s with 744 delay and slew items and six fault copies, against 97 s with 405 items and five copies.

With the sweep of every side state (commit 4f8665d) the run took 2,614 s (43.6 minutes), within the 60 minutes, and ended with SIGNOFF PASS. Its characterisation took 1,790 s (29.8 minutes, against the design's 20) and 3,533 CPU-seconds, of which the fanout jobs took 1,496. signoff itself took 136 s on the two cores, with the same 744 delay and slew items and six fault copies as before, against 106 s in the run of 28ad891. The same commit on cores 2 to 7 took 1,092 s, of which 690 s characterisation, 201 s the step check and 102 s signoff.

With the chain job, `opcorner chains` and `opcorner map` (commit 8e2d7e8) the run took 2,496 s (41.6 minutes) and ended with SIGNOFF PASS. Its characterisation took 1,694 s and 3,326 CPU-seconds. The chain job took 19.7, 23.6 and 19.6 CPU-seconds at tt_025C_1v80, tt_025C_1v40 and tt_125C_1v80, two transients each of five chains in one deck, with a peak of 244 MB. The chains stage, which runs OpenSTA 30 times, and the mapping stage, which runs Yosys six times, took 2 s each. The same commit on cores 2 to 7 took 996 s.

With the forced time points, the 7-copy capacitor bench and the fit efforts 6 and 12 (commit 30b5b41) the run took 1,928 s (32.1 minutes) and ended with SIGNOFF PASS. It had cores 0 and 1 to itself, beside a clean-clone run of the same commit on cores 2 to 7 for its first 13 minutes. Its characterisation took 1,199 s (20.0 minutes, the design's 20) and 2,355 CPU-seconds: the fanout jobs 1,475, the pins jobs 427, the capacitor jobs 412, the chain jobs 38 and the reference jobs 4. The step check took 350 s, of which its 3 ps runs of inv_2 and nand3_1 took 661 CPU-seconds, and signoff 124 s. The same commit on cores 2 to 7 took 757 s, of which 413 s characterisation and 157 s the step check. The largest peak of a worker was 268 MB (the a22oi_1 pins jobs).

With the ring job and `opcorner rings` (commit a23588d) the run took 1,785 s (29.8 minutes) and ended with SIGNOFF PASS, beside a clean-clone run of the same commit on cores 2 to 7 for its first 12 minutes (737 s there). Its characterisation took 1,074 s and 2,098 CPU-seconds. The ring job ran one transient per corner, both rings in one deck, and took 16.4, 15.8 and 19.8 CPU-seconds at tt_025C_1v80, tt_025C_1v40 and tt_125C_1v80 with a peak of 97 MB. The rings stage, which only reads the model files and rings.json, took under a second.

With the sixth chain and `disable_false_when` (commit bb8b0bc) the run took 2,066 s (34.4 minutes) and ended with SIGNOFF PASS. It had cores 0 and 1 to itself, on a different machine of the same kind from the runs before it. Its characterisation took 1,219 s and 2,385 CPU-seconds: the fanout jobs 1,421, the pins jobs 440, the capacitor jobs 414, the chain jobs 54, the ring jobs 52 and the reference jobs 4. The chain job, now two transients each of six chains in one deck, took 15.8, 17.5 and 20.6 CPU-seconds at tt_025C_1v80, tt_025C_1v40 and tt_125C_1v80 with a peak of 306 MB; the per-job table above holds it with five chains. The chains stage, which runs OpenSTA 36 times, took 3 s, and signoff 146 s with seven fault copies, of which the faults check took 128 s.

Inside `signoff run` of 18f7502, the faults check took 82 s for the five fault copies, in the run of 28ad891 89 s for six, and in the run of 4f8665d 117 s for six. The two writer faults rebuild only the `opcorner` target through ccache and rewrite one library. The netlist fault relinks the tool from ccache and characterises nor2_2 again at tt_025C_1v80, fanout jobs included, with every other job answered from the cache. The g-swap fault builds the tool in the clean copy and in the fault copy, refits tt_025C_1v80 and runs `opcorner validate`. The stale-waveform fault builds the tool the same way and runs the reference job of tt_025C_1v80, which simulates again because the configured waveform is part of every point's key.

## Driver waveform

Every input edge is a PWL source with the driver waveform's 15 points per edge, and s_ref grew by 17% with it, so every settle time in units of s_ref grew too. The nand3_1 capacitor job at tt_025C_1v80 (51 transients) was run alone with `opcorner worker` on one pinned core, from the same reference and pins results, to separate the two.

| input edges | s_ref (ps) | sweep settle | CPU (s) | s per transient |
|---|---|---|---|---|
| straight ramps (pulse source), commit f24fa29 | 71.91 | 35 s_ref | 58.7 | 1.152 |
| straight edges as PWL sources | 83.95 | 35 s_ref | 73.1 | 1.433 |
| driver waveform | 83.95 | 35 s_ref | 74.6 | 1.462 |
| driver waveform | 83.95 | 30 s_ref | 69.6 | 1.365 |

The shape itself costs 2% per transient against straight edges of the same transition, and the longer settle time and slower grid cost the rest. The settle time went back to 2.5 ns at tt_025C_1v80 (30 s_ref), which moved no figure of that job by more than 0.022 ps. Over the whole 2-core characterisation the driver waveform, the new benches and the changes below added 13% of CPU time (4,204 to 4,735 CPU-seconds): the capacitor jobs 12%, the pins jobs 5% and the fanout jobs 25%. The fanout jobs also run 24 more transients, for the two more ring iterations of inv_2 and nand3_1 at every corner.

## Pins jobs

Each pin bench drives its four copies as one instance whose devices carry m = 4, and the same transient holds inv_2 into one copy and into eight copies for the copy spread. The table compares the pins jobs of the 2-core CI runs before (commit bb17298, four separate copies per driver, no spread benches, straight ramps) and after (commit 9883299).

| job | before: CPU (s) | transients | peak (MB) | after: CPU (s) | transients | peak (MB) |
|---|---|---|---|---|---|---|
| tt_025C_1v80/inv_2/pins | 5.0 | 10 | 72 | 7.2 | 10 | 77 |
| tt_025C_1v40/inv_2/pins | 6.1 | 11 | 72 | 6.8 | 10 | 77 |
| tt_125C_1v80/inv_2/pins | 4.7 | 9 | 72 | 6.3 | 10 | 77 |
| tt_025C_1v80/nand3_1/pins | 19.6 | 8 | 191 | 35.3 | 8 | 191 |
| tt_025C_1v40/nand3_1/pins | 26.5 | 9 | 191 | 28.9 | 9 | 192 |
| tt_125C_1v80/nand3_1/pins | 21.9 | 9 | 191 | 32.7 | 9 | 192 |
| tt_025C_1v80/nor2_2/pins | 18.5 | 9 | 159 | 24.1 | 10 | 149 |
| tt_025C_1v40/nor2_2/pins | 20.4 | 11 | 159 | 16.8 | 10 | 149 |
| tt_125C_1v80/nor2_2/pins | 18.3 | 9 | 159 | 23.1 | 10 | 149 |
| tt_025C_1v80/a22oi_1/pins | 175.5 | 24 | 288 | 192.7 | 25 | 268 |
| tt_025C_1v40/a22oi_1/pins | 153.1 | 26 | 288 | 204.6 | 27 | 268 |
| tt_125C_1v80/a22oi_1/pins | 152.6 | 27 | 289 | 142.3 | 27 | 268 |
| tt_025C_1v80/mux2i_1/pins | 109.8 | 18 | 256 | 72.6 | 19 | 225 |
| tt_025C_1v40/mux2i_1/pins | 96.9 | 19 | 256 | 85.7 | 20 | 225 |
| tt_125C_1v80/mux2i_1/pins | 83.1 | 20 | 256 | 82.9 | 19 | 225 |
| tt_025C_1v80/xnor2_1/pins | 41.8 | 18 | 181 | 43.9 | 18 | 160 |
| tt_025C_1v40/xnor2_1/pins | 42.7 | 20 | 181 | 38.8 | 19 | 161 |
| tt_125C_1v80/xnor2_1/pins | 42.1 | 19 | 181 | 43.8 | 19 | 161 |
| total | 1038.6 | 276 | 289 | 1088.5 | 279 | 268 |

On its own, the instance with m = 4 halved the cost of a pins job: at tt_025C_1v80, on one pinned core with straight ramps, inv_2 went from 7.0 to 4.5 CPU-seconds and 72 to 57 MB, and nand3_1 from 25.7 to 12.9 CPU-seconds and 191 to 122 MB (commits f24fa29 and e55cb65, `/usr/bin/time -v opcorner worker --job pins`). The benches at one and eight copies and the driver waveform took that back, so the pins jobs now cost 5% more CPU than before. The largest peak fell from 289 to 268 MB, still over 250 MB.

## Fanout jobs

The fanout sweep runs one job per corner, cell and pin, 45 jobs in all, after the capacitor job of its cell. Two runs of the whole characterisation on 8 cores with straight ramps, both from an empty fanout cache, gave these fanout totals.

| fanout bench | models loaded | CPU of the 45 jobs (s) | of which model load (s) | transients |
|---|---|---|---|---|
| k separate copies, each with its own load | whole section | 3,859 | 550 | 402 |
| one instance with m = k for the k copies | the cells' devices | 903 | 22 | 402 |

All six fanout slews are kept. With separate copies and the whole model section, the fanout jobs would take about 32 minutes of wall time on 2 cores on their own, and the run would pass 60 minutes.

The wider sweep of h = 1/4 to 16 puts 13 efforts into each transient (14 for inv_2 and nand3_1 with the second look at h = 5), where k = 1 to 8 put six or seven, and its largest loads need longer settle times for mux2i_1 S and xnor2_1. The table compares the fanout jobs of two runs on 8 cores from an empty cache: `opcorner run -j 8` on the tree of commit 3250db3 and the clean-clone CI run of commit 18f7502 (both idle, maximum step 12 ps).

| cell | jobs | CPU before (s) | transients before | CPU after (s) | transients after | change |
|---|---|---|---|---|---|---|
| inv_2 | 3 | 17.2 | 36 | 50.2 | 36 | 2.9 times |
| nand3_1 | 9 | 58.2 | 72 | 145.8 | 72 | 2.5 times |
| nor2_2 | 6 | 33.5 | 36 | 113.7 | 36 | 3.4 times |
| a22oi_1 | 12 | 90.1 | 108 | 340.8 | 108 | 3.8 times |
| mux2i_1 | 9 | 120.8 | 102 | 478.8 | 108 | 4.0 times |
| xnor2_1 | 6 | 79.3 | 72 | 344.8 | 72 | 4.3 times |
| total | 45 | 399.1 | 426 | 1,474.1 | 432 | 3.7 times |

The peak of a fanout job rose from 104 to 194 MB (mux2i_1). mux2i_1 S now runs one side state per sense at every corner, six more transients in all. To set the settle rule, the mux2i_1 S job of tt_025C_1v40 was run with `opcorner worker` at fixed settle times, two at a time. Its 12 transients took 55.3, 70.7, 82.5 and 92.3 s in all at 40, 50, 60 and 80 s_ref.

## buf_2

buf_2 runs three jobs per corner like every cell. The table was printed by the clean-clone CI run of commit 28ad891 on four cores (`taskset -c 4-7`), beside the 2-core run of the same commit.

| job | CPU (s) | transients | s per transient | peak (MB) |
|---|---|---|---|---|
| tt_025C_1v80/buf_2/pins | 3.7 | 7 | 0.446 | 84 |
| tt_025C_1v40/buf_2/pins | 4.3 | 7 | 0.516 | 84 |
| tt_125C_1v80/buf_2/pins | 3.9 | 7 | 0.479 | 84 |
| tt_025C_1v80/buf_2/capacitor | 9.3 | 17 | 0.517 | 76 |
| tt_025C_1v40/buf_2/capacitor | 12.7 | 17 | 0.713 | 76 |
| tt_125C_1v80/buf_2/capacitor | 10.4 | 17 | 0.574 | 76 |
| tt_025C_1v80/buf_2/fanout/A | 9.0 | 6 | 1.388 | 126 |
| tt_025C_1v40/buf_2/fanout/A | 10.2 | 6 | 1.596 | 126 |
| tt_125C_1v80/buf_2/fanout/A | 9.3 | 6 | 1.399 | 126 |

Its nine jobs took 73 CPU-seconds there and 95 in the 2-core run, about 3% of the characterisation.

## Changes made for cost

Nine changes cut the cost without dropping a point, a side state or a check. After all of them `opcorner steps` holds every job of every cell at every corner to runs at a plain 3 ps step, with a worst share of 0.70 of its bound (buf_2 capacitor job at tt_025C_1v40), and the driver waveform moves by at most 0.023% of the swing.

| change | effect | evidence |
|---|---|---|
| pin benches settle 1 ns instead of 2.5 ns | pins transients about half as long | no pin capacitance at any corner moved by more than 0.07% against 2.5 ns |
| maximum step 6 ps instead of 4 ps, after crossings were taken on a parabola | sweep transients about 40% shorter | halving the step moves inv_2 by at most 74% of the bound (tt_025C_1v40), and nand3_1 at tt_025C_1v40 by 65% |
| each deck loads the kit devices of its cells, not the whole model section | model load about 0.5 s instead of 7 to 16 s per job, and sweep transients 13% to 29% shorter on 8 busy cores | the three libraries written this way are byte-equal to those written with the whole section, and a unit test finds equal inv_2 delays with both |
| the four copies of a pin bench are one instance whose devices carry m = 4 | pins jobs about half as costly (inv_2 7.0 to 4.5 CPU-seconds, nand3_1 25.7 to 12.9) | no inv_2 A capacitance moved by more than 3.7e-5 of its value at tt_025C_1v80 |
| the k copies of a fanout bench are one instance whose devices carry m = k | fanout transients about 2.5 times shorter | a unit test finds inv_2 and nand3_1 delays into six copies equal to 1 ppm, and a whole fanout run with separate copies moved no value by more than 0.11 ps (88% of the step check's bound) |
| sweeps and fanout benches settle 30 s_ref instead of 35 s_ref, after s_ref grew with the driver waveform | sweep transients 7% shorter | 2.5 ns at tt_025C_1v80 as before; no figure of the nand3_1 sweep there moved by more than 0.022 ps |
| maximum step 12 ps instead of 6 ps, chosen against a fine 3 ps step | capacitor jobs 32% and fanout jobs 19% cheaper, the whole characterisation 22% | the step check holds inv_2 and nand3_1 at every corner within 0.90 of its bound, and no written table entry moved by more than 0.25 ps (see "Simulation" in the user guide) |
| 10 ps forced from each input edge until every measured node has passed its last threshold, and a 50 ps maximum step between edges, in place of a plain 12 ps | capacitor jobs 0.64 and fanout jobs 0.78 of their 12 ps CPU in a run with the 13-copy bench and 13 efforts | the step check over every cell at every corner within 0.70 of its bound, and no written table entry moved by more than 0.24 ps against the 12 ps libraries |
| the capacitor bench holds the grid's 7 copies and alters their loads for the unseen points, in place of 13 copies | the nand3_1 capacitor job at tt_025C_1v40 9.6 instead of 19.0 CPU-seconds, and every capacitor job 0.35 of its 12 ps CPU with the forced points | worst share 0.59 of the step bound against the 13-copy 3 ps run of that job |

A shorter sweep settle time was tried at tt_025C_1v80 with straight ramps and rejected: at 0.8 ns, the written nand3_1 C rise delay at the fastest input into the largest load moved by 2.9 ps (1.2%), because the output had not settled before the next edge. Doubling the settle time from 2.5 to 5 ns at the two new corners moved no delay or slew of inv_2 or nand3_1 by 0.1% of the step bound. A trial of the fanout benches at 18 s_ref stopped at tt_025C_1v40, where the mux2i_1 S output at k = 8 and 4 s_ref still sat at 1.25 V of 1.40 V before the falling edge.
