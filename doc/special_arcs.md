# Clock, three-state and constraint arcs, and power

The first four cells only needed combinational arcs. mux2i_1, fa_2, ebufn_2 and dfxtp_4 add the other arc types of the library, and every cell now carries leakage and internal power. This note describes how each of them is measured. Every figure in it comes from the committed sample, which `make sample` wrote at commit 1d6b7e8, and from `signoff run signoff/ci.toml --only liberty,arcs,logic,reference` on that library, unless a test is named.

## Arcs

The arcs of a cell come from its description in `cells/`. A combinational arc has one side state for each sensitising level of the other inputs, and each state is measured on both input edges. A clock or three-state arc has one input edge, and each of its side states gives one output edge.

| arc | timing_type, sense | side states | input edge | output starts |
|---|---|---|---|---|
| mux2i_1 A0, A1 to Y | combinational, negative_unate | 2 | both | at the other rail |
| mux2i_1 S to Y | combinational, positive_unate and negative_unate | `A0&!A1` (positive), `!A0&A1` (negative) | both | at the other rail |
| fa_2 A, B, CIN to COUT | combinational, positive_unate | 2 | both | at the other rail |
| fa_2 A, B, CIN to SUM | combinational, positive_unate and negative_unate | 4, alternating in sense | both | at the other rail |
| ebufn_2 A to Z | combinational, positive_unate | `!TE_B` | both | at the other rail |
| ebufn_2 TE_B to Z | three_state_enable, negative_unate | `A`, `!A` | fall | floating at the other rail, where a 2 ns hold left it |
| ebufn_2 TE_B to Z | three_state_disable, positive_unate | `A`, `!A` | rise | driven |
| dfxtp_4 CLK to Q | rising_edge, non_unate | `D`, `!D` | rise | at the other level, stored first |

An arc whose side states give both senses (mux2i_1 S, fa_2 A, B and CIN to SUM) is written as two when-less groups, one `positive_unate` over the states of that sense and one `negative_unate` over the others, as the kit writes them, and one group for each side state with its `when` and its own sense. Each table of a when-less group holds its own largest value over the states of its sense at each point, so a transition may come from another state than the delay beside it. A tool that reads only the when-less groups then never sees an output edge slower than the cell gives, and never sees one sense's edge under the other's.

We first wrote these arcs as one `non_unate` group over every state. OpenSTA applies a `non_unate` table to both input edges, so it timed mux2i_1 S rising to Y falling with the largest Y fall of every state, which comes from S falling in `A0&!A1`. At 0.1 ns and 10 fF on Y it gave 184.1 ps where ngspice gives 116.7 ps, and fa_2 CIN rising to SUM rising 587.4 ps against 259.5 ps. With a group a sense it gives 116.5 and 258.6 ps. These figures are from `tests/sta_arcs.rs`, which `make power` runs on the library just built, run on the library of commit d750559 and on the one that `make liberty` built from the commit that split the groups. When the transitions were taken from the state with the largest delay, `jointdelaywatch worst-check` found 13 when-less transition tables of fa_2 and mux2i_1 below a side state in the sample of commit 8713585, and mux2i_1 S to Y fall_transition at 1.5 ns and 30.2 fF rose from 240.7 ps to 420.6 ps with the change (`make liberty` at commit 85e9df0). OpenSTA times both senses of fa_2 SUM from each input, and only the positive sense of COUT (`tests/sta_senses.rs` with `tcl/arrivals.tcl`).

**CLK to Q.** Before the measured clock edge, a clock pulse stores the opposite of D, and D then moves to its level in the low phase. The pulse is a quarter of the corner's coarse window long (2.5 ns at tt_025C_1v80), and so is the low phase. Every measure starts after the preamble (`td` in the deck). The rising and falling tables come from the `D` and `!D` states.

**Enable.** Z floats while TE_B is high, and so does the inner node of the output stack that A connects to it (`a_320_309#`, between the TE_B-gated and the A-gated PMOS, before Z rises, and `a_392_47#` in the pull-down stack before Z falls). That node keeps the charge that Z's history left, and it moves the edge. On a bus another driver holds Z for about a clock cycle before ours takes over, so every point starts from such a hold. `templates/enable_hold.sp` lets Z float at the operating point, pulls it through a 1 ohm switch to the rail opposite the one that A drives, holds it there for 2 ns, a clock cycle of a fast design, and opens the switch. The deck saves the voltage of every free node at the release, Z and each inner net of the extracted netlist, and each arc and energy deck of that side state starts from those voltages with `.ic` and begins its TE_B edge 50 ps later. Z is held by a source, so the saved state depends neither on the slew nor on the load. One hold session a side state and corner serves every point, and no point pays for the hold at its edge's fine step. Each saved voltage must lie inside the rails within 10% of the supply, and Z within 0.1% of the supply of its held level. A missing, garbled or out-of-range voltage fails the run and names its node. A keeper resistor was tried before `.ic`, but it draws a static current from the enabled driver, which the energy deck then counts.

