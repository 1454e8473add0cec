# Job costs and CI time

Characterisation runs one worker process per corner, cell and job, and one fanout job per input pin, so its cost is the sum of the jobs' costs divided among the cores. Each job pays one model load (under 2 s, as a deck loads only the kit devices of its cells) and then its transients, whose cost grows with the number of transistors in the job's circuit and with the stop time. `opcorner run` prints the table below at the end of every characterisation, and CI prints the time of each stage.

The budgets are those of the design: 20 minutes of characterisation for six cells at three corners on 2 cores, and 60 minutes for the whole of `.ci/run` on 2 cores.

## Per-job cost

The table was printed by `opcorner run` inside `taskset -c 0,1 bash .ci/run`, run with an empty HOME on a fresh clone of commit 9883299, from an empty cache. The machine has 8 cores, and the process was pinned to two of them, so the default `-j` was 2. From 90 s after its start, for 20 minutes, a second clean-clone CI run shared the machine, pinned to the other six cores.

| job | wall (s) | CPU (s) | transients | s per transient | model load (s) | peak (MB) |
|---|---|---|---|---|---|---|
| tt_025C_1v80/reference | 8.3 | 4.5 | 6 | 0.608 | 0.3 | 58 |
| tt_025C_1v40/reference | 4.4 | 4.3 | 6 | 0.597 | 0.2 | 58 |
| tt_125C_1v80/reference | 4.5 | 4.5 | 6 | 0.610 | 0.3 | 58 |
| tt_025C_1v80/inv_2/pins | 7.2 | 7.2 | 10 | 0.633 | 0.3 | 77 |
| tt_025C_1v40/inv_2/pins | 6.8 | 6.8 | 10 | 0.609 | 0.3 | 77 |
| tt_125C_1v80/inv_2/pins | 6.3 | 6.3 | 10 | 0.551 | 0.3 | 77 |
| tt_025C_1v80/nand3_1/pins | 35.5 | 35.3 | 8 | 4.078 | 1.2 | 191 |
| tt_025C_1v40/nand3_1/pins | 28.9 | 28.9 | 9 | 2.946 | 1.0 | 192 |
| tt_125C_1v80/nand3_1/pins | 32.7 | 32.7 | 9 | 3.379 | 1.0 | 192 |
| tt_025C_1v80/nor2_2/pins | 24.1 | 24.1 | 10 | 2.271 | 0.6 | 149 |
| tt_025C_1v40/nor2_2/pins | 16.8 | 16.8 | 10 | 1.576 | 0.5 | 149 |
| tt_125C_1v80/nor2_2/pins | 23.1 | 23.1 | 10 | 2.191 | 0.5 | 149 |
| tt_025C_1v80/a22oi_1/pins | 193.1 | 192.7 | 25 | 7.565 | 1.3 | 268 |
| tt_025C_1v40/a22oi_1/pins | 206.4 | 204.6 | 27 | 7.504 | 1.4 | 268 |
| tt_125C_1v80/a22oi_1/pins | 142.3 | 142.3 | 27 | 5.134 | 1.4 | 268 |
| tt_025C_1v80/mux2i_1/pins | 72.7 | 72.6 | 19 | 3.721 | 0.9 | 225 |
| tt_025C_1v40/mux2i_1/pins | 85.7 | 85.7 | 20 | 4.163 | 1.0 | 225 |
| tt_125C_1v80/mux2i_1/pins | 82.9 | 82.9 | 19 | 4.209 | 1.5 | 225 |
| tt_025C_1v80/xnor2_1/pins | 43.9 | 43.9 | 18 | 2.356 | 0.7 | 160 |
| tt_025C_1v40/xnor2_1/pins | 38.8 | 38.8 | 19 | 1.982 | 0.5 | 161 |
| tt_125C_1v80/xnor2_1/pins | 43.8 | 43.8 | 19 | 2.240 | 0.5 | 161 |
| tt_025C_1v80/inv_2/capacitor | 11.2 | 11.2 | 17 | 0.612 | 0.3 | 60 |
| tt_025C_1v40/inv_2/capacitor | 15.4 | 15.4 | 17 | 0.857 | 0.4 | 60 |
| tt_125C_1v80/inv_2/capacitor | 10.0 | 10.0 | 17 | 0.554 | 0.2 | 60 |
| tt_025C_1v80/nand3_1/capacitor | 67.4 | 67.1 | 51 | 1.305 | 0.3 | 76 |
| tt_025C_1v40/nand3_1/capacitor | 69.8 | 69.7 | 51 | 1.352 | 0.2 | 76 |
| tt_125C_1v80/nand3_1/capacitor | 59.5 | 59.4 | 51 | 1.145 | 0.4 | 76 |
| tt_025C_1v80/nor2_2/capacitor | 45.8 | 45.8 | 34 | 1.325 | 0.3 | 93 |
| tt_025C_1v40/nor2_2/capacitor | 69.7 | 69.7 | 34 | 2.029 | 0.3 | 93 |
| tt_125C_1v80/nor2_2/capacitor | 44.9 | 44.8 | 34 | 1.296 | 0.3 | 92 |
| tt_025C_1v80/a22oi_1/capacitor | 397.3 | 394.5 | 204 | 1.938 | 0.5 | 95 |
| tt_025C_1v40/a22oi_1/capacitor | 547.0 | 546.0 | 204 | 2.672 | 0.5 | 95 |
| tt_125C_1v80/a22oi_1/capacitor | 333.1 | 332.9 | 204 | 1.626 | 0.3 | 95 |
| tt_025C_1v80/mux2i_1/capacitor | 214.8 | 214.7 | 102 | 2.092 | 0.5 | 110 |
| tt_025C_1v40/mux2i_1/capacitor | 286.8 | 286.8 | 102 | 2.802 | 0.4 | 110 |
| tt_125C_1v80/mux2i_1/capacitor | 236.5 | 236.4 | 102 | 2.304 | 0.5 | 110 |
| tt_025C_1v80/xnor2_1/capacitor | 120.1 | 120.0 | 68 | 1.745 | 0.5 | 109 |
| tt_025C_1v40/xnor2_1/capacitor | 196.3 | 196.2 | 68 | 2.872 | 0.4 | 109 |
| tt_125C_1v80/xnor2_1/capacitor | 147.0 | 146.9 | 68 | 2.142 | 0.5 | 109 |
| tt_025C_1v80/inv_2/fanout/A | 8.9 | 8.9 | 12 | 0.683 | 0.3 | 62 |
| tt_025C_1v40/inv_2/fanout/A | 11.8 | 11.8 | 12 | 0.908 | 0.3 | 62 |
| tt_125C_1v80/inv_2/fanout/A | 8.9 | 8.9 | 12 | 0.663 | 0.3 | 62 |
| tt_025C_1v80/nand3_1/fanout/A | 12.7 | 12.7 | 12 | 0.994 | 0.4 | 80 |
| tt_025C_1v40/nand3_1/fanout/A | 17.4 | 17.4 | 12 | 1.402 | 0.3 | 80 |
| tt_125C_1v80/nand3_1/fanout/A | 13.8 | 13.8 | 12 | 1.080 | 0.4 | 80 |
| tt_025C_1v80/nand3_1/fanout/B | 7.9 | 7.9 | 6 | 1.147 | 0.4 | 80 |
| tt_025C_1v40/nand3_1/fanout/B | 9.9 | 9.9 | 6 | 1.546 | 0.3 | 80 |
| tt_125C_1v80/nand3_1/fanout/B | 7.2 | 7.2 | 6 | 1.087 | 0.3 | 80 |
| tt_025C_1v80/nand3_1/fanout/C | 9.0 | 9.0 | 6 | 1.394 | 0.3 | 80 |
| tt_025C_1v40/nand3_1/fanout/C | 9.3 | 9.3 | 6 | 1.438 | 0.3 | 80 |
| tt_125C_1v80/nand3_1/fanout/C | 9.0 | 9.0 | 6 | 1.337 | 0.4 | 80 |
| tt_025C_1v80/nor2_2/fanout/A | 9.0 | 9.0 | 6 | 1.387 | 0.3 | 88 |
| tt_025C_1v40/nor2_2/fanout/A | 14.0 | 14.0 | 6 | 2.162 | 0.5 | 88 |
| tt_125C_1v80/nor2_2/fanout/A | 12.6 | 12.6 | 6 | 1.919 | 0.4 | 88 |
| tt_025C_1v80/nor2_2/fanout/B | 9.1 | 9.1 | 6 | 1.392 | 0.4 | 88 |
| tt_025C_1v40/nor2_2/fanout/B | 16.2 | 16.2 | 6 | 2.522 | 0.5 | 88 |
| tt_125C_1v80/nor2_2/fanout/B | 8.0 | 8.0 | 6 | 1.219 | 0.3 | 88 |
| tt_025C_1v80/a22oi_1/fanout/A1 | 14.1 | 14.1 | 12 | 1.111 | 0.3 | 89 |
| tt_025C_1v40/a22oi_1/fanout/A1 | 22.1 | 22.1 | 12 | 1.758 | 0.5 | 89 |
| tt_125C_1v80/a22oi_1/fanout/A1 | 17.7 | 17.7 | 12 | 1.408 | 0.5 | 89 |
| tt_025C_1v80/a22oi_1/fanout/A2 | 17.3 | 17.3 | 12 | 1.388 | 0.4 | 89 |
| tt_025C_1v40/a22oi_1/fanout/A2 | 23.7 | 23.7 | 12 | 1.888 | 0.5 | 89 |
| tt_125C_1v80/a22oi_1/fanout/A2 | 18.0 | 18.0 | 12 | 1.445 | 0.3 | 89 |
| tt_025C_1v80/a22oi_1/fanout/B1 | 7.9 | 7.9 | 6 | 1.222 | 0.3 | 89 |
| tt_025C_1v40/a22oi_1/fanout/B1 | 12.8 | 12.8 | 6 | 2.020 | 0.3 | 89 |
| tt_125C_1v80/a22oi_1/fanout/B1 | 9.6 | 9.6 | 6 | 1.437 | 0.5 | 89 |
| tt_025C_1v80/a22oi_1/fanout/B2 | 10.5 | 10.5 | 6 | 1.649 | 0.3 | 89 |
| tt_025C_1v40/a22oi_1/fanout/B2 | 11.6 | 11.6 | 6 | 1.817 | 0.4 | 89 |
| tt_125C_1v80/a22oi_1/fanout/B2 | 9.9 | 9.9 | 6 | 1.495 | 0.5 | 89 |
| tt_025C_1v80/mux2i_1/fanout/A0 | 25.9 | 25.8 | 12 | 2.057 | 0.5 | 103 |
| tt_025C_1v40/mux2i_1/fanout/A0 | 30.6 | 30.6 | 12 | 2.453 | 0.5 | 104 |
| tt_125C_1v80/mux2i_1/fanout/A0 | 26.7 | 26.7 | 12 | 2.164 | 0.3 | 103 |
| tt_025C_1v80/mux2i_1/fanout/A1 | 26.1 | 26.1 | 12 | 2.082 | 0.5 | 103 |
| tt_025C_1v40/mux2i_1/fanout/A1 | 28.2 | 28.2 | 12 | 2.265 | 0.5 | 103 |
| tt_125C_1v80/mux2i_1/fanout/A1 | 25.2 | 25.2 | 12 | 2.002 | 0.5 | 103 |
| tt_025C_1v80/mux2i_1/fanout/S | 24.2 | 24.2 | 12 | 1.918 | 0.5 | 103 |
| tt_025C_1v40/mux2i_1/fanout/S | 33.1 | 33.1 | 12 | 2.696 | 0.4 | 103 |
| tt_125C_1v80/mux2i_1/fanout/S | 15.4 | 15.4 | 6 | 2.441 | 0.4 | 104 |
| tt_025C_1v80/xnor2_1/fanout/A | 24.8 | 24.8 | 12 | 1.987 | 0.4 | 103 |
| tt_025C_1v40/xnor2_1/fanout/A | 29.3 | 29.3 | 12 | 2.371 | 0.3 | 103 |
| tt_125C_1v80/xnor2_1/fanout/A | 26.5 | 26.4 | 12 | 2.103 | 0.5 | 103 |
| tt_025C_1v80/xnor2_1/fanout/B | 26.6 | 26.6 | 12 | 2.126 | 0.5 | 103 |
| tt_025C_1v40/xnor2_1/fanout/B | 28.1 | 28.1 | 12 | 2.278 | 0.3 | 103 |
| tt_125C_1v80/xnor2_1/fanout/B | 24.9 | 24.9 | 12 | 1.981 | 0.5 | 103 |
| total | 4746.5 | 4734.6 | 2151 | 2.159 | 40.0 | 268 |

