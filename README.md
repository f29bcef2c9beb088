# jointdelaywatch

jointdelaywatch characterises sky130_fd_sc_hd cells from their Magic extractions with ngspice and writes Liberty that OpenSTA and Yosys read. It is a regression bench: it keeps a text baseline of every table value, and its diff names the arc points that moved when a model file, an ngspice option or a corner changed, with the changed input that moved them. Later issues add the low-voltage path delay under local mismatch by the operating-point method.

The library holds the eight cells of the statement of work (clkinv_8, nand2_1, buf_1, o211ai_2, mux2i_1, fa_2, ebufn_2 and dfxtp_4) at tt_025C_1v80, with combinational arcs of one or both senses, three-state and clock arcs, setup, hold and minimum pulse width, pin capacitance, leakage and internal power. Everything that is not built yet stands in `signoff/pending`.

## Set-up

The main job (extraction, characterisation and Liberty of the CI sample):

    make liberty

The tests (unit and ngspice tests, the CI sample, sign-off and the pending list):

    make check

`make check` is what `.ci/run` calls. It runs the Rust tests, builds the library, compares OpenSTA's `report_power` on one fa_2 and on the driver of a bus stub, its arrivals through both senses of mux2i_1 S and fa_2 CIN to SUM, and its paths through ebufn_2 Z with ngspice, and runs ebufn_2 Z's tables at the net they stand for (`make power`), reruns the bench's sample against its committed baseline and runs the bench's tests on it (`make bench`), runs `signoff run signoff/ci.toml` (with the planted worst-delay, fa_2 carry and wrong-corner faults), `worst-check`, `disable-check` and `report`, maps a 4-bit adder and a 4-bit accumulator with its register onto every library built with Yosys and ABC (`make map`), and prints the pending list, failing if an accuracy figure stands on it. signoff's arcs items of ebufn_2 Z stand open under `tool:` rows, so CI's run of it ends in SIGNOFF OPEN (see the Load of Z paragraph of the special-arcs note). Both commands take `JOBS=N` for the number of ngspice workers (default: all cores).

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off, configured in `signoff/ci.toml` and `signoff/sky130hd.limits.toml`. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 | every simulation, one process a session with `num_threads=1` |
| Magic 8.3 | extraction of the kit layouts (`tcl/extract.tcl`) |
| OpenSTA and Yosys | run by `signoff` to read the Liberty; OpenSTA also times one-cell paths through fa_2 and mux2i_1 in both senses (`tcl/arrivals.tcl`) and reports the power of one fa_2 (`tcl/power.tcl`), and Yosys maps the test designs (`tcl/map.tcl`) |
| Rust (cargo) | the program |

The kit is read in place from `$PDK_ROOT/sky130A` (default `/opt/pdk`).

## Crates

| crate | does |
|---|---|
| liberty-parser (MIT) | reads the kit's whole `sky130_fd_sc_hd__tt_025C_1v80.lib` for the header and index grids (0.58 s for `jointdelaywatch header`, the median of three runs at commit 07fc4e4), and our own Liberty in `worst-check` and `disable-check` |
| minijinja 2 | renders the deck templates in `templates/` |
| clap | the command line |
| serde, toml | settings and cell descriptions |
| sha2 | cache keys and file hashes |
| indicatif | progress of long runs |
| anyhow | error messages |
| libc | ends each ngspice process with the run that started it (`PR_SET_PDEATHSIG`), and names the signal that killed one |

minijinja 2 is used because version 3 makes serde optional and the decks are rendered from serde structures.

## Commands

| command | does |
|---|---|
| `jointdelaywatch extract [--mode rc\|c] [CELL...]` | Magic extraction into `build/extracted/CELL.spice`, recorded in `build/extracted/manifest.txt`; a cell whose manifest entry still holds skips Magic; `rc` also writes the `c` netlist of the same layout into `build/extracted/lumped/`, takes every capacitor from it, and leakage is simulated on it (see the Extraction note) |
| `jointdelaywatch liberty CORNER [--jobs N] [--cells A,B]` | characterises and writes `build/lib/sky130_fd_sc_hd__CORNER.lib`; a run narrowed to fewer cells than the settings list writes `sky130_fd_sc_hd__CORNER.only-A-B.lib` instead |
| `jointdelaywatch section SECTION` | prints a section of `sky130.lib.spice` as whole-path includes |
| `jointdelaywatch header` | prints what is read from the kit's Liberty header |
| `jointdelaywatch step-check CORNER --cells A,B` | compares the step control with a reference run at reltol 1e-6 and a 1 ps step, and fails when a cell's worst error is past 1% |
| `jointdelaywatch worst-check LIB` | fails when a when-less delay or transition is below the largest of its side states |
| `jointdelaywatch disable-check LIB` | prints the median and worst error of each three_state_disable delay table against the kit's table of the same corner, and fails when it finds no such table or cannot read one |
| `jointdelaywatch baseline CORNER [--cells A,B] [--baselines DIR]` | characterises the corner, runs it again on exactly its index points with refinement off, checks that the two agree, and writes `DIR/CORNER.tsv` (default `baselines/`): the run's inputs and every table |
| `jointdelaywatch diff CORNER [--models FILE] [--option NAME=VALUE]... [--process SECTION] [--baselines DIR]` | reruns the cells and index points of the corner's baseline with the change, and prints each changed input with its largest move, the tables that could not be paired, and every value past its tolerance with its cause; exits 0, 1 when a value moved past its tolerance or a table was added, removed or reindexed, 2 when it could not run |
| `jointdelaywatch compare OLD NEW` | the diff's comparison of two baselines, such as a rebuilt one against the committed one |
| `jointdelaywatch report CORNER --run TEXT [--reference FILE]` | histograms of the error against the kit's tables per arc class from signoff's `models/reference.CORNER.csv`: the text on standard output, the plot in `build/report/` |
| `jointdelaywatch pending [FILE]` | prints the pending list and fails when an accuracy figure stands on it, unless it is a `tool:` row of a signoff item that a check of ours stands in for |

