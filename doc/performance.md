# Job costs and CI time

Characterisation runs one worker process per corner, cell and job, and one fanout job per input pin, so its cost is the sum of the jobs' costs divided among the cores. Each job pays one model load (under 2 s, as a deck loads only the kit devices of its cells) and then its transients, whose cost grows with the number of transistors in the job's circuit and with the stop time. `opcorner run` prints the table below at the end of every characterisation, and CI prints the time of each stage.

The budgets are those of the design: 20 minutes of characterisation for six cells at three corners on 2 cores, and 60 minutes for the whole of `.ci/run` on 2 cores.

## Per-job cost

The table was printed by `opcorner run` inside `taskset -c 0,1 bash .ci/run`, run with an empty HOME on a fresh clone of commit bb17298, from an empty cache. The machine has 8 cores, and the process was pinned to two of them, so the default `-j` was 2. Nothing else ran on the machine except a unit-test build on two of the other cores for a few minutes.

| job | wall (s) | CPU (s) | transients | s per transient | model load (s) | peak (MB) |
|---|---|---|---|---|---|---|
| tt_025C_1v80/reference | 3.3 | 1.5 | 3 | 0.244 | 0.2 | 40 |
| tt_025C_1v40/reference | 1.0 | 1.0 | 3 | 0.163 | 0.1 | 40 |
| tt_125C_1v80/reference | 1.0 | 1.0 | 3 | 0.169 | 0.1 | 40 |
| tt_025C_1v80/inv_2/pins | 5.0 | 5.0 | 10 | 0.424 | 0.3 | 72 |
| tt_025C_1v40/inv_2/pins | 6.1 | 6.1 | 11 | 0.460 | 0.4 | 72 |
| tt_125C_1v80/inv_2/pins | 4.7 | 4.7 | 9 | 0.387 | 0.4 | 72 |
| tt_025C_1v80/nand3_1/pins | 19.6 | 19.6 | 8 | 2.171 | 1.0 | 191 |
| tt_025C_1v40/nand3_1/pins | 26.5 | 26.5 | 9 | 2.715 | 1.0 | 191 |
| tt_125C_1v80/nand3_1/pins | 21.9 | 21.9 | 9 | 2.198 | 1.0 | 191 |
| tt_025C_1v80/nor2_2/pins | 18.5 | 18.5 | 9 | 1.870 | 0.8 | 159 |
| tt_025C_1v40/nor2_2/pins | 20.4 | 20.4 | 11 | 1.700 | 0.8 | 159 |
| tt_125C_1v80/nor2_2/pins | 18.3 | 18.3 | 9 | 1.836 | 0.8 | 159 |
| tt_025C_1v80/a22oi_1/pins | 175.5 | 175.5 | 24 | 7.147 | 1.5 | 288 |
| tt_025C_1v40/a22oi_1/pins | 153.1 | 153.1 | 26 | 5.749 | 1.2 | 288 |
| tt_125C_1v80/a22oi_1/pins | 152.6 | 152.6 | 27 | 5.523 | 1.4 | 289 |
| tt_025C_1v80/mux2i_1/pins | 110.0 | 109.8 | 18 | 5.967 | 1.2 | 256 |
| tt_025C_1v40/mux2i_1/pins | 96.9 | 96.9 | 19 | 4.982 | 1.1 | 256 |
| tt_125C_1v80/mux2i_1/pins | 83.1 | 83.1 | 20 | 4.053 | 0.9 | 256 |
| tt_025C_1v80/xnor2_1/pins | 41.8 | 41.8 | 18 | 2.251 | 0.6 | 181 |
| tt_025C_1v40/xnor2_1/pins | 42.7 | 42.7 | 20 | 2.053 | 0.9 | 181 |
| tt_125C_1v80/xnor2_1/pins | 42.2 | 42.1 | 19 | 2.132 | 0.8 | 181 |
| tt_025C_1v80/inv_2/capacitor | 11.4 | 11.4 | 17 | 0.631 | 0.2 | 60 |
| tt_025C_1v40/inv_2/capacitor | 14.7 | 14.7 | 17 | 0.829 | 0.2 | 60 |
| tt_125C_1v80/inv_2/capacitor | 9.6 | 9.6 | 17 | 0.518 | 0.3 | 59 |
| tt_025C_1v80/nand3_1/capacitor | 47.2 | 47.2 | 51 | 0.911 | 0.2 | 76 |
| tt_025C_1v40/nand3_1/capacitor | 84.1 | 83.9 | 51 | 1.627 | 0.3 | 76 |
| tt_125C_1v80/nand3_1/capacitor | 42.8 | 42.8 | 51 | 0.823 | 0.3 | 76 |
| tt_025C_1v80/nor2_2/capacitor | 47.1 | 47.0 | 34 | 1.352 | 0.5 | 93 |
| tt_025C_1v40/nor2_2/capacitor | 64.6 | 64.6 | 34 | 1.859 | 0.5 | 92 |
| tt_125C_1v80/nor2_2/capacitor | 52.5 | 52.5 | 34 | 1.519 | 0.4 | 93 |
| tt_025C_1v80/a22oi_1/capacitor | 300.9 | 300.5 | 204 | 1.466 | 0.4 | 95 |
| tt_025C_1v40/a22oi_1/capacitor | 417.9 | 417.5 | 204 | 2.041 | 0.4 | 95 |
| tt_125C_1v80/a22oi_1/capacitor | 281.2 | 281.1 | 204 | 1.372 | 0.3 | 95 |
| tt_025C_1v80/mux2i_1/capacitor | 218.4 | 218.2 | 102 | 2.126 | 0.6 | 110 |
| tt_025C_1v40/mux2i_1/capacitor | 302.9 | 302.7 | 102 | 2.955 | 0.5 | 110 |
| tt_125C_1v80/mux2i_1/capacitor | 219.2 | 219.1 | 102 | 2.138 | 0.4 | 110 |
| tt_025C_1v80/xnor2_1/capacitor | 125.7 | 125.7 | 68 | 1.829 | 0.6 | 109 |
| tt_025C_1v40/xnor2_1/capacitor | 177.7 | 177.6 | 68 | 2.598 | 0.4 | 109 |
| tt_125C_1v80/xnor2_1/capacitor | 133.4 | 133.4 | 68 | 1.946 | 0.4 | 109 |
| tt_025C_1v80/inv_2/fanout/A | 6.7 | 6.7 | 10 | 0.617 | 0.2 | 62 |
| tt_025C_1v40/inv_2/fanout/A | 8.7 | 8.7 | 10 | 0.806 | 0.2 | 62 |
| tt_125C_1v80/inv_2/fanout/A | 7.0 | 7.0 | 10 | 0.594 | 0.4 | 62 |
| tt_025C_1v80/nand3_1/fanout/A | 11.9 | 11.9 | 10 | 1.106 | 0.3 | 80 |
| tt_025C_1v40/nand3_1/fanout/A | 13.3 | 13.3 | 10 | 1.269 | 0.3 | 80 |
| tt_125C_1v80/nand3_1/fanout/A | 9.2 | 9.2 | 10 | 0.845 | 0.3 | 80 |
| tt_025C_1v80/nand3_1/fanout/B | 7.5 | 7.5 | 6 | 1.117 | 0.3 | 80 |
| tt_025C_1v40/nand3_1/fanout/B | 8.5 | 8.5 | 6 | 1.273 | 0.4 | 80 |
| tt_125C_1v80/nand3_1/fanout/B | 6.3 | 6.3 | 6 | 0.914 | 0.3 | 80 |
| tt_025C_1v80/nand3_1/fanout/C | 6.9 | 6.9 | 6 | 0.982 | 0.5 | 80 |
| tt_025C_1v40/nand3_1/fanout/C | 7.9 | 7.9 | 6 | 1.215 | 0.3 | 80 |
| tt_125C_1v80/nand3_1/fanout/C | 7.1 | 7.1 | 6 | 1.085 | 0.3 | 80 |
| tt_025C_1v80/nor2_2/fanout/A | 7.6 | 7.6 | 6 | 1.148 | 0.3 | 88 |
| tt_025C_1v40/nor2_2/fanout/A | 9.8 | 9.8 | 6 | 1.509 | 0.4 | 88 |
| tt_125C_1v80/nor2_2/fanout/A | 9.4 | 9.4 | 6 | 1.397 | 0.4 | 88 |
| tt_025C_1v80/nor2_2/fanout/B | 7.2 | 7.2 | 6 | 1.098 | 0.3 | 88 |
| tt_025C_1v40/nor2_2/fanout/B | 9.8 | 9.8 | 6 | 1.526 | 0.3 | 88 |
| tt_125C_1v80/nor2_2/fanout/B | 8.3 | 8.2 | 6 | 1.225 | 0.4 | 88 |
| tt_025C_1v80/a22oi_1/fanout/A1 | 14.4 | 14.4 | 12 | 1.149 | 0.3 | 89 |
| tt_025C_1v40/a22oi_1/fanout/A1 | 21.0 | 21.0 | 12 | 1.687 | 0.4 | 89 |
| tt_125C_1v80/a22oi_1/fanout/A1 | 18.8 | 18.8 | 12 | 1.512 | 0.3 | 89 |
| tt_025C_1v80/a22oi_1/fanout/A2 | 16.3 | 16.3 | 12 | 1.299 | 0.4 | 89 |
| tt_025C_1v40/a22oi_1/fanout/A2 | 23.0 | 23.0 | 12 | 1.843 | 0.4 | 89 |
| tt_125C_1v80/a22oi_1/fanout/A2 | 16.8 | 16.8 | 12 | 1.329 | 0.4 | 89 |
| tt_025C_1v80/a22oi_1/fanout/B1 | 8.3 | 8.3 | 6 | 1.282 | 0.3 | 89 |
| tt_025C_1v40/a22oi_1/fanout/B1 | 11.1 | 11.1 | 6 | 1.719 | 0.4 | 89 |
| tt_125C_1v80/a22oi_1/fanout/B1 | 9.9 | 9.9 | 6 | 1.486 | 0.5 | 89 |
| tt_025C_1v80/a22oi_1/fanout/B2 | 10.6 | 10.6 | 6 | 1.604 | 0.4 | 89 |
| tt_025C_1v40/a22oi_1/fanout/B2 | 10.9 | 10.8 | 6 | 1.648 | 0.5 | 89 |
| tt_125C_1v80/a22oi_1/fanout/B2 | 10.1 | 10.1 | 6 | 1.495 | 0.5 | 89 |
| tt_025C_1v80/mux2i_1/fanout/A0 | 20.5 | 20.5 | 12 | 1.642 | 0.4 | 103 |
| tt_025C_1v40/mux2i_1/fanout/A0 | 24.2 | 24.2 | 12 | 1.959 | 0.3 | 103 |
| tt_125C_1v80/mux2i_1/fanout/A0 | 18.3 | 18.3 | 12 | 1.461 | 0.3 | 103 |
| tt_025C_1v80/mux2i_1/fanout/A1 | 22.0 | 22.0 | 12 | 1.770 | 0.3 | 103 |
| tt_025C_1v40/mux2i_1/fanout/A1 | 24.5 | 24.5 | 12 | 1.968 | 0.3 | 103 |
| tt_125C_1v80/mux2i_1/fanout/A1 | 18.2 | 18.1 | 12 | 1.430 | 0.5 | 103 |
| tt_025C_1v80/mux2i_1/fanout/S | 11.8 | 11.8 | 6 | 1.820 | 0.4 | 103 |
| tt_025C_1v40/mux2i_1/fanout/S | 13.6 | 13.6 | 6 | 2.123 | 0.3 | 103 |
| tt_125C_1v80/mux2i_1/fanout/S | 11.3 | 11.3 | 6 | 1.768 | 0.3 | 103 |
| tt_025C_1v80/xnor2_1/fanout/A | 16.8 | 16.8 | 12 | 1.337 | 0.3 | 103 |
| tt_025C_1v40/xnor2_1/fanout/A | 25.1 | 25.0 | 12 | 2.029 | 0.3 | 103 |
| tt_125C_1v80/xnor2_1/fanout/A | 21.0 | 21.0 | 12 | 1.676 | 0.3 | 103 |
| tt_025C_1v80/xnor2_1/fanout/B | 16.3 | 16.3 | 12 | 1.295 | 0.3 | 103 |
| tt_025C_1v40/xnor2_1/fanout/B | 24.3 | 24.3 | 12 | 1.958 | 0.4 | 103 |
| tt_125C_1v80/xnor2_1/fanout/B | 20.4 | 20.4 | 12 | 1.623 | 0.5 | 103 |
| total | 4208.2 | 4203.7 | 2115 | 1.944 | 39.3 | 289 |

