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

## Cells

Six cells are characterised at every corner. Their functions come from the DC truth table of the pins job and are written as Liberty sums of products.

| cell | inputs | side states per input | non_unate inputs |
|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | A | 1 | |
| sky130_fd_sc_hd__nand3_1 | A, B, C | 1 | |
| sky130_fd_sc_hd__nor2_2 | A, B | 1 | |
| sky130_fd_sc_hd__a22oi_1 | A1, A2, B1, B2 | 3 | |
| sky130_fd_sc_hd__mux2i_1 | A0, A1, S | 2 | S |
| sky130_fd_sc_hd__xnor2_1 | A, B | 2 | A, B |

A side state is an assignment of the other inputs under which the output follows the input. Every side state of every input is simulated in the pins and capacitor jobs. Within one side state an input is unate, so the output edge of each input edge is known. An input whose output rises for an input rise under one side state and for an input fall under another is `non_unate`.

## Simulation

Each job runs in its own worker process with its own run folder, because libngspice holds one circuit per process and slows down sharply on a second load. A worker loads `libs.tech/combined/sky130.lib.spice` with the corner's section once, together with the job's benches, and runs every point by `alter` and `tran` through the shared API. ngspice runs with one thread and a fixed `rndseed`, and only the measured nodes are saved. A point is cached in `build/cache/` under the SHA-256 of the deck text, the point's commands and measurements, every model file that the corner's section loads, the ngspice version and the revision of the measurement code, so a changed netlist, template, PDK or measurement misses the cache.

| job | per | contents | reads |
|---|---|---|---|
| reference | corner | inv_2 driving four copies of itself | |
| pins | corner and cell | DC truth table, pin-capacitance benches with both drivers | s_ref |
| capacitor | corner and cell | capacitor sweep and unseen points, every side state | s_ref, the pins job |

The parent runs at most `-j N` workers at once. The default is the number of CPUs that the process may run on, so a run under `taskset -c 0,1` uses two. A job starts once the jobs it reads have finished. Among the jobs that can start, those that another job reads go first and the longest next. Before a job is started, the parent tries to answer it from the cache alone, in its own process. If every point is cached, the job's results are written without a worker and without loading the models. As each job finishes, its wall time, CPU time, transients, mean time per transient, model-load time and peak memory are printed, and `opcorner characterise` and `opcorner run` end with that table and its total. "Job costs and CI time" holds the table of a whole run, the CI stage times on 2 cores and the projection for all six cells.

Every run is checked. An ngspice error, a transient that stops short, an output that has not settled at its rail before an edge, or a missing crossing stops `opcorner run` with a nonzero exit and the ngspice message. Only a completed comparison over its bound is a miss.

The simulator options are `reltol=1e-5 trtol=1` with a maximum step of 6 ps. Only the switching source of a point has pulse corners inside its transient, because corners of two sources a rounding error apart stop ngspice. `opcorner steps` reruns a cell at half the maximum step in `build/steps/` and compares every delay and slew. Halving must move none by more than 0.1 ps or 0.5%, and CI holds inv_2 to that at every corner.

Crossings are found on the parabola through the two samples around the threshold and the nearer neighbour, and on a straight line where the samples stop or turn back (a source corner). ngspice restarts with small steps at the input ramp's corner and lengthens them again to the maximum step in the middle of a fast output edge, where a straight line between samples made a 19 ps output slew at 1.40 V up to 0.3 ps too long. With straight lines, halving a 4 ps step moved a 24 ps slew by 129% of the bound at tt_025C_1v40. With the parabola, halving 6 ps moves no figure by more than 59% of it, and the larger step shortens every sweep transient by about 40%.

## Benches

Deck templates are in `decks/`. Input edges are straight ramps whose time between the slew thresholds equals the Liberty input transition. Each edge is followed by a settle time before the opposite edge: 35 s_ref in the sweeps (2.5 ns at tt_025C_1v80 and 3.9 ns at tt_025C_1v40), 2.5 ns in the reference bench and 1 ns in the pin benches. The sweep's settle time follows s_ref, because with 2.5 ns at 1.40 V the output of mux2i_1 (S into h = 16) still sat at 92% of its rail when the next edge came, and the rail check stopped the run.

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

