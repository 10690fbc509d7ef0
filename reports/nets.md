# Net proof

Written by `bin/weft report`. The nets bench runs each proof net of the glue block, and the path bench the timed path, under `signoff run` on the configuration `weft`, and the figures below come from their `nets.dict` files at commit `43f11fd9cddf`. Each item compares a delay or transition with the reference run, ngspice on the net's full extracted RC (for the path, every cell's transistors with every net's full network), as a share of the allowance. The allowance is a part of the reference or a floor, the larger, and a figure passes at a share of 1.0 or less.

| Figure | Compared with the reference run | Allowance |
|---|---|---|
| sta_delay | OpenSTA ccs_ceff delay from the driver's input to each load pin | 5 % or 2 ps |
| prima_delay | OpenSTA prima delay from the driver's input to each load pin | 10 % or 4 ps |
| receiver_delay | receiver playback delay from the driver's input to each load pin | 5 % or 2 ps |
| receiver_slew | receiver playback 20 to 80 % transition at each load pin | 5 % or 2 ps |
| pi_delay | pi model delay and transition at the driver pin | 5 % or 2 ps |
| stage_delay | OpenSTA ccs_ceff delay from the driver's input to the output of each load cell, against the same two stages | 10 % or 2 ps |
| reduced_delay | OpenSTA ccs_ceff delay from the driver's input to each load pin of `bus` on its reduced model, on both edges | 5 % or 2 ps |
| path_delay | OpenSTA ccs_ceff arrival at `bus_out` from the input of `sense_driver` on the path through the enabling edge of `bus_enable`, with `bus_data` low and high | 10 % or 2 ps |

The reduced model of `bus` is a pi at the driver and an Elmore delay to each load pin, loaded by `sta/read_reduced.tcl` with `sta::set_pi_model` and `sta::set_elmore`. No other net is timed on a reduced model, so no other net has reduced_delay.

Note that `bus_enable` is taken on its enabling edge alone, because the disabling edge leaves every Z floating and is held by the disable replay (`tests/replay.tcl disable`).

## Worst shares

A share past 1.0 is marked.

| Net | Figure | `GtKttTtVt` | `GtKssThVl` | `GtKhlTtVl` | `GtKlhTtVl` |
|---|---|---|---|---|---|
| `sense_long` | sta_delay | 0.35 | 0.34 | 0.35 | 0.38 |
| `sense_long` | prima_delay | 0.09 | 0.10 | 0.10 | 0.13 |
| `sense_long` | receiver_delay | 0.01 | 0.02 | 0.02 | 0.01 |
| `sense_long` | receiver_slew | 0.05 | 0.05 | 0.08 | 0.04 |
| `sense_long` | pi_delay | 0.03 | 0.02 | 0.05 | 0.01 |
| `sense_long` | stage_delay | 0.47 | 0.36 | 0.55 | 0.55 |
| `sense_tree` | sta_delay | 0.46 | 0.67 | 0.71 | 0.26 |
| `sense_tree` | prima_delay | 0.08 | 0.05 | 0.11 | 0.04 |
| `sense_tree` | receiver_delay | 0.03 | 0.02 | 0.02 | 0.02 |
| `sense_tree` | receiver_slew | 0.19 | 0.21 | 0.26 | 0.18 |
| `sense_tree` | pi_delay | 0.23 | 0.45 | 0.39 | 0.04 |
| `sense_tree` | stage_delay | 0.34 | 0.17 | 0.43 | 0.43 |
| `bus_enable` | sta_delay | 0.42 | 0.42 | 0.41 | 0.40 |
| `bus_enable` | prima_delay | 0.46 | 0.31 | 0.24 | 0.59 |
| `bus_enable` | receiver_delay | 0.03 | 0.02 | 0.03 | 0.04 |
| `bus_enable` | receiver_slew | 0.58 | 0.40 | 0.53 | 0.49 |
| `bus_enable` | pi_delay | 0.57 | 0.38 | 0.51 | 0.49 |
| `bus_enable` | stage_delay | 0.15 | 0.16 | 0.20 | 0.16 |
| `bus` | sta_delay | 0.33 | 0.35 | 0.34 | 0.35 |
| `bus` | prima_delay | 0.31 | 0.30 | 0.30 | 0.34 |
| `bus` | receiver_delay | 0.00 | 0.00 | 0.00 | 0.00 |
| `bus` | receiver_slew | 0.17 | 0.09 | 0.16 | 0.11 |
| `bus` | pi_delay | 0.15 | 0.08 | 0.14 | 0.10 |
| `bus` | stage_delay | 0.37 | 0.35 | 0.41 | 0.41 |
| `bus` | reduced_delay | 0.33 | 0.35 | 0.34 | 0.35 |
| `logic_short` | sta_delay | 0.27 | 0.25 | 0.25 | 0.25 |
| `logic_short` | prima_delay | 0.57 | 0.52 | 0.47 | 0.58 |
| `logic_short` | receiver_delay | 0.02 | 0.02 | 0.02 | 0.02 |
| `logic_short` | receiver_slew | 0.30 | 0.32 | 0.27 | 0.26 |
| `logic_short` | pi_delay | 0.30 | 0.32 | 0.26 | 0.26 |
| `logic_short` | stage_delay | 0.11 | 0.09 | 0.10 | 0.11 |
| `path` | path_delay | 0.39 | 0.36 | 0.46 | 0.45 |

## Items