The characterisation took 2,121 s of wall time, 35 minutes, against the budget of 20. The 45 fanout jobs took 653 CPU-seconds of the 4,204. The three a22oi_1 capacitor jobs (204 transients each) and the pins jobs of a22oi_1 and mux2i_1 are the largest. A pins job runs fewer transients than its planned searches, because a search that holds its capacitor repeats a point that the cache answers. A job whose points are all cached is answered by the parent without a worker and without a model load, in 0.3 to 0.6 s.

The pins jobs of a22oi_1 (289 MB) and mux2i_1 (256 MB) exceed the design's 250 MB per worker. Two such workers take 0.6 GB of the 24 GB machine.

## CI stages on 2 cores

The same run gave these stage times.

| stage | time (s) |
|---|---|
| install packages | 4 |
| check tools | 0 |
| build (through ccache, empty) | 220 |
| unit tests (182) | 18 |
| characterise and write, six cells at three corners | 2123 |
| time-step check, inv_2 at three corners, sweep and fanout | 73 |
| signoff run, whole | 139 |
| histograms | 3 |
| total | 2580 |

The whole run took 43 minutes, within the 60 minutes of the budget, and ended with SIGNOFF OPEN. Inside `signoff run`, the faults check took 121 s for the four fault copies. The two writer faults rebuild only the `opcorner` target through ccache and rewrite one library. The netlist fault relinks the tool from ccache and characterises nor2_2 again at tt_025C_1v80, fanout jobs included, with every other job answered from the cache. The g-swap fault builds the tool in the clean copy and in the fault copy, refits tt_025C_1v80 and runs `opcorner validate`.

