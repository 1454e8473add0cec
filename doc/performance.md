# Job costs and CI time

Characterisation runs one worker process per corner, cell and job, and one fanout job per input pin, so its cost is the sum of the jobs' costs divided among the cores. Each job pays one model load (under 2 s, as a deck loads only the kit devices of its cells) and then its transients, whose cost grows with the number of transistors in the job's circuit, with the stop time and, between edges, with the stop time over the maximum step. `opcorner run` prints the table below at the end of every characterisation, and CI prints the time of each stage.

The budgets are those of the design: 20 minutes of characterisation for six cells at three corners on 2 cores, and 60 minutes for the whole of `.ci/run` on 2 cores.

## Per-job cost

The table was printed by `opcorner run -j 8` on the tree of commit 3250db3, from an empty cache, on the 8-core machine with no other load. The maximum step was 12 ps.

| job | wall (s) | CPU (s) | transients | s per transient | model load (s) | peak (MB) |
|---|---|---|---|---|---|---|
| tt_025C_1v80/reference | 1.6 | 1.6 | 6 | 0.201 | 0.2 | 57 |
| tt_025C_1v40/reference | 3.4 | 1.9 | 6 | 0.250 | 0.1 | 58 |
| tt_125C_1v80/reference | 5.5 | 1.7 | 6 | 0.213 | 0.1 | 57 |
| tt_025C_1v80/inv_2/pins | 5.6 | 5.6 | 10 | 0.497 | 0.3 | 77 |
| tt_025C_1v40/inv_2/pins | 5.0 | 5.0 | 10 | 0.442 | 0.3 | 78 |
| tt_125C_1v80/inv_2/pins | 5.3 | 5.3 | 10 | 0.459 | 0.3 | 77 |
| tt_025C_1v80/nand3_1/pins | 17.9 | 17.9 | 8 | 2.064 | 0.6 | 192 |
| tt_025C_1v40/nand3_1/pins | 19.2 | 19.0 | 9 | 1.989 | 0.6 | 192 |
| tt_125C_1v80/nand3_1/pins | 20.7 | 20.6 | 9 | 2.113 | 0.8 | 192 |
| tt_025C_1v80/nor2_2/pins | 14.3 | 14.2 | 10 | 1.321 | 0.5 | 149 |
| tt_025C_1v40/nor2_2/pins | 14.8 | 14.8 | 10 | 1.362 | 0.6 | 149 |
| tt_125C_1v80/nor2_2/pins | 13.8 | 13.8 | 10 | 1.262 | 0.6 | 149 |
| tt_025C_1v80/a22oi_1/pins | 100.2 | 100.0 | 27 | 3.629 | 0.8 | 268 |
| tt_025C_1v40/a22oi_1/pins | 103.8 | 103.6 | 27 | 3.760 | 0.9 | 268 |
| tt_125C_1v80/a22oi_1/pins | 108.5 | 107.8 | 29 | 3.656 | 0.9 | 268 |
| tt_025C_1v80/mux2i_1/pins | 63.0 | 62.9 | 18 | 3.396 | 0.9 | 225 |
| tt_025C_1v40/mux2i_1/pins | 61.1 | 61.0 | 20 | 2.947 | 1.0 | 225 |
| tt_125C_1v80/mux2i_1/pins | 59.1 | 59.0 | 19 | 3.007 | 0.9 | 225 |
| tt_025C_1v80/xnor2_1/pins | 28.0 | 27.9 | 18 | 1.501 | 0.4 | 160 |
| tt_025C_1v40/xnor2_1/pins | 27.6 | 27.6 | 19 | 1.408 | 0.4 | 160 |
| tt_125C_1v80/xnor2_1/pins | 30.0 | 30.0 | 19 | 1.514 | 0.6 | 160 |
| tt_025C_1v80/inv_2/capacitor | 6.5 | 6.5 | 17 | 0.342 | 0.3 | 59 |
| tt_025C_1v40/inv_2/capacitor | 8.5 | 8.5 | 17 | 0.468 | 0.2 | 60 |
| tt_125C_1v80/inv_2/capacitor | 7.3 | 7.3 | 17 | 0.393 | 0.3 | 59 |
| tt_025C_1v80/nand3_1/capacitor | 34.8 | 34.4 | 51 | 0.667 | 0.3 | 76 |
| tt_025C_1v40/nand3_1/capacitor | 41.2 | 41.1 | 51 | 0.794 | 0.3 | 76 |
| tt_125C_1v80/nand3_1/capacitor | 29.6 | 29.5 | 51 | 0.566 | 0.3 | 76 |
| tt_025C_1v80/nor2_2/capacitor | 32.7 | 32.5 | 34 | 0.937 | 0.4 | 93 |
| tt_025C_1v40/nor2_2/capacitor | 35.0 | 35.0 | 34 | 1.012 | 0.2 | 93 |
| tt_125C_1v80/nor2_2/capacitor | 28.9 | 28.8 | 34 | 0.831 | 0.2 | 93 |
| tt_025C_1v80/a22oi_1/capacitor | 169.6 | 169.3 | 204 | 0.827 | 0.3 | 95 |
| tt_025C_1v40/a22oi_1/capacitor | 211.1 | 210.7 | 204 | 1.031 | 0.2 | 95 |
| tt_125C_1v80/a22oi_1/capacitor | 183.3 | 183.1 | 204 | 0.894 | 0.3 | 95 |
| tt_025C_1v80/mux2i_1/capacitor | 113.7 | 113.6 | 102 | 1.107 | 0.4 | 110 |
| tt_025C_1v40/mux2i_1/capacitor | 148.0 | 147.6 | 102 | 1.444 | 0.3 | 110 |
| tt_125C_1v80/mux2i_1/capacitor | 121.2 | 121.1 | 102 | 1.180 | 0.4 | 110 |
| tt_025C_1v80/xnor2_1/capacitor | 77.8 | 77.6 | 68 | 1.130 | 0.5 | 109 |
| tt_025C_1v40/xnor2_1/capacitor | 92.6 | 92.0 | 68 | 1.351 | 0.4 | 109 |
| tt_125C_1v80/xnor2_1/capacitor | 71.5 | 71.4 | 68 | 1.041 | 0.4 | 109 |
| tt_025C_1v80/inv_2/fanout/A | 5.3 | 5.3 | 12 | 0.407 | 0.2 | 62 |
| tt_025C_1v40/inv_2/fanout/A | 6.4 | 6.4 | 12 | 0.481 | 0.2 | 62 |
| tt_125C_1v80/inv_2/fanout/A | 5.5 | 5.5 | 12 | 0.424 | 0.2 | 62 |
| tt_025C_1v80/nand3_1/fanout/A | 9.5 | 9.4 | 12 | 0.730 | 0.3 | 80 |
| tt_025C_1v40/nand3_1/fanout/A | 9.4 | 9.3 | 12 | 0.734 | 0.2 | 80 |
| tt_125C_1v80/nand3_1/fanout/A | 9.0 | 9.0 | 12 | 0.688 | 0.3 | 80 |
| tt_025C_1v80/nand3_1/fanout/B | 5.4 | 5.4 | 6 | 0.780 | 0.3 | 80 |
| tt_025C_1v40/nand3_1/fanout/B | 6.0 | 6.0 | 6 | 0.889 | 0.3 | 80 |
| tt_125C_1v80/nand3_1/fanout/B | 4.1 | 4.1 | 6 | 0.604 | 0.2 | 80 |
| tt_025C_1v80/nand3_1/fanout/C | 4.7 | 4.7 | 6 | 0.683 | 0.3 | 80 |
| tt_025C_1v40/nand3_1/fanout/C | 6.3 | 6.3 | 6 | 0.933 | 0.3 | 80 |
| tt_125C_1v80/nand3_1/fanout/C | 4.0 | 4.0 | 6 | 0.594 | 0.2 | 80 |
| tt_025C_1v80/nor2_2/fanout/A | 5.3 | 5.3 | 6 | 0.771 | 0.3 | 88 |
| tt_025C_1v40/nor2_2/fanout/A | 7.3 | 6.8 | 6 | 1.019 | 0.3 | 88 |
| tt_125C_1v80/nor2_2/fanout/A | 5.5 | 5.5 | 6 | 0.831 | 0.2 | 88 |
| tt_025C_1v80/nor2_2/fanout/B | 5.5 | 5.5 | 6 | 0.802 | 0.4 | 88 |
| tt_025C_1v40/nor2_2/fanout/B | 5.6 | 5.6 | 6 | 0.822 | 0.3 | 88 |
| tt_125C_1v80/nor2_2/fanout/B | 4.8 | 4.8 | 6 | 0.703 | 0.3 | 88 |
| tt_025C_1v80/a22oi_1/fanout/A1 | 8.9 | 8.9 | 12 | 0.688 | 0.3 | 89 |
| tt_025C_1v40/a22oi_1/fanout/A1 | 10.3 | 10.3 | 12 | 0.812 | 0.2 | 89 |
| tt_125C_1v80/a22oi_1/fanout/A1 | 9.9 | 9.9 | 12 | 0.774 | 0.3 | 89 |
| tt_025C_1v80/a22oi_1/fanout/A2 | 9.5 | 9.5 | 12 | 0.751 | 0.2 | 89 |
| tt_025C_1v40/a22oi_1/fanout/A2 | 11.4 | 11.4 | 12 | 0.911 | 0.3 | 89 |
| tt_125C_1v80/a22oi_1/fanout/A2 | 9.3 | 9.3 | 12 | 0.737 | 0.2 | 89 |
| tt_025C_1v80/a22oi_1/fanout/B1 | 4.1 | 4.1 | 6 | 0.602 | 0.2 | 89 |
| tt_025C_1v40/a22oi_1/fanout/B1 | 6.6 | 6.6 | 6 | 0.995 | 0.3 | 89 |
| tt_125C_1v80/a22oi_1/fanout/B1 | 4.9 | 4.9 | 6 | 0.749 | 0.2 | 89 |
| tt_025C_1v80/a22oi_1/fanout/B2 | 4.4 | 4.4 | 6 | 0.664 | 0.2 | 89 |
| tt_025C_1v40/a22oi_1/fanout/B2 | 6.2 | 6.2 | 6 | 0.956 | 0.2 | 89 |
| tt_125C_1v80/a22oi_1/fanout/B2 | 4.6 | 4.6 | 6 | 0.669 | 0.3 | 89 |
| tt_025C_1v80/mux2i_1/fanout/A0 | 12.7 | 12.6 | 12 | 0.985 | 0.4 | 103 |
| tt_025C_1v40/mux2i_1/fanout/A0 | 15.0 | 14.9 | 12 | 1.197 | 0.3 | 103 |
| tt_125C_1v80/mux2i_1/fanout/A0 | 12.5 | 12.4 | 12 | 0.992 | 0.3 | 103 |
| tt_025C_1v80/mux2i_1/fanout/A1 | 13.1 | 13.1 | 12 | 1.031 | 0.4 | 103 |
| tt_025C_1v40/mux2i_1/fanout/A1 | 14.9 | 14.9 | 12 | 1.176 | 0.4 | 103 |
| tt_125C_1v80/mux2i_1/fanout/A1 | 11.3 | 11.3 | 12 | 0.888 | 0.3 | 104 |
| tt_025C_1v80/mux2i_1/fanout/S | 17.0 | 17.0 | 12 | 1.357 | 0.4 | 103 |
| tt_025C_1v40/mux2i_1/fanout/S | 16.4 | 16.3 | 12 | 1.326 | 0.3 | 103 |
| tt_125C_1v80/mux2i_1/fanout/S | 8.3 | 8.3 | 6 | 1.293 | 0.3 | 103 |
| tt_025C_1v80/xnor2_1/fanout/A | 13.0 | 13.0 | 12 | 1.038 | 0.2 | 103 |
| tt_025C_1v40/xnor2_1/fanout/A | 15.9 | 15.8 | 12 | 1.275 | 0.3 | 103 |
| tt_125C_1v80/xnor2_1/fanout/A | 12.9 | 12.9 | 12 | 1.027 | 0.3 | 103 |
| tt_025C_1v80/xnor2_1/fanout/B | 10.5 | 10.5 | 12 | 0.832 | 0.3 | 103 |
| tt_025C_1v40/xnor2_1/fanout/B | 14.7 | 14.6 | 12 | 1.149 | 0.4 | 103 |
| tt_125C_1v80/xnor2_1/fanout/B | 12.5 | 12.5 | 12 | 1.001 | 0.3 | 103 |
| total | 2521.9 | 2509.9 | 2154 | 1.137 | 30.2 | 268 |

