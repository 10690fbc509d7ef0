# Summary

Written by `bin/weft report`. Run: typ, min, max and the corner pages come from the release run of doc/release.md (make -k -j8 release in a clean clone of commit 8bf3904, whose two signoff runs were repeated on the same build with the pending list of commit bbab68c), and the mismatch samples from make -j4 mc at commit 644b9ff. Each figure is a delay or transition at the middle slew and load of its arc's template, a pin capacitance to the delay threshold at the middle slew, or a leakage power. The columns reduce them as the reference simulation flow does (the document titled "Simulation", section "Get a table out"): typ is the median over `GtKttTtVt`, `GtKhhTtVt`, `GtKhlTtVt`, `GtKlhTtVt`, `GtKllTtVt`, as characterised, min and max are the real extremes over the 108 corners of `weft_all.limits.toml` with the corner named, and mean ± 3σ is taken over the 50 mismatch samples at `GtKttmmTtVt` with MC_MM_SWITCH=1, seeds 1 to 50, one ngspice process each, at commit `644b9ff571ab`, with n − 1 in the variance. typ − mean gives the typical value's offset from the mismatch mean in σ.

typ, min and max come from each corner's measurement cache, less the cells left out of its Liberty. Every corner's Liberty header names commit `8bf3904f5018`.

## weft_inv_1

106 of 108 corners hold the cell.

| Figure | typ | min | max | mean ± 3σ | typ − mean |
|---|---|---|---|---|---|
| A→Y cell_rise | 574.6 ps | 429.7 ps (`GtKfsThVh`) | 854.6 ps (`GtKsfTlVl`) | 574.6 ± 38.4 ps (σ 2.23 %) | +0.00 σ |
| A→Y rise_transition | 549.3 ps | 438.4 ps (`GtKfsThVh`) | 857.4 ps (`GtKsfTlVl`) | 549.1 ± 42.1 ps (σ 2.56 %) | +0.01 σ |
| A→Y cell_fall | 336 ps | 261 ps (`GtKffTlVh`) | 422.2 ps (`GtKfsThVl`) | 334.9 ± 56.6 ps (σ 5.64 %) | +0.06 σ |
| A→Y fall_transition | 267 ps | 224.5 ps (`GtKffTlVh`) | 357.3 ps (`GtKssThVl`) | 266.6 ± 25.1 ps (σ 3.14 %) | +0.04 σ |
| A rise_capacitance | 1.964 fF | 1.846 fF (`GtKssTlVl`) | 2.059 fF (`GtKffThVh`) | 1.966 ± 0.047 fF (σ 0.796 %) | -0.15 σ |
| A fall_capacitance | 1.719 fF | 1.631 fF (`GtKssTlVl`) | 1.897 fF (`GtKffThVh`) | 1.719 ± 0.0219 fF (σ 0.425 %) | -0.03 σ |
| cell_leakage_power | 1.406 pW | 0.5328 pW (`GtKssTlVl`) | 859.3 pW (`GtKffThVh`) | 1.482 ± 0.578 pW (σ 13 %) | -0.40 σ |
| leakage_power when !A | 0.1562 pW | 7.225e-05 pW (`GtKfsTlVl`) | 239.7 pW (`GtKsfThVh`) | 0.307 ± 1.15 pW (σ 125 %) | -0.39 σ |
| leakage_power when A | 2.656 pW | 1.065 pW (`GtKssTlVl`) | 1575 pW (`GtKffThVh`) | 2.658 ± 0.0177 pW (σ 0.222 %) | -0.25 σ |

## weft_inv_2

107 of 108 corners hold the cell.