## Fanout jobs

The fanout sweep runs one job per corner, cell and pin, 45 jobs in all, after the capacitor job of its cell. Two runs of the whole characterisation on 8 cores, both from an empty fanout cache, gave these fanout totals.

| fanout bench | models loaded | CPU of the 45 jobs (s) | of which model load (s) | transients |
|---|---|---|---|---|
| k separate copies, each with its own load | whole section | 3,859 | 550 | 402 |
| one instance with m = k for the k copies | the cells' devices | 903 | 22 | 402 |

In the 2-core CI run above the 45 fanout jobs took 653 CPU-seconds. All six fanout slews are kept, because the whole run ends in 43 minutes on 2 cores. With separate copies and the whole model section, the fanout jobs took 3,859 CPU-seconds, which is about 32 minutes of wall time on 2 cores on their own, and the run would have passed 60 minutes.

## Pins jobs

Each pin bench drives its copies as one instance whose devices carry m = k, and since the copy spread was added the same transient also holds inv_2 into one copy and into eight copies. The table compares the pins jobs at tt_025C_1v80 before and after. The first column was measured with `/usr/bin/time -v opcorner worker --job pins` on one pinned core, built from commit f24fa29 (four separate copies per driver, no spread benches). The second was measured the same way at commit e55cb65 (one instance with m = 4, no spread benches), for two cells only. The last columns come from the cost table of `opcorner characterise --corner tt_025C_1v80 -j 2` on two pinned cores at commit 42a2d65.

