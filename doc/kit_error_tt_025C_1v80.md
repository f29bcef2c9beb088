# Error against the kit at tt_025C_1v80: jointdelaywatch report tt_025C_1v80 on the reference file of signoff run signoff/ci.toml at commit 9d428a0

Each entry of our Liberty's delay, slew and constraint tables whose point lies inside the kit's index is compared with the kit's shipped table of the same arc at tt_025C_1v80, interpolated at that point, as signoff's reference check lists them. The error is ours minus the kit's, over the size of the kit's value, in percent, so a positive error means that our value is the larger. The median size is the median of the errors without their sign, the measure that the reference check bounds for delays and slews together. Delay tables are classed by their arc's timing_type, and the slew class holds the transition tables of every arc.

| class | entries | median | median size | worst | worst at |
|---|---:|---:|---:|---:|---|
| combinational delay | 8404 | +1.18% | 4.33% | -81.36% | mux2i_1 A1-Y@A0&S cell_fall at 11 0, 21.437 ps for the kit's 114.976 ps |
| slew | 8614 | +0.70% | 4.90% | +71.82% | ebufn_2 A-Z rise_transition at 2 0, 66.1162 ps for the kit's 38.4789 ps |
| three-state delay | 112 | +12.33% | 12.33% | +36.42% | ebufn_2 TE_B-Z cell_rise at 7 0, 396.991 ps for the kit's 291.014 ps |
| clock-to-output delay | 98 | -0.70% | 2.25% | +6.45% | dfxtp_4 CLK-Q cell_fall at 0 0, 324.628 ps for the kit's 304.962 ps |
| constraint | 42 | +1.16% | 11.67% | +247.98% | dfxtp_4 CLK-D fall_constraint at 1 0, 8.77 ps for the kit's -5.9264 ps |

## Histograms

Bins are 2% wide from -20% to +20%, with an open bin at each end. A value on an edge falls in the bin above it. Each class's bars are scaled to its fullest bin, and the count ends each line.

### Combinational delay

```text
    below -20% | ####################                               507
  -20% to -18% | ####                                               97
  -18% to -16% | #####                                              107
  -16% to -14% | ####                                               97
  -14% to -12% | ######                                             145
  -12% to -10% | ######                                             149
   -10% to -8% | ######                                             145
    -8% to -6% | ##############                                     334
    -6% to -4% | ######################                             544
    -4% to -2% | ######################                             559
     -2% to 0% | ##################################                 841
     0% to +2% | #################################################  1227
    +2% to +4% | ################################################## 1271
    +4% to +6% | ##################################                 864
    +6% to +8% | ######################                             544
   +8% to +10% | ##############                                     336
  +10% to +12% | #######                                            153
  +12% to +14% | #####                                              122
  +14% to +16% | ####                                               92
  +16% to +18% | ####                                               92
  +18% to +20% | ####                                               93
+20% and above | ####                                               85
```

### Slew

```text
    below -20% | ##################                                 406
  -20% to -18% | ####                                               87
  -18% to -16% | #########                                          189
  -16% to -14% | ####                                               78
  -14% to -12% | #####                                              103
  -12% to -10% | ########                                           170
   -10% to -8% | ##################                                 408
    -8% to -6% | ####################                               451
    -6% to -4% | #######################                            538
    -4% to -2% | ##############################                     700
     -2% to 0% | ######################################             874
     0% to +2% | ######################################             884
    +2% to +4% | ################################################## 1175
    +4% to +6% | ###############################                    720
    +6% to +8% | #####################                              476
   +8% to +10% | #################                                  386
  +10% to +12% | ########                                           178
  +12% to +14% | ####                                               72
  +14% to +16% | #####                                              103
  +16% to +18% | ####                                               88
  +18% to +20% | ####                                               82
+20% and above | ###################                                446
```

### Three-state delay

```text
    below -20% |                                                    0
  -20% to -18% |                                                    0
  -18% to -16% |                                                    0
  -16% to -14% |                                                    0
  -14% to -12% |                                                    0
  -12% to -10% |                                                    0
   -10% to -8% |                                                    0
    -8% to -6% | #####                                              2
    -6% to -4% | ###############                                    7
    -4% to -2% | #########                                          4
     -2% to 0% | ###                                                1
     0% to +2% | #########################                          12
    +2% to +4% | ###                                                1
    +4% to +6% | #####################                              10
    +6% to +8% | #########                                          4
   +8% to +10% | ###############                                    7
  +10% to +12% | #############                                      6
  +12% to +14% | #################                                  8
  +14% to +16% | ###################                                9
  +16% to +18% | ###################                                9
  +18% to +20% | #################                                  8
+20% and above | ################################################## 24
```

### Clock-to-output delay

```text
    below -20% |                                                    0
  -20% to -18% |                                                    0
  -18% to -16% |                                                    0
  -16% to -14% |                                                    0
  -14% to -12% |                                                    0
  -12% to -10% |                                                    0
   -10% to -8% |                                                    0
    -8% to -6% |                                                    0
    -6% to -4% | #########                                          7
    -4% to -2% | ###################                                15
     -2% to 0% | ################################################## 40
     0% to +2% | #########                                          7
    +2% to +4% | ############                                       9
    +4% to +6% | #################                                  13
    +6% to +8% | #########                                          7
   +8% to +10% |                                                    0
  +10% to +12% |                                                    0
  +12% to +14% |                                                    0
  +14% to +16% |                                                    0
  +16% to +18% |                                                    0
  +18% to +20% |                                                    0
+20% and above |                                                    0
```

### Constraint

```text
    below -20% | ################################################## 8
  -20% to -18% |                                                    0
  -18% to -16% |                                                    0
  -16% to -14% | #############                                      2
  -14% to -12% | #######                                            1
  -12% to -10% | #######                                            1
   -10% to -8% | #######                                            1
    -8% to -6% | #########################                          4
    -6% to -4% |                                                    0
    -4% to -2% |                                                    0
     -2% to 0% | ###################                                3
     0% to +2% | #######                                            1
    +2% to +4% | #############                                      2
    +4% to +6% | #############                                      2
    +6% to +8% | ###################                                3
   +8% to +10% | #######                                            1
  +10% to +12% | #########################                          4
  +12% to +14% |                                                    0
  +14% to +16% |                                                    0
  +16% to +18% | #######                                            1
  +18% to +20% | #######                                            1
+20% and above | ############################################       7
```