| Figure | typ | min | max | mean ± 3σ | typ − mean |
|---|---|---|---|---|---|
| A→Y cell_rise | 574.3 ps | 430.1 ps (`GtKfsThVh`) | 852.5 ps (`GtKsfTlVl`) | 574.5 ± 25.4 ps (σ 1.47 %) | -0.03 σ |
| A→Y rise_transition | 554.3 ps | 446.6 ps (`GtKfsThVh`) | 857.9 ps (`GtKsfTlVl`) | 554.5 ± 27.4 ps (σ 1.65 %) | -0.02 σ |
| A→Y cell_fall | 335.6 ps | 270.4 ps (`GtKsfTlVh`) | 421.3 ps (`GtKfsThVl`) | 334 ± 36.4 ps (σ 3.63 %) | +0.13 σ |
| A→Y fall_transition | 269.7 ps | 230.8 ps (`GtKffTlVt`) | 359.5 ps (`GtKssThVl`) | 269.1 ± 15.4 ps (σ 1.91 %) | +0.12 σ |
| A rise_capacitance | 3.779 fF | 3.545 fF (`GtKssTlVl`) | 3.97 fF (`GtKffThVh`) | 3.783 ± 0.06 fF (σ 0.528 %) | -0.21 σ |
| A fall_capacitance | 3.289 fF | 3.114 fF (`GtKssTlVl`) | 3.644 fF (`GtKffThVh`) | 3.289 ± 0.029 fF (σ 0.294 %) | -0.01 σ |
| cell_leakage_power | 2.812 pW | 1.066 pW (`GtKssTlVl`) | 1692 pW (`GtKffThVh`) | 2.926 ± 0.669 pW (σ 7.62 %) | -0.51 σ |
| leakage_power when !A | 0.3124 pW | 0.0008726 pW (`GtKssTlVl`) | 460.1 pW (`GtKsfThVh`) | 0.539 ± 1.34 pW (σ 82.7 %) | -0.51 σ |
| leakage_power when A | 5.311 pW | 2.132 pW (`GtKssTlVl`) | 3117 pW (`GtKffThVh`) | 5.314 ± 0.0298 pW (σ 0.187 %) | -0.30 σ |

## weft_inv_4

106 of 108 corners hold the cell.

| Figure | typ | min | max | mean ± 3σ | typ − mean |
|---|---|---|---|---|---|
| A→Y cell_rise | 586.1 ps | 439.5 ps (`GtKfsThVh`) | 869.6 ps (`GtKsfTlVl`) | 585.7 ± 19.7 ps (σ 1.12 %) | +0.06 σ |
| A→Y rise_transition | 571.1 ps | 460.6 ps (`GtKfsThVh`) | 879.8 ps (`GtKsfTlVl`) | 570.8 ± 21.2 ps (σ 1.24 %) | +0.05 σ |
| A→Y cell_fall | 342.3 ps | 268.8 ps (`GtKffTlVh`) | 429.1 ps (`GtKfsThVl`) | 341.5 ± 29.8 ps (σ 2.9 %) | +0.07 σ |
| A→Y fall_transition | 279.1 ps | 235.4 ps (`GtKffTlVh`) | 370.4 ps (`GtKssThVl`) | 278.8 ± 12.6 ps (σ 1.51 %) | +0.08 σ |
| A rise_capacitance | 7.398 fF | 6.934 fF (`GtKssTlVl`) | 7.777 fF (`GtKffThVh`) | 7.404 ± 0.103 fF (σ 0.463 %) | -0.19 σ |
| A fall_capacitance | 6.418 fF | 6.072 fF (`GtKssTlVl`) | 7.121 fF (`GtKffThVh`) | 6.419 ± 0.0457 fF (σ 0.237 %) | -0.05 σ |
| cell_leakage_power | 5.621 pW | 2.132 pW (`GtKssTlVl`) | 3384 pW (`GtKffThVh`) | 5.898 ± 1.35 pW (σ 7.62 %) | -0.62 σ |
| leakage_power when !A | 0.6216 pW | 0.0007133 pW (`GtKfsTlVh`) | 920.2 pW (`GtKsfThVh`) | 1.169 ± 2.7 pW (σ 76.9 %) | -0.61 σ |
| leakage_power when A | 10.62 pW | 4.262 pW (`GtKssTlVl`) | 6234 pW (`GtKffThVh`) | 10.63 ± 0.0446 pW (σ 0.14 %) | -0.38 σ |

## weft_nand2_1

98 of 108 corners hold the cell.

