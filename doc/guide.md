# opcorner user guide

opcorner characterises sky130_fd_sc_hd cells at operating corners that the PDK does not ship. Each corner is worked through five stages, and each stage reads the files of the stage before it under `build/`, so you can rerun any stage alone.

| stage | command | writes |
|---|---|---|
| characterise | `opcorner characterise --corner C` | `build/run/C/CELL/JOB/` measurements, `build/cache/` |
| fit | `opcorner fit --corner C` | `build/model/C.json` |
| validate | `opcorner validate --corner C` | `build/validate/C.json` |
| liberty | `opcorner liberty --corner C` | `build/lib/opcorner_sky130_fd_sc_hd__C.lib` |
| all five | `opcorner run [-j N]` | all of the above, for every configured corner |

The kit is found through `$PDK_ROOT` (variant sky130A). The thresholds, `slew_derate_from_library` and units are read from the header of every shipped Liberty file, which must agree, and are written unchanged into every library. Cell pins and area come from the LEF, and the subcircuit from the kit's SPICE file.

## Corners

Three corners are configured in `config/opcorner.toml`. The shipped one is the reference, against which signoff compares the kit's own tables.

| corner | process | VDD (V) | temperature (C) | kind |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | shipped, the reference |
| tt_025C_1v40 | tt | 1.40 | 25 | new, low supply |
| tt_125C_1v80 | tt | 1.80 | 125 | new, hot |

Every command that opens the kit checks each configured corner and stops with an error when its process is not a section of `libs.tech/combined/sky130.lib.spice`, its supply is not above 0 V or is above 1.95 V (the highest shipped supply of the 1.8 V devices), or its temperature lies outside -40 to 125 C. A corner of kind `new` must not have the process, supply and temperature of a shipped Liberty file, and a corner of kind `shipped` must have them. `opcorner corners` lists the shipped corners and marks each configured one shipped or new.

## Simulation

Each job runs in its own worker process with its own run folder, because libngspice holds one circuit per process and slows down sharply on a second load. A worker loads `libs.tech/combined/sky130.lib.spice` with the corner's section once, together with the job's benches, and runs every point by `alter` and `tran` through the shared API. ngspice runs with one thread and a fixed `rndseed`, and only the measured nodes are saved. A point is cached in `build/cache/` under the SHA-256 of the deck text, the point's commands and measurements, every model file that the corner's section loads, the ngspice version and the revision of the measurement code, so a changed netlist, template, PDK or measurement misses the cache.

| job | per | contents | reads |
|---|---|---|---|
| reference | corner | inv_2 driving four copies of itself | |
| pins | corner and cell | DC truth table, pin-capacitance benches with both drivers | s_ref |
| capacitor | corner and cell | capacitor sweep and unseen points, every side state | s_ref, the pins job |

The parent runs at most `-j N` workers at once. The default is the number of CPUs that the process may run on, so a run under `taskset -c 0,1` uses two. A job starts once the jobs it reads have finished. Among the jobs that can start, those that another job reads go first and the longest next. Before a job is started, the parent tries to answer it from the cache alone, in its own process. If every point is cached, the job's results are written without a worker and without loading the models. As each job finishes, its wall time, CPU time, transients, mean time per transient, model-load time and peak memory are printed, and `opcorner characterise` and `opcorner run` end with that table and its total. `doc/performance.md` holds the table of a whole run.

Every run is checked. An ngspice error, a transient that stops short, an output that has not settled at its rail before an edge, or a missing crossing stops `opcorner run` with a nonzero exit and the ngspice message. Only a completed comparison over its bound is a miss.

The simulator options are `reltol=1e-5 trtol=1` with a maximum step of 4 ps. Only the switching source of a point has pulse corners inside its transient, because corners of two sources a rounding error apart stop ngspice. `opcorner steps` reruns a cell at half the maximum step in `build/steps/` and compares every delay and slew. Halving must move none by more than 0.1 ps or 0.5%, and CI holds inv_2 to that at every corner.

Crossings are found on the parabola through the two samples around the threshold and the nearer neighbour, and on a straight line where the samples stop or turn back (a source corner). ngspice restarts with small steps at the input ramp's corner and lengthens them again to the maximum step in the middle of a fast output edge, where a straight line between samples made a 19 ps output slew at 1.40 V up to 0.3 ps too long. With straight lines, halving the step moved that slew by 129% of the bound at tt_025C_1v40.

## Benches

Deck templates are in `decks/`. Input edges are straight ramps whose time between the slew thresholds equals the Liberty input transition. Each edge is followed by a settle time before the opposite edge: 2.5 ns in the sweeps and 1 ns in the pin benches.

| job | bench | result |
|---|---|---|
| reference | inv_2 driving four copies of itself, three fixed-point iterations from 20 ps x 1.80 V / VDD | s_ref, the mean output slew, and the last step as its residual |
| pins | one copy at every input vector, by operating points | function, timing sense, side states |
| pins | inv_2 (and inv_4) at s_ref driving four copies of the pin, secant search for the lumped capacitor with the same 50% delay, every side state | rise and fall pin capacitance, Cin_cell |
| capacitor | every side state of every pin driving lumped loads h x Cin_cell at every grid slew, and the midpoints between | delay and output slew, full-swing charge at s_ref |

