# Job costs and CI time

Characterisation runs one worker process per corner, cell and job, so its cost is the sum of the jobs' costs divided among the cores. Each job pays one model load (7 to 16 s) and then its transients, whose cost grows with the number of transistors in the job's circuit and with the stop time. `opcorner run` prints the table below at the end of every characterisation, and CI prints the time of each stage.

The budgets are those of the design: 20 minutes of characterisation for six cells at three corners on 2 cores, and 60 minutes for the whole of `.ci/run` on 2 cores.

## Per-job cost

The table was printed by `opcorner run` inside `taskset -c 0,1 bash .ci/run`, run with an empty HOME on a fresh clone of commit 0cb2c2e, from an empty cache. The machine has 8 cores, and the process was pinned to two of them, so the default `-j` was 2. Another CI run shared the other six cores for its first half.

| job | wall (s) | CPU (s) | transients | s per transient | model load (s) | peak (MB) |
|---|---|---|---|---|---|---|
| tt_025C_1v80/reference | 9.0 | 9.0 | 3 | 0.161 | 8.1 | 83 |
| tt_025C_1v40/reference | 11.7 | 11.6 | 3 | 0.163 | 10.7 | 83 |
| tt_125C_1v80/reference | 12.4 | 12.4 | 3 | 0.212 | 11.3 | 83 |
| tt_025C_1v80/inv_2/pins | 12.8 | 12.8 | 10 | 0.404 | 8.3 | 83 |
| tt_025C_1v40/inv_2/pins | 12.1 | 12.1 | 11 | 0.355 | 7.8 | 83 |
| tt_125C_1v80/inv_2/pins | 17.9 | 17.8 | 9 | 0.618 | 11.9 | 83 |
| tt_025C_1v80/nand3_1/pins | 57.9 | 38.7 | 8 | 5.954 | 9.1 | 200 |
| tt_025C_1v40/nand3_1/pins | 46.0 | 42.0 | 9 | 3.516 | 12.7 | 200 |
| tt_125C_1v80/nand3_1/pins | 48.2 | 47.4 | 9 | 3.937 | 11.7 | 200 |
| tt_025C_1v80/nor2_2/pins | 31.7 | 31.5 | 9 | 2.152 | 11.4 | 168 |
| tt_025C_1v40/nor2_2/pins | 33.1 | 32.9 | 11 | 2.015 | 10.2 | 168 |
| tt_125C_1v80/nor2_2/pins | 36.9 | 36.7 | 9 | 2.558 | 13.0 | 168 |
| tt_025C_1v80/a22oi_1/pins | 190.4 | 185.8 | 24 | 7.483 | 8.3 | 298 |
| tt_025C_1v40/a22oi_1/pins | 190.9 | 186.6 | 26 | 6.974 | 7.8 | 298 |
| tt_125C_1v80/a22oi_1/pins | 291.6 | 252.3 | 27 | 10.130 | 15.5 | 298 |
| tt_025C_1v80/mux2i_1/pins | 148.9 | 125.1 | 18 | 7.517 | 10.8 | 265 |
| tt_025C_1v40/mux2i_1/pins | 127.0 | 126.5 | 19 | 6.049 | 10.7 | 265 |
| tt_125C_1v80/mux2i_1/pins | 207.8 | 169.1 | 20 | 9.702 | 12.0 | 265 |
| tt_025C_1v80/xnor2_1/pins | 68.1 | 67.8 | 18 | 3.132 | 10.8 | 190 |
| tt_025C_1v40/xnor2_1/pins | 65.0 | 64.7 | 20 | 2.697 | 10.2 | 190 |
| tt_125C_1v80/xnor2_1/pins | 83.9 | 83.3 | 19 | 3.716 | 12.3 | 190 |
| tt_025C_1v80/inv_2/capacitor | 25.7 | 25.5 | 17 | 0.785 | 12.0 | 83 |
| tt_025C_1v40/inv_2/capacitor | 27.1 | 27.0 | 17 | 0.880 | 11.6 | 83 |
| tt_125C_1v80/inv_2/capacitor | 24.2 | 24.1 | 17 | 0.824 | 9.7 | 83 |
| tt_025C_1v80/nand3_1/capacitor | 56.7 | 56.6 | 51 | 0.927 | 9.0 | 86 |
| tt_025C_1v40/nand3_1/capacitor | 92.2 | 90.1 | 51 | 1.583 | 10.8 | 86 |
| tt_125C_1v80/nand3_1/capacitor | 71.0 | 70.6 | 51 | 1.156 | 11.5 | 86 |
| tt_025C_1v80/nor2_2/capacitor | 62.1 | 61.9 | 34 | 1.536 | 9.3 | 102 |
| tt_025C_1v40/nor2_2/capacitor | 88.4 | 87.9 | 34 | 2.221 | 12.2 | 102 |
| tt_125C_1v80/nor2_2/capacitor | 71.8 | 70.8 | 34 | 1.838 | 8.9 | 102 |
| tt_025C_1v80/a22oi_1/capacitor | 408.4 | 406.4 | 204 | 1.941 | 11.8 | 105 |
| tt_025C_1v40/a22oi_1/capacitor | 550.3 | 546.9 | 204 | 2.633 | 12.6 | 105 |
| tt_125C_1v80/a22oi_1/capacitor | 406.3 | 400.9 | 204 | 1.934 | 11.0 | 105 |
| tt_025C_1v80/mux2i_1/capacitor | 246.9 | 240.7 | 102 | 2.318 | 10.0 | 120 |
| tt_025C_1v40/mux2i_1/capacitor | 342.5 | 341.8 | 102 | 3.243 | 11.3 | 120 |
| tt_125C_1v80/mux2i_1/capacitor | 251.8 | 250.8 | 102 | 2.339 | 12.5 | 120 |
| tt_025C_1v80/xnor2_1/capacitor | 154.8 | 154.4 | 68 | 2.116 | 10.4 | 119 |
| tt_025C_1v40/xnor2_1/capacitor | 227.6 | 226.0 | 68 | 3.192 | 9.8 | 119 |
| tt_125C_1v80/xnor2_1/capacitor | 170.7 | 170.1 | 68 | 2.358 | 9.7 | 119 |
| total | 4981.8 | 4818.4 | 1713 | 2.643 | 418.8 | 298 |