| Figure | typ | min | max | mean ± 3σ | typ − mean |
|---|---|---|---|---|---|
| A→Y when B cell_rise | 594 ps | 444.7 ps (`GtKfsThVh`) | 884.2 ps (`GtKsfTlVl`) | 593.7 ± 39.4 ps (σ 2.21 %) | +0.03 σ |
| A→Y when B rise_transition | 568.3 ps | 451.5 ps (`GtKfsThVh`) | 885.8 ps (`GtKsfTlVl`) | 567.9 ± 42.8 ps (σ 2.51 %) | +0.03 σ |
| A→Y when B cell_fall | 368.7 ps | 281.3 ps (`GtKffTlVh`) | 500.4 ps (`GtKfsThVl`) | 367.6 ± 45.4 ps (σ 4.11 %) | +0.08 σ |
| A→Y when B fall_transition | 331.3 ps | 245.1 ps (`GtKffTlVh`) | 494.9 ps (`GtKssThVl`) | 329.8 ± 31 ps (σ 3.13 %) | +0.14 σ |
| B→Y when A cell_rise | 582.2 ps | 435.7 ps (`GtKfsThVh`) | 865.9 ps (`GtKsfTlVl`) | 583.4 ± 37.5 ps (σ 2.14 %) | -0.10 σ |
| B→Y when A rise_transition | 557.5 ps | 444 ps (`GtKfsThVh`) | 869.7 ps (`GtKsfTlVl`) | 558.7 ± 40.9 ps (σ 2.44 %) | -0.08 σ |
| B→Y when A cell_fall | 384.8 ps | 295.5 ps (`GtKffTlVh`) | 515.7 ps (`GtKssThVl`) | 382.8 ± 46.5 ps (σ 4.05 %) | +0.13 σ |
| B→Y when A fall_transition | 337.5 ps | 259.6 ps (`GtKffTlVh`) | 495 ps (`GtKssThVl`) | 336.4 ± 26.3 ps (σ 2.6 %) | +0.12 σ |
| A rise_capacitance | 2.145 fF | 1.921 fF (`GtKssTlVl`) | 2.254 fF (`GtKffThVh`) | 2.142 ± 0.0736 fF (σ 1.15 %) | +0.13 σ |
| A fall_capacitance | 1.856 fF | 1.767 fF (`GtKssTlVl`) | 2.031 fF (`GtKffThVh`) | 1.856 ± 0.0198 fF (σ 0.355 %) | -0.05 σ |
| B rise_capacitance | 2.046 fF | 1.932 fF (`GtKssTlVl`) | 2.123 fF (`GtKffThVh`) | 2.047 ± 0.0289 fF (σ 0.471 %) | -0.16 σ |
| B fall_capacitance | 1.865 fF | 1.776 fF (`GtKssTlVl`) | 2.049 fF (`GtKffThVh`) | 1.865 ± 0.0209 fF (σ 0.374 %) | +0.02 σ |
| cell_leakage_power | 1.44 pW | 0.5348 pW (`GtKssTlVl`) | 885.6 pW (`GtKffThVh`) | 1.491 ± 0.311 pW (σ 6.96 %) | -0.50 σ |
| leakage_power when !A&!B | 0.02347 pW | 0.001636 pW (`GtKttTlVl`) | 55.65 pW (`GtKsfThVh`) | 0.02794 ± 0.0525 pW (σ 62.7 %) | -0.26 σ |
| leakage_power when !A&B | 0.1849 pW | 0.001891 pW (`GtKttTlVh`) | 227.6 pW (`GtKsfThVh`) | 0.2446 ± 0.565 pW (σ 77 %) | -0.32 σ |
| leakage_power when A&!B | 0.2395 pW | 0.001726 pW (`GtKfsTlVt`) | 262.7 pW (`GtKsfThVh`) | 0.3785 ± 1.02 pW (σ 89.7 %) | -0.41 σ |
| leakage_power when A&B | 5.311 pW | 2.132 pW (`GtKssTlVl`) | 3117 pW (`GtKffThVh`) | 5.314 ± 0.0299 pW (σ 0.188 %) | -0.38 σ |

## weft_nor2_1

104 of 108 corners hold the cell.

