# opcorner user guide

opcorner characterises sky130_fd_sc_hd cells at operating corners that the PDK does not ship. Each corner is worked through five stages, and each stage reads the files of the stage before it under `build/`, so you can rerun any stage alone.

| stage | command | writes |
|---|---|---|
| characterise | `opcorner characterise --corner C` | `build/run/C/CELL/JOB/` measurements, `build/cache/` |
| fit | `opcorner fit --corner C` | `build/model/C.json` |
| validate | `opcorner validate --corner C` | `build/validate/C.json` |
| liberty | `opcorner liberty --corner C` | `build/lib/opcorner_sky130_fd_sc_hd__C.lib` |
| all five | `opcorner run [-j N]` | all of the above, for every configured corner |

The kit is found through `$PDK_ROOT` (variant sky130A). The thresholds, `slew_derate_from_library` and units are read from the header of every shipped Liberty file, which must agree, and are written unchanged into every library. `opcorner corners` lists the shipped corners. Cell pins and area come from the LEF, and the subcircuit from the kit's SPICE file.

## Simulation

Each job runs in its own worker process with its own run folder, because libngspice holds one circuit per process and slows down sharply on a second load. A worker loads `libs.tech/combined/sky130.lib.spice` with the corner's section once, together with the job's benches, and runs every point by `alter` and `tran` through the shared API. ngspice runs with one thread and a fixed `rndseed`, and only the measured nodes are saved. A point is cached in `build/cache/` under the SHA-256 of the deck text, the point's commands and measurements, every model file that the corner's section loads, and the ngspice version, so a changed netlist, template or PDK misses the cache.

Every run is checked. An ngspice error, a transient that stops short, an output that has not settled at its rail before an edge, or a missing crossing stops `opcorner run` with a nonzero exit and the ngspice message. Only a completed comparison over its bound is a miss.

The simulator options are `reltol=1e-5 trtol=1` with a maximum step of 4 ps. Only the switching source of a point has pulse corners inside its transient, because corners of two sources a rounding error apart stop ngspice. `opcorner steps` reruns a cell at half the maximum step in `build/steps/` and compares every delay and slew. Halving must move none by more than 0.1 ps or 0.5%.

## Benches

Deck templates are in `decks/`. Input edges are straight ramps whose time between the slew thresholds equals the Liberty input transition.

| job | bench | result |
|---|---|---|
| reference | inv_2 driving four copies of itself, three fixed-point iterations from 20 ps | s_ref, the mean output slew |
| capacitor | DC truth table at every input vector | function, timing sense, side states |
| capacitor | inv_2 (and inv_4) at s_ref driving four copies of the pin, secant search for the lumped capacitor with the same 50% delay | rise and fall pin capacitance |
| capacitor | every side state of every pin driving lumped loads h x Cin_cell at every grid slew, and the midpoints between | delay and output slew |

The four copies in the pin bench each drive four times the cell's own input capacitance, found by a first search with open outputs. A copy with an open output switches so early that its Miller charge made the inv_2 rise value depend on the driver. The full-swing charge of every pin, from the sweep at s_ref, is printed beside the written value as the margin to signoff's factor of 1.35.

The slew grid is s_ref x {1/8, 1/4, 1/2, 1, 2, 4, 4 sqrt 2, 8}. The point 4 sqrt 2 splits the top interval because bilinear interpolation of the measured inv_2 rise delay between 4 and 8 s_ref reached 95% of the bound. The load grid is h x Cin_cell with h in {1/4, 1/2, 1, 2, 4, 8, 16}, where Cin_cell is the mean delay-equivalent capacitance of the cell's pins. The unseen points are the geometric midpoints between adjacent grid slews and loads, which the fit never uses.

## Model

Delay and output slew are fitted per pin, side state and input edge by weighted least squares in Eigen, with weights 1 / max(|d|, 40 ps) so that the error is relative down to the 2 ps floor:

    d(h, x) = sum_j c_j B_j(h) + sum_ij c_ij (A_i(x) - A_i(1)) B_j(h),   x = s / s_ref,  h = C / Cin

The slew part vanishes at s_ref and is additive, so a zero or negative delay is represented. The basis is set in `config/opcorner.toml` and `opcorner study` fits every candidate and reports its worst error. The full tensor basis `full4x4` is used: B = {1, h, sqrt h, ln h} and A = {x, sqrt x, ln x}. The logical-effort line at s_ref is the least-squares line through the delay model over the grid's h. g and p are its slope and intercept in units of tau. Until the fanout sweep is built, tau and p_inv come from inv_2 in this sweep and the model file marks them provisional. `opcorner fit` prints every g beside the value of Table 1 of "Lecture 12: Logical Effort", for comparison only.

Each Liberty table entry is the model at the grid point, taken from the slowest side state for that output edge.

## Validation

`opcorner validate` compares the models and the written tables with runs the fit never saw. The bounds are the specification's.

| figure | compared with | bound | a miss drops |
|---|---|---|---|
| table model, delay and slew | capacitor runs at every unseen midpoint, per side state | 5% or 2 ps, worst point | the cell |
| written table, interpolated bilinearly as OpenSTA does | the slowest side state's unseen run at each midpoint | 5% or 2 ps, worst point | the cell |
| pin capacitance, rise and fall | the same search with inv_4 as driver | 3% or 0.05 fF | the cell |

A cell that misses is left out of the library and is printed with its measured error. validate exits nonzero when a miss is not listed in `signoff/pending` under `opcorner:liberty:CELL/CORNER/present`, or when a listed cell no longer misses. The tool never writes that file.

## Sign-off