Each `liberty` run writes `build/runs/summary.txt`: the netlists that depart from their extraction manifest (also printed), the points simulated, the index points that refinement added, the midpoints that interpolation still misses by more than 2% or 0.8 ps when the refinement depth is reached (also printed), and the edge and load at which each pin capacitance was taken (see the Pin capacitance note in `doc/`).

How clock, three-state and constraint arcs, leakage and internal energy are measured, and what checks them, is in the note on those arcs in `doc/`. The baseline, the diff's causes and tolerances, and the bench's planted changes are in the bench note, and the error against the kit per arc class in `doc/kit_error_tt_025C_1v80.md` (`make report`, after `make signoff`).

`baselines/tt_025C_1v80.tsv` is made by `make baseline`, and the bench's sample baselines in `tests/cases/bench/baselines/` by `make bench-sample`. A change of method that moves values comes with both made again, and with its definition tag in `src/characterise/mod.rs` raised, so that the diff names it.

`cargo run --release --locked --example fa2_fault_survey -- WORKERS` prints the delays and slews of fa_2 A and B to COUT at three slews and three loads on the clean netlist and on the netlist that the planted carry fault edits, with the points that moved.

A failed point stops the run with the point named, and no Liberty is written. A point fails on an ngspice error line (except BSIM4's remark that a model card's Eta0 is negative, which the kit's ss cards raise and which ngspice then simulates with), a failed measure, a missing result, a value that is not finite, an output slew that is not positive, or an output that does not start and end within 10% of the rails that its expected edge gives. Decks and logs of the failed sessions of the last run are kept in `build/runs/failed/`.

One run at a time holds a build folder. A second `extract`, `liberty` or `step-check` on the same `--build` stops at once and names the run that holds it. ngspice runs with no init file (`-n`), and every ngspice process ends with the run that started it, even when that run is interrupted.

A cache entry in `build/cache/` holds its own key, its point and value counts and the SHA-256 of its text. The key covers the rendered deck, the model files and the netlist, and the version text and SHA-256 of the ngspice executable that PATH gives, so a rebuilt ngspice never reads another build's results. An entry that is short, garbled, does not match its digest or holds another key is named, discarded and simulated again. A deck, log, copy or cache entry that cannot be written fails its points, naming the file and the system's reason, and a run that finds no ngspice or stdbuf stops before it clears the last run's folders.

`extract` writes a manifest beside the netlists: for each cell the extraction mode, Magic's version and the SHA-256 of the kit layout, `tcl/extract.tcl`, the magicrc, the tech file that Magic reports loading, the kit schematic that gives the port order, Magic's own netlists (kept in `build/extracted/magic/`) and each netlist written. A cell whose entries all hold skips Magic, and its netlists are made again from Magic's kept outputs, so a change to our post-processing shows as a changed netlist. Any entry that differs, a change of mode or a netlist edited after extraction among them, makes `extract` run Magic again and print the entry with its old and new value. Characterisation refuses a transistor without its w and l, or with a parameter that is not a number, and names the file and line, because ngspice would take the model's defaults without a word. A well-formed netlist that departs from its manifest is characterised, printed and listed in the summary with both digests.

## Layout

| folder | holds |
|---|---|
| `src/` | the program, in folders that follow the data: `run/` (sessions, cache, build lock, decks), `kit/` (kit paths and header, settings, cells, extraction, tables), `characterise/` (the flow and its measurements), `liberty/` (the writer), `bench/` (baseline, diff, report and the checks of a written library) |
| `baselines/` | the committed baseline of each corner |
| `templates/` | SPICE deck templates |
| `tcl/` | the Magic extraction, Yosys mapping and OpenSTA scripts |
| `cells/` | one description a cell: inputs, outputs, functions, `three_state` and `ff` |
| `signoff/` | sign-off configuration and the pending list |
| `liberty/` | the committed Liberty sample, equal to the one CI builds |
| `doc/` | design notes and measurements |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | test inputs we wrote (the bench's sample settings and baselines in `tests/cases/bench/`), files taken from elsewhere, and planted faults |

`build/` holds everything generated and is never committed.