The characterisation took 2,396 s of wall time, 40 minutes, against the budget of 20. Of the 4,735 CPU-seconds, the capacitor jobs took 2,868, the pins jobs 1,089, the 45 fanout jobs 765 and the reference jobs 13. The three a22oi_1 capacitor jobs (204 transients each) and the pins jobs of a22oi_1 and mux2i_1 are the largest. A pins job runs fewer transients than its planned searches, because a search that holds its capacitor repeats a point that the cache answers. A job whose points are all cached is answered by the parent without a worker and without a model load.

The pins jobs of a22oi_1 peak at 268 MB, over the design's 250 MB per worker. Two such workers take 0.5 GB of the 24 GB machine.

## CI stages on 2 cores

| stage | commit bb17298 (s) | commit 9883299 (s) |
|---|---|---|
| install packages | 4 | 5 |
| check tools | 0 | 0 |
| build (through ccache, empty) | 220 | 254 |
| unit tests | 18 (182 tests) | 22 (204 tests) |
| characterise and write, six cells at three corners | 2123 | 2397 |
| time-step check, inv_2 at three corners, sweep and fanout | 73 | 102 |
| signoff run, whole | 139 | 152 |
| histograms | 3 | 2 |
| total | 2580 | 2934 |

The run of 9883299 took 49 minutes, within the 60 minutes of the budget, and ended with SIGNOFF PASS. Inside `signoff run`, the faults check took 128 s for the five fault copies. The two writer faults rebuild only the `opcorner` target through ccache and rewrite one library. The netlist fault relinks the tool from ccache and characterises nor2_2 again at tt_025C_1v80, fanout jobs included, with every other job answered from the cache. The g-swap fault builds the tool in the clean copy and in the fault copy, refits tt_025C_1v80 and runs `opcorner validate`. The stale-waveform fault builds the tool the same way and runs the reference job of tt_025C_1v80, which simulates again because the configured waveform is part of every point's key.