| Net | Corner | Figure | Input edge | Pin | Quantity | Reference (ps) | Value (ps) | Error (%) | Share |
|---|---|---|---|---|---|---|---|---|---|
| `sense_long` | `GtKttTtVt` | sta_delay | rise | sense_repeater/A | delay | 747.19 | 757.88 | +1.43 | 0.29 |
| `sense_long` | `GtKttTtVt` | sta_delay | fall | sense_repeater/A | delay | 1532.59 | 1559.33 | +1.74 | 0.35 |
| `sense_long` | `GtKttTtVt` | prima_delay | rise | sense_repeater/A | delay | 747.19 | 745.24 | -0.26 | 0.03 |
| `sense_long` | `GtKttTtVt` | prima_delay | fall | sense_repeater/A | delay | 1532.59 | 1546.97 | +0.94 | 0.09 |
| `sense_long` | `GtKttTtVt` | receiver_delay | rise | sense_repeater/A | delay | 747.19 | 746.69 | -0.07 | 0.01 |
| `sense_long` | `GtKttTtVt` | receiver_delay | fall | sense_repeater/A | delay | 1532.59 | 1531.51 | -0.07 | 0.01 |
| `sense_long` | `GtKttTtVt` | receiver_slew | rise | sense_repeater/A | transition | 933.29 | 931.45 | -0.20 | 0.04 |
| `sense_long` | `GtKttTtVt` | receiver_slew | fall | sense_repeater/A | transition | 2117.38 | 2111.73 | -0.27 | 0.05 |
| `sense_long` | `GtKttTtVt` | pi_delay | rise | driver | delay | 637.52 | 638.15 | +0.10 | 0.02 |
| `sense_long` | `GtKttTtVt` | pi_delay | rise | driver | transition | 924.56 | 924.01 | -0.06 | 0.01 |
| `sense_long` | `GtKttTtVt` | pi_delay | fall | driver | delay | 1420.92 | 1421.63 | +0.05 | 0.01 |
| `sense_long` | `GtKttTtVt` | pi_delay | fall | driver | transition | 2110.67 | 2107.34 | -0.16 | 0.03 |
| `sense_long` | `GtKttTtVt` | stage_delay | rise | sense_repeater/Y | delay | 1672.04 | 1593.39 | -4.70 | 0.47 |
| `sense_long` | `GtKttTtVt` | stage_delay | fall | sense_repeater/Y | delay | 2218.03 | 2254.96 | +1.67 | 0.17 |
| `sense_long` | `GtKssThVl` | sta_delay | rise | sense_repeater/A | delay | 1095.04 | 1110.27 | +1.39 | 0.28 |
| `sense_long` | `GtKssThVl` | sta_delay | fall | sense_repeater/A | delay | 1892.33 | 1924.86 | +1.72 | 0.34 |
| `sense_long` | `GtKssThVl` | prima_delay | rise | sense_repeater/A | delay | 1095.04 | 1087.25 | -0.71 | 0.07 |
| `sense_long` | `GtKssThVl` | prima_delay | fall | sense_repeater/A | delay | 1892.33 | 1911.45 | +1.01 | 0.10 |
| `sense_long` | `GtKssThVl` | receiver_delay | rise | sense_repeater/A | delay | 1095.04 | 1094.29 | -0.07 | 0.01 |
| `sense_long` | `GtKssThVl` | receiver_delay | fall | sense_repeater/A | delay | 1892.33 | 1890.84 | -0.08 | 0.02 |
| `sense_long` | `GtKssThVl` | receiver_slew | rise | sense_repeater/A | transition | 1416.86 | 1413.58 | -0.23 | 0.05 |
| `sense_long` | `GtKssThVl` | receiver_slew | fall | sense_repeater/A | transition | 2627.42 | 2621.37 | -0.23 | 0.05 |
| `sense_long` | `GtKssThVl` | pi_delay | rise | driver | delay | 918.63 | 919.43 | +0.09 | 0.02 |
| `sense_long` | `GtKssThVl` | pi_delay | rise | driver | transition | 1402.13 | 1401.42 | -0.05 | 0.01 |
| `sense_long` | `GtKssThVl` | pi_delay | fall | driver | delay | 1713.20 | 1714.24 | +0.06 | 0.01 |
| `sense_long` | `GtKssThVl` | pi_delay | fall | driver | transition | 2614.94 | 2613.30 | -0.06 | 0.01 |
| `sense_long` | `GtKssThVl` | stage_delay | rise | sense_repeater/Y | delay | 2326.81 | 2243.12 | -3.60 | 0.36 |
| `sense_long` | `GtKssThVl` | stage_delay | fall | sense_repeater/Y | delay | 2893.10 | 2941.96 | +1.69 | 0.17 |
| `sense_long` | `GtKhlTtVl` | sta_delay | rise | sense_repeater/A | delay | 722.31 | 731.97 | +1.34 | 0.27 |
| `sense_long` | `GtKhlTtVl` | sta_delay | fall | sense_repeater/A | delay | 1523.35 | 1550.23 | +1.76 | 0.35 |
| `sense_long` | `GtKhlTtVl` | prima_delay | rise | sense_repeater/A | delay | 722.31 | 719.53 | -0.38 | 0.04 |
| `sense_long` | `GtKhlTtVl` | prima_delay | fall | sense_repeater/A | delay | 1523.35 | 1538.15 | +0.97 | 0.10 |
| `sense_long` | `GtKhlTtVl` | receiver_delay | rise | sense_repeater/A | delay | 722.31 | 721.82 | -0.07 | 0.01 |
| `sense_long` | `GtKhlTtVl` | receiver_delay | fall | sense_repeater/A | delay | 1523.35 | 1522.07 | -0.08 | 0.02 |
| `sense_long` | `GtKhlTtVl` | receiver_slew | rise | sense_repeater/A | transition | 894.09 | 891.90 | -0.24 | 0.05 |
| `sense_long` | `GtKhlTtVl` | receiver_slew | fall | sense_repeater/A | transition | 2084.95 | 2076.17 | -0.42 | 0.08 |
| `sense_long` | `GtKhlTtVl` | pi_delay | rise | driver | delay | 606.53 | 607.12 | +0.10 | 0.02 |
| `sense_long` | `GtKhlTtVl` | pi_delay | rise | driver | transition | 884.05 | 883.49 | -0.06 | 0.01 |
| `sense_long` | `GtKhlTtVl` | pi_delay | fall | driver | delay | 1405.44 | 1405.95 | +0.04 | 0.01 |
| `sense_long` | `GtKhlTtVl` | pi_delay | fall | driver | transition | 2076.47 | 2071.52 | -0.24 | 0.05 |
| `sense_long` | `GtKhlTtVl` | stage_delay | rise | sense_repeater/Y | delay | 1642.22 | 1552.02 | -5.49 | 0.55 |
| `sense_long` | `GtKhlTtVl` | stage_delay | fall | sense_repeater/Y | delay | 2236.38 | 2270.51 | +1.53 | 0.15 |
| `sense_long` | `GtKlhTtVl` | sta_delay | rise | sense_repeater/A | delay | 818.85 | 831.90 | +1.59 | 0.32 |
| `sense_long` | `GtKlhTtVl` | sta_delay | fall | sense_repeater/A | delay | 1747.12 | 1780.06 | +1.89 | 0.38 |
| `sense_long` | `GtKlhTtVl` | prima_delay | rise | sense_repeater/A | delay | 818.85 | 817.03 | -0.22 | 0.02 |
| `sense_long` | `GtKlhTtVl` | prima_delay | fall | sense_repeater/A | delay | 1747.12 | 1770.67 | +1.35 | 0.13 |
| `sense_long` | `GtKlhTtVl` | receiver_delay | rise | sense_repeater/A | delay | 818.85 | 818.48 | -0.04 | 0.01 |
| `sense_long` | `GtKlhTtVl` | receiver_delay | fall | sense_repeater/A | delay | 1747.12 | 1746.48 | -0.04 | 0.01 |
| `sense_long` | `GtKlhTtVl` | receiver_slew | rise | sense_repeater/A | transition | 1024.70 | 1023.42 | -0.13 | 0.03 |
| `sense_long` | `GtKlhTtVl` | receiver_slew | fall | sense_repeater/A | transition | 2406.46 | 2402.00 | -0.19 | 0.04 |
| `sense_long` | `GtKlhTtVl` | pi_delay | rise | driver | delay | 724.56 | 725.02 | +0.06 | 0.01 |
| `sense_long` | `GtKlhTtVl` | pi_delay | rise | driver | transition | 1018.80 | 1018.39 | -0.04 | 0.01 |
| `sense_long` | `GtKlhTtVl` | pi_delay | fall | driver | delay | 1651.47 | 1651.95 | +0.03 | 0.01 |
| `sense_long` | `GtKlhTtVl` | pi_delay | fall | driver | transition | 2400.03 | 2398.79 | -0.05 | 0.01 |
| `sense_long` | `GtKlhTtVl` | stage_delay | rise | sense_repeater/Y | delay | 1938.04 | 1831.46 | -5.50 | 0.55 |
| `sense_long` | `GtKlhTtVl` | stage_delay | fall | sense_repeater/Y | delay | 2630.29 | 2667.45 | +1.41 | 0.14 |
| `sense_tree` | `GtKttTtVt` | sta_delay | rise | sense_receiver/A | delay | 347.60 | 339.54 | -2.32 | 0.46 |
| `sense_tree` | `GtKttTtVt` | sta_delay | rise | enable_driver/A | delay | 320.88 | 321.99 | +0.35 | 0.07 |
| `sense_tree` | `GtKttTtVt` | sta_delay | fall | sense_receiver/A | delay | 619.96 | 629.96 | +1.61 | 0.32 |
| `sense_tree` | `GtKttTtVt` | sta_delay | fall | enable_driver/A | delay | 593.09 | 605.22 | +2.05 | 0.41 |
| `sense_tree` | `GtKttTtVt` | prima_delay | rise | sense_receiver/A | delay | 347.60 | 344.91 | -0.77 | 0.08 |
| `sense_tree` | `GtKttTtVt` | prima_delay | rise | enable_driver/A | delay | 320.88 | 318.63 | -0.70 | 0.07 |
| `sense_tree` | `GtKttTtVt` | prima_delay | fall | sense_receiver/A | delay | 619.96 | 619.64 | -0.05 | 0.01 |
| `sense_tree` | `GtKttTtVt` | prima_delay | fall | enable_driver/A | delay | 593.09 | 593.38 | +0.05 | 0.00 |
| `sense_tree` | `GtKttTtVt` | receiver_delay | rise | sense_receiver/A | delay | 347.60 | 347.30 | -0.09 | 0.02 |
| `sense_tree` | `GtKttTtVt` | receiver_delay | rise | enable_driver/A | delay | 320.88 | 320.82 | -0.02 | 0.00 |
| `sense_tree` | `GtKttTtVt` | receiver_delay | fall | sense_receiver/A | delay | 619.96 | 619.11 | -0.14 | 0.03 |
| `sense_tree` | `GtKttTtVt` | receiver_delay | fall | enable_driver/A | delay | 593.09 | 592.67 | -0.07 | 0.01 |
| `sense_tree` | `GtKttTtVt` | receiver_slew | rise | sense_receiver/A | transition | 417.71 | 415.71 | -0.48 | 0.10 |
| `sense_tree` | `GtKttTtVt` | receiver_slew | rise | enable_driver/A | transition | 415.81 | 414.43 | -0.33 | 0.07 |
| `sense_tree` | `GtKttTtVt` | receiver_slew | fall | sense_receiver/A | transition | 800.45 | 792.72 | -0.97 | 0.19 |
| `sense_tree` | `GtKttTtVt` | receiver_slew | fall | enable_driver/A | transition | 799.50 | 792.32 | -0.90 | 0.18 |
| `sense_tree` | `GtKttTtVt` | pi_delay | rise | driver | delay | 161.69 | 159.84 | -1.14 | 0.23 |
| `sense_tree` | `GtKttTtVt` | pi_delay | rise | driver | transition | 315.06 | 314.41 | -0.21 | 0.04 |
| `sense_tree` | `GtKttTtVt` | pi_delay | fall | driver | delay | 434.67 | 435.04 | +0.09 | 0.02 |
| `sense_tree` | `GtKttTtVt` | pi_delay | fall | driver | transition | 767.44 | 767.35 | -0.01 | 0.00 |
| `sense_tree` | `GtKttTtVt` | stage_delay | rise | sense_receiver/Y | delay | 733.28 | 717.55 | -2.15 | 0.21 |
| `sense_tree` | `GtKttTtVt` | stage_delay | rise | enable_driver/Y | delay | 704.19 | 680.38 | -3.38 | 0.34 |
| `sense_tree` | `GtKttTtVt` | stage_delay | fall | sense_receiver/Y | delay | 874.19 | 891.13 | +1.94 | 0.19 |
| `sense_tree` | `GtKttTtVt` | stage_delay | fall | enable_driver/Y | delay | 813.34 | 829.23 | +1.95 | 0.20 |
| `sense_tree` | `GtKssThVl` | sta_delay | rise | sense_receiver/A | delay | 523.87 | 506.37 | -3.34 | 0.67 |
| `sense_tree` | `GtKssThVl` | sta_delay | rise | enable_driver/A | delay | 479.46 | 478.80 | -0.14 | 0.03 |
| `sense_tree` | `GtKssThVl` | sta_delay | fall | sense_receiver/A | delay | 803.28 | 805.60 | +0.29 | 0.06 |
| `sense_tree` | `GtKssThVl` | sta_delay | fall | enable_driver/A | delay | 758.77 | 766.13 | +0.97 | 0.19 |
| `sense_tree` | `GtKssThVl` | prima_delay | rise | sense_receiver/A | delay | 523.87 | 521.02 | -0.55 | 0.05 |
| `sense_tree` | `GtKssThVl` | prima_delay | rise | enable_driver/A | delay | 479.46 | 477.28 | -0.46 | 0.05 |
| `sense_tree` | `GtKssThVl` | prima_delay | fall | sense_receiver/A | delay | 803.28 | 801.17 | -0.26 | 0.03 |
| `sense_tree` | `GtKssThVl` | prima_delay | fall | enable_driver/A | delay | 758.77 | 757.52 | -0.17 | 0.02 |
| `sense_tree` | `GtKssThVl` | receiver_delay | rise | sense_receiver/A | delay | 523.87 | 523.43 | -0.08 | 0.02 |
| `sense_tree` | `GtKssThVl` | receiver_delay | rise | enable_driver/A | delay | 479.46 | 479.33 | -0.03 | 0.01 |
| `sense_tree` | `GtKssThVl` | receiver_delay | fall | sense_receiver/A | delay | 803.28 | 802.35 | -0.12 | 0.02 |
| `sense_tree` | `GtKssThVl` | receiver_delay | fall | enable_driver/A | delay | 758.77 | 758.36 | -0.05 | 0.01 |
| `sense_tree` | `GtKssThVl` | receiver_slew | rise | sense_receiver/A | transition | 664.10 | 660.29 | -0.57 | 0.11 |
| `sense_tree` | `GtKssThVl` | receiver_slew | rise | enable_driver/A | transition | 660.84 | 658.18 | -0.40 | 0.08 |
| `sense_tree` | `GtKssThVl` | receiver_slew | fall | sense_receiver/A | transition | 1063.17 | 1052.00 | -1.05 | 0.21 |
| `sense_tree` | `GtKssThVl` | receiver_slew | fall | enable_driver/A | transition | 1059.90 | 1051.05 | -0.84 | 0.17 |
| `sense_tree` | `GtKssThVl` | pi_delay | rise | driver | delay | 207.99 | 203.36 | -2.23 | 0.45 |
| `sense_tree` | `GtKssThVl` | pi_delay | rise | driver | transition | 480.51 | 478.01 | -0.52 | 0.10 |
| `sense_tree` | `GtKssThVl` | pi_delay | fall | driver | delay | 487.98 | 488.33 | +0.07 | 0.01 |
| `sense_tree` | `GtKssThVl` | pi_delay | fall | driver | transition | 974.15 | 974.67 | +0.05 | 0.01 |
| `sense_tree` | `GtKssThVl` | stage_delay | rise | sense_receiver/Y | delay | 1064.07 | 1053.31 | -1.01 | 0.10 |
| `sense_tree` | `GtKssThVl` | stage_delay | rise | enable_driver/Y | delay | 995.20 | 979.40 | -1.59 | 0.16 |
| `sense_tree` | `GtKssThVl` | stage_delay | fall | sense_receiver/Y | delay | 1202.93 | 1223.18 | +1.68 | 0.17 |
| `sense_tree` | `GtKssThVl` | stage_delay | fall | enable_driver/Y | delay | 1102.32 | 1120.02 | +1.61 | 0.16 |
| `sense_tree` | `GtKhlTtVl` | sta_delay | rise | sense_receiver/A | delay | 340.93 | 328.90 | -3.53 | 0.71 |
| `sense_tree` | `GtKhlTtVl` | sta_delay | rise | enable_driver/A | delay | 312.99 | 311.75 | -0.40 | 0.08 |
| `sense_tree` | `GtKhlTtVl` | sta_delay | fall | sense_receiver/A | delay | 612.19 | 620.77 | +1.40 | 0.28 |
| `sense_tree` | `GtKhlTtVl` | sta_delay | fall | enable_driver/A | delay | 584.23 | 596.07 | +2.03 | 0.41 |
| `sense_tree` | `GtKhlTtVl` | prima_delay | rise | sense_receiver/A | delay | 340.93 | 337.24 | -1.08 | 0.11 |
| `sense_tree` | `GtKhlTtVl` | prima_delay | rise | enable_driver/A | delay | 312.99 | 309.75 | -1.03 | 0.10 |
| `sense_tree` | `GtKhlTtVl` | prima_delay | fall | sense_receiver/A | delay | 612.19 | 610.70 | -0.24 | 0.02 |
| `sense_tree` | `GtKhlTtVl` | prima_delay | fall | enable_driver/A | delay | 584.23 | 583.26 | -0.17 | 0.02 |
| `sense_tree` | `GtKhlTtVl` | receiver_delay | rise | sense_receiver/A | delay | 340.93 | 340.65 | -0.08 | 0.02 |
| `sense_tree` | `GtKhlTtVl` | receiver_delay | rise | enable_driver/A | delay | 312.99 | 312.94 | -0.02 | 0.00 |
| `sense_tree` | `GtKhlTtVl` | receiver_delay | fall | sense_receiver/A | delay | 612.19 | 611.53 | -0.11 | 0.02 |
| `sense_tree` | `GtKhlTtVl` | receiver_delay | fall | enable_driver/A | delay | 584.23 | 583.92 | -0.05 | 0.01 |
| `sense_tree` | `GtKhlTtVl` | receiver_slew | rise | sense_receiver/A | transition | 406.26 | 404.36 | -0.47 | 0.09 |
| `sense_tree` | `GtKhlTtVl` | receiver_slew | rise | enable_driver/A | transition | 404.19 | 402.89 | -0.32 | 0.06 |
| `sense_tree` | `GtKhlTtVl` | receiver_slew | fall | sense_receiver/A | transition | 779.75 | 769.70 | -1.29 | 0.26 |
| `sense_tree` | `GtKhlTtVl` | receiver_slew | fall | enable_driver/A | transition | 777.52 | 769.31 | -1.05 | 0.21 |
| `sense_tree` | `GtKhlTtVl` | pi_delay | rise | driver | delay | 145.49 | 142.62 | -1.97 | 0.39 |
| `sense_tree` | `GtKhlTtVl` | pi_delay | rise | driver | transition | 286.85 | 285.98 | -0.30 | 0.06 |
| `sense_tree` | `GtKhlTtVl` | pi_delay | fall | driver | delay | 416.67 | 416.95 | +0.07 | 0.01 |
| `sense_tree` | `GtKhlTtVl` | pi_delay | fall | driver | transition | 737.57 | 738.20 | +0.09 | 0.02 |
| `sense_tree` | `GtKhlTtVl` | stage_delay | rise | sense_receiver/Y | delay | 761.74 | 738.52 | -3.05 | 0.30 |
| `sense_tree` | `GtKhlTtVl` | stage_delay | rise | enable_driver/Y | delay | 725.19 | 694.01 | -4.30 | 0.43 |
| `sense_tree` | `GtKhlTtVl` | stage_delay | fall | sense_receiver/Y | delay | 898.90 | 913.56 | +1.63 | 0.16 |
| `sense_tree` | `GtKhlTtVl` | stage_delay | fall | enable_driver/Y | delay | 832.69 | 847.92 | +1.83 | 0.18 |
| `sense_tree` | `GtKlhTtVl` | sta_delay | rise | sense_receiver/A | delay | 370.76 | 368.38 | -0.64 | 0.13 |
| `sense_tree` | `GtKlhTtVl` | sta_delay | rise | enable_driver/A | delay | 347.16 | 349.73 | +0.74 | 0.15 |
| `sense_tree` | `GtKlhTtVl` | sta_delay | fall | sense_receiver/A | delay | 700.23 | 709.35 | +1.30 | 0.26 |
| `sense_tree` | `GtKlhTtVl` | sta_delay | fall | enable_driver/A | delay | 676.49 | 684.82 | +1.23 | 0.25 |
| `sense_tree` | `GtKlhTtVl` | prima_delay | rise | sense_receiver/A | delay | 370.76 | 369.35 | -0.38 | 0.04 |
| `sense_tree` | `GtKlhTtVl` | prima_delay | rise | enable_driver/A | delay | 347.16 | 346.06 | -0.32 | 0.03 |
| `sense_tree` | `GtKlhTtVl` | prima_delay | fall | sense_receiver/A | delay | 700.23 | 701.05 | +0.12 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | prima_delay | fall | enable_driver/A | delay | 676.49 | 677.70 | +0.18 | 0.02 |
| `sense_tree` | `GtKlhTtVl` | receiver_delay | rise | sense_receiver/A | delay | 370.76 | 370.55 | -0.05 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | receiver_delay | rise | enable_driver/A | delay | 347.16 | 347.13 | -0.01 | 0.00 |
| `sense_tree` | `GtKlhTtVl` | receiver_delay | fall | sense_receiver/A | delay | 700.23 | 699.68 | -0.08 | 0.02 |
| `sense_tree` | `GtKlhTtVl` | receiver_delay | fall | enable_driver/A | delay | 676.49 | 676.21 | -0.04 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | receiver_slew | rise | sense_receiver/A | transition | 437.26 | 435.88 | -0.32 | 0.06 |
| `sense_tree` | `GtKlhTtVl` | receiver_slew | rise | enable_driver/A | transition | 435.97 | 434.99 | -0.22 | 0.04 |
| `sense_tree` | `GtKlhTtVl` | receiver_slew | fall | sense_receiver/A | transition | 903.00 | 894.86 | -0.90 | 0.18 |
| `sense_tree` | `GtKlhTtVl` | receiver_slew | fall | enable_driver/A | transition | 901.67 | 894.59 | -0.78 | 0.16 |
| `sense_tree` | `GtKlhTtVl` | pi_delay | rise | driver | delay | 207.81 | 207.54 | -0.13 | 0.03 |
| `sense_tree` | `GtKlhTtVl` | pi_delay | rise | driver | transition | 367.69 | 367.24 | -0.12 | 0.02 |
| `sense_tree` | `GtKlhTtVl` | pi_delay | fall | driver | delay | 538.67 | 538.93 | +0.05 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | pi_delay | fall | driver | transition | 883.92 | 882.01 | -0.22 | 0.04 |
| `sense_tree` | `GtKlhTtVl` | stage_delay | rise | sense_receiver/Y | delay | 822.50 | 796.45 | -3.17 | 0.32 |
| `sense_tree` | `GtKlhTtVl` | stage_delay | rise | enable_driver/Y | delay | 780.78 | 747.30 | -4.29 | 0.43 |
| `sense_tree` | `GtKlhTtVl` | stage_delay | fall | sense_receiver/Y | delay | 1022.26 | 1040.99 | +1.83 | 0.18 |
| `sense_tree` | `GtKlhTtVl` | stage_delay | fall | enable_driver/Y | delay | 950.73 | 965.52 | +1.56 | 0.16 |
| `bus_enable` | `GtKttTtVt` | sta_delay | rise | port_driver_3/TE_B | delay | 94.97 | 96.95 | +2.09 | 0.42 |
| `bus_enable` | `GtKttTtVt` | sta_delay | rise | bus_driver/TE_B | delay | 94.96 | 96.95 | +2.09 | 0.42 |
| `bus_enable` | `GtKttTtVt` | sta_delay | rise | port_driver_2/TE_B | delay | 94.93 | 96.92 | +2.10 | 0.42 |
| `bus_enable` | `GtKttTtVt` | sta_delay | rise | port_driver_1/TE_B | delay | 94.95 | 96.94 | +2.09 | 0.42 |
| `bus_enable` | `GtKttTtVt` | sta_delay | rise | port_driver_7/TE_B | delay | 95.07 | 97.04 | +2.08 | 0.42 |
| `bus_enable` | `GtKttTtVt` | sta_delay | rise | port_driver_6/TE_B | delay | 95.06 | 97.03 | +2.08 | 0.42 |
| `bus_enable` | `GtKttTtVt` | sta_delay | rise | port_driver_5/TE_B | delay | 95.07 | 97.04 | +2.08 | 0.42 |
| `bus_enable` | `GtKttTtVt` | sta_delay | rise | port_driver_4/TE_B | delay | 94.98 | 96.97 | +2.09 | 0.42 |
| `bus_enable` | `GtKttTtVt` | prima_delay | rise | port_driver_3/TE_B | delay | 94.97 | 99.35 | +4.62 | 0.46 |
| `bus_enable` | `GtKttTtVt` | prima_delay | rise | bus_driver/TE_B | delay | 94.96 | 99.34 | +4.62 | 0.46 |
| `bus_enable` | `GtKttTtVt` | prima_delay | rise | port_driver_2/TE_B | delay | 94.93 | 99.32 | +4.62 | 0.46 |
| `bus_enable` | `GtKttTtVt` | prima_delay | rise | port_driver_1/TE_B | delay | 94.95 | 99.34 | +4.62 | 0.46 |
| `bus_enable` | `GtKttTtVt` | prima_delay | rise | port_driver_7/TE_B | delay | 95.07 | 99.44 | +4.60 | 0.46 |
| `bus_enable` | `GtKttTtVt` | prima_delay | rise | port_driver_6/TE_B | delay | 95.06 | 99.43 | +4.60 | 0.46 |
| `bus_enable` | `GtKttTtVt` | prima_delay | rise | port_driver_5/TE_B | delay | 95.07 | 99.44 | +4.60 | 0.46 |
| `bus_enable` | `GtKttTtVt` | prima_delay | rise | port_driver_4/TE_B | delay | 94.98 | 99.37 | +4.62 | 0.46 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_3/TE_B | delay | 94.97 | 94.82 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | bus_driver/TE_B | delay | 94.96 | 94.81 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_2/TE_B | delay | 94.93 | 94.79 | -0.15 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_1/TE_B | delay | 94.95 | 94.80 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_7/TE_B | delay | 95.07 | 94.91 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_6/TE_B | delay | 95.06 | 94.90 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_5/TE_B | delay | 95.07 | 94.91 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_4/TE_B | delay | 94.98 | 94.83 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_3/TE_B | transition | 81.56 | 79.19 | -2.91 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | bus_driver/TE_B | transition | 81.56 | 79.19 | -2.92 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_2/TE_B | transition | 81.55 | 79.18 | -2.90 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_1/TE_B | transition | 81.55 | 79.19 | -2.90 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_7/TE_B | transition | 81.58 | 79.20 | -2.92 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_6/TE_B | transition | 81.58 | 79.20 | -2.92 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_5/TE_B | transition | 81.58 | 79.20 | -2.92 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_4/TE_B | transition | 81.56 | 79.19 | -2.91 | 0.58 |
| `bus_enable` | `GtKttTtVt` | pi_delay | rise | driver | delay | 94.66 | 94.55 | -0.12 | 0.02 |
| `bus_enable` | `GtKttTtVt` | pi_delay | rise | driver | transition | 81.48 | 79.15 | -2.87 | 0.57 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_3/Z | delay | 807.34 | 804.35 | -0.37 | 0.04 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | bus_driver/Z | delay | 492.71 | 485.12 | -1.54 | 0.15 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_2/Z | delay | 790.76 | 787.45 | -0.42 | 0.04 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_1/Z | delay | 684.54 | 679.05 | -0.80 | 0.08 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_7/Z | delay | 684.81 | 679.32 | -0.80 | 0.08 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_6/Z | delay | 686.99 | 681.55 | -0.79 | 0.08 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_5/Z | delay | 729.10 | 724.52 | -0.63 | 0.06 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_4/Z | delay | 688.49 | 683.08 | -0.79 | 0.08 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_3/TE_B | delay | 124.59 | 127.20 | +2.10 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | bus_driver/TE_B | delay | 124.57 | 127.19 | +2.10 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_2/TE_B | delay | 124.53 | 127.15 | +2.10 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_1/TE_B | delay | 124.56 | 127.18 | +2.10 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_7/TE_B | delay | 124.92 | 127.52 | +2.09 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_6/TE_B | delay | 124.91 | 127.51 | +2.09 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_5/TE_B | delay | 124.92 | 127.53 | +2.08 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_4/TE_B | delay | 124.67 | 127.28 | +2.10 | 0.42 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_3/TE_B | delay | 124.59 | 128.47 | +3.11 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | bus_driver/TE_B | delay | 124.57 | 128.45 | +3.11 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_2/TE_B | delay | 124.53 | 128.42 | +3.12 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_1/TE_B | delay | 124.56 | 128.44 | +3.12 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_7/TE_B | delay | 124.92 | 128.77 | +3.09 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_6/TE_B | delay | 124.91 | 128.76 | +3.09 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_5/TE_B | delay | 124.92 | 128.78 | +3.09 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_4/TE_B | delay | 124.67 | 128.54 | +3.11 | 0.31 |
| `bus_enable` | `GtKssThVl` | receiver_delay | rise | port_driver_3/TE_B | delay | 124.59 | 124.45 | -0.11 | 0.02 |
| `bus_enable` | `GtKssThVl` | receiver_delay | rise | bus_driver/TE_B | delay | 124.57 | 124.44 | -0.11 | 0.02 |
| `bus_enable` | `GtKssThVl` | receiver_delay | rise | port_driver_2/TE_B | delay | 124.53 | 124.40 | -0.11 | 0.02 |
| `bus_enable` | `GtKssThVl` | receiver_delay | rise | port_driver_1/TE_B | delay | 124.56 | 124.43 | -0.11 | 0.02 |
| `bus_enable` | `GtKssThVl` | receiver_delay | rise | port_driver_7/TE_B | delay | 124.92 | 124.77 | -0.12 | 0.02 |
| `bus_enable` | `GtKssThVl` | receiver_delay | rise | port_driver_6/TE_B | delay | 124.91 | 124.75 | -0.12 | 0.02 |
| `bus_enable` | `GtKssThVl` | receiver_delay | rise | port_driver_5/TE_B | delay | 124.92 | 124.77 | -0.12 | 0.02 |
| `bus_enable` | `GtKssThVl` | receiver_delay | rise | port_driver_4/TE_B | delay | 124.67 | 124.53 | -0.11 | 0.02 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_3/TE_B | transition | 116.60 | 114.31 | -1.96 | 0.39 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | bus_driver/TE_B | transition | 116.61 | 114.31 | -1.97 | 0.39 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_2/TE_B | transition | 116.58 | 114.30 | -1.95 | 0.39 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_1/TE_B | transition | 116.59 | 114.31 | -1.96 | 0.39 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_7/TE_B | transition | 116.66 | 114.35 | -1.98 | 0.40 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_6/TE_B | transition | 116.66 | 114.35 | -1.98 | 0.40 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_5/TE_B | transition | 116.66 | 114.35 | -1.98 | 0.40 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_4/TE_B | transition | 116.61 | 114.32 | -1.96 | 0.39 |
| `bus_enable` | `GtKssThVl` | pi_delay | rise | driver | delay | 123.84 | 123.77 | -0.06 | 0.01 |
| `bus_enable` | `GtKssThVl` | pi_delay | rise | driver | transition | 116.43 | 114.22 | -1.90 | 0.38 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_3/Z | delay | 1093.45 | 1084.09 | -0.86 | 0.09 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | bus_driver/Z | delay | 776.82 | 764.76 | -1.55 | 0.16 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_2/Z | delay | 1068.06 | 1058.31 | -0.91 | 0.09 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_1/Z | delay | 924.46 | 912.37 | -1.31 | 0.13 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_7/Z | delay | 924.12 | 912.01 | -1.31 | 0.13 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_6/Z | delay | 922.56 | 910.42 | -1.32 | 0.13 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_5/Z | delay | 990.09 | 979.06 | -1.11 | 0.11 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_4/Z | delay | 924.90 | 912.82 | -1.31 | 0.13 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_3/TE_B | delay | 99.16 | 101.18 | +2.04 | 0.41 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | bus_driver/TE_B | delay | 99.14 | 101.17 | +2.04 | 0.41 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_2/TE_B | delay | 99.12 | 101.14 | +2.05 | 0.41 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_1/TE_B | delay | 99.14 | 101.16 | +2.04 | 0.41 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_7/TE_B | delay | 99.43 | 101.43 | +2.01 | 0.40 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_6/TE_B | delay | 99.42 | 101.42 | +2.01 | 0.40 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_5/TE_B | delay | 99.44 | 101.43 | +2.01 | 0.40 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_4/TE_B | delay | 99.23 | 101.24 | +2.03 | 0.41 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_3/TE_B | delay | 99.16 | 101.49 | +2.35 | 0.23 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | bus_driver/TE_B | delay | 99.14 | 101.48 | +2.35 | 0.24 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_2/TE_B | delay | 99.12 | 101.45 | +2.35 | 0.24 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_1/TE_B | delay | 99.14 | 101.47 | +2.35 | 0.24 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_7/TE_B | delay | 99.43 | 101.74 | +2.32 | 0.23 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_6/TE_B | delay | 99.42 | 101.73 | +2.32 | 0.23 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_5/TE_B | delay | 99.44 | 101.74 | +2.32 | 0.23 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_4/TE_B | delay | 99.23 | 101.55 | +2.34 | 0.23 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_3/TE_B | delay | 99.16 | 99.01 | -0.15 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | bus_driver/TE_B | delay | 99.14 | 99.00 | -0.15 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_2/TE_B | delay | 99.12 | 98.97 | -0.15 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_1/TE_B | delay | 99.14 | 98.99 | -0.15 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_7/TE_B | delay | 99.43 | 99.26 | -0.17 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_6/TE_B | delay | 99.42 | 99.25 | -0.17 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_5/TE_B | delay | 99.44 | 99.26 | -0.17 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_4/TE_B | delay | 99.23 | 99.07 | -0.16 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_3/TE_B | transition | 82.72 | 80.54 | -2.63 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | bus_driver/TE_B | transition | 82.73 | 80.54 | -2.65 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_2/TE_B | transition | 82.71 | 80.54 | -2.62 | 0.52 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_1/TE_B | transition | 82.71 | 80.54 | -2.62 | 0.52 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_7/TE_B | transition | 82.78 | 80.58 | -2.66 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_6/TE_B | transition | 82.77 | 80.57 | -2.66 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_5/TE_B | transition | 82.77 | 80.58 | -2.66 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_4/TE_B | transition | 82.73 | 80.55 | -2.63 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | pi_delay | rise | driver | delay | 98.50 | 98.42 | -0.08 | 0.02 |
| `bus_enable` | `GtKhlTtVl` | pi_delay | rise | driver | transition | 82.56 | 80.45 | -2.55 | 0.51 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_3/Z | delay | 909.51 | 904.14 | -0.59 | 0.06 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | bus_driver/Z | delay | 529.14 | 518.76 | -1.96 | 0.20 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_2/Z | delay | 893.10 | 887.42 | -0.64 | 0.06 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_1/Z | delay | 743.93 | 735.29 | -1.16 | 0.12 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_7/Z | delay | 757.36 | 748.95 | -1.11 | 0.11 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_6/Z | delay | 756.59 | 748.17 | -1.11 | 0.11 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_5/Z | delay | 803.83 | 796.34 | -0.93 | 0.09 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_4/Z | delay | 749.21 | 740.67 | -1.14 | 0.11 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_3/TE_B | delay | 103.11 | 105.18 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | bus_driver/TE_B | delay | 103.10 | 105.18 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_2/TE_B | delay | 103.08 | 105.16 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_1/TE_B | delay | 103.10 | 105.17 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_7/TE_B | delay | 103.16 | 105.23 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_6/TE_B | delay | 103.16 | 105.23 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_5/TE_B | delay | 103.17 | 105.23 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_4/TE_B | delay | 103.11 | 105.19 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | prima_delay | rise | port_driver_3/TE_B | delay | 103.11 | 109.16 | +5.87 | 0.59 |
| `bus_enable` | `GtKlhTtVl` | prima_delay | rise | bus_driver/TE_B | delay | 103.10 | 109.15 | +5.87 | 0.59 |
| `bus_enable` | `GtKlhTtVl` | prima_delay | rise | port_driver_2/TE_B | delay | 103.08 | 109.13 | +5.87 | 0.59 |
| `bus_enable` | `GtKlhTtVl` | prima_delay | rise | port_driver_1/TE_B | delay | 103.10 | 109.15 | +5.87 | 0.59 |
| `bus_enable` | `GtKlhTtVl` | prima_delay | rise | port_driver_7/TE_B | delay | 103.16 | 109.21 | +5.86 | 0.59 |
| `bus_enable` | `GtKlhTtVl` | prima_delay | rise | port_driver_6/TE_B | delay | 103.16 | 109.20 | +5.86 | 0.59 |
| `bus_enable` | `GtKlhTtVl` | prima_delay | rise | port_driver_5/TE_B | delay | 103.17 | 109.21 | +5.86 | 0.59 |
| `bus_enable` | `GtKlhTtVl` | prima_delay | rise | port_driver_4/TE_B | delay | 103.11 | 109.16 | +5.87 | 0.59 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_3/TE_B | delay | 103.11 | 102.93 | -0.18 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | bus_driver/TE_B | delay | 103.10 | 102.92 | -0.17 | 0.03 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_2/TE_B | delay | 103.08 | 102.90 | -0.17 | 0.03 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_1/TE_B | delay | 103.10 | 102.92 | -0.17 | 0.03 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_7/TE_B | delay | 103.16 | 102.98 | -0.18 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_6/TE_B | delay | 103.16 | 102.97 | -0.18 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_5/TE_B | delay | 103.17 | 102.98 | -0.18 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_4/TE_B | delay | 103.11 | 102.93 | -0.18 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_3/TE_B | transition | 87.21 | 85.06 | -2.47 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | bus_driver/TE_B | transition | 87.21 | 85.06 | -2.47 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_2/TE_B | transition | 87.20 | 85.05 | -2.46 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_1/TE_B | transition | 87.21 | 85.06 | -2.46 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_7/TE_B | transition | 87.22 | 85.06 | -2.47 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_6/TE_B | transition | 87.22 | 85.06 | -2.47 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_5/TE_B | transition | 87.22 | 85.06 | -2.47 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_4/TE_B | transition | 87.21 | 85.06 | -2.47 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | pi_delay | rise | driver | delay | 103.02 | 102.85 | -0.17 | 0.03 |
| `bus_enable` | `GtKlhTtVl` | pi_delay | rise | driver | transition | 87.19 | 85.05 | -2.46 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_3/Z | delay | 1001.59 | 997.88 | -0.37 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | bus_driver/Z | delay | 582.66 | 573.24 | -1.62 | 0.16 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_2/Z | delay | 977.67 | 973.49 | -0.43 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_1/Z | delay | 842.43 | 835.48 | -0.83 | 0.08 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_7/Z | delay | 841.66 | 834.72 | -0.83 | 0.08 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_6/Z | delay | 840.21 | 833.23 | -0.83 | 0.08 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_5/Z | delay | 903.82 | 898.14 | -0.63 | 0.06 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_4/Z | delay | 842.67 | 835.74 | -0.82 | 0.08 |
| `bus` | `GtKttTtVt` | sta_delay | rise | bus_load_2/A | delay | 935.12 | 950.51 | +1.65 | 0.33 |
| `bus` | `GtKttTtVt` | sta_delay | rise | bus_load_1/A | delay | 935.03 | 950.43 | +1.65 | 0.33 |
| `bus` | `GtKttTtVt` | sta_delay | fall | bus_load_2/A | delay | 444.63 | 450.58 | +1.34 | 0.27 |
| `bus` | `GtKttTtVt` | sta_delay | fall | bus_load_1/A | delay | 444.55 | 450.51 | +1.34 | 0.27 |
| `bus` | `GtKttTtVt` | prima_delay | rise | bus_load_2/A | delay | 935.12 | 963.76 | +3.06 | 0.31 |
| `bus` | `GtKttTtVt` | prima_delay | rise | bus_load_1/A | delay | 935.03 | 963.68 | +3.06 | 0.31 |
| `bus` | `GtKttTtVt` | prima_delay | fall | bus_load_2/A | delay | 444.63 | 451.81 | +1.61 | 0.16 |
| `bus` | `GtKttTtVt` | prima_delay | fall | bus_load_1/A | delay | 444.55 | 451.73 | +1.62 | 0.16 |
| `bus` | `GtKttTtVt` | receiver_delay | rise | bus_load_2/A | delay | 935.12 | 935.09 | -0.00 | 0.00 |
| `bus` | `GtKttTtVt` | receiver_delay | rise | bus_load_1/A | delay | 935.03 | 935.01 | -0.00 | 0.00 |
| `bus` | `GtKttTtVt` | receiver_delay | fall | bus_load_2/A | delay | 444.63 | 444.52 | -0.02 | 0.00 |
| `bus` | `GtKttTtVt` | receiver_delay | fall | bus_load_1/A | delay | 444.55 | 444.44 | -0.02 | 0.00 |
| `bus` | `GtKttTtVt` | receiver_slew | rise | bus_load_2/A | transition | 1163.58 | 1153.92 | -0.83 | 0.17 |
| `bus` | `GtKttTtVt` | receiver_slew | rise | bus_load_1/A | transition | 1163.56 | 1153.92 | -0.83 | 0.17 |
| `bus` | `GtKttTtVt` | receiver_slew | fall | bus_load_2/A | transition | 382.51 | 382.15 | -0.09 | 0.02 |
| `bus` | `GtKttTtVt` | receiver_slew | fall | bus_load_1/A | transition | 382.50 | 382.15 | -0.09 | 0.02 |
| `bus` | `GtKttTtVt` | pi_delay | rise | driver | delay | 928.52 | 928.65 | +0.01 | 0.00 |
| `bus` | `GtKttTtVt` | pi_delay | rise | driver | transition | 1162.83 | 1153.85 | -0.77 | 0.15 |
| `bus` | `GtKttTtVt` | pi_delay | fall | driver | delay | 438.21 | 438.22 | +0.00 | 0.00 |
| `bus` | `GtKttTtVt` | pi_delay | fall | driver | transition | 382.29 | 382.01 | -0.07 | 0.01 |
| `bus` | `GtKttTtVt` | stage_delay | rise | bus_load_2/Y | delay | 1364.79 | 1387.57 | +1.67 | 0.17 |
| `bus` | `GtKttTtVt` | stage_delay | rise | bus_load_1/Y | delay | 1356.36 | 1378.07 | +1.60 | 0.16 |
| `bus` | `GtKttTtVt` | stage_delay | fall | bus_load_2/Y | delay | 940.74 | 906.37 | -3.65 | 0.37 |
| `bus` | `GtKttTtVt` | stage_delay | fall | bus_load_1/Y | delay | 931.55 | 897.95 | -3.61 | 0.36 |
| `bus` | `GtKttTtVt` | reduced_delay | rise | bus_load_2/A | delay | 935.12 | 950.51 | +1.65 | 0.33 |
| `bus` | `GtKttTtVt` | reduced_delay | rise | bus_load_1/A | delay | 935.03 | 950.43 | +1.65 | 0.33 |
| `bus` | `GtKttTtVt` | reduced_delay | fall | bus_load_2/A | delay | 444.63 | 450.58 | +1.34 | 0.27 |
| `bus` | `GtKttTtVt` | reduced_delay | fall | bus_load_1/A | delay | 444.55 | 450.51 | +1.34 | 0.27 |
| `bus` | `GtKssThVl` | sta_delay | rise | bus_load_2/A | delay | 1274.11 | 1296.49 | +1.76 | 0.35 |
| `bus` | `GtKssThVl` | sta_delay | rise | bus_load_1/A | delay | 1273.95 | 1296.33 | +1.76 | 0.35 |
| `bus` | `GtKssThVl` | sta_delay | fall | bus_load_2/A | delay | 699.13 | 709.42 | +1.47 | 0.29 |
| `bus` | `GtKssThVl` | sta_delay | fall | bus_load_1/A | delay | 698.97 | 709.26 | +1.47 | 0.29 |
| `bus` | `GtKssThVl` | prima_delay | rise | bus_load_2/A | delay | 1274.11 | 1312.07 | +2.98 | 0.30 |
| `bus` | `GtKssThVl` | prima_delay | rise | bus_load_1/A | delay | 1273.95 | 1311.92 | +2.98 | 0.30 |
| `bus` | `GtKssThVl` | prima_delay | fall | bus_load_2/A | delay | 699.13 | 704.42 | +0.76 | 0.08 |
| `bus` | `GtKssThVl` | prima_delay | fall | bus_load_1/A | delay | 698.97 | 704.27 | +0.76 | 0.08 |
| `bus` | `GtKssThVl` | receiver_delay | rise | bus_load_2/A | delay | 1274.11 | 1274.15 | +0.00 | 0.00 |
| `bus` | `GtKssThVl` | receiver_delay | rise | bus_load_1/A | delay | 1273.95 | 1273.99 | +0.00 | 0.00 |
| `bus` | `GtKssThVl` | receiver_delay | fall | bus_load_2/A | delay | 699.13 | 699.02 | -0.02 | 0.00 |
| `bus` | `GtKssThVl` | receiver_delay | fall | bus_load_1/A | delay | 698.97 | 698.87 | -0.02 | 0.00 |
| `bus` | `GtKssThVl` | receiver_slew | rise | bus_load_2/A | transition | 1587.26 | 1580.35 | -0.44 | 0.09 |
| `bus` | `GtKssThVl` | receiver_slew | rise | bus_load_1/A | transition | 1587.24 | 1580.35 | -0.43 | 0.09 |
| `bus` | `GtKssThVl` | receiver_slew | fall | bus_load_2/A | transition | 666.95 | 666.33 | -0.09 | 0.02 |
| `bus` | `GtKssThVl` | receiver_slew | fall | bus_load_1/A | transition | 666.93 | 666.33 | -0.09 | 0.02 |
| `bus` | `GtKssThVl` | pi_delay | rise | driver | delay | 1261.04 | 1261.30 | +0.02 | 0.00 |
| `bus` | `GtKssThVl` | pi_delay | rise | driver | transition | 1586.30 | 1580.17 | -0.39 | 0.08 |
| `bus` | `GtKssThVl` | pi_delay | fall | driver | delay | 686.34 | 686.38 | +0.01 | 0.00 |
| `bus` | `GtKssThVl` | pi_delay | fall | driver | transition | 666.51 | 666.08 | -0.06 | 0.01 |
| `bus` | `GtKssThVl` | stage_delay | rise | bus_load_2/Y | delay | 1959.39 | 1987.73 | +1.45 | 0.14 |
| `bus` | `GtKssThVl` | stage_delay | rise | bus_load_1/Y | delay | 1943.29 | 1973.05 | +1.53 | 0.15 |
| `bus` | `GtKssThVl` | stage_delay | fall | bus_load_2/Y | delay | 1435.09 | 1384.91 | -3.50 | 0.35 |
| `bus` | `GtKssThVl` | stage_delay | fall | bus_load_1/Y | delay | 1418.25 | 1370.60 | -3.36 | 0.34 |
| `bus` | `GtKssThVl` | reduced_delay | rise | bus_load_2/A | delay | 1274.11 | 1296.48 | +1.76 | 0.35 |
| `bus` | `GtKssThVl` | reduced_delay | rise | bus_load_1/A | delay | 1273.95 | 1296.32 | +1.76 | 0.35 |
| `bus` | `GtKssThVl` | reduced_delay | fall | bus_load_2/A | delay | 699.13 | 709.42 | +1.47 | 0.29 |
| `bus` | `GtKssThVl` | reduced_delay | fall | bus_load_1/A | delay | 698.97 | 709.27 | +1.47 | 0.29 |
| `bus` | `GtKhlTtVl` | sta_delay | rise | bus_load_2/A | delay | 1036.08 | 1053.45 | +1.68 | 0.34 |
| `bus` | `GtKhlTtVl` | sta_delay | rise | bus_load_1/A | delay | 1035.96 | 1053.34 | +1.68 | 0.34 |
| `bus` | `GtKhlTtVl` | sta_delay | fall | bus_load_2/A | delay | 480.06 | 486.28 | +1.30 | 0.26 |
| `bus` | `GtKhlTtVl` | sta_delay | fall | bus_load_1/A | delay | 479.96 | 486.17 | +1.30 | 0.26 |
| `bus` | `GtKhlTtVl` | prima_delay | rise | bus_load_2/A | delay | 1036.08 | 1067.55 | +3.04 | 0.30 |
| `bus` | `GtKhlTtVl` | prima_delay | rise | bus_load_1/A | delay | 1035.96 | 1067.44 | +3.04 | 0.30 |
| `bus` | `GtKhlTtVl` | prima_delay | fall | bus_load_2/A | delay | 480.06 | 485.79 | +1.19 | 0.12 |
| `bus` | `GtKhlTtVl` | prima_delay | fall | bus_load_1/A | delay | 479.96 | 485.68 | +1.19 | 0.12 |
| `bus` | `GtKhlTtVl` | receiver_delay | rise | bus_load_2/A | delay | 1036.08 | 1036.14 | +0.01 | 0.00 |
| `bus` | `GtKhlTtVl` | receiver_delay | rise | bus_load_1/A | delay | 1035.96 | 1036.03 | +0.01 | 0.00 |
| `bus` | `GtKhlTtVl` | receiver_delay | fall | bus_load_2/A | delay | 480.06 | 479.96 | -0.02 | 0.00 |
| `bus` | `GtKhlTtVl` | receiver_delay | fall | bus_load_1/A | delay | 479.96 | 479.85 | -0.02 | 0.00 |
| `bus` | `GtKhlTtVl` | receiver_slew | rise | bus_load_2/A | transition | 1274.13 | 1264.20 | -0.78 | 0.16 |
| `bus` | `GtKhlTtVl` | receiver_slew | rise | bus_load_1/A | transition | 1274.09 | 1264.21 | -0.78 | 0.16 |
| `bus` | `GtKhlTtVl` | receiver_slew | fall | bus_load_2/A | transition | 406.25 | 405.96 | -0.07 | 0.01 |
| `bus` | `GtKhlTtVl` | receiver_slew | fall | bus_load_1/A | transition | 406.25 | 405.95 | -0.07 | 0.01 |
| `bus` | `GtKhlTtVl` | pi_delay | rise | driver | delay | 1027.03 | 1027.26 | +0.02 | 0.00 |
| `bus` | `GtKhlTtVl` | pi_delay | rise | driver | transition | 1273.01 | 1264.10 | -0.70 | 0.14 |
| `bus` | `GtKhlTtVl` | pi_delay | fall | driver | delay | 471.23 | 471.26 | +0.01 | 0.00 |
| `bus` | `GtKhlTtVl` | pi_delay | fall | driver | transition | 405.95 | 405.76 | -0.05 | 0.01 |
| `bus` | `GtKhlTtVl` | stage_delay | rise | bus_load_2/Y | delay | 1531.90 | 1555.09 | +1.51 | 0.15 |
| `bus` | `GtKhlTtVl` | stage_delay | rise | bus_load_1/Y | delay | 1523.68 | 1546.02 | +1.47 | 0.15 |
| `bus` | `GtKhlTtVl` | stage_delay | fall | bus_load_2/Y | delay | 1026.10 | 983.73 | -4.13 | 0.41 |
| `bus` | `GtKhlTtVl` | stage_delay | fall | bus_load_1/Y | delay | 1017.06 | 975.39 | -4.10 | 0.41 |
| `bus` | `GtKhlTtVl` | reduced_delay | rise | bus_load_2/A | delay | 1036.08 | 1053.45 | +1.68 | 0.34 |
| `bus` | `GtKhlTtVl` | reduced_delay | rise | bus_load_1/A | delay | 1035.96 | 1053.34 | +1.68 | 0.34 |
| `bus` | `GtKhlTtVl` | reduced_delay | fall | bus_load_2/A | delay | 480.06 | 486.29 | +1.30 | 0.26 |
| `bus` | `GtKhlTtVl` | reduced_delay | fall | bus_load_1/A | delay | 479.96 | 486.18 | +1.30 | 0.26 |
| `bus` | `GtKlhTtVl` | sta_delay | rise | bus_load_2/A | delay | 1173.24 | 1193.79 | +1.75 | 0.35 |
| `bus` | `GtKlhTtVl` | sta_delay | rise | bus_load_1/A | delay | 1173.17 | 1193.73 | +1.75 | 0.35 |
| `bus` | `GtKlhTtVl` | sta_delay | fall | bus_load_2/A | delay | 524.00 | 531.37 | +1.41 | 0.28 |
| `bus` | `GtKlhTtVl` | sta_delay | fall | bus_load_1/A | delay | 523.94 | 531.31 | +1.41 | 0.28 |
| `bus` | `GtKlhTtVl` | prima_delay | rise | bus_load_2/A | delay | 1173.24 | 1213.19 | +3.41 | 0.34 |
| `bus` | `GtKlhTtVl` | prima_delay | rise | bus_load_1/A | delay | 1173.17 | 1213.13 | +3.41 | 0.34 |
| `bus` | `GtKlhTtVl` | prima_delay | fall | bus_load_2/A | delay | 524.00 | 532.43 | +1.61 | 0.16 |
| `bus` | `GtKlhTtVl` | prima_delay | fall | bus_load_1/A | delay | 523.94 | 532.37 | +1.61 | 0.16 |
| `bus` | `GtKlhTtVl` | receiver_delay | rise | bus_load_2/A | delay | 1173.24 | 1173.43 | +0.02 | 0.00 |
| `bus` | `GtKlhTtVl` | receiver_delay | rise | bus_load_1/A | delay | 1173.17 | 1173.37 | +0.02 | 0.00 |
| `bus` | `GtKlhTtVl` | receiver_delay | fall | bus_load_2/A | delay | 524.00 | 523.90 | -0.02 | 0.00 |
| `bus` | `GtKlhTtVl` | receiver_delay | fall | bus_load_1/A | delay | 523.94 | 523.84 | -0.02 | 0.00 |
| `bus` | `GtKlhTtVl` | receiver_slew | rise | bus_load_2/A | transition | 1461.36 | 1453.32 | -0.55 | 0.11 |
| `bus` | `GtKlhTtVl` | receiver_slew | rise | bus_load_1/A | transition | 1461.33 | 1453.31 | -0.55 | 0.11 |
| `bus` | `GtKlhTtVl` | receiver_slew | fall | bus_load_2/A | transition | 465.04 | 464.83 | -0.05 | 0.01 |
| `bus` | `GtKlhTtVl` | receiver_slew | fall | bus_load_1/A | transition | 465.03 | 464.82 | -0.04 | 0.01 |
| `bus` | `GtKlhTtVl` | pi_delay | rise | driver | delay | 1167.59 | 1167.87 | +0.02 | 0.00 |
| `bus` | `GtKlhTtVl` | pi_delay | rise | driver | transition | 1460.73 | 1453.25 | -0.51 | 0.10 |
| `bus` | `GtKlhTtVl` | pi_delay | fall | driver | delay | 518.47 | 518.44 | -0.00 | 0.00 |
| `bus` | `GtKlhTtVl` | pi_delay | fall | driver | transition | 464.89 | 464.73 | -0.03 | 0.01 |
| `bus` | `GtKlhTtVl` | stage_delay | rise | bus_load_2/Y | delay | 1744.97 | 1771.98 | +1.55 | 0.15 |
| `bus` | `GtKlhTtVl` | stage_delay | rise | bus_load_1/Y | delay | 1731.70 | 1759.68 | +1.62 | 0.16 |
| `bus` | `GtKlhTtVl` | stage_delay | fall | bus_load_2/Y | delay | 1151.42 | 1104.17 | -4.10 | 0.41 |
| `bus` | `GtKlhTtVl` | stage_delay | fall | bus_load_1/Y | delay | 1136.86 | 1090.75 | -4.06 | 0.41 |
| `bus` | `GtKlhTtVl` | reduced_delay | rise | bus_load_2/A | delay | 1173.24 | 1193.79 | +1.75 | 0.35 |
| `bus` | `GtKlhTtVl` | reduced_delay | rise | bus_load_1/A | delay | 1173.17 | 1193.73 | +1.75 | 0.35 |
| `bus` | `GtKlhTtVl` | reduced_delay | fall | bus_load_2/A | delay | 524.00 | 531.38 | +1.41 | 0.28 |
| `bus` | `GtKlhTtVl` | reduced_delay | fall | bus_load_1/A | delay | 523.94 | 531.31 | +1.41 | 0.28 |
| `logic_short` | `GtKttTtVt` | sta_delay | rise | logic_nor/A | delay | 60.86 | 61.58 | +1.19 | 0.24 |
| `logic_short` | `GtKttTtVt` | sta_delay | fall | logic_nor/A | delay | 104.22 | 105.61 | +1.33 | 0.27 |
| `logic_short` | `GtKttTtVt` | prima_delay | rise | logic_nor/A | delay | 60.86 | 62.45 | +2.63 | 0.26 |
| `logic_short` | `GtKttTtVt` | prima_delay | fall | logic_nor/A | delay | 104.22 | 110.13 | +5.67 | 0.57 |
| `logic_short` | `GtKttTtVt` | receiver_delay | rise | logic_nor/A | delay | 60.86 | 60.79 | -0.10 | 0.02 |
| `logic_short` | `GtKttTtVt` | receiver_delay | fall | logic_nor/A | delay | 104.22 | 104.17 | -0.05 | 0.01 |
| `logic_short` | `GtKttTtVt` | receiver_slew | rise | logic_nor/A | transition | 39.16 | 38.56 | -1.54 | 0.30 |
| `logic_short` | `GtKttTtVt` | receiver_slew | fall | logic_nor/A | transition | 66.03 | 65.73 | -0.45 | 0.09 |
| `logic_short` | `GtKttTtVt` | pi_delay | rise | driver | delay | 60.81 | 60.75 | -0.10 | 0.02 |
| `logic_short` | `GtKttTtVt` | pi_delay | rise | driver | transition | 39.15 | 38.55 | -1.54 | 0.30 |
| `logic_short` | `GtKttTtVt` | pi_delay | fall | driver | delay | 104.18 | 104.13 | -0.05 | 0.01 |
| `logic_short` | `GtKttTtVt` | pi_delay | fall | driver | transition | 66.04 | 65.74 | -0.46 | 0.09 |
| `logic_short` | `GtKttTtVt` | stage_delay | rise | logic_nor/Y | delay | 614.36 | 621.00 | +1.08 | 0.11 |
| `logic_short` | `GtKttTtVt` | stage_delay | fall | logic_nor/Y | delay | 285.76 | 284.33 | -0.50 | 0.05 |
| `logic_short` | `GtKssThVl` | sta_delay | rise | logic_nor/A | delay | 83.02 | 83.03 | +0.02 | 0.00 |
| `logic_short` | `GtKssThVl` | sta_delay | fall | logic_nor/A | delay | 116.98 | 118.47 | +1.27 | 0.25 |
| `logic_short` | `GtKssThVl` | prima_delay | rise | logic_nor/A | delay | 83.02 | 82.78 | -0.28 | 0.03 |
| `logic_short` | `GtKssThVl` | prima_delay | fall | logic_nor/A | delay | 116.98 | 123.06 | +5.20 | 0.52 |
| `logic_short` | `GtKssThVl` | receiver_delay | rise | logic_nor/A | delay | 83.02 | 83.02 | +0.00 | 0.00 |
| `logic_short` | `GtKssThVl` | receiver_delay | fall | logic_nor/A | delay | 116.98 | 116.89 | -0.08 | 0.02 |
| `logic_short` | `GtKssThVl` | receiver_slew | rise | logic_nor/A | transition | 54.96 | 54.08 | -1.60 | 0.32 |
| `logic_short` | `GtKssThVl` | receiver_slew | fall | logic_nor/A | transition | 80.27 | 79.94 | -0.40 | 0.08 |
| `logic_short` | `GtKssThVl` | pi_delay | rise | driver | delay | 82.91 | 82.91 | +0.01 | 0.00 |
| `logic_short` | `GtKssThVl` | pi_delay | rise | driver | transition | 54.94 | 54.07 | -1.58 | 0.32 |
| `logic_short` | `GtKssThVl` | pi_delay | fall | driver | delay | 116.87 | 116.78 | -0.08 | 0.02 |
| `logic_short` | `GtKssThVl` | pi_delay | fall | driver | transition | 80.28 | 79.95 | -0.41 | 0.08 |
| `logic_short` | `GtKssThVl` | stage_delay | rise | logic_nor/Y | delay | 834.94 | 842.45 | +0.90 | 0.09 |
| `logic_short` | `GtKssThVl` | stage_delay | fall | logic_nor/Y | delay | 397.35 | 393.80 | -0.89 | 0.09 |
| `logic_short` | `GtKhlTtVl` | sta_delay | rise | logic_nor/A | delay | 66.66 | 67.32 | +0.99 | 0.20 |
| `logic_short` | `GtKhlTtVl` | sta_delay | fall | logic_nor/A | delay | 111.78 | 113.18 | +1.25 | 0.25 |
| `logic_short` | `GtKhlTtVl` | prima_delay | rise | logic_nor/A | delay | 66.66 | 67.78 | +1.68 | 0.17 |
| `logic_short` | `GtKhlTtVl` | prima_delay | fall | logic_nor/A | delay | 111.78 | 117.05 | +4.72 | 0.47 |
| `logic_short` | `GtKhlTtVl` | receiver_delay | rise | logic_nor/A | delay | 66.66 | 66.59 | -0.10 | 0.02 |
| `logic_short` | `GtKhlTtVl` | receiver_delay | fall | logic_nor/A | delay | 111.78 | 111.73 | -0.05 | 0.01 |
| `logic_short` | `GtKhlTtVl` | receiver_slew | rise | logic_nor/A | transition | 39.63 | 39.10 | -1.35 | 0.27 |
| `logic_short` | `GtKhlTtVl` | receiver_slew | fall | logic_nor/A | transition | 69.34 | 69.07 | -0.38 | 0.08 |
| `logic_short` | `GtKhlTtVl` | pi_delay | rise | driver | delay | 66.56 | 66.50 | -0.09 | 0.02 |
| `logic_short` | `GtKhlTtVl` | pi_delay | rise | driver | transition | 39.61 | 39.08 | -1.33 | 0.26 |
| `logic_short` | `GtKhlTtVl` | pi_delay | fall | driver | delay | 111.68 | 111.63 | -0.04 | 0.01 |
| `logic_short` | `GtKhlTtVl` | pi_delay | fall | driver | transition | 69.36 | 69.08 | -0.39 | 0.08 |
| `logic_short` | `GtKhlTtVl` | stage_delay | rise | logic_nor/Y | delay | 671.34 | 677.80 | +0.96 | 0.10 |
| `logic_short` | `GtKhlTtVl` | stage_delay | fall | logic_nor/Y | delay | 301.34 | 299.18 | -0.72 | 0.07 |
| `logic_short` | `GtKlhTtVl` | sta_delay | rise | logic_nor/A | delay | 67.81 | 68.43 | +0.91 | 0.18 |
| `logic_short` | `GtKlhTtVl` | sta_delay | fall | logic_nor/A | delay | 113.44 | 114.86 | +1.25 | 0.25 |
| `logic_short` | `GtKlhTtVl` | prima_delay | rise | logic_nor/A | delay | 67.81 | 70.07 | +3.33 | 0.33 |
| `logic_short` | `GtKlhTtVl` | prima_delay | fall | logic_nor/A | delay | 113.44 | 119.97 | +5.76 | 0.58 |
| `logic_short` | `GtKlhTtVl` | receiver_delay | rise | logic_nor/A | delay | 67.81 | 67.75 | -0.10 | 0.02 |
| `logic_short` | `GtKlhTtVl` | receiver_delay | fall | logic_nor/A | delay | 113.44 | 113.37 | -0.06 | 0.01 |
| `logic_short` | `GtKlhTtVl` | receiver_slew | rise | logic_nor/A | transition | 40.68 | 40.16 | -1.29 | 0.26 |
| `logic_short` | `GtKlhTtVl` | receiver_slew | fall | logic_nor/A | transition | 71.48 | 71.27 | -0.29 | 0.06 |
| `logic_short` | `GtKlhTtVl` | pi_delay | rise | driver | delay | 67.80 | 67.74 | -0.10 | 0.02 |
| `logic_short` | `GtKlhTtVl` | pi_delay | rise | driver | transition | 40.68 | 40.16 | -1.29 | 0.26 |
| `logic_short` | `GtKlhTtVl` | pi_delay | fall | driver | delay | 113.43 | 113.36 | -0.06 | 0.01 |
| `logic_short` | `GtKlhTtVl` | pi_delay | fall | driver | transition | 71.48 | 71.27 | -0.30 | 0.06 |
| `logic_short` | `GtKlhTtVl` | stage_delay | rise | logic_nor/Y | delay | 766.79 | 775.36 | +1.12 | 0.11 |
| `logic_short` | `GtKlhTtVl` | stage_delay | fall | logic_nor/Y | delay | 329.40 | 327.56 | -0.56 | 0.06 |
| `path` | `GtKttTtVt` | path_delay | rise | bus_out (bus_data 0) | delay | 2997.30 | 2881.11 | -3.88 | 0.39 |
| `path` | `GtKttTtVt` | path_delay | rise | bus_out (bus_data 1) | delay | 3400.95 | 3329.14 | -2.11 | 0.21 |
| `path` | `GtKssThVl` | path_delay | rise | bus_out (bus_data 0) | delay | 4397.33 | 4239.81 | -3.58 | 0.36 |
| `path` | `GtKssThVl` | path_delay | rise | bus_out (bus_data 1) | delay | 4883.64 | 4788.09 | -1.96 | 0.20 |
| `path` | `GtKhlTtVl` | path_delay | rise | bus_out (bus_data 0) | delay | 3095.25 | 2952.09 | -4.62 | 0.46 |
| `path` | `GtKhlTtVl` | path_delay | rise | bus_out (bus_data 1) | delay | 3573.90 | 3485.66 | -2.47 | 0.25 |
| `path` | `GtKlhTtVl` | path_delay | rise | bus_out (bus_data 0) | delay | 3519.82 | 3361.92 | -4.49 | 0.45 |
| `path` | `GtKlhTtVl` | path_delay | rise | bus_out (bus_data 1) | delay | 4087.53 | 3994.48 | -2.28 | 0.23 |
