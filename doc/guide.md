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

Seven cells are characterised at every corner: the six of the specification and buf_2, the buffer that Yosys's ABC mapper needs in a library. Their functions come from the DC truth table of the pins job and are written as Liberty sums of products.

| cell | inputs | side states per input | non_unate inputs |
|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | A | 1 | |
| sky130_fd_sc_hd__nand3_1 | A, B, C | 1 | |
| sky130_fd_sc_hd__nor2_2 | A, B | 1 | |
| sky130_fd_sc_hd__a22oi_1 | A1, A2, B1, B2 | 3 | |
| sky130_fd_sc_hd__mux2i_1 | A0, A1, S | 2 | S |
| sky130_fd_sc_hd__xnor2_1 | A, B | 2 | A, B |
| sky130_fd_sc_hd__buf_2 | A | 1 | |

A side state is an assignment of the other inputs under which the output follows the input. Every side state of every input is simulated in the pins and capacitor jobs. Within one side state an input is unate, so the output edge of each input edge is known. An input whose output rises for an input rise under one side state and for an input fall under another is `non_unate`.

## Simulation

Each job runs in its own worker process with its own run folder, because libngspice holds one circuit per process and slows down sharply on a second load. A worker loads the kit devices of the corner's section of `libs.tech/combined/sky130.lib.spice` once, together with the job's benches, and runs every point by `alter` and `tran` through the shared API. ngspice runs with one thread and a fixed `rndseed`, and only the measured nodes are saved. A point is cached in `build/cache/` under the SHA-256 of the deck text, the point's commands and measurements, every model file that the corner's section loads, the ngspice version and the revision of the measurement code, so a changed netlist, template, PDK or measurement misses the cache.

| job | per | contents | reads |
|---|---|---|---|
| reference | corner | inv_2 driving four copies of itself; a chain of six inv_2 for the driver waveform | |
| pins | corner and cell | DC truth table, pin-capacitance benches with both drivers and the spread copy counts | s_ref |
| capacitor | corner and cell | capacitor sweep and unseen points, every side state | s_ref, the pins job |
| fanout | corner, cell and pin | k copies of the cell through the pin, every fanout slew; the ring slew | s_ref, the capacitor job |
| drivers | corner, cell and pin, from `opcorner drivers` only | pin-capacitance benches with every study driver | s_ref, the pins job |
| ring | corner | an 11-stage ring of inv_2 and one of nand3_1 in one deck | the chain job |

The parent runs at most `-j N` workers at once. The default is the number of CPUs that the process may run on, so a run under `taskset -c 0,1` uses two. A job starts once the jobs it reads have finished. Among the jobs that can start, those that another job reads go first and the longest next. Before a job is started, the parent tries to answer it from the cache alone, in its own process. If every point is cached, the job's results are written without a worker and without loading the models. As each job finishes, its wall time, CPU time, transients, mean time per transient, model-load time and peak memory are printed, and `opcorner characterise` and `opcorner run` end with that table and its total. "Job costs and CI time" holds the table of a whole run, and the CI stage times on 2 cores.

Every run is checked. An ngspice error, a transient that stops short, an output that has not settled at its rail before an edge, or a missing crossing stops `opcorner run` with a nonzero exit and the ngspice message. Only a completed comparison over its bound is a miss.

The simulator options are `reltol=1e-5 trtol=1`. ngspice's truncation-error control shortens the step on every edge, but inside a fast output edge it still took steps of up to 19 ps (the nand3_1 A rise slew after a falling input at sqrt 2 s_ref into h = 1/4 at tt_025C_1v40, a 63 ps edge), which moved the measured slew by 1.1 of the step check's bound at a plain 50 ps maximum step. The benches therefore force time points across every edge. From the start of each input edge no step is longer than `edge_spacing_ps` (10 ps), until every node that a probe measures lies 5% of the swing past its last threshold toward its final rail: the delay thresholds of a delay's input and output, the far slew threshold of a slew, and the last share of the driver waveform's shape. Between edges `max_step_ps` (50 ps) bounds the step. The forced stretch so follows the slowest output edge of each bench at each corner, with no settle constant. A stretch that is still open when the next edge on one of its nodes begins fails the run, because that edge had not settled.

The session shortens ngspice's steps through the step callback of the shared API (`ngSpice_Init_Sync`), which ngspice calls before every step. A step is split evenly where it must be shortened, so that a step aimed at a corner of a source still ends on it. With the callback installed, ngspice 45 aims the step before the stop 1.1 delmin short of it and then takes that sliver alone, and the nand3_1 capacitor bench at tt_025C_1v40 rejected the sliver down to "timestep too small". The session ends that step four rounding errors short of the stop instead, which ngspice takes as the stop. `tests/cases/ngspice_sync/` keeps the case with a test, so that another build of ngspice shows at once.

Only the switching source of a point has corners inside its transient, because corners of two sources a rounding error apart stop ngspice.

`opcorner steps` runs its cells again at a fine maximum step of 3 ps, with no forced points, in `build/steps/`, every job from the reference job on, and compares each job with the run at the configured settings. Every delay and slew, s_ref included, must agree within 0.1 ps or 0.5%, whichever is larger, every pin capacitance within 0.005 fF or 0.5%, and the driver waveform that the reference job measures within 0.5% of the swing at every configured time. It prints the worst change of each job at each corner as a share of its bound. CI holds inv_2 and nand3_1 to it at every corner. `opcorner --max-step-ps N --edge-spacing-ps S steps ...` tries other settings.

The settings were chosen on single jobs at tt_025C_1v40 (see "Job costs and CI time"): on the nand3_1 capacitor job that had missed, 10 ps forced with a 50 ps maximum step gave 0.57 of the bound, 20 ps forced gave 0.86, and a 100 ps maximum step saved nothing. `opcorner steps` over every cell at every corner from an empty cache, on the tree of commit 678970f, outside CI, then held every job within its bound. The table gives each job's worst share of its bound. The driver waveform moved by at most 0.023% of the swing (tt_025C_1v40, share 0.98). The 3 ps runs of that check took 6,236 CPU-seconds.

| cell | job | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|---|
| inv_2 (s_ref) | reference | 0.04 | 0.09 | 0.06 |
| inv_2 | pins | 0.01 | 0.00 | 0.00 |
| inv_2 | capacitor | 0.29 | 0.48 | 0.38 |
| inv_2 | fanout | 0.15 | 0.42 | 0.25 |
| nand3_1 | pins | 0.03 | 0.04 | 0.03 |
| nand3_1 | capacitor | 0.50 | 0.64 | 0.48 |
| nand3_1 | fanout | 0.22 | 0.27 | 0.19 |
| nor2_2 | pins | 0.01 | 0.05 | 0.03 |
| nor2_2 | capacitor | 0.25 | 0.34 | 0.25 |
| nor2_2 | fanout | 0.37 | 0.32 | 0.15 |
| a22oi_1 | pins | 0.06 | 0.03 | 0.07 |
| a22oi_1 | capacitor | 0.55 | 0.69 | 0.55 |
| a22oi_1 | fanout | 0.20 | 0.69 | 0.17 |
| mux2i_1 | pins | 0.03 | 0.06 | 0.02 |
| mux2i_1 | capacitor | 0.46 | 0.53 | 0.47 |
| mux2i_1 | fanout | 0.16 | 0.44 | 0.13 |
| xnor2_1 | pins | 0.03 | 0.05 | 0.06 |
| xnor2_1 | capacitor | 0.38 | 0.69 | 0.37 |
| xnor2_1 | fanout | 0.16 | 0.38 | 0.21 |
| buf_2 | pins | 0.47 | 0.02 | 0.02 |
| buf_2 | capacitor | 0.68 | 0.70 | 0.56 |
| buf_2 | fanout | 0.23 | 0.39 | 0.17 |

The worst share is 0.70, the buf_2 output rise slew after a rising input at 2.83 s_ref into 0.37 fF at tt_025C_1v40, an unseen point. The mux2i_1 A0 delay after a rising input at 8 s_ref into h = 1/4 at tt_025C_1v80, which a plain 12 ps step moved by 1.22 of the bound, moved by 0.46 of it.

Against the libraries written at a plain 12 ps step (commit 8767a3d), the libraries written with the forced points moved by at most the figures below. `scripts/compare_libraries.py` pairs every table entry by its position and prints them.

| corner | largest table change | largest relative table change | largest pin capacitance change |
|---|---|---|---|
| tt_025C_1v80 | -0.149 ps (a22oi_1 B1 rise_transition, 671.6 ps, 0.433 fF) | -0.59% (inv_2 cell_fall, 671.6 ps, 0.886 fF) | -0.002% at most |
| tt_025C_1v40 | -0.239 ps (a22oi_1 B2 rise_transition, 507.4 ps, 0.404 fF) | +0.30% (buf_2 fall_transition, 1014.8 ps, 0.263 fF) | +0.0002 fF (+0.014%, a22oi_1 A2 rise) |
| tt_125C_1v80 | -0.218 ps (a22oi_1 B1 rise_transition, 731.4 ps, 0.449 fF) | +0.22% (nor2_2 cell_fall, 731.4 ps, 0.907 fF) | -0.0006 fF (-0.034%, a22oi_1 B2 rise) |

Crossings are found on the parabola through the two samples around the threshold and the nearer neighbour, and on a straight line where the samples stop or turn back (a source corner). ngspice restarts with small steps at each corner of the input edge and lengthens them again to the maximum step in the middle of a fast output edge, where a straight line between samples made a 19 ps output slew at 1.40 V up to 0.3 ps too long. With straight lines, halving a 4 ps step moved a 24 ps slew by 129% of the bound at tt_025C_1v40. With the parabola, halving 6 ps moves no figure of inv_2 by more than 75% of it at any corner, and the larger step shortens every sweep transient by about 40%.

## Benches

Deck templates are in `decks/`. Each deck loads only the kit devices that its cells use: the worker takes the corner's `.lib` section of the kit's combined model library and keeps every `.param`, `.option` and `.func` statement in the order ngspice reads them, with the subcircuits of those devices alone (`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` for the seven cells). The whole section takes about 11 s to parse and this part under 0.5 s, and the libraries written with it are byte-equal to those written with the whole section. A unit test simulates inv_2 into four copies with both and requires equal delays. Each edge is followed by a settle time before the opposite edge: 30 s_ref in the sweeps (2.5 ns at tt_025C_1v80 and 3.8 ns at tt_025C_1v40), 2.5 ns in the reference bench and 1 ns in the pin benches. The sweep's settle time follows s_ref, because with 2.5 ns at 1.40 V the output of mux2i_1 (S into h = 16) still sat at 92% of its rail when the next edge came, and the rail check stopped the run. With the driver waveform s_ref grew by 17%, so the settle time went from 35 to 30 s_ref, which keeps it at 2.5 ns at tt_025C_1v80. Against 35 s_ref no figure of the nand3_1 sweep there moved by more than 0.022 ps, and each transient took 7% less time.

| job | bench | result |
|---|---|---|
| reference | inv_2 driving four copies of itself, five fixed-point iterations from 80 ps x 1.80 V / VDD | s_ref, the mean output slew, and the last step as its residual |
| reference | a chain of six inv_2, each loaded by the next and the last by one more copy, from a straight edge at s_ref | the driver waveform at the fourth stage |
| pins | one copy at every input vector, by operating points | function, timing sense, side states |
| pins | inv_2 (and inv_4) at s_ref driving four copies of the pin, and inv_2 driving one and eight copies, secant search for the lumped capacitor with the same 50% delay, every side state | rise and fall pin capacitance, Cin_cell, the capacitance at one and eight copies |
| capacitor | every side state of every pin driving lumped loads h x Cin_cell at every grid slew, and the midpoints between. The bench holds one copy per grid load and alters the loads to the midpoints for the unseen points | delay and output slew, full-swing charge at s_ref |
| fanout, one job per pin | m drivers in parallel into k copies of the cell through the same pin, h = k/m at 1/4, 1/2, 1, 2, 4, 6, 8, 12 and 16 (fit) and 3/8, 3/4, 3/2, 3, 5, 7, 10 and 14 (validation), and 9 for inv_2 and nand3_1, in one transient, at s_ref x {1/8, 1/4, 1/2, 1, 2, 4}. A unate pin runs its slowest side state of each output edge, a non_unate pin its slowest of each sense | delay and output slew at every effort; the ring slew of inv_2 and nand3_1 |
| fanout_study, one job per pin (`opcorner study` only) | the same benches at h = 1/3, 2/3, 4/3, 8/3, 16/3 and 32/3 | the runs that choose the bend |

