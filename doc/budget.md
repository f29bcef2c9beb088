# Budget

CI builds the eight cells at tt_025C_1v80 from an empty cache and signs them off. The two-core figures come from `.ci/run` on a clean clone of main, pinned to two cores with `taskset -c 0,1` so that `nproc` gives 2 as on a CI machine.

## Characterisation

The two-core figures below are the liberty stage of the CI run at commit d681b53 (see CI), taken from the times that `jointdelaywatch liberty` prints for each batch. The column before it is the same stage at commit 44e4d83, which ran with the earlier constraint runs and disable deck.

| batch | points | 2 cores | core-minutes (wall time on two cores) | 2 cores at commit 44e4d83 |
|---|---|---|---|---|
| pin capacitance | 40 | 4.8 s | 0.2 | 6.5 s |
| delay and slew tables, with refinement | 10820 | 494.8 s | 16.5 | 797 s |
| leakage | 52 | 2.8 s | 0.1 | 4.4 s |
| internal energy | 1248 | 112.2 s | 3.7 | 193.5 s |
| setup, hold and pulse width (six bisection sessions) | 48 | 165.7 s | 5.5 | 142.5 s |
| whole run | 12208 | 781.0 s | 26.0 | 1144.1 s |

Every batch but the constraints ran faster at d681b53, although nearly the same points were simulated with the same step control, so the machine of that run was probably faster than the one before. The constraint runs now start from a toggled store and a fixed 5 ns clock phase (see the special-arcs note), which took the whole-cell constraint test of `tests/constraint.rs` from 108.8 s at commit cf63d2a to 181.0 s at commit 67a6bf7, both run on this machine. The two extra pin capacitance points are the second driver-off state of ebufn_2 Z.

The constraint sessions run one table each, so on two cores the six tables take three rounds. The whole run takes 26.0 core-minutes at d681b53, against the plan's 20 for a corner of eight cells. The delay and slew tables alone take 16.5, because fa_2 has 18 side states and each of its SUM arcs keeps all four, and dfxtp_4's preamble makes every one of its transients about 5 ns longer.

The four-cell figures of the previous stage, for comparison:

| item | 8 cores | 2 cores |
|---|---|---|
| points simulated (four cells, tt_025C_1v80) | 4260 | 4260 |
| wall time of `jointdelaywatch liberty` | 53.4 s | 129.9 s |
| core time | 5.5 core-minutes (processor time) | 4.3 core-minutes (wall time on two cores) |
| core time a point | 0.078 s | 0.061 s |
| index points added by refinement | 57 | 57 |
| rerun with nothing changed (all from the cache) | 0.9 s | 0.6 s |

The eight-core column is `make liberty JOBS=8` on a clean clone of commit 92e1acd, timed with `/usr/bin/time` (user and system time, ngspice included). The two-core column is the liberty stage of the CI run at that commit.

A point is one input edge at one slew and load, run as two transients: the coarse run that sets the window and the step, and the measuring run (see the step control note). The plan counted 0.14 s for the measuring transient alone on the rc extraction of clkinv_8. The 4260 points are the 7 by 7 kit grids of 12 arc side states, both input edges, the refined rows and columns, the refinement midpoints, the last-depth probe and the 16 pin capacitance edges.

The load and the input edge of a point are changed with `alter`, which needs no `reset`. A `reset` costs about 0.07 s a point, because it builds the circuit again. We measured this on one 10-point session of clkinv_8 A to Y on the rc extraction, with falling input edges of 10 ps to 1.08 ns into 100 fF. The session was rendered from `templates/arc.sp` at commit e3bc530, and its load and input were then written as parameters so that the same deck can also run with `reset`. It is kept in two forms, `tests/cases/budget/clkinv_8_reset.sp` with `alterparam` and `reset` and `tests/cases/budget/clkinv_8_alter.sp` with `alter`, which differ only in their heading comments and in the lines that set the load and the edge. Both read the netlist that `jointdelaywatch --build build/rc extract --mode rc sky130_fd_sc_hd__clkinv_8` writes and the model cards that `jointdelaywatch section tt > build/rc/models_tt.spice` writes from the kit under PDK_ROOT. Run from the project root with `ngspice -n -b` on the extraction of commit 4bdd728, the median of three runs was 1.87 s with `reset` and 1.18 s with `alter`, and the two forms gave the same ten delays and slews to the last printed digit.

## Refinement on the first lines

Refinement probes each interval's midpoint on the first, middle and last line of the other axis, and probes the intervals made at the last depth once more. Before commit 9fc29b0 it probed only the middle and last lines and stopped at the last depth. We ran both from an empty cache at the same time on this machine, the old program (commit 1d3fd83) with `--jobs 3` and the new one with `--jobs 4`, and took the processor time of each run with `/usr/bin/time` (user and system, ngspice included).

| program | points simulated | index points added | processor time |
|---|---|---|---|
| commit 1d3fd83 | 3344 | 46 | 239 s |
| commit 9fc29b0 | 4260 | 57 | 270 s |

The first lines and the last-depth probe cost 916 more points and 31 core-seconds, about half a core-minute, for the four cells. The last-depth probe took 96 points and found no miss.

## Energy window

