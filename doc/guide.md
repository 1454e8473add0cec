# opcorner user guide

opcorner characterises sky130_fd_sc_hd cells at operating corners that the PDK does not ship. Each corner is worked through five stages, and each stage reads the files of the stage before it under `build/`, so you can rerun any stage alone.

| stage | command | writes |
|---|---|---|
| characterise | `opcorner characterise --corner C` | `build/run/C/CELL/JOB/` measurements, `build/cache/` |
| fit | `opcorner fit --corner C` | `build/model/C.json` |
| validate | `opcorner validate --corner C` | `build/validate/C.json` |
| liberty | `opcorner liberty --corner C` | `build/lib/opcorner_sky130_fd_sc_hd__C.lib` |
| all five | `opcorner run [-j N]` | all of the above, for every configured corner |

Every command checks the corners and the cell that you give it against `config/opcorner.toml` before it starts a worker or reads a file. An unknown name stops the command with one line that lists the configured corners or cells, and nothing is written under `build/`. A stage whose input is missing stops with the name of the missing file and the command that writes it. For example, `opcorner fit` on a corner that was never characterised tells you to run `opcorner characterise --corner C` first.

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

Each job runs in its own worker process with its own run folder, because libngspice holds one circuit per process and slows down sharply on a second load. A worker loads the kit devices of the corner's section of `libs.tech/combined/sky130.lib.spice` once, together with the job's benches, and runs every point by `alter` and `tran` through the shared API. ngspice runs with one thread and a fixed `rndseed`, and only the measured nodes are saved. A point is cached in `build/cache/` under the SHA-256 of the deck text, the point's commands and measurements, every model file that the corner's section loads, the ngspice version and the revision of the measurement code, so a changed netlist, template, PDK or measurement misses the cache.

| job | per | contents | reads |
|---|---|---|---|
| reference | corner | inv_2 driving four copies of itself | |
| pins | corner and cell | DC truth table, pin-capacitance benches with both drivers and the spread copy counts | s_ref |
| capacitor | corner and cell | capacitor sweep and unseen points, every side state | s_ref, the pins job |
| drivers | corner, cell and pin, from `opcorner drivers` only | pin-capacitance benches with every study driver | s_ref, the pins job |

The parent runs at most `-j N` workers at once. The default is the number of CPUs that the process may run on, so a run under `taskset -c 0,1` uses two. A job starts once the jobs it reads have finished. Among the jobs that can start, those that another job reads go first and the longest next. Before a job is started, the parent tries to answer it from the cache alone, in its own process. If every point is cached, the job's results are written without a worker and without loading the models. As each job finishes, its wall time, CPU time, transients, mean time per transient, model-load time and peak memory are printed, and `opcorner characterise` and `opcorner run` end with that table and its total. "Job costs and CI time" holds the table of a whole run, the CI stage times on 2 cores and the projection for all six cells.

Every run is checked. An ngspice error, a transient that stops short, an output that has not settled at its rail before an edge, or a missing crossing stops `opcorner run` with a nonzero exit and the ngspice message. Only a completed comparison over its bound is a miss.

The simulator options are `reltol=1e-5 trtol=1` with a maximum step of 6 ps. Only the switching source of a point has pulse corners inside its transient, because corners of two sources a rounding error apart stop ngspice. `opcorner steps` reruns a cell at half the maximum step in `build/steps/` and compares every delay and slew. Halving must move none by more than 0.1 ps or 0.5%, and CI holds inv_2 to that at every corner.

Crossings are found on the parabola through the two samples around the threshold and the nearer neighbour, and on a straight line where the samples stop or turn back (a source corner). ngspice restarts with small steps at the input ramp's corner and lengthens them again to the maximum step in the middle of a fast output edge, where a straight line between samples made a 19 ps output slew at 1.40 V up to 0.3 ps too long. With straight lines, halving a 4 ps step moved a 24 ps slew by 129% of the bound at tt_025C_1v40. With the parabola, halving 6 ps moves no figure of inv_2 by more than 75% of it at any corner, and the larger step shortens every sweep transient by about 40%.

## Benches

Deck templates are in `decks/`. Each deck loads only the kit devices that its cells use: the worker takes the corner's `.lib` section of the kit's combined model library and keeps every `.param`, `.option` and `.func` statement in the order ngspice reads them, with the subcircuits of those devices alone (`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` for the six cells). The whole section takes about 11 s to parse and this part under 0.5 s, and the libraries written with it are byte-equal to those written with the whole section. A unit test simulates inv_2 into four copies with both and requires equal delays. Each edge is followed by a settle time before the opposite edge: 35 s_ref in the sweeps (2.9 ns at tt_025C_1v80 and 4.4 ns at tt_025C_1v40), 2.5 ns in the reference bench and 1 ns in the pin benches. The sweep's settle time follows s_ref, because with 2.5 ns at 1.40 V the output of mux2i_1 (S into h = 16) still sat at 92% of its rail when the next edge came, and the rail check stopped the run.