### Input edges

Every input edge of every job has the shape of a gate's output, because a cell inside a chain or ring never sees a straight ramp. At tt_025C_1v80 a nand3_1 stage inside a nand3_1 chain took 49.7 ps on its rising output and 40.1 ps on its falling output, while straight ramps of the same 20-80% time gave 44.1 and 38.3 ps. The shape is one normalized driver waveform, given in `[driver]` of `config/opcorner.toml` as the time at each share of the swing (0.02, 0.05, 0.1, 0.2 to 0.8 in steps of 0.1, 0.9, 0.95 and 0.98), in units of the edge's own 20-80% time and counted from its 50% point. Straight end segments with the slopes of the first and last intervals close it at 0 and 1, and a falling edge is its mirror. Each job scales the closed edge so that its time between the slew thresholds equals the input transition, and drives it as a PWL source.

The points are measured by the reference job. It drives a chain of six inv_2 from a straight edge at s_ref and takes the mean of the fourth stage's rising edge and its mirrored falling edge, whose shape no longer depends on the chain's input. At tt_025C_1v80, the corner named in `[driver]`, the job fails when the measured edge's share at any configured time moves by more than 0.5% of the swing, so that a changed kit, simulator or bench cannot leave a stale shape in use. At the other corners each point's move is printed and not held, because the shape changes with supply and temperature and one waveform serves every library. `opcorner steps` also holds the shape measured at half the step to 0.5% of the swing. After a change, run the reference job and print the new points:

    opcorner worker --job reference --corner tt_025C_1v80 --cell sky130_fd_sc_hd__inv_2
    opcorner shape --corner tt_025C_1v80

`opcorner shape` prints the `shares` and `times` lines for `[driver]`, the moves against the configured points, and the closed points as the `[models] waveform` line of `signoff/opcorner.toml`. A unit test holds that line to the configuration. Each library carries the same closed edge as its `normalized_driver_waveform`, at every grid transition.

### Copies and grids

The four copies in the pin bench each drive four times the cell's own input capacitance, found by a first search with open outputs. A copy with an open output switches so early that its Miller charge made the inv_2 rise value depend on the driver. As in the fanout bench, the copies are one instance whose devices carry m = 4, loaded with four times the copy load. Against four separate copies, each with its own load, this moved the inv_2 A capacitance by at most 3.7e-5 of its value at tt_025C_1v80, and the nand3_1 A capacitance by at most 1.1e-5 with inv_2 as driver and 1.5e-4 with inv_4. The same transient holds inv_2 driving one copy and eight copies (`spread_copies` in `config/opcorner.toml`, an instance with m = 8), each copy with the same copy load. The copy load is the mean of the inv_2 and inv_4 searches alone, so these benches do not change it. Their results are written with the sets `copies_1` and `copies_8`. The full-swing charge of every pin, from the sweep at s_ref, is printed beside the written value as the margin to signoff's factor of 1.35. The pin benches settle within 1 ns: with 2.5 ns no pin capacitance at any corner moved by more than 0.07%, and the pins job took half the time.