`signoff run signoff/opcorner.toml` reads every written library with OpenSTA and Yosys, compares the tables with its own ngspice runs on and between grid points, compares the tables of the shipped corner with the kit's, and runs the planted faults. Only SIGNOFF PASS is signed off. The committed `lib/opcorner_sky130_fd_sc_hd__tt_025C_1v80.lib` is generated by `opcorner run` and signoff holds it to the library just built.

| planted fault | patch | caught by |
|---|---|---|
| positive_unate on nand3_1 | `tests/faults/nand3_positive_unate.patch` | signoff liberty, nand3_1 senses |
| capacitance written in pF as fF | `tests/faults/capacitance_pf_as_ff.patch` | signoff arcs, inv_2 capacitance |

## Results at tt_025C_1v80

These figures come from `opcorner run -j 8`, `opcorner study`, `opcorner steps` and `signoff run` on the development machine, from an empty cache, with the configuration committed beside this guide. That run wrote the committed library. The CI log shows every figure afresh on each run.

| figure | value |
|---|---|
| s_ref | 71.97 ps, three fixed-point iterations from 20 ps |
| slew grid | 9.0 to 575.8 ps |
| load grid, inv_2 | 0.883 to 56.5 fF |
| load grid, nand3_1 | 0.432 to 27.7 fF |
| tau (provisional), p_inv | 10.56 ps, 2.85 |
| halving the maximum step, worst change (inv_2) | 0.136 ps, 89% of 0.1 ps or 0.5% |
| kit median error (signoff, plain netlists) | 6.712% over 700 entries, bound 25% |

| pin | rise (fF) | second driver | fall (fF) | second driver | full-swing charge rise, fall (fF) |
|---|---|---|---|---|---|
| inv_2 A | 3.813 | 3.774 (-1.0%) | 3.254 | 3.247 (-0.2%) | 4.114, 4.113 |
| nand3_1 A | 1.853 | 1.845 (-0.4%) | 1.582 | 1.574 (-0.5%) | 2.056, 2.057 |
| nand3_1 B | 1.842 | 1.830 (-0.7%) | 1.601 | 1.594 (-0.5%) | 2.022, 2.001 |
| nand3_1 C | 1.870 | 1.856 (-0.7%) | 1.624 | 1.620 (-0.2%) | 2.018, 1.995 |

Bases tried by `opcorner study`, with the worst error over every arc of both cells as a share of 5% or 2 ps (1.0 is on the bound):

| basis | terms | model, unseen | model, grid | written table, unseen |
|---|---|---|---|---|
| le | 2 | 14.39 | 14.98 | 14.39 |
| lin1 | 3 | 9.61 | 15.89 | 9.61 |
| lin2 | 4 | 6.65 | 9.28 | 6.65 |
| t2x2 | 6 | 4.86 | 6.72 | 4.89 |
| t3x3 | 11 | 2.18 | 2.30 | 2.37 |
| t3x4 | 14 | 2.22 | 2.30 | 2.27 |
| t4x4 | 18 | 2.23 | 2.29 | 2.42 |
| full4x4 | 16 | 0.87 | 0.81 | 0.95 |
| full5x4 | 20 | 0.57 | 0.59 | 0.77 |
| full5x5 | 25 | 0.50 | 0.52 | 0.75 |

Every basis whose line at s_ref is straight in h misses. full4x4 is the simplest that meets the bound over the whole grid, so no range was narrowed. Its written tables come within 0.95 of the bound (nand3_1 C rise_transition, 4.75% at an unseen point), which leaves little room, and full5x4 would leave more.

Worst error of each arc at the unseen points, from `opcorner validate` (delay and output slew of the table model, per output edge):

| arc | delay, output rise | delay, output fall | slew, output rise | slew, output fall |
|---|---|---|---|---|
| inv_2 A | -1.76% (-2.41 ps) | 2.64% (2.87 ps) | -3.95% (-4.34 ps) | 3.86% (2.07 ps) |
| nand3_1 A | -1.73% (-2.44 ps) | 2.25% (2.78 ps) | -3.96% (-4.48 ps) | 2.86% (1.98 ps) |
| nand3_1 B | -1.50% (-2.28 ps) | 1.47% (1.88 ps) | 3.86% (1.89 ps) | -2.06% (-2.11 ps) |
| nand3_1 C | 1.59% (0.88 ps) | -0.95% (-1.19 ps) | 4.35% (1.85 ps) | -1.11% (-0.43 ps) |

### Against the kit's tables

signoff compares every table entry of the shipped corner with the kit's own table. `scripts/plot_reference.py` reads the comparison (`build/signoff/opcorner/models/reference.tt_025C_1v80.csv`), draws one histogram per arc class and fails unless its overall median equals signoff's. CI writes the plot to `build/plots/`. The figure below was drawn by the same script from the run above.

| arc class | entries | median of abs(error) |
|---|---|---|
| cell_rise | 175 | 6.26% |
| cell_fall | 175 | 8.52% |
| rise_transition | 175 | 7.55% |
| fall_transition | 175 | 5.38% |
| all | 700 | 6.71% (bound 25%) |

![Error against the kit's tables per arc class](reference_tt_025C_1v80.png)

The tail of cell_fall near -80% lies where the kit's delay is close to zero (small load, slow input), so a small difference in ps is a large one in percent.

## Not built yet

`signoff/pending` lists every cell, corner and part that is still to be built, and CI prints it. The path calculator, when it is built, must give D in ps stage by stage with the slew term, with each stage's input slew taken from the stage before and a stated pin and starting edge, because g and p hold only at s_ref while chain slews lie near s_ref/4 to s_ref/2. It is then held to 10% against OpenSTA and ngspice on the inv_2 and nand3_1 chains.