The characterisation took 333 s of wall time on 8 cores. Of the 2,510 CPU-seconds, the capacitor jobs took 1,410, the pins jobs 696, the 45 fanout jobs 399 and the reference jobs 5. The three a22oi_1 capacitor jobs (204 transients each) and the pins jobs of a22oi_1 and mux2i_1 are the largest. A pins job runs fewer transients than its planned searches, because a search that holds its capacitor repeats a point that the cache answers. A job whose points are all cached is answered by the parent without a worker and without a model load.

The pins jobs of a22oi_1 still peak at 268 MB, over the design's 250 MB per worker, at 12 ps as at 6 ps. Only the measured nodes are saved, so the peak is set by the circuit and not by the number of time points. Two such workers take 0.5 GB of the 24 GB machine.

## Maximum step

The run above and the same command on the tree of commit d5d161b, with the 6 ps step, were both run from an empty cache on the idle 8-core machine. They compare job kind by job kind as follows.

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

## CI stages on 2 cores

The last two columns were measured here side by side, each on a fresh clone with an empty HOME and pinned to two cores of its own (`taskset -c 0,1` for d5d161b, `taskset -c 2,3` for 6515e0d). The run of 6515e0d started 1.5 minutes earlier and ended while d5d161b was still characterising, so each shared the machine with the other for most of its time. The first two columns are the runs recorded before.

