# Kit cells against the kit's own tables

Written by `bin/weft reference GtKttTtVt` from the sign-off run `signoff run signoff/kit.toml` at corner GtKttTtVt, commit 34c04bbd7cc8. It reads that run's reference table (`models/reference.GtKttTtVt.csv`) and `report.json`, the project's Liberty of the kit cells, the kit's Liberty sky130_fd_sc_hd__tt_025C_1v80.lib and the kit's schematic netlist, and runs ngspice at each point of the section on differences beyond 10 %. The difference of an entry is (project − kit) / |kit|, at the project's grid points that lie inside the kit's axes.

## Sign-off

The reference check PASS: 5.0767 % (at most 10), the median of 3354 entries; sky130_fd_sc_hd__nand2_1 is furthest, at 8.32%.
The run ends SIGNOFF OPEN.

## Difference by cell and table

| Cell | Arc | Table | Entries | Median of size | Median | Worst | Worst at (ns, pF) | Beyond 10 % |
|---|---|---|---|---|---|---|---|---|
| ebufn_1 | A-Z | cell_fall | 30 | 6.22 % | +6.22 % | +11.78 % (+47.49 ps) | 1.0, 0.008 | 4 |
| ebufn_1 | A-Z | cell_rise | 25 | 4.48 % | -0.20 % | -12.92 % (-32.86 ps) | 1.0, 0.004 | 1 |
| ebufn_1 | A-Z | fall_transition | 30 | 3.77 % | +1.76 % | -7.35 % (-2.64 ps) | 0.15, 0.004 | 0 |
| ebufn_1 | A-Z | rise_transition | 25 | 6.19 % | +4.12 % | -8.18 % (-7.15 ps) | 1.0, 0.004 | 0 |
| ebufn_1 | TE_B-Z (three_state_enable) | cell_fall | 25 | 4.86 % | +4.86 % | +13.41 % (+41.18 ps) | 1.0, 0.004 | 4 |
| ebufn_1 | TE_B-Z (three_state_enable) | cell_rise | 36 | 4.56 % | +4.36 % | -8.68 % (-7.47 ps) | 0.02, 0.004 | 0 |
| ebufn_1 | TE_B-Z (three_state_enable) | fall_transition | 25 | 3.66 % | +1.29 % | -9.93 % (-3.26 ps) | 0.15, 0.004 | 0 |
| ebufn_1 | TE_B-Z (three_state_enable) | rise_transition | 36 | 4.06 % | +0.49 % | -9.20 % (-7.56 ps) | 0.15, 0.004 | 0 |
| inv_1 | A-Y | cell_fall | 156 | 3.18 % | -3.18 % | -140.59 % (-47.73 ps) | 1.375, 0.0005 | 35 |
| inv_1 | A-Y | cell_rise | 90 | 24.59 % | +24.59 % | +54.61 % (+79.25 ps) | 1.0, 0.0005 | 90 |
| inv_1 | A-Y | fall_transition | 156 | 3.71 % | +0.67 % | +6.66 % (+3.57 ps) | 0.4, 0.0005 | 0 |
| inv_1 | A-Y | rise_transition | 90 | 24.62 % | +24.62 % | +37.88 % (+5.55 ps) | 0.02, 0.0005 | 74 |
| inv_2 | A-Y | cell_fall | 195 | 2.28 % | +0.34 % | -916.54 % (-15.97 ps) | 1.1875, 0.001 | 21 |
| inv_2 | A-Y | cell_rise | 99 | 14.97 % | +14.97 % | +30.12 % (+47.68 ps) | 1.0, 0.001 | 93 |
| inv_2 | A-Y | fall_transition | 195 | 3.81 % | +3.68 % | +8.10 % (+3.90 ps) | 0.4, 0.001 | 0 |
| inv_2 | A-Y | rise_transition | 99 | 12.46 % | +12.46 % | +24.86 % (+3.16 ps) | 0.02, 0.001 | 54 |
| inv_4 | A-Y | cell_fall | 196 | 4.33 % | +2.34 % | -220.16 % (-1.06 ps) | 1.375, 0.005 | 14 |
| inv_4 | A-Y | cell_rise | 99 | 1.31 % | +1.17 % | +10.54 % (+19.78 ps) | 1.0, 0.002 | 2 |
| inv_4 | A-Y | fall_transition | 196 | 3.22 % | -0.20 % | -11.49 % (-41.32 ps) | 0.4, 0.28 | 7 |
| inv_4 | A-Y | rise_transition | 99 | 1.05 % | +0.29 % | +5.04 % (+0.77 ps) | 0.02, 0.002 | 0 |
| nand2_1 | A-Y | cell_fall | 120 | 6.45 % | +6.40 % | -29.15 % (-10.62 ps) | 1.375, 0.0005 | 3 |
| nand2_1 | A-Y | cell_rise | 90 | 16.57 % | +16.57 % | +31.00 % (+56.10 ps) | 1.0, 0.0005 | 90 |
| nand2_1 | A-Y | fall_transition | 120 | 7.61 % | +7.61 % | +19.44 % (+2.82 ps) | 0.02, 0.0005 | 17 |
| nand2_1 | A-Y | rise_transition | 90 | 17.87 % | +17.87 % | +34.66 % (+6.16 ps) | 0.02, 0.0005 | 63 |
| nand2_1 | B-Y | cell_fall | 99 | 3.88 % | +3.65 % | -22.46 % (-12.14 ps) | 1.375, 0.0005 | 2 |
| nand2_1 | B-Y | cell_rise | 80 | 16.49 % | +16.49 % | +26.31 % (+59.29 ps) | 1.0, 0.0005 | 80 |
| nand2_1 | B-Y | fall_transition | 99 | 6.61 % | +6.61 % | +20.26 % (+2.92 ps) | 0.02, 0.0005 | 8 |
| nand2_1 | B-Y | rise_transition | 80 | 17.42 % | +17.42 % | +30.80 % (+7.45 ps) | 0.02, 0.0005 | 55 |
| nor2_1 | A-Y | cell_fall | 100 | 1.20 % | -0.04 % | -30.19 % (-19.57 ps) | 1.375, 0.0005 | 6 |
| nor2_1 | A-Y | cell_rise | 30 | 19.29 % | +19.29 % | +26.65 % (+62.05 ps) | 1.0, 0.0005 | 30 |
| nor2_1 | A-Y | fall_transition | 100 | 1.50 % | +0.87 % | +4.01 % (+6.21 ps) | 1.0, 0.004 | 0 |
| nor2_1 | A-Y | rise_transition | 30 | 21.52 % | +21.52 % | +30.11 % (+11.99 ps) | 0.02, 0.0005 | 25 |
| nor2_1 | B-Y | cell_fall | 143 | 1.82 % | +0.56 % | -142.73 % (-17.74 ps) | 1.375, 0.0005 | 12 |
| nor2_1 | B-Y | cell_rise | 64 | 20.52 % | +20.52 % | +28.29 % (+62.37 ps) | 1.0, 0.0005 | 64 |
| nor2_1 | B-Y | fall_transition | 143 | 2.69 % | +2.67 % | +6.12 % (+3.49 ps) | 0.4, 0.0005 | 0 |
| nor2_1 | B-Y | rise_transition | 64 | 21.38 % | +21.38 % | +30.79 % (+12.18 ps) | 0.02, 0.0005 | 63 |

