# Error against the kit at tt_025C_1v80: jointdelaywatch report tt_025C_1v80 on the reference file of signoff run signoff/ci.toml at commit 6cd4196

Each entry of our Liberty's delay, slew and constraint tables whose point lies inside the kit's index is compared with the kit's shipped table of the same arc at tt_025C_1v80, interpolated at that point, as signoff's reference check lists them. The error is ours minus the kit's, over the size of the kit's value, in percent, so a positive error means that our value is the larger. The median size is the median of the errors without their sign, the measure that the reference check bounds for delays and slews together. Delay tables are classed by their arc's timing_type, and the slew class holds the transition tables of every arc.

| class | entries | median | median size | worst | worst at |
|---|---:|---:|---:|---:|---|
| combinational delay | 8908 | +1.29% | 4.38% | -81.36% | mux2i_1 A1-Y@A0&S cell_fall at 11 0, 21.437 ps for the kit's 114.976 ps |
| slew | 9118 | +0.86% | 4.77% | +71.82% | ebufn_2 A-Z rise_transition at 2 0, 66.1162 ps for the kit's 38.4789 ps |
| three-state delay | 112 | +9.98% | 9.98% | +30.26% | ebufn_2 TE_B-Z cell_rise at 7 0, 379.071 ps for the kit's 291.014 ps |
| clock-to-output delay | 98 | -0.70% | 2.25% | +6.45% | dfxtp_4 CLK-Q cell_fall at 0 0, 324.628 ps for the kit's 304.962 ps |
| constraint | 42 | +1.16% | 11.67% | +247.98% | dfxtp_4 CLK-D fall_constraint at 1 0, 8.77 ps for the kit's -5.9264 ps |

## Histograms

Bins are 2% wide from -20% to +20%, with an open bin at each end. A value on an edge falls in the bin above it. Each class's bars are scaled to its fullest bin, and the count ends each line.

### Combinational delay

```text
    below -20% | ###################                                509
  -20% to -18% | ####                                               98
  -18% to -16% | ####                                               107
  -16% to -14% | ####                                               99
  -14% to -12% | ######                                             148
  -12% to -10% | ######                                             154
   -10% to -8% | ######                                             153
    -8% to -6% | ##############                                     356
    -6% to -4% | ######################                             574
    -4% to -2% | ######################                             581
     -2% to 0% | #################################                  865
     0% to +2% | ################################################## 1341
    +2% to +4% | ################################################## 1319
    +4% to +6% | ##################################                 910
    +6% to +8% | ########################                           632
   +8% to +10% | ###############                                    392
  +10% to +12% | #######                                            180
  +12% to +14% | #####                                              128
  +14% to +16% | ####                                               92
  +16% to +18% | ####                                               91
  +18% to +20% | ####                                               94
+20% and above | ####                                               85
```

### Slew

```text
    below -20% | ################                                   406
  -20% to -18% | ####                                               87
  -18% to -16% | ########                                           189
  -16% to -14% | ###                                                78
  -14% to -12% | ####                                               103
  -12% to -10% | #######                                            170
   -10% to -8% | ################                                   408
    -8% to -6% | ##################                                 456
    -6% to -4% | ######################                             564
    -4% to -2% | #############################                      752
     -2% to 0% | ####################################               942
     0% to +2% | ####################################               932
    +2% to +4% | ################################################## 1321
    +4% to +6% | #############################                      766
    +6% to +8% | ####################                               503
   +8% to +10% | #################                                  439
  +10% to +12% | ########                                           198
  +12% to +14% | ####                                               84
  +14% to +16% | ####                                               101
  +16% to +18% | ####                                               87
  +18% to +20% | ####                                               84
+20% and above | #################                                  448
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
    -8% to -6% | #################                                  4
    -6% to -4% | #########################                          6
    -4% to -2% | #################                                  4
     -2% to 0% | ##############################                     7
     0% to +2% | #########################                          6
    +2% to +4% | ######################################             9
    +4% to +6% | #####################                              5
    +6% to +8% | #####################                              5
   +8% to +10% | ##########################################         10
  +10% to +12% | ##########################################         10
  +12% to +14% | ######################################             9
  +14% to +16% | ######################################             9
  +16% to +18% | ##########################################         10
  +18% to +20% | #########################                          6
+20% and above | ################################################## 12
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