| job | bench | result |
|---|---|---|
| reference | inv_2 driving four copies of itself, five fixed-point iterations from 80 ps x 1.80 V / VDD | s_ref, the mean output slew, and the last step as its residual |
| reference | a chain of six inv_2, each loaded by the next and the last by one more copy, from a straight edge at s_ref | the driver waveform at the fourth stage |
| pins | one copy at every input vector, by operating points | function, timing sense, side states |
| pins | inv_2 (and inv_4) at s_ref driving four copies of the pin, and inv_2 driving one and eight copies, secant search for the lumped capacitor with the same 50% delay, every side state | rise and fall pin capacitance, Cin_cell, the capacitance at one and eight copies |
| capacitor | every side state of every pin driving lumped loads h x Cin_cell at every grid slew, and the midpoints between | delay and output slew, full-swing charge at s_ref |
| fanout, one job per pin | the slowest side state of each output edge (from the capacitor sweep at s_ref and h = 4) driving k copies of the cell through the same pin, k = 1, 2, 3, 4, 6 and 8 (and 5 for inv_2 and nand3_1) in one transient, at s_ref x {1/8, 1/4, 1/2, 1, 2, 4} | delay and output slew for every k; the ring slew of inv_2 and nand3_1 |

### Input edges

Every input edge of every job has the shape of a gate's output, because a cell inside a chain or ring never sees a straight ramp. At tt_025C_1v80 a nand3_1 stage inside a nand3_1 chain took 49.7 ps on its rising output and 40.1 ps on its falling output, while straight ramps of the same 20-80% time gave 44.1 and 38.3 ps. The shape is one normalized driver waveform, given in `[driver]` of `config/opcorner.toml` as the time at each share of the swing (0.02, 0.05, 0.1, 0.2 to 0.8 in steps of 0.1, 0.9, 0.95 and 0.98), in units of the edge's own 20-80% time and counted from its 50% point. Straight end segments with the slopes of the first and last intervals close it at 0 and 1, and a falling edge is its mirror. Each job scales the closed edge so that its time between the slew thresholds equals the input transition, and drives it as a PWL source.

The points are measured by the reference job. It drives a chain of six inv_2 from a straight edge at s_ref and takes the mean of the fourth stage's rising edge and its mirrored falling edge, whose shape no longer depends on the chain's input. At tt_025C_1v80, the corner named in `[driver]`, the job fails when the measured edge's share at any configured time moves by more than 0.5% of the swing, so that a changed kit, simulator or bench cannot leave a stale shape in use. At the other corners each point's move is printed and not held, because the shape changes with supply and temperature and one waveform serves every library. `opcorner steps` also holds the shape measured at half the step to 0.5% of the swing. After a change, run the reference job and print the new points:

    opcorner worker --job reference --corner tt_025C_1v80 --cell sky130_fd_sc_hd__inv_2
    opcorner shape --corner tt_025C_1v80

`opcorner shape` prints the `shares` and `times` lines for `[driver]`, the moves against the configured points, and the closed points as the `[models] waveform` line of `signoff/opcorner.toml`. A unit test holds that line to the configuration. Each library carries the same closed edge as its `normalized_driver_waveform`, at every grid transition.

### Copies and grids

The four copies in the pin bench each drive four times the cell's own input capacitance, found by a first search with open outputs. A copy with an open output switches so early that its Miller charge made the inv_2 rise value depend on the driver. As in the fanout bench, the copies are one instance whose devices carry m = 4, loaded with four times the copy load. Against four separate copies, each with its own load, this moved the inv_2 A capacitance by at most 3.7e-5 of its value at tt_025C_1v80, and the nand3_1 A capacitance by at most 1.1e-5 with inv_2 as driver and 1.5e-4 with inv_4. The same transient holds inv_2 driving one copy and eight copies (`spread_copies` in `config/opcorner.toml`, an instance with m = 8), each copy with the same copy load. The copy load is the mean of the inv_2 and inv_4 searches alone, so these benches do not change it. Their results are written with the sets `copies_1` and `copies_8`. The full-swing charge of every pin, from the sweep at s_ref, is printed beside the written value as the margin to signoff's factor of 1.35. The pin benches settle within 1 ns: with 2.5 ns no pin capacitance at any corner moved by more than 0.07%, and the pins job took half the time.