The characterisation took 2,505 s of wall time, 42 minutes, against the budget of 20. The three a22oi_1 capacitor jobs (204 transients each) and the pins jobs of a22oi_1 and mux2i_1 are the largest. A pins job runs fewer transients than its planned searches, because a search that holds its capacitor repeats a point that the cache answers. A job whose points are all cached is answered by the parent without a worker and without a model load, in 0.3 to 0.6 s (the step check of the same run found its configured-step jobs so).

The pins jobs of a22oi_1 (298 MB) and mux2i_1 (265 MB) exceed the design's 250 MB per worker. Two such workers take 0.6 GB of the 24 GB machine.

## CI stages on 2 cores

The same run gave these stage times.

| stage | time (s) |
|---|---|
| install packages | 4 |
| check tools | 0 |
| build (through ccache, empty) | 212 |
| unit tests (162) | 17 |
| characterise and write, six cells at three corners | 2506 |
| time-step check, inv_2 at three corners | 112 |
| signoff run, whole | 181 |
| histograms | 3 |
| total | 3035 |

The whole run took 51 minutes, within the 60 minutes of the budget. Inside `signoff run`, the faults check took 156 s for the three fault copies. The two writer faults rebuild only the `opcorner` target through ccache and rewrite one library: timed alone on the same two cores in a copy of the project (commit 6d5fa59), `bash tests/faults/rebuild.sh liberty --corner tt_025C_1v80` took 19.4 s for positive_unate on nand3_1 and 21.0 s for capacitance in pF as fF, with ccache answering 22 of the 23 compilations. The netlist fault relinks the tool from ccache and characterises nor2_2 again at tt_025C_1v80, with every other job answered from the cache: 76 s on an 8-core machine, and most of the rest of the 156 s on 2 cores.

## Fanout jobs

The fanout sweep runs one job per corner, cell and pin, 45 jobs in all, after the capacitor job of its cell. Two runs of the whole characterisation on 8 cores, both from an empty fanout cache, gave these fanout totals.

| fanout bench | models loaded | CPU of the 45 jobs (s) | of which model load (s) | transients |
|---|---|---|---|---|
| k separate copies, each with its own load | whole section | 3,859 | 550 | 402 |
| one instance with m = k for the k copies | the cells' devices | 903 | 22 | 402 |

## Changes made for cost

Four changes cut the cost without dropping a point, a side state or a check, and the step check holds at every corner after all four. The step check now also compares the inv_2 fanout runs.

| change | effect | evidence |
|---|---|---|
| pin benches settle 1 ns instead of 2.5 ns | pins transients about half as long | no pin capacitance at any corner moved by more than 0.07% against 2.5 ns |
| maximum step 6 ps instead of 4 ps, after crossings were taken on a parabola | sweep transients about 40% shorter | halving the step moves inv_2 by at most 74% of the bound (tt_025C_1v40), and nand3_1 at tt_025C_1v40 by 65% |
| each deck loads the kit devices of its cells, not the whole model section | model load about 0.5 s instead of 7 to 16 s per job, and sweep transients 13% to 29% shorter on 8 busy cores | the three libraries written this way are byte-equal to those written with the whole section, and a unit test finds equal inv_2 delays with both |
| the k copies of a fanout bench are one instance whose devices carry m = k | fanout transients about 2.5 times shorter | a unit test finds inv_2 and nand3_1 delays into six copies equal to 1 ppm, and a whole fanout run with separate copies moved no value by more than 0.11 ps (88% of the step check's bound) |

The sweeps settle for 35 s_ref (2.5 ns at tt_025C_1v80, 3.9 ns at tt_025C_1v40), which costs the slow corner more. A shorter sweep settle time was tried at tt_025C_1v80 and rejected: at 0.8 ns, the written nand3_1 C rise delay at the fastest input into the largest load moved by 2.9 ps (1.2%), because the output had not settled before the next edge. Doubling the settle time from 2.5 to 5 ns at the two new corners moved no delay or slew of inv_2 or nand3_1 by 0.1% of the step bound.

The fanout transients settle for 35 s_ref like the sweeps. A trial at 18 s_ref stopped at tt_025C_1v40, where the mux2i_1 S output at k = 8 and 4 s_ref still sat at 1.25 V of 1.40 V before the falling edge.