| Cell | Entries | Median of size | Worst | Beyond 10 % |
|---|---|---|---|---|
| ebufn_1 | 232 | 4.64 % | +13.41 % (TE_B-Z cell_fall) | 9 |
| inv_1 | 492 | 5.45 % | -140.59 % (A-Y cell_fall) | 199 |
| inv_2 | 588 | 4.95 % | -916.54 % (A-Y cell_fall) | 168 |
| inv_4 | 590 | 2.78 % | -220.16 % (A-Y cell_fall) | 23 |
| nand2_1 | 778 | 8.32 % | +34.66 % (A-Y rise_transition) | 318 |
| nor2_1 | 674 | 2.87 % | -142.73 % (B-Y cell_fall) | 200 |

All 3354 entries: median of size 5.076 %, worst -916.54 %.

## Histogram of the signed difference

All cells:

```text
 below to -20 %     46 ####
 -20 % to -10 %     41 ####
 -10 % to -5 %     149 ############
  -5 % to -2.5 %   225 ##################
-2.5 % to 0 %      344 ############################
   0 % to 2.5 %    565 #############################################
 2.5 % to 5 %      526 ##########################################
   5 % to 10 %     628 ##################################################
  10 % to 20 %     517 ##########################################
  20 % to above    313 #########################
```

ebufn_1:

```text
 below to -20 %      0 
 -20 % to -10 %      1 #
 -10 % to -5 %      27 ############
  -5 % to -2.5 %    18 ########
-2.5 % to 0 %       20 #########
   0 % to 2.5 %     30 #############
 2.5 % to 5 %       58 #########################
   5 % to 10 %      70 ##############################
  10 % to 20 %       8 ####
  20 % to above      0 
```

inv_1:

```text
 below to -20 %     20 #####
 -20 % to -10 %     15 ####
 -10 % to -5 %      22 ######
  -5 % to -2.5 %   115 #############################
-2.5 % to 0 %       52 #############
   0 % to 2.5 %     32 ########
 2.5 % to 5 %       35 #########
   5 % to 10 %      37 ##########
  10 % to 20 %      43 ###########
  20 % to above    121 ##############################
```

inv_2:

```text
 below to -20 %     14 ####
 -20 % to -10 %      7 ##
 -10 % to -5 %       8 ##
  -5 % to -2.5 %    24 ######
-2.5 % to 0 %       77 ##################
   0 % to 2.5 %     96 ######################
 2.5 % to 5 %       98 #######################
   5 % to 10 %     117 ###########################
  10 % to 20 %     131 ##############################
  20 % to above     16 ####
```

inv_4:

```text
 below to -20 %      1 #
 -20 % to -10 %      7 ##
 -10 % to -5 %      74 #############
  -5 % to -2.5 %    46 ########
-2.5 % to 0 %       88 ###############
   0 % to 2.5 %    184 ##############################
 2.5 % to 5 %      111 ###################
   5 % to 10 %      64 ###########
  10 % to 20 %      11 ##
  20 % to above      4 #
```

nand2_1:

```text
 below to -20 %      2 #
 -20 % to -10 %      2 #
 -10 % to -5 %       4 #
  -5 % to -2.5 %     3 #
-2.5 % to 0 %        5 #
   0 % to 2.5 %     20 ##
 2.5 % to 5 %      103 ##########
   5 % to 10 %     325 ##############################
  10 % to 20 %     240 #######################
  20 % to above     74 #######
```

nor2_1:

```text
 below to -20 %      9 ##
 -20 % to -10 %      9 ##
 -10 % to -5 %      14 ###
  -5 % to -2.5 %    19 ###
-2.5 % to 0 %      102 ################
   0 % to 2.5 %    203 ##############################
 2.5 % to 5 %      121 ##################
   5 % to 10 %      15 ###
  10 % to 20 %      84 #############
  20 % to above     98 ###############
```

## Differences beyond 10 %

Each row is one table with entries beyond 10 %, with the slews and loads that those entries span, and its worst entry. ngspice runs the extracted kit cell at that point with the project's deck, and both the extracted cell and the kit's schematic at the kit's grid point nearest to it. A value agrees with a run within the larger of 5.0 % and 2 ps. The likely cause is the kit's grid where the kit's own entry agrees with the extracted cell, its netlist where it agrees with the schematic alone, and its own measurement where it agrees with neither. The schematic runs of a three-state output take the extracted cell's own capacitance off the index.