The four copies in the pin bench each drive four times the cell's own input capacitance, found by a first search with open outputs. A copy with an open output switches so early that its Miller charge made the inv_2 rise value depend on the driver. The full-swing charge of every pin, from the sweep at s_ref, is printed beside the written value as the margin to signoff's factor of 1.35. The pin benches settle within 1 ns: with 2.5 ns no pin capacitance at any corner moved by more than 0.07%, and the pins job took half the time.

The slew grid is s_ref x {1/8, 1/4, 1/2, 1, sqrt 2, 2, 4, 4 sqrt 2, 8}. The point 4 sqrt 2 splits the top interval because bilinear interpolation of the measured inv_2 rise delay between 4 and 8 s_ref reached 95% of the bound. The point sqrt 2 splits the interval above s_ref, where the output slew turns from following the load to following the input slew. Without it the written rise_transition tables at tt_025C_1v40 missed by up to 5.9% (nand3_1 B at 1.41 s_ref and the smallest unseen load), and at tt_025C_1v80 they came within 0.95 of the bound. The load grid is h x Cin_cell with h in {1/4, 1/2, 1, 2, 4, 8, 16}, where Cin_cell is the mean delay-equivalent capacitance over the cell's pins and side states. The unseen points are the geometric midpoints between adjacent grid slews and loads, which the fit never uses.

## Model

Delay and output slew are fitted per pin, side state and input edge by weighted least squares in Eigen, with weights 1 / max(|d|, 40 ps) so that the error is relative down to the 2 ps floor:

    d(h, x) = sum_j c_j B_j(h) + sum_ij c_ij (A_i(x) - A_i(1)) B_j(h),   x = s / s_ref,  h = C / Cin

The slew part vanishes at s_ref and is additive, so a zero or negative delay is represented. The basis is set in `config/opcorner.toml` and `opcorner study` fits every candidate and reports its worst error. The full tensor basis `full4x4` is used: B = {1, h, sqrt h, ln h} and A = {x, sqrt x, ln x}. The logical-effort line at s_ref is the least-squares line through the delay model over the grid's h. g and p are its slope and intercept in units of tau. Until the fanout sweep is built, tau and p_inv come from inv_2 in this sweep and the model file marks them provisional. `opcorner fit` prints, per corner, s_ref, tau and p_inv, and every g beside the value that Table 1 of "Lecture 12: Logical Effort" gives for the gate type (NAND 4/3, NOR 5/3), with the usual value for the cell's own number of inputs beside it where that differs (5/3 for a three-input NAND), for comparison only.

Each Liberty table entry is the model at the grid point, taken from the slowest side state for that output edge.

## Validation

`opcorner validate` compares the models and the written tables with runs the fit never saw. The bounds are the specification's.

| figure | compared with | bound | a miss drops |
|---|---|---|---|
| table model, delay and slew | capacitor runs at every unseen midpoint, per side state | 5% or 2 ps, worst point | the cell |
| written table, interpolated bilinearly as OpenSTA does | the slowest side state's unseen run at each midpoint | 5% or 2 ps, worst point | the cell |
| pin capacitance, rise and fall | the same search with inv_4 as driver, 3% of the inv_2 value or 0.05 fF | 3% or 0.05 fF | the cell |

validate also prints, for every pin and edge, the written capacitance over the full-swing charge. signoff compares the two within a factor of 1.35, so the ratio must lie between 0.741 and 1.35, and a pin outside that range is marked.

A cell that misses is left out of the library and is printed with its measured error. validate exits nonzero when a miss is not listed in `signoff/pending` under `opcorner:liberty:CELL/CORNER/present`, or when a listed cell no longer misses. The tool never writes that file.

## Sign-off

`signoff run signoff/opcorner.toml` reads every written library with OpenSTA and Yosys, compares the tables with its own ngspice runs on and between grid points at every corner, compares the tables of the shipped corner with the kit's, and runs the planted faults. Only SIGNOFF PASS is signed off. The committed libraries in `lib/`, one per corner, are generated by `opcorner run`, and signoff holds each to the library just built.

Each planted fault is a patch that signoff applies to a copy of the project. Its build, `tests/faults/rebuild.sh`, builds only the `opcorner` target in `build/fault` through the ccache that the copy carries in `build/ccache`, and reruns only the stage that the patch touches. The copy keeps `build/cache` and the run folders, so no cell is characterised again.

| planted fault | patch | rerun | caught by |
|---|---|---|---|
| positive_unate on nand3_1 | `tests/faults/nand3_positive_unate.patch` | `opcorner liberty --corner tt_025C_1v80` | signoff liberty, nand3_1 senses |
| capacitance written in pF as fF | `tests/faults/capacitance_pf_as_ff.patch` | `opcorner liberty --corner tt_025C_1v80` | signoff arcs, inv_2 capacitance |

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
