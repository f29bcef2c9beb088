Design review
=============

jointdelaywatch characterises sky130_fd_sc_hd cells from their Magic extractions with ngspice, writes Liberty, and reports the arcs that move when a model file, an ngspice option or a corner changes, and it computes the low-voltage delay of an eight-stage path by the operating-point method. Before any design work the plan went to reviewers who saw only the statement of work and the plan, and the table below gives each fault they found with its failing case. Rows 1 to 10 are the findings of the Design review of the architecture, and rows 11 to 13 come from a second reading of the plan in which nothing was simulated. Rows 14 to 17 come from probes of the landed bench with damaged inputs, each run on a copy of a built checkout. Rows 18 to 22 come from a reading of the landed code and Liberty against the kit, with the midpoints of row 19 simulated. Rows 23 to 27 were found while the remaining four cells were built, by runs of the bench and of signoff. Rows 28 and 29 come from the repair of the rc extraction, measured on the layouts and in runs of the bench. Rows 30 to 37 come from independent simulations of the library of commit e5b669c, from findings 17 and 18 of the review of the plan's repair (rows 32 and 35), and from the second simulations that the repair added. Rows 38 and 39 come from probes with damaged inputs and from finding 20 of that review. Rows 40 and 41 are findings 23 and 25 of the review of the second repair round, which the bench met, and rows 42 and 43 were found while the bench was built. Rows 44 to 46 come from independent runs against the library of commit 0da13c3 and from the seeds of signoff's arcs check.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One corner of eight cells costs about 40 core-minutes (about 3500 transients from an empty cache), so four corners take 80 minutes on the two CI cores against a 45-minute line.
     - high
     - CI builds the fixed sample named in ``signoff/ci.toml``, and all four corners are built and signed off by ``signoff/sky130hd.toml`` through ``make release-check``. Budgets are given in core-minutes and measured by the issue that builds each part.
     - ``signoff/ci.toml`` builds tt_025C_1v80 only, and the budget is measured in the budget note.
   * - 2
     - The stage runs of one supply sum to 544 (4N + 1 over eight stages) plus 400 for the fit checks, about 950 rather than 600, and twice that with the falling launch. The 800 path Monte Carlo transients at about 1.5 s each were in no CI line.
     - medium
     - Runs are counted per supply and launch edge, and their core-minutes are measured and entered in the budget table.
     - not built yet
   * - 3
     - A worst-delay fault caught on three cells needs ``fails = "arcs"``, and the copy then resimulates every arc of every corner on one core, about twice the main run's arcs time.
     - medium
     - Each fault is aimed at one cell or one command (``fails = "arcs:CELL/*"``), and the faults check has its own budget line.
     - The worst-delay ``[[fault]]`` in ``signoff/ci.toml`` is aimed at o211ai_2 and its check took 20 s in the two-core CI run of the budget note. Because the library writes ``when`` groups for that cell, signoff's arcs check accepts a when-less delay of any side state, so the fault is caught by ``jointdelaywatch worst-check`` and the arcs catch stands in ``signoff/pending``.
   * - 4
     - A standard deviation from 1000 samples has a standard error of 2.24%, so a correct geometry misses a 3% window with probability 0.18 and nine geometries all pass with probability 0.17. The 97.7% point of 50 unpaired stage samples is uncertain by about 5% at 0.9 V against a 3% bound.
     - medium
     - Ten thousand samples per geometry at the operating point bring the standard error to 0.7%. The fit check is paired, and each of the 50 samples must agree within 3%.
     - not built yet
   * - 5
     - The four w = 0.36 NMOS of dfxtp_4, one of them the slave pass gate on CLK to Q, are special_nfet_01v8 devices that draw vth0 (14.4 mV), voff (30.1 mV) and toxe (1.5%) and never set ``delvto``. A sigma step on ``delvto`` finds zero while the kit Monte Carlo still varies them.
     - medium
     - Each device gets one variable per mismatch term of its model, with sigmas from the kit's expressions, set through a subcircuit wrapper rendered at run time for special_nfet_01v8. A model with unmapped terms stops the run with its name.
     - not built yet
   * - 6
     - With a 2 ps maximum step the nand2_1 fall delay at 1.8 V was 77.058 ps at reltol 1e-4 and at 1e-2, and with a 10 ps step the largest move was 0.19 ps, so the planted reltol change went unseen. Options given as ``option`` commands were also dropped by ``reset``.
     - high
     - Each edge is its own short transient with a maximum step of a twentieth of the output transition (within 0.64% of a fine reference), and options are ``.option`` cards. The diff prints every changed input with the largest move it caused, and the step is not loosened to make the plant show.
     - Options are ``.option`` cards in ``templates/arc.sp``. The 77.058 ps and 0.19 ps come from the reviewer's runs in finding 6 of the Design review of the architecture, and the 0.64% from the planning measurement on the rc clkinv_8 that the finding and the architecture give. None of them was rerun here. Our own measure of the step control is the ``jointdelaywatch step-check`` run in the step control note, with a worst error of 0.30% on the c extractions. The reltol plant is ``tests/bench.rs`` (``reltol_plant_names_reltol_with_its_largest_move``), run by ``make bench``: on clkinv_8 and nand2_1 reltol 1e-2 moves no delay or slew past its tolerance (the largest 0.468 ps, 0.94 of it) and one energy by 8.77%, and the test checks the reltol line and that one value (bench note, runs at commit dec1b60). The diff's unit tests in ``src/bench/diff.rs`` check that a changed input is printed with its largest move when nothing passes (``changed_input_below_tolerance_is_printed_and_passes``).
   * - 7
     - A clkinv_8 midpoint that misses by 0.72 ps at tt stays out of the index, but with ss swapped in it misses by 0.81 ps and is added. The eight-point row is then compared by position with the baseline's seven, and the wrong-corner fault meets a failure to run instead of a catch.
     - medium
     - A diff simulates exactly the baseline's index with refinement off, and a table whose index differs is reported on its own line with its cause. Tests cover one extra index point in both orders.
     - ``jointdelaywatch baseline`` reruns the library's index points with refinement off and writes that run, and ``diff`` reruns exactly the baseline's points and cells. ``tests/bench.rs`` (``extra_index_point_in_either_baseline_is_an_index_change``, one more slew point in the old and in the new baseline through ``compare``; ``ss_for_tt_names_the_section``, the ss swap compared point for point) and the unit tests of ``src/bench/diff.rs`` (``extra_index_point_in_either_run_is_an_index_change``, ``index_point_moved_with_the_same_count_is_an_index_change``). The 0.72 ps and 0.81 ps come from the reviewer's runs in finding 7 of the Design review of the architecture and were not rerun here.
   * - 8
     - Setup entries of dfxtp_4 at -5.9 ps and -14.5 ps give 2% tolerances of 0.12 ps and 0.29 ps, below the 0.5 ps bisection step, and one flipped step would be flagged as a move.
     - medium
     - Bisection runs to 0.25 ps, and the constraint tolerance is 2% or 1 ps, whichever is larger.
     - ``src/characterise/constraint.rs`` bisects to 0.25 ps (``RESOLUTION``) and reports the passing end of the bracket. ``tests/constraint.rs`` (``setup_entry_against_the_waveform``) reads CLK to Q at 1.0997 times settled at the reported setup and 1.1014 times 0.5 ps earlier. The diff's constraint tolerance of 2% or 1 ps is tested just inside and just past both limits in ``src/bench/diff.rs`` (``tolerances_just_inside_and_just_past``). No constraint is in the bench's sample, so no rerun of the flop has been compared.
   * - 9
     - At 0.9 V a nand2_1 drives a second one (3 fF each, 0.12 ns ramp, nominal 420 ps and 1401 ps). A 2-sigma shift on the first input NMOS adds 171 ps to it and 181 ps to the second through its slower edge, which stage fits at nominal input slew do not see, and D_2 comes out low.
     - high
     - Each stage's delay and output slew are fitted against its own variables and its input slew, and the slew is carried from stage to stage in the operating-point search. The fitted stage delays are compared with those recorded by the path Monte Carlo.
     - Not built yet. The delays come from the reviewer's runs on the kit's nand2_1 in finding 9 of the Design review of the architecture and were not rerun here.
   * - 10
     - At 0.9 V nand2_1 rising into mux2i_1 S (4.65 fF plus 2 fF) has a slew of 1.92 ns, past the last index point at 1.5 ns. On that edge S to Y takes 2.12 ns, on a ramp of equal slew 1.71 ns, and OpenSTA extrapolation gives about 1.69 ns, 20% short.
     - medium
     - The 0.9 V slew index extends past the largest slew of the path, and the 0.9 V library carries driver waveforms taken from a real cell of that corner, which signoff also reads (see row 12). The OpenSTA comparison prints the error of each stage.
     - Not built yet. The slews and delays come from the reviewer's runs in finding 10 of the Design review of the architecture and were not rerun here. The ramp in that run had a slew of 1.95 ns. A later section of the same review gives 1.31 ns for this edge when o211ai_2 C1 drives it at stage 7, on schematic netlists.
   * - 11
     - Constraint tables are 3 by 3 and their budget of about 430 runs (4 tables of 9 points at 12 bisection steps) leaves no off-grid point, and only one setup point gets a second simulation. A hold table 20 ps optimistic midway through the last data-slew interval passes the rough signoff comparison and ships, against a bound of 5% or 2 ps.
     - high
     - Setup, hold, minimum pulse width and internal energy are simulated directly at off-grid points on both axes, including the last interval, and gated at the specification's bound of 5% or 2 ps (5% for energy). A constraint grid gains points where it misses.
     - The case holds for the plan, which gives one second simulation at one setup point and none for hold, pulse width or energy. The constraints and power are now built (the note on clock, three-state and constraint arcs), with one second simulation of a setup entry and one of an energy point, and signoff finds the cell working at each constraint it tries and disturbed 30% short of it. The direct runs off the grid are not built yet and stand in ``signoff/pending``.
   * - 12
     - The 0.9 V library has one driver waveform from a buf_1 output, shaped by the slow tail of the hvt PMOS, while falling edges come from the NMOS and lack that tail. Shape alone moved a delay by 24% at equal slew (2.12 ns against 1.71 ns), signoff reads the same waveform and agrees, and the 10% path check over eight stages can hide an error of that size in one arc.
     - high
     - Separate rising and falling waveforms are taken from buf_1 at that corner and referenced by ``driver_waveform_rise`` and ``driver_waveform_fall``. One arc per input edge is checked against a run driven by a real cell.
     - The case holds. In ``tests/cases/review/driver_edges_0v90.sp`` a buf_1 at 0.9 V driving nand2_1 A and 2 fF rises with a slew of 1.87 ns and falls with 0.42 ns. From 50% to 90% the rising edge takes 0.94 of its slew and the falling edge 0.68, against 0.67 for a straight ramp. The waveforms are not built yet.
   * - 13
     - Stage 7 of the eight-stage path is nand2_1, which is outside the six specified cells and was added only for mapping. Every path check would pass on a path other than the one specified, and changing it after Milestone 2 repeats the stage fits, the Monte Carlo runs at both supplies and launch edges, and the baselines.
     - medium
     - Stage 7 becomes o211ai_2 C1 to Y, which inverts and gives a rising output as nand2_1 did, and the edges of the other stages are unchanged. nand2_1 stays in the library for Yosys mapping.
     - The case holds against the statement of work, which asks for a path built from the six cells. Not built yet, because the path comes later.
   * - 14
     - A cache entry cut by six bytes (``truncate -s -6``) still had the right number of rows, so ``4.369`` was read as a value. A ``rise_transition`` of 4369000000 ns was written, refinement added an index point on it, the run ended with exit 0, and a rerun kept the entry. A row cut to one value made the run panic.
     - high
     - An entry carries a title, its point and value counts and the SHA-256 of its text, and is written to a file of its own name and renamed. Every lookup checks the whole entry, and one that is short, garbled or does not match is named, discarded and simulated again.
     - ``tests/damage.rs`` (an entry cut in a number, a changed digit, a row cut to one value, each rerun compared by digest with a clean run's Liberty), ``tests/runner.rs`` (five kinds of damage on one entry) and the unit tests of ``src/run/cache.rs``.
   * - 15
     - A result line ``RESULT 0 nan inf`` was parsed as valid, and ``worst::slowest`` on ``[NaN, 0.2, 0.1]`` returned 0, so NaN could reach the Liberty.
     - medium
     - A value that is not finite is an error of its point, and so is an output slew that is not positive. ``worst::slowest`` fails on a value that is not finite, and the Liberty writer refuses one.
     - ``spice::tests::values_that_are_not_finite_fail``, the unit tests of ``src/characterise/measure.rs`` and ``src/characterise/worst.rs``, and ``tests/liberty_write.rs``.
   * - 16
     - nand2_1 described with the function ``(A&B)`` was written as ``positive_unate`` with exit 0, every point read from the cache. The measures took the first crossing in either direction, and the cache key did not depend on the expected edge.
     - high
     - Each measure takes the crossing on the edge that the function and sense give, and that edge is part of the deck text, so the cache key changes with it. The output must start and end within 10% of the rails of that edge. A wrong function fails with the arc, its input edge and the expected output edge named.
     - ``tests/damage.rs`` (``wrong_function_fails_with_the_arc_named``) and the rail cases just inside and just past 10% in ``src/characterise/measure.rs``.
   * - 17
     - Two ``jointdelaywatch liberty`` runs at once in one checkout both used ``build/runs/w0``, so one run's deck and log overwrote the other's and ``runs/failed/`` kept the other run's log.
     - medium
     - A run holds a lock on its build folder (``build/lock``, released by the operating system when the process ends), and a second run stops at once naming the holder. The run folders, with ``runs/failed/``, are cleared when a run starts.
     - ``tests/damage.rs`` (``second_run_in_one_build_folder_is_refused``, a second run started while the first simulates) and ``lock::tests``.
   * - 18
     - ``templates/capacitance.sp`` took the charge between two settled states over the whole swing, which is the same for both edges, so ``rise_capacitance`` and ``fall_capacitance`` came out within 1.3% of each other (clkinv_8 A 22.15 and 22.15 fF, the kit's 21.58 and 18.84 fF). The AC test measured the same settled quantity and could not see it.
     - medium
     - Each edge's capacitance is the charge into the pin while the input edge moves, at the middle slew and load of the kit index of the pin's first arc, and ``capacitance`` is the mean of the two. clkinv_8 A is now 21.74 and 20.36 fF.
     - ``tests/capacitance.rs``: buf_1 A against a constant-current drive (ramp 2.229 and 2.005 fF, current drive 2.228 and 2.095 fF, bound 6%, swapped edges miss by 10%), and nand2_1 A on a 1.5 ns edge against the AC mean (2.483 and 2.482 fF against 2.486 fF). Every pin against the kit is in the capacitance note, from the sample written at commit 9fc29b0.
   * - 19
     - Refinement probed midpoints only on the middle and last line of each axis and never rechecked intervals made at the last depth. Midpoints outside the index missed the bound of 2% or 0.8 ps in 11 of 12 side states at the smallest load of 0.0005 pF. ``tests/refinement.rs`` on the sample written at commit 1d3fd83 gives o211ai_2 A1 to Y cell_fall at 0.4665 ns as 122.97 ps in the table against 126.58 ps from ngspice, and buf_1 A to X cell_rise as 122.00 ps against 125.26 ps.
     - high
     - Midpoints are probed on the first, middle and last line of each axis. Intervals made at the last depth are probed once more, and a miss left there is printed and listed in ``build/runs/summary.txt``. From an empty cache the four cells take 4260 points instead of 3344 and 31 more core-seconds (the budget note).
     - ``tests/refinement.rs`` (both points against ngspice on the committed sample, now 126.58 and 125.26 ps, because 0.4665 ns became an index point), ``tests/damage.rs`` (``misses_left_by_the_depth_limit_are_printed_and_summarised``), and the midpoint tests of ``src/kit/grid.rs``. The two-core CI run of the budget note, at commit 92e1acd, leaves no miss.
   * - 20
     - Seven tests could not fail for their bug: the worst-check limit cases sat at 40 ps, where 5% and 2 ps are equal; interpolation was tested with equal fractions on both axes; the header without thresholds failed on ``leakage_power_unit`` first; no case had unequal thresholds or a derate other than 1; ``WHEN_SPREAD`` had no case; ``step-check`` never failed; and the mapping tests asserted only that the command failed.
     - medium
     - Each test now sits where its own term governs or its bug shows, and asserts the message of the failure it expects. ``step-check`` fails when a cell's worst error is past 1%. Reading a header now also checks that thresholds lie between 0 and 100, that each lower slew threshold is below its upper one, that the derate is positive and that the driver waveform increases.
     - ``tests/worst_check.rs`` (4.99 and 5.01 ps below 100 ps, 1.99 and 2.01 ps below 20 ps, each in both orders), ``grid::tests::off_grid_unequal_fractions_in_the_last_interval``, ``tests/kit.rs``, ``tests/thresholds.rs`` (clkinv_8 at 30/70 and 10/90 with a derate of 0.6 against crossings taken from ``wrdata``: 81.43 against 81.56 ps delay and 221.42 against 221.13 ps slew on the rising input, where swapped thresholds give 111.76 ps and a derate left out 132.68 ps), ``tests/when_groups.rs`` (1.99% and 2.01%), ``flow::tests::step_error_just_past_the_bound_fails`` and ``tests/map.rs``.
   * - 21
     - The Liberty had no ``max_transition`` on output pins, no ``cell_footprint`` and no ``driver_waveform_rise`` or ``driver_waveform_fall``.
     - low
     - Output pins carry ``max_transition`` equal to the last slew index of their arcs, cells carry ``cell_footprint`` (the name less its drive strength), and input pins name the library's waveform (``ramp``) for both edges.
     - ``tests/liberty_write.rs`` (``output_limits_and_input_waveforms_are_written``, ``footprint_drops_the_drive_strength_only``), and signoff's liberty check of the CI sample.
   * - 22
     - The extraction note gave a kit median of 6.32% over 5316 entries where CI reported more entries and another furthest cell, and the figures of rows 6, 7, 9 and 10, the planted fault's figure in the pending list, the reset cost in the budget and the header read time in the README named no run.
     - low
     - Each figure names the run that made it or the review it was taken from. The extraction note is brought up to the current run.
     - The extraction note now gives 6.36% over 6680 entries (buf_1 furthest at 10.1%) from ``signoff run signoff/ci.toml`` on the sample of commit 9fc29b0, and 14.28% over 6004 entries for ``rc`` from a clone of commit 3485cad. Rows 6, 7, 9 and 10 name finding 6, 7, 9 or 10 of the Design review of the architecture as the source of their figures. The pending row of the planted fault gives 81.84 ps from ``signoff run signoff/ci.toml --only arcs`` on a copy of commit 07fc4e4 with the fault applied. The budget note gives the reset cost from the two decks in ``tests/cases/budget/`` (1.9 s with ``alter`` and 3.1 s with ``reset``, medians of three runs), and the README gives the header read time with its command and commit.
   * - 23
     - ngspice's ``compose`` reads its values as one expression, so ``1.8e-1 -1.8e-1`` became one difference. A deck vector holding a negative value came out shorter than its points, and each later point read past its end (``Warning: upper limit 10 should be 9``).
     - high
     - Every deck vector goes through ``measure::compose``, which puts a negative value in parentheses. The disable deck no longer needs a negative vector.
     - ``measure::tests::negative_deck_values_stay_values_of_their_own``, and ``tests/constraint.rs``, whose bisection decks carry negative offsets and agree with the waveform test.
   * - 24
     - After an edge, an internal node of o211ai_2 (A1 rising with A2 low) keeps drawing a small current long after the output has settled. An energy run that waits for the supply current to fall to a share of the charge never ends, and one that doubles until the charge stops moving keeps gaining with each doubling.
     - medium
     - The energy run is doubled, at most six times, until the supply current is 0.1% of its peak. What flows later is the approach to the new state's leakage and is left to leakage. Row 46 replaced this rule, because the current cut off was energy of the edge.
     - ``tests/power.rs`` (the peak share just inside and just past its limit, both signs, and the hand integration of one nand2_1 point), and signoff's energy items, within 1.0% of ours on every cell but fa_2 COUT, whose shared event signoff compares with our half of it (``make signoff`` at commit e8a61d0).
   * - 25
     - Yosys's ``dfflibmap`` did not take dfxtp_4 as a flip-flop while Q's function was written ``(IQ)``, so the accumulator could not be mapped ("D flip-flops are not supported").
     - medium
     - Functions are written as the cell description gives them, with no parentheses added.
     - ``tests/map.rs`` (``accumulator_maps_its_register_onto_our_flop``) and ``make map``, which maps the adder and the accumulator onto every library built.
   * - 26
     - With the default gmin of 1e-12 S, nand2_1 with A high and B low leaks 8.457 pW in ngspice, against 0.1656 pW at 1e-15 S and 0.1571 pW at 1e-18 S (signoff's leakage item and our library, ``make signoff`` at commit e8a61d0). Nearly all of it is gmin across the junctions.
     - medium
     - The leakage deck sets ``gmin`` to 1e-18 S and averages the currents over the second half of a 10 ms hold. The arc, energy and constraint decks keep the corner's options.
     - ``tests/power.rs`` (``nand2_leakage_agrees_with_an_operating_point``), and signoff's leakage figures at 1e-15 S, 0.1% to 23% above ours, the most in the quietest states (``make signoff`` at commit e8a61d0).
   * - 27
     - A resistor that kept the floating output of ebufn_2 at the other rail before the enable edge drew a steady current from the enabled driver for the rest of the run, so the enable energy never settled.
     - low
     - The floating output's level is set with ``.ic`` at the operating point.
     - ``tests/three_state.rs`` (the enable delay and slew of the switch buffer against its RC), and signoff's enable delays of ebufn_2, within 3.9% of ours (``make signoff`` at commit e8a61d0).
   * - 28
     - In ``rc`` mode Magic 8.3's ``extresist`` gives a net's resistor nodes capacitance to substrate that adds up to the net's whole coupling, and ``ext2spice`` writes the coupling capacitors as well. With the recipe of commit e5b669c, nand2_1 Y carried 1.88 times its ``c`` capacitance (the ``.ext`` file's six ``cap "Y"`` lines and the ``rnode "Y*"`` capacitances both sum to 499.62 aF). Inner nets lost their coupling and their own capacitance to substrate (buf_1 a_27_47 596.2 aF against 768.2 aF).
     - high
     - ``extract --mode rc`` takes every capacitor once from the ``c`` extraction of the same layout and keeps ``rc``'s devices and resistors. An inner net's capacitors are spread over its resistor nodes by the capacitance that ``extresist`` gave them. The body networks are shorted, because the body label marks an arbitrary point of a well that the row's tap cells tie. The mended ``rc`` misses the kit median at 11.65% and the bench stays on ``c`` (the Extraction note).
     - ``tests/extraction.rs`` (``rc_nets_carry_the_capacitance_of_c``: every net of nand2_1 and fa_2 within 1% of ``c``), the unit tests of ``src/kit/extract.rs`` (placement by weight, the north-west corner split in both orders, a missing net, a resistor node coupled elsewhere, a net without node capacitance, garbled values), and the runs of the Extraction note, whose ``rc`` library gives nand2_1 A 2.111 fF against 2.131 fF on ``c``, and clkinv_8 and nand2_1 1.70% and 13.62% from the kit's tables.
   * - 29
     - Through the supply resistors of an ``rc`` netlist ngspice resolves no current of a few fA. With every input low, o211ai_2 drew 0 A from VPWR at ``.op`` against 13.6 fA on ``c`` (the runs of the Extraction note), and the first ``rc`` library run, with the extraction code of commit 1b7c9a2 and leakage still on the ``rc`` netlist, stopped at 11 leakage states of o211ai_2 whose ground return did not agree with the supply draw.
     - medium
     - Leakage is simulated on the ``c`` netlist that ``extract --mode rc`` leaves in ``build/extracted/lumped/``. Its devices are the same, and at DC the resistors carry only the leakage. A ``c`` extraction removes it, and a netlist whose first line names no mode is refused.
     - ``tests/extraction.rs`` (``leakage_of_an_rc_cell_reads_its_lumped_netlist``: the deck and cache inputs of an ``rc`` cell, the file removed by a ``c`` extraction, and both refusals), and the ``rc`` run of the Extraction note, whose leakage passed on every cell.
   * - 30
     - The when-less transition tables held the transition of the side state with the largest delay at each point, not the largest transition. In the sample of commit 8713585, ``worst-check`` with transitions finds 13 such tables of fa_2 and mux2i_1, and mux2i_1 S to Y fall_transition at 1.5 ns and 30.2 fF held 240.7 ps where the slower state gives 420.6 ps. The table also jumped where the slowest state changed.
     - high
     - Each table of a when-less group, and of a clock or three-state arc with several states an edge, takes its own largest value over the side states at each point. ``worst-check`` also fails when a when-less transition is below its largest side state.
     - The unit tests of ``src/characterise/flow.rs`` (unequal transitions in both orders, a table whose largest state changes inside it in each of the four tables, a value that is not finite), ``tests/worst_check.rs`` (a transition just past and just inside 5% and 2 ps, with the larger state first and second, and a group without a transition table), ``worst-check`` on every library that ``make check`` builds, and the planted worst-delay fault.
   * - 31
     - The disable time ran from TE_B's 50% point until Z had moved 10% of the supply under a 100 kohm pull, so it was mostly the pull's RC. It grew with load from 0.19 to 1.59 ns where the kit's tables lie between 37 and 160 ps and are nearly flat in load, and its cell_fall went to −94.7 ps at a 1.5 ns TE_B edge. ``disable-check`` puts the sample of commit 1d6b7e8 217.1 ps (cell_rise) and 168.2 ps (cell_fall) from the kit at the median.
     - high
     - Z is held by a source 0.18 V inside the rail that A drives, and the disable time runs to the last time at which that source's current has fallen to 10% of its value before the edge. Held still, Z takes no current into any capacitance, so the time is the driver's own and needs only the cell's terminals. The kit's 7 by 7 index is kept. ``jointdelaywatch disable-check`` compares every disable table with the kit's, because signoff neither simulates disable nor puts it in its reference file.
     - ``tests/three_state.rs`` (ebufn_2 the same at 3.3 fF and 128 fF, and within 0.03 ps of a run at reltol 1e-6 with a fixed 1 ps step), the unit tests of ``src/characterise/measure.rs`` (hold level and current fraction just past their limits, a current that never falls to 10%, a current against the driver, a negative delay that passes), ``tests/disable_check.rs``, and ``disable-check`` in ``make signoff``: 5.1 ps and 14.3 ps at the median, −33.4 ps and +57.3 ps at worst, on the library of commit 8b3e569.
   * - 32
     - Finding 18 of the review of the repair's plan: in the switch buffer fixture the switch opens in one step at TE_B's 50% point, so a held source's current drops to zero at once and the method reads 0 ps whether the time is doubled, the current fraction is 90% instead of 10%, or the senses are swapped. The plan also made a negative disable time an error, which a correct build can give at the slowest TE_B edge.
     - high
     - A second fixture, ``tests/cases/three_state/release_buffer.spice``, gives the pull-up and pull-down their own control from TE_B through RCs of 20 ps and 70 ps, with a conductance that follows the control, so each sense releases at its own time in closed form. A point whose held current never falls to 10% fails, and a negative time alone does not.
     - ``tests/three_state.rs``: 60.322 ps against 60.331 ps (A high) and 165.768 ps against 165.788 ps (A low) at 0.0531 ns, within 1%, so a doubled time, swapped senses and a 90% fraction (−21.97 ps in a patched copy of the deck) all fail; and a copy whose pull-down ignores its control fails, naming the point.
   * - 33
     - The driver-off capacitance of ebufn_2 Z was measured with A low only (4.215 fF rising, 4.449 fF falling in the sample of commit 8713585). A connects or cuts off the inner node of the output stack, and small-signal AC at Z gives 6.39 to 2.28 fF across the swing with A low and 2.24 to 8.00 fF with A high. Taken over the 0.12 ns middle of the index, the charge also missed nodes that go on charging through on channels after the edge (A high 4.77 fF and 4.51 fF, against 5.12 fF by AC, in the scan of the special-arcs note).
     - medium
     - Z is measured in every state that turns its driver off, on a 20 ns edge that gives the settled charge, and each of ``rise_capacitance``, ``fall_capacitance`` and ``capacitance`` takes the larger state, because a bus sees whichever state the cell is in. The library now writes 5.245, 4.964 and 5.105 fF, all from A high.
     - ``tests/capacitance.rs``: the AC capacitance averaged over 37 biases against the charge for each level of A (A low 4.441 and 4.686 fF against 4.528 fF, A high 5.245 and 4.964 fF against 5.119 fF, bound 5%), and a hand integration of the current from ``wrdata`` on both edges with A high (within 0.1%, bound 1%); the unit tests of ``src/characterise/flow.rs`` (every driver-off state, the larger of each value in both orders, missing and not finite values).
   * - 34
     - Where one input edge switches both outputs of fa_2, the whole event's energy stood in each output's ``internal_power`` group. OpenSTA's ``report_power`` on one fa_2 with A toggling at 2e7 per second (B high, CIN low, 10 fF on each output, 53 ps edges) gave 1.417 uW of internal power, against 0.8205 uW from ngspice for ten periods of the same stimulus.
     - high
     - An input edge that flips several outputs, found from the cell's functions, has its energy written once, in equal shares in the groups of the outputs it flips. Every other event stays whole. The rule and its reason are in the special-arcs note.
     - ``tests/fa2_power.rs`` through ``make power`` after the library is built (``report_power`` 0.8095 uW and the held state's two groups 0.814 uW, against 0.8205 uW, bound 5%, on the library of commit 37102c7; it fails on the library before the split), the report parser's tests for a missing, garbled or doubled report, and ``tests/power.rs`` (the shared events of fa_2, shares that add to one in both orders, one-output cells, a two-output flop, and bad inputs).
   * - 35
     - Finding 17 of the review of the repair's plan: signoff compares each output pin's rise plus fall energy with the whole event's supply energy, so after a split one group of every shared fa_2 event would lie a factor of 2 below signoff's figure, and SIGNOFF PASS could not be reached.
     - low
     - The plan was to list those items under one 'tool:' row of ``signoff/pending``. The signoff installed here passes the split. Its item for fa_2 COUT from A in ``B&!CIN`` compares our 40.81 fJ with 81.64 fJ from the supplies for the whole event, so it shares the event between the outputs that switch. No row was added, because a row under which nothing fails must be removed. signoff draws one energy item an output pin, and in that run it drew no shared SUM event.
     - ``signoff run signoff/ci.toml`` in ``make check``, which ends SIGNOFF PASS with the split, and ``make power``, which checks the split whether or not signoff draws a shared event.
   * - 36
     - Setup was checked against a waveform read back from a hand deck, but hold and pulse width were only bounded by the settled CLK to Q. Moving the hold bisection's data edge by 68 ps (hold from −67.80 to −135.88 ps) or the high pulse's clock fall by 176 ps (176.16 to 352.24 ps) still passed every test.
     - medium
     - Hold, the high pulse and the low pulse, each stored level, get the setup check's treatment: a hand deck runs the flop at the reported value and 0.5 ps inside it, writes the waveforms with ``wrdata``, and the test reads CLK to Q from them, within 1.10 times settled at one and past it at the other. The deck's own edges are read back from the waveform, so a shifted edge is seen.
     - ``tests/constraint.rs`` (``hold_entry_against_the_waveform``, the four pulse tests, ``garbled_waveforms_fail``); with the two shifts applied to a copy, the hold test fails ("Q does not take or keep the new level at the reported value") and both high pulse tests fail 0.5 ps inside.
   * - 37
     - The constraint runs left the flop's history to the operating point. A node in the slave's pull-down stack floats and keeps its charge for nanoseconds, so the high pulse storing 0 read 121.38 ps with the deck's clock source and about 120.4 ps after a toggle, and a hand deck found the flop still working 0.5 ps inside it. The low pulse storing 0, the table's entry, moved by about 0.2 ps as the clock's high time before it went from 1 ns to 4.4 ns, and its hand deck read 1.1009 times settled at the entry. These figures come from ``tests/constraint.rs`` at commit cf63d2a and from standalone decks run on that code and not kept.
     - medium
     - Every constraint run starts from a toggled store and holds the clock for a fixed 5 ns before the measured edge, and the hand decks build the same history from the definition. No entry moved by more than 0.5 ps, and the constraint stage costs about 1.7 times what it did.
     - ``tests/constraint.rs``, whose six hand-deck cases pass at commit 67a6bf7 (the two that missed before now read 1.0997 and 1.0980 times settled at the value, and 1.1094 and 1.1026 inside), and the unit tests of ``src/characterise/constraint.rs``.
   * - 38
     - Probes of commit e5b669c with damaged inputs found three ways to a wrong Liberty with exit 0, and a full disk that was not named. Two whole cache entries of nand2_1 with the same point count, swapped, were read as each other's. The results of an ngspice on PATH that printed the real version but multiplied each result's first value by 7 were cached before that run failed at leakage, and the next run with the real ngspice read them. A device line of nand2_1 cut after ``pd=`` was simulated with the model's default w and l, and A to Y cell_fall at 1.5 ns and 0.5 fF came out at 144.07 ps (``tests/netlist.rs`` run on e5b669c) where the committed sample of commit e8a61d0 holds 18.72 ps. With the build folder on a nearly full tmpfs every point failed with "no result line", ``run.log`` was cut and the copies in ``runs/failed/`` were empty.
     - high
     - A cache entry holds its own key, and an entry that holds another key, or none, is named, discarded and simulated again. The key holds the version text and the SHA-256 of the ngspice executable that PATH gives, and both stand on the runner for the diff to name. Every transistor of an extracted netlist must carry w and l, and every parameter must be a number, or the netlist is refused with its file and line. ngspice's output comes to us through a pipe, and we write the log. A deck, log, copy or cache entry that cannot be written fails its points with the file and the system's reason. The tools are found, and ``--jobs 0`` is refused, before the last run's folders are cleared.
     - ``tests/damage.rs`` (``swapped_cache_entries_are_named_and_simulated_again``, ``results_of_another_ngspice_build_are_not_read``, ``run_without_ngspice_keeps_the_last_run_folders``, ``zero_jobs_is_refused``), ``tests/runner.rs`` (an unwritable deck, log and failed copy, each a link to ``/dev/full``, a cache write that fails, a runner of no workers), ``tests/netlist.rs`` (``device_line_cut_after_pd_is_refused_before_simulating``), and the unit tests of ``src/run/cache.rs``, ``src/run/spice.rs`` and ``src/kit/extract.rs``. Each of these command and runner tests fails on e5b669c.
   * - 39
     - Finding 20 of the review of the repair's plan: ``c`` and ``rc`` write the same file name from one script, so a manifest of layout and recipe digests alone still holds after a change of mode, and a manifest that refuses every netlist departing from it would make the diff fail to run on the fa_2 fault's edited netlist instead of naming it.
     - medium
     - The manifest records the mode, Magic's version and the digests of the layout, the recipe, the magicrc, the tech file that Magic names, the kit schematic, Magic's own outputs and each netlist written. A rerun skips Magic only when every entry holds, and otherwise extracts again and prints each entry that differs. A transistor without w and l is refused, and a well-formed netlist that departs from its manifest is characterised, printed and listed in the summary with both digests, on ``CellNet`` for the diff.
     - ``tests/netlist.rs`` (``change_of_mode_extracts_again_and_a_rerun_skips_magic``, ``edited_netlist_is_named_not_refused``, ``damaged_manifest_is_named_when_a_run_reads_it``), ``tests/extraction.rs`` (an edited netlist extracted again, a rerun that remakes the netlist from Magic's outputs, a damaged manifest, a changed recipe, the lumped netlist of ``rc``), and the unit tests of ``src/kit/extract.rs`` (each entry changed alone, ``c`` to ``rc`` and back, a damaged manifest).
   * - 40
     - Finding 23 of the review of the second repair round: a baseline line of cell, related pin, pin, table and ``when`` repeats for setup and hold of dfxtp_4, enable and disable of ebufn_2, and the two when-less groups by sense that the split of non-unate arcs brings, so a reader keyed on those fields refuses every diff or keeps one table of a pair.
     - medium
     - Each baseline line carries ``timing_type`` and ``timing_sense``, the key is those and the five fields, and a repeated key is refused by name.
     - The committed baseline of tt_025C_1v80 holds setup and hold, and enable and disable, as separate keys. The unit tests of ``src/bench/baseline.rs`` (``garbled_lines_fail_by_name_even_with_a_good_digest`` refuses a repeated key). ``bench::diff::tests::the_two_senses_of_an_arc_pair_by_sense_in_both_orders`` pairs the two when-less groups of mux2i_1 S in both orders, and fails on a copy whose key leaves out the sense.
   * - 41
     - Finding 25 of the review of the second repair round: the provenance named model files, netlists, ngspice, options and templates, but not the values the program renders into decks nor its own derivations, so a change of the energy window would be printed as unexplained, and a change landed with a template edit would be put down to the template.
     - medium
     - The inputs name the program's version, every value rendered into decks by family, and a definition tag for each method. A move is put down only to the inputs its table used, and a template or rendered value only where the table's decks changed, by a digest of its decks on each table line.
     - The unit tests of ``src/bench/diff.rs`` (``a_template_explains_only_tables_whose_decks_it_changed``, ``a_definition_explains_only_its_kind``, ``a_netlist_explains_only_its_own_cell``, ``unused_input_and_unrecorded_decks_are_named``). The first three were each seen to fail with their rule removed in a copy.
   * - 42
     - The ss section swapped in for tt could not run: BSIM4 prints ``Warning: Eta0 = -0.0286127 is negative.`` for a bin of clkinv_8's devices in the kit's ss cards at every analysis, and the runner took the line as an error of every point (the first ss rerun of the bench's sample, on the diff before commit f5b8653).
     - medium
     - That line, with a negative value, is not an error, because ngspice simulates with the card's value. Any other warning still is.
     - ``run::spice::tests::negative_eta0_of_a_model_card_is_no_error`` (a positive value, trailing text, a value that is not a number and another parameter still fail) and ``tests/bench.rs`` (``ss_for_tt_names_the_section``).
   * - 43
     - A run on given index points took each pin capacitance at the middle of the refined index instead of the kit's, so the baseline's second run simulated the capacitance again at another point than the library's.
     - low
     - The capacitance point is taken from the arc's kit grid whatever grid the run is given.
     - The unchanged rerun of ``tests/bench.rs``, whose every batch, capacitance included, comes from the cache.
   * - 44
     - Independent runs of the library of commit 0da13c3: mux2i_1 S to Y and fa_2 A, B and CIN to SUM were written as one when-less ``non_unate`` group, and OpenSTA applies such a table to both input edges. It timed mux2i_1 S rising to Y falling with the largest Y fall of every state, 184.1 ps at 0.1 ns and 10 fF against 116.7 ps in ngspice, and a 24-stage path of a 391-cell design ending in that arc came out 7.9% slow against its transistor-level run.
     - high
     - An arc whose side states give both senses gets one when-less group a sense, each table the largest over the states of its own sense, and ``worst-check`` compares each group with the states of its sense only, both ways, and fails a sense without a group of its own. The ``worst`` definition tag went to 2.
     - ``tests/sta_arcs.rs`` (``make power``): OpenSTA against a fixed-step deck of our own, with no pin cased, on mux2i_1 S rising to both Y edges and fa_2 CIN rising to both SUM edges, bound 5%, which fails on the library of commit d750559. ``tests/liberty_write.rs`` (two senses, each the slower at one point, in both orders), ``tests/worst_check.rs`` (by sense, crossed, one ``non_unate`` group, 5.01 ps above), and ``bench::diff::tests::the_two_senses_of_an_arc_pair_by_sense_in_both_orders``. The writer test fails on a copy that takes every state for each sense.
   * - 45
     - signoff's arcs check with seeds other than CI's failed ebufn_2 TE_B to Z three_state_enable in 4 of 7 seeds tried on the library of commit 0da13c3, always rise_transition at slow TE_B edges (133.5 ps written against 140.9 ps at 650.7 ps and 4.009 fF). Every point started from the settled operating point with ``.ic`` on Z alone, where the inner node of the pull-up stack (``a_320_309#``) sits at 0.48 V, while a hold of Z by another driver for about a clock cycle leaves it near 0.79 V.
     - medium
     - Z floats at the operating point, is pulled through a switch to its start level, held for a stated 2 ns and released. One hold session a side state and corner saves every free node, and every arc and energy deck of the enable arc starts from those voltages with ``.ic``. A missing, garbled or out-of-range node voltage fails, naming the node. The ``enable`` definition tag went to 2, and the hold template and values are inputs of the baseline.
     - ``tests/three_state.rs`` (``enable_of_ebufn_2_moves_with_the_hold_of_z``: holds of 0.8 and 1.2 times the stated one lie on either side of it, in the direction of the settled history; ``settled_history_of_ebufn_2_gives_the_fastest_enable``; ``enable_of_ebufn_2_after_its_hold_agrees_with_one_transient``: a hand deck that holds and releases Z in one transient at a 0.2 ps step, within 0.3 ps in both senses; ``missing_or_garbled_node_voltage_fails_naming_the_node``), each seen to fail on a copy that drops the inner nodes or ignores the hold. The switch-buffer and release-buffer fixtures still give their closed forms. ``signoff run signoff/ci.toml --only arcs --seed N`` passes for N = 101 to 108 on the library that ``make liberty`` built at commit 9de0a92, with every enable item within 1.7% of signoff's run. These seeds also passed before the hold, and they are not a CI gate.
   * - 46
     - Independent runs of the library of commit 0da13c3: the energy run ended when the supply current fell to 0.1% of its peak and subtracted the mean of the currents before the edge and at the end as leakage, so a slowly settling inner node was cut off and its current counted as leakage. mux2i_1 S to Y in ``!A0&A1`` at 10 ps and 13.3 fF gave 5.359 fJ where its whole tail gives 5.819 fJ (+8.6%), and dfxtp_4 CLK to Q fall_power at 546.6 fF gave 39.2 fJ where a fixed 1 ps run gives 59.5 fJ, because the preamble's unfinished current was taken as leakage.
     - high
     - The charge is integrated over 40 ns past the output's 50% point (four of the corner's coarse windows), the edge at its fine step and the rest on a run of at least 400 steps. The leakage subtracted is the final state's own, from an ``.op`` in the same deck seeded by ``.nodeset`` of every inner node from the run's last point, once a session and output edge, which must hold the output at the run's final rail. The end current must lie within a tenth of the window's mean current of that leakage, and the run summary prints the point furthest above it. The ``energy`` definition tag went to 2.
     - ``tests/power.rs`` (``energy_of_the_slow_buffer_is_its_rc_charge_over_the_window``: a buffer of ideal parts with a 10 ns and a 2 ns inner RC against its closed form, which the old rule fails; ``mux2i_energy_agrees_with_a_fixed_step_run_over_the_window``: 4.7321 against 4.7348 fJ at 0.482 ns and 12.8 fF; ``flop_operating_point_keeps_the_stored_level``, which fails unseeded; the limits just past each bound). Each was seen to fail on a copy with its rule undone. The preamble's own charge in dfxtp_4's fall entries at 546.6 fF stands in ``signoff/pending``.
   * - 47
     - OpenSTA adds Z's own capacitance to its net, which ebufn_2's tables held: bus stub 24.0% slow at 2f1e75b.
     - high
     - Tables index the whole net. signoff's Z items stand under ``tool:`` rows, which the reviewer called a work-round.
     - ``tests/sta_paths.rs``, ``z_net.rs``, ``bus_power.rs``.