| Figure | typ | min | max | mean ± 3σ | typ − mean |
|---|---|---|---|---|---|
| A→Y when !B cell_rise | 837.4 ps | 578.3 ps (`GtKfsThVh`) | 1376 ps (`GtKsfTlVl`) | 838.1 ± 44.1 ps (σ 1.75 %) | -0.05 σ |
| A→Y when !B rise_transition | 904.2 ps | 684.1 ps (`GtKfsThVh`) | 1482 ps (`GtKsfTlVl`) | 905.2 ± 47.8 ps (σ 1.76 %) | -0.06 σ |
| A→Y when !B cell_fall | 345 ps | 268.7 ps (`GtKffTlVh`) | 436 ps (`GtKfsThVl`) | 345 ± 49.6 ps (σ 4.8 %) | +0.00 σ |
| A→Y when !B fall_transition | 271.8 ps | 227.1 ps (`GtKffTlVh`) | 367.4 ps (`GtKssThVl`) | 271.9 ± 23.7 ps (σ 2.9 %) | -0.01 σ |
| B→Y when !A cell_rise | 832.1 ps | 591.4 ps (`GtKfsThVh`) | 1350 ps (`GtKsfTlVl`) | 833.3 ± 45 ps (σ 1.8 %) | -0.08 σ |
| B→Y when !A rise_transition | 904.3 ps | 682.8 ps (`GtKfsThVh`) | 1482 ps (`GtKsfTlVl`) | 905.2 ± 47.8 ps (σ 1.76 %) | -0.05 σ |
| B→Y when !A cell_fall | 338.9 ps | 263.5 ps (`GtKffTlVh`) | 426.5 ps (`GtKfsThVl`) | 336.5 ± 51.6 ps (σ 5.11 %) | +0.14 σ |
| B→Y when !A fall_transition | 268 ps | 225 ps (`GtKffTlVh`) | 359.7 ps (`GtKssThVl`) | 267.1 ± 22.5 ps (σ 2.8 %) | +0.11 σ |
| A rise_capacitance | 2.154 fF | 2.025 fF (`GtKssTlVl`) | 2.25 fF (`GtKffThVh`) | 2.155 ± 0.0345 fF (σ 0.534 %) | -0.10 σ |
| A fall_capacitance | 1.81 fF | 1.717 fF (`GtKssTlVl`) | 2.047 fF (`GtKffThVh`) | 1.811 ± 0.0242 fF (σ 0.446 %) | -0.06 σ |
| B rise_capacitance | 2.168 fF | 2.038 fF (`GtKssTlVl`) | 2.28 fF (`GtKffThVh`) | 2.171 ± 0.0466 fF (σ 0.716 %) | -0.21 σ |
| B fall_capacitance | 1.824 fF | 1.739 fF (`GtKssTlVl`) | 1.973 fF (`GtKffThVh`) | 1.824 ± 0.0182 fF (σ 0.332 %) | +0.03 σ |
| cell_leakage_power | 1.464 pW | 0.4566 pW (`GtKssTlVl`) | 770.5 pW (`GtKffThVh`) | 1.521 ± 0.334 pW (σ 7.32 %) | -0.51 σ |
| leakage_power when !A&!B | 0.3107 pW | 0.0002787 pW (`GtKssTlVl`) | 460.1 pW (`GtKsfThVh`) | 0.5382 ± 1.34 pW (σ 82.9 %) | -0.51 σ |
| leakage_power when !A&B | 2.711 pW | 0.9089 pW (`GtKssTlVl`) | 1640 pW (`GtKffThVh`) | 2.711 ± 0.0174 pW (σ 0.214 %) | -0.12 σ |
| leakage_power when A&!B | 0.1333 pW | 0.002993 pW (`GtKssTlVl`) | 1060 pW (`GtKffThVh`) | 0.1337 ± 0.0408 pW (σ 10.2 %) | -0.03 σ |
| leakage_power when A&B | 2.702 pW | 0.9107 pW (`GtKssTtVl`) | 155.5 pW (`GtKfsThVh`) | 2.702 ± 0.00131 pW (σ 0.0162 %) | -0.13 σ |

## weft_ebufn_1

101 of 108 corners hold the cell.