| Cell | Arc | Table | Beyond | Their span (ns; pF) | Worst point (ns, pF) | Project (ps) | Kit (ps) | ngspice (ps) | Nearer ngspice | Kit point (ns, pF) | Kit entry (ps) | ngspice extracted (ps) | ngspice schematic (ps) | Likely cause |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ebufn_1 | A-Z | cell_fall | 4 of 30 | 1.0 to 1.0; 0.004 to 0.03 | 1.0, 0.008 | 450.53 | 403.04 | 450.53 | project | 1.5, 0.008424 | 496.99 | 555.16 | 443.56 | the kit's own measurement |
| ebufn_1 | A-Z | cell_rise | 1 of 25 | 1.0 to 1.0; 0.004 to 0.004 | 1.0, 0.004 | 221.59 | 254.45 | 221.60 | project | 1.5, 0.003415 | 277.21 | 221.15 | 111.86 | the kit's own measurement |
| ebufn_1 | TE_B-Z | cell_fall | 4 of 25 | 1.0 to 1.0; 0.004 to 0.03 | 1.0, 0.004 | 348.34 | 307.16 | 348.32 | project | 1.5, 0.003415 | 372.93 | 423.52 | 308.42 | the kit's own measurement |
| inv_1 | A-Y | cell_fall | 35 of 156 | 0.275 to 1.375; 0.0005 to 0.0105 | 1.375, 0.0005 | -13.78 | 33.95 | -13.67 | project | 1.5, 0.0005 | 31.75 | -22.23 | -62.53 | the kit's own measurement |
| inv_1 | A-Y | cell_rise | 90 of 90 | 0.02 to 1.0; 0.0005 to 0.1 | 1.0, 0.0005 | 224.39 | 145.13 | 224.34 | project | 1.5, 0.0005 | 183.35 | 291.12 | 242.69 | the kit's own measurement |
| inv_1 | A-Y | rise_transition | 74 of 90 | 0.02 to 1.0; 0.0005 to 0.1 | 0.02, 0.0005 | 20.19 | 14.64 | 20.20 | project | 0.02305, 0.0005 | 14.67 | 20.20 | 11.64 | the kit's own measurement |
| inv_2 | A-Y | cell_fall | 21 of 195 | 0.55 to 1.375; 0.001 to 0.008 | 1.1875, 0.001 | -17.71 | -1.74 | -17.75 | project | 1.5, 0.001476 | -5.39 | -29.90 | -50.10 | the kit's own measurement |
| inv_2 | A-Y | cell_rise | 93 of 99 | 0.02 to 1.0; 0.001 to 0.2 | 1.0, 0.001 | 205.99 | 158.31 | 206.02 | project | 1.5, 0.001476 | 218.37 | 282.02 | 257.37 | the kit's own measurement |
| inv_2 | A-Y | rise_transition | 54 of 99 | 0.02 to 1.0; 0.001 to 0.2 | 0.02, 0.001 | 15.85 | 12.70 | 15.86 | project | 0.02305, 0.001476 | 14.68 | 18.36 | 13.85 | the kit's netlist |
| inv_4 | A-Y | cell_fall | 14 of 196 | 0.85 to 1.375; 0.002 to 0.033 | 1.375, 0.005 | -0.58 | 0.48 | -0.59 | project | 1.5, 0.005202 | -3.69 | -6.63 | -24.99 | the kit's own measurement |
| inv_4 | A-Y | cell_rise | 2 of 99 | 1.0 to 1.0; 0.002 to 0.008 | 1.0, 0.002 | 207.55 | 187.76 | 207.56 | project | 1.5, 0.001613 | 242.04 | 265.54 | 236.36 | the kit's netlist |
| inv_4 | A-Y | fall_transition | 7 of 196 | 0.15 to 0.7; 0.11 to 0.4 | 0.4, 0.28 | 318.16 | 359.48 | 317.36 | project | 0.2823, 0.1746 | 220.79 | 203.84 | 202.35 | the kit's own measurement |
| nand2_1 | A-Y | cell_fall | 3 of 120 | 0.15 to 1.375; 0.0005 to 0.00125 | 1.375, 0.0005 | 25.81 | 36.43 | 25.88 | project | 1.5, 0.0005 | 33.21 | 19.13 | -26.86 | the kit's own measurement |
| nand2_1 | A-Y | cell_rise | 90 of 90 | 0.02 to 1.0; 0.0005 to 0.1 | 1.0, 0.0005 | 237.04 | 180.94 | 237.02 | project | 1.5, 0.0005 | 232.09 | 305.07 | 253.84 | the kit's own measurement |
| nand2_1 | A-Y | fall_transition | 17 of 120 | 0.02 to 1.0; 0.0005 to 0.006 | 0.02, 0.0005 | 17.32 | 14.50 | 17.31 | project | 0.02305, 0.0005 | 14.54 | 17.34 | 11.28 | the kit's own measurement |
| nand2_1 | A-Y | rise_transition | 63 of 90 | 0.02 to 1.0; 0.0005 to 0.1 | 0.02, 0.0005 | 23.94 | 17.78 | 23.94 | project | 0.02305, 0.0005 | 17.78 | 23.96 | 13.97 | the kit's own measurement |
| nand2_1 | B-Y | cell_fall | 2 of 99 | 1.375 to 1.375; 0.0005 to 0.00125 | 1.375, 0.0005 | 41.92 | 54.06 | 41.92 | project | 1.5, 0.0005 | 51.64 | 35.69 | -10.13 | the kit's own measurement |
| nand2_1 | B-Y | cell_rise | 80 of 80 | 0.02 to 1.0; 0.0005 to 0.1 | 1.0, 0.0005 | 284.62 | 225.33 | 284.64 | project | 1.5, 0.0005 | 287.23 | 363.61 | 316.67 | the kit's own measurement |
| nand2_1 | B-Y | fall_transition | 8 of 99 | 0.02 to 0.06; 0.0005 to 0.006 | 0.02, 0.0005 | 17.36 | 14.43 | 17.34 | project | 0.02305, 0.0005 | 14.45 | 17.36 | 10.71 | the kit's own measurement |
| nand2_1 | B-Y | rise_transition | 55 of 80 | 0.02 to 1.0; 0.0005 to 0.1 | 0.02, 0.0005 | 31.65 | 24.20 | 31.66 | project | 0.02305, 0.0005 | 24.20 | 31.66 | 20.58 | the kit's own measurement |
| nor2_1 | A-Y | cell_fall | 6 of 100 | 0.7 to 1.375; 0.0005 to 0.002 | 1.375, 0.0005 | 45.25 | 64.82 | 45.20 | project | 1.5, 0.0005 | 63.05 | 39.35 | 5.94 | the kit's own measurement |
| nor2_1 | A-Y | cell_rise | 30 of 30 | 0.02 to 1.0; 0.0005 to 0.04 | 1.0, 0.0005 | 294.90 | 232.85 | 294.89 | project | 1.5, 0.0005 | 290.81 | 370.31 | 312.25 | the kit's own measurement |
| nor2_1 | A-Y | rise_transition | 25 of 30 | 0.02 to 1.0; 0.0005 to 0.04 | 0.02, 0.0005 | 51.80 | 39.81 | 51.80 | project | 0.02305, 0.0005 | 39.83 | 51.82 | 32.54 | the kit's own measurement |
| nor2_1 | B-Y | cell_fall | 12 of 143 | 0.7 to 1.375; 0.0005 to 0.003 | 1.375, 0.0005 | -5.31 | 12.43 | -5.33 | project | 1.5, 0.0005 | 7.60 | -13.99 | -55.54 | the kit's own measurement |
| nor2_1 | B-Y | cell_rise | 64 of 64 | 0.02 to 1.0; 0.0005 to 0.04 | 1.0, 0.0005 | 282.84 | 220.47 | 282.83 | project | 1.5, 0.0005 | 281.38 | 360.81 | 300.87 | the kit's own measurement |
| nor2_1 | B-Y | rise_transition | 63 of 64 | 0.02 to 1.0; 0.0005 to 0.04 | 0.02, 0.0005 | 51.72 | 39.55 | 51.73 | project | 0.02305, 0.0005 | 39.48 | 51.73 | 32.34 | the kit's own measurement |