| cell | f24fa29 CPU (s) | f24fa29 peak (MB) | e55cb65 CPU (s) | e55cb65 peak (MB) | 42a2d65 CPU (s) | 42a2d65 peak (MB) | 42a2d65 transients |
|---|---|---|---|---|---|---|---|
| inv_2 | 7.0 | 72 | 4.5 | 57 | 9.1 | 77 | 11 |
| nand3_1 | 25.7 | 191 | 12.9 | 122 | 35.3 | 192 | 9 |
| nor2_2 | 20.8 | 159 | | | 24.8 | 149 | 10 |
| a22oi_1 | 151.3 | 289 | | | 168.9 | 268 | 25 |
| mux2i_1 | 109.6 | 256 | | | 96.2 | 225 | 18 |
| xnor2_1 | 53.1 | 181 | | | 49.2 | 161 | 19 |
| total | 367.5 | 289 | | | 383.5 | 268 | 92 |

The instance with m = 4 halves the cost of a pins job on its own. The benches at one and eight copies take that back, so the six pins jobs cost 4% more CPU than before the change and the largest peak fell from 289 to 268 MB. a22oi_1 is still above the design's 250 MB per worker. The whole characterisation of tt_025C_1v80 took 1,478 CPU-seconds and 12.8 minutes of wall time on the two cores.