A clean-clone run of the same commit pinned to six cores (`taskset -c 2-7`) took 1,213 s: build 104 s, unit tests 11 s, characterise and write 896 s (5,217 CPU-seconds), step check 67 s, signoff 129 s.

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

Six changes cut the cost without dropping a point, a side state or a check. The step check holds at every corner after all of them, and it compares the inv_2 fanout runs and the driver waveform as well. In the 2-core run of 9883299 halving the step moved no inv_2 delay or slew by more than 35.6% of its bound (tt_025C_1v40), and the waveform by at most 0.029% of the swing.

| change | effect | evidence |
|---|---|---|
| pin benches settle 1 ns instead of 2.5 ns | pins transients about half as long | no pin capacitance at any corner moved by more than 0.07% against 2.5 ns |
| maximum step 6 ps instead of 4 ps, after crossings were taken on a parabola | sweep transients about 40% shorter | halving the step moves inv_2 by at most 74% of the bound (tt_025C_1v40), and nand3_1 at tt_025C_1v40 by 65% |
| each deck loads the kit devices of its cells, not the whole model section | model load about 0.5 s instead of 7 to 16 s per job, and sweep transients 13% to 29% shorter on 8 busy cores | the three libraries written this way are byte-equal to those written with the whole section, and a unit test finds equal inv_2 delays with both |
| the four copies of a pin bench are one instance whose devices carry m = 4 | pins jobs about half as costly (inv_2 7.0 to 4.5 CPU-seconds, nand3_1 25.7 to 12.9) | no inv_2 A capacitance moved by more than 3.7e-5 of its value at tt_025C_1v80 |
| the k copies of a fanout bench are one instance whose devices carry m = k | fanout transients about 2.5 times shorter | a unit test finds inv_2 and nand3_1 delays into six copies equal to 1 ppm, and a whole fanout run with separate copies moved no value by more than 0.11 ps (88% of the step check's bound) |
| sweeps and fanout benches settle 30 s_ref instead of 35 s_ref, after s_ref grew with the driver waveform | sweep transients 7% shorter | 2.5 ns at tt_025C_1v80 as before; no figure of the nand3_1 sweep there moved by more than 0.022 ps |

A shorter sweep settle time was tried at tt_025C_1v80 with straight ramps and rejected: at 0.8 ns, the written nand3_1 C rise delay at the fastest input into the largest load moved by 2.9 ps (1.2%), because the output had not settled before the next edge. Doubling the settle time from 2.5 to 5 ns at the two new corners moved no delay or slew of inv_2 or nand3_1 by 0.1% of the step bound. A trial of the fanout benches at 18 s_ref stopped at tt_025C_1v40, where the mux2i_1 S output at k = 8 and 4 s_ref still sat at 1.25 V of 1.40 V before the falling edge.
