Design review
=============

Findings 1 to 13 come from the review of the plan that preceded design work, in which each fault was shown with a concrete failing case. Findings 14 to 17, 19 and 20 were found while building the first cells, finding 18 is a case of the second review of the plan, findings 21 to 23 were found while adding the two new corners, findings 24 to 26 while adding the four remaining cells, and findings 27 to 30 while adding the fanout sweep and the checks of every command. Findings 2.1 to 2.8 come from the second review round, which looked for budget and limit failures in the design as changed for the two new corners (tt_025C_1v40 and tt_125C_1v80), with its separate pins job and recounted CI budget. Findings 3.7 to 3.11 come from the third review round, on the input edges and the logical-effort model, findings 31 to 33 were found while the driver waveform was put into every bench, and findings 34 and 35 while the maximum time step was chosen against a fine step. Findings 3.1, 3.2, 3.3 and 3.5 of the third round were answered with the wider fanout sweep, and finding 36 was found while building it. Findings 4.3 and 4.5 of the fourth round were answered when the conditional timing groups and buf_2 were added, findings 4.1, 4.2, 4.4 and 4.6 with the logical-effort models per side state, the path calculator and the chains, and findings 3.4 and 3.6 with the chains. Findings 5.2, 5.3, 5.5 and 5.7 of the fifth round were answered with the monotone cubic of the output-slew model, the forced time points and the netlist fault's build, findings 37 and 38 were found while forcing the time points, finding 5.1 was answered with the ring job, and findings 39 and 40 were found while timing the chains. The column "covered by" names the test or run that shows the fix, or the pending row under which the part is still to be built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Output slew of inv_2 at tt_025C_1v80 under a multiplicative slew factor in ln(s/s_ref) missed 9 to 11% at unseen slews, so every arc would have been dropped.
     - serious
     - The slew term is additive and linear in its coefficients. The basis is chosen by ``opcorner study`` as the simplest that meets 5% or 2 ps at the unseen midpoints.
     - ``opcorner study``; the unseen-point gate of ``opcorner validate`` in CI
   * - 2
     - g and p of inv_2 rise compared with the chord through k = 3 and 6: convexity in k moves the chord's intercept by 0.07.
     - serious
     - Compare with the weighted least-squares line through all fanout runs, never a chord.
     - unit test ``FitLine`` (convex points); the fanout comparison stands under ``project:fanout_sweep``
   * - 3
     - Fault "rise and fall g swapped on nor2_2": validate drops nor2_2 first, so signoff's arcs check has nothing to fail, and a tool that wrote its own pending row would hide it.
     - serious
     - The tool never writes signoff/pending. ``opcorner validate`` exits nonzero for a miss that is not listed and for a listed row that no longer misses.
     - ``opcorner validate`` in CI; the fault itself stands under ``project:fault_nor2_g_swapped``
   * - 4
     - One circuit per corner and job carried about 7,000 transistors, and the whole-deck cache key made the netlist fault re-characterise every cell.
     - serious
     - One worker process per corner, cell and job, each with its own circuit and deck. The cache key holds the deck, so a changed netlist misses only its own cell. CI prints the time of each stage and each job.
     - CI log; the netlist fault stands under ``project:fault_nor2_pmos_length``
   * - 5
     - A failed transient or a crashed worker became a listed miss, the corner was dropped and CI passed.
     - serious
     - A run that cannot complete stops ``opcorner run`` with a nonzero exit and the ngspice message. Only a completed comparison over its bound is a miss.
     - unit tests ``Spice`` (singular deck, missing crossing) and ``Jobs`` (failed and killed worker)
   * - 6
     - The shipped corner could be left out as a whole, so the kit-median gate had nothing to judge.
     - serious
     - ``opcorner liberty`` fails when every cell of a corner misses, and signoff fails when the tt_025C_1v80 library is missing.
     - ``signoff run`` in CI (liberty and reference checks)
   * - 7
     - Path calculator with N = round(log4 F): a five-stage inv_2 chain has F = 1, so N = 0.
     - serious
     - N is the path's own stage count. The best count max(1, round(log4 F)) is reported apart.
     - unit tests ``PathLecture.BottomOfRange`` (F = 1 and F = 1.9 give N = 1) and ``PathLecture.BestStageCountRounding``
   * - 8
     - Ring slews of inv_2 lie near s_ref/4 to s_ref/2, below the first planned index, so STA would extrapolate.
     - serious
     - The slew grid starts at s_ref/8 (9.0 ps at tt_025C_1v80).
     - ``config/opcorner.toml``; the chains run at the ring slews in ``opcorner chains`` in CI; the ring check stands under ``project:rings``
   * - 9
     - Near-zero and negative delays break a fit in ln d.
     - minor
     - The model is additive, so a delay of zero or below is represented. A non-finite coefficient fails the run.
     - unit tests ``FitModel`` (negative delay) and ``Measure`` (negative delay)
   * - 10
     - inv_2 fall capacitance sits near signoff's 1.35 margin, and a half-swing charge cross-check compared two different quantities.
     - minor
     - The cross-check repeats the delay-equivalent search with inv_4. ``opcorner validate`` prints the full-swing charge ratio of every pin.
     - ``opcorner validate`` pin lines, with the copy spread at one, four and eight copies; signoff's capacitance items
   * - 11
     - Saving every node of the fanout circuit needs about 230 MB over four plots.
     - minor
     - Only measured nodes are saved, and every plot is freed after it is measured. The peak memory of each job is printed.
     - ``opcorner run`` output in the CI log
   * - 12
     - The fanout-of-four pin capacitance is 0.4 to 0.6 fF above what a ring stage sees.
     - minor
     - Kept as a known property of a lumped pin. Loading the copies (finding 14) lowered inv_2 rise from 4.00 to 3.81 fF.
     - the chain gate of ``opcorner chains`` in CI, where the inv_2 ring opened (h = 1) lies within +0.95 to +4.79% in OpenSTA at every corner
   * - 13
     - A PDK update under the same path hit stale cache entries, because the key named the model file only by path.
     - minor
     - The key holds the SHA-256 of every model file that the corner's section loads.
     - unit test ``Spice`` (cache key and model files)
   * - 14
     - inv_2 pin A rise capacitance with open copy outputs: 4.00 fF from the inv_2 driver against 3.73 fF from inv_4 (6.6%, over the 3% bound), because an unloaded copy switches early and its Miller charge depends on the driver.
     - serious
     - Each copy drives four times the cell's own input capacitance, found by a first search with open outputs. inv_2 then gives 3.81 against 3.77 fF (1.0%).
     - pin-capacitance check of ``opcorner validate`` in CI; unit test ``PinCapacitance``
   * - 15
     - A basis whose line at s_ref is straight in h (t3x4) missed inv_2 fall delay by up to 24% on the grid.
     - serious
     - The full tensor basis (full4x4) is used; ``opcorner study`` lists every basis tried with its worst error.
     - ``opcorner study``; unseen-point gate in CI
   * - 16
     - Bilinear interpolation of the measured grid between 4 and 8 s_ref reached 95% of the bound (inv_2 rise delay at 407 ps), leaving no room for the fit.
     - serious
     - The slew grid gains 4 sqrt 2 s_ref.
     - written-table gate of ``opcorner validate`` in CI
   * - 17
     - A maximum time step of 8 ps stopped a transient ("Timestep too small"), and 4 ps moved a 12 ps slew by 0.29 ps.
     - minor
     - ngspice runs with trtol = 1 and reltol = 1e-5, which shortens the step on fast edges, and a maximum step of 4 ps. ``opcorner steps`` shows that halving the maximum step moves no figure of inv_2 by 0.1 ps or 0.5% (5 ps left only 2% of that bound).
     - ``opcorner steps`` in CI
   * - 18
     - The path delay in ps from ``opcorner path`` uses g and p, which hold only at s_ref, while chain slews lie at s_ref/4 to s_ref/2, so each stage would be about 6 ps long, and nothing compares the calculator with OpenSTA or ngspice.
     - serious
     - The calculator must compute D in ps stage by stage with the slew term, propagated slews and a stated pin and starting edge, held to 10% against OpenSTA and ngspice on the inv_2 and nand3_1 chains.
     - not built: ``project:path_slew_term``
   * - 19
     - Two pulse sources whose corners fall a rounding error apart (an inv_2 bench at s_ref and one at 2 s_ref, both falling at 2.55 ns) stopped ngspice with "Timestep too small". The held sources of the capacitor bench had corners every 2 ns.
     - minor
     - A held source keeps its pulse corners one second away, so only the switching source has corners inside a transient.
     - unit test ``PinCapacitance`` (reference slew); every run of ``opcorner run``
   * - 20
     - The pin searches of a cell share one transient. After the held sources changed (finding 19), the inv_4 rise search on inv_2 ended 0.026 ps from its target after six steps, because moving one capacitor moves the others' delays by up to 0.03 ps through the shared time steps, and the target was 0.01 ps.
     - minor
     - A search is held once within 0.01 ps and accepted within 0.05 ps (about 0.005 fF per copy, 0.1% of the pin). A search that ends further away still stops the run.
     - unit test ``Search``; every run of ``opcorner run``
   * - 2.1
     - The budget for ``opcorner run -j 2`` on six cells at three corners counted 39 model loads and one side state per input. The run has 57 workers and 28 side states per corner (12 of them on a22oi_1), and the combined nand3_1 job scaled by side states and transistors gave at least 33 minutes of characterisation on 2 cores.
     - serious
     - The budget is recounted with 57 workers and 28 side states. A nand3_1 transient that holds only the sweep takes 0.6 s against 3.8 s in the combined job, which brings the estimate to about 25 minutes before any cut. No point, side state or check is dropped.
     - "Job costs and CI time"; the 2-core CI stage times
   * - 2.2
     - The bench of the a22oi_1 pin A1 needs the side state of the pin's slowest arc, which only the capacitor sweep finds, and the sweep needs Cin_cell from the pin benches.
     - serious
     - A pins job is split from the capacitor job and measures every side state of every pin. Cin_cell is the mean over the side states, and the written pin capacitance is the one at the pin's slowest arc. The loads of the copies come from a first search with open outputs, so every pin takes a fixed two searches.
     - unit tests ``Picks``; no spread across side states is reported yet, because inv_2 and nand3_1 have one side state per pin, and the cells with more stand in signoff/pending
   * - 2.3
     - Each code fault of ``signoff run`` rebuilt the whole tool in a fresh folder, which took 61 s on 8 cores and up to 4 minutes on 2, with four faults in the run. A fault copy whose build folder is build/ would also lose the cache and characterise every cell again.
     - serious
     - A fault build keeps build/cache, builds only the ``opcorner`` target through ccache and reruns one stage. A cached job starts no worker.
     - the 2-core CI stage times in "Job costs and CI time", with a line for every fault copy and for signoff
   * - 2.4
     - The nand3_1 job peaked at 247 MB against a budget of 100 MB per worker. Under ``taskset -c 0,1`` a default ``-j`` taken from ``hardware_concurrency()`` would still be 8.
     - minor
     - The budget allows 250 MB per worker. The default ``-j`` is the number of CPUs in the process's affinity, and the peak memory of every job is printed.
     - the per-job table printed by ``opcorner run``; "Job costs and CI time"
   * - 2.5
     - At 1.40 V the three fixed-point iterations for s_ref start from 20 ps about 1.7 times further from the answer than at 1.80 V, so the search can end unconverged.
     - minor
     - The starting slew is scaled by 1.80 V over the corner's supply. The iteration count stays fixed, and a search that has not converged fails the run.
     - reference job at tt_025C_1v40 in CI
   * - 2.6
     - The hot corner lies exactly at 125 °C, and a check for a supply above zero admitted 2.5 V on 1.8 V devices.
     - minor
     - The kit reader accepts a corner from -40 to 125 °C inclusive with a supply of at most 1.95 V.
     - unit tests ``KitCheck`` (125 and 125.5 °C, -40 and -40.5 °C, 1.95 and 1.96 V, 0 V, process nokit, a new corner equal to tt_100C_1v80)
   * - 2.7
     - The k = 1 points of the fanout job at the ring's fixed-point slew had no source, because the model that predicts that slew is fitted from the same job.
     - minor
     - The fanout job finds the slew by simulation, with a fixed number of iterations of the cell at k = 1. The ring-slew points of ``opcorner validate`` then check it.
     - not built: ``project:fanout_sweep``
   * - 2.8
     - Thinning the fanout slews to save time could drop s_ref/8 and s_ref/4, where the ring slews lie, and so undo finding 8.
     - minor
     - Thinning keeps s_ref/8 and s_ref/4.
     - not built: ``project:fanout_sweep``
   * - 21
     - At tt_025C_1v40 the written rise_transition tables missed the unseen points at 1.41 s_ref: nand3_1 B by 5.9%, C by 5.5% and inv_2 A by 5.3% (fall_transition 5.0%). At tt_025C_1v80 the same interval came within 0.95 of the bound.
     - serious
     - The slew grid gains sqrt 2 s_ref, which splits the interval above s_ref where the output slew turns from following the load to following the input. The worst written table is then within 0.85 of the bound at 1.40 V and within 0.88 at every corner.
     - the unseen-point gate of ``opcorner validate`` at every corner in CI
   * - 22
     - At tt_025C_1v40, halving the 4 ps maximum step moved the output slew of inv_2 into 1.15 fF (24 ps) by 0.154 ps, 129% of the step bound. ngspice cuts its step at the input ramp's corner and lengthens it again to the maximum in the middle of the output edge, and a straight line between samples made the slew up to 0.3 ps too long.
     - serious
     - A crossing is taken on the parabola through the two samples around it and the nearer neighbour, and on a straight line where the samples stop or turn back. Halving the 4 ps step then moved no figure by more than 50% of the bound, so the maximum step was raised to 6 ps (75% of the bound at tt_025C_1v40 with the sweep settle of finding 25), which cut the sweep transients by about 40%. The cache key carries the revision of the measurement, so no figure of the old method is reused.
     - unit tests ``Measure`` (bending ramp, exponential edge at growing steps, corners); ``opcorner steps`` on inv_2 at every corner in CI
   * - 23
     - In a trial with a 0.8 ns settle time, the reference transient stopped at 1.78333333 ns against a stop time of 1.78333333 ns and was reported as cut short, because ngspice ended a rounding error before the stop time, beyond the old relative tolerance of 1e-9.
     - minor
     - A transient counts as complete when its last point lies within a thousandth of the maximum step of the stop time. A run that stops earlier still fails.
     - unit test ``Spice.ReachedStopAllowsAThousandthOfTheStep``
   * - 24
     - The delay-equivalent capacitance of mux2i_1 pin S (output rise) depends on the driver: 3.725 fF with inv_2 and 3.612 fF with inv_4 at tt_025C_1v80 (-3.04%, 0.113 fF), 2.5% at tt_125C_1v80 and 1.6% at tt_025C_1v40. S also drives the cell's internal inverter, whose switching relative to the input edge changes with the driver, which is the likely cause (not measured apart).
     - serious
     - None within the bound: the cross-check keeps 3% or 0.05 fF, so mux2i_1 is left out of the tt_025C_1v80 library and stands in signoff/pending with its measured error. It stays in the other two libraries, where the check holds.
     - ``opcorner validate`` in CI; the pending row ``opcorner:liberty:sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/present``
   * - 25
     - At tt_025C_1v40 the output of mux2i_1 (S into h = 16, A0 = 1, A1 = 0) rises through a series PMOS whose gate is the internal inverter's output, and reached only 1.29 V (92% of the rail) 2.5 ns after the input edge, so the capacitor job stopped at the rail check.
     - serious
     - The sweep settle time is 35 s_ref at every corner (2.5 ns at tt_025C_1v80, 3.9 ns at tt_025C_1v40), where the output of that bench lies within 0.5% of its rail.
     - the rail check of every sweep point in CI; unit test ``Flow.SweepSettleScalesWithReferenceSlew``
   * - 26
     - The pins jobs of mux2i_1 (3 pins x 2 drivers x 7 instances) and a22oi_1 (4 pins) peaked at 265 MB and 297 MB, over the budget of 250 MB per worker.
     - minor
     - Not fixed here: two such workers take 0.6 GB of the 24 GB machine, and splitting the pins job per pin would add a model load per pin. The peak of every job is printed, and the budget of the design is not met for these two jobs.
     - the per-job table printed by ``opcorner run``; "Job costs and CI time"
   * - 27
     - The whole .lib section of the combined model library took 7 to 16 s to parse in every worker. Over the 84 jobs of one characterisation and the 45 fanout jobs, that was 936 of 8,476 CPU-seconds on 8 cores.
     - serious
     - Each deck loads the corner's section reduced to the kit devices of its cells: every parameter, option and function statement in order, and only the subcircuits that the cells use. The reducer fails on a device that is missing or defined twice and on any statement it does not know. The three libraries written this way were byte-equal to those written with the whole section.
     - unit tests ``DeviceLibrary`` (made-up library in tests/cases/library, and inv_2 delays equal with the whole and the reduced tt section)
   * - 28
     - With k separate copies in every fanout bench, the 45 fanout jobs took 3,859 CPU-seconds on 8 cores, and the characterisation would have run past the 60-minute CI budget on 2 cores.
     - serious
     - The k copies of one bench share their input, side state and load, so they are one instance of the cell whose kit devices carry m = k, loaded with k times the copy load. The fanout jobs then took 903 CPU-seconds.
     - unit tests ``ParallelCopies`` (a line that cannot be multiplied fails; inv_2 and nand3_1 into six copies, separate and as one instance, equal to 1 ppm)
   * - 29
     - The step check characterised inv_2 again at half the step, fanout jobs included, but compared only the capacitor sweep.
     - minor
     - The step check compares the inv_2 fanout runs as well. At the three corners the worst change stayed in the sweep (74.5% of the bound at tt_025C_1v40).
     - ``opcorner steps`` on inv_2 at every corner in CI
   * - 30
     - A mistyped corner started three workers that each failed, and fit, validate and liberty on such a corner, or on a corner never characterised, named only a missing file under build/.
     - minor
     - Every command checks its corners and cell against the configuration before it starts a worker or reads a file, and stops with one line that lists the configured names. fit, validate and liberty check their input files first and name the command that writes a missing one.
     - unit tests ``Commands`` (an unknown corner for every command, an unknown cell for steps and worker, each stage before its input; build/ gains nothing)
   * - 3.6
     - The budget line kept 20 min of characterisation, 35 min was measured, and the plan's remedy (thinning the fanout slews) could not reach it and would drop 4 s_ref, where the chains are timed. The new jobs' line undercounted transistors (84 for the fanout-of-four chain) and ring length (about 38 ns for inv_2 at 1.40 V).
     - minor
     - Every fanout slew is kept, 4 s_ref included, and the chains are timed there. The 2-core CI run of each change is measured and its stage times recorded, and the chain job has its own line in the per-job table. Characterisation took 29.8 minutes on 2 cores in the run of commit 4f8665d, over the design's 20 and within the 60 of the whole run.
     - "Job costs and CI time"; 2-core CI
   * - 3.7
     - A nand3_1 stage inside a nand3_1 chain at tt_025C_1v80 took 49.7 ps (output rising) and 40.1 ps (falling), while straight ramps of the same 20-80% time gave 44.1 and 38.3 ps. A lumped load in place of the next stage moved these by under 2%, so rings and chains predicted from ramp-driven runs would be fast by about 4% (inv_2) to 8% (nand3_1).
     - serious
     - Every input edge of every job takes one normalized driver waveform, the mean of the rising and the mirrored falling edge at stage four of the reference job's inv_2 chain. Each library carries it as ``normalized_driver_waveform``, and signoff/opcorner.toml gives it as ``[models] waveform``. With the waveform, signoff's own runs of inv_2 and nand3_1 at tt_025C_1v80 came within 0.5% of the project's at the same grid points, and with a straight ramp 9 of 32 of them missed the written tables by up to 20%.
     - the reference job in CI; signoff arcs at every corner; unit tests ``Shape``, ``Flow.PulseTakesTheDriverWaveform``, ``LibertyWriter.DriverWaveform``
   * - 3.8
     - A stale-shape check at every corner would stop every run: the kit's own waveform tables move inv_2's 90% point by 0.08 of the 20-80% time between two of its corners, and rising and falling edges differ by 0.04 to 0.11 there.
     - serious
     - The shape is held only at tt_025C_1v80, the corner named in ``[driver]``. At the other corners each point's move is printed and not held. The measured moves were up to 1.2% of the swing at tt_025C_1v40 and 0.9% at tt_125C_1v80.
     - the reference job at every corner in CI
   * - 3.9
     - The edge never crosses shares 0 and 1, so a shape measured from 0 to 1 fails on a missing crossing; near 0.98 a time tolerance of 2% is under 1 mV, below ngspice's own tolerance.
     - serious
     - The shape is measured at shares 0.02 to 0.98 and closed by straight end segments, used alike in the benches, the Liberty and signoff. The stale test is a share difference of 0.5% of the swing at each configured time, and ``opcorner steps`` holds the shape as well.
     - unit tests ``Shape.EndSegmentsKeepTheEndSlopes`` and ``Shape.StaleAtJustPastHalfAPercent``; ``opcorner steps`` in CI
   * - 3.10
     - The slew term written as (A_i(x) - A_i(1)) B_j(h) over A = {1, x, sqrt x, ln x} has four zero columns.
     - minor
     - A_i is taken from {x, sqrt x, ln x}, and the fit refuses a slew term of one.
     - unit test ``LeFit.FitWeightsResidualsByMeasuredValue`` (a slew term of one fails)
   * - 3.11
     - The inv_4 cross-check of pin capacitance: inv_4 is two inv_2 in parallel, so the check measures the copy-count spread in disguise, and the reviewer expected it to drop inv_2.
     - not a fault as stated
     - The check measures how much a pin's capacitance depends on its edge rate at about twice the rate. inv_2 A stays within it at every corner (see "Pin capacitance" in the user guide).
     - the pin check of ``opcorner validate`` in CI
   * - 3.1
     - A path with inv_2 driving one nand3_1 pin A has h = 0.52, below the fanout sweep's k = 1 to 8. Bend shapes that agree within 1.1% at k = 3 to 7 part by 3 to 9% at h = 1/2 and 8 to 30% at h = 1/4, and no gate saw a stage below h = 1.
     - serious
     - The fanout bench drives k copies from m drivers in parallel, so h = k/m exactly. The fit uses h = 1/4, 1/2, 1, 2, 4, 8 and 16, validate h = 3/8, 3/4, 3/2, 3, 6 and 12, and the bend study h = 1/3 to 32/3. The delay model takes a sqrt h bend, whose worst study run is 0.30 of the bound, and every delay model meets its unseen runs within 0.32 of the bound. Output-rise slew bends at h = 6 to 12 in a way no shape follows, and eleven models that miss there stand in the pending list. ``opcorner path`` refuses a stage whose h lies outside 1/4 to 16 or whose input slew lies outside s_ref/8 to 4 s_ref.
     - unit test ``ParallelDrivers.SameDelayAsOneDriverIntoFewerCopies`` (1 ppm); validate's unseen efforts in CI; ``opcorner study`` (see "Bend study" in the user guide); unit test ``PathDelay.RangeLimits`` (just inside and just outside each limit)
   * - 3.2
     - A path through xnor2_1 A with B = 0 (one stage) took the model of the slowest side state, which for that output edge is B = 1 through the internal node (two stages). mux2i_1 S is alike.
     - serious
     - Every side state of a non_unate pin is swept and keeps its own model per output edge, and each state holds one sense (xnor2_1 A with B low is negative_unate, with B high positive_unate). The two senses of xnor2_1 A differ by a factor of two in rise g (2.37 against 4.75 at tt_025C_1v80). A path file gives the levels of the other inputs, which fix the state and so the sense, and ``opcorner path`` refuses a stage whose state has no model.
     - unit tests ``LeNonUnate.SensesKeptApart`` and ``Picks.SlowestSideBySenseEitherOrder``; validate in CI; both mixed chains pass xnor2_1 in both senses in ``opcorner chains``
   * - 3.3
     - mux2i_1 was out of the tt_025C_1v80 Liberty file (pin S) but stayed in the model file, so a path through it, or an h that needs its capacitance, would use a value that validation rejected.
     - serious
     - validate moves a cell left out of a corner's Liberty file out of that corner's model file (``le.left_out_cells``). Every pin in the model file carries its rise and fall capacitance as the Liberty file writes it.
     - unit tests ``LeLeftOut.CellMovesOutOfTheModel`` and ``LeFiles.GarbledModelSectionFails``; unit tests ``PathFile.CellsAgainstTheModelFailWithTheirLine`` (a left-out cell) and ``PathDelay.LeftOutAndMissingModels``
   * - 3.4
     - A chain whose cell is left out of one corner's library would not be timed by OpenSTA, so a timed-path gate would pass without running.
     - serious
     - ``opcorner chains`` fails on a chain whose cell is left out of the corner's library or model file, naming the cell, and a listed miss does not excuse it. No chain is skipped. The calculator's gate against the chains is not built, because today it could not run on the chains that cross left-out rise models, and it stands under ``project:path_slew_term``.
     - unit test ``Chains.LeftOutCellFails``; ``opcorner chains`` in CI
   * - 3.5
     - The g and p check compared the line through the fit points with the line through all six runs. On a bent curve the two differ even when the model meets every run (0.03 for inv_2, up to 0.07 to 0.11 for xnor2_1 rise with an inv_2-like bend), so the check measured curvature rather than error.
     - minor
     - g and p are the weighted least-squares line through the model's own values at s_ref over the thirteen fit and validation efforts, and validate fits the same line through the runs at the same efforts. The largest difference is 0.013 in g and 0.023 in p (mux2i_1 S rise/negative_unate at tt_025C_1v80). The straight line's second look at h = 5 is reported and not held, because it measures curvature (inv_2 A fall is 6.9% over the line there, while the model meets the run within 0.7%). The g-swap fault still fails on its nor2_2 rows.
     - unit tests ``LeChecks.LineLimitThroughCompare`` (just inside and just past 0.05 in g and in p) and ``LeFit.AllEffortsLineOnConvexPoints``; the g-swap fault in signoff
   * - 4.1
     - A path through a22oi_1 B1 with A1 and A2 tied low, timed by ``opcorner path`` with a model of one state per input (A1 high, picked by the largest rise plus fall delay): the stage rises in 185.9 ps in the model and 134.3 ps in the circuit at tt_025C_1v80, and the calculator gives no error. mux2i_1 A0 wins that pick by 3.5%, so it can flip between corners.
     - serious
     - Every side state of every input is swept in the fanout jobs and has its own model per output edge, named by the edge and the state's condition (``rise/!A1&!A2&B2``) and keyed ``model:CELL/CORNER/PIN/EDGE/STATE`` when it misses. In the fanout benches at s_ref and h = 4 the B1 rise models give 158.4 ps at A1 = A2 = 0 and 212.8 ps at A1 high at tt_025C_1v80. A path file gives the side-input levels of every stage on a pin of several states, and ``opcorner path`` fails on a stage without them, with levels that do not sensitise the pin, or with a state whose model is left out, naming the stage and listing the pin's states. g and p are reported at the state of largest rise plus fall delay in the capacitor sweep at s_ref and h = 4, per sense on a non_unate pin, and that state is the same at the three corners in the run of commit 1a51928.
     - unit tests ``Picks.ReportedStateOfAUnatePin`` (unequal sums in both orders, a tie), ``LeFiles.GarbledModelSectionFails`` ``PathDelay.A22oiTakesItsOwnState`` and ``PathDelay.StatesThatThePinLacks``; validate of every state in CI; both mixed chains in ``opcorner chains``, while the calculator's chain gate stands under ``project:path_slew_term``
   * - 4.2
     - The mixed chain at another side state as the proof that OpenSTA takes the conditional groups: the two states of mux2i_1 A0 differ by 7.9 ps (fall) and 18.6 ps (rise), which moves an eight-stage chain by 1 to 3%, inside the 10% gate, so a wrong group would pass.
     - minor
     - ``sta/chain.tcl`` reports each stage's arc delay, slew and load, and ``opcorner chains`` holds every stage of every chain to the written table of its tied state at that slew and load within 0.1 ps. All 516 stages lie within 0.0002 ps. With the two mux2i_1 A0 ``when`` strings swapped in a copy of the tt_025C_1v80 library, every chain stays within 10% while the mux2i_1 stage misses its table by 12 to 20 ps.
     - unit tests ``Chains.SwappedWhenFailsTheStageCheck``, ``Chains.StageTableByHand`` and ``LibertyWriter.OpenStaTakesTheTiedState``; ``opcorner chains`` in CI
   * - 4.3
     - The kit median with conditional groups: signoff compares every group with the kit's one table per pin, so the faster states' groups count 30 to 46% off. On a sample of a22oi_1, mux2i_1 and xnor2_1 the median went from 9.9% to 14.8%, and the library's was expected near 12 to 14% against 7.88%.
     - minor
     - None for the bound of 25% for plain netlists, which holds. Measured on the libraries with one conditional group per side state, the median at tt_025C_1v80 was 11.85% over 6,516 entries of the six cells (cell_rise 11.13%, cell_fall 13.68%, rise_transition 12.31%, fall_transition 10.13%), and is 11.64% over 6,732 entries with buf_2. The guide gives the figures per class with the spread between states.
     - signoff's reference check and the per-class histograms in CI
   * - 4.5
     - buf_2 in every library while the locked limits file lists six cells: signoff's liberty check would fail each library on a cell that is not listed.
     - minor
     - signoff/opcorner.toml adds buf_2 with a ``[[cell]]`` entry. Included files add up, so the locked file stays as it is. The first whole signoff run with buf_2 judged it in every library (liberty 75 of 75 items against 66, arcs 744 of 744 against 717).
     - ``signoff run`` in CI
   * - 4.4
     - The budget row claimed 2.5 to 5 times from the step, but the 5 was inv_2 from 3 ps to 50 ps. From today's 6 ps only nand3_1 was measured (2.55 times). The 3 ps runs of the new step check were in no row.
     - minor
     - The budget is measured rather than scaled. The 2-core CI run of every change records its stage times, with the step check in a row of its own, and the per-job table gives the fanout jobs before and after the sweep of every side state (see "Job costs and CI time"). The run of commit 4f8665d took 43.6 minutes, of which 29.8 minutes characterisation against the design's 20 and 7.4 minutes the step check.
     - 2-core CI with its per-job table in "Job costs and CI time"
   * - 4.6
     - A mixed chain through seven cell kinds with xnor2_1 in both senses needs eight stages, not six, and the budget counted four chains per corner where there are now five.
     - minor
     - The mixed chains have eight stages, and the chain job simulates five chains per corner in one deck, in two transients (the ring slew and 4 s_ref), each with a rising and a falling edge. It took 14.6 to 19.0 CPU-seconds per corner on 8 cores.
     - unit test ``ChainJob.RepositoryChains``; the chain job's line in "Job costs and CI time"
   * - 31
     - With the driver waveform, each step of the s_ref fixed point closed only about three quarters of its gap. From 20 ps, three iterations ended 2.8 ps short of the fixed point at tt_025C_1v80 (69.4, 80.1 and 82.9 ps), and the reference job stopped on its convergence check.
     - serious
     - The fixed point starts at 80 ps x 1.80 V / VDD and takes five iterations. The last step was 0.016 ps at tt_025C_1v80 and 0.057 ps at tt_025C_1v40.
     - the reference job's convergence check at every corner in CI
   * - 32
     - The ring slew of inv_2, started from s_ref, closed about four fifths of its gap per step with the driver waveform, and four iterations left a step of 0.46 ps at 19.9 ps, over the 0.2 ps that the fixed point allows.
     - serious
     - The ring fixed point takes six iterations.
     - the fanout jobs of inv_2 and nand3_1 at every corner in CI
   * - 33
     - With the driver waveform s_ref grew by 17% (71.9 to 84.0 ps at tt_025C_1v80), so every settle time of 35 s_ref grew with it, and a nand3_1 sweep transient took 27% longer than before (58.7 against 74.6 CPU-seconds for the job on one core). The shape itself cost 2% against straight edges at the same s_ref. The 2-core CI run was estimated near its 60-minute budget.
     - serious
     - The sweeps and fanout benches settle for 30 s_ref, which keeps 2.5 ns at tt_025C_1v80 as 35 s_ref did before. Against 35 s_ref no figure of the nand3_1 sweep moved by more than 0.022 ps, and the job took 7% less time.
     - the rail check of every point in CI; the 2-core CI stage times in "Job costs and CI time"
   * - 34
     - The step check compared the configured 6 ps with half of it, which proves little once ngspice's error control sets the step on the edges. Between edges the 6 ps bound set most of the step count, and the 2-core characterisation took 40 minutes against its budget of 20.
     - serious
     - ``opcorner steps`` compares every job of its cells (s_ref, pin capacitances, sweep and fanout delays and slews, the driver waveform) with runs at a fixed 3 ps, within 0.1 ps or 0.5% (0.005 fF or 0.5% for a capacitance). Of the candidates 12, 25, 50 and 100 ps only 12 ps passed at every corner, with a worst share of 0.90 at tt_025C_1v40. From 25 ps on, the nand3_1 A rise slew at sqrt 2 s_ref into h = 1/4 at tt_025C_1v40 moved by 1.13 to 1.14 of its bound, because the samples inside the 63 ps output edge moved. The maximum step is 12 ps. Run over every cell outside CI, the check found mux2i_1 at tt_025C_1v80 over its bound (1.22 on the A0 delay at 8 s_ref into h = 1/4), and that miss stands in signoff/pending.
     - unit tests ``Checks.Steps*`` (just past each bound, worst in both orders, unpaired and non-finite records) and ``StepRecords`` (a missing job result); ``opcorner steps`` on inv_2 and nand3_1 at every corner in CI
   * - 35
     - A driver waveform cut into more points for a trial made an alter line of over 1,026 characters. ngspice 45 cut the line there and ran the rest, so the source lost its last points without an error, and a still longer line made ngspice hand the remainder to the shell.
     - serious
     - The session refuses any command of more than 1,000 characters with an error naming its length. The longest line the benches send today is a PWL alter of about 610 characters.
     - unit test ``Spice.SessionRefusesCommandsOverTheLimit`` (1,000 characters applied whole, 1,001 refused)
   * - 36
     - With h up to 16, the mux2i_1 S output at tt_025C_1v40 (fall delay up to 2.3 ns) still sat at 1.26 V of 1.40 V when the next edge came after 30 s_ref, and the rail check stopped the run. At 40 s_ref the run passed the rail check, yet its h = 16 delays were still 12 ps (5.3 times the step check's bound) short of those at 80 s_ref.
     - serious
     - A pin's fanout transient settles for the longer of 30 s_ref and 1.6 times its slowest delay plus slew in the capacitor sweep at the largest load and 4 s_ref, scaled by its largest capacitance over Cin_cell. That gives 60 s_ref for mux2i_1 S there, where the figures lay within 0.20 of the step bound of those at 80 s_ref.
     - unit test ``FanoutSettle.TailRuleAgainstTheFloor``; the rail check of every fanout point in CI
   * - 5.2
     - The 2-core CI after extraction: the budget used stale CPU shares, and with the measured shares (fanout 1,496, capacitor 1,383, pins 648 CPU-s) and the trial's factors the run would take 60 to 63 min at 12 ps, 64.5 to 68 min with more fit efforts. A finer plain step for mux2i_1 costs 1.29 times.
     - serious
     - No finer plain step. Every transient forces its steps to 10 ps from each input edge until every measured node has passed its last threshold, and takes 50 ps between edges, through ngspice's step callback. The capacitor bench holds the grid's seven copies and alters their loads for the unseen points. From an empty cache on 8 cores the characterisation took 2,452 CPU-s against 3,267 at 12 ps on the same machine (0.75, with four more fanout efforts): capacitor 0.35, pins 0.82, fanout 1.08. The goal of 0.6 is not met, because the fanout jobs are set by ngspice's error control on their 17 spread edges. The pinned 2-core CI of commit 30b5b41 took 32.1 minutes, of which 20.0 minutes characterisation, against 41.6 and 28.2 minutes at 12 ps.
     - the per-kind table and the 2-core CI stage times in "Job costs and CI time"
   * - 5.3
     - inv_2 A rise at tt_025C_1v40: the cubic's figure (6 of 174 over) came from a cubic fitted at each fanout slew, while the plan fits it at s_ref and leaves the other slews to Q.
     - serious
     - The output-slew core is a monotone cubic in ln h through the runs at s_ref, with Q on the other slews. On a 12 ps run of 8767a3d it left 6 of 174 models over at the validation efforts (worst 1.41), and inv_2 A rise at tt_025C_1v40 met the bound (0.58). The bend study put 10 models over at h = 32/3, so the fit efforts gained 6 and 12 and the validation efforts became 3/8, 3/4, 3/2, 3, 5, 7, 10 and 14. Two a22oi_1 rise models still miss at h = 10 (+6.13% and +5.71%) and stand in signoff/pending.
     - unit tests ``LeCubic.*`` (knots met, a steep step stays monotone, the first and last interval by hand, a kink that h ln h misses, garbled knots); ``opcorner validate`` in CI; the bend study in the user guide
   * - 5.5
     - The netlist fault's build runs ``opcorner run``, whose validate exits 1 whenever the copy's misses differ from signoff/pending, so a listed nor2_2 row that the longer PMOS moves fails the build instead of the arc.
     - minor
     - The fault's build runs ``opcorner run --no-pending``, which prints every miss and leaves its arcs out without comparing the misses with signoff/pending. CI's own ``opcorner run`` and ``opcorner validate`` keep the comparison, and ``validate`` refuses the flag.
     - unit test ``Commands.PendingComparisonSkippedOnlyByRun``; the netlist fault in every signoff run
   * - 5.7
     - "Every written cell" in the step rule lets a cell left out of the Liberty escape the step check, yet its listed error comes from those runs.
     - minor
     - The step settings must hold every characterised cell. ``opcorner steps`` over all seven cells at the three corners from an empty cache held every job with 10 ps forced and a 50 ps maximum step, worst 0.70 of the bound (buf_2 capacitor job at tt_025C_1v40). The mux2i_1 A0 delay that missed at a plain 12 ps (1.22) moved by 0.46, and its pending row came off.
     - ``opcorner steps`` over every cell at every corner, outside CI, recorded in config/opcorner.toml; inv_2 and nand3_1 in CI
   * - 37
     - With ngspice's step callback installed, ngspice 45 aims the step before the stop 1.1 delmin short of it and takes that sliver alone. The nand3_1 capacitor bench at tt_025C_1v40 at a 50 ps maximum step rejected the sliver down to "timestep too small", at the stop of its first transient.
     - serious
     - The session ends that step four rounding errors short of the stop, which ngspice takes as the stop, and splits any step that it shortens evenly, so that a step aimed at a source corner still ends on it (a stretch that began at an unrounded edge time once left 1.7e-18 s before the rounded corner, with the same error).
     - unit tests ``Spice.NgspiceSliverBeforeTheStop`` (tests/cases/ngspice_sync, the sliver with a callback that changes nothing) and ``Spice.ForcedStretchesCoverBothEdgesAndTheSlowestLoad`` (no sliver in the session)
   * - 38
     - The chain job drives five chains from one transient, each with its own falling-edge time. A stretch that had to close before the next edge of any source stopped the chain job at tt_025C_1v40: the edge that began at 7.83 ns was still moving when another chain's falling edge began at 7.96 ns.
     - minor
     - A stretch stays open until the next edge on one of its own nodes.
     - unit test ``Stretch.ChainsOfOneTransientKeepTheirOwnDeadlines``; the chain job at every corner in CI
   * - 5.1
     - ``opcorner ring --corner tt_025C_1v80 --cell inv_2 --stages 11`` against the ring job: the ring and chain jobs were planned with the kit's plain netlists while every other job moves to the extraction, so predictions from extracted models against plain rings would come out 14 to 28% long.
     - serious
     - The ring job, like the chain job, takes its cells from the worker's cell views, the same as every other job, so its deck and cache key follow the netlists in use. It simulates an 11-stage ring of inv_2 and one of nand3_1 per corner, and ``opcorner rings`` holds the predicted periods to it within 10% in CI: +0.26 to +1.90% at the three corners on the plain netlists.
     - unit tests ``RingJob.*`` (cycles 10 to 20, 0.1% just inside and just past, 20 crossings refused) and ``RingGate.*`` (10.1% and 9.9% both ways, the worst ring in both orders, a missing or garbled rings.json and a cell the model lacks); the ring gate in CI at every corner
   * - 39
     - OpenSTA 3.1.0 took slews from groups whose ``when`` tied inputs made false; chain_least_slew_states missed 10% at tt_025C_1v40.
     - serious
     - ``disable_false_when`` disables those groups; each stage's input slew is held to its own group's.
     - ``Chains.DisablingFalseGroupsGivesTheOwnGroupsSlew``; fault ``chain_false_when_kept``
   * - 40
     - With side inputs held by ``set_case_analysis``, OpenSTA 3.1.0 also took the slews of the held pins' arcs, and a chain missed 10% after ``disable_false_when``.
     - minor
     - The instruction covers only ties in the netlist.
     - none, a document change
