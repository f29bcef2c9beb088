# Extraction

`tcl/extract.tcl` runs Magic 8.3 in batch on the kit layout of each cell and writes `build/extracted/CELL.spice`, a flat subcircuit with the port order of the kit schematic. The `.subckt` line is taken from the kit's `sky130_fd_sc_hd.spice`, and the run stops if the extracted ports differ from it. Magic writes parasitic elements in an order that changes from run to run, so `jointdelaywatch extract` sorts and renumbers the C and R lines. The same layout therefore always gives the same netlist, and the cache keys stay put.

Two modes exist. In `c` mode the netlist carries the devices with their diffusion areas and perimeters and the lumped coupling and substrate capacitances. In `rc` mode `extresist` also splits each net into resistor networks. The mode is the `extraction` setting of `jointdelaywatch.toml`, and signoff simulates exactly the netlist that was characterised (`netlist = "build/extracted/{cell}.spice"`).

## Kit median by mode

Both modes were characterised at tt_025C_1v80 with `make liberty` and judged by the reference check of `signoff run signoff/ci.toml`, which gives the median error of every delay and slew entry against the kit's tables and names the cell furthest from them. The `c` run is that of commit 9fc29b0 in the main checkout, on the library that is the committed sample. The `rc` run is a clone of commit 3485cad with `extraction = "rc"` in `jointdelaywatch.toml` (`signoff run signoff/ci.toml --only reference`).

| mode | kit median | entries | furthest cell |
|---|---|---|---|
| rc | 14.28% | 6004 | nand2_1, 18.5% |
| c | 6.36% | 6680 | buf_1, 10.1% |

The bound for extracted netlists is 10%, so the bench runs on `c`. The `c` figure is the one that CI's `signoff run signoff/ci.toml` reports on every landing (`kit_median_error_tt_025C_1v80_extracted_pct`). On clkinv_8 alone (the same check in the `rc` clone, on a configuration that lists only that cell and the library of `jointdelaywatch liberty tt_025C_1v80 --cells sky130_fd_sc_hd__clkinv_8`) the `rc` extraction gives 2.79% over 616 entries, close to the 2.2% of the plan. On the three smaller cells the `rc` entries are slow, with median errors of 13.5% (buf_1), 14.0% (o211ai_2) and 18.5% (nand2_1), taken per cell from the `models/reference.tt_025C_1v80.csv` file of that run.

## All eight cells on c

With the remaining four cells built, the same reference check gives 4.52% over 17228 delay and slew entries, on the sample that `make sample` wrote at commit 1d6b7e8 (`signoff run signoff/ci.toml --only liberty,arcs,logic,reference`). The per-cell medians below come from the `models/reference.tt_025C_1v80.csv` file of that run, without its 42 constraint entries, which signoff does not judge. fa_2 has most entries because each of its SUM arcs carries a `when` group for every one of four side states.

| cell | entries | kit median |
|---|---|---|
| clkinv_8 | 616 | 9.24% |
| nand2_1 | 1152 | 8.75% |
| buf_1 | 252 | 10.05% |
| o211ai_2 | 4660 | 5.28% |
| mux2i_1 | 3876 | 5.43% |
| fa_2 | 6028 | 2.84% |
| ebufn_2 | 448 | 11.92% |
| dfxtp_4 | 196 | 3.39% |
| all | 17228 | 4.52% |

The `rc` mode has not been run on the new cells.

## Why rc is slow

The `rc` netlists carry two to three times the substrate capacitance of the `c` ones. The totals below are the sums of the C elements of each netlist written by `tcl/extract.tcl`, in fF.

| cell | c, all | c, to VNB | rc, all | rc, to VNB |
|---|---|---|---|---|
| clkinv_8 | 7.54 | 3.47 | 15.67 | 11.61 |
| nand2_1 | 1.97 | 1.09 | 3.73 | 2.86 |
| buf_1 | 2.03 | 1.11 | 3.11 | 2.78 |
| o211ai_2 | 5.78 | 2.64 | 10.54 | 8.84 |

In the `.res.ext` file that `extresist` writes, each new resistor node carries a capacitance to substrate, and `ext2spice` writes these on top of a lumped net-to-substrate capacitance that is itself larger than in `c` mode (buf_1 X to VNB is 0.21 fF in `rc` and 0.09 fF in `c`, with another 0.15 fF spread over the resistor nodes). This matches an open report against Magic, issue 550 of its tracker ("extresist converts coupling capacitance to substrate capacitance and can double-count preserved coupling caps"). There `extresist` adds each coupling capacitor to the substrate capacitance of both of its nets, and `ext2spice` keeps the coupling capacitor as well. The newer recipe, `extract do resistance` in place of `ext2sim` and `extresist all` in `tcl/extract.tcl`, gives the same excess on this Magic (buf_1 has 3.28 fF in all against 2.03 fF in `c`). The extra capacitance sits on small output nodes, which is why nand2_1 rise transitions come out 28.6% slow at the median in the `rc` run above. On clkinv_8 the extra load happened to land near the kit's tables.

The `rc` recipe stays in `tcl/extract.tcl`, and the item stands in `signoff/pending` until each capacitance is counted once.
