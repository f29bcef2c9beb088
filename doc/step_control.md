# Step control

Each edge of a point is its own short transient. A coarse run over a fixed window (the corner's `window_ns` past the input ramp, maximum step a hundredth of the window) gives the output's 50% time and its 20% to 80% transition. The measuring run then stops three transitions past the output's 50% point, or at the end of the input ramp if that is later, with a maximum step of a twentieth of the transition. Both runs use the corner's `.option` card (`method=gear reltol=1e-4`).

The step control was compared with a reference at `reltol=1e-6` with a fixed 1 ps maximum step over the whole coarse window. The points are the four corners of the kit grid of every arc of clkinv_8 and nand2_1, for both input edges, on the c extractions of `tcl/extract.tcl`. The table below is the output of

    jointdelaywatch step-check tt_025C_1v80 --cells sky130_fd_sc_hd__clkinv_8,sky130_fd_sc_hd__nand2_1

The worst error is 0.22% on clkinv_8 and 0.30% on nand2_1, against a target of 1%.

| cell | arc | input | slew (ns) | load (pF) | delay (ps) | reference (ps) | error (%) | output slew (ps) | reference (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A to Y | rise | 0.01 | 0.0005 | 16.80 | 16.79 | 0.03 | 8.35 | 8.36 | -0.22 |
| clkinv_8 | A to Y | rise | 0.01 | 1.38154 | 905.28 | 905.31 | -0.00 | 1177.53 | 1176.20 | 0.11 |
| clkinv_8 | A to Y | rise | 1.5 | 0.0005 | 15.71 | 15.72 | -0.08 | 128.58 | 128.44 | 0.10 |
| clkinv_8 | A to Y | rise | 1.5 | 1.38154 | 1472.87 | 1473.37 | -0.03 | 1235.49 | 1233.11 | 0.19 |
| clkinv_8 | A to Y | fall | 0.01 | 0.0005 | 15.37 | 15.36 | 0.01 | 9.12 | 9.13 | -0.12 |
| clkinv_8 | A to Y | fall | 0.01 | 1.38154 | 864.68 | 864.53 | 0.02 | 1216.95 | 1216.23 | 0.06 |
| clkinv_8 | A to Y | fall | 1.5 | 0.0005 | 193.22 | 193.22 | 0.00 | 137.51 | 137.33 | 0.13 |
| clkinv_8 | A to Y | fall | 1.5 | 1.38154 | 1562.28 | 1562.59 | -0.02 | 1250.24 | 1247.95 | 0.18 |
| nand2_1 | A to Y | rise | 0.01 | 0.0005 | 22.36 | 22.36 | -0.00 | 17.25 | 17.25 | -0.02 |
| nand2_1 | A to Y | rise | 0.01 | 0.166636 | 912.20 | 912.18 | 0.00 | 1207.07 | 1205.62 | 0.12 |
| nand2_1 | A to Y | rise | 1.5 | 0.0005 | 18.72 | 18.78 | -0.30 | 163.85 | 163.62 | 0.14 |
| nand2_1 | A to Y | rise | 1.5 | 0.166636 | 1444.34 | 1444.78 | -0.03 | 1269.91 | 1267.84 | 0.16 |
| nand2_1 | A to Y | fall | 0.01 | 0.0005 | 28.75 | 28.78 | -0.10 | 23.96 | 23.95 | 0.04 |
| nand2_1 | A to Y | fall | 0.01 | 0.166636 | 1254.48 | 1254.27 | 0.02 | 1768.04 | 1766.43 | 0.09 |
| nand2_1 | A to Y | fall | 1.5 | 0.0005 | 307.86 | 307.88 | -0.01 | 182.49 | 182.17 | 0.17 |
| nand2_1 | A to Y | fall | 1.5 | 0.166636 | 1949.28 | 1950.49 | -0.06 | 1772.07 | 1769.38 | 0.15 |
| nand2_1 | B to Y | rise | 0.01 | 0.0005 | 26.31 | 26.31 | 0.01 | 17.25 | 17.26 | -0.05 |
| nand2_1 | B to Y | rise | 0.01 | 0.166636 | 915.80 | 915.80 | -0.00 | 1206.81 | 1205.62 | 0.10 |
| nand2_1 | B to Y | rise | 1.5 | 0.0005 | 36.03 | 36.04 | -0.04 | 152.26 | 152.06 | 0.13 |
| nand2_1 | B to Y | rise | 1.5 | 0.166636 | 1365.29 | 1365.05 | 0.02 | 1247.87 | 1245.12 | 0.22 |
| nand2_1 | B to Y | fall | 0.01 | 0.0005 | 37.68 | 37.74 | -0.15 | 31.68 | 31.65 | 0.11 |
| nand2_1 | B to Y | fall | 0.01 | 0.166636 | 1262.49 | 1262.32 | 0.01 | 1776.28 | 1775.11 | 0.07 |
| nand2_1 | B to Y | fall | 1.5 | 0.0005 | 366.52 | 366.68 | -0.04 | 191.24 | 190.84 | 0.21 |
| nand2_1 | B to Y | fall | 1.5 | 0.166636 | 1958.64 | 1959.86 | -0.06 | 1780.54 | 1777.80 | 0.15 |

sky130_fd_sc_hd__clkinv_8: worst error 0.22%

sky130_fd_sc_hd__nand2_1: worst error 0.30%