## The kit's tables at the arcs check's points

The sign-off arcs check ran ngspice on the extracted kit cells at these points. The kit's value is its table interpolated there, and none is given outside its axes.

| Item | Point (ns, pF) | ngspice (ps) | Project (ps) | Kit (ps) | Nearer ngspice | Check |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1/GtKttTtVt/delay/A-Y/fall | 0.55, 0.07 | 444.97 | 445.17 | 456.42 | project | pass |
| sky130_fd_sc_hd__inv_1/GtKttTtVt/slew/A-Y/fall | 0.55, 0.07 | 345.76 | 345.12 | 361.22 | project | pass |
| sky130_fd_sc_hd__inv_1/GtKttTtVt/delay/A-Y/fall/between | 1.938, 0.055 | 666.19 | 657.08 | outside |  | pass |
| sky130_fd_sc_hd__inv_1/GtKttTtVt/slew/A-Y/fall/between | 1.938, 0.055 | 596.22 | 588.36 | outside |  | pass |
| sky130_fd_sc_hd__inv_1/GtKttTtVt/delay/A-Y/rise | 1.75, 0.04 | 1068.67 | 1068.79 | outside |  | pass |
| sky130_fd_sc_hd__inv_1/GtKttTtVt/slew/A-Y/rise | 1.75, 0.04 | 673.39 | 671.67 | outside |  | pass |
| sky130_fd_sc_hd__inv_1/GtKttTtVt/delay/A-Y/rise/between | 0.2125, 0.00125 | 104.32 | 102.33 | 81.16 | project | pass |
| sky130_fd_sc_hd__inv_1/GtKttTtVt/slew/A-Y/rise/between | 0.2125, 0.00125 | 60.40 | 59.29 | 55.03 | project | pass |
| sky130_fd_sc_hd__inv_2/GtKttTtVt/delay/A-Y/fall | 0.105, 0.03 | 95.64 | 95.63 | 94.6 | project | pass |
| sky130_fd_sc_hd__inv_2/GtKttTtVt/slew/A-Y/fall | 0.105, 0.03 | 73.06 | 72.98 | 75.04 | project | pass |
| sky130_fd_sc_hd__inv_2/GtKttTtVt/delay/A-Y/fall/between | 2.312, 0.17 | 920.75 | 916.97 | outside |  | pass |
| sky130_fd_sc_hd__inv_2/GtKttTtVt/slew/A-Y/fall/between | 2.312, 0.17 | 790.80 | 783.14 | outside |  | pass |
| sky130_fd_sc_hd__inv_2/GtKttTtVt/delay/A-Y/rise | 0.04, 0.001 | 34.56 | 34.56 | 31.35 | project | pass |
| sky130_fd_sc_hd__inv_2/GtKttTtVt/slew/A-Y/rise | 0.04, 0.001 | 17.96 | 17.96 | 16.38 | project | pass |
| sky130_fd_sc_hd__inv_2/GtKttTtVt/delay/A-Y/rise/between | 0.85, 0.00175 | 201.29 | 200.08 | 158.21 | project | pass |
| sky130_fd_sc_hd__inv_2/GtKttTtVt/slew/A-Y/rise/between | 0.85, 0.00175 | 118.32 | 117.37 | 108.02 | project | pass |
| sky130_fd_sc_hd__inv_4/GtKttTtVt/delay/A-Y/fall | 0.02, 0.06 | 63.78 | 63.77 | 67.39 | project | pass |
| sky130_fd_sc_hd__inv_4/GtKttTtVt/slew/A-Y/fall | 0.02, 0.06 | 68.00 | 67.97 | 73.8 | project | pass |
| sky130_fd_sc_hd__inv_4/GtKttTtVt/delay/A-Y/fall/between | 1.281, 0.02 | 100.23 | 99.28 | 94.05 | project | pass |
| sky130_fd_sc_hd__inv_4/GtKttTtVt/slew/A-Y/fall/between | 1.281, 0.02 | 192.07 | 191.05 | 187.62 | project | pass |
| sky130_fd_sc_hd__inv_4/GtKttTtVt/delay/A-Y/rise | 1.75, 0.16 | 1065.30 | 1064.72 | outside |  | pass |
| sky130_fd_sc_hd__inv_4/GtKttTtVt/slew/A-Y/rise | 1.75, 0.16 | 671.72 | 668.73 | outside |  | pass |
| sky130_fd_sc_hd__inv_4/GtKttTtVt/delay/A-Y/rise/between | 0.2125, 0.085 | 269.62 | 269.44 | 267.5 | project | pass |
| sky130_fd_sc_hd__inv_4/GtKttTtVt/slew/A-Y/rise/between | 0.2125, 0.085 | 234.75 | 236.77 | 239.71 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/delay/A-Y/fall | 0.15, 0.07 | 446.14 | 445.92 | 420.42 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/slew/A-Y/fall | 0.15, 0.07 | 517.54 | 517.17 | 481.89 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/delay/A-Y/fall/between | 0.05, 0.000875 | 37.07 | 36.76 | 34.4 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/slew/A-Y/fall/between | 0.05, 0.000875 | 23.88 | 24.01 | 21.55 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/delay/A-Y/rise | 0.15, 0.04 | 386.05 | 385.29 | 331.07 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/slew/A-Y/rise | 0.15, 0.04 | 439.29 | 437.66 | 365.56 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/delay/A-Y/rise/between | 0.05, 0.01275 | 138.70 | 138.51 | 118.03 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/slew/A-Y/rise/between | 0.05, 0.01275 | 152.59 | 152.29 | 125.56 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/delay/B-Y/fall | 2.125, 0.004 | 127.83 | 127.90 | outside |  | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/slew/B-Y/fall | 2.125, 0.004 | 256.11 | 255.98 | outside |  | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/delay/B-Y/fall/between | 0.2125, 0.425 | 2377.13 | 2369.71 | outside |  | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/slew/B-Y/fall/between | 0.2125, 0.425 | 3080.84 | 3069.56 | outside |  | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/delay/B-Y/rise | 1, 0.1 | 1231.96 | 1231.59 | 1084.14 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/slew/B-Y/rise | 1, 0.1 | 1081.32 | 1080.40 | 941.04 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/delay/B-Y/rise/between | 1.375, 0.03375 | 886.72 | 875.87 | 773.95 | project | pass |
| sky130_fd_sc_hd__nand2_1/GtKttTtVt/slew/B-Y/rise/between | 1.375, 0.03375 | 551.65 | 550.57 | 522.05 | project | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/delay/A-Y/fall | 0.04, 0.015 | 78.08 | 78.09 | 78.43 | project | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/slew/A-Y/fall | 0.04, 0.015 | 74.88 | 74.84 | 74.84 | project | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/delay/A-Y/fall/between | 2.312, 0.01275 | 271.52 | 269.96 | outside |  | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/slew/A-Y/fall/between | 2.312, 0.01275 | 389.23 | 387.66 | outside |  | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/delay/A-Y/rise | 0.15, 0.04 | 719.94 | 719.41 | 588.01 | project | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/slew/A-Y/rise | 0.15, 0.04 | 872.64 | 871.50 | 698.74 | project | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/delay/A-Y/rise/between | 0.275, 0.07 | 1221.31 | 1220.06 | 996.99 | project | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/slew/A-Y/rise/between | 0.275, 0.07 | 1495.98 | 1493.44 | 1200.06 | project | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/delay/B-Y/fall | 0.4, 0.0105 | 146.52 | 146.50 | 140.06 | project | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/slew/B-Y/fall | 0.4, 0.0105 | 122.07 | 121.62 | 117.46 | project | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/delay/B-Y/fall/between | 0.03, 0.0025 | 29.57 | 29.54 | 29.61 | kit | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/slew/B-Y/fall/between | 0.03, 0.0025 | 18.67 | 19.08 | 18.56 | kit | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/delay/B-Y/rise | 0.105, 0.6 | 9165.76 | 9136.00 | outside |  | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/slew/B-Y/rise | 0.105, 0.6 | 12569.07 | 12480.30 | outside |  | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/delay/B-Y/rise/between | 0.1275, 0.02125 | 413.92 | 413.64 | 339.29 | project | pass |
| sky130_fd_sc_hd__nor2_1/GtKttTtVt/slew/B-Y/rise/between | 0.1275, 0.02125 | 483.26 | 482.39 | 386.09 | project | pass |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/delay/A-Z/fall | 0.005, 0.15 | 913.81 | 897.55 | outside |  | pass |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/slew/A-Z/fall | 0.005, 0.15 | 1097.81 | 1076.77 | outside |  | pass |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/delay/A-Z/rise/between | 0.0125, 0.45 | 6897.82 | 6836.27 | outside |  | pass |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/slew/A-Z/rise/between | 0.0125, 0.45 | 9431.01 | 9318.58 | outside |  | pass |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/delay/TE_B-Z~neg/rise | 0.4, 0.06 | 1114.88 | 1074.60 | 1010.66 | project | pass |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/slew/TE_B-Z~neg/rise | 0.4, 0.06 | 1292.99 | 1233.35 | 1149.75 | project | pass |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/delay/TE_B-Z~neg/rise/between | 1.375, 0.045 | 1259.38 | 1212.68 | 1151.56 | project | pass |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/slew/TE_B-Z~neg/rise/between | 1.375, 0.045 | 1018.14 | 975.07 | 928.07 | project | pass |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/delay/A-Z/fall/between | 1.375, 0.045 | 758.59 | 739.10 | 673.4 | project | pass |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/slew/A-Z/fall/between | 1.375, 0.045 | 347.47 | 329.07 | 314.15 | project | fail |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/delay/A-Z/rise | 0.005, 0.015 | 314.63 | 271.44 | outside |  | fail |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/slew/A-Z/rise | 0.005, 0.015 | 358.84 | 300.07 | outside |  | fail |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/delay/TE_B-Z~neg/fall | 0.005, 0.03 | 238.06 | 223.97 | outside |  | fail |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/slew/TE_B-Z~neg/fall | 0.005, 0.03 | 234.01 | 213.77 | outside |  | fail |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/delay/TE_B-Z~neg/fall/between | 0.04, 0.0225 | 211.11 | 197.23 | 190.22 | project | fail |
| sky130_fd_sc_hd__ebufn_1/GtKttTtVt/slew/TE_B-Z~neg/fall/between | 0.04, 0.0225 | 180.22 | 160.19 | 155.37 | project | fail |