The energy runs now integrate over 40 ns past each output's 50% point and take the final leakage from a seeded operating point (see the special-arcs note). We timed the energy stage alone on this machine with `jointdelaywatch liberty tt_025C_1v80 --jobs 2`, each time on a copy of one build folder whose cache held every other stage's sessions but no energy session, so that every run simulated all 1248 energy points of the eight cells. The old program ran from a checkout of commit d750559, because the templates are read from the working tree. Runs in one row of the table ran one after the other, and the load of the machine changed between the rows. The new program ran at commit 8661319 in the first pair and at commit f0332ae in the second, whose decks are the same.

| pair | commit d750559, run cut off at 0.1% of the peak | commits 8661319 and f0332ae, 40 ns window |
|---|---|---|
| first | 130.0 s and 137.4 s | 145.3 s and 143.9 s |
| second | 170.5 s | 177.3 s and 150.7 s |

On this shared machine the two programs cost about the same: the window was 8% dearer in the first pair and the second pair spread too widely to tell. The window's coarse run takes at least 400 steps where the old one took 100, but it needs no doubled reruns, and the operating point with its two resets adds about 0.15 s for each output edge of a session. With the window run's step changed by hand to a 100th of its length, the stage took 117.0 s and 107.8 s in the conditions of the first pair, but that step lost 1.5% of the charge of an inner node that settles in 2 ns. The first run of commit d750559 from an empty cache took 178.5 s for the same stage and 1241.5 s for the whole liberty run. In the two-core CI run of commit a770d7e the stage took 130 s from an empty cache (see below).

## CI

The figures below come from `.ci/run` on a clean clone of main at commit f257be6, pinned to two cores, beside those of commits a770d7e, 5b407fb, cb3aa60, d681b53 and 44e4d83. At commit a770d7e a second `.ci/run` ran on the other six cores at the same time and took 15 min 40 s. At commit f257be6 the machine was otherwise idle, and the eight-core `.ci/run` just before it took 18 min 26 s.

| stage of `make check` | 2 cores at commit f257be6 | 2 cores at commit a770d7e | 2 cores at commit 5b407fb | 2 cores at commit cb3aa60 | 2 cores at commit d681b53 | 2 cores at commit 44e4d83 |
|---|---|---|---|---|---|---|
| test (Rust build from empty, with dependencies, and the tests) | 673 s | 558 s | 551 s | 584 s (build 192 s) | 245 s (build 132 s) | 255 s |
| liberty (extraction and characterisation, 12208 points; 12218 with the enable hold; 12458 with Z's own capacitance in the load index) | 1267 s (energy 170 s) | 963 s (energy 130 s) | 1188 s | 1279 s | 786 s | 1151 s |
| power (OpenSTA's `report_power` on one fa_2, from commit a770d7e its arrivals through mux2i_1 and fa_2, and from commit f257be6 its paths and power through ebufn_2 Z, against ngspice, with Z's tables at their net) | 110 s | 52 s | 29 s | 38 s | 28 s | |
| bench (the sample rerun against its baseline, and the bench's tests) | 178 s | 162 s | 143 s | | | |
| signoff, with the faults, `worst-check`, `disable-check` and `report` | 240 s (faults check 195 s) | 156 s (faults check 115 s) | 160 s (faults check 119 s) | 89 s (faults check 49 s) | 65 s (faults check 34 s) | 90 s |
| map (Yosys and ABC on the adder and the accumulator) | 3 s | 3 s | 2 s | 3 s | 6 s | 9 s |
| pending | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s |
| whole `.ci/run` | 41 min 11 s | 31 min 34 s | 34 min 33 s | 33 min 13 s | 18 min 50 s | 25 min 5 s |

At commit f257be6 the liberty stage simulated 240 more points than at a770d7e, all of ebufn_2, whose Z tables gained two load points. The energy batch took 170 s for 1280 points against 130 s for 1248, and the constraint batch 287 s for the same 48 points against 165.7 s at d681b53, so most of the growth of that run lies with the machine. The power stage grew by the 25 s of `tests/z_net.rs`, the 14 s of `tests/sta_paths.rs` and the 9 s of `tests/bus_power.rs`, each on one thread.

The tests of commit cb3aa60 that cost most on two cores are the constraint tests (232.8 s; the 2 by 2 table test alone took 159.2 s at commit 53682f2), the command-level damage tests (73.4 s) and the netlist tests (20.0 s). The liberty stage simulated the same 12208 points as at d681b53. nand2_1 alone, from an empty cache on the same two cores right after that run, took 20.3 s and 19.7 s with the binary of commit 4bdd728 and 20.6 s and 20.5 s with that of cb3aa60, so the changes between those commits cost about 2% and the rest of the difference lies with the machine.

## Bench

The bench stage of the two-core run at commit 5b407fb took 143 s, about 4.8 core-minutes against the plan's 3 for the bench tests. Its first rerun of the sample (clkinv_8 and nand2_1, 992 points from an empty cache) took 23 s, and `tests/bench.rs` took 115 s on two test threads. Four of its tests simulate: the reltol and ss reruns on both cells, and the model-file and trap reruns on nand2_1 alone. The baseline test characterises both cells again with refinement, because the stage's cache holds only the rerun's sessions.

The faults check grew from 49 s to 119 s. The wrong-corner fault makes the diff read the ss baseline, whose index points refinement chose at ss, so the copy simulates those points at tt before it compares.

Making the committed baseline of the whole library after `make liberty` simulates again only the delay and slew tables whose index refinement changed. That took about 12 core-minutes (`jointdelaywatch baseline tt_025C_1v80 --jobs 6`, processor time of the whole run, on the bench's code before commit f5b8653), and the same rerun is what a first `diff` of the whole library costs after `make liberty`.