In the fanout bench the copies' other inputs sit at the same side state, so they switch, and each copy's output carries four times Cin_cell. The k copies of one bench share their input and see equal loads, so they are simulated as one instance of the cell whose devices carry m = k, loaded with k times the copy load. The m drivers of a bench are one instance whose devices carry m, so h = k/m holds exactly and no measured capacitance enters it. The efforts are written as k/m in `[fanout]` of `config/opcorner.toml`, and a unit test finds two drivers into eight copies and four drivers into eight copies equal to one driver into four and two copies within 1 ppm. A unit test compares that instance with six separate copies for inv_2 and nand3_1 and finds the delays equal to 1 ppm, and a whole fanout run with separate copies moved no delay or slew by more than 0.11 ps (88% of the step check's bound). The ring slew is found inside the fanout job, because the model that would predict it is fitted from the same job: the cell at k = 1 is driven at its own mean output slew for six iterations from s_ref, and the last step must be within the s_ref search's limits. The fanout transients settle for 30 s_ref like the sweeps, or longer for a slow pin. At h = 16 the mux2i_1 S fall delay reaches 2.3 ns at tt_025C_1v40, and at 30 s_ref the output still sat at 1.26 V of 1.40 V when the next edge came. A pin's settle time is therefore at least 1.6 times its slowest delay plus slew in the capacitor sweep at the largest load and 4 s_ref, scaled by its largest capacitance over Cin_cell (`settle_tail`). Against 80 s_ref, the mux2i_1 S figures moved by up to 5.3, 0.89 and 0.20 of the step check's bound at 40, 50 and 60 s_ref, and the rule gives 60 s_ref there. It gives 38 to 61 s_ref for mux2i_1 S and xnor2_1 A and B at every corner and 31 to 33 s_ref for a22oi_1, nor2_2 and mux2i_1 A0 and A1 at tt_025C_1v40, and leaves every other pin, inv_2 and nand3_1 among them, at 30 s_ref.

The slew grid is s_ref x {1/8, 1/4, 1/2, 1, sqrt 2, 2, 4, 4 sqrt 2, 8}. The point 4 sqrt 2 splits the top interval because bilinear interpolation of the measured inv_2 rise delay between 4 and 8 s_ref reached 95% of the bound. The point sqrt 2 splits the interval above s_ref, where the output slew turns from following the load to following the input slew. Without it the written rise_transition tables at tt_025C_1v40 missed by up to 5.9% (nand3_1 B at 1.41 s_ref and the smallest unseen load), and at tt_025C_1v80 they came within 0.95 of the bound. The load grid is h x Cin_cell with h in {1/4, 1/2, 1, 2, 4, 8, 16}, where Cin_cell is the mean delay-equivalent capacitance over the cell's pins and side states. The unseen points are the geometric midpoints between adjacent grid slews and loads, which the fit never uses.

## Model

Delay and output slew are fitted per pin, side state and input edge by weighted least squares in Eigen, with weights 1 / max(|d|, 40 ps) so that the error is relative down to the 2 ps floor:

    d(h, x) = sum_j c_j B_j(h) + sum_ij c_ij (A_i(x) - A_i(1)) B_j(h),   x = s / s_ref,  h = C / Cin

The slew part vanishes at s_ref and is additive, so a zero or negative delay is represented. The basis is set in `config/opcorner.toml` and `opcorner study` fits every candidate and reports its worst error. The full tensor basis `full4x4` is used: B = {1, h, sqrt h, ln h} and A = {x, sqrt x, ln x}. The logical-effort model of each pin, side state and output edge is fitted on the fanout runs at h = 1/4, 1/2, 1, 2, 4, 8 and 16:

    d(h, x) = tau (a + b h + c u(h) + Q(h, x)),   h = k / m

a, b and c are fitted at s_ref by weighted least squares with the weights above. Q is fitted to what they leave at the other fanout slews with the same slew and load terms as the table model and no core, so it vanishes at s_ref. The bend u(h) of the delay model is sqrt h, set by `bend_delay` and chosen by the bend study below. g and p are the model's straight line, the weighted least-squares line through the delay model at s_ref over the seventeen fit and validation efforts, divided by tau. tau is the mean slope of the inv_2 rise and fall lines in ps, and p_inv is the mean of their intercepts over tau. The lecture's method in units of tau uses g and p alone, and delays in ps use the whole model.

The output-slew model has the same slew term Q, but its core at s_ref is a monotone cubic in ln h through the runs at the nine fit efforts, set by `bend_slew`. Output rise slew into switching copies is not smooth in h. The copies switch while the output rises and, through their gate-drain capacitance, leave a shelf below the 80% threshold that moves up with h, so the 20-80% time steepens where the shelf enters the window. a22oi_1 A1 rise with A2 high and B1, B2 low measured 273, 346 and 458 ps at h = 8, 10 and 12 at tt_025C_1v80 and s_ref, while its delay grew evenly. No fixed bend follows that, and the shelf is what the next stage sees, so the model passes through the runs instead of smoothing them. The tangents are Fritsch and Butland's weighted harmonic means of the adjacent secants in ln h, zero where the secants differ in sign, with the three-point formula at each end, and each interval is then held to Fritsch and Carlson's alpha^2 + beta^2 <= 9, so the cubic never overshoots its knots. With the end secants as end tangents, as in Fritsch and Carlson's own form, the last interval overshot at h = 12, where slew grows about like h, and 17 of the 174 slew models of the 12 ps run below missed the bound, against 6 with the three-point ends. The model file carries the knots (effort and value in units of tau), and reading it fails on fewer than three knots, knots out of order or repeated, a non-finite value and a knot at an effort that the fanout sweep does not fit. An effort outside the knots is refused rather than extrapolated.

The fanout jobs run every side state of every input, so a path whose side inputs sit in any state has a model for both of its edges. A pin of one side state has two models, named `rise` and `fall` by the output edge. A pin of several states has two per state, named by the output edge and the state's `when` condition (`rise/!A1&!A2&B2`). The states of a non_unate input each hold one sense, because the two senses of xnor2_1 A or mux2i_1 S are different circuits, one stage against two through the internal inverter. In the fanout benches at s_ref and h = 4 at tt_025C_1v80, the a22oi_1 B1 rise models give 158.4 ps with A1 and A2 low and 212.8 ps with A1 high, so no state can stand for another.

g and p printed beside the lecture's tables are those of one state per input, and per sense on a non_unate input. It is the state of largest rise plus fall delay in the capacitor sweep at s_ref and h = 4. Where two states give the same sum, the first in the pin's order of states is taken and `opcorner fit` says so. The model file records the state under the pin's `reported`, and `scripts/le_table.py` prints it. Every state's model is validated alike and stays in the model file.

The model file `build/model/C.json` holds the logical-effort models under `le`, with every pin's rise and fall capacitance as the Liberty file writes it. A cell left out of the corner's Liberty file is moved to `le.left_out_cells`, and a model that misses keeps its fit and is marked `left_out`. Reading the section fails on a missing or garbled coefficient or knot, an unknown bend shape, a side state without both output edges, a model whose name or condition does not match its state, an input edge of the wrong sense, a non_unate pin without both senses, or a reported state that has no models. `opcorner fit` prints, per corner, s_ref, tau and p_inv, and every g beside the value that Table 1 of "Lecture 12: Logical Effort" gives for the gate type (inverter 1, NAND 4/3, NOR 5/3, multiplexer 2, XOR and XNOR 4), with the usual value for the cell's own number of inputs beside it where that differs (5/3 for a three-input NAND), and every p beside Table 2 (n p_inv for an n-input NAND or NOR, 2n p_inv for an n-way multiplexer, 4n p_inv for XOR and XNOR), all for comparison only. The figures of each corner are in [Logical effort of the kit cells](logical_effort.md).

Each Liberty table entry is the table model of one side state at the grid point. A pin with one side state (inv_2, nand3_1, nor2_2) has one plain timing group. A pin with more (every pin of a22oi_1 and mux2i_1, xnor2_1 A and B) has one conditional timing group per side state and no plain group. Its `when` and `sdf_cond` give the other inputs' levels (`when : "!A1&!A2&B2"`, `sdf_cond : "A1 == 1'b0 && A2 == 1'b0 && B2 == 1'b1"`), and its tables are that state's own. The timing sense stays the pin's, so xnor2_1 A and B and mux2i_1 S stay non_unate, and each of their groups holds the one input edge that gives each output edge in its state.

OpenSTA leaves a group whose `when` is false under inputs tied to constants out of the arrival, but OpenSTA 3.1.0 still takes the group's transition table into the slew at the output pin, and the largest slew of all the groups into the pin goes on to the next stage. To time a netlist whose side inputs are tied in the netlist (`1'b0`, `1'b1`) with its own states' tables, source `sta/false_when.tcl` and call `disable_false_when` after `link_design`:

```tcl
read_liberty lib/opcorner_sky130_fd_sc_hd__tt_025C_1v40.lib
read_verilog design.v
link_design top
source sta/false_when.tcl
disable_false_when
```

Side inputs held with `set_case_analysis` are not covered, because OpenSTA 3.1.0 then also takes the output slews of the held pins' arcs, and a chain tied that way fails the 10% bound although the same chain tied in the netlist passes.

`disable_false_when` disables with `set_disable_timing` every conditional edge whose `when` is false for each level of the inputs that no constant sets, and returns how many it disabled. A `when` that it cannot read stops it with an error. With the side inputs free, every group stays enabled and OpenSTA takes the slowest. A unit test writes an a22oi_1 whose three B1 groups differ, ties A1 and A2 in Verilog and finds OpenSTA's arrival equal to each tied state's table value at a grid point, and to the slowest with A1 and A2 free. A plain group beside conditional ones is not written, because OpenSTA would keep it enabled on every path.

OpenSTA 3.1.0 also times a non_unate group (xnor2_1 A and B, mux2i_1 S) from both input edges, whatever the tied inputs, so the output slew of such a stage is the larger of its own group's table at the pin's rising and at its falling input slew. Its arc delay comes from the path's own edge. The pins stay non_unate, as the specification asks.

## Validation

`opcorner validate` compares the models and the written tables with runs the fit never saw. The bounds are the specification's.

| figure | compared with | bound | a miss drops |
|---|---|---|---|
| table model, delay and slew | capacitor runs at every unseen midpoint, per side state | 5% or 2 ps, worst point | the cell |
| written table of each timing group, interpolated bilinearly as OpenSTA does | the unseen runs of the group's own side state at each midpoint | 5% or 2 ps, worst point | the cell |
| pin capacitance, rise and fall | the same search with inv_4 as driver, 3% of the inv_2 value or 0.05 fF | 3% or 0.05 fF | the cell |
| logical-effort model of each side state, delay and slew | fanout runs of that state at h = 3/8, 3/4, 3/2, 3, 5, 7, 10 and 14 at every fanout slew, and at h = 1 at the ring slew of inv_2 and nand3_1 | 5% or 2 ps, worst point | the model from the model file |
| g and p | the same weighted least-squares line through the runs at s_ref over the seventeen fit and validation efforts | 0.05 | the model from the model file |

The figures of every model are in [Logical effort of the kit cells](logical_effort.md). With every side state modelled there are 58 models per corner. Every delay model meets its unseen runs, worst -1.31% (-1.08 ps, 0.26 of the bound, xnor2_1 B fall with A low at tt_025C_1v80). Two output-rise slew models miss, both of a22oi_1 at h = 10: A1 rise with A2 high and B1, B2 low at tt_025C_1v80 by +6.13% at 2 s_ref, and B1 rise with A1, A2 low and B2 high at tt_025C_1v40 by +5.71% at 4 s_ref. In both the slew steepens between h = 10 and 12, where the copies' shelf enters the 20-80% window, and the cubic through the knots at 8 and 12 lies over the run at 10 at every slew. Each stands in `signoff/pending` with its error. The worst unseen slew share of the other models is 0.92 at tt_125C_1v80, where none misses.

validate also prints tau (9 g + p) against the h = 9 run of inv_2 and of each nand3_1 pin at s_ref as the second look, which is never a miss because g and p are a straight line through a bent curve. For every pin and edge it prints the spread of the pin capacitance over its side states, the written capacitance over the full-swing charge, and the capacitance per copy at one, four and eight copies at the written side state with the copy spread (C1 - C8) / C4. The copy spread goes into `build/validate/C.json` and is never a miss. signoff compares the two within a factor of 1.35, so the ratio must lie between 0.741 and 1.35, and a pin outside that range is marked.

A cell that misses is left out of the library and is printed with its measured error. A logical-effort model that misses is marked left out in the model file and never touches the library. validate exits nonzero when a miss is not listed in `signoff/pending` under `opcorner:liberty:CELL/CORNER/present`, `model:CELL/CORNER/PIN/EDGE` or, on a pin of several side states, `model:CELL/CORNER/PIN/EDGE/STATE` with the state's condition, or when a listed row no longer misses. The tool never writes that file.

## Sign-off

`signoff run signoff/opcorner.toml` reads every written library with OpenSTA and Yosys, compares the tables with its own ngspice runs on and between grid points at every corner, compares the tables of the shipped corner with the kit's, and runs the planted faults. Only SIGNOFF PASS is signed off. The committed libraries in `lib/`, one per corner, are generated by `opcorner run`, and signoff holds each to the library just built. The locked limits file lists the six cells of the specification, so `signoff/opcorner.toml` adds buf_2 with a `[[cell]]` entry. Included files add up, and the locked file stays as it is.

signoff's own runs take the driver waveform from `[models] waveform` in `signoff/opcorner.toml`, which holds the same closed points as every library's `normalized_driver_waveform`. One arc per cell at tt_025C_1v80 shows that signoff applies the edge as the project does. The table gives the project's own run at the grid point that signoff chose (`build/run/tt_025C_1v80/CELL/capacitor/measurements.csv`), signoff's `ngspice_ps` for it in `build/signoff/opcorner/report.json`, both from the run of the Results below, and signoff's `ngspice_ps` for a straight ramp. The last column comes from an earlier trial library of inv_2 and nand3_1 at tt_025C_1v80 from which the waveform group was removed, and signoff's `--only arcs` then fell back to a ramp.

| arc, slew and load | own run (ps) | signoff, driver waveform (ps) | signoff, straight ramp (ps) |
|---|---|---|---|
| inv_2 A to Y fall delay, 335.8 ps, 28.35 fF | 153.97 | 153.74 (-0.15%) | 150.96 (-1.96%) |
| inv_2 A to Y fall slew, same point | 125.86 | 126.38 (+0.41%) | 120.32 (-4.41%) |
| nand3_1 B to Y rise delay [A=1 C=1], 474.9 ps, 6.953 fF | 281.81 | 281.81 (+0.00%) | 271.33 (-3.73%) |
| nand3_1 B to Y rise slew, same point | 179.63 | 180.02 (+0.22%) | 158.72 (-11.64%) |

With the ramp, 9 of the 32 delay and slew items of those two cells missed the written tables by up to 20%, and with the driver waveform none did.

Each planted fault is a patch that signoff applies to a copy of the project. Its build, `tests/faults/rebuild.sh`, builds only the `opcorner` target in `build/fault` through the ccache that the copy carries in `build/ccache`, and reruns only the stage that the patch touches. The copy keeps `build/cache` and the run folders, so no cell is characterised again.

| planted fault | patch | rerun | caught by |
|---|---|---|---|
| positive_unate on nand3_1 | `tests/faults/nand3_positive_unate.patch` | `opcorner liberty --corner tt_025C_1v80` | signoff liberty, nand3_1 senses |
| capacitance written in pF as fF | `tests/faults/capacitance_pf_as_ff.patch` | `opcorner liberty --corner tt_025C_1v80` | signoff arcs, inv_2 capacitance |
| the conditions of the first two a22oi_1 B1 groups swapped | `tests/faults/a22oi_when_swapped.patch` | `opcorner liberty --corner tt_025C_1v80` | signoff arcs, the a22oi_1 B1 rise delay of state !A1&!A2&B2 |
| rise and fall g of nor2_2 swapped in the fit | `tests/faults/nor2_g_swapped.patch` | `opcorner fit --corner tt_025C_1v80`, then `opcorner validate` | validate, the nor2_2 B rise model |
| the configured driver waveform's 0.9 point 0.05 late | `tests/faults/driver_shape_stale.patch` | the reference job of tt_025C_1v80 | the reference job, on the waveform's move |

## Results

These figures come from the configured part of `opcorner steps` over every cell on the tree of commit 678970f, from an empty cache with 10 ps forced across every edge and a 50 ps maximum step, from `opcorner run` on the same build, whose libraries are the committed ones, and from `signoff run signoff/opcorner.toml` on those libraries (SIGNOFF PASS with liberty 75 of 75, arcs 744 of 744 and faults 6 of 6). The CI log shows every figure afresh on each run.

| figure | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|
| s_ref (ps) | 83.95 | 126.83 | 91.41 |
| residual (ps) | 0.010 | 0.054 | 0.042 |
| slew grid (ps) | 10.5 to 671.6 | 15.9 to 1014.7 | 11.4 to 731.3 |
| load grid a22oi_1 (fF) | 0.433 to 27.7 | 0.404 to 25.8 | 0.449 to 28.7 |
| load grid buf_2 (fF) | 0.283 to 18.1 | 0.263 to 16.8 | 0.293 to 18.8 |
| load grid inv_2 (fF) | 0.886 to 56.7 | 0.817 to 52.3 | 0.920 to 58.9 |
| load grid mux2i_1 (fF) | 0.578 to 37.0 | 0.536 to 34.3 | 0.600 to 38.4 |
| load grid nand3_1 (fF) | 0.435 to 27.8 | 0.403 to 25.8 | 0.451 to 28.9 |
| load grid nor2_2 (fF) | 0.876 to 56.0 | 0.814 to 52.1 | 0.907 to 58.0 |
| load grid xnor2_1 (fF) | 0.834 to 53.4 | 0.772 to 49.4 | 0.870 to 55.7 |

The residual is the last step of the fixed-point search for s_ref, which must lie within 1% of s_ref or 0.2 ps. s_ref is 17% larger than with straight ramps (71.91 ps at tt_025C_1v80), because an input edge with a gate's slow tail slows the fanout-of-four output as well. tau and p_inv from the fanout sweep are in [Logical effort of the kit cells](logical_effort.md).

Against runs at a plain 3 ps step, the forced points moved no delay, slew or pin capacitance of any cell by more than 0.68 of its bound at tt_025C_1v80, 0.70 at tt_025C_1v40 and 0.56 at tt_125C_1v80, and the driver waveform by at most 0.023% of the swing (see "Simulation"). signoff's kit median error at tt_025C_1v80 is 11.64% over 6,732 entries of the seven cells (bound 25%): cell_rise 11.40%, cell_fall 13.17%, rise_transition 12.18% and fall_transition 10.02%, against 11.64% with the 12 ps libraries. Every cell is in every library with all its arcs, and signoff's own runs, which take the same driver waveform, meet every delay and slew item (744 of 744). Before the conditional timing groups (see "Side states") the median was 7.88% over 3,528 entries of six cells, and with straight ramps 9.13% over 2,464 entries of five cells.

The measured driver waveform moves against the configured one of tt_025C_1v80 by at most 1.16% of the swing at tt_025C_1v40 (share 0.05) and 0.86% at tt_125C_1v80 (share 0.98), and by 0.015% at tt_025C_1v80 itself. These moves are printed by the reference job and not held.

### Written tables

Each entry below is the worst error of a cell's written table over its pins and timing groups, interpolated bilinearly as OpenSTA does, against the unseen run of the group's own side state at every midpoint, with the pin and the share of the bound of 5% or 2 ps. It was printed by `scripts/result_tables.py` from the run of the Results above.

| cell | table | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|---|
| a22oi_1 | cell_rise | B1 -1.86% (-4.07 ps), 0.37 | B1 -1.84% (-7.18 ps), 0.37 | B1 -1.81% (-4.23 ps), 0.36 |
| a22oi_1 | cell_fall | B1 -3.01% (-2.21 ps), 0.60 | B1 -2.18% (-3.58 ps), 0.44 | B2 -2.72% (-2.14 ps), 0.54 |
| a22oi_1 | rise_transition | B1 1.44% (2.57 ps), 0.29 | B1 -2.03% (-3.51 ps), 0.41 | B1 -1.49% (-2.04 ps), 0.30 |
| a22oi_1 | fall_transition | B1 -1.84% (-1.16 ps), 0.37 | A1 -1.40% (-0.95 ps), 0.28 | B1 -1.65% (-1.18 ps), 0.33 |
| buf_2 | cell_rise | A -1.62% (-1.96 ps), 0.32 | A -0.83% (-1.28 ps), 0.17 | A -1.67% (-2.16 ps), 0.33 |
| buf_2 | cell_fall | A -1.23% (-2.66 ps), 0.25 | A -1.15% (-4.96 ps), 0.23 | A -1.07% (-2.29 ps), 0.21 |
| buf_2 | rise_transition | A 0.91% (0.73 ps), 0.18 | A 0.83% (0.65 ps), 0.17 | A -1.69% (-0.73 ps), 0.34 |
| buf_2 | fall_transition | A -2.56% (-0.75 ps), 0.38 | A 2.42% (0.59 ps), 0.30 | A -1.07% (-0.44 ps), 0.21 |
| inv_2 | cell_rise | A -2.14% (-2.57 ps), 0.43 | A -2.08% (-6.79 ps), 0.42 | A -2.26% (-3.01 ps), 0.45 |
| inv_2 | cell_fall | A -3.86% (-1.98 ps), 0.77 | A -2.74% (-3.60 ps), 0.55 | A -3.32% (-2.68 ps), 0.66 |
| inv_2 | rise_transition | A -2.05% (-0.96 ps), 0.41 | A -2.49% (-4.42 ps), 0.50 | A -2.40% (-1.82 ps), 0.48 |
| inv_2 | fall_transition | A -2.43% (-1.20 ps), 0.49 | A -2.11% (-1.02 ps), 0.42 | A -2.18% (-1.21 ps), 0.44 |
| mux2i_1 | cell_rise | A1 -1.83% (-4.60 ps), 0.37 | A1 -1.68% (-6.41 ps), 0.34 | A0 -1.80% (-4.02 ps), 0.36 |
| mux2i_1 | cell_fall | A0 -2.98% (-2.54 ps), 0.60 | A1 -2.13% (-3.85 ps), 0.43 | A0 -2.52% (-2.37 ps), 0.50 |
| mux2i_1 | rise_transition | A0 -1.32% (-3.22 ps), 0.26 | A0 -1.91% (-5.70 ps), 0.38 | A1 -1.35% (-3.24 ps), 0.27 |
| mux2i_1 | fall_transition | A0 -1.55% (-0.96 ps), 0.31 | A0 -1.46% (-1.09 ps), 0.29 | S -1.23% (-1.20 ps), 0.25 |
| nand3_1 | cell_rise | A -1.88% (-4.10 ps), 0.38 | A -1.90% (-6.40 ps), 0.38 | A -2.12% (-2.92 ps), 0.42 |
| nand3_1 | cell_fall | A -2.72% (-2.37 ps), 0.54 | A -1.92% (-3.55 ps), 0.38 | B -2.27% (-2.27 ps), 0.45 |
| nand3_1 | rise_transition | A -1.79% (-1.00 ps), 0.36 | A -2.28% (-4.25 ps), 0.46 | A -1.82% (-1.49 ps), 0.36 |
| nand3_1 | fall_transition | A -1.71% (-0.85 ps), 0.34 | A 1.18% (2.06 ps), 0.24 | A -1.40% (-1.21 ps), 0.28 |
| nor2_2 | cell_rise | B -1.93% (-4.15 ps), 0.39 | B -1.82% (-7.89 ps), 0.36 | B -1.63% (-3.03 ps), 0.33 |
| nor2_2 | cell_fall | B -3.54% (-2.77 ps), 0.71 | B -2.56% (-4.35 ps), 0.51 | B -3.32% (-2.75 ps), 0.66 |
| nor2_2 | rise_transition | B -1.29% (-1.46 ps), 0.26 | B -1.96% (-6.66 ps), 0.39 | A -1.53% (-1.04 ps), 0.31 |
| nor2_2 | fall_transition | B -2.20% (-1.10 ps), 0.44 | B -1.99% (-0.98 ps), 0.40 | B -2.05% (-1.16 ps), 0.41 |
| xnor2_1 | cell_rise | B -1.64% (-3.91 ps), 0.33 | B -1.46% (-6.90 ps), 0.29 | B -1.63% (-4.69 ps), 0.33 |
| xnor2_1 | cell_fall | B -3.00% (-2.95 ps), 0.60 | B -1.96% (-2.99 ps), 0.39 | B -2.76% (-2.88 ps), 0.55 |
| xnor2_1 | rise_transition | B -1.42% (-2.89 ps), 0.28 | B -1.96% (-6.82 ps), 0.39 | B -1.27% (-3.75 ps), 0.25 |
| xnor2_1 | fall_transition | B -1.75% (-1.53 ps), 0.35 | A -1.16% (-1.74 ps), 0.23 | B -1.42% (-1.45 ps), 0.28 |

The worst share per table kind over every cell and corner is 0.45 for cell_rise, 0.77 for cell_fall (inv_2 at tt_025C_1v80), 0.50 for rise_transition and 0.49 for fall_transition, against 0.45, 0.77, 0.50 and 0.53 in the 12 ps run of commit 3250db3, whose table held the slowest side state of each pin and no buf_2. `scripts/compare_runs.py` prints such a comparison per corner from two build folders.

### Side states

Each pin with more than one side state has one timing group per state (see "Model" above). The table gives, at s_ref and h = 4 in the capacitor sweep, the fastest and the slowest state of each such pin at tt_025C_1v80 and the spread between them, (slowest - fastest) / fastest, at every corner. It was printed by `scripts/side_spread.py` from the runs of the clean-clone CI run of commit e44576e. The fastest and slowest states are the same at every corner, except that those of mux2i_1 S rise change places at tt_125C_1v80, where the two states differ by 3.1%.

| cell | pin | output edge | fastest state at tt_025C_1v80 | slowest state at tt_025C_1v80 | spread: 025C_1v80 / 025C_1v40 / 125C_1v80 |
|---|---|---|---|---|---|
| a22oi_1 | A1 | fall | A2=1 B1=0 B2=1 | A2=1 B1=0 B2=0 | 7.9% / 5.8% / 8.7% |
| a22oi_1 | A1 | rise | A2=1 B1=0 B2=0 | A2=1 B1=1 B2=0 | 24.1% / 23.3% / 24.1% |
| a22oi_1 | A2 | fall | A1=1 B1=0 B2=1 | A1=1 B1=0 B2=0 | 7.9% / 5.8% / 8.8% |
| a22oi_1 | A2 | rise | A1=1 B1=0 B2=0 | A1=1 B1=1 B2=0 | 24.2% / 23.5% / 24.1% |
| a22oi_1 | B1 | fall | A1=0 A2=0 B2=1 | A1=1 A2=0 B2=1 | 1.1% / 0.5% / 1.6% |
| a22oi_1 | B1 | rise | A1=0 A2=0 B2=1 | A1=1 A2=0 B2=1 | 33.8% / 34.8% / 33.4% |
| a22oi_1 | B2 | fall | A1=0 A2=0 B1=1 | A1=1 A2=0 B1=1 | 1.0% / 0.5% / 1.5% |
| a22oi_1 | B2 | rise | A1=0 A2=0 B1=1 | A1=1 A2=0 B1=1 | 33.6% / 35.2% / 32.9% |
| mux2i_1 | A0 | fall | A1=1 S=0 | A1=0 S=0 | 8.8% / 6.8% / 9.5% |
| mux2i_1 | A0 | rise | A1=0 S=0 | A1=1 S=0 | 8.4% / 8.3% / 7.2% |
| mux2i_1 | A1 | fall | A0=1 S=1 | A0=0 S=1 | 8.7% / 6.7% / 9.5% |
| mux2i_1 | A1 | rise | A0=0 S=1 | A0=1 S=1 | 8.4% / 8.4% / 7.3% |
| mux2i_1 | S | fall | A0=0 A1=1 | A0=1 A1=0 | 46.0% / 54.3% / 32.1% |
| mux2i_1 | S | rise | A0=1 A1=0 | A0=0 A1=1 | 0.6% / 1.6% / 3.1% |
| xnor2_1 | A | fall | B=0 | B=1 | 40.6% / 48.8% / 26.1% |
| xnor2_1 | A | rise | B=1 | B=0 | 74.3% / 86.0% / 60.5% |
| xnor2_1 | B | fall | A=0 | A=1 | 37.5% / 44.9% / 25.1% |
| xnor2_1 | B | rise | A=1 | A=0 | 72.6% / 82.1% / 58.7% |

Timed with one plain group of the slowest state, a stage in the fast state of xnor2_1 A rise would be 61 to 86% slow, and one of a22oi_1 B1 rise 33 to 35% slow. With the conditional groups each state is timed with its own tables. signoff compares every group of a pin with the kit's one table for that pin, so the groups of the faster states count as errors against the kit, and the kit median at tt_025C_1v80 rose from 7.88% to 11.85% for the six cells, and is 11.64% with buf_2 (bound 25%).

### Pin capacitance

Each entry gives the written value in fF (inv_2 as the driver, side state of the pin's slowest arc), its difference with inv_4 as the driver (bound 3% or 0.05 fF), its ratio to the full-swing charge (signoff's factor 1.35 allows 0.741 to 1.35), and the spread of the inv_2-driven value over the pin's side states.

| pin | edge | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|---|
| a22oi_1 A1 | rise | 1.870, -0.6%, 0.92, 0.4% | 1.739, -0.3%, 0.93, 0.3% | 1.898, -0.7%, 0.90, 0.3% |
| a22oi_1 A1 | fall | 1.602, -0.4%, 0.79, 0.1% | 1.514, -0.2%, 0.81, 0.1% | 1.696, -0.4%, 0.80, 0.1% |
| a22oi_1 A2 | rise | 1.888, -1.3%, 0.95, 0.3% | 1.705, -0.3%, 0.93, 0.3% | 1.942, -1.8%, 0.93, 0.2% |
| a22oi_1 A2 | fall | 1.619, -0.2%, 0.82, 0.0% | 1.524, -0.1%, 0.84, 0.1% | 1.715, -0.3%, 0.83, 0.0% |
| a22oi_1 B1 | rise | 1.831, -1.0%, 0.89, 1.1% | 1.715, -0.5%, 0.90, 0.5% | 1.852, -1.1%, 0.86, 1.2% |
| a22oi_1 B1 | fall | 1.579, -0.6%, 0.77, 0.6% | 1.504, -0.3%, 0.78, 0.3% | 1.653, -0.6%, 0.77, 1.1% |
| a22oi_1 B2 | rise | 1.856, -1.6%, 0.92, 0.9% | 1.689, -0.5%, 0.90, 0.5% | 1.902, -2.0%, 0.90, 1.0% |
| a22oi_1 B2 | fall | 1.601, -0.4%, 0.80, 0.6% | 1.517, -0.2%, 0.82, 0.3% | 1.676, -0.5%, 0.80, 1.0% |
| inv_2 A | rise | 3.827, -0.9%, 0.93, 0.0% | 3.482, -0.3%, 0.91, 0.0% | 3.906, -0.9%, 0.91, 0.0% |
| inv_2 A | fall | 3.260, -0.3%, 0.79, 0.0% | 3.056, -0.1%, 0.80, 0.0% | 3.457, -0.4%, 0.81, 0.0% |
| mux2i_1 A0 | rise | 1.841, -0.9%, 0.90, 0.3% | 1.725, -0.5%, 0.90, 0.3% | 1.862, -1.0%, 0.87, 0.3% |
| mux2i_1 A0 | fall | 1.580, -0.6%, 0.77, 0.2% | 1.506, -0.3%, 0.79, 0.1% | 1.652, -0.7%, 0.77, 0.1% |
| mux2i_1 A1 | rise | 1.842, -0.9%, 0.90, 0.3% | 1.725, -0.5%, 0.90, 0.3% | 1.862, -1.0%, 0.87, 0.3% |
| mux2i_1 A1 | fall | 1.580, -0.6%, 0.77, 0.2% | 1.506, -0.3%, 0.79, 0.1% | 1.652, -0.7%, 0.77, 0.1% |
| mux2i_1 S | rise | 3.862, -2.3%, 0.95, 2.9% | 3.411, -0.7%, 0.91, 2.1% | 3.872, -2.1%, 0.96, 2.8% |
| mux2i_1 S | fall | 3.234, -0.4%, 0.80, 0.3% | 3.031, -0.2%, 0.81, 0.7% | 3.428, -0.7%, 0.86, 0.5% |
| nand3_1 A | rise | 1.863, -0.5%, 0.91, 0.0% | 1.729, -0.3%, 0.90, 0.0% | 1.889, -0.5%, 0.88, 0.0% |
| nand3_1 A | fall | 1.587, -0.5%, 0.77, 0.0% | 1.499, -0.4%, 0.78, 0.0% | 1.681, -0.5%, 0.78, 0.0% |
| nand3_1 B | rise | 1.859, -1.0%, 0.92, 0.0% | 1.700, -0.2%, 0.91, 0.0% | 1.898, -1.3%, 0.90, 0.0% |
| nand3_1 B | fall | 1.605, -0.5%, 0.80, 0.0% | 1.514, -0.3%, 0.82, 0.0% | 1.699, -0.5%, 0.81, 0.0% |
| nand3_1 C | rise | 1.889, -1.1%, 0.94, 0.0% | 1.705, -0.1%, 0.91, 0.0% | 1.940, -1.4%, 0.92, 0.0% |
| nand3_1 C | fall | 1.627, -0.3%, 0.82, 0.0% | 1.528, -0.1%, 0.83, 0.0% | 1.721, -0.2%, 0.82, 0.0% |
| nor2_2 A | rise | 3.811, -0.8%, 0.94, 0.0% | 3.494, -0.3%, 0.93, 0.0% | 3.886, -0.8%, 0.92, 0.0% |
| nor2_2 A | fall | 3.226, -0.2%, 0.80, 0.0% | 3.035, -0.1%, 0.81, 0.0% | 3.431, -0.6%, 0.81, 0.0% |
| nor2_2 B | rise | 3.765, -1.4%, 0.92, 0.0% | 3.457, -0.5%, 0.90, 0.0% | 3.833, -1.5%, 0.89, 0.0% |
| nor2_2 B | fall | 3.209, -0.6%, 0.78, 0.0% | 3.036, -0.3%, 0.79, 0.0% | 3.360, -0.7%, 0.78, 0.0% |
| xnor2_1 A | rise | 3.804, -1.1%, 1.00, 0.1% | 3.450, -0.1%, 0.98, 1.6% | 3.902, -1.3%, 0.97, 0.4% |
| xnor2_1 A | fall | 3.258, -0.5%, 0.87, 0.5% | 3.040, -0.3%, 0.88, 0.2% | 3.491, -0.7%, 0.88, 1.5% |
| xnor2_1 B | rise | 3.654, -1.2%, 1.06, 21.5% | 3.365, -0.4%, 1.05, 20.4% | 3.707, -1.3%, 1.03, 20.7% |
| xnor2_1 B | fall | 2.720, -0.6%, 0.79, 17.9% | 2.580, -0.3%, 0.80, 17.1% | 2.926, -0.7%, 0.81, 16.2% |

With the driver waveform every written capacitance rose by 0.1% to 1.6% against the run with straight ramps, except mux2i_1 S rise, which rose by 3.7% at tt_025C_1v80 (3.725 to 3.862 fF) and 2.6% at tt_025C_1v40. The S cross-check now holds at every corner: -2.3% at tt_025C_1v80 against -3.04% with ramps, so mux2i_1 is back in the tt_025C_1v80 library. The driver study below shows why. xnor2_1 B is the only pin whose capacitance changes much with its side state (16 to 22%), and the value at its slowest arc is the one written.

### Copy spread

A lumped pin capacitance holds only for the load it was found with. The pins job therefore also searches with inv_2 into one copy and into eight copies of the pin, each copy with the same copy load, and validate reports the copy spread (C1 - C8) / C4 at the side state that is written. It is a reported figure, never a miss. The figures below come from the run of the Results above. Each entry gives the capacitance per copy in fF at one, four and eight copies, and the copy spread.

| pin | edge | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|---|
| a22oi_1 A1 | rise | 1.847, 1.870, 1.883, -1.9% | 1.731, 1.739, 1.744, -0.8% | 1.877, 1.898, 1.911, -1.8% |
| a22oi_1 A1 | fall | 1.592, 1.602, 1.609, -1.0% | 1.509, 1.514, 1.517, -0.6% | 1.686, 1.696, 1.706, -1.2% |
| a22oi_1 A2 | rise | 1.841, 1.888, 1.927, -4.5% | 1.697, 1.705, 1.711, -0.8% | 1.890, 1.942, 1.985, -4.9% |
| a22oi_1 A2 | fall | 1.613, 1.619, 1.623, -0.6% | 1.523, 1.524, 1.526, -0.2% | 1.708, 1.715, 1.722, -0.8% |
| a22oi_1 B1 | rise | 1.796, 1.831, 1.855, -3.2% | 1.700, 1.715, 1.725, -1.5% | 1.819, 1.852, 1.878, -3.2% |
| a22oi_1 B1 | fall | 1.563, 1.579, 1.591, -1.7% | 1.496, 1.504, 1.511, -1.0% | 1.635, 1.653, 1.666, -1.9% |
| a22oi_1 B2 | rise | 1.804, 1.856, 1.900, -5.2% | 1.677, 1.689, 1.698, -1.3% | 1.844, 1.902, 1.949, -5.5% |
| a22oi_1 B2 | fall | 1.590, 1.601, 1.609, -1.2% | 1.513, 1.517, 1.521, -0.6% | 1.663, 1.676, 1.685, -1.3% |
| inv_2 A | rise | 3.773, 3.827, 3.874, -2.7% | 3.464, 3.482, 3.497, -0.9% | 3.846, 3.906, 3.969, -3.1% |
| inv_2 A | fall | 3.243, 3.260, 3.270, -0.8% | 3.052, 3.056, 3.061, -0.3% | 3.435, 3.457, 3.474, -1.1% |
| mux2i_1 A0 | rise | 1.809, 1.841, 1.861, -2.8% | 1.709, 1.725, 1.732, -1.4% | 1.831, 1.862, 1.883, -2.8% |
| mux2i_1 A0 | fall | 1.564, 1.580, 1.592, -1.8% | 1.498, 1.506, 1.512, -0.9% | 1.632, 1.652, 1.665, -2.0% |
| mux2i_1 A1 | rise | 1.809, 1.842, 1.861, -2.8% | 1.709, 1.725, 1.732, -1.4% | 1.831, 1.862, 1.883, -2.8% |
| mux2i_1 A1 | fall | 1.563, 1.580, 1.592, -1.8% | 1.498, 1.506, 1.512, -1.0% | 1.631, 1.652, 1.665, -2.0% |
| mux2i_1 S | rise | 3.707, 3.862, 3.969, -6.8% | 3.365, 3.411, 3.440, -2.2% | 3.719, 3.872, 3.974, -6.6% |
| mux2i_1 S | fall | 3.209, 3.234, 3.248, -1.2% | 3.019, 3.031, 3.039, -0.6% | 3.384, 3.428, 3.456, -2.1% |
| nand3_1 A | rise | 1.845, 1.863, 1.875, -1.6% | 1.722, 1.729, 1.736, -0.8% | 1.873, 1.889, 1.902, -1.6% |
| nand3_1 A | fall | 1.573, 1.587, 1.597, -1.5% | 1.490, 1.499, 1.507, -1.1% | 1.668, 1.681, 1.694, -1.5% |
| nand3_1 B | rise | 1.828, 1.859, 1.891, -3.3% | 1.696, 1.700, 1.705, -0.5% | 1.861, 1.898, 1.934, -3.8% |
| nand3_1 B | fall | 1.592, 1.605, 1.614, -1.4% | 1.507, 1.514, 1.519, -0.8% | 1.684, 1.699, 1.710, -1.5% |
| nand3_1 C | rise | 1.855, 1.889, 1.922, -3.6% | 1.703, 1.705, 1.709, -0.4% | 1.901, 1.940, 1.978, -4.0% |
| nand3_1 C | fall | 1.620, 1.627, 1.631, -0.7% | 1.525, 1.528, 1.530, -0.3% | 1.715, 1.721, 1.728, -0.7% |
| nor2_2 A | rise | 3.758, 3.811, 3.852, -2.5% | 3.475, 3.494, 3.505, -0.9% | 3.828, 3.886, 3.933, -2.7% |
| nor2_2 A | fall | 3.212, 3.226, 3.235, -0.7% | 3.034, 3.035, 3.038, -0.1% | 3.401, 3.431, 3.460, -1.7% |
| nor2_2 B | rise | 3.674, 3.765, 3.838, -4.3% | 3.423, 3.457, 3.477, -1.6% | 3.729, 3.833, 3.924, -5.1% |
| nor2_2 B | fall | 3.176, 3.209, 3.229, -1.7% | 3.024, 3.036, 3.046, -0.7% | 3.320, 3.360, 3.383, -1.9% |
| xnor2_1 A | rise | 3.731, 3.804, 3.860, -3.4% | 3.441, 3.450, 3.453, -0.4% | 3.808, 3.902, 3.963, -4.0% |
| xnor2_1 A | fall | 3.229, 3.258, 3.273, -1.4% | 3.022, 3.040, 3.050, -0.9% | 3.448, 3.491, 3.520, -2.1% |
| xnor2_1 B | rise | 3.574, 3.654, 3.707, -3.6% | 3.339, 3.365, 3.373, -1.0% | 3.613, 3.707, 3.766, -4.1% |
| xnor2_1 B | fall | 2.691, 2.720, 2.738, -1.7% | 2.566, 2.580, 2.589, -0.9% | 2.889, 2.926, 2.950, -2.1% |

Every copy spread is negative: the capacitance per copy grows with the number of copies, because more copies slow the pin's edge, and it grows in the same way with a weaker driver (see the driver study below). The rise spreads are the larger, up to 6.8% for mux2i_1 S at tt_025C_1v80, and every spread is smallest at tt_025C_1v40. The written value at four copies lies between the other two for every pin, edge and corner.

The inv_2 A figures at tt_025C_1v80 were checked with `tests/cases/copy_spread/run.sh` against the run of commit d57a5c2, at 6 ps, whose search values below differ from those of the run above by at most 0.0002 fF. The script runs its own ngspice deck with the `ngspice` command. The deck drives one, four and eight separate copies (not an instance with m = k) from inv_2 with the configured driver waveform at the s_ref and copy load of that run, and next to each drives two lumped capacitors per edge that bracket the searched value by 0.05 fF per copy. It runs one transient with a 0.5 ps maximum step, takes the 50% delays with `.meas`, and interpolates the capacitance linearly between the two brackets.

| copies | rise, search (fF) | rise, by hand (fF) | fall, search (fF) | fall, by hand (fF) |
|---|---|---|---|---|
| 1 | 3.7728 | 3.7717 | 3.2433 | 3.2429 |
| 4 | 3.8265 | 3.8263 | 3.2597 | 3.2594 |
| 8 | 3.8745 | 3.8746 | 3.2700 | 3.2699 |
| copy spread | -2.66% | -2.69% | -0.82% | -0.83% |

The largest difference, 0.0011 fF at one copy on the rising edge, is 0.007 ps of the driver's delay (6.2 ps per fF into one copy), well within the 0.05 ps that a search must reach.

### Driver study

`opcorner drivers --corner C --cell CELL --pin P [--pin Q] [-j N]` repeats the pins job's search for the named pins with every driver in `study_drivers` (inv_1, inv_2, inv_4 and inv_8), each into four copies, at every side state and for both edges. The copies carry the copy load that the pins job found for the side state, and the searches start from the pins job's inv_2 values, so the command first runs the corner's reference job and the cell's pins job, from the cache where it can. The 20-80% slew of the pin node itself is measured in the same transient. Each pin is one job, which writes `build/run/C/CELL/drivers/PIN/measurements.csv` (a capacitance and a slew record per driver, side state and edge), and the command prints the table. The study is not part of `opcorner run` or CI.

The tables below were printed by `opcorner drivers --corner C -j 2`, for mux2i_1 S and for xnor2_1 A and B, at each corner after the run of the Results above, with the driver waveform. Each entry gives the pin's own 20-80% time, the capacitance and its difference against inv_2. The inv_2 values equal the pins job's to 2.6e-4 of their value.

#### tt_025C_1v80

| pin | side state | edge | inv_1 | inv_2 | inv_4 | inv_8 |
|---|---|---|---|---|---|---|
| mux2i_1 S | A0=1 A1=0 | rise | 182.9 ps, 3.849 fF, +2.5% | 104.6 ps, 3.753 fF | 62.7 ps, 3.672 fF, -2.1% | 41.6 ps, 3.607 fF, -3.9% |
| mux2i_1 S | A0=1 A1=0 | fall | 79.5 ps, 3.241 fF, +0.5% | 48.7 ps, 3.224 fF | 32.3 ps, 3.206 fF, -0.6% | 23.6 ps, 3.190 fF, -1.0% |
| mux2i_1 S | A0=0 A1=1 | rise | 189.8 ps, 3.969 fF, +2.8% | 107.9 ps, 3.862 fF | 64.7 ps, 3.772 fF, -2.3% | 42.7 ps, 3.708 fF, -4.0% |
| mux2i_1 S | A0=0 A1=1 | fall | 79.5 ps, 3.248 fF, +0.4% | 49.0 ps, 3.234 fF | 32.6 ps, 3.220 fF, -0.4% | 23.8 ps, 3.208 fF, -0.8% |
| xnor2_1 A | B=0 | rise | 169.3 ps, 3.860 fF, +1.5% | 96.9 ps, 3.804 fF | 60.8 ps, 3.761 fF, -1.1% | 41.2 ps, 3.729 fF, -2.0% |
| xnor2_1 A | B=0 | fall | 79.1 ps, 3.274 fF, +0.5% | 49.2 ps, 3.258 fF | 32.8 ps, 3.242 fF, -0.5% | 23.9 ps, 3.228 fF, -0.9% |
| xnor2_1 A | B=1 | rise | 181.1 ps, 3.876 fF, +2.0% | 99.7 ps, 3.800 fF | 61.7 ps, 3.733 fF, -1.8% | 41.6 ps, 3.679 fF, -3.2% |
| xnor2_1 A | B=1 | fall | 79.3 ps, 3.252 fF, +0.3% | 48.9 ps, 3.242 fF | 32.5 ps, 3.231 fF, -0.3% | 23.7 ps, 3.222 fF, -0.6% |
| xnor2_1 B | A=0 | rise | 154.3 ps, 3.707 fF, +1.5% | 89.5 ps, 3.653 fF | 56.9 ps, 3.608 fF, -1.2% | 39.1 ps, 3.574 fF, -2.2% |
| xnor2_1 B | A=0 | fall | 70.7 ps, 2.738 fF, +0.7% | 45.0 ps, 2.719 fF | 30.6 ps, 2.703 fF, -0.6% | 22.7 ps, 2.690 fF, -1.1% |
| xnor2_1 B | A=1 | rise | 167.0 ps, 3.061 fF, +1.8% | 90.9 ps, 3.007 fF | 56.4 ps, 2.962 fF, -1.5% | 38.5 ps, 2.925 fF, -2.7% |
| xnor2_1 B | A=1 | fall | 79.8 ps, 3.227 fF, +0.7% | 49.0 ps, 3.205 fF | 32.6 ps, 3.183 fF, -0.7% | 23.8 ps, 3.164 fF, -1.3% |

#### tt_025C_1v40

| pin | side state | edge | inv_1 | inv_2 | inv_4 | inv_8 |
|---|---|---|---|---|---|---|
| mux2i_1 S | A0=1 A1=0 | rise | 297.7 ps, 3.378 fF, +1.1% | 162.6 ps, 3.340 fF | 98.3 ps, 3.306 fF, -1.0% | 66.7 ps, 3.279 fF, -1.8% |
| mux2i_1 S | A0=1 A1=0 | fall | 103.4 ps, 3.022 fF, +0.4% | 65.6 ps, 3.009 fF | 44.2 ps, 2.996 fF, -0.4% | 31.9 ps, 2.986 fF, -0.8% |
| mux2i_1 S | A0=0 A1=1 | rise | 309.9 ps, 3.440 fF, +0.9% | 169.2 ps, 3.410 fF | 101.5 ps, 3.385 fF, -0.8% | 68.5 ps, 3.365 fF, -1.3% |
| mux2i_1 S | A0=0 A1=1 | fall | 104.9 ps, 3.039 fF, +0.2% | 66.5 ps, 3.031 fF | 44.8 ps, 3.024 fF, -0.2% | 32.2 ps, 3.019 fF, -0.4% |
| xnor2_1 A | B=0 | rise | 268.9 ps, 3.453 fF, +0.1% | 151.8 ps, 3.450 fF | 96.1 ps, 3.445 fF, -0.1% | 66.5 ps, 3.440 fF, -0.3% |
| xnor2_1 A | B=0 | fall | 105.3 ps, 3.050 fF, +0.3% | 66.8 ps, 3.039 fF | 45.0 ps, 3.029 fF, -0.3% | 32.4 ps, 3.021 fF, -0.6% |
| xnor2_1 A | B=1 | rise | 283.4 ps, 3.428 fF, +1.0% | 155.5 ps, 3.395 fF | 97.6 ps, 3.365 fF, -0.9% | 67.3 ps, 3.340 fF, -1.6% |
| xnor2_1 A | B=1 | fall | 104.5 ps, 3.052 fF, +0.2% | 66.3 ps, 3.046 fF | 44.8 ps, 3.041 fF, -0.2% | 32.3 ps, 3.038 fF, -0.3% |
| xnor2_1 B | A=0 | rise | 248.3 ps, 3.373 fF, +0.2% | 142.2 ps, 3.365 fF | 91.0 ps, 3.351 fF, -0.4% | 63.8 ps, 3.337 fF, -0.8% |
| xnor2_1 B | A=0 | fall | 98.0 ps, 2.589 fF, +0.4% | 63.0 ps, 2.580 fF | 43.0 ps, 2.571 fF, -0.3% | 31.3 ps, 2.565 fF, -0.6% |
| xnor2_1 B | A=1 | rise | 272.7 ps, 2.818 fF, +0.8% | 145.2 ps, 2.794 fF | 90.9 ps, 2.773 fF, -0.7% | 63.5 ps, 2.757 fF, -1.3% |
| xnor2_1 B | A=1 | fall | 104.4 ps, 3.034 fF, +0.4% | 66.3 ps, 3.021 fF | 44.8 ps, 3.008 fF, -0.4% | 32.3 ps, 2.998 fF, -0.8% |

#### tt_125C_1v80

| pin | side state | edge | inv_1 | inv_2 | inv_4 | inv_8 |
|---|---|---|---|---|---|---|
| mux2i_1 S | A0=1 A1=0 | rise | 181.1 ps, 3.974 fF, +2.6% | 105.2 ps, 3.872 fF | 63.7 ps, 3.792 fF, -2.1% | 43.0 ps, 3.719 fF, -3.9% |
| mux2i_1 S | A0=1 A1=0 | fall | 98.4 ps, 3.457 fF, +0.8% | 59.2 ps, 3.428 fF | 38.6 ps, 3.402 fF, -0.8% | 27.7 ps, 3.383 fF, -1.3% |
| mux2i_1 S | A0=0 A1=1 | rise | 188.0 ps, 4.088 fF, +2.8% | 108.8 ps, 3.979 fF | 66.0 ps, 3.885 fF, -2.4% | 44.3 ps, 3.807 fF, -4.3% |
| mux2i_1 S | A0=0 A1=1 | fall | 97.8 ps, 3.474 fF, +0.9% | 59.0 ps, 3.444 fF | 38.8 ps, 3.419 fF, -0.7% | 27.8 ps, 3.402 fF, -1.2% |
| xnor2_1 A | B=0 | rise | 169.4 ps, 3.963 fF, +1.6% | 98.9 ps, 3.901 fF | 62.5 ps, 3.850 fF, -1.3% | 43.0 ps, 3.806 fF, -2.4% |
| xnor2_1 A | B=0 | fall | 95.7 ps, 3.521 fF, +0.8% | 58.9 ps, 3.491 fF | 38.9 ps, 3.465 fF, -0.7% | 28.0 ps, 3.447 fF, -1.3% |
| xnor2_1 A | B=1 | rise | 178.9 ps, 4.000 fF, +2.1% | 100.6 ps, 3.918 fF | 63.0 ps, 3.852 fF, -1.7% | 43.1 ps, 3.788 fF, -3.3% |
| xnor2_1 A | B=1 | fall | 97.4 ps, 3.460 fF, +0.7% | 59.1 ps, 3.438 fF | 38.8 ps, 3.420 fF, -0.5% | 27.8 ps, 3.408 fF, -0.9% |
| xnor2_1 B | A=0 | rise | 154.8 ps, 3.765 fF, +1.6% | 91.3 ps, 3.706 fF | 58.5 ps, 3.656 fF, -1.3% | 40.7 ps, 3.611 fF, -2.6% |
| xnor2_1 B | A=0 | fall | 84.5 ps, 2.950 fF, +0.8% | 53.1 ps, 2.926 fF | 35.8 ps, 2.904 fF, -0.7% | 26.2 ps, 2.888 fF, -1.3% |
| xnor2_1 B | A=1 | rise | 161.1 ps, 3.125 fF, +1.7% | 88.9 ps, 3.072 fF | 56.2 ps, 3.028 fF, -1.4% | 39.0 ps, 2.994 fF, -2.5% |
| xnor2_1 B | A=1 | fall | 99.1 ps, 3.437 fF, +1.1% | 59.5 ps, 3.400 fF | 38.9 ps, 3.367 fF, -1.0% | 27.9 ps, 3.343 fF, -1.7% |

The capacitance falls with a stronger driver and a faster pin edge at every side state, edge and corner, and the rising-output values move most. With straight ramps at tt_025C_1v80 (commit 42a2d65), mux2i_1 S [A0=0 A1=1] rise read 3.833 fF with inv_2 and 3.714 fF with inv_4 (-3.1%), at pin edges of 95.5 and 50.6 ps. With the driver waveform the same pin edges take 107.9 and 64.7 ps, the two drivers differ by -2.3%, and the pin-capacitance cross-check holds. The inv_4 check therefore measures how much a pin depends on its own edge rate, and for S that dependence is larger than for any other pin.

### Basis study

`opcorner study` chooses the basis on points of its own, which neither the fit nor validate uses: one third of the way along every grid interval in both axes (a^(2/3) b^(1/3) between grid values a and b), for every side state of every cell at every corner. It runs the `study` jobs (a capacitor bench with a copy per study load), fits every candidate basis to the grid runs, and accepts a basis only if the table model of every arc and every written table stay within 5% or 2 ps at every study point. The accepted basis with the fewest terms is chosen and copied into `config/opcorner.toml` by hand, and the unseen midpoints then judge only that basis. The study runs outside CI and writes `build/study/study.json`. On the 12 ps data of the bend study below it chose full4x4 again, the configured basis: its worst study point lies at 0.42 of the bound in the table model and 0.67 in the written tables, and every candidate with fewer terms (2 to 14) missed, the nearest by 2.5 times the bound.

### Bend study

The bend study fits every model with each core shape on the fit runs of every corner and scores it at the study efforts h = 1/3, 2/3, 4/3, 8/3, 16/3 and 32/3 (m = 3) at every fanout slew, which neither the fit nor validate uses. For each kind it chooses the simplest shape within 5% or 2 ps at every study run, in the order none, sqrt h, ln h, h ln h and the monotone cubic in ln h.

The table comes from `opcorner study -j 3` on the data of a 12 ps run of commit 8767a3d on this machine, with the fit efforts 1/4 to 16 of that commit, over the 174 models of each kind. Each entry is the worst error as a share of the bound, with the number of models over the bound.

| shape | delay | delay models over | slew | slew models over |
|---|---|---|---|---|
| none | 2.17 | 35 | 2.51 | 48 |
| sqrt h | 0.303 | 0 | 1.63 | 32 |
| ln h | 0.499 | 0 | 1.80 | 37 |
| h ln h | 0.410 | 0 | 1.56 | 22 |
| monotone cubic in ln h | 0.219 | 0 | 1.35 | 10 |

For delay the study chose sqrt h. Its worst study run is nor2_2 B rise at s_ref and h = 16/3 at tt_125C_1v80 (+1.51%, +3.16 ps). Without a bend the inv_2 A fall delay at h = 8/3 is 10.9% below the run at tt_125C_1v80. No shape met the bound for slew, and every study run over it with the cubic lay at h = 32/3, worst a22oi_1 B1 rise with A1 and A2 low at s_ref/2 at tt_025C_1v80 (-6.75%). The cubic has the least worst share and the fewest models over the bound, so it is configured for slew, and because it missed between the fit efforts the fit efforts gained 6 and 12 and the validation efforts became 3/8, 3/4, 3/2, 3, 5, 7, 10 and 14, one inside each interval.

`opcorner study -j 8` on the runs of the all-cell step check of commit 678970f, with the fit efforts 1/4, 1/2, 1, 2, 4, 6, 8, 12 and 16, gave the table below.

| shape | delay | delay models over | slew | slew models over |
|---|---|---|---|---|
| none | 2.15 | 36 | 2.21 | 48 |
| sqrt h | 0.265 | 0 | 1.43 | 20 |
| ln h | 0.524 | 0 | 1.62 | 32 |
| h ln h | 0.453 | 0 | 1.34 | 13 |
| monotone cubic in ln h | 0.227 | 0 | 1.30 | 4 |

Delay still chooses sqrt h (worst xnor2_1 B fall with A low at 2 s_ref and h = 4/3 at tt_025C_1v80, -1.33%). For slew the cubic still has the least worst share, and four models lie over the bound at h = 32/3 at tt_025C_1v40, all between the knots at 8 and 12: a22oi_1 B1 rise with A1, A2 low (+6.47% at 2 s_ref), a22oi_1 A1 rise with A2 and B1 high (+5.44%), and mux2i_1 A0 and A1 rise with the other data input high (+5.57% and +5.58%). The study chose full4x4 again for the table model. A knot at h = 10, where the two listed models and these four steepen, is the next point that the grid would gain.

### Against the kit's tables

signoff compares every table entry of the shipped corner with the kit's own table. `scripts/plot_reference.py` reads the comparison (`build/signoff/opcorner/models/reference.tt_025C_1v80.csv`), draws one histogram per arc class and fails unless its overall median equals signoff's. CI writes the plot to `build/plots/`. The figure below was drawn by the same script from `signoff run signoff/opcorner.toml` on the committed libraries, which hold buf_2 and the conditional timing groups (SIGNOFF PASS). The middle column comes from `signoff run --only reference` on the six cells with conditional groups, and the last from the six cells with one group per pin.

| arc class | seven cells, conditional groups | six cells, conditional groups | six cells, one group per pin |
|---|---|---|---|
| cell_rise | 11.40% (1683 entries) | 11.13% (1629) | 6.94% (882) |
| cell_fall | 13.17% | 13.68% | 9.53% |
| rise_transition | 12.18% | 12.31% | 7.88% |
| fall_transition | 10.02% | 10.13% | 7.38% |
| all | 11.64% (6732 entries, bound 25%) | 11.85% (6516) | 7.88% (3528) |

signoff compares every conditional group with the kit's one table for its pin, whose entries are those of one state. The groups of the other states therefore count their own spread against the kit (see "Side states"), and the median rose by 4 points. With straight ramps and one group per pin (commit f24fa29, five cells) the medians were 7.50%, 12.40%, 9.40% and 8.38%, and 9.13% in all.

![Error against the kit's tables per arc class](reference_tt_025C_1v80.png)

The tail of cell_fall near -80% lies where the kit's delay is close to zero (small load, slow input), so a small difference in ps is a large one in percent.

## Paths

`opcorner path FILE` applies the method of logical effort of "Lecture 12: Logical Effort" to a path file, and `opcorner path FILE --corner C` also times it in ps from that corner's model file. The files under `paths/` are examples. A path file gives the path's input capacitance, its end load and, for `--corner`, its input slew, and then its stages from input to output:

```toml
input_capacitance = 3.6   # fF
end_load = 14.4
input_slew_ps = 80

[[stage]]
cell = "sky130_fd_sc_hd__a22oi_1"
pin = "B1"
levels = { A1 = 0, A2 = 0, B2 = 1 }
off_path_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 3 }]
```

| stage key | meaning |
|---|---|
| `cell`, `pin` | the kit cell and the input that the path enters |
| `levels` | the other inputs' levels, needed on a pin of several side states; they fix the state, and on a non_unate pin the sense |
| `off_path_load` | off-path load in the path's unit |
| `off_path_copies` | off-path copies of cell pins, each at its written capacitance |
| `gate`, `inputs` | a gate of the lecture's Table 1 in place of a cell: `inverter`, `nand`, `nor`, `mux` or `xor` with its number of inputs, g and p from Table 1 and Table 2 with p_inv = 1 |
| `input_capacitance` | a lecture gate's input capacitance as built, in the path's unit |

A path is all cells, in fF, or all lecture gates, in any one unit. A path of cells needs `--corner`, because its g, p and pin capacitances come from the model file. Each stage uses the model of its own side state and input edge. A stage on a pin of several states without `levels`, or with levels that do not sensitise the pin, fails naming the stage and listing the pin's states. So does a stage whose model is left out of the model file, whose cell is left out of the corner's library, or whose key is missing, and the message gives the model's key and why it is out. A missing or garbled path file fails with its line. Nothing is filled in from another edge, state, pin or corner.

In units of tau the command prints G, the product of the stages' g, B, the product of their branching efforts (C_on + C_off) / C_on, H = end load / input capacitance, F = G B H and P, the sum of p. For the path's own N it prints f = F^(1/N) and D = N f + P, and for the best stage count max(1, round(log4 F)) its f and D, counting each added or removed stage as an inverter of p_inv. It then sizes the path back from the load with Cin = b Cout g / f. For a path as it stands, either cells or lecture gates that give their input capacitances, it prints each stage's h and D = sum of (g h + p). A path of cells is printed once for a rising and once for a falling input, because rise and fall g and p differ by up to a factor of two in the kit's cells.

With `--corner` each stage's delay and output slew come from the whole logical-effort model, bend and slew term included, at the stage's h and at the slew that the stage before it produced. The first stage sees `input_slew_ps`. h is the stage's load over its own pin capacitance, both at the stage's output edge, because the fanout benches load each cell with copies of its own pin that switch with the output. The load is the next pin's capacitance at that edge, or the end load, plus the off-path load. A stage whose h lies outside 1/4 to 16, or whose input slew lies outside s_ref/8 to 4 s_ref, fails, because the model is validated only there. The path's delay is the sum of its stages'.

The unit tests reproduce the lecture's worked figures: FO4 d = 5, the two-input NAND at h = 3 with d = 6, the branching example with F = 36 = 2GH, the staging table for F = 64 (D = 65, 18, 15 and 15.3 for N = 1 to 4) and the four-stage path from 10 to 20 units with sizes 14.52, 12.65 and 13.77. A two-stage path of inv_2 and nand3_1 in ps is compared with arithmetic written out in the test.

In the model files of the all-cell step check of commit 678970f, `paths/inv2_fo4.toml` takes 222.1 ps for a rising and 279.0 ps for a falling input at tt_025C_1v80, 367.9 and 476.8 ps at tt_025C_1v40, and 223.9 and 261.5 ps at tt_125C_1v80. `paths/mixed_chain.toml` takes 541.0 and 557.4 ps, 1025.2 and 1031.3 ps, and 528.6 and 556.3 ps. With the monotone cubic no inv_2 or mixed-chain stage stops on a left-out model any more. `--input-slew-ps S` times a path file at another input slew than its own.

### Chains

The chain job of each corner simulates six chains with the kit's plain netlists, each a path file listed under `[chains]` in `config/opcorner.toml`, so that `opcorner path` can time exactly what ngspice ran.

| chain | stages |
|---|---|
| `paths/chain_inv2_ring.toml` | the 11-stage inv_2 ring opened at one node, the last stage loaded by one more inv_2, so that every stage has h = 1 |
| `paths/chain_nand3_ring.toml` | the same with nand3_1 through A, B and C high |
| `paths/chain_inv2_fo4.toml` | 5 inv_2 stages, each driving four inv_2 of which one is on the path |
| `paths/chain_mixed.toml` | inv_2, nor2_2 B, xnor2_1 A inverting (B low), xnor2_1 A following (B high), buf_2, nand3_1 A, a22oi_1 B1 and mux2i_1 A0, the side inputs of a22oi_1 and mux2i_1 at the states whose g and p are reported; buf_2 runs at h = 0.32 |
| `paths/chain_mixed_other.toml` | the same with a22oi_1 B1 at A1 = A2 = 0 and mux2i_1 A0 at A1 = 0, the states whose rise plus fall delay lies farthest below the reported ones in the capacitor sweep at s_ref and h = 4 |
| `paths/chain_least_slew_states.toml` | 11 stages: a22oi_1 B1, mux2i_1 S, xnor2_1 B, a22oi_1 A1, mux2i_1 A0, xnor2_1 A, a22oi_1 B2, nand3_1 A, a22oi_1 A2, mux2i_1 A1 and inv_2, every pin of several states tied in the state whose written output slews at s_ref and h = 4 are the smallest, each stage driving only the next |

Every chain is driven by the driver waveform, once at its ring's fixed-point slew (nand3_1's for the nand3_1 ring, inv_2's for the others) and once at 4 s_ref, each time with a rising and then a falling edge held 60 s_ref apart. Each side input is tied to a rail, and each off-path or end copy drives four times its Cin_cell, as the copies of the benches do. The job keeps each stage's delay and output slew and the chain's delay from its input to its output at the delay thresholds, in `build/run/C/chain/chains.json`.

`opcorner chains` writes each chain's Verilog netlist with its side inputs tied as simulated and times it with OpenSTA through `sta/chain.tcl` and the corner's written library, at the same input transition. `sta/chain.tcl` calls `disable_false_when` (see "Model") after linking. The command holds OpenSTA's chain delay to ngspice's within 10% for every chain, slew, input edge and corner. It holds every stage's arc delay to the written table of that stage's own side state, interpolated bilinearly at the slew and load that OpenSTA reports, within 0.1 ps. It also holds every stage's input slew in OpenSTA, within 0.1 ps, to the output slew of the stage before from that stage's own group's transition table at OpenSTA's slew and load there. After a non_unate stage that is the larger of the table at the pin's two input slews, which OpenSTA gives on the paths of the rising and the falling input. The first stage's input slew is the chain's input transition. The two stage checks show that OpenSTA took both the delay and the slew of the tied state's group, which the chain delay cannot show: with the two mux2i_1 A0 `when` strings swapped in a copy of the tt_025C_1v80 library, every chain stays within 10% while the mux2i_1 stage misses its table by 12 to 20 ps. A missing `sta` or `sta/false_when.tcl`, any OpenSTA warning or error, a report line that cannot be parsed and a chain whose cell is left out of the library all fail. `report.json` gives each stage's input slew from OpenSTA (`sta_slew_ps`) beside the slew that the stage before gives from its own group (`own_slew_before_ps`).

`tests/cases/sta_when_slew/` keeps a made-up two-group library on which OpenSTA takes the slew of the group whose `when` is false, and `tests/cases/sta_non_unate_slew/` one on which it takes the slew of a non_unate group's other input edge. Each has a test that fails once a build of OpenSTA behaves otherwise, and a third test holds `disable_false_when` to the enabled group's slew on the first. The planted fault `chain_false_when_kept` leaves the call out of `sta/chain.tcl`, and `opcorner chains` at tt_025C_1v40 must then fail on the stage slews.

The tables below come from `opcorner run -j 8` and `opcorner chains` on the tree of commit 6623ad2, whose libraries equal the committed ones, printed by `scripts/chain_tables.py`. The calculator's figures are those of `opcorner path --input-slew-ps` at the same slew. It times a chain only where no model on it is left out, and its 10% gate against the chains is not built yet (see "Not built yet").

#### tt_025C_1v80

| chain | input slew | ngspice rise / fall (ps) | OpenSTA rise / fall (ps) | OpenSTA error | calculator rise / fall (ps) | calculator error |
|---|---|---|---|---|---|---|
| inv2_fo4 | ring, 19.8 ps | 341.0 / 389.4 | 344.2 / 396.5 | +0.94% / +1.84% | 349.5 / 402.5 | +2.5% / +3.4% |
| inv2_fo4 | 4 s_ref, 335.8 ps | 425.2 / 548.8 | 442.0 / 561.0 | +3.96% / +2.22% | 452.2 / 573.1 | +6.4% / +4.4% |
| inv2_ring | ring, 19.8 ps | 283.3 / 301.3 | 288.2 / 307.0 | +1.74% / +1.91% | 288.3 / 306.9 | +1.8% / +1.9% |
| inv2_ring | 4 s_ref, 335.8 ps | 322.6 / 409.7 | 333.4 / 417.1 | +3.35% / +1.82% | 335.7 / 418.5 | +4.1% / +2.2% |
| least_slew_states | ring, 19.8 ps | 773.0 / 861.5 | 757.0 / 882.0 | -2.07% / +2.38% | stops on a22oi_1/A1/rise/A2&!B1&!B2 | - |
| least_slew_states | 4 s_ref, 335.8 ps | 843.7 / 996.6 | 832.7 / 1016.9 | -1.30% / +2.04% | stops on a22oi_1/A1/rise/A2&!B1&!B2 | - |
| mixed | ring, 19.8 ps | 518.1 / 521.3 | 519.5 / 525.4 | +0.29% / +0.79% | 521.7 / 525.7 | +0.7% / +0.8% |
| mixed | 4 s_ref, 335.8 ps | 552.2 / 629.8 | 562.8 / 634.7 | +1.92% / +0.78% | 567.0 / 636.2 | +2.7% / +1.0% |
| mixed_other | ring, 19.8 ps | 492.2 / 491.0 | 496.3 / 493.4 | +0.84% / +0.48% | 498.7 / 493.8 | +1.3% / +0.6% |
| mixed_other | 4 s_ref, 335.8 ps | 526.3 / 599.5 | 539.6 / 602.7 | +2.52% / +0.53% | 544.0 / 604.3 | +3.4% / +0.8% |
| nand3_ring | ring, 34.3 ps | 492.2 / 499.8 | 490.0 / 498.2 | -0.45% / -0.32% | 494.8 / 502.6 | +0.5% / +0.6% |
| nand3_ring | 4 s_ref, 335.8 ps | 543.4 / 603.4 | 549.5 / 607.8 | +1.12% / +0.74% | 556.3 / 612.5 | +2.4% / +1.5% |

#### tt_025C_1v40

| chain | input slew | ngspice rise / fall (ps) | OpenSTA rise / fall (ps) | OpenSTA error | calculator rise / fall (ps) | calculator error |
|---|---|---|---|---|---|---|
| inv2_fo4 | ring, 30.3 ps | 595.8 / 690.6 | 608.1 / 711.7 | +2.06% / +3.06% | 608.8 / 713.3 | +2.2% / +3.3% |
| inv2_fo4 | 4 s_ref, 507.3 ps | 802.2 / 1047.4 | 852.1 / 1089.2 | +6.21% / +3.99% | 854.5 / 1097.8 | +6.5% / +4.8% |
| inv2_ring | ring, 30.3 ps | 505.9 / 542.3 | 515.2 / 553.8 | +1.84% / +2.12% | 512.4 / 550.3 | +1.3% / +1.5% |
| inv2_ring | 4 s_ref, 507.3 ps | 644.8 / 810.3 | 675.7 / 832.6 | +4.79% / +2.75% | 675.4 / 828.1 | +4.7% / +2.2% |
| least_slew_states | ring, 30.3 ps | 1411.7 / 1643.9 | 1410.9 / 1693.0 | -0.05% / +2.99% | stops on a22oi_1/B1/rise/!A1&!A2&B2 | - |
| least_slew_states | 4 s_ref, 507.3 ps | 1596.1 / 1956.0 | 1617.1 / 2007.5 | +1.32% / +2.63% | stops on a22oi_1/B1/rise/!A1&!A2&B2 | - |
| mixed | ring, 30.3 ps | 954.8 / 973.8 | 966.1 / 995.9 | +1.19% / +2.27% | 965.1 / 991.2 | +1.1% / +1.8% |
| mixed | 4 s_ref, 507.3 ps | 1084.2 / 1242.0 | 1117.0 / 1273.0 | +3.03% / +2.50% | 1118.2 / 1267.3 | +3.1% / +2.0% |
| mixed_other | ring, 30.3 ps | 908.6 / 907.3 | 924.3 / 924.7 | +1.73% / +1.92% | stops on a22oi_1/B1/rise/!A1&!A2&B2 | - |
| mixed_other | 4 s_ref, 507.3 ps | 1038.0 / 1175.5 | 1075.2 / 1201.7 | +3.59% / +2.23% | stops on a22oi_1/B1/rise/!A1&!A2&B2 | - |
| nand3_ring | ring, 53.4 ps | 899.8 / 920.2 | 915.1 / 937.6 | +1.70% / +1.90% | 911.4 / 932.9 | +1.3% / +1.4% |
| nand3_ring | 4 s_ref, 507.3 ps | 1048.0 / 1177.9 | 1090.1 / 1213.8 | +4.02% / +3.05% | 1088.5 / 1207.6 | +3.9% / +2.5% |

#### tt_125C_1v80

| chain | input slew | ngspice rise / fall (ps) | OpenSTA rise / fall (ps) | OpenSTA error | calculator rise / fall (ps) | calculator error |
|---|---|---|---|---|---|---|
| inv2_fo4 | ring, 21.1 ps | 347.7 / 382.2 | 346.3 / 383.2 | -0.39% / +0.28% | 353.9 / 391.7 | +1.8% / +2.5% |
| inv2_fo4 | 4 s_ref, 365.7 ps | 431.9 / 513.9 | 441.6 / 520.1 | +2.23% / +1.20% | 454.2 / 534.4 | +5.2% / +4.0% |
| inv2_ring | ring, 21.1 ps | 286.7 / 299.0 | 289.4 / 302.3 | +0.95% / +1.09% | 290.7 / 303.4 | +1.4% / +1.5% |
| inv2_ring | 4 s_ref, 365.7 ps | 325.3 / 379.8 | 331.6 / 384.2 | +1.94% / +1.15% | 335.0 / 386.7 | +3.0% / +1.8% |
| least_slew_states | ring, 21.1 ps | 799.8 / 853.5 | 775.7 / 867.2 | -3.02% / +1.60% | 788.2 / 869.8 | -1.5% / +1.9% |
| least_slew_states | 4 s_ref, 365.7 ps | 870.6 / 960.3 | 848.2 / 973.4 | -2.57% / +1.36% | 863.2 / 978.7 | -0.8% / +1.9% |
| mixed | ring, 21.1 ps | 515.0 / 520.4 | 513.3 / 519.6 | -0.33% / -0.15% | 516.3 / 522.2 | +0.3% / +0.4% |
| mixed | 4 s_ref, 365.7 ps | 548.5 / 601.3 | 554.1 / 601.1 | +1.01% / -0.02% | 559.3 / 604.7 | +2.0% / +0.6% |
| mixed_other | ring, 21.1 ps | 491.9 / 496.1 | 492.9 / 494.4 | +0.20% / -0.34% | 496.2 / 496.7 | +0.9% / +0.1% |
| mixed_other | 4 s_ref, 365.7 ps | 525.4 / 577.0 | 533.7 / 576.0 | +1.56% / -0.18% | 539.1 / 579.3 | +2.6% / +0.4% |
| nand3_ring | ring, 39.5 ps | 521.9 / 518.1 | 518.0 / 514.3 | -0.74% / -0.73% | 523.3 / 519.4 | +0.3% / +0.3% |
| nand3_ring | 4 s_ref, 365.7 ps | 575.0 / 591.6 | 576.6 / 592.8 | +0.28% / +0.19% | 583.8 / 598.6 | +1.5% / +1.2% |

OpenSTA lies within 10% of ngspice on every row, from -3.02% to +6.21%, and every stage's delay and input slew lie within 0.0002 ps of the written tables. The worst row, chain_inv2_fo4 at tt_025C_1v40 with a rising input at 4 s_ref, holds no conditional group. Most of its error is its second stage, which OpenSTA times at 222.6 ps and ngspice at 190.5 ps, behind an input edge of 4 s_ref. chain_least_slew_states, whose every multi-state pin sits in a state that is not its slowest, lies within -3.02% to +2.99%. After a non_unate stage OpenSTA's input slew can lie above the own group's table at the path's own edge, which is the edge that ngspice runs, so such a chain comes out a little slow.

### Rings

The ring job of each corner simulates an 11-stage ring of inv_2 and one of nand3_1 through A with B and C high, each stage driving the next, in one deck built from the same cell views and models as every other job. The rings start from alternating levels (`.ic` with `uic`), and every step is held to the edge spacing of 10 ps, because a ring switches all the time. The transient lasts 30 times the period that the chain job's opened ring of each cell gives, and the period is the mean of cycles 10 to 20 at half the supply on one node. The run fails when those cycles differ by more than 0.1% of their mean, or when fewer than 21 rising crossings are seen. The job writes `build/run/C/ring/rings.json`.

`opcorner ring --corner C --cell X --stages N` predicts the period of an odd ring from the model file. Each stage drives one copy of itself, so h = 1 for both edges, and the rise and fall output slews are found as a fixed point in exactly 40 steps, each edge's input slew being the other edge's output slew. The command fails if the last step moves a slew by 0.01 ps or more. The period is N (d_rise + d_fall), each delay from the whole model of the pin's state at its fixed-point input slew. `opcorner rings` holds the predicted period of every ring of the ring job to the simulated one within 10% at every corner, and CI runs it. A ring whose cell or model is left out fails.

The table was printed by `opcorner rings` after the ring jobs of the three corners ran on the build of the all-cell step check of commit 678970f, with the code of commit 5f3816a.

| corner | cell | ngspice (ps) | `opcorner ring` (ps) | error | fixed-point slews, rise / fall (ps) | period (tau) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_2 | 582.59 | 593.68 | +1.90% | 25.7 / 13.7 | 47.11 |
| tt_025C_1v80 | nand3_1 | 991.96 | 997.48 | +0.56% | 33.3 / 35.1 | 79.15 |
| tt_025C_1v40 | inv_2 | 1045.86 | 1059.84 | +1.34% | 41.8 / 19.4 | 54.51 |
| tt_025C_1v40 | nand3_1 | 1819.34 | 1843.90 | +1.35% | 54.5 / 52.2 | 94.84 |
| tt_125C_1v80 | inv_2 | 584.60 | 593.19 | +1.47% | 26.0 / 15.8 | 45.82 |
| tt_125C_1v80 | nand3_1 | 1040.46 | 1043.15 | +0.26% | 34.7 / 44.5 | 80.58 |

Every prediction lies within the goal of 3%, and the model is slow on every ring, by 0.26 to 1.90%. The lecture's g + p at h = 1 gives 80.6 tau for the inv_2 ring at tt_025C_1v80, 71% over the 47.1 tau of the whole model, because g and p are the straight line at s_ref, while the rings' own slews are s_ref/6 to s_ref/2.

## Mapping

`opcorner map` maps the small design in `synth/design.v`, a 4-bit adder with carry and a 4-bit magnitude comparator, onto every written library and proves each mapped netlist equal to the RTL. `synth/map.ys` synthesises the design with `synth -flatten`, maps it with `abc -liberty` and reports the cells with `stat -liberty`. `synth/prove.ys` then reads the library without `-lib`, so that every cell carries the logic of its `function`, and proves the mapped netlist equal to the RTL with a miter and `sat -verify -prove-asserts`. Each corner works in `build/map/C/`, and each Yosys run has a temporary folder of its own, because `abc -liberty` keeps its converted library there and a later run must never read another library's conversion.

A corner fails when Yosys is missing or ends with an error, when ABC fails, when Yosys prints any warning, when ABC prints a warning other than its remark that the network is combinational, when a mapped cell is not a cell of that library or an internal `$_` cell is left, when the counts do not add up, or when the proof does not end with "SAT proof finished - no model found: SUCCESS!". A counterexample, a missing result and a log cut short all fail, so an undecided proof never passes. A unit test applies a deliberate wrong connection to a copy of a mapped netlist and shows that the proof finds a counterexample.

With the libraries of commit 4f8665d the three corners map to the same 51 cells, and every proof passes.

| cell | count | area |
|---|---|---|
| inv_2 | 19 | 71.318 |
| nor2_2 | 21 | 131.376 |
| nand3_1 | 3 | 15.014 |
| xnor2_1 | 7 | 61.309 |
| a22oi_1 | 1 | 7.507 |
| total | 51 | 286.5248 |

The three mapped netlists are the same, byte for byte. mux2i_1 and buf_2 are not used, but the mapper needs a buffer in the library: on a copy of the tt_025C_1v80 library without buf_2, `opcorner map` stops with "ABC failed with status B".

## Not built yet

`signoff/pending` lists every cell, corner and part that is still to be built, and CI prints it. The calculator is still to be held to 10% against the ngspice chains. At 4 s_ref it times every chain at every corner except chain_mixed_other at tt_025C_1v40 and chain_least_slew_states at tt_025C_1v40 and tt_025C_1v80, which stop on the left-out a22oi_1 rise models of B1 with A1 = A2 = 0 and of A1 with B1 = B2 = 0. The output-slew cubic misses the bend study's own points at h = 32/3 on four models, and Magic extraction, more of the library and a sizing report per path belong to the next release.
