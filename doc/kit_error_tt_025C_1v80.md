# Error against the kit at tt_025C_1v80: jointdelaywatch report tt_025C_1v80 on the reference file of signoff run signoff/ci.toml at commit df7dfe7

Each entry of our Liberty's delay, slew and constraint tables whose point lies inside the kit's index is compared with the kit's shipped table of the same arc at tt_025C_1v80, interpolated at that point, as signoff's reference check lists them. The error is ours minus the kit's, over the size of the kit's value, in percent, so a positive error means that our value is the larger. The median size is the median of the errors without their sign, the measure that the reference check bounds for delays and slews together. Delay tables are classed by their arc's timing_type, and the slew class holds the transition tables of every arc. The disable tables are not in this report, because the reference file holds no three_state_disable table. `jointdelaywatch disable-check` compares them with the kit's tables (see Disable under Arcs in the note Clock, three-state and constraint arcs, and power).

| class | entries | median | median size | worst | worst at |
|---|---:|---:|---:|---:|---|
| combinational delay | 8976 | +1.23% | 4.40% | -81.36% | mux2i_1 A1-Y@A0&S cell_fall at 11 0, 21.437 ps for the kit's 114.976 ps |
| slew | 9272 | +0.43% | 4.90% | +54.49% | mux2i_1 A1-Y rise_transition at 4 0, 110 ps for the kit's 71.2042 ps |
| three-state enable delay | 198 | -4.26% | 9.80% | -43.67% | ebufn_2 TE_B-Z cell_rise at 0 3, 42.8914 ps for the kit's 76.1389 ps |
| clock-to-output delay | 98 | -0.70% | 2.25% | +6.45% | dfxtp_4 CLK-Q cell_fall at 0 0, 324.628 ps for the kit's 304.962 ps |
| constraint | 42 | +1.16% | 11.67% | +247.98% | dfxtp_4 CLK-D fall_constraint at 1 0, 8.77 ps for the kit's -5.9264 ps |

## Histograms

Bins are 2% wide from -20% to +20%, with an open bin at each end. A value on an edge falls in the bin above it. Each class's bars are scaled to its fullest bin, and the count ends each line.

### Combinational delay

```text
    below -20% | ####################                               521
  -20% to -18% | ####                                               102
  -18% to -16% | #####                                              120
  -16% to -14% | #####                                              111
  -14% to -12% | ######                                             160
  -12% to -10% | #######                                            171
   -10% to -8% | #######                                            169
    -8% to -6% | ##############                                     356
    -6% to -4% | #####################                              566
    -4% to -2% | ######################                             572
     -2% to 0% | #################################                  868
     0% to +2% | ################################################## 1348
    +2% to +4% | ################################################## 1333
    +4% to +6% | ###################################                921
    +6% to +8% | ########################                           632
   +8% to +10% | ###############                                    401
  +10% to +12% | #######                                            177
  +12% to +14% | #####                                              122
  +14% to +16% | ####                                               81
  +16% to +18% | ####                                               84
  +18% to +20% | ####                                               87
+20% and above | ###                                                74
```

### Slew

```text
    below -20% | #####################                              537
  -20% to -18% | #####                                              116
  -18% to -16% | ########                                           209
  -16% to -14% | ####                                               95
  -14% to -12% | ######                                             150
  -12% to -10% | ########                                           199
   -10% to -8% | ##################                                 458
    -8% to -6% | ###################                                482
    -6% to -4% | ######################                             552
    -4% to -2% | ############################                       730
     -2% to 0% | ####################################               931
     0% to +2% | ####################################               933
    +2% to +4% | ################################################## 1313
    +4% to +6% | #############################                      758
    +6% to +8% | ###################                                496
   +8% to +10% | #################                                  437
  +10% to +12% | ########                                           195
  +12% to +14% | ###                                                77
  +14% to +16% | ####                                               91
  +16% to +18% | ####                                               79
  +18% to +20% | ###                                                76
+20% and above | ##############                                     358
```

### Three-state enable delay

```text
    below -20% | ################################################## 44
  -20% to -18% | ########                                           7
  -18% to -16% | ######                                             5
  -16% to -14% | ######                                             5
  -14% to -12% | ############                                       10
  -12% to -10% | ######                                             5
   -10% to -8% | ###############                                    13
    -8% to -6% | ######                                             5
    -6% to -4% | ######                                             5
    -4% to -2% | ###############                                    13
     -2% to 0% | ###########################                        23
     0% to +2% | ############                                       10
    +2% to +4% | ######                                             5
    +4% to +6% | ##############                                     12
    +6% to +8% | ###############                                    13
   +8% to +10% | #####                                              4
  +10% to +12% | ##################                                 15
  +12% to +14% | ###                                                2
  +14% to +16% | ###                                                2
  +16% to +18% |                                                    0
  +18% to +20% |                                                    0
+20% and above |                                                    0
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
