# The regression bench

The bench keeps a text baseline of every table that the library writes, and its diff reruns a corner with one change (a model file, an ngspice option or the models section) and says which table values moved, by how much, and which changed input moved them. A value that moved while no input changed is called unexplained, because it means that a simulation did not repeat.

## Baseline

`jointdelaywatch baseline CORNER` writes `baselines/CORNER.tsv`. The file begins with the inputs of the run, one `input` line each, and then holds one `table` line for every table of the Liberty file, in the writer's order. Its last line is the SHA-256 of the text before it, so a baseline that was cut short or edited by hand is refused.

| input | value |
|---|---|
| `corner`, `section`, `vdd`, `temp`, `extraction`, `cells` | the corner and the cells characterised |
| `program` | the program's name and version |
| `ngspice`, `ngspice_digest` | the simulator's version text and the SHA-256 of its executable |
| `models` | the model library whose section the decks load |
| `model FILE` | SHA-256 of the library and of every file its section reads, named from the library's folder, so that a copy of the kit elsewhere pairs file for file |
| `header FILE` | SHA-256 of the kit Liberty whose header and index grids were read |
| `netlist CELL`, `lumped CELL` | SHA-256 of each extracted netlist |
| `option NAME` | each ngspice option of the corner |
| `template FILE` | SHA-256 of each deck template |
| `value FAMILY.NAME` | each value that the program renders into the decks of a family (`arc`, `energy`, `constraint`), and the spread above which `when` groups are written |
| `definition TAG` | the version of each method: `arc`, `worst`, `clock`, `enable`, `disable`, `three_state_load`, `energy`, `constraint`, `pulse_width` |
| `refine depth`, `refine percent`, `refine ps` | the refinement settings that chose the index points |

A table line holds the cell, related pin, pin, `timing_type`, `timing_sense`, table kind, `when`, both indexes, the values row by row, and a digest of the decks that made the table. The first seven fields are the table's key, and a key that appears twice is refused. The sense is part of the key because related pin, pin, kind and `when` alone repeat: setup and hold of dfxtp_4, enable and disable of ebufn_2, and the two when-less groups by sense of mux2i_1 S and fa_2 SUM, which pair by sense whatever their order in either file. Internal power has `internal_power` as its timing type, constraints name the data pin and the clock, and pulse width names the clock twice. Pin capacitance and leakage are single values with no table, and are not in the baseline.

The index points of the baseline are those of the library, so they come from refinement, and refinement chooses points from the values. A rerun that refined again could give another row (a clkinv_8 midpoint that misses by 0.72 ps at tt misses by 0.81 ps with ss, in finding 7 of the design review), and the two tables would then pair point for nothing. The baseline command therefore characterises the corner as `liberty` does, takes the index points of every table, runs the corner a second time on exactly those points with refinement off, checks that the second run repeats every table of the first within the diff's tolerances, and writes the second run. Only the delay and slew tables whose index refinement changed are simulated again, because every other session is the same deck and comes from the cache. A diff reruns the same sessions, so with nothing changed it reads everything from the cache.

## Diff

`jointdelaywatch diff CORNER` applies its change to the corner of the settings, reads the baseline of that corner, and characterises the baseline's cells on the baseline's index points with refinement off. `--option NAME=VALUE` sets an option (it may be given more than once), `--process SECTION` takes another section of the model library, and `--models FILE` another model library. The new run is written to `build/diff/CORNER.tsv` in the baseline's format, and the two are compared.

Each value is compared with the baseline's value at the same point. A value is past its tolerance when it moved by more than the larger of a share of the old value and a floor.

| tables | share | floor |
|---|---|---|
| delay and transition, every timing type | 1% | 0.5 ps |
| setup, hold and pulse width | 2% | 1 ps, four bisection steps |
| internal energy | 2% | 0.5 fJ, because some entries cross zero |

The report comes in this order, and is empty when nothing changed and nothing moved:

1. One line for every input that changed, with the largest move it caused among delays and slews, constraints and energies, and how many times its tolerance that move was. A changed input that moved nothing, or that no table uses, is printed too.
2. An `unexplained` line with the largest move of a table that no changed input explains.
3. One line for every table whose index differs from the baseline's, and for every table added or removed, with its cause. These tables are not compared.
4. A table of every value past its tolerance: cell, arc, table, `when`, slew, load (or the data pin's slew, for a constraint), old and new value, the change, and its cause.

The command exits 1 when a value moved past its tolerance or a table was added, removed or reindexed, 0 otherwise, and 2 when it could not run. `jointdelaywatch compare OLD NEW` compares two baselines in the same way, for example a baseline made again after a deliberate change of index against the committed one.

### Causes

A move is put down only to the changed inputs that its table used.

| input | used by |
|---|---|
| corner, section, supply, temperature, extraction mode, program, ngspice, model files, kit header, options | every table |
| netlist of a cell | the tables of that cell |
| deck template | the tables made from it (`arc.sp` for delays and slews, `energy.sp` for energy, `constraint.sp` for constraints, and `enable_hold.sp` for enable delays and slews and for energy), and only where the table's decks changed |
| rendered value | the tables of its family, and only where their decks changed |
| definition tag | the tables of that kind: every when-less delay and slew uses `worst`, a clock arc `clock`, every delay, slew and energy table of a three-state output `three_state_load`, and so on |
| refinement settings, cell list, when spread | added, removed and reindexed tables only |
| the model library's path | no table, since every file it reads is compared by content |

The deck digest keeps a template that changed beside a table from being named as its cause. When a change of the enable history edits `arc.sp`, the decks of the combinational arcs stay the same, so a move of mux2i_1 S to Y is never put down to the template. A table whose decks changed while no rendered input and no definition of its own did is named on a line of its own, since the inputs then miss something that the decks hold. A definition counts, because a method may change the values that the program derives for a deck, as `three_state_load` does with the load beside a three-state output. When the section changes, the model files that only one of the two sections reads are counted on the section's line instead of one line each.

## Bench sample and its tests

The bench's own sample is clkinv_8 and nand2_1, with the settings in `tests/cases/bench/settings.toml` and the baselines of `make bench-sample` in `tests/cases/bench/baselines/`. Besides tt_025C_1v80 the settings hold an ss_100C_1v60 corner (section ss, 1.6 V, 100 °C) on the tt kit's index grids, whose baseline serves the wrong-corner fault. `make bench` extracts the sample into `build/bench`, reruns it against the committed tt baseline, which must print nothing, and then runs `tests/bench.rs` on copies of `build/bench`.

| test | change | result on the sample |
|---|---|---|
| `unchanged_rerun_prints_nothing_and_simulates_nothing` | none | nothing printed, exit 0, every batch from the cache |
| `reltol_plant_names_reltol_with_its_largest_move` | reltol 1e-4 to 1e-2 | the reltol line, and six energies of 1864 values past their tolerance |
| `ss_for_tt_names_the_section` | section ss for tt | 1761 values past their tolerance, each put down to the section |
| `model_file_changed_in_a_copy_of_the_model_folder` | `sw_vth0` of nfet_01v8 from 0 to 0.03 in a copy of the kit's model folder, on nand2_1 alone | values past their tolerance, each put down to `model continuous/parameters_fet_tt.spice`, falling delays among them |
| `extra_index_point_in_either_baseline_is_an_index_change` | one more slew point on clkinv_8 A to Y, in the old and in the new baseline | four index changes each way, nothing compared by position |
| `garbled_truncated_or_missing_baseline_fails_with_exit_2` | a cut, an edited, a garbled and an empty baseline, and none | exit 2 naming the baseline, nothing simulated |
| `trap_plant_is_a_listed_miss` | method trap for gear, on nand2_1 alone | exit 2, see below |
| `baseline_made_again_equals_the_committed_one` | none, `baseline` run again | the same file as the committed sample baseline |

The figures below come from `jointdelaywatch diff` on the sample, the reltol and ss rows at commit 9de0a92 with the 40 ns energy window, and the `sw_vth0` row at commit dec1b60, before the window.

| change | largest move of a delay or slew | largest move of an energy | values past tolerance |
|---|---|---|---|
| reltol 1e-2 | clkinv_8 cell_fall at 1.5 ns and 0.5 fF, +0.468 ps (+2.98%), 0.94 of its tolerance | clkinv_8 fall_power at 1.5 ns and 1.38 pF, −4.645 fJ (−32.5%), 9.29 times | 6 (energies of clkinv_8) |
| section ss | clkinv_8 cell_fall at 1.5 ns and 7.0 fF, +83.47 ps (+152%) | clkinv_8 fall_power at 1.5 ns and 0.5 fF, −14.97 fJ | 1761 |
| `sw_vth0` of nfet_01v8 0.03 | clkinv_8 cell_fall at 1.5 ns and 1.9 fF, +142.76 ps (+575%) | clkinv_8 fall_power at 1.5 ns and 0.5 fF, −15.31 fJ | 1063 |

Under reltol 1e-2 no delay or slew of the sample passes its tolerance. The plan measured one of 36 entries of clkinv_8 moving by 1.21%, and here the largest moves by 2.98% of a 15.7 ps delay, which is 0.47 ps against the 0.5 ps floor. The plant is still flagged, by its line and by the energy values, and the step control is not loosened to make a delay show. The energies move further than under the old rule (one value past its tolerance, −8.77% at most, at commit dec1b60). Why was not run down. Five of the six lie at 1.38 pF, where the falling energy is a small negative figure of about −10 to −14 fJ.

Trap in place of gear cannot be rerun yet. Under trap the sample's energy runs still ring at the end of the 40 ns window, and 52 of its 96 energy points fail the window's end-current bound (clkinv_8 A rising at 10 ps into 0.5 fF draws −9.97 uA at the window's end against 39.6 pA of leakage and an 89.7 nA mean over the window), so the diff stops with those points named, although all 884 delay and slew points ran (`jointdelaywatch diff tt_025C_1v80 --option method=trap` on the sample at commit 9de0a92). Before the window, 9 points failed after six doublings of the run. The case stays in as a listed miss (`jdw:bench:method_plant` in `signoff/pending`), and its test fails once the plant can run.

The kit's ss cards set a negative Eta0 for a bin of clkinv_8's devices, and BSIM4 prints `Warning: Eta0 = -0.0286127 is negative.` at every analysis and simulates with it (the logs of the ss rerun of the sample at commit dec1b60). That line alone is not taken as an error of the point. Any other warning still is.

## Planted fault

The wrong-corner fault (`tests/faults/wrong_corner_baseline.patch`) makes the diff take the first baseline of its folder whatever the corner. In the sample's folder that is ss_100C_1v60, so the unchanged rerun of tt_025C_1v80 prints `changed input: corner ss_100C_1v60 -> tt_025C_1v80`, the section, supply and temperature with their moves, and 1491 values past their tolerance, and exits 1 (a copy of commit f5b8653 with the patch applied, run by hand). In `make signoff` at commit dec1b60 the faults check caught it with the other two faults (3 of 3, 42 s on 8 cores).

## Checks and weaknesses

- The committed baseline of the whole library is not rerun in CI, because the rerun of its refined delay tables alone cost about 12 core-minutes (`jointdelaywatch baseline tt_025C_1v80 --jobs 6` at commit 26dd106 with the bench's code not yet committed, processor time of the whole run). CI reruns the sample, whose committed baseline must stay silent on a fresh machine.
- The plan also catches the fa_2 carry fault with the diff, naming fa_2's netlist as the cause. That diff is not run, because fa_2 alone is 17 of a corner's 33 core-minutes; signoff's arcs check catches the fault (`jdw:bench:fa2_carry_diff`).
- The rendered values are listed by hand beside their constants. A value that is rendered into a deck but missing from the list shows as a deck change with no recorded input, not as a silent cause.
- A change of the program's version is put down to every table. The definition tags give the precise cause of a change of method.
- Pin capacitance and leakage are not in the baseline, so a move of them is not reported.