## Changes made for cost

Five changes cut the cost without dropping a point, a side state or a check. The step check holds at every corner after the first four, and it now also compares the inv_2 fanout runs. After the fifth, `opcorner steps --corner tt_025C_1v80 --cell sky130_fd_sc_hd__inv_2` moved no inv_2 delay or slew by more than 35.3% of its bound.

| change | effect | evidence |
|---|---|---|
| pin benches settle 1 ns instead of 2.5 ns | pins transients about half as long | no pin capacitance at any corner moved by more than 0.07% against 2.5 ns |
| maximum step 6 ps instead of 4 ps, after crossings were taken on a parabola | sweep transients about 40% shorter | halving the step moves inv_2 by at most 74% of the bound (tt_025C_1v40), and nand3_1 at tt_025C_1v40 by 65% |
| each deck loads the kit devices of its cells, not the whole model section | model load about 0.5 s instead of 7 to 16 s per job, and sweep transients 13% to 29% shorter on 8 busy cores | the three libraries written this way are byte-equal to those written with the whole section, and a unit test finds equal inv_2 delays with both |
| the four copies of a pin bench are one instance whose devices carry m = 4 | pins jobs about half as costly (inv_2 7.0 to 4.5 CPU-seconds, nand3_1 25.7 to 12.9) | no inv_2 A capacitance moved by more than 3.7e-5 of its value at tt_025C_1v80 |
| the k copies of a fanout bench are one instance whose devices carry m = k | fanout transients about 2.5 times shorter | a unit test finds inv_2 and nand3_1 delays into six copies equal to 1 ppm, and a whole fanout run with separate copies moved no value by more than 0.11 ps (88% of the step check's bound) |

The sweeps settle for 35 s_ref (2.5 ns at tt_025C_1v80, 3.9 ns at tt_025C_1v40), which costs the slow corner more. A shorter sweep settle time was tried at tt_025C_1v80 and rejected: at 0.8 ns, the written nand3_1 C rise delay at the fastest input into the largest load moved by 2.9 ps (1.2%), because the output had not settled before the next edge. Doubling the settle time from 2.5 to 5 ns at the two new corners moved no delay or slew of inv_2 or nand3_1 by 0.1% of the step bound.

The fanout transients settle for 35 s_ref like the sweeps. A trial at 18 s_ref stopped at tt_025C_1v40, where the mux2i_1 S output at k = 8 and 4 s_ref still sat at 1.25 V of 1.40 V before the falling edge.
