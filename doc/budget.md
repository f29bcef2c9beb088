# Budget

CI builds the four cells at tt_025C_1v80 from an empty cache and signs them off. The two-core figures come from `.ci/run` on a clean clone of main, pinned to two cores with `taskset -c 0,1` so that `nproc` gives 2 as on a CI machine. The eight-core figures come from `make liberty` alone on an empty cache.

## Characterisation

| item | 8 cores | 2 cores |
|---|---|---|
| points simulated (four cells, tt_025C_1v80) | 4260 | 4260 |
| wall time of `jointdelaywatch liberty` | 53.4 s | 129.9 s |
| core time | 5.5 core-minutes (processor time) | 4.3 core-minutes (wall time on two cores) |
| core time a point | 0.078 s | 0.061 s |
| index points added by refinement | 57 | 57 |
| rerun with nothing changed (all from the cache) | 0.9 s | 0.6 s |

The eight-core column is `make liberty JOBS=8` on a clean clone of commit 92e1acd, timed with `/usr/bin/time` (user and system time, ngspice included). The two-core column is the liberty stage of the CI run below.

A point is one input edge at one slew and load, run as two transients: the coarse run that sets the window and the step, and the measuring run (see the step control note). The plan counted 0.14 s for the measuring transient alone on the rc extraction of clkinv_8. The 4260 points are the 7 by 7 kit grids of 12 arc side states, both input edges, the refined rows and columns, the refinement midpoints, the last-depth probe and the 16 pin capacitance edges.

The load and the input edge of a point are changed with `alter`, which needs no `reset`. A `reset` costs about 0.1 s a point, because it builds the circuit again. We measured this on one 10-point session of clkinv_8 A to Y on the rc extraction, with falling input edges of 10 ps to 1.08 ns into 100 fF. The session was rendered from `templates/arc.sp` at commit e3bc530, and its load and input were then written as parameters so that the same deck can also run with `reset`. It is kept in two forms, `tests/cases/budget/clkinv_8_reset.sp` with `alterparam` and `reset` and `tests/cases/budget/clkinv_8_alter.sp` with `alter`, which differ only in their heading comments and in the lines that set the load and the edge. Both read the netlist that `jointdelaywatch --build build/rc extract --mode rc sky130_fd_sc_hd__clkinv_8` writes. Run from the project root with `ngspice -n -b`, the median of three runs was 3.1 s with `reset` and 1.9 s with `alter`, and the two forms gave the same ten delays and slews to the last printed digit.

## Refinement on the first lines

Refinement probes each interval's midpoint on the first, middle and last line of the other axis, and probes the intervals made at the last depth once more. Before commit 9fc29b0 it probed only the middle and last lines and stopped at the last depth. We ran both from an empty cache at the same time on this machine, the old program (commit 1d3fd83) with `--jobs 3` and the new one with `--jobs 4`, and took the processor time of each run with `/usr/bin/time` (user and system, ngspice included).

| program | points simulated | index points added | processor time |
|---|---|---|---|
| commit 1d3fd83 | 3344 | 46 | 239 s |
| commit 9fc29b0 | 4260 | 57 | 270 s |

The first lines and the last-depth probe cost 916 more points and 31 core-seconds, about half a core-minute, for the four cells. The last-depth probe took 96 points and found no miss.

## CI

The figures below come from `.ci/run` on a clean clone of main at commit 92e1acd, pinned to two cores.

| stage of `make check` | 2 cores |
|---|---|
| test (Rust build from empty, with dependencies, 126 s, and the tests, 49 s) | 175 s |
| liberty (extraction and characterisation, 4260 points in 129.9 s) | 133 s |
| signoff, with the worst-delay fault | 30 s |
| map (Yosys and ABC on the 4-bit adder) | 5 s |
| pending | 0 s |
| whole `.ci/run` | 5 min 43 s |

The tests include `tests/damage.rs`, which characterises nand2_1 once in a scratch project and then damages copies of it, and two runs of it from an empty cache that are stopped after their first sessions. The fault's copy rebuilds the program and reruns `make liberty`, which reads every point from the copied cache (20 s for the faults check in that run). The line of 45 minutes leaves room for the four remaining cells, the 0.9 V corner and the bench tests of the next issues.