| Figure | typ | min | max | mean ± 3σ | typ − mean |
|---|---|---|---|---|---|
| A→Z cell_rise | 1173 ps | 857.5 ps (`GtKffThVh`) | 1647 ps (`GtKssTmVl`) | 1173 ± 88.6 ps (σ 2.52 %) | +0.01 σ |
| A→Z rise_transition | 1420 ps | 1073 ps (`GtKfsThVh`) | 1945 ps (`GtKsfTtVl`) | 1419 ± 73.2 ps (σ 1.72 %) | +0.03 σ |
| A→Z cell_fall | 641.5 ps | 485.8 ps (`GtKffTlVh`) | 880.1 ps (`GtKssThVl`) | 646 ± 48.5 ps (σ 2.5 %) | -0.28 σ |
| A→Z fall_transition | 472.4 ps | 327.3 ps (`GtKffTlVh`) | 725 ps (`GtKssThVl`) | 475.5 ± 50.4 ps (σ 3.53 %) | -0.19 σ |
| TE_B→Z three_state_enable cell_rise | 1179 ps | 833.7 ps (`GtKfsThVh`) | 1613 ps (`GtKsfTtVl`) | 1177 ± 64.7 ps (σ 1.83 %) | +0.06 σ |
| TE_B→Z three_state_enable rise_transition | 1419 ps | 1073 ps (`GtKfsThVh`) | 1945 ps (`GtKsfTtVl`) | 1419 ± 73.2 ps (σ 1.72 %) | +0.02 σ |
| TE_B→Z three_state_enable cell_fall | 584.9 ps | 437.4 ps (`GtKffTlVh`) | 808.2 ps (`GtKssThVl`) | 585.6 ± 47.9 ps (σ 2.73 %) | -0.04 σ |
| TE_B→Z three_state_enable fall_transition | 472.2 ps | 327.1 ps (`GtKffTlVh`) | 724.6 ps (`GtKssThVl`) | 475.5 ± 50.4 ps (σ 3.53 %) | -0.19 σ |
| TE_B→Z three_state_disable cell_rise | 755.5 ps | 703.7 ps (`GtKsfTtVh`) | 815.2 ps (`GtKfsThVl`) | 754.1 ± 72.2 ps (σ 3.19 %) | +0.06 σ |
| TE_B→Z three_state_disable cell_fall | 596.5 ps | 544.7 ps (`GtKttTlVl`) | 681.7 ps (`GtKfsThVh`) | 597.4 ± 12.4 ps (σ 0.692 %) | -0.22 σ |
| A rise_capacitance | 1.414 fF | 1.312 fF (`GtKssTmVl`) | 1.601 fF (`GtKsfThVh`) | 1.418 ± 0.154 fF (σ 3.62 %) | -0.08 σ |
| A fall_capacitance | 1.318 fF | 1.276 fF (`GtKssTmVl`) | 1.427 fF (`GtKfsThVh`) | 1.317 ± 0.0168 fF (σ 0.425 %) | +0.16 σ |
| TE_B rise_capacitance | 2.866 fF | 2.697 fF (`GtKssTmVl`) | 3.161 fF (`GtKsfThVh`) | 2.883 ± 0.221 fF (σ 2.55 %) | -0.23 σ |
| TE_B fall_capacitance | 2.155 fF | 2.059 fF (`GtKttTlVl`) | 2.537 fF (`GtKfsThVh`) | 2.158 ± 0.0235 fF (σ 0.364 %) | -0.34 σ |
| Z capacitance | 1.31 fF | 1.215 fF (`GtKffTlVh`) | 1.405 fF (`GtKssThVl`) | 1.31 ± 6.69e-05 fF (σ 0.0017 %) | -0.21 σ |
| cell_leakage_power | 4.213 pW | 1.608 pW (`GtKffTlVl`) | 870.8 pW (`GtKffThVh`) | 4.422 ± 1.23 pW (σ 9.25 %) | -0.51 σ |
| leakage_power when !A&!TE_B | 0.2646 pW | 0.005121 pW (`GtKttTlVl`) | 1476 pW (`GtKffThVh`) | 0.6495 ± 2.38 pW (σ 122 %) | -0.49 σ |
| leakage_power when !A&TE_B | 4.164 pW | 1.604 pW (`GtKffTlVl`) | 675.8 pW (`GtKfsThVh`) | 4.396 ± 1.89 pW (σ 14.4 %) | -0.37 σ |
| leakage_power when A&!TE_B | 4.302 pW | 1.609 pW (`GtKffTlVl`) | 682.8 pW (`GtKfsThVh`) | 4.519 ± 1.55 pW (σ 11.4 %) | -0.42 σ |
| leakage_power when A&TE_B | 8.122 pW | 3.201 pW (`GtKffTlVl`) | 1286 pW (`GtKfsThVh`) | 8.125 ± 0.0416 pW (σ 0.171 %) | -0.23 σ |

## Left out

These cells are left out of the Liberty at the corners named, so those corners give them no figure.

| Cell | Corners |
|---|---|
| weft_nand2_1 | `GtKttTlVt`, `GtKssTlVh`, `GtKffTlVl`, `GtKsfTlVt`, `GtKsfTlVh`, `GtKfsTlVl`, `GtKhhTlVt`, `GtKhlTlVt`, `GtKlhTlVt`, `GtKllTlVt` |
| weft_ebufn_1 | `GtKssTlVl`, `GtKssTlVt`, `GtKssTtVl`, `GtKffTlVt`, `GtKsfTlVl`, `GtKsfTlVt`, `GtKfsTlVl` |
| weft_inv_4 | `GtKssTlVt`, `GtKfsTlVt` |
| weft_nor2_1 | `GtKssTlVt`, `GtKfsTlVl`, `GtKfsTlVt`, `GtKfsTlVh` |
| weft_inv_2 | `GtKffTlVh` |
| weft_inv_1 | `GtKfsTlVt`, `GtKfsTlVh` |