| stage | commit bb17298 (s) | commit 9883299 (s) | commit d5d161b, 6 ps (s) | commit 6515e0d, 12 ps (s) |
|---|---|---|---|---|
| install packages | 4 | 5 | 4 | 4 |
| check tools | 0 | 0 | 0 | 0 |
| build (through ccache, empty) | 220 | 254 | 201 | 206 |
| unit tests | 18 (182 tests) | 22 (204 tests) | 45 (206 tests) | 44 (209 tests) |
| characterise and write, six cells at three corners | 2123 | 2397 | 2005 | 1342 |
| time-step check | 73 | 102 | 71 | 362 |
| signoff run, whole | 139 | 152 | 127 | 107 |
| histograms | 3 | 2 | 2 | 2 |
| total | 2580 | 2934 | 2455 | 2067 |

The characterisation of 6515e0d took 22.4 minutes, 2.4 minutes over the design's 20, and the whole run 34.5 minutes, within the 60 minutes of the budget. Both runs ended with SIGNOFF PASS. Its characterisation took 2,644 CPU-seconds against 3,963 for d5d161b: the capacitor jobs 1,457 against 2,424, the pins jobs 680 against 932, the fanout jobs 500 against 596 and the reference jobs 7 against 11. The capacitor jobs are still the largest part (55%), led by the three a22oi_1 jobs (589 CPU-seconds) and the three mux2i_1 jobs (399). Until d5d161b the time-step check ran inv_2 alone at half the step. It now runs every job of inv_2 and nand3_1 at 3 ps, 692 CPU-seconds on two cores, while the runs at the configured step are answered from the cache.