Each Liberty table entry is the model at the grid point, taken from the slowest side state for that output edge. For a non_unate input the entry is the slower of every input edge and side state that gives the output edge, so the delay that STA takes for either input edge is never below the transistor-level one. One timing group per related pin carries the four tables.

## Validation

`opcorner validate` compares the models and the written tables with runs the fit never saw. The bounds are the specification's.

| figure | compared with | bound | a miss drops |
|---|---|---|---|
| table model, delay and slew | capacitor runs at every unseen midpoint, per side state | 5% or 2 ps, worst point | the cell |
| written table, interpolated bilinearly as OpenSTA does | the slowest side state's unseen run at each midpoint | 5% or 2 ps, worst point | the cell |
| pin capacitance, rise and fall | the same search with inv_4 as driver, 3% of the inv_2 value or 0.05 fF | 3% or 0.05 fF | the cell |

validate also prints, for every pin and edge, the spread of the pin capacitance over its side states and the written capacitance over the full-swing charge. signoff compares the two within a factor of 1.35, so the ratio must lie between 0.741 and 1.35, and a pin outside that range is marked.

A cell that misses is left out of the library and is printed with its measured error. validate exits nonzero when a miss is not listed in `signoff/pending` under `opcorner:liberty:CELL/CORNER/present`, or when a listed cell no longer misses. The tool never writes that file.

## Sign-off

`signoff run signoff/opcorner.toml` reads every written library with OpenSTA and Yosys, compares the tables with its own ngspice runs on and between grid points at every corner, compares the tables of the shipped corner with the kit's, and runs the planted faults. Only SIGNOFF PASS is signed off. The committed libraries in `lib/`, one per corner, are generated by `opcorner run`, and signoff holds each to the library just built.

Each planted fault is a patch that signoff applies to a copy of the project. Its build, `tests/faults/rebuild.sh`, builds only the `opcorner` target in `build/fault` through the ccache that the copy carries in `build/ccache`, and reruns only the stage that the patch touches. The copy keeps `build/cache` and the run folders, so no cell is characterised again.

| planted fault | patch | rerun | caught by |
|---|---|---|---|
| positive_unate on nand3_1 | `tests/faults/nand3_positive_unate.patch` | `opcorner liberty --corner tt_025C_1v80` | signoff liberty, nand3_1 senses |
| capacitance written in pF as fF | `tests/faults/capacitance_pf_as_ff.patch` | `opcorner liberty --corner tt_025C_1v80` | signoff arcs, inv_2 capacitance |

## Results

