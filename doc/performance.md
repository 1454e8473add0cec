# Job costs and CI time

Characterisation runs one worker process per corner, cell and job, so its cost is the sum of the jobs' costs divided among the cores. Each job pays one model load (6 to 11 s) and then its transients, whose cost grows with the number of transistors in the job's circuit and with the stop time. `opcorner run` prints the table below at the end of every characterisation, and CI prints the time of each stage.

The budgets are those of the design: 20 minutes of characterisation for six cells at three corners on 2 cores, and 60 minutes for the whole of `.ci/run` on 2 cores.

## Per-job cost

The table was printed by `opcorner run` inside `taskset -c 0,1 bash .ci/run`, run with an empty HOME on a fresh clone of commit 6d5fa59, from an empty cache. The machine has 8 cores, and the process was pinned to two of them, so the default `-j` was 2.

| job | wall (s) | CPU (s) | transients | s per transient | model load (s) | peak (MB) |
|---|---|---|---|---|---|---|
| tt_025C_1v80/reference | 7.7 | 7.7 | 3 | 0.221 | 6.6 | 83 |
| tt_025C_1v40/reference | 8.4 | 7.7 | 3 | 0.161 | 7.0 | 83 |
| tt_125C_1v80/reference | 7.8 | 7.8 | 3 | 0.182 | 7.0 | 83 |
| tt_025C_1v80/inv_2/pins | 11.6 | 11.6 | 10 | 0.359 | 7.7 | 83 |
| tt_025C_1v40/inv_2/pins | 12.2 | 12.2 | 11 | 0.346 | 8.1 | 83 |
| tt_125C_1v80/inv_2/pins | 13.6 | 13.5 | 9 | 0.426 | 9.4 | 83 |
| tt_025C_1v80/nand3_1/pins | 26.5 | 26.5 | 8 | 2.180 | 8.3 | 200 |
| tt_025C_1v40/nand3_1/pins | 28.7 | 28.7 | 9 | 2.262 | 7.6 | 200 |
| tt_125C_1v80/nand3_1/pins | 34.4 | 34.4 | 9 | 2.762 | 8.8 | 200 |
| tt_025C_1v80/inv_2/capacitor | 22.4 | 22.4 | 17 | 0.662 | 10.6 | 83 |
| tt_025C_1v40/inv_2/capacitor | 18.7 | 18.7 | 17 | 0.599 | 8.2 | 83 |
| tt_125C_1v80/inv_2/capacitor | 16.9 | 16.9 | 17 | 0.481 | 8.3 | 83 |
| tt_025C_1v80/nand3_1/capacitor | 54.0 | 54.0 | 51 | 0.907 | 7.4 | 86 |
| tt_025C_1v40/nand3_1/capacitor | 62.1 | 62.1 | 51 | 1.060 | 7.7 | 86 |
| tt_125C_1v80/nand3_1/capacitor | 55.3 | 55.3 | 51 | 0.924 | 7.8 | 86 |
| total | 380.4 | 379.5 | 269 | 0.939 | 120.4 | 200 |

The characterisation took 200 s of wall time. A pins job runs fewer transients than its fourteen planned searches, because a search that holds its capacitor repeats a point that the cache answers. A job whose points are all cached is answered by the parent without a worker and without a model load, in 0.2 to 0.5 s (the step check of the same run found its configured-step jobs so).

## CI stages on 2 cores

The same run gave these stage times.

| stage | time (s) |
|---|---|
| install packages | 5 |
| check tools | 0 |
| build (through ccache, empty) | 146 |
| unit tests (144) | 12 |
| characterise and write, three corners | 201 |
| time-step check, inv_2 at three corners | 79 |
| signoff run, whole | 31 |
| histograms | 3 |
| total | 477 |

Inside `signoff run`, the faults check took 24 s for both fault copies. Each fault's build was also timed alone, pinned to the same two cores, in a copy of the project as CI left it with the patch applied: `bash tests/faults/rebuild.sh liberty --corner tt_025C_1v80` took 19.4 s for positive_unate on nand3_1 and 21.0 s for capacitance in pF as fF. ccache answered 22 of the 23 compilations of the `opcorner` target, and only the patched `src/flow/stages.cpp` was compiled.

## Projection for six cells

The four remaining cells and the fanout jobs have not been run, so their cost is projected from the run above. The cost of a transient is taken as proportional to the transistors in its circuit, at the rates measured on nand3_1, the largest circuits of the run: 0.0093 s per transistor per pins transient (1 ns settle) and 0.0124 s per transistor per sweep transient (2.5 ns settle), with 8.0 s per model load. Transient counts follow from the benches:

- a pins job runs two searches of seven transients per round of side states, and has as many rounds as the pin with the most side states;
- a capacitor job runs 17 transients (nine grid slews and eight unseen) per side state of every pin, with 13 copies in its circuit;
- a fanout job runs six slews for each input and each slowest side state (at most two per input), with 30 copies in its circuit, and about four more transients for the ring slew of inv_2 and nand3_1.

| cell | transistors | side states | pins (s) | capacitor (s) | fanout (s) |
|---|---|---|---|---|---|
| inv_2 | 4 | 1 | 9 | 11 | 15 |
| nand3_1 | 6 | 3 | 34 | 49 | 49 |
| nor2_2 | 8 | 2 | 27 | 44 | 36 |
| a22oi_1 | 8 | 12 | 159 | 262 | 142 |
| mux2i_1 | 10 | 6 | 93 | 164 | 133 |
| xnor2_1 | 10 | 4 | 63 | 109 | 89 |

One corner comes to 1,489 s of transients and 153 s of model loads (19 jobs), 1,642 CPU-seconds in all, and three corners to 4,926 CPU-seconds. On 2 cores that is about 41 minutes of characterisation, twice the budget of 20 minutes. The whole CI would then take about 49 minutes (the stages above with 41 minutes of characterisation, signoff scaled to six cells and the netlist fault re-characterising nor2_2), within its 60 minutes, but the characterisation budget is not met. a22oi_1 alone is a third of the projection, and the model loads are a tenth.

## Changes made for cost

Two changes of this issue cut the cost without dropping a point, a side state or a check, and the step check holds at every corner after both.

| change | effect | evidence |
|---|---|---|
| pin benches settle 1 ns instead of 2.5 ns | pins transients about half as long | no pin capacitance at any corner moved by more than 0.07% against 2.5 ns |
| maximum step 6 ps instead of 4 ps, after crossings were taken on a parabola | sweep transients about 40% shorter | halving the step moves inv_2 by at most 53% of the bound at tt_025C_1v40, 59% at tt_025C_1v80 and 25% at tt_125C_1v80, and nand3_1 at tt_025C_1v40 by 65% |

A shorter settle time for the sweeps was tried at tt_025C_1v80 and rejected: at 0.8 ns, the written nand3_1 C rise delay at the fastest input into the largest load moved by 2.9 ps (1.2%), because the output had not settled before the next edge. Doubling the settle time to 5 ns at the two new corners moved no delay or slew of either cell by 0.1% of the step bound.