Inside `signoff run`, the faults check took 90 s for the five fault copies. The two writer faults rebuild only the `opcorner` target through ccache and rewrite one library. The netlist fault relinks the tool from ccache and characterises nor2_2 again at tt_025C_1v80, fanout jobs included, with every other job answered from the cache. The g-swap fault builds the tool in the clean copy and in the fault copy, refits tt_025C_1v80 and runs `opcorner validate`. The stale-waveform fault builds the tool the same way and runs the reference job of tt_025C_1v80, which simulates again because the configured waveform is part of every point's key.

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

## Changes made for cost

Seven changes cut the cost without dropping a point, a side state or a check. After all of them `opcorner steps` holds every job of inv_2 and nand3_1 at every corner to runs at a fine 3 ps step, with a worst share of 0.90 of its bound (nand3_1 capacitor job at tt_025C_1v40), and the driver waveform moves by at most 0.030% of the swing.

| change | effect | evidence |
|---|---|---|
| pin benches settle 1 ns instead of 2.5 ns | pins transients about half as long | no pin capacitance at any corner moved by more than 0.07% against 2.5 ns |
| maximum step 6 ps instead of 4 ps, after crossings were taken on a parabola | sweep transients about 40% shorter | halving the step moves inv_2 by at most 74% of the bound (tt_025C_1v40), and nand3_1 at tt_025C_1v40 by 65% |
| each deck loads the kit devices of its cells, not the whole model section | model load about 0.5 s instead of 7 to 16 s per job, and sweep transients 13% to 29% shorter on 8 busy cores | the three libraries written this way are byte-equal to those written with the whole section, and a unit test finds equal inv_2 delays with both |
| the four copies of a pin bench are one instance whose devices carry m = 4 | pins jobs about half as costly (inv_2 7.0 to 4.5 CPU-seconds, nand3_1 25.7 to 12.9) | no inv_2 A capacitance moved by more than 3.7e-5 of its value at tt_025C_1v80 |
| the k copies of a fanout bench are one instance whose devices carry m = k | fanout transients about 2.5 times shorter | a unit test finds inv_2 and nand3_1 delays into six copies equal to 1 ppm, and a whole fanout run with separate copies moved no value by more than 0.11 ps (88% of the step check's bound) |
| sweeps and fanout benches settle 30 s_ref instead of 35 s_ref, after s_ref grew with the driver waveform | sweep transients 7% shorter | 2.5 ns at tt_025C_1v80 as before; no figure of the nand3_1 sweep there moved by more than 0.022 ps |
| maximum step 12 ps instead of 6 ps, chosen against a fine 3 ps step | capacitor jobs 32% and fanout jobs 19% cheaper, the whole characterisation 22% | the step check holds inv_2 and nand3_1 at every corner within 0.90 of its bound, and no written table entry moved by more than 0.25 ps (see "Simulation" in the user guide) |

A shorter sweep settle time was tried at tt_025C_1v80 with straight ramps and rejected: at 0.8 ns, the written nand3_1 C rise delay at the fastest input into the largest load moved by 2.9 ps (1.2%), because the output had not settled before the next edge. Doubling the settle time from 2.5 to 5 ns at the two new corners moved no delay or slew of inv_2 or nand3_1 by 0.1% of the step bound. A trial of the fanout benches at 18 s_ref stopped at tt_025C_1v40, where the mux2i_1 S output at k = 8 and 4 s_ref still sat at 1.25 V of 1.40 V before the falling edge.
