# Extraction

`tcl/extract.tcl` runs Magic 8.3 in batch on the kit layout of each cell and writes `build/extracted/CELL.spice`, a flat subcircuit with the port order of the kit schematic. The `.subckt` line is taken from the kit's `sky130_fd_sc_hd.spice`, and the run stops if the extracted ports differ from it. Magic writes parasitic elements in an order that changes from run to run, so `jointdelaywatch extract` sorts and renumbers the C and R lines. The same layout therefore always gives the same netlist, and the cache keys stay put. The first line of the netlist names its mode.

Two modes exist, chosen by the `extraction` setting of `jointdelaywatch.toml`. In `c` mode the netlist carries the devices with their diffusion areas and perimeters and the lumped coupling and substrate capacitances. In `rc` mode `extresist` also splits each net into a resistor network, with one node at each device terminal. signoff simulates exactly the netlist that was characterised (`netlist = "build/extracted/{cell}.spice"`). The bench runs on `c`, which is nearest the kit's tables (see Kit median by mode below).

## Capacitance in rc mode

Magic 8.3 counts capacitance twice in `rc` mode. `extresist` gives each node of a net's resistor network a capacitance to substrate, and these add up to the net's whole coupling capacitance. `ext2spice` then writes them beside the lumped substrate capacitance and the coupling capacitors themselves. In the files that the recipe of commit e5b669c leaves for nand2_1, the six `cap "Y"` lines of the `.ext` file sum to 499.62 aF, the `rnode "Y*"` capacitances of the `.res.ext` file sum to the same 499.62 aF, and the netlist still carries `Y A`, `Y B`, `Y VGND`, `Y VPB` and `Y VPWR`. In the eight cells `extresist` replaces every inner net whole. Such a net loses its coupling capacitors and its own capacitance to substrate, and keeps only the node capacitances (with the same recipe, buf_1's inner net a_27_47 has 768.2 aF in `c` and 596.2 aF in `rc`, short by its 172.0 aF to substrate). With the recipe of commit e5b669c every port net of the eight cells carried 1.08 to 1.95 times its `c` capacitance (clkinv_8 Y the most), and the inner nets 0.78 to 1.35 times.

`jointdelaywatch extract --mode rc` now runs Magic twice on the layout. The `c` netlist goes to `build/extracted/lumped/CELL.spice`, and the `rc` netlist keeps its devices and resistors but takes every capacitor from the `c` one, once:

- A port net keeps its name in `rc`, and its capacitors are placed on that node, where `ext2spice` puts them.
- An inner net's capacitors are spread over its resistor nodes in proportion to the capacitance that `extresist` gave each node.
- A capacitor between two inner nets is split so that each node on either side keeps its share, in at most N + M − 1 pieces (the north-west corner rule).

The run stops if a net of the `c` netlist has no node in the `rc` one, if a resistor node has capacitance to anything but the substrate, or if an inner net has no capacitance on any of its nodes. `tests/extraction.rs` extracts nand2_1 and fa_2 in both modes and compares every net's total capacitance, which must agree within 1%. They agree exactly, because the capacitors are the same. With the recipe of commit e5b669c the same comparison missed by 88% on nand2_1 Y and by 163% on its substrate net VNB.

## Supply and body resistance

`extresist` also gives the supply and body nets a resistor network. In Magic's `rc` output, which the recipe of commit e5b669c writes as it is, nand2_1's supply arms from the rail to a device's source are 158 ohm (VGND) and 254 ohm (VPWR). The arms run through the diffusion contacts, which the kit's Magic technology file gives 185 ohm a cut on n diffusion and 585 ohm on p diffusion. The rail segments between arms are below 1 ohm. The body arms from the VNB and VPB labels to each device's bulk are 1 to 2 kohm through the well, and in clkinv_8 the bodies hang on one chain, 3.6 kohm and then 1.2 kohm a device on VNB.

We short the body networks and keep the supply networks. A standard cell has no well tap of its own, so the body label marks an arbitrary point of a well that the tap cells of a placed row tie along its length. The resistance to it describes the label's position, not the cell. The supply arms are the cell's own diffusion contacts, the same kind of resistance as the output's contacts (nand2_1 Y has a 238 ohm arm), and they stay in place whatever the grid does. The grid drives the rails from both ends of the cell, but the part of the network that this replaces is the rail metal, which is already below 1 ohm.

The table gives what each network does to the when-less delay and slew tables. Each figure is the median change over an arc's entries, at the index points that both libraries hold, read from the Liberty files of the runs named in the next section. The supply columns compare the `rc` library with one whose VPWR and VGND networks were shorted too. The body columns compare it with one whose body networks were kept (a copy of commit 1b7c9a2 without the short in `src/extract.rs`). TE_B to Z is the enable arc. The disable arc is left out, because its times were then set by our pull and not by the cell.

| cell | arc | supply networks, delay | supply networks, slew | body networks, delay | body networks, slew |
|---|---|---|---|---|---|
| clkinv_8 | A to Y | +6.4% | +8.4% | −0.01% | +0.42% |
| nand2_1 | A to Y | +2.9% | +4.3% | −0.00% | +0.04% |
| nand2_1 | B to Y | +3.2% | +4.2% | +0.01% | +0.06% |
| buf_1 | A to X | +4.4% | +6.0% | +0.01% | +0.10% |
| o211ai_2 | A1 to Y | +4.4% | +4.6% | +0.05% | +0.48% |
| o211ai_2 | A2 to Y | +4.1% | +4.3% | −0.03% | +0.30% |
| o211ai_2 | B1 to Y | +3.3% | +4.2% | −0.06% | +0.08% |
| o211ai_2 | C1 to Y | +3.8% | +4.5% | −0.12% | +0.01% |
| mux2i_1 | A0 to Y | +3.3% | +4.2% | −0.03% | +0.06% |
| mux2i_1 | A1 to Y | +3.4% | +4.3% | −0.05% | +0.05% |
| mux2i_1 | S to Y | +3.8% | +4.8% | +0.03% | +0.13% |
| fa_2 | A to COUT | +4.4% | +7.1% | +0.07% | +0.30% |
| fa_2 | A to SUM | +3.7% | +6.9% | −0.05% | +1.64% |
| fa_2 | B to COUT | +4.0% | +7.4% | −0.02% | +0.23% |
| fa_2 | B to SUM | +4.0% | +6.7% | −0.11% | +1.67% |
| fa_2 | CIN to COUT | +4.3% | +6.9% | −0.03% | +0.33% |
| fa_2 | CIN to SUM | +4.0% | +7.1% | −0.10% | +1.60% |
| ebufn_2 | A to Z | +5.8% | +10.8% | −0.21% | +0.09% |
| ebufn_2 | TE_B to Z | +6.6% | +10.8% | +0.26% | +0.18% |
| dfxtp_4 | CLK to Q | +5.9% | +10.4% | −0.16% | +1.98% |

Over all 3378 entries the supply networks make the delays 4.0% and the slews 5.3% slower at the median, and every arc moves the same way. The body networks move the median delay by −0.02% and the median slew by +0.13% over 3406 entries. Their largest moves are single entries of when-less transition tables, which hold the transition of the side state with the largest delay and so jump where that state changes, for example +28.0 ps (+32.9%) for fa_2 CIN to SUM fall_transition at 0.4665 ns and 12.0 fF. The kit median is 11.65% with the body networks shorted and 11.95% with them kept (16728 entries).

## Leakage of rc netlists

Leakage is simulated on the `c` netlist of the same layout, because ngspice resolves no current of a few fA through the supply resistors of an `rc` netlist. In an `.op` deck with the leakage deck's sources and every input low, o211ai_2 drew 0 A from VPWR on the `rc` netlist and 13.6 fA on the `c` one, while the ground returns agreed to five digits. In the 10 ms transient of the leakage deck, in the first `rc` run (the extraction code of commit 1b7c9a2 with leakage still on the `rc` netlist) and in the `c` run named below, the same state drew 11.9 fA on `rc` and 13.2 fA on `c` against a ground return of 13.6 fA in both, and the check of the ground return stopped the `rc` run. The devices of the two netlists are the same, and at DC the resistors carry only the leakage, so nothing else changes. A `c` extraction in the same build folder removes the lumped netlist, and a netlist whose first line names no mode is refused.

## Kit median by mode

Each mode was characterised at tt_025C_1v80 with `make liberty` and judged by `signoff run signoff/ci.toml --only reference`, which gives the median error of every delay and slew entry against the kit's tables. The per-cell and per-table figures come from the `models/reference.tt_025C_1v80.csv` file of each run, without its 42 constraint entries, which signoff does not judge.

| run | code | kit median | entries | furthest cell |
|---|---|---|---|---|
| `c` | a clone of commit e5b669c, whose `c` netlists are byte for byte those of commit 1b7c9a2 | 4.52% | 17228 | ebufn_2, 11.9% |
| `rc` | a copy of commit 1b7c9a2 with `extraction = "rc"` | 11.65% | 16660 | ebufn_2, 23.6% |
| `rc`, supply networks shorted | the extraction code of commit 1b7c9a2 with VPWR and VGND added to the shorted networks in `src/extract.rs`, run before that commit's leakage change, which moves no delay or slew | 6.98% | 16532 | ebufn_2, 16.0% |

The entry counts differ because a `when` group is written only where the side states differ by more than 2%. Since each when-less table takes its own largest side state, the `c` library reads 4.59% over the same 17228 entries (`make signoff` on the sample of commit d8dbf94), because some when-less transitions rose.

| cell | `c` entries | `c` median | `rc` entries | `rc` median | `rc` signed median |
|---|---|---|---|---|---|
| clkinv_8 | 616 | 9.24% | 616 | 1.70% | +0.14% |
| nand2_1 | 1152 | 8.75% | 1108 | 13.62% | +13.58% |
| buf_1 | 252 | 10.05% | 252 | 16.27% | +16.27% |
| o211ai_2 | 4660 | 5.28% | 4252 | 12.56% | +11.56% |
| mux2i_1 | 3876 | 5.43% | 3600 | 11.66% | +11.14% |
| fa_2 | 6028 | 2.84% | 6188 | 11.05% | +10.10% |
| ebufn_2 | 448 | 11.92% | 448 | 23.59% | +23.59% |
| dfxtp_4 | 196 | 3.39% | 196 | 10.46% | +10.46% |
| all | 17228 | 4.52% | 16660 | 11.65% | +10.95% |

The signed median per table kind shows which way each mode leans. A positive figure means our tables are slower than the kit's.

| table | `c` | `rc` | `rc`, supply networks shorted |
|---|---|---|---|
| cell_rise | +3.71% | +11.89% | +6.33% |
| cell_fall | −2.19% | +7.37% | +2.77% |
| rise_transition | +2.23% | +14.46% | +6.94% |
| fall_transition | −2.73% | +11.17% | +5.74% |
| all | +0.60% | +10.95% | +5.75% |

signoff neither simulates the disable arc nor holds it in its reference file, so `jointdelaywatch disable-check` compares it with the kit's tables at the kit's 49 points. On the `c` library of commit 8b3e569 (`make liberty`), the held-current definition of the special-arcs note is 5.1 ps from the kit at the median for cell_rise and 14.3 ps for cell_fall, and −33.4 ps and +57.3 ps at worst, both at the slowest TE_B edge.

The `c` mode has the lower median, so it stays the default. The `rc` library passes signoff's liberty, logic and arcs checks (467 arcs items, `signoff run signoff/ci.toml --only logic,liberty,arcs` on the same copy), so its tables agree with ngspice on its own netlists, but it misses the bound of 10% for extracted netlists against the kit by 1.65 points. Every cell but clkinv_8 comes out 10% to 24% slower than the kit, and rising edges most, which fits the larger p-diffusion contacts. Shorting the supply networks brings the median to 6.98%, but it would leave the output's contacts in and take the supply's out, and we found no reason in the layout to treat them differently. clkinv_8 is the exception: its `c` tables are 9.2% fast, and `rc` brings them to 1.7%.

## Cost

The `rc` netlists of commit 1b7c9a2 have 3 to 29 times the nodes of the `c` ones (nand2_1 24 against 8, fa_2 234 against 21, clkinv_8 174 against 6). In the runs above, the first grid of 3920 points took 209.0 s on `c`, 610.9 s on `rc` and 363.2 s on `rc` with the supply networks shorted, each on 4 workers. The runs shared the 8-core machine with one another, so the ratio of about 3 is a rough figure. A CI run on `rc` would not fit the two-core budget without the cost work of the budget note.