In the fanout bench the copies' other inputs sit at the same side state, so they switch, and each copy's output carries four times Cin_cell. The k copies of one bench share their input and see equal loads, so they are simulated as one instance of the cell whose devices carry m = k, loaded with k times the copy load. A unit test compares that instance with six separate copies for inv_2 and nand3_1 and finds the delays equal to 1 ppm, and a whole fanout run with separate copies moved no delay or slew by more than 0.11 ps (88% of the step check's bound). The ring slew is found inside the fanout job, because the model that would predict it is fitted from the same job: the cell at k = 1 is driven at its own mean output slew for six iterations from s_ref, and the last step must be within the s_ref search's limits. The fanout transients settle for 35 s_ref like the sweeps. At 18 s_ref the mux2i_1 S output at k = 8 and 4 s_ref still sat at 1.25 V of 1.40 V at tt_025C_1v40 when the falling edge came.

The slew grid is s_ref x {1/8, 1/4, 1/2, 1, sqrt 2, 2, 4, 4 sqrt 2, 8}. The point 4 sqrt 2 splits the top interval because bilinear interpolation of the measured inv_2 rise delay between 4 and 8 s_ref reached 95% of the bound. The point sqrt 2 splits the interval above s_ref, where the output slew turns from following the load to following the input slew. Without it the written rise_transition tables at tt_025C_1v40 missed by up to 5.9% (nand3_1 B at 1.41 s_ref and the smallest unseen load), and at tt_025C_1v80 they came within 0.95 of the bound. The load grid is h x Cin_cell with h in {1/4, 1/2, 1, 2, 4, 8, 16}, where Cin_cell is the mean delay-equivalent capacitance over the cell's pins and side states. The unseen points are the geometric midpoints between adjacent grid slews and loads, which the fit never uses.

## Model

Delay and output slew are fitted per pin, side state and input edge by weighted least squares in Eigen, with weights 1 / max(|d|, 40 ps) so that the error is relative down to the 2 ps floor:

    d(h, x) = sum_j c_j B_j(h) + sum_ij c_ij (A_i(x) - A_i(1)) B_j(h),   x = s / s_ref,  h = C / Cin

The slew part vanishes at s_ref and is additive, so a zero or negative delay is represented. The basis is set in `config/opcorner.toml` and `opcorner study` fits every candidate and reports its worst error. The full tensor basis `full4x4` is used: B = {1, h, sqrt h, ln h} and A = {x, sqrt x, ln x}. The logical-effort model of each pin and output edge is fitted on the fanout runs at k = 1, 2, 4 and 8:

    d(h, x) = tau (g h + p) + tau Q(h, x),   h = k

At s_ref, d is the least-squares line in k, with the same weights as above, so g and p are exact there. Q is fitted to what the line leaves at the other fanout slews with the same slew and load terms as the table model and no core, so it vanishes at s_ref. The output slew has a model of the same form. tau is the mean of the inv_2 rise and fall delay slopes per unit k at s_ref, and p_inv is the mean of its intercepts over tau. `opcorner fit` prints, per corner, s_ref, tau and p_inv, and every g beside the value that Table 1 of "Lecture 12: Logical Effort" gives for the gate type (inverter 1, NAND 4/3, NOR 5/3, multiplexer 2, XOR and XNOR 4), with the usual value for the cell's own number of inputs beside it where that differs (5/3 for a three-input NAND), and every p beside Table 2 (n p_inv for an n-input NAND or NOR, 2n p_inv for an n-way multiplexer, 4n p_inv for XOR and XNOR), all for comparison only. The figures of each corner are in [Logical effort of the kit cells](logical_effort.md).

Each Liberty table entry is the model at the grid point, taken from the slowest side state for that output edge. For a non_unate input the entry is the slower of every input edge and side state that gives the output edge, so the delay that STA takes for either input edge is never below the transistor-level one. One timing group per related pin carries the four tables.

## Validation

`opcorner validate` compares the models and the written tables with runs the fit never saw. The bounds are the specification's.

| figure | compared with | bound | a miss drops |
|---|---|---|---|
| table model, delay and slew | capacitor runs at every unseen midpoint, per side state | 5% or 2 ps, worst point | the cell |
| written table, interpolated bilinearly as OpenSTA does | the slowest side state's unseen run at each midpoint | 5% or 2 ps, worst point | the cell |
| pin capacitance, rise and fall | the same search with inv_4 as driver, 3% of the inv_2 value or 0.05 fF | 3% or 0.05 fF | the cell |
| logical-effort model, delay and slew | fanout runs at k = 3 and 6 at every fanout slew, and at k = 1 at the ring slew of inv_2 and nand3_1 | 5% or 2 ps, worst point | the pin and edge from the model file |
| g and p | the same weighted least-squares line through all six k at s_ref | 0.05 | the pin and edge from the model file |
| tau (5 g + p) | the k = 5 run of inv_2 and of each nand3_1 pin at s_ref, each output edge | 5% or 2 ps | the pin and edge from the model file |

validate also prints, for every pin and edge, the spread of the pin capacitance over its side states, the written capacitance over the full-swing charge, and the capacitance per copy at one, four and eight copies at the written side state with the copy spread (C1 - C8) / C4. The copy spread goes into `build/validate/C.json` and is never a miss. signoff compares the two within a factor of 1.35, so the ratio must lie between 0.741 and 1.35, and a pin outside that range is marked.

A cell that misses is left out of the library and is printed with its measured error. A logical-effort pin and edge that misses is marked left out in the model file and never touches the library. validate exits nonzero when a miss is not listed in `signoff/pending` under `opcorner:liberty:CELL/CORNER/present` or `model:CELL/CORNER/PIN/EDGE`, or when a listed row no longer misses. The tool never writes that file.

## Sign-off

`signoff run signoff/opcorner.toml` reads every written library with OpenSTA and Yosys, compares the tables with its own ngspice runs on and between grid points at every corner, compares the tables of the shipped corner with the kit's, and runs the planted faults. Only SIGNOFF PASS is signed off. The committed libraries in `lib/`, one per corner, are generated by `opcorner run`, and signoff holds each to the library just built.

Each planted fault is a patch that signoff applies to a copy of the project. Its build, `tests/faults/rebuild.sh`, builds only the `opcorner` target in `build/fault` through the ccache that the copy carries in `build/ccache`, and reruns only the stage that the patch touches. The copy keeps `build/cache` and the run folders, so no cell is characterised again.

| planted fault | patch | rerun | caught by |
|---|---|---|---|
| positive_unate on nand3_1 | `tests/faults/nand3_positive_unate.patch` | `opcorner liberty --corner tt_025C_1v80` | signoff liberty, nand3_1 senses |
| capacitance written in pF as fF | `tests/faults/capacitance_pf_as_ff.patch` | `opcorner liberty --corner tt_025C_1v80` | signoff arcs, inv_2 capacitance |
| rise and fall g of nor2_2 swapped in the fit | `tests/faults/nor2_g_swapped.patch` | `opcorner fit --corner tt_025C_1v80`, then `opcorner validate` | validate, the nor2_2 A rise model |

## Results

These figures come from `bash .ci/run`, pinned to six cores, on a fresh clone of commit 0cb2c2e with an empty HOME and an empty cache. The committed libraries are equal to the ones that run wrote, and the CI log shows every figure afresh on each run.

| figure | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|
| s_ref (ps) | 71.91 | 110.20 | 77.52 |
| residual (ps) | 0.296 | 0.208 | 0.509 |
| slew grid (ps) | 9.0 to 575.3 | 13.8 to 881.6 | 9.7 to 620.1 |
| load grid inv_2 (fF) | 0.883 to 56.5 | 0.816 to 52.2 | 0.917 to 58.7 |
| load grid nand3_1 (fF) | 0.432 to 27.7 | 0.402 to 25.7 | 0.449 to 28.7 |
| load grid nor2_2 (fF) | 0.873 to 55.9 | 0.812 to 52.0 | 0.903 to 57.8 |
| load grid a22oi_1 (fF) | 0.431 to 27.6 | 0.402 to 25.8 | 0.446 to 28.5 |
| load grid mux2i_1 (fF) | 0.575 to 36.8 | 0.533 to 34.1 | 0.596 to 38.1 |
| load grid xnor2_1 (fF) | 0.831 to 53.2 | 0.768 to 49.2 | 0.865 to 55.4 |

The residual is the last step of the fixed-point search for s_ref, which must lie within 1% of s_ref or 0.2 ps. tau and p_inv from the fanout sweep are in [Logical effort of the kit cells](logical_effort.md).

Halving the 6 ps maximum step moved no delay or slew of inv_2 by more than 35.5% of 0.1 ps or 0.5% at tt_025C_1v80, 74.5% at tt_025C_1v40 and 34.9% at tt_125C_1v80. signoff's kit median error at tt_025C_1v80 is 9.13% over 2,464 entries of the five cells in that library (bound 25%), with a22oi_1 furthest at 12.4%.

mux2i_1 is left out of the tt_025C_1v80 library, because the pin-capacitance cross-check of its pin S misses (below). Every other cell is in every library with all its arcs.

### Written tables

Each entry below is the worst error of a cell's written table over its pins, interpolated bilinearly as OpenSTA does, against the slowest side state's unseen run at every midpoint, with the pin and the share of the bound of 5% or 2 ps.

| cell | table | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|---|
| inv_2 | cell_rise | A -3.46% (-4.73 ps), 0.69 | A -2.78% (-6.06 ps), 0.56 | A -3.58% (-4.31 ps), 0.72 |
| inv_2 | cell_fall | A -3.83% (-2.71 ps), 0.77 | A -3.00% (-4.46 ps), 0.60 | A -3.58% (-3.97 ps), 0.72 |
| inv_2 | rise_transition | A -4.27% (-4.69 ps), 0.85 | A -4.03% (-4.95 ps), 0.81 | A -4.38% (-5.18 ps), 0.88 |
| inv_2 | fall_transition | A 4.07% (2.05 ps), 0.81 | A 4.24% (2.80 ps), 0.85 | A 4.12% (2.47 ps), 0.82 |
| nand3_1 | cell_rise | A -3.26% (-4.59 ps), 0.65 | A -2.66% (-6.06 ps), 0.53 | A -3.53% (-4.40 ps), 0.71 |
| nand3_1 | cell_fall | A -3.81% (-4.25 ps), 0.76 | A -3.19% (-6.68 ps), 0.64 | A -3.45% (-4.34 ps), 0.69 |
| nand3_1 | rise_transition | A -4.10% (-4.63 ps), 0.82 | A -3.83% (-5.00 ps), 0.77 | B -4.34% (-5.52 ps), 0.87 |
| nand3_1 | fall_transition | A -3.19% (-3.67 ps), 0.64 | A 3.51% (1.44 ps), 0.70 | A -3.08% (-4.14 ps), 0.62 |
| nor2_2 | cell_rise | B -2.91% (-4.13 ps), 0.58 | B -2.15% (-4.57 ps), 0.43 | B -2.75% (-4.57 ps), 0.55 |
| nor2_2 | cell_fall | B -3.72% (-2.72 ps), 0.74 | B -3.00% (-5.74 ps), 0.60 | B -3.62% (-4.06 ps), 0.72 |
| nor2_2 | rise_transition | B -3.86% (-4.58 ps), 0.77 | B 3.26% (4.63 ps), 0.65 | B -4.22% (-4.25 ps), 0.84 |
| nor2_2 | fall_transition | B 4.00% (2.02 ps), 0.80 | B 4.06% (2.72 ps), 0.81 | B 4.04% (2.42 ps), 0.81 |
| a22oi_1 | cell_rise | B1 -2.37% (-3.15 ps), 0.47 | B1 -1.60% (-5.76 ps), 0.32 | B1 -2.59% (-3.82 ps), 0.52 |
| a22oi_1 | cell_fall | B1 -3.84% (-3.68 ps), 0.77 | B1 -3.31% (-6.13 ps), 0.66 | B1 -3.62% (-3.86 ps), 0.72 |
| a22oi_1 | rise_transition | B1 -3.46% (-2.56 ps), 0.69 | B2 3.60% (4.22 ps), 0.72 | B1 -3.64% (-5.01 ps), 0.73 |
| a22oi_1 | fall_transition | A1 -3.00% (-3.37 ps), 0.60 | B1 3.90% (1.51 ps), 0.76 | A1 3.05% (1.22 ps), 0.61 |
| mux2i_1 | cell_rise | A1 -2.32% (-3.20 ps), 0.46 | A1 -1.55% (-5.75 ps), 0.31 | A1 -2.52% (-6.54 ps), 0.50 |
| mux2i_1 | cell_fall | A0 -3.62% (-4.39 ps), 0.72 | A0 -3.08% (-6.68 ps), 0.62 | A0 -3.43% (-4.69 ps), 0.69 |
| mux2i_1 | rise_transition | A0 -3.09% (-2.99 ps), 0.62 | A0 2.61% (3.80 ps), 0.52 | A0 -3.14% (-3.39 ps), 0.63 |
| mux2i_1 | fall_transition | A0 -3.16% (-3.80 ps), 0.63 | A0 4.02% (1.41 ps), 0.70 | A0 -3.13% (-4.39 ps), 0.63 |
| xnor2_1 | cell_rise | B -2.31% (-3.31 ps), 0.46 | B -1.47% (-5.57 ps), 0.29 | B -2.45% (-5.59 ps), 0.49 |
| xnor2_1 | cell_fall | A -1.82% (-2.70 ps), 0.36 | B -1.79% (-4.80 ps), 0.36 | A -1.50% (-2.01 ps), 0.30 |
| xnor2_1 | rise_transition | B -2.86% (-2.95 ps), 0.57 | B 3.32% (3.86 ps), 0.66 | B -3.49% (-3.09 ps), 0.70 |
| xnor2_1 | fall_transition | B 2.96% (4.40 ps), 0.59 | B 3.43% (1.20 ps), 0.60 | B 4.00% (1.26 ps), 0.63 |

At its own grid points the table model reached 1.06 of the bound once, at tt_025C_1v40: nand3_1 B output-rise slew at 8 s_ref into h = 2 is 5.3% (8.1 ps) above the run. The grid points are the fit points, which the unseen-point gate does not judge, so this error stands in the written table at that point.

### Pin capacitance

Each entry gives the written value in fF (inv_2 as the driver, side state of the pin's slowest arc), its difference with inv_4 as the driver (bound 3% or 0.05 fF), its ratio to the full-swing charge (signoff's factor 1.35 allows 0.741 to 1.35), and the spread of the inv_2-driven value over the pin's side states.

| pin | edge | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|---|
| a22oi_1 A1 | rise | 1.860, -0.6%, 0.92, 0.5% | 1.734, -0.7%, 0.92, 0.4% | 1.888, -0.5%, 0.89, 0.4% |
| a22oi_1 A1 | fall | 1.598, -0.3%, 0.79, 0.2% | 1.510, -0.1%, 0.80, 0.1% | 1.692, -0.4%, 0.80, 0.1% |
| a22oi_1 A2 | rise | 1.866, -1.2%, 0.94, 0.5% | 1.700, -0.7%, 0.93, 0.4% | 1.915, -1.0%, 0.91, 0.3% |
| a22oi_1 A2 | fall | 1.617, -0.2%, 0.82, 0.0% | 1.522, -0.0%, 0.84, 0.1% | 1.711, -0.2%, 0.83, 0.0% |
| a22oi_1 B1 | rise | 1.814, -0.9%, 0.88, 1.3% | 1.707, -1.0%, 0.89, 0.7% | 1.836, -0.8%, 0.86, 1.3% |
| a22oi_1 B1 | fall | 1.574, -0.5%, 0.77, 0.7% | 1.499, -0.3%, 0.78, 0.3% | 1.647, -0.6%, 0.77, 1.1% |
| a22oi_1 B2 | rise | 1.829, -1.2%, 0.90, 1.1% | 1.682, -0.9%, 0.90, 0.7% | 1.871, -1.2%, 0.88, 1.1% |
| a22oi_1 B2 | fall | 1.597, -0.4%, 0.80, 0.6% | 1.514, -0.1%, 0.82, 0.3% | 1.671, -0.4%, 0.80, 1.0% |
| inv_2 A | rise | 3.813, -1.0%, 0.93, 0.0% | 3.475, -0.4%, 0.91, 0.0% | 3.887, -1.0%, 0.91, 0.0% |
| inv_2 A | fall | 3.254, -0.2%, 0.79, 0.0% | 3.050, -0.1%, 0.80, 0.0% | 3.449, -0.4%, 0.80, 0.0% |
| mux2i_1 A0 | rise | 1.825, -0.9%, 0.89, 0.4% | 1.715, -1.0%, 0.90, 0.1% | 1.846, -0.7%, 0.86, 0.4% |
| mux2i_1 A0 | fall | 1.575, -0.5%, 0.77, 0.2% | 1.501, -0.3%, 0.78, 0.2% | 1.646, -0.7%, 0.77, 0.2% |
| mux2i_1 A1 | rise | 1.826, -0.9%, 0.89, 0.4% | 1.715, -1.0%, 0.90, 0.1% | 1.847, -0.7%, 0.86, 0.4% |
| mux2i_1 A1 | fall | 1.574, -0.6%, 0.77, 0.2% | 1.500, -0.3%, 0.78, 0.2% | 1.645, -0.7%, 0.77, 0.2% |
| mux2i_1 S | rise | 3.725, -3.0%, 0.97, 2.9% | 3.324, -1.6%, 0.93, 2.2% | 3.834, -2.5%, 0.95, 2.6% |
| mux2i_1 S | fall | 3.213, -0.5%, 0.84, 0.4% | 2.995, -0.3%, 0.85, 0.9% | 3.413, -0.6%, 0.85, 0.5% |
| nand3_1 A | rise | 1.853, -0.4%, 0.90, 0.0% | 1.724, -0.4%, 0.90, 0.0% | 1.881, -0.3%, 0.88, 0.0% |
| nand3_1 A | fall | 1.582, -0.4%, 0.77, 0.0% | 1.493, -0.3%, 0.78, 0.0% | 1.676, -0.5%, 0.78, 0.0% |
| nand3_1 B | rise | 1.843, -0.7%, 0.91, 0.0% | 1.696, -0.3%, 0.90, 0.0% | 1.878, -0.7%, 0.89, 0.0% |
| nand3_1 B | fall | 1.601, -0.4%, 0.80, 0.0% | 1.509, -0.3%, 0.82, 0.0% | 1.693, -0.5%, 0.81, 0.0% |
| nand3_1 C | rise | 1.870, -0.8%, 0.93, 0.0% | 1.702, -0.2%, 0.91, 0.0% | 1.919, -0.8%, 0.91, 0.0% |
| nand3_1 C | fall | 1.624, -0.2%, 0.81, 0.0% | 1.525, -0.1%, 0.83, 0.0% | 1.718, -0.2%, 0.82, 0.0% |
| nor2_2 A | rise | 3.801, -1.1%, 0.94, 0.0% | 3.490, -0.4%, 0.93, 0.0% | 3.872, -1.0%, 0.91, 0.0% |
| nor2_2 A | fall | 3.221, -0.2%, 0.79, 0.0% | 3.032, -0.0%, 0.81, 0.0% | 3.419, -0.4%, 0.81, 0.0% |
| nor2_2 B | rise | 3.745, -1.9%, 0.91, 0.0% | 3.448, -0.7%, 0.90, 0.0% | 3.803, -1.7%, 0.89, 0.0% |
| nor2_2 B | fall | 3.198, -0.5%, 0.78, 0.0% | 3.027, -0.2%, 0.79, 0.0% | 3.348, -0.6%, 0.78, 0.0% |
| xnor2_1 A | rise | 3.790, -1.5%, 0.99, 0.3% | 3.440, -0.1%, 0.98, 1.7% | 3.877, -1.6%, 0.97, 0.3% |
| xnor2_1 A | fall | 3.248, -0.4%, 0.86, 0.4% | 3.028, -0.3%, 0.88, 0.4% | 3.476, -0.6%, 0.88, 1.4% |
| xnor2_1 B | rise | 3.639, -1.8%, 1.06, 21.9% | 3.332, -0.4%, 1.04, 19.6% | 3.682, -1.6%, 1.02, 20.8% |
| xnor2_1 B | fall | 2.711, -0.5%, 0.78, 17.8% | 2.571, -0.2%, 0.80, 17.0% | 2.914, -0.7%, 0.80, 16.0% |


mux2i_1 S misses the cross-check at tt_025C_1v80 by 0.113 fF against a bound of 0.112 fF, and comes within 0.5 and 0.8 of it at the other corners. xnor2_1 B is the only pin whose capacitance changes much with its side state (16 to 22%), and the value at its slowest arc is the one written.

### Copy spread

A lumped pin capacitance holds only for the load it was found with. The pins job therefore also searches with inv_2 into one copy and into eight copies of the pin, each copy with the same copy load, and validate reports the copy spread (C1 - C8) / C4 at the side state that is written. The figures below come from `opcorner characterise --corner tt_025C_1v80 -j 2` and `opcorner validate --corner tt_025C_1v80` at commit 42a2d65 on two cores. Each entry gives the capacitance per copy in fF at one, four and eight copies.

| pin | side state | rise | rise spread | fall | fall spread |
|---|---|---|---|---|---|
| inv_2 A | - | 3.757, 3.812, 3.871 | -3.0% | 3.240, 3.254, 3.264 | -0.7% |
| nand3_1 A | B=1 C=1 | 1.839, 1.853, 1.869 | -1.6% | 1.569, 1.582, 1.590 | -1.3% |
| nand3_1 B | A=1 C=1 | 1.821, 1.843, 1.879 | -3.1% | 1.587, 1.601, 1.608 | -1.3% |
| nand3_1 C | A=1 B=1 | 1.848, 1.870, 1.910 | -3.3% | 1.617, 1.624, 1.628 | -0.7% |
| nor2_2 A | B=0 | 3.733, 3.801, 3.850 | -3.1% | 3.210, 3.221, 3.229 | -0.6% |
| nor2_2 B | A=0 | 3.639, 3.745, 3.834 | -5.2% | 3.171, 3.199, 3.218 | -1.5% |
| a22oi_1 A1 | A2=1 B1=1 B2=0 | 1.838, 1.860, 1.878 | -2.2% | 1.588, 1.598, 1.604 | -1.0% |
| a22oi_1 A2 | A1=1 B1=1 B2=0 | 1.829, 1.866, 1.915 | -4.6% | 1.610, 1.617, 1.620 | -0.6% |
| a22oi_1 B1 | A1=1 A2=0 B2=1 | 1.784, 1.814, 1.845 | -3.4% | 1.558, 1.574, 1.584 | -1.6% |
| a22oi_1 B2 | A1=1 A2=0 B1=1 | 1.791, 1.829, 1.885 | -5.1% | 1.585, 1.597, 1.604 | -1.2% |
| mux2i_1 A0 | A1=1 S=0 | 1.796, 1.825, 1.854 | -3.1% | 1.558, 1.575, 1.585 | -1.7% |
| mux2i_1 A1 | A0=1 S=1 | 1.796, 1.826, 1.854 | -3.1% | 1.558, 1.574, 1.584 | -1.7% |
| mux2i_1 S | A0=1 A1=0 | 3.556, 3.725, 3.845 | -7.8% | 3.184, 3.213, 3.232 | -1.5% |
| xnor2_1 A | B=0 | 3.701, 3.790, 3.856 | -4.1% | 3.223, 3.248, 3.266 | -1.3% |
| xnor2_1 B | A=0 | 3.540, 3.639, 3.702 | -4.5% | 2.686, 2.711, 2.727 | -1.5% |

Every copy spread is negative: the capacitance per copy grows with the number of copies, because more copies slow the pin's edge, and it grows in the same way with a weaker driver (see the driver study below). The rise spreads are the larger, up to 7.8% for mux2i_1 S. The written value at four copies lies between the other two for every pin and edge.

The inv_2 A figures were checked by hand with `tests/cases/copy_spread/run.sh`, which runs its own ngspice deck with the `ngspice` command. The deck drives one, four and eight separate copies (not an instance with m = k) from inv_2 at the s_ref and copy load of the run above, and next to each drives two lumped capacitors per edge that bracket the searched value by 0.05 fF per copy. It runs one transient with a 0.5 ps maximum step, takes the 50% delays with `.meas`, and interpolates the capacitance linearly between the two brackets.

| copies | rise, search (fF) | rise, by hand (fF) | fall, search (fF) | fall, by hand (fF) |
|---|---|---|---|---|
| 1 | 3.7575 | 3.7555 | 3.2400 | 3.2384 |
| 4 | 3.8125 | 3.8124 | 3.2541 | 3.2534 |
| 8 | 3.8712 | 3.8709 | 3.2636 | 3.2636 |
| copy spread | -2.98% | -3.03% | -0.73% | -0.78% |

The largest difference, 0.0020 fF at one copy, is 0.009 ps of the driver's delay (4.5 ps per fF into one copy), well within the 0.05 ps that a search must reach.

### Driver study

`opcorner drivers --corner C --cell CELL --pin P [--pin Q] [-j N]` repeats the pins job's search for the named pins with every driver in `study_drivers` (inv_1, inv_2, inv_4 and inv_8), each into four copies, at every side state and for both edges. The copies carry the copy load that the pins job found for the side state, and the searches start from the pins job's inv_2 values, so the command first runs the corner's reference job and the cell's pins job, from the cache where it can. The 20-80% slew of the pin node itself is measured in the same transient. Each pin is one job, which writes `build/run/C/CELL/drivers/PIN/measurements.csv` (a capacitance and a slew record per driver, side state and edge), and the command prints the table. The study is not part of `opcorner run` or CI.

The table below was printed by `opcorner drivers --corner tt_025C_1v80 -j 2` for mux2i_1 S and for xnor2_1 A and B, with the input ramp of commit 42a2d65. Each entry gives the pin's own slew, the capacitance and its difference against inv_2. Every inv_2 value is within 2e-4 of the pins job's value, and every inv_4 value within 4e-4 of the pins job's second-driver value.

| pin | side state | edge | inv_1 | inv_2 | inv_4 | inv_8 |
|---|---|---|---|---|---|---|
| mux2i_1 S | A0=1 A1=0 | rise | 177.3 ps, 3.846 fF, +3.2% | 92.3 ps, 3.725 fF | 48.8 ps, 3.612 fF, -3.0% | 31.6 ps, 3.556 fF, -4.5% |
| mux2i_1 S | A0=1 A1=0 | fall | 66.3 ps, 3.232 fF, +0.6% | 38.9 ps, 3.213 fF | 27.8 ps, 3.198 fF, -0.5% | 20.9 ps, 3.183 fF, -0.9% |
| mux2i_1 S | A0=0 A1=1 | rise | 184.2 ps, 3.966 fF, +3.5% | 95.5 ps, 3.833 fF | 50.6 ps, 3.714 fF, -3.1% | 32.4 ps, 3.657 fF, -4.6% |
| mux2i_1 S | A0=0 A1=1 | fall | 66.4 ps, 3.241 fF, +0.5% | 39.3 ps, 3.225 fF | 28.0 ps, 3.214 fF, -0.4% | 21.1 ps, 3.202 fF, -0.7% |
| xnor2_1 A | B=0 | rise | 163.6 ps, 3.856 fF, +1.7% | 84.6 ps, 3.790 fF | 47.5 ps, 3.734 fF, -1.5% | 31.6 ps, 3.700 fF, -2.4% |
| xnor2_1 A | B=0 | fall | 66.1 ps, 3.266 fF, +0.5% | 39.5 ps, 3.248 fF | 28.2 ps, 3.235 fF, -0.4% | 21.2 ps, 3.221 fF, -0.8% |
| xnor2_1 A | B=1 | rise | 175.5 ps, 3.873 fF, +2.5% | 87.2 ps, 3.778 fF | 48.2 ps, 3.683 fF, -2.5% | 31.8 ps, 3.634 fF, -3.8% |
| xnor2_1 A | B=1 | fall | 66.2 ps, 3.247 fF, +0.4% | 39.2 ps, 3.235 fF | 27.9 ps, 3.226 fF, -0.3% | 21.1 ps, 3.217 fF, -0.5% |
| xnor2_1 B | A=0 | rise | 148.5 ps, 3.703 fF, +1.8% | 77.2 ps, 3.639 fF | 44.1 ps, 3.574 fF, -1.8% | 30.0 ps, 3.538 fF, -2.8% |
| xnor2_1 B | A=0 | fall | 58.1 ps, 2.727 fF, +0.6% | 36.5 ps, 2.710 fF | 26.6 ps, 2.696 fF, -0.5% | 20.2 ps, 2.684 fF, -1.0% |
| xnor2_1 B | A=1 | rise | 159.2 ps, 3.056 fF, +2.4% | 76.5 ps, 2.986 fF | 43.0 ps, 2.930 fF, -1.9% | 29.7 ps, 2.904 fF, -2.8% |
| xnor2_1 B | A=1 | fall | 66.5 ps, 3.215 fF, +0.7% | 39.3 ps, 3.192 fF | 28.0 ps, 3.172 fF, -0.6% | 21.1 ps, 3.155 fF, -1.2% |

The capacitance falls with a stronger driver and a faster pin edge at every side state and edge. Between inv_1 and inv_8 the rise values of mux2i_1 S move by 8%, and the fall values of every pin by under 2%.

### Basis study

`opcorner study` chooses the basis on points of its own, which neither the fit nor validate uses: one third of the way along every grid interval in both axes (a^(2/3) b^(1/3) between grid values a and b), for every side state of every cell at every corner. It runs the `study` jobs (a capacitor bench with a copy per study load), fits every candidate basis to the grid runs, and accepts a basis only if the table model of every arc and every written table stay within 5% or 2 ps at every study point. The accepted basis with the fewest terms is chosen and copied into `config/opcorner.toml` by hand, and the unseen midpoints then judge only that basis. The study runs outside CI (it costs about 520 CPU-seconds, 672 transients, on top of a full run) and writes `build/study/study.json`.

The figures below come from `opcorner study` on the measurements of a full `opcorner run` of all six cells at the three corners, with the configuration of commit 0cb2c2e, whose libraries are the committed ones. Each entry is the worst error as a share of the bound.

| basis | terms | model, study points | written tables, study points | accepted |
|---|---|---|---|---|
| le | 2 | 16.35 | 16.35 | no |
| lin1 | 3 | 9.45 | 9.45 | no |
| lin2 | 4 | 6.25 | 6.25 | no |
| t2x2 | 6 | 4.92 | 4.95 | no |
| t3x3 | 11 | 2.23 | 2.30 | no |
| t3x4 | 14 | 2.28 | 2.28 | no |
| t4x4 | 18 | 2.32 | 2.36 | no |
| full4x4 | 16 | 0.887 | 0.896 | yes |
| full5x4 | 20 | 0.852 | 0.899 | yes |
| full5x5 | 25 | 0.840 | 0.886 | yes |

The study chose full4x4, the basis already configured, so nothing changed. Its worst error per arc class:

| class | study points | unseen midpoints |
|---|---|---|
| cell_rise | -3.37% (-3.66 ps), 0.67 | -3.58% (-4.31 ps), 0.72 |
| cell_fall | -3.53% (-3.08 ps), 0.71 | -3.84% (-3.68 ps), 0.77 |
| rise_transition | -4.48% (-5.29 ps), 0.90 | -4.38% (-5.18 ps), 0.88 |
| fall_transition | 4.16% (2.49 ps), 0.83 | 4.24% (2.80 ps), 0.85 |
| model delay, output rise | -2.30% (-5.13 ps), 0.46 | -2.18% (-5.28 ps), 0.44 |
| model delay, output fall | 2.49% (2.33 ps), 0.50 | 2.29% (2.35 ps), 0.46 |
| model slew, output rise | -4.43% (-4.65 ps), 0.89 | -4.20% (-4.75 ps), 0.84 |
| model slew, output fall | -4.26% (-5.96 ps), 0.85 | -3.97% (-6.00 ps), 0.79 |

The worst study points lie on output-rise slew (nand3_1 at tt_025C_1v80 and tt_125C_1v80, about 4.5 s_ref into h = 2 to 3). Every basis whose line at s_ref is straight in h misses by two times the bound or more.

### Against the kit's tables

signoff compares every table entry of the shipped corner with the kit's own table. `scripts/plot_reference.py` reads the comparison (`build/signoff/opcorner/models/reference.tt_025C_1v80.csv`), draws one histogram per arc class and fails unless its overall median equals signoff's. CI writes the plot to `build/plots/`. The figure below was drawn by the same script from the run above.

| arc class | entries | median of abs(error) |
|---|---|---|
| cell_rise | 616 | 7.50% |
| cell_fall | 616 | 12.40% |
| rise_transition | 616 | 9.40% |
| fall_transition | 616 | 8.38% |
| all | 2464 | 9.13% (bound 25%) |

![Error against the kit's tables per arc class](reference_tt_025C_1v80.png)

The tail of cell_fall near -80% lies where the kit's delay is close to zero (small load, slow input), so a small difference in ps is a large one in percent.

## Not built yet

`signoff/pending` lists every cell, corner and part that is still to be built, and CI prints it. The path calculator, when it is built, must give D in ps stage by stage with the slew term, with each stage's input slew taken from the stage before and a stated pin and starting edge, because g and p hold only at s_ref while chain slews lie near s_ref/4 to s_ref/2. It is then held to 10% against OpenSTA and ngspice on the inv_2 and nand3_1 chains.