These figures come from `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 6d5fa59 with an empty HOME and an empty cache, and from `opcorner study` on that run's measurements. The committed libraries are equal to the ones that run wrote. The CI log shows every figure afresh on each run.

| figure | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|
| s_ref (ps) | 71.91 | 110.20 | 77.52 |
| residual (ps) | 0.296 | 0.208 | 0.509 |
| tau, provisional (ps) | 10.52 | 16.08 | 10.91 |
| p_inv, provisional | 2.87 | 3.89 | 2.53 |
| slew grid (ps) | 9.0 to 575.3 | 13.8 to 881.6 | 9.7 to 620.1 |
| load grid inv_2 (fF) | 0.883 to 56.5 | 0.816 to 52.2 | 0.917 to 58.7 |
| load grid nand3_1 (fF) | 0.432 to 27.7 | 0.402 to 25.7 | 0.449 to 28.7 |

The residual is the last step of the fixed-point search for s_ref, which must lie within 1% of s_ref or 0.2 ps. tau and p_inv are provisional until the fanout sweep is built.

Halving the 6 ps maximum step moved no delay or slew of inv_2 by more than 58.9% of 0.1 ps or 0.5% at tt_025C_1v80, 53.3% at tt_025C_1v40 and 25.5% at tt_125C_1v80. signoff's kit median error at tt_025C_1v80 is 6.797% over 800 entries (bound 25%).

### Written tables

Each entry below is the worst error of a written table, interpolated bilinearly as OpenSTA does, against the slowest side state's unseen run at every midpoint, with its share of the bound of 5% or 2 ps.

| arc | table | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|---|
| inv_2 A | cell_fall | -3.83% (-2.71 ps), 0.77 | -3.00% (-4.46 ps), 0.60 | -3.58% (-3.97 ps), 0.72 |
| inv_2 A | cell_rise | -3.46% (-4.73 ps), 0.69 | -2.78% (-6.06 ps), 0.56 | -3.58% (-4.31 ps), 0.72 |
| inv_2 A | fall_transition | 4.07% (2.05 ps), 0.81 | 4.24% (2.80 ps), 0.85 | 4.12% (2.47 ps), 0.82 |
| inv_2 A | rise_transition | -4.27% (-4.69 ps), 0.85 | -4.03% (-4.95 ps), 0.81 | -4.38% (-5.18 ps), 0.88 |
| nand3_1 A | cell_fall | -3.81% (-4.25 ps), 0.76 | -3.19% (-6.68 ps), 0.64 | -3.45% (-4.34 ps), 0.69 |
| nand3_1 A | cell_rise | -3.26% (-4.59 ps), 0.65 | -2.67% (-6.07 ps), 0.53 | -3.53% (-4.40 ps), 0.71 |
| nand3_1 A | fall_transition | -3.19% (-3.67 ps), 0.64 | 3.51% (1.44 ps), 0.70 | -3.08% (-4.14 ps), 0.62 |
| nand3_1 A | rise_transition | -4.09% (-4.63 ps), 0.82 | -3.83% (-4.99 ps), 0.77 | -4.23% (-5.22 ps), 0.85 |
| nand3_1 B | cell_fall | -2.81% (-2.45 ps), 0.56 | -2.06% (-3.72 ps), 0.41 | -2.40% (-2.25 ps), 0.48 |
| nand3_1 B | cell_rise | -2.76% (-4.18 ps), 0.55 | -2.20% (-5.41 ps), 0.44 | -3.21% (-4.35 ps), 0.64 |
| nand3_1 B | fall_transition | -2.23% (-2.28 ps), 0.45 | 2.15% (3.85 ps), 0.43 | -2.02% (-2.48 ps), 0.40 |
| nand3_1 B | rise_transition | -3.78% (-4.36 ps), 0.76 | 3.73% (1.60 ps), 0.75 | -4.34% (-5.52 ps), 0.87 |
| nand3_1 C | cell_fall | -2.13% (-1.33 ps), 0.43 | -1.36% (-2.89 ps), 0.27 | -1.73% (-1.10 ps), 0.35 |
| nand3_1 C | cell_rise | -2.61% (-3.59 ps), 0.52 | -2.29% (-5.24 ps), 0.46 | -3.05% (-4.39 ps), 0.61 |
| nand3_1 C | fall_transition | 1.33% (1.61 ps), 0.27 | 1.98% (0.61 ps), 0.31 | 1.54% (0.53 ps), 0.27 |
| nand3_1 C | rise_transition | -3.77% (-3.61 ps), 0.75 | -3.51% (-3.47 ps), 0.70 | -4.27% (-5.59 ps), 0.85 |

The table model itself, per side state and input edge, reached at most 0.84 of the bound at the unseen points at every corner (nand3_1 slew, output rise). At its own grid points it reached 1.06 of the bound at tt_025C_1v40: nand3_1 B output-rise slew at 8 s_ref into h = 2 is 5.3% (8.1 ps) above the run. The grid points are the fit points, which the unseen-point gate does not judge, so this error stands in the written table at that point.

### Pin capacitance

Each entry gives the written value (inv_2 driver, side state of the pin's slowest arc), its difference with inv_4 as the driver (bound 3% or 0.05 fF) and its ratio to the full-swing charge (signoff's factor 1.35 allows 0.741 to 1.35).

| pin | edge | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|---|
| inv_2 A | rise | 3.813 fF, -1.0%, 0.93 | 3.475 fF, -0.4%, 0.91 | 3.887 fF, -1.0%, 0.91 |
| inv_2 A | fall | 3.254 fF, -0.2%, 0.79 | 3.050 fF, -0.1%, 0.80 | 3.449 fF, -0.4%, 0.80 |
| nand3_1 A | rise | 1.853 fF, -0.4%, 0.90 | 1.724 fF, -0.4%, 0.90 | 1.881 fF, -0.3%, 0.88 |
| nand3_1 A | fall | 1.582 fF, -0.4%, 0.77 | 1.493 fF, -0.3%, 0.78 | 1.676 fF, -0.5%, 0.78 |
| nand3_1 B | rise | 1.843 fF, -0.7%, 0.91 | 1.696 fF, -0.3%, 0.90 | 1.878 fF, -0.7%, 0.89 |
| nand3_1 B | fall | 1.601 fF, -0.4%, 0.80 | 1.509 fF, -0.3%, 0.82 | 1.693 fF, -0.5%, 0.81 |
| nand3_1 C | rise | 1.870 fF, -0.8%, 0.93 | 1.702 fF, -0.2%, 0.91 | 1.919 fF, -0.8%, 0.91 |
| nand3_1 C | fall | 1.624 fF, -0.2%, 0.81 | 1.525 fF, -0.1%, 0.83 | 1.718 fF, -0.2%, 0.82 |


### Basis study

`opcorner study` fits every candidate basis to the grid runs and reports its worst error over both cells as a share of 5% or 2 ps. The configured basis full4x4 (16 terms) was chosen at tt_025C_1v80 on the unseen midpoints, so these figures do not judge it blind. Its study on points of its own is still to be built.

| basis | terms | tt_025C_1v80 unseen, grid, written | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|---|
| t3x4 | 14 | 2.33, 2.30, 2.35 | 1.73, 2.14, 1.79 | 2.24, 2.29, 2.25 |
| full4x4 | 16 | 0.84, 0.90, 0.85 | 0.84, 1.06, 0.85 | 0.82, 0.89, 0.88 |
| full5x4 | 20 | 0.57, 0.60, 0.76 | 0.62, 0.70, 0.74 | 0.69, 0.70, 0.80 |

Every basis whose line at s_ref is straight in h misses (le, lin1, lin2, t2x2 to t4x4, from 1.7 to 16.5 times the bound).

### Against the kit's tables

signoff compares every table entry of the shipped corner with the kit's own table. `scripts/plot_reference.py` reads the comparison (`build/signoff/opcorner/models/reference.tt_025C_1v80.csv`), draws one histogram per arc class and fails unless its overall median equals signoff's. CI writes the plot to `build/plots/`. The figure below was drawn by the same script from the run above.

| arc class | entries | median of abs(error) |
|---|---|---|
| cell_rise | 200 | 6.22% |
| cell_fall | 200 | 8.51% |
| rise_transition | 200 | 7.65% |
| fall_transition | 200 | 5.43% |
| all | 800 | 6.80% (bound 25%) |

![Error against the kit's tables per arc class](reference_tt_025C_1v80.png)

The tail of cell_fall near -80% lies where the kit's delay is close to zero (small load, slow input), so a small difference in ps is a large one in percent.

## Not built yet

`signoff/pending` lists every cell, corner and part that is still to be built, and CI prints it. The path calculator, when it is built, must give D in ps stage by stage with the slew term, with each stage's input slew taken from the stage before and a stated pin and starting edge, because g and p hold only at s_ref while chain slews lie near s_ref/4 to s_ref/2. It is then held to 10% against OpenSTA and ngspice on the inv_2 and nand3_1 chains.
