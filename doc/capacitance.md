# Pin capacitance

We take each input pin's `rise_capacitance` and `fall_capacitance` from the charge that flows into the pin while its input edge moves. The pin is driven by the library's driver waveform, the side inputs sit at the first sensitising state of the pin's first arc, and the arc's output drives a load capacitor. The charge is integrated from the start of the edge to the moment the input reaches the far rail, and divided by the swing. `capacitance` is the mean of the two, as in the kit.

The edge and load are the middle entries of the kit index of the pin's first arc (0.1225 ns, and 0.0263 pF for clkinv_8, 0.0091 pF for nand2_1, 0.0081 pF for buf_1 and 0.0082 pF for o211ai_2). Each run lists them in `build/runs/summary.txt`. The deck is `templates/capacitance.sp`.

The two edges differ because the output moves while the input does. The gate-drain charge that an edge sees depends on how far the output has travelled when the input reaches its rail, and the output travels at a different rate on each edge. On a slow edge into a light load the output finishes within the input edge, so both edges give the settled charge. On a fast edge into a heavy load it has barely started, so both give the gate charge at the starting output level. Between these, at the middle of the index, they part.

## Values

The table holds our values from the committed sample, which `make liberty` wrote at commit 9fc29b0, next to the kit's tt_025C_1v80 Liberty, in fF. The last two columns give our error against the kit.

| cell | pin | rise | fall | kit rise | kit fall | rise error | fall error |
|---|---|---|---|---|---|---|---|
| clkinv_8 | A | 21.736 | 20.364 | 21.581 | 18.840 | +0.7% | +8.1% |
| nand2_1 | A | 2.141 | 2.121 | 2.375 | 2.254 | -9.9% | -5.9% |
| nand2_1 | B | 2.289 | 2.118 | 2.428 | 2.220 | -5.7% | -4.6% |
| buf_1 | A | 2.229 | 2.005 | 2.191 | 2.015 | +1.7% | -0.5% |
| o211ai_2 | A1 | 4.439 | 4.171 | 4.609 | 4.159 | -3.7% | +0.3% |
| o211ai_2 | A2 | 4.500 | 3.738 | 4.687 | 4.051 | -4.0% | -7.7% |
| o211ai_2 | B1 | 4.309 | 4.165 | 4.518 | 4.244 | -4.6% | -1.9% |
| o211ai_2 | C1 | 4.220 | 4.282 | 4.448 | 4.253 | -5.1% | +0.7% |

The remaining cells, from the sample that `make sample` wrote at commit 1d6b7e8. Clock, data and enable pins are measured as the note on clock, three-state and constraint arcs describes.

| cell | pin | rise | fall | kit rise | kit fall | rise error | fall error |
|---|---|---|---|---|---|---|---|
| mux2i_1 | A0 | 2.142 | 1.953 | 2.315 | 2.099 | -7.5% | -6.9% |
| mux2i_1 | A1 | 2.314 | 2.083 | 2.364 | 2.155 | -2.1% | -3.4% |
| mux2i_1 | S | 4.857 | 4.487 | 4.829 | 4.476 | +0.6% | +0.2% |
| fa_2 | A | 7.960 | 7.633 | 7.962 | 7.445 | -0.0% | +2.5% |
| fa_2 | B | 7.267 | 6.918 | 7.176 | 6.732 | +1.3% | +2.8% |
| fa_2 | CIN | 5.253 | 5.147 | 5.159 | 5.020 | +1.8% | +2.5% |
| ebufn_2 | A | 1.936 | 1.729 | 1.893 | 1.744 | +2.3% | -0.9% |
| ebufn_2 | TE_B | 4.165 | 3.936 | 4.410 | 3.755 | -5.6% | +4.8% |
| dfxtp_4 | CLK | 1.934 | 1.697 | 1.848 | 1.701 | +4.6% | -0.2% |
| dfxtp_4 | D | 1.644 | 1.482 | 1.597 | 1.509 | +3.0% | -1.8% |

For the first four cells, our fall value is 1% to 17% below the rise value, except on o211ai_2 C1, where it is 1.5% above. The kit's fall values are 4% to 14% below its rise values. The charge over the whole swing between settled states, which the bench used before, gave the two edges within 1.3% of each other. signoff compares each pin roughly, within a factor of 1.35, with the charge over the swing.

## Tests

`tests/capacitance.rs` holds two comparisons with second simulations:

| test | second simulation | result |
|---|---|---|
| `nand2_pin_capacitance_on_a_slow_edge_agrees_with_ac` | nand2_1 A on a 1.5 ns edge into 0.5 fF, against the small-signal AC capacitance at 1 MHz averaged over 21 bias points | rise 2.483 fF, fall 2.482 fF, AC mean 2.486 fF; bound 10% |
| `buf1_edges_agree_with_a_current_drive` | buf_1 A at its stated edge and load, driven by a constant current set so that the swing takes as long as our edge, with the capacitance taken as current times swing time over the swing | ramp 2.229 and 2.005 fF, current drive 2.228 and 2.095 fF; bound 6% |

The current drive holds the input longer where the pin's capacitance is largest, so its falling edge ends with the output further along and reads 4.5% high. With the edges swapped, the rising value would miss its second simulation by 10%, so the test would fail. The figures are from `cargo test --release --test capacitance -- --nocapture` at commit 9fc29b0.