Before the hold was added, the tables started from the settled state, with `.ic` on Z alone and the inner node at its operating point. Before a rise that is 0.48 V, where the 2 ns hold leaves 0.79 V, and before a fall 1.41 V, where the hold leaves 1.15 V (the hold session's output, and a hand operating point of the settled state that was not kept). The settled state is the limit of an endless hold, the least likely history and the fastest edge. At TE_B 0.65 ns with 4.009 fF beside Z the two histories give:

| history | Z rising (A high): delay | rise_transition | Z falling (A low): delay | fall_transition |
|---|---|---|---|---|
| held 2 ns | 265.87 ps | 140.48 ps | 318.86 ps | 44.23 ps |
| settled | 275.52 ps | 133.39 ps | 324.08 ps | 43.06 ps |

The figures are printed by `tests/three_state.rs` (`settled_history_of_ebufn_2_gives_the_fastest_enable`) at commit 5a75627. The length of the hold matters less than holding at all. With A high, holds of 1.6 ns and 2.4 ns give delays of 265.37 ps and 266.27 ps, 10 ns gives 268.84 ps with a rise_transition of 138.10 ps, and 1 us gives 273.64 ps and 134.62 ps (a scan of the product's decks at commit 5a75627 that was not kept). Against the library that `make liberty` wrote before the change, `jointdelaywatch liberty tt_025C_1v80 --cells sky130_fd_sc_hd__ebufn_2 --jobs 3` at commit 5a75627 moves each enable table most at the slowest TE_B edge (1.5 ns) and the smallest load: cell_rise by −17.9 ps (−4.5%), rise_transition by +15.9 ps (+7.4%), cell_fall by −8.4 ps (−1.7%) and fall_transition by +2.1 ps (+3.7%). The TE_B internal power moves by at most −0.50 fJ (−1.8%). The hold session costs 0.5 to 0.6 s a side state, and a 40-point enable session takes 2.3 to 3.0 s with either history (ngspice runs of the decks of that commit on a shared machine, three to four of each).

The enable tables agree with a hand deck that holds and releases Z in one transient (see Checks), and `tests/z_net.rs` runs them at the net they stand for. signoff cannot run them there (see Load of Z).

**Disable.** Z is held by a voltage source 0.18 V (10% of the supply) inside the rail that A drives it to, and TE_B rises. The delay runs from TE_B's 50% point to the last time at which the source's current has fallen to 10% of its value before the edge. Held still, Z takes no current into any capacitance, so the source carries the driver's own current, and the time depends neither on the load nor on anything else we attach to Z. It needs only the cell's terminals. The tables keep the kit's index, although the load in it changes nothing (88.635 ps with A low and 21.734 ps with A high at 0.122 ns, with both 3.3 fF and 128 fF beside Z, in `tests/three_state.rs`). At a slow TE_B edge the driver can let go before TE_B reaches its 50% point, so a delay may be negative, as some of the kit's are. The check of every point requires the held level, a held current that flows the way the driver pushes, and a current that falls to 10% within the run. The transitions of a disable group are written as a scalar zero, because a released output has no edge of its own and OpenSTA wants the group.

We first timed disable until Z had moved 10% of the supply under a 100 kohm pull. That time was mostly the pull's RC, grew with the load, and lay far from the kit's tables, which are nearly flat in load. Two other definitions, the pull with no load and the current at the Z terminal, were tried on the extracted ebufn_2 in simulations outside the bench that were not kept, and both lay further from the kit's tables than the held current does. `jointdelaywatch disable-check` compares each disable table with the kit's at the kit's points, and gives the median size of the errors and the largest error with its sign:

| definition | library | cell_rise median / worst | cell_fall median / worst |
|---|---|---|---|
| Z moves 10% under a 100 kohm pull | the committed sample of commit 1d6b7e8 | 217.1 / +1494.2 ps | 168.2 / +1523.1 ps |
| the held current falls to 10% | ebufn_2 alone, `jointdelaywatch liberty tt_025C_1v80 --cells sky130_fd_sc_hd__ebufn_2` at commit ae0974c | 5.1 / −33.4 ps | 14.3 / +57.3 ps |

Both worst errors of the held current lie at the slowest TE_B edge, where our cell_rise stays near 126 ps while the kit's reaches 157 to 159 ps, and our cell_fall is −46.4 ps against the kit's −103.7 ps.

The coarse run finds the held current's fall from 90% to 10%, and the measuring run's step is an eightieth of it, a quarter of an edge's share. With an edge's share, the step check of `tests/three_state.rs` found ebufn_2 with A high at the slowest TE_B edge letting go 0.87 ps (1.9%) later than the reference with its fixed 1 ps step (−45.604 ps against −46.477 ps).

signoff does not simulate three_state_disable, so it is checked against hand calculations on a fixture (see Checks below).

**Load of Z.** The load index of every table of ebufn_2 Z is the whole net as OpenSTA sums it, Z's own driver-off capacitance included. This covers A to Z, the enable arc and Z's internal power. OpenSTA puts a driving pin's own capacitance into its net's load, for delay and for switching power, while the extracted netlist already holds Z's junctions. Each deck therefore hangs only the index less Z's written `rise_capacitance` (Z rising) or `fall_capacitance` (Z falling) beside the pin. An energy deck subtracts C·V² of the whole net where Z rises, which is what OpenSTA's switching power adds back. No net is lighter than Z alone, so the points of the kit's index below Z's own capacitance (3.25 and 4.01 fF) stand for Z alone and repeat its values. Z's two figures, 4.964 and 5.245 fF in the sample of commit df7dfe7, are points of each of these load indexes, so the bend at Z alone lies on the grid. The disable tables do not depend on the load and keep the kit's index.

`tests/sta_paths.rs` times a bus stub (buf_1 into ebufn_2, Z into one buf_1) and an enable path into a light bus in OpenSTA against ngspice, and `tests/bus_power.rs` weighs the stub's driver power the same way (see Checks).

signoff's arcs check hangs a table's index alone beside Z, so it runs each Z table about 5 fF heavy, and its Z items fail by up to 63% at light loads (`make signoff` on the library that commit 475f70c builds). They stand open under three `tool:` rows of `signoff/pending`, and `tests/z_net.rs` stands in for them. It runs each Z delay and slew table directly at three fixed points, one on the grid and two between grid points on both axes, and Z's energy at one point of each arc and edge, all at the net they stand for. The pending list refuses every other accuracy key (`src/bench/pending.rs`, `STANDS_IN`).

## Constraints

`templates/constraint.sp` finds each constraint of dfxtp_4 by bisection in the control script, one session a table. Each entry first runs with the data far from the clock and reads the settled CLK to Q. It then confirms that the far end of the search passes and the near end fails, halves the bracket with coarse runs down to 1 ps and with 2 ps steps down to 0.25 ps, and reports the passing end. Every run starts from the same history. A store pulse takes the new level, D moves back, and a second pulse stores the old level, so that the flop has just toggled whatever level the operating point gave it. The clock then stays low for 5 ns before a capturing edge, or high for 5 ns before a low pulse falls, because a floating node in the slave's pull-down stack keeps its charge for nanoseconds and the entries move with that time (a low pulse storing 0 by about 0.2 ps between 1 ns and 4.4 ns high). A bracket whose ends do not pass and fail as expected, a Q that does not start at the old level or does not reach the new rail, and a bisection past 60 runs are errors of the entry.

An entry passes when Q takes the new value with CLK to Q at most 10% over its settled value, the kit's `violation_delay_degrade_pct`. Setup is the time from D's 50% point to CLK's. Hold is the time from CLK's 50% point to the moment D leaves the level being stored. A high pulse stores on the edge that starts it and must survive the edge that ends it. A low pulse must let the master take the new D. Each pulse width is the larger of storing a 1 and storing a 0. The index is the kit's 3 by 3 grid of clock slew and data slew (0.01, 0.5 and 1.5 ns), which is too coarse for setup and hold: between its points they fail the bound of 5% or 2 ps (`signoff/pending`). The output carries the smallest load of the CLK to Q index.

| table (ns) | CLK slew | D 0.01 | D 0.5 | D 1.5 |
|---|---|---|---|---|
| setup, D rising | 0.01 | 0.0731 | 0.1835 | 0.2547 |
| | 0.5 | -0.0002 | 0.0990 | 0.1559 |
| | 1.5 | -0.0059 | 0.0879 | 0.1387 |
| setup, D falling | 0.01 | 0.1099 | 0.3311 | 0.6572 |
| | 0.5 | 0.0088 | 0.2241 | 0.5446 |
| | 1.5 | -0.0531 | 0.1595 | 0.4748 |
| hold, D rising | 0.01 | -0.0313 | -0.1288 | -0.1701 |
| | 0.5 | 0.0230 | -0.0678 | -0.1074 |
| | 1.5 | 0.0232 | -0.0653 | -0.1055 |
| hold, D falling | 0.01 | -0.0357 | -0.2376 | -0.4939 |
| | 0.5 | 0.0600 | -0.1448 | -0.4232 |
| | 1.5 | 0.1137 | -0.0886 | -0.3692 |

| min_pulse_width (ns) | CLK 0.01 | CLK 0.5 | CLK 1.5 |
|---|---|---|---|
| high pulse | 0.1760 | 0.3037 | 0.4304 |
| low pulse | 0.2253 | 0.4891 | 0.8921 |

The tables come from `jointdelaywatch liberty tt_025C_1v80 --jobs 2 --cells sky130_fd_sc_hd__dfxtp_4` at commit 67a6bf7. The toggled history moved no entry by more than 0.5 ps (hold, D falling, CLK 0.01 ns, D 1.5 ns, from -0.4934 ns). It puts the measured clock edge of every run at 6.6 ns (6.1 ns for a low pulse), and the constraint stage of that run took 226.1 s on two workers.

signoff found the cell working at each constraint it tried and disturbed 30% short of it (`make signoff` on the sample of commit d8dbf94):

| constraint | table | works at | disturbed at |
|---|---|---|---|
| setup, D rising, CLK 10 ps, D 500 ps | 183.5 ps | 193.2 ps | 128.4 ps |
| setup, D falling, CLK 10 ps, D 500 ps | 331.1 ps | 347.7 ps | 231.8 ps |
| hold, D rising, CLK 10 ps, D 500 ps | -128.8 ps | -119.0 ps | -170.4 ps |
| hold, D falling, CLK 10 ps, D 500 ps | -237.6 ps | -225.7 ps | -308.9 ps |
| high pulse, CLK 10 ps | 176.0 ps | 185.7 ps | 123.2 ps |
| low pulse, CLK 10 ps | 225.3 ps | 236.6 ps | 157.7 ps |

Its reference check puts our constraints 11.7% from the kit's at the median and does not judge them, because definitions differ.

## Pin capacitance

Input pins with a combinational arc are measured as the Pin capacitance note describes. The others have no output edge to follow: a clock pin, a flop's data pin and an enable pin are driven with every other input low (a flop's clock low, so that its master follows D), and the output of their first arc is loaded but not checked. A three-state output is measured with its driver off, driven alone with no load, in every state of the other inputs that turns the driver off (TE_B high with A low and with A high). Each of `rise_capacitance`, `fall_capacitance` and `capacitance` takes the larger of the two states, because a bus sees whichever state the cell is in. A connects or cuts off the inner node of the output stack, so small-signal AC at Z gives 6.39 fF at 0 V and 2.28 fF at 1.8 V with A low, and 2.24 fF and 8.00 fF with A high (`tests/capacitance.rs` at commit 85e9df0). After a fast edge those inner nodes go on charging through on channels, so Z is driven on a 20 ns edge, which gives the settled charge. At the 0.12 ns middle of the index it read 4.77 fF rising and 4.51 fF falling with A high, 7% and 12% below the AC figure averaged over the swing, in a scan of the product's capacitance session over edges of 0.01 to 20 ns that was run once on the code of commit 85e9df0 and not kept.

| cell | pin | rise (fF) | fall (fF) | kit rise (fF) | kit fall (fF) | signoff, charge over swing (fF) |
|---|---|---|---|---|---|---|
| dfxtp_4 | CLK | 1.934 | 1.697 | 1.848 | 1.701 | 2.034 to 2.037 |
| dfxtp_4 | D | 1.644 | 1.482 | 1.597 | 1.509 | 1.692 to 1.693 |
| ebufn_2 | TE_B | 4.165 | 3.936 | 4.410 | 3.755 | 4.181 to 4.233 |
| ebufn_2 | Z, driver off, A low | 4.441 | 4.686 | 2.754 (`capacitance` only) | | not compared |
| ebufn_2 | Z, driver off, A high | 5.245 | 4.964 | | | not compared |

The Z rows come from `tests/capacitance.rs` at commit 85e9df0, and the library writes 5.245 fF rising, 4.964 fF falling and 5.105 fF for `capacitance`, all from A high. Z's tables take these figures as part of their load index (see Load of Z). Our `capacitance` is 1.85 times the kit's. The kit gives no rise and fall values for it, and its figure is close to the AC value with the inner node cut off, so it may have been taken that way.

## Leakage

`templates/leakage.sp` holds every input state for 10 ms and averages the supply currents over the second half, because nodes between stacked off devices settle through leakage alone. The power is what VPWR and VPB deliver. The ground return must agree with it within 1%, and the second quarter of the hold with the second half, each within 1% or 2e-6 nW (about 1 fA), the floor that the quietest states of o211ai_2 need, where the inputs' own gate currents are a few per cent of 20 fA. A flop's state includes Q, which a clock pulse stores first. Outputs must sit at the levels that the function gives. The deck lowers `gmin` to 1e-18 S, because the default 1e-12 S across each junction adds picoamperes, fifty times the leakage of nand2_1 with A high and B low.

signoff compares three states of each cell at a gmin of 1e-15. In `make signoff` at commit e8a61d0 ours lie 0.1% to 23% below its values, the largest gaps in the quietest states (nand2_1 `!A&!B` 0.0176 pW against 0.0211 pW, o211ai_2 `!A1&!A2&!B1&!C1` 0.0238 pW against 0.0308 pW), which is the share of its higher gmin.

## Internal energy

`templates/energy.sp` drives each arc as `templates/arc.sp` does, with the same preamble and `.ic`, and integrates the VPWR current from the start of the measured edge to a fixed window past the output's 50% point. The energy is that charge times the supply, less the final state's leakage over the same time and less C·V² of the load where the cell charges it. A disable arc has no internal power, because its output has no edge of its own to time the window by.

The figures of this section come from the energy runs of `jointdelaywatch liberty tt_025C_1v80` at commits 8661319 and f0332ae, whose decks are the same, and from plain decks run beside them on that code (the 200 ns run-ons, the runs at a fixed 1 ps step, the timing of `reset`, and the runs with the seeds left in place), which were not kept. The 5.359 fJ is the library of commit d750559.

The window is four of the corner's coarse windows (`window_ns`), 40 ns at tt_025C_1v80, so a corner with slower devices gets a longer one. After an edge, inner nodes that settle through nearly off devices draw current long after the output has switched, and that current is energy of the edge, not leakage. In mux2i_1 with A0 low and A1 high, S rising at 10 ps into 13.3 fF, the supply still draws 1.24 nA at the end of the window, against a final leakage of 11 pA. The earlier rule ended the run when the current had fallen to 0.1% of its peak (here at 60 nA) and subtracted the mean of the currents before the edge and at the end as leakage, which gave 5.359 fJ where the window gives 5.815 fJ. Running on until the current reaches the final leakage is not practical, because that takes the leakage deck's milliseconds.

The window leaves the rest of the tail out. Over the 1248 points of the eight cells at tt_025C_1v80, the current at the window's end lies a median 0.74 nA and at most 3.84 nA above the final leakage, a median 31 and at most 219 times that leakage. At two points we ran on for another 200 ns with a 1 ps step. mux2i_1 as above draws 0.142 fJ more, 2.4% of the 5.84 fJ in its window, and still 176 pA at the end. o211ai_2 with A2 falling in `!A1&B1&C1` at 10 ps into 134 fF, the point furthest above its leakage, draws 0.46 fJ more, 1.5% of 29.8 fJ. Every run prints the point whose end current lies furthest above its final leakage, and the run's summary repeats it. A point fails when its end current departs from the final leakage by more than a tenth of the window's mean current (or 1 pA), which at tt_025C_1v80 reaches 3.6% at most (mux2i_1). Under trap the ringing of clkinv_8 and nand2_1 fails it at 52 of their 96 points.

The final leakage comes from an operating point in the same deck, with the input and the ties at their final levels. Every inner node of the netlist (Magic names such as `x1.a_27_47#`) and every output is seeded by `.nodeset` from the last point of the run over the window, so that a flop keeps the level it stored. dfxtp_4 with CLK high has two operating points behind its master's off gate, and unseeded it finds Q low after Q has risen. New seeds need `alterparam` and a `reset`, which costs about 0.075 s in these decks, a third of a point's runs. The final state depends on neither slew nor load, so the operating point is found once for each output edge of a session, from the first point of that edge, and every point's operating point must hold its output at the rail where that point's run ended. The seeds also set the next transient's initial operating point, so they go back to zero after each operating point. Left in place, they moved the second of two equal dfxtp_4 points by 0.2%.

The edge itself runs as before, at a twentieth of the output transition, to ten transitions past the 50% point. The rest of the window comes from the coarse run, which now covers the window with a maximum step of a 400th of its length (0.125 ns at tt_025C_1v80). With a 100th, an inner node that settles in 2 ns lost 1.5% of its charge. Against a run with a fixed 1 ps step over the whole window, mux2i_1 at the point above gives 5.815 fJ against 5.838 fJ.

The tables take every other entry of the kit's 7 by 7 index, both ends included, so each table simulates 16 of its 49 points. A combinational arc with several side states gets one `internal_power` group a state with its `when`. Clock and enable arcs get one group, because each of their states gives one output edge.

An input edge that flips several outputs is one event, and its energy is written once in all, an equal share in the group of each output it flips. The events are found from the functions. A combinational edge flips each output whose function differs at the input's two levels in that side state, and a clock edge flips every output that shows the flop state. In fa_2 these are the edges of A, B and CIN where the other two inputs differ, which flip COUT and SUM, so each of their groups holds half. The edges where the other two inputs agree flip SUM alone and stay whole. Each output's own deck gives the whole event with that output loaded and the other unloaded, and the two figures of one event agree closely (A in `B&!CIN` at 10 ps and 0.5 fF gives 81.63 fJ in COUT's deck and 81.73 fJ in SUM's), so the groups add up to the event once. We split equally because a power tool weighs each output's group by that output's transitions, and in a shared event each output makes one.

OpenSTA 3.1.0 does not weigh an output's groups by their `when` where the related pin is in the output's function. Each group of that pin gets the same weight, whatever the levels of the side inputs, so `report_power` on fa_2 averages the four states of SUM from A even with B and CIN held. Before the split it gave 1.417 uW of internal power for one fa_2 with A toggling at 2e7 per second, B high, CIN low, 10 fF on each output and 53 ps edges, where ngspice gives 0.8205 uW. COUT's groups alone gave 0.809 uW, because both of their states are shared events, and SUM's gave 0.608 uW, because two of its four states flip SUM alone at half the energy. With the split it gives 0.8095 uW, 1.3% below ngspice, and the two groups of the held state add up to 0.814 uW (`make power` on the library of commit 37102c7).

signoff's energy figures agree with ours within 1.0% on every cell (dfxtp_4 Q from CLK 108.8 fJ against 108.8 fJ). For outputs that switch together it accepts an equal share of the whole event, and fa_2 COUT from A in `B&!CIN` holds 40.81 fJ against its 81.64 fJ for the event (`signoff run signoff/ci.toml --only arcs` with the split). It draws one energy item an output pin, and that run drew no shared SUM event. Before the per-state groups, the when-less fa_2 SUM group from CIN held the mean of four states, 59.16 fJ, and signoff's state gave 79.54 fJ, a ratio of 1.34 against its bound of 1.35.

## Checks

signoff compares constraints, capacitance, leakage and energy only roughly and does not simulate disable at all, so each of these gets a comparison of its own.

The figures are those that the named tests print with `--nocapture`: the rows of Z's net at commit 0b5930e, on the library that commit 475f70c builds, the constraint rows at commit 67a6bf7, the driver-off and when-less rows at commit 85e9df0, the disable rows at commit ae0974c, the fa_2 power rows at commit 37102c7, the enable history rows at commit 5a75627, the energy rows at commit f0332ae, and the others at the commits of the notes that first gave them.

| figure | second simulation or hand calculation | result |
|---|---|---|
| setup (`tests/constraint.rs`) | a hand deck runs the flop at the reported setup and 0.5 ps earlier, writes the waveforms with `wrdata`, and Rust reads CLK to Q from them | 1.0999 and 1.1016 times settled, at 183.48 ps (D rising, CLK 0.01 ns, D 0.5 ns) |
| bisection (`tests/constraint.rs`) | a range whose passing end cannot pass, and one whose failing end passes | both fail, naming the entry |
| constraint tables (`tests/constraint.rs`) | dfxtp_4's setup, hold and pulse-width tables characterised on a 2 by 2 grid cut from the kit's index (its first two clock and data slews), each entry found by its slews and edge in the final bracket of its own bisection, and each index against the kit's | every entry inside its bracket of at most 0.25 ps |
| hold (`tests/constraint.rs`) | a hand deck with the same history lets D leave at the reported hold and 0.5 ps earlier, writes the waveforms with `wrdata`, and Rust reads the CLK to D time and CLK to Q from them | 1.0976 and 1.1120 times settled, at −67.80 ps (D rising, CLK 0.5 ns, D 0.5 ns) |
| high pulse (`tests/constraint.rs`) | the same with a clock pulse of the reported width and 0.5 ps narrower at CLK 0.01 ns, for each stored level | storing 1: 1.0984 and 1.1045 at 176.01 ps; storing 0: 1.0997 and 1.1094 at 120.62 ps |
| low pulse (`tests/constraint.rs`) | the same for a low pulse after the clock has been high for 5 ns | storing 1: 1.0994 and 1.1015 at 183.64 ps; storing 0: 1.0980 and 1.1026 at 225.30 ps |
| enable (`tests/three_state.rs`) | the product's deck on a switch buffer of ideal parts (`tests/cases/three_state/switch_buffer.spice`), against ln 2 and ln 4 of the driver's RC | 36.01 ps against 36.04 ps, slew 72.00 ps against 72.09 ps |
| enable after the hold (`tests/three_state.rs`) | a hand deck that holds Z through a switch at the same times and releases it in the same transient, with no `.ic` between, at a fixed 0.2 ps step, at TE_B 0.65 ns and 4.009 fF; bound 0.5 ps | A high: 265.869 ps against 265.931 ps, rise_transition 140.483 ps against 140.218 ps; A low: 318.859 ps against 318.804 ps, fall_transition 44.228 ps against 44.144 ps |
| hold length (`tests/three_state.rs`) | the same point with A high after holds of 1.6 ns and 2.4 ns, each more than 0.1 ps from the stated hold's | delay 265.372, 265.869 and 266.270 ps, rise_transition 140.888, 140.483 and 140.227 ps |
| saved node voltages (`tests/three_state.rs`) | copies of the hold deck of ebufn_2 that lose, garble or misplace one node's voltage, or leave Z off its level | each fails, naming the node |
| three-state capacitance (`tests/three_state.rs`) | the buffer's own 2 fF on Z | within 1% |
| driver-off Z of ebufn_2 (`tests/capacitance.rs`) | small-signal AC at 1 MHz with Z biased at 37 points across the swing, averaged over the swing, for each level of A | A low: 4.441 and 4.686 fF against 4.528 fF; A high: 5.245 and 4.964 fF against 5.119 fF; bound 5% |
| driver-off Z edges (`tests/capacitance.rs`) | a hand deck drives Z up and down on the same waveform with A high, writes the current with `wrdata`, and Rust integrates it over each edge | 5.245 and 4.964 fF against 5.245 and 4.964 fF; bound 1%, and the edges lie 5.5% apart |
| when-less transitions (`tests/worst_check.rs`, and `worst-check` on every library built) | hand-written Liberty with a transition 5.01 ps below a 100 ps state and 2.01 ps below a 20 ps state, with the slower state first and second | each found, and 4.99 ps and 1.99 ps pass |
| when-less groups by sense (`tests/worst_check.rs`) | Liberty written in the test with two states of each sense, each sense the slower in one cell, listed in both orders; the same with each group holding the other sense's worst, with one `non_unate` group, and with a delay 5.01 ps above its slowest state | the first passes; the others fail, naming 180.0 ps above, the senses that lack a group, and 5.0 ps above |
| arrivals through both senses (`tests/sta_arcs.rs`, `make power`) | OpenSTA on one mux2i_1 and one fa_2 with no pin cased, 0.1 ns edges and 10 fF on each output, against a deck of our own at a fixed 1 ps step, the slower state of each sense; bound 5% | mux2i_1 S rising to Y falling 116.5 ps against 116.7 ps and to Y rising 293.0 ps against 293.9 ps; fa_2 CIN rising to SUM rising 258.6 ps against 259.5 ps and to SUM falling 468.0 ps against 466.9 ps |
| Z's tables at their net (`tests/z_net.rs`, `make power`) | a deck of our own at a fixed 1 ps step with the index less Z's own capacitance beside Z, the enable arc after the same 2 ns hold, at 0.0531 ns and 10.67 fF (a grid point), 0.2 ns and 5.6 fF, and 0.9 ns and 37.7 fF (both between grid points on both axes); bound 5% or 2 ps | 24 delays and slews within 1.84% (enable cell_rise at 0.9 ns and 37.7 fF, 625.72 ps against 637.46 ps); on the library from before the change 22 of them fail, by up to +151.5% |
| Z's energy (`tests/z_net.rs`) | a plain deck at a fixed 1 ps step whose supply current is integrated to 40 ns past Z's 50% point, less the final leakage and C·V² of the whole net where Z rises, at 0.0531 ns and 5.907 fF; bound 2%, which twice the value or the other edge's value must miss | A to Z rise_power −4.8313 fJ against −4.8365 fJ, fall_power 18.7586 fJ against 18.8628 fJ; enable rise_power 9.6671 fJ against 9.6571 fJ, fall_power 27.4283 fJ against 27.6100 fJ |
| paths through Z (`tests/sta_paths.rs`, `make power`) | OpenSTA in max- and min-delay analysis on the bus stub and on an enable path into a light bus (a second, disabled ebufn_2 and one buf_1 on Z), both Z edges at 20 ps and 800 ps inputs, against ngspice on the extracted cells with linear input ramps; bound 10% | bus stub within 0.60% (A falling at 20 ps, 209.0 ps against 210.2 ps); enable path −8.25% at most (Z rising at 20 ps, 161.5 ps against 176.0 ps); on the library from before the change the bus stub gave +24.0% (227.9 ps against 183.8 ps) and the enable path +15.0% |
| driver power on the bus stub (`tests/bus_power.rs`, `make power`) | OpenSTA's internal plus switching power of the ebufn_2, A toggling at 1e8 per second with 53 ps edges, against the energy of its own supply over ten 20 ns periods in ngspice, less leakage; bound 5% | 1.9364 uW against 1.9446 uW (−0.42%); +47.4% on the library from before the change |
| decks of Z (`tests/three_state.rs`) | the load beside Z and the C·V² that the arc and energy decks of ebufn_2 render for each Z edge, at 10.67 fF and below Z alone | as Z's two capacitances give them |
| disable (`tests/three_state.rs`) | the product's deck on a buffer of ideal parts whose pull-up and pull-down each follow TE_B's complement through their own RC, 20 ps and 70 ps (`tests/cases/three_state/release_buffer.spice`), against τ·ln(10·sinh(x)/x) past TE_B's 50% point, with x the TE_B ramp over 2τ | 60.322 ps against 60.331 ps with A high, 165.768 ps against 165.788 ps with A low, at 0.0531 ns |
| held current that never falls (`tests/three_state.rs`) | a copy of that buffer whose pull-down ignores its control | fails, naming the point |
| disable of ebufn_2 (`tests/three_state.rs`) | the product's deck again at reltol 1e-6 with a fixed 1 ps step, at the fastest and slowest TE_B edge of the index | within 0.03 ps, the most at 1.5 ns with A high (−46.449 ps against −46.477 ps) |
| leakage (`tests/power.rs`) | nand2_1 `A&!B` against a plain `.op` run | 1.57111e-4 nW against 1.57199e-4 nW |
| energy over the window (`tests/power.rs`) | mux2i_1 S rising in `!A0&A1` at 0.482 ns and 12.8 fF, against a plain deck with a fixed 1 ps step whose supply current Rust integrates to 40 ns past Y's 50% point, less the final leakage from a plain `.op` | 4.7321 fJ against 4.7348 fJ, end current 1.2423 nA against 1.2438 nA, leakage 11.079 pA against 11.079 pA; the earlier rule gave 4.4279 fJ |
| energy of a slow inner node (`tests/power.rs`) | a buffer of ideal parts whose inner node charges through a known RC while A is high and which then leaks 0.5 uA (`tests/cases/energy/slow_buffer.spice`), against C·V² of its pin and of that node less what lies past the window, at 10 ns and 2 ns of RC | 324.28 fJ against 324.46 fJ and 329.81 fJ against 330.40 fJ; a cut-off at 0.1% of the peak with the mean leakage would give 11.4% and 3.6% less, and the earlier deck refused the 10 ns node and gave 1.2% less at 2 ns |
| flop's final state (`tests/power.rs`) | dfxtp_4 CLK to Q in both states, with and without the seeds, and a second point after the first's operating point | seeded, the operating point holds Q where the run left it and the second point agrees exactly; unseeded, the state with Q rising fails |
| internal power of fa_2 (`tests/fa2_power.rs`, `make power`) | OpenSTA's `report_power` with A toggling at 2e7 per second, B high, CIN low, 10 fF on each output and 53 ps edges, against the supply energy of the same ten periods in ngspice, less the loads' C·V² and the leakage; bound 5% | 0.8095 uW against 0.8205 uW |
| shared events (`tests/power.rs`) | the outputs that each edge of fa_2 flips, from the functions, and shares that add up to one event with unequal deck figures in both orders | as the functions give |

## Weaknesses

- signoff cannot check Z's tables at the net they stand for, so `tests/z_net.rs` stands in with three fixed points a table, where signoff draws a grid point and a point between grid points anew with each seed.
- Z's rise_power is negative at light nets (−4.83 fJ at 0.0531 ns and 5.907 fF, `tests/z_net.rs` at commit 0b5930e). The written `rise_capacitance` comes from the driver-off state with A high, where the inner node of the pull-up stack joins Z, so it exceeds what Z's junctions take from the supply on a driven rise, and OpenSTA's switching power counts that capacitance in full.
- The enable path of `tests/sta_paths.rs` lies 8.25% fast with Z rising at a 20 ps input, inside its 10% bound (on the library that commit 475f70c builds). In that path the other driver holds Z from the operating point and kicks it to −0.115 V as it lets go, while our tables start from a 2 ns hold at 0 V. In scratch decks on the same library and netlists that were not kept, holding Z at 0 V until 50 ps before the edge took the TE_B to Z stage from 136.1 ps to 125.8 ps, and holding it for 2 ns from a floating start as our hold does gave 121.9 ps, against OpenSTA's 116.9 ps.
- The enable tables hold for one history, a 2 ns hold. A design whose other driver holds Z longer sees a later and steeper rise, up to the settled figures above.
- At the slowest TE_B edges our disable times stay near 126 ps with A low, where the kit's reach 157 to 159 ps, and with A high they fall to −46.4 ps against the kit's −103.7 ps. A run at reltol 1e-6 with a fixed 1 ps step gives the same, so the difference is one of definition or netlist, not of the step.
- The pulse-width runs drive D with the fastest slew of the index, because the pulse-width table has no data slew.
- The high pulse storing 0 and the setup entry pass their hand decks with little room, 1.0997 and 1.0999 times settled against 1.10, so a change of a few tenths of a picosecond in either deck would show there first.
- The energy groups of a shared fa_2 event hold half of each output's own deck, in which the other output is unloaded, so they add up to the mean of the two decks and leave out the other output's load. At 10 fF on each output this is 0.8% low.
- The energy window leaves the rest of a slow tail out, 1.5% and 2.4% more in the next 200 ns at the two points of the energy section.
- dfxtp_4's preamble leaves Q still rising into 546.6 fF when the measured clock edge starts, so the fall energies at that load hold about 3.3 fJ of the preamble's own charge, 5.6% of 59 fJ (3.1 uA flows at the start, in a run without the measured edge on the code of commit 8661319). The earlier rule subtracted half that current over the run as leakage, which put those entries about 19 fJ low (39.2 fJ against 59.1 fJ at 1.5 ns).
- OpenSTA does not weigh an output's internal power groups by their `when`, so `make power` also checks the two groups of the held state on their own (0.814 uW against 0.8205 uW).
