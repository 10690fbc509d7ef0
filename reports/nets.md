# Net proof

Written by `bin/weft report`. The nets bench runs each proof net of the glue block under `signoff run` on the configuration `weft`, and the figures below come from its `nets.dict` files at commit `36d164e7dbf6`. Each item compares a delay or transition with the reference run, ngspice on the net's full extracted RC, as a share of the allowance. The allowance is a part of the reference or a floor, the larger, and a figure passes at a share of 1.0 or less.

| Figure | Compared with the reference run | Allowance |
|---|---|---|
| sta_delay | OpenSTA ccs_ceff delay from the driver's input to each load pin | 5 % or 2 ps |
| prima_delay | OpenSTA prima delay from the driver's input to each load pin | 10 % or 4 ps |
| receiver_delay | receiver playback delay from the driver's input to each load pin | 5 % or 2 ps |
| receiver_slew | receiver playback 20 to 80 % transition at each load pin | 5 % or 2 ps |
| pi_delay | pi model delay and transition at the driver pin | 5 % or 2 ps |
| stage_delay | OpenSTA ccs_ceff delay from the driver's input to the output of each load cell, against the same two stages | 10 % or 2 ps |
| reduced_delay | OpenSTA ccs_ceff delay from the driver's input to each load pin of `bus` on its reduced model, on both edges | 5 % or 2 ps |

The reduced model of `bus` is a pi at the driver and an Elmore delay to each load pin, loaded by `sta/read_reduced.tcl` with `sta::set_pi_model` and `sta::set_elmore`. No other net is timed on a reduced model, so no other net has reduced_delay.

Note that `bus_enable` is taken on its enabling edge alone, because the disabling edge leaves every Z floating and is held by the disable replay (`tests/replay.tcl disable`).

## Worst shares

A share past 1.0 is marked.

| Net | Figure | `GtKttTtVt` | `GtKssThVl` | `GtKhlTtVl` | `GtKlhTtVl` |
|---|---|---|---|---|---|
| `sense_long` | sta_delay | 0.37 | 0.37 | 0.37 | 0.39 |
| `sense_long` | prima_delay | 0.18 | 0.18 | 0.18 | 0.21 |
| `sense_long` | receiver_delay | 0.01 | 0.01 | 0.01 | 0.01 |
| `sense_long` | receiver_slew | 0.06 | 0.05 | 0.09 | 0.04 |
| `sense_long` | pi_delay | 0.03 | 0.02 | 0.05 | 0.01 |
| `sense_long` | stage_delay | 0.45 | 0.33 | 0.54 | 0.53 |
| `sense_tree` | sta_delay | 0.47 | 0.52 | 0.59 | 0.33 |
| `sense_tree` | prima_delay | 0.12 | 0.06 | 0.06 | 0.13 |
| `sense_tree` | receiver_delay | 0.02 | 0.02 | 0.02 | 0.01 |
| `sense_tree` | receiver_slew | 0.20 | 0.21 | 0.26 | 0.18 |
| `sense_tree` | pi_delay | 0.06 | 0.15 | 0.14 | 0.06 |
| `sense_tree` | stage_delay | 0.33 | 0.17 | 0.47 | 0.47 |
| `bus_enable` | sta_delay | 0.42 | 0.42 | 0.41 | 0.40 |
| `bus_enable` | prima_delay | 0.46 | 0.31 | 0.24 | 0.59 |
| `bus_enable` | receiver_delay | 0.03 | 0.02 | 0.03 | 0.04 |
| `bus_enable` | receiver_slew | 0.58 | 0.40 | 0.53 | 0.49 |
| `bus_enable` | pi_delay | 0.57 | 0.38 | 0.51 | 0.49 |
| `bus_enable` | stage_delay | 0.15 | 0.15 | 0.20 | 0.16 |
| `bus` | sta_delay | 0.33 | 0.35 | 0.34 | 0.35 |
| `bus` | prima_delay | 0.32 | 0.31 | 0.31 | 0.35 |
| `bus` | receiver_delay | 0.00 | 0.00 | 0.00 | 0.00 |
| `bus` | receiver_slew | 0.17 | 0.09 | 0.16 | 0.11 |
| `bus` | pi_delay | 0.15 | 0.08 | 0.14 | 0.10 |
| `bus` | stage_delay | 0.36 | 0.35 | 0.41 | 0.41 |
| `bus` | reduced_delay | 0.33 | 0.35 | 0.34 | 0.35 |
| `logic_short` | sta_delay | 0.27 | 0.25 | 0.25 | 0.25 |
| `logic_short` | prima_delay | 0.57 | 0.52 | 0.47 | 0.58 |
| `logic_short` | receiver_delay | 0.02 | 0.02 | 0.02 | 0.02 |
| `logic_short` | receiver_slew | 0.30 | 0.32 | 0.27 | 0.26 |
| `logic_short` | pi_delay | 0.30 | 0.32 | 0.26 | 0.26 |
| `logic_short` | stage_delay | 0.11 | 0.09 | 0.10 | 0.11 |

## Items

| Net | Corner | Figure | Input edge | Pin | Quantity | Reference (ps) | Value (ps) | Error (%) | Share |
|---|---|---|---|---|---|---|---|---|---|
| `sense_long` | `GtKttTtVt` | sta_delay | rise | sense_repeater/A | delay | 759.96 | 773.12 | +1.73 | 0.35 |
| `sense_long` | `GtKttTtVt` | sta_delay | fall | sense_repeater/A | delay | 1544.37 | 1572.77 | +1.84 | 0.37 |
| `sense_long` | `GtKttTtVt` | prima_delay | rise | sense_repeater/A | delay | 759.96 | 767.98 | +1.05 | 0.11 |
| `sense_long` | `GtKttTtVt` | prima_delay | fall | sense_repeater/A | delay | 1544.37 | 1571.71 | +1.77 | 0.18 |
| `sense_long` | `GtKttTtVt` | receiver_delay | rise | sense_repeater/A | delay | 759.96 | 759.61 | -0.05 | 0.01 |
| `sense_long` | `GtKttTtVt` | receiver_delay | fall | sense_repeater/A | delay | 1544.37 | 1543.47 | -0.06 | 0.01 |
| `sense_long` | `GtKttTtVt` | receiver_slew | rise | sense_repeater/A | transition | 926.86 | 925.22 | -0.18 | 0.04 |
| `sense_long` | `GtKttTtVt` | receiver_slew | fall | sense_repeater/A | transition | 2108.36 | 2102.52 | -0.28 | 0.06 |
| `sense_long` | `GtKttTtVt` | pi_delay | rise | driver | delay | 649.99 | 650.62 | +0.10 | 0.02 |
| `sense_long` | `GtKttTtVt` | pi_delay | rise | driver | transition | 913.96 | 913.39 | -0.06 | 0.01 |
| `sense_long` | `GtKttTtVt` | pi_delay | fall | driver | delay | 1432.34 | 1433.16 | +0.06 | 0.01 |
| `sense_long` | `GtKttTtVt` | pi_delay | fall | driver | transition | 2100.05 | 2096.77 | -0.16 | 0.03 |
| `sense_long` | `GtKttTtVt` | stage_delay | rise | sense_repeater/Y | delay | 1685.92 | 1609.72 | -4.52 | 0.45 |
| `sense_long` | `GtKttTtVt` | stage_delay | fall | sense_repeater/Y | delay | 2235.20 | 2275.24 | +1.79 | 0.18 |
| `sense_long` | `GtKssThVl` | sta_delay | rise | sense_repeater/A | delay | 1115.42 | 1133.04 | +1.58 | 0.32 |
| `sense_long` | `GtKssThVl` | sta_delay | fall | sense_repeater/A | delay | 1911.33 | 1946.56 | +1.84 | 0.37 |
| `sense_long` | `GtKssThVl` | prima_delay | rise | sense_repeater/A | delay | 1115.42 | 1118.75 | +0.30 | 0.03 |
| `sense_long` | `GtKssThVl` | prima_delay | fall | sense_repeater/A | delay | 1911.33 | 1946.66 | +1.85 | 0.18 |
| `sense_long` | `GtKssThVl` | receiver_delay | rise | sense_repeater/A | delay | 1115.42 | 1114.89 | -0.05 | 0.01 |
| `sense_long` | `GtKssThVl` | receiver_delay | fall | sense_repeater/A | delay | 1911.33 | 1910.24 | -0.06 | 0.01 |
| `sense_long` | `GtKssThVl` | receiver_slew | rise | sense_repeater/A | transition | 1405.57 | 1402.65 | -0.21 | 0.04 |
| `sense_long` | `GtKssThVl` | receiver_slew | fall | sense_repeater/A | transition | 2612.55 | 2606.62 | -0.23 | 0.05 |
| `sense_long` | `GtKssThVl` | pi_delay | rise | driver | delay | 938.36 | 939.17 | +0.09 | 0.02 |
| `sense_long` | `GtKssThVl` | pi_delay | rise | driver | transition | 1383.35 | 1382.79 | -0.04 | 0.01 |
| `sense_long` | `GtKssThVl` | pi_delay | fall | driver | delay | 1731.73 | 1732.82 | +0.06 | 0.01 |
| `sense_long` | `GtKssThVl` | pi_delay | fall | driver | transition | 2597.30 | 2595.80 | -0.06 | 0.01 |
| `sense_long` | `GtKssThVl` | stage_delay | rise | sense_repeater/Y | delay | 2350.44 | 2272.49 | -3.32 | 0.33 |
| `sense_long` | `GtKssThVl` | stage_delay | fall | sense_repeater/Y | delay | 2920.79 | 2971.71 | +1.74 | 0.17 |
| `sense_long` | `GtKhlTtVl` | sta_delay | rise | sense_repeater/A | delay | 735.34 | 747.83 | +1.70 | 0.34 |
| `sense_long` | `GtKhlTtVl` | sta_delay | fall | sense_repeater/A | delay | 1535.40 | 1563.93 | +1.86 | 0.37 |
| `sense_long` | `GtKhlTtVl` | prima_delay | rise | sense_repeater/A | delay | 735.34 | 741.00 | +0.77 | 0.08 |
| `sense_long` | `GtKhlTtVl` | prima_delay | fall | sense_repeater/A | delay | 1535.40 | 1562.54 | +1.77 | 0.18 |
| `sense_long` | `GtKhlTtVl` | receiver_delay | rise | sense_repeater/A | delay | 735.34 | 734.99 | -0.05 | 0.01 |
| `sense_long` | `GtKhlTtVl` | receiver_delay | fall | sense_repeater/A | delay | 1535.40 | 1534.33 | -0.07 | 0.01 |
| `sense_long` | `GtKhlTtVl` | receiver_slew | rise | sense_repeater/A | transition | 887.77 | 885.82 | -0.22 | 0.04 |
| `sense_long` | `GtKhlTtVl` | receiver_slew | fall | sense_repeater/A | transition | 2076.06 | 2067.10 | -0.43 | 0.09 |
| `sense_long` | `GtKhlTtVl` | pi_delay | rise | driver | delay | 619.20 | 619.78 | +0.09 | 0.02 |
| `sense_long` | `GtKhlTtVl` | pi_delay | rise | driver | transition | 872.66 | 872.19 | -0.05 | 0.01 |
| `sense_long` | `GtKhlTtVl` | pi_delay | fall | driver | delay | 1417.19 | 1417.78 | +0.04 | 0.01 |
| `sense_long` | `GtKhlTtVl` | pi_delay | fall | driver | transition | 2065.81 | 2061.02 | -0.23 | 0.05 |
| `sense_long` | `GtKhlTtVl` | stage_delay | rise | sense_repeater/Y | delay | 1656.05 | 1567.04 | -5.37 | 0.54 |
| `sense_long` | `GtKhlTtVl` | stage_delay | fall | sense_repeater/Y | delay | 2253.75 | 2290.79 | +1.64 | 0.16 |
| `sense_long` | `GtKlhTtVl` | sta_delay | rise | sense_repeater/A | delay | 830.09 | 844.08 | +1.69 | 0.34 |
| `sense_long` | `GtKlhTtVl` | sta_delay | fall | sense_repeater/A | delay | 1757.52 | 1791.97 | +1.96 | 0.39 |
| `sense_long` | `GtKlhTtVl` | prima_delay | rise | sense_repeater/A | delay | 830.09 | 838.80 | +1.05 | 0.10 |
| `sense_long` | `GtKlhTtVl` | prima_delay | fall | sense_repeater/A | delay | 1757.52 | 1794.58 | +2.11 | 0.21 |
| `sense_long` | `GtKlhTtVl` | receiver_delay | rise | sense_repeater/A | delay | 830.09 | 829.84 | -0.03 | 0.01 |
| `sense_long` | `GtKlhTtVl` | receiver_delay | fall | sense_repeater/A | delay | 1757.52 | 1757.01 | -0.03 | 0.01 |
| `sense_long` | `GtKlhTtVl` | receiver_slew | rise | sense_repeater/A | transition | 1018.91 | 1017.77 | -0.11 | 0.02 |
| `sense_long` | `GtKlhTtVl` | receiver_slew | fall | sense_repeater/A | transition | 2398.48 | 2394.06 | -0.18 | 0.04 |
| `sense_long` | `GtKlhTtVl` | pi_delay | rise | driver | delay | 735.56 | 736.04 | +0.06 | 0.01 |
| `sense_long` | `GtKlhTtVl` | pi_delay | rise | driver | transition | 1010.78 | 1010.31 | -0.05 | 0.01 |
| `sense_long` | `GtKlhTtVl` | pi_delay | fall | driver | delay | 1661.66 | 1662.21 | +0.03 | 0.01 |
| `sense_long` | `GtKlhTtVl` | pi_delay | fall | driver | transition | 2391.05 | 2389.91 | -0.05 | 0.01 |
| `sense_long` | `GtKlhTtVl` | stage_delay | rise | sense_repeater/Y | delay | 1949.49 | 1846.57 | -5.28 | 0.53 |
| `sense_long` | `GtKlhTtVl` | stage_delay | fall | sense_repeater/Y | delay | 2645.32 | 2684.06 | +1.46 | 0.15 |
| `sense_tree` | `GtKttTtVt` | sta_delay | rise | sense_receiver/A | delay | 353.40 | 348.18 | -1.48 | 0.30 |
| `sense_tree` | `GtKttTtVt` | sta_delay | rise | enable_driver/A | delay | 326.44 | 331.05 | +1.41 | 0.28 |
| `sense_tree` | `GtKttTtVt` | sta_delay | fall | sense_receiver/A | delay | 625.48 | 637.11 | +1.86 | 0.37 |
| `sense_tree` | `GtKttTtVt` | sta_delay | fall | enable_driver/A | delay | 598.52 | 612.58 | +2.35 | 0.47 |
| `sense_tree` | `GtKttTtVt` | prima_delay | rise | sense_receiver/A | delay | 353.40 | 356.89 | +0.99 | 0.10 |
| `sense_tree` | `GtKttTtVt` | prima_delay | rise | enable_driver/A | delay | 326.44 | 330.32 | +1.19 | 0.12 |
| `sense_tree` | `GtKttTtVt` | prima_delay | fall | sense_receiver/A | delay | 625.48 | 630.46 | +0.80 | 0.08 |
| `sense_tree` | `GtKttTtVt` | prima_delay | fall | enable_driver/A | delay | 598.52 | 604.09 | +0.93 | 0.09 |
| `sense_tree` | `GtKttTtVt` | receiver_delay | rise | sense_receiver/A | delay | 353.40 | 353.16 | -0.07 | 0.01 |
| `sense_tree` | `GtKttTtVt` | receiver_delay | rise | enable_driver/A | delay | 326.44 | 326.43 | -0.00 | 0.00 |
| `sense_tree` | `GtKttTtVt` | receiver_delay | fall | sense_receiver/A | delay | 625.48 | 624.70 | -0.12 | 0.02 |
| `sense_tree` | `GtKttTtVt` | receiver_delay | fall | enable_driver/A | delay | 598.52 | 598.18 | -0.06 | 0.01 |
| `sense_tree` | `GtKttTtVt` | receiver_slew | rise | sense_receiver/A | transition | 421.23 | 419.29 | -0.46 | 0.09 |
| `sense_tree` | `GtKttTtVt` | receiver_slew | rise | enable_driver/A | transition | 418.60 | 417.27 | -0.32 | 0.06 |
| `sense_tree` | `GtKttTtVt` | receiver_slew | fall | sense_receiver/A | transition | 798.35 | 790.44 | -0.99 | 0.20 |
| `sense_tree` | `GtKttTtVt` | receiver_slew | fall | enable_driver/A | transition | 797.03 | 789.80 | -0.91 | 0.18 |
| `sense_tree` | `GtKttTtVt` | pi_delay | rise | driver | delay | 171.15 | 170.65 | -0.29 | 0.06 |
| `sense_tree` | `GtKttTtVt` | pi_delay | rise | driver | transition | 300.21 | 299.88 | -0.11 | 0.02 |
| `sense_tree` | `GtKttTtVt` | pi_delay | fall | driver | delay | 439.03 | 439.35 | +0.07 | 0.01 |
| `sense_tree` | `GtKttTtVt` | pi_delay | fall | driver | transition | 752.80 | 750.54 | -0.30 | 0.06 |
| `sense_tree` | `GtKttTtVt` | stage_delay | rise | sense_receiver/Y | delay | 740.92 | 724.50 | -2.22 | 0.22 |
| `sense_tree` | `GtKttTtVt` | stage_delay | rise | enable_driver/Y | delay | 710.80 | 687.25 | -3.31 | 0.33 |
| `sense_tree` | `GtKttTtVt` | stage_delay | fall | sense_receiver/Y | delay | 880.07 | 898.21 | +2.06 | 0.21 |
| `sense_tree` | `GtKttTtVt` | stage_delay | fall | enable_driver/Y | delay | 818.52 | 836.05 | +2.14 | 0.21 |
| `sense_tree` | `GtKssThVl` | sta_delay | rise | sense_receiver/A | delay | 533.12 | 519.28 | -2.60 | 0.52 |
| `sense_tree` | `GtKssThVl` | sta_delay | rise | enable_driver/A | delay | 488.29 | 492.35 | +0.83 | 0.17 |
| `sense_tree` | `GtKssThVl` | sta_delay | fall | sense_receiver/A | delay | 812.40 | 817.67 | +0.65 | 0.13 |
| `sense_tree` | `GtKssThVl` | sta_delay | fall | enable_driver/A | delay | 767.71 | 778.54 | +1.41 | 0.28 |
| `sense_tree` | `GtKssThVl` | prima_delay | rise | sense_receiver/A | delay | 533.12 | 535.44 | +0.43 | 0.04 |
| `sense_tree` | `GtKssThVl` | prima_delay | rise | enable_driver/A | delay | 488.29 | 491.22 | +0.60 | 0.06 |
| `sense_tree` | `GtKssThVl` | prima_delay | fall | sense_receiver/A | delay | 812.40 | 815.33 | +0.36 | 0.04 |
| `sense_tree` | `GtKssThVl` | prima_delay | fall | enable_driver/A | delay | 767.71 | 771.42 | +0.48 | 0.05 |
| `sense_tree` | `GtKssThVl` | receiver_delay | rise | sense_receiver/A | delay | 533.12 | 532.75 | -0.07 | 0.01 |
| `sense_tree` | `GtKssThVl` | receiver_delay | rise | enable_driver/A | delay | 488.29 | 488.22 | -0.01 | 0.00 |
| `sense_tree` | `GtKssThVl` | receiver_delay | fall | sense_receiver/A | delay | 812.40 | 811.59 | -0.10 | 0.02 |
| `sense_tree` | `GtKssThVl` | receiver_delay | fall | enable_driver/A | delay | 767.71 | 767.38 | -0.04 | 0.01 |
| `sense_tree` | `GtKssThVl` | receiver_slew | rise | sense_receiver/A | transition | 670.17 | 666.48 | -0.55 | 0.11 |
| `sense_tree` | `GtKssThVl` | receiver_slew | rise | enable_driver/A | transition | 665.68 | 663.13 | -0.38 | 0.08 |
| `sense_tree` | `GtKssThVl` | receiver_slew | fall | sense_receiver/A | transition | 1061.40 | 1050.15 | -1.06 | 0.21 |
| `sense_tree` | `GtKssThVl` | receiver_slew | fall | enable_driver/A | transition | 1057.42 | 1048.64 | -0.83 | 0.17 |
| `sense_tree` | `GtKssThVl` | pi_delay | rise | driver | delay | 225.48 | 223.82 | -0.74 | 0.15 |
| `sense_tree` | `GtKssThVl` | pi_delay | rise | driver | transition | 457.11 | 456.03 | -0.24 | 0.05 |
| `sense_tree` | `GtKssThVl` | pi_delay | fall | driver | delay | 495.22 | 495.33 | +0.02 | 0.00 |
| `sense_tree` | `GtKssThVl` | pi_delay | fall | driver | transition | 946.62 | 945.50 | -0.12 | 0.02 |
| `sense_tree` | `GtKssThVl` | stage_delay | rise | sense_receiver/Y | delay | 1076.16 | 1063.54 | -1.17 | 0.12 |
| `sense_tree` | `GtKssThVl` | stage_delay | rise | enable_driver/Y | delay | 1005.51 | 989.88 | -1.55 | 0.16 |
| `sense_tree` | `GtKssThVl` | stage_delay | fall | sense_receiver/Y | delay | 1212.69 | 1233.36 | +1.70 | 0.17 |
| `sense_tree` | `GtKssThVl` | stage_delay | fall | enable_driver/Y | delay | 1110.80 | 1130.23 | +1.75 | 0.17 |
| `sense_tree` | `GtKhlTtVl` | sta_delay | rise | sense_receiver/A | delay | 346.63 | 336.32 | -2.97 | 0.59 |
| `sense_tree` | `GtKhlTtVl` | sta_delay | rise | enable_driver/A | delay | 318.43 | 319.80 | +0.43 | 0.09 |
| `sense_tree` | `GtKhlTtVl` | sta_delay | fall | sense_receiver/A | delay | 617.72 | 622.78 | +0.82 | 0.16 |
| `sense_tree` | `GtKhlTtVl` | sta_delay | fall | enable_driver/A | delay | 589.69 | 597.40 | +1.31 | 0.26 |
| `sense_tree` | `GtKhlTtVl` | prima_delay | rise | sense_receiver/A | delay | 346.63 | 347.83 | +0.35 | 0.03 |
| `sense_tree` | `GtKhlTtVl` | prima_delay | rise | enable_driver/A | delay | 318.43 | 320.03 | +0.50 | 0.05 |
| `sense_tree` | `GtKhlTtVl` | prima_delay | fall | sense_receiver/A | delay | 617.72 | 620.84 | +0.50 | 0.05 |
| `sense_tree` | `GtKhlTtVl` | prima_delay | fall | enable_driver/A | delay | 589.69 | 593.27 | +0.61 | 0.06 |
| `sense_tree` | `GtKhlTtVl` | receiver_delay | rise | sense_receiver/A | delay | 346.63 | 346.44 | -0.05 | 0.01 |
| `sense_tree` | `GtKhlTtVl` | receiver_delay | rise | enable_driver/A | delay | 318.43 | 318.46 | +0.01 | 0.00 |
| `sense_tree` | `GtKhlTtVl` | receiver_delay | fall | sense_receiver/A | delay | 617.72 | 617.14 | -0.09 | 0.02 |
| `sense_tree` | `GtKhlTtVl` | receiver_delay | fall | enable_driver/A | delay | 589.69 | 589.44 | -0.04 | 0.01 |
| `sense_tree` | `GtKhlTtVl` | receiver_slew | rise | sense_receiver/A | transition | 410.46 | 408.61 | -0.45 | 0.09 |
| `sense_tree` | `GtKhlTtVl` | receiver_slew | rise | enable_driver/A | transition | 407.60 | 406.35 | -0.31 | 0.06 |
| `sense_tree` | `GtKhlTtVl` | receiver_slew | fall | sense_receiver/A | transition | 777.82 | 767.69 | -1.30 | 0.26 |
| `sense_tree` | `GtKhlTtVl` | receiver_slew | fall | enable_driver/A | transition | 775.17 | 767.04 | -1.05 | 0.21 |
| `sense_tree` | `GtKhlTtVl` | pi_delay | rise | driver | delay | 156.46 | 155.35 | -0.71 | 0.14 |
| `sense_tree` | `GtKhlTtVl` | pi_delay | rise | driver | transition | 272.30 | 271.67 | -0.23 | 0.05 |
| `sense_tree` | `GtKhlTtVl` | pi_delay | fall | driver | delay | 421.07 | 421.29 | +0.05 | 0.01 |
| `sense_tree` | `GtKhlTtVl` | pi_delay | fall | driver | transition | 722.27 | 721.00 | -0.18 | 0.04 |
| `sense_tree` | `GtKhlTtVl` | stage_delay | rise | sense_receiver/Y | delay | 770.03 | 742.40 | -3.59 | 0.36 |
| `sense_tree` | `GtKhlTtVl` | stage_delay | rise | enable_driver/Y | delay | 732.22 | 697.94 | -4.68 | 0.47 |
| `sense_tree` | `GtKhlTtVl` | stage_delay | fall | sense_receiver/Y | delay | 904.89 | 919.15 | +1.58 | 0.16 |
| `sense_tree` | `GtKhlTtVl` | stage_delay | fall | enable_driver/Y | delay | 837.80 | 851.48 | +1.63 | 0.16 |
| `sense_tree` | `GtKlhTtVl` | sta_delay | rise | sense_receiver/A | delay | 376.08 | 375.87 | -0.05 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | sta_delay | rise | enable_driver/A | delay | 352.34 | 358.09 | +1.63 | 0.33 |
| `sense_tree` | `GtKlhTtVl` | sta_delay | fall | sense_receiver/A | delay | 705.36 | 715.36 | +1.42 | 0.28 |
| `sense_tree` | `GtKlhTtVl` | sta_delay | fall | enable_driver/A | delay | 681.57 | 690.96 | +1.38 | 0.28 |
| `sense_tree` | `GtKlhTtVl` | prima_delay | rise | sense_receiver/A | delay | 376.08 | 380.55 | +1.19 | 0.12 |
| `sense_tree` | `GtKlhTtVl` | prima_delay | rise | enable_driver/A | delay | 352.34 | 357.09 | +1.35 | 0.13 |
| `sense_tree` | `GtKlhTtVl` | prima_delay | fall | sense_receiver/A | delay | 705.36 | 710.03 | +0.66 | 0.07 |
| `sense_tree` | `GtKlhTtVl` | prima_delay | fall | enable_driver/A | delay | 681.57 | 686.61 | +0.74 | 0.07 |
| `sense_tree` | `GtKlhTtVl` | receiver_delay | rise | sense_receiver/A | delay | 376.08 | 375.91 | -0.05 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | receiver_delay | rise | enable_driver/A | delay | 352.34 | 352.34 | +0.00 | 0.00 |
| `sense_tree` | `GtKlhTtVl` | receiver_delay | fall | sense_receiver/A | delay | 705.36 | 704.86 | -0.07 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | receiver_delay | fall | enable_driver/A | delay | 681.57 | 681.34 | -0.03 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | receiver_slew | rise | sense_receiver/A | transition | 438.65 | 437.32 | -0.30 | 0.06 |
| `sense_tree` | `GtKlhTtVl` | receiver_slew | rise | enable_driver/A | transition | 436.86 | 435.92 | -0.21 | 0.04 |
| `sense_tree` | `GtKlhTtVl` | receiver_slew | fall | sense_receiver/A | transition | 900.34 | 892.11 | -0.91 | 0.18 |
| `sense_tree` | `GtKlhTtVl` | receiver_slew | fall | enable_driver/A | transition | 898.74 | 891.70 | -0.78 | 0.16 |
| `sense_tree` | `GtKlhTtVl` | pi_delay | rise | driver | delay | 213.68 | 213.61 | -0.04 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | pi_delay | rise | driver | transition | 354.98 | 354.78 | -0.06 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | pi_delay | fall | driver | delay | 543.00 | 543.23 | +0.04 | 0.01 |
| `sense_tree` | `GtKlhTtVl` | pi_delay | fall | driver | transition | 874.59 | 871.82 | -0.32 | 0.06 |
| `sense_tree` | `GtKlhTtVl` | stage_delay | rise | sense_receiver/Y | delay | 828.86 | 798.08 | -3.71 | 0.37 |
| `sense_tree` | `GtKlhTtVl` | stage_delay | rise | enable_driver/Y | delay | 786.27 | 749.26 | -4.71 | 0.47 |
| `sense_tree` | `GtKlhTtVl` | stage_delay | fall | sense_receiver/Y | delay | 1027.52 | 1045.84 | +1.78 | 0.18 |
| `sense_tree` | `GtKlhTtVl` | stage_delay | fall | enable_driver/Y | delay | 955.46 | 970.37 | +1.56 | 0.16 |
| `bus_enable` | `GtKttTtVt` | sta_delay | rise | port_driver_3/TE_B | delay | 94.97 | 96.95 | +2.09 | 0.42 |
| `bus_enable` | `GtKttTtVt` | sta_delay | rise | bus_driver/TE_B | delay | 94.96 | 96.94 | +2.09 | 0.42 |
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
| `bus_enable` | `GtKttTtVt` | prima_delay | rise | port_driver_4/TE_B | delay | 94.98 | 99.37 | +4.61 | 0.46 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_3/TE_B | delay | 94.97 | 94.82 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | bus_driver/TE_B | delay | 94.96 | 94.81 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_2/TE_B | delay | 94.93 | 94.79 | -0.15 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_1/TE_B | delay | 94.95 | 94.80 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_7/TE_B | delay | 95.07 | 94.91 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_6/TE_B | delay | 95.06 | 94.90 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_5/TE_B | delay | 95.07 | 94.91 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_delay | rise | port_driver_4/TE_B | delay | 94.98 | 94.83 | -0.16 | 0.03 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_3/TE_B | transition | 81.55 | 79.19 | -2.90 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | bus_driver/TE_B | transition | 81.56 | 79.19 | -2.91 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_2/TE_B | transition | 81.54 | 79.18 | -2.90 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_1/TE_B | transition | 81.55 | 79.19 | -2.90 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_7/TE_B | transition | 81.58 | 79.20 | -2.91 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_6/TE_B | transition | 81.57 | 79.20 | -2.91 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_5/TE_B | transition | 81.57 | 79.20 | -2.91 | 0.58 |
| `bus_enable` | `GtKttTtVt` | receiver_slew | rise | port_driver_4/TE_B | transition | 81.56 | 79.19 | -2.90 | 0.58 |
| `bus_enable` | `GtKttTtVt` | pi_delay | rise | driver | delay | 94.66 | 94.55 | -0.12 | 0.02 |
| `bus_enable` | `GtKttTtVt` | pi_delay | rise | driver | transition | 81.48 | 79.15 | -2.86 | 0.57 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_3/Z | delay | 809.15 | 806.31 | -0.35 | 0.04 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | bus_driver/Z | delay | 493.04 | 485.48 | -1.53 | 0.15 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_2/Z | delay | 791.63 | 788.38 | -0.41 | 0.04 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_1/Z | delay | 686.28 | 680.95 | -0.78 | 0.08 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_7/Z | delay | 685.39 | 679.98 | -0.79 | 0.08 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_6/Z | delay | 688.00 | 682.63 | -0.78 | 0.08 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_5/Z | delay | 730.24 | 725.74 | -0.62 | 0.06 |
| `bus_enable` | `GtKttTtVt` | stage_delay | rise | port_driver_4/Z | delay | 689.14 | 683.81 | -0.77 | 0.08 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_3/TE_B | delay | 124.59 | 127.21 | +2.10 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | bus_driver/TE_B | delay | 124.57 | 127.19 | +2.10 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_2/TE_B | delay | 124.53 | 127.15 | +2.10 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_1/TE_B | delay | 124.56 | 127.18 | +2.10 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_7/TE_B | delay | 124.92 | 127.52 | +2.09 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_6/TE_B | delay | 124.91 | 127.51 | +2.09 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_5/TE_B | delay | 124.92 | 127.53 | +2.09 | 0.42 |
| `bus_enable` | `GtKssThVl` | sta_delay | rise | port_driver_4/TE_B | delay | 124.67 | 127.28 | +2.10 | 0.42 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_3/TE_B | delay | 124.59 | 128.47 | +3.11 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | bus_driver/TE_B | delay | 124.57 | 128.45 | +3.11 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_2/TE_B | delay | 124.53 | 128.42 | +3.12 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_1/TE_B | delay | 124.56 | 128.44 | +3.12 | 0.31 |
| `bus_enable` | `GtKssThVl` | prima_delay | rise | port_driver_7/TE_B | delay | 124.92 | 128.78 | +3.09 | 0.31 |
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
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_3/TE_B | transition | 116.59 | 114.31 | -1.95 | 0.39 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | bus_driver/TE_B | transition | 116.60 | 114.31 | -1.97 | 0.39 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_2/TE_B | transition | 116.57 | 114.30 | -1.95 | 0.39 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_1/TE_B | transition | 116.58 | 114.31 | -1.95 | 0.39 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_7/TE_B | transition | 116.65 | 114.35 | -1.97 | 0.39 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_6/TE_B | transition | 116.65 | 114.35 | -1.97 | 0.39 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_5/TE_B | transition | 116.65 | 114.35 | -1.98 | 0.40 |
| `bus_enable` | `GtKssThVl` | receiver_slew | rise | port_driver_4/TE_B | transition | 116.60 | 114.32 | -1.96 | 0.39 |
| `bus_enable` | `GtKssThVl` | pi_delay | rise | driver | delay | 123.84 | 123.77 | -0.06 | 0.01 |
| `bus_enable` | `GtKssThVl` | pi_delay | rise | driver | transition | 116.42 | 114.22 | -1.89 | 0.38 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_3/Z | delay | 1096.60 | 1087.44 | -0.84 | 0.08 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | bus_driver/Z | delay | 777.40 | 765.42 | -1.54 | 0.15 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_2/Z | delay | 1069.57 | 1059.90 | -0.90 | 0.09 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_1/Z | delay | 927.45 | 915.57 | -1.28 | 0.13 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_7/Z | delay | 925.15 | 913.12 | -1.30 | 0.13 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_6/Z | delay | 924.29 | 912.25 | -1.30 | 0.13 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_5/Z | delay | 992.07 | 981.14 | -1.10 | 0.11 |
| `bus_enable` | `GtKssThVl` | stage_delay | rise | port_driver_4/Z | delay | 926.03 | 914.04 | -1.29 | 0.13 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_3/TE_B | delay | 99.16 | 101.18 | +2.04 | 0.41 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | bus_driver/TE_B | delay | 99.14 | 101.17 | +2.04 | 0.41 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_2/TE_B | delay | 99.12 | 101.14 | +2.04 | 0.41 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_1/TE_B | delay | 99.14 | 101.16 | +2.04 | 0.41 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_7/TE_B | delay | 99.44 | 101.43 | +2.01 | 0.40 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_6/TE_B | delay | 99.42 | 101.42 | +2.01 | 0.40 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_5/TE_B | delay | 99.44 | 101.43 | +2.01 | 0.40 |
| `bus_enable` | `GtKhlTtVl` | sta_delay | rise | port_driver_4/TE_B | delay | 99.23 | 101.24 | +2.03 | 0.41 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_3/TE_B | delay | 99.16 | 101.49 | +2.35 | 0.23 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | bus_driver/TE_B | delay | 99.14 | 101.47 | +2.35 | 0.24 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_2/TE_B | delay | 99.12 | 101.45 | +2.35 | 0.24 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_1/TE_B | delay | 99.14 | 101.47 | +2.35 | 0.24 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_7/TE_B | delay | 99.44 | 101.74 | +2.32 | 0.23 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_6/TE_B | delay | 99.42 | 101.73 | +2.32 | 0.23 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_5/TE_B | delay | 99.44 | 101.74 | +2.32 | 0.23 |
| `bus_enable` | `GtKhlTtVl` | prima_delay | rise | port_driver_4/TE_B | delay | 99.23 | 101.55 | +2.34 | 0.23 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_3/TE_B | delay | 99.16 | 99.01 | -0.15 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | bus_driver/TE_B | delay | 99.14 | 99.00 | -0.15 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_2/TE_B | delay | 99.12 | 98.97 | -0.15 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_1/TE_B | delay | 99.14 | 98.99 | -0.15 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_7/TE_B | delay | 99.44 | 99.26 | -0.17 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_6/TE_B | delay | 99.42 | 99.25 | -0.17 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_5/TE_B | delay | 99.44 | 99.26 | -0.17 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_delay | rise | port_driver_4/TE_B | delay | 99.23 | 99.07 | -0.16 | 0.03 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_3/TE_B | transition | 82.71 | 80.54 | -2.62 | 0.52 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | bus_driver/TE_B | transition | 82.72 | 80.54 | -2.64 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_2/TE_B | transition | 82.70 | 80.54 | -2.62 | 0.52 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_1/TE_B | transition | 82.70 | 80.54 | -2.62 | 0.52 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_7/TE_B | transition | 82.77 | 80.58 | -2.65 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_6/TE_B | transition | 82.77 | 80.57 | -2.65 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_5/TE_B | transition | 82.77 | 80.58 | -2.65 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | receiver_slew | rise | port_driver_4/TE_B | transition | 82.72 | 80.55 | -2.63 | 0.53 |
| `bus_enable` | `GtKhlTtVl` | pi_delay | rise | driver | delay | 98.50 | 98.42 | -0.08 | 0.02 |
| `bus_enable` | `GtKhlTtVl` | pi_delay | rise | driver | transition | 82.55 | 80.45 | -2.54 | 0.51 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_3/Z | delay | 911.71 | 906.50 | -0.57 | 0.06 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | bus_driver/Z | delay | 529.51 | 519.17 | -1.95 | 0.20 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_2/Z | delay | 894.20 | 888.59 | -0.63 | 0.06 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_1/Z | delay | 745.98 | 737.52 | -1.13 | 0.11 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_7/Z | delay | 758.13 | 749.80 | -1.10 | 0.11 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_6/Z | delay | 757.84 | 749.50 | -1.10 | 0.11 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_5/Z | delay | 805.23 | 797.83 | -0.92 | 0.09 |
| `bus_enable` | `GtKhlTtVl` | stage_delay | rise | port_driver_4/Z | delay | 750.05 | 741.59 | -1.13 | 0.11 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_3/TE_B | delay | 103.11 | 105.18 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | bus_driver/TE_B | delay | 103.10 | 105.18 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_2/TE_B | delay | 103.08 | 105.16 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_1/TE_B | delay | 103.10 | 105.17 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_7/TE_B | delay | 103.16 | 105.23 | +2.00 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_6/TE_B | delay | 103.16 | 105.22 | +2.01 | 0.40 |
| `bus_enable` | `GtKlhTtVl` | sta_delay | rise | port_driver_5/TE_B | delay | 103.17 | 105.23 | +2.00 | 0.40 |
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
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | bus_driver/TE_B | delay | 103.10 | 102.92 | -0.18 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_2/TE_B | delay | 103.08 | 102.90 | -0.17 | 0.03 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_1/TE_B | delay | 103.10 | 102.92 | -0.17 | 0.03 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_7/TE_B | delay | 103.16 | 102.98 | -0.18 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_6/TE_B | delay | 103.16 | 102.97 | -0.18 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_5/TE_B | delay | 103.17 | 102.98 | -0.18 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | receiver_delay | rise | port_driver_4/TE_B | delay | 103.11 | 102.93 | -0.18 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_3/TE_B | transition | 87.21 | 85.06 | -2.46 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | bus_driver/TE_B | transition | 87.21 | 85.06 | -2.46 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_2/TE_B | transition | 87.20 | 85.05 | -2.46 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_1/TE_B | transition | 87.20 | 85.06 | -2.46 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_7/TE_B | transition | 87.22 | 85.06 | -2.47 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_6/TE_B | transition | 87.22 | 85.06 | -2.47 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_5/TE_B | transition | 87.22 | 85.06 | -2.47 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | receiver_slew | rise | port_driver_4/TE_B | transition | 87.21 | 85.06 | -2.46 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | pi_delay | rise | driver | delay | 103.02 | 102.85 | -0.17 | 0.03 |
| `bus_enable` | `GtKlhTtVl` | pi_delay | rise | driver | transition | 87.19 | 85.05 | -2.45 | 0.49 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_3/Z | delay | 1003.23 | 999.65 | -0.36 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | bus_driver/Z | delay | 582.98 | 573.60 | -1.61 | 0.16 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_2/Z | delay | 978.43 | 974.29 | -0.42 | 0.04 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_1/Z | delay | 844.00 | 837.18 | -0.81 | 0.08 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_7/Z | delay | 842.16 | 835.27 | -0.82 | 0.08 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_6/Z | delay | 841.08 | 834.16 | -0.82 | 0.08 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_5/Z | delay | 904.82 | 899.20 | -0.62 | 0.06 |
| `bus_enable` | `GtKlhTtVl` | stage_delay | rise | port_driver_4/Z | delay | 843.22 | 836.35 | -0.81 | 0.08 |
| `bus` | `GtKttTtVt` | sta_delay | rise | bus_load_2/A | delay | 935.43 | 950.87 | +1.65 | 0.33 |
| `bus` | `GtKttTtVt` | sta_delay | rise | bus_load_1/A | delay | 935.35 | 950.78 | +1.65 | 0.33 |
| `bus` | `GtKttTtVt` | sta_delay | fall | bus_load_2/A | delay | 444.96 | 450.94 | +1.35 | 0.27 |
| `bus` | `GtKttTtVt` | sta_delay | fall | bus_load_1/A | delay | 444.88 | 450.87 | +1.35 | 0.27 |
| `bus` | `GtKttTtVt` | prima_delay | rise | bus_load_2/A | delay | 935.43 | 964.95 | +3.16 | 0.32 |
| `bus` | `GtKttTtVt` | prima_delay | rise | bus_load_1/A | delay | 935.35 | 964.87 | +3.16 | 0.32 |
| `bus` | `GtKttTtVt` | prima_delay | fall | bus_load_2/A | delay | 444.96 | 453.13 | +1.84 | 0.18 |
| `bus` | `GtKttTtVt` | prima_delay | fall | bus_load_1/A | delay | 444.88 | 453.05 | +1.84 | 0.18 |
| `bus` | `GtKttTtVt` | receiver_delay | rise | bus_load_2/A | delay | 935.43 | 935.41 | -0.00 | 0.00 |
| `bus` | `GtKttTtVt` | receiver_delay | rise | bus_load_1/A | delay | 935.35 | 935.33 | -0.00 | 0.00 |
| `bus` | `GtKttTtVt` | receiver_delay | fall | bus_load_2/A | delay | 444.96 | 444.85 | -0.02 | 0.00 |
| `bus` | `GtKttTtVt` | receiver_delay | fall | bus_load_1/A | delay | 444.88 | 444.78 | -0.02 | 0.00 |
| `bus` | `GtKttTtVt` | receiver_slew | rise | bus_load_2/A | transition | 1163.36 | 1153.72 | -0.83 | 0.17 |
| `bus` | `GtKttTtVt` | receiver_slew | rise | bus_load_1/A | transition | 1163.33 | 1153.72 | -0.83 | 0.17 |
| `bus` | `GtKttTtVt` | receiver_slew | fall | bus_load_2/A | transition | 382.32 | 381.97 | -0.09 | 0.02 |
| `bus` | `GtKttTtVt` | receiver_slew | fall | bus_load_1/A | transition | 382.32 | 381.96 | -0.09 | 0.02 |
| `bus` | `GtKttTtVt` | pi_delay | rise | driver | delay | 928.84 | 928.97 | +0.01 | 0.00 |
| `bus` | `GtKttTtVt` | pi_delay | rise | driver | transition | 1162.59 | 1153.64 | -0.77 | 0.15 |
| `bus` | `GtKttTtVt` | pi_delay | fall | driver | delay | 438.54 | 438.55 | +0.00 | 0.00 |
| `bus` | `GtKttTtVt` | pi_delay | fall | driver | transition | 382.09 | 381.81 | -0.07 | 0.01 |
| `bus` | `GtKttTtVt` | stage_delay | rise | bus_load_2/Y | delay | 1365.78 | 1388.63 | +1.67 | 0.17 |
| `bus` | `GtKttTtVt` | stage_delay | rise | bus_load_1/Y | delay | 1356.67 | 1378.42 | +1.60 | 0.16 |
| `bus` | `GtKttTtVt` | stage_delay | fall | bus_load_2/Y | delay | 941.58 | 907.56 | -3.61 | 0.36 |
| `bus` | `GtKttTtVt` | stage_delay | fall | bus_load_1/Y | delay | 931.72 | 898.32 | -3.58 | 0.36 |
| `bus` | `GtKttTtVt` | reduced_delay | rise | bus_load_2/A | delay | 935.43 | 950.87 | +1.65 | 0.33 |
| `bus` | `GtKttTtVt` | reduced_delay | rise | bus_load_1/A | delay | 935.35 | 950.78 | +1.65 | 0.33 |
| `bus` | `GtKttTtVt` | reduced_delay | fall | bus_load_2/A | delay | 444.96 | 450.95 | +1.35 | 0.27 |
| `bus` | `GtKttTtVt` | reduced_delay | fall | bus_load_1/A | delay | 444.88 | 450.87 | +1.35 | 0.27 |
| `bus` | `GtKssThVl` | sta_delay | rise | bus_load_2/A | delay | 1274.70 | 1297.14 | +1.76 | 0.35 |
| `bus` | `GtKssThVl` | sta_delay | rise | bus_load_1/A | delay | 1274.53 | 1296.98 | +1.76 | 0.35 |
| `bus` | `GtKssThVl` | sta_delay | fall | bus_load_2/A | delay | 699.73 | 710.07 | +1.48 | 0.30 |
| `bus` | `GtKssThVl` | sta_delay | fall | bus_load_1/A | delay | 699.57 | 709.92 | +1.48 | 0.30 |
| `bus` | `GtKssThVl` | prima_delay | rise | bus_load_2/A | delay | 1274.70 | 1313.94 | +3.08 | 0.31 |
| `bus` | `GtKssThVl` | prima_delay | rise | bus_load_1/A | delay | 1274.53 | 1313.79 | +3.08 | 0.31 |
| `bus` | `GtKssThVl` | prima_delay | fall | bus_load_2/A | delay | 699.73 | 706.31 | +0.94 | 0.09 |
| `bus` | `GtKssThVl` | prima_delay | fall | bus_load_1/A | delay | 699.57 | 706.16 | +0.94 | 0.09 |
| `bus` | `GtKssThVl` | receiver_delay | rise | bus_load_2/A | delay | 1274.70 | 1274.74 | +0.00 | 0.00 |
| `bus` | `GtKssThVl` | receiver_delay | rise | bus_load_1/A | delay | 1274.53 | 1274.58 | +0.00 | 0.00 |
| `bus` | `GtKssThVl` | receiver_delay | fall | bus_load_2/A | delay | 699.73 | 699.62 | -0.02 | 0.00 |
| `bus` | `GtKssThVl` | receiver_delay | fall | bus_load_1/A | delay | 699.57 | 699.47 | -0.01 | 0.00 |
| `bus` | `GtKssThVl` | receiver_slew | rise | bus_load_2/A | transition | 1586.83 | 1579.97 | -0.43 | 0.09 |
| `bus` | `GtKssThVl` | receiver_slew | rise | bus_load_1/A | transition | 1586.81 | 1579.97 | -0.43 | 0.09 |
| `bus` | `GtKssThVl` | receiver_slew | fall | bus_load_2/A | transition | 666.58 | 665.98 | -0.09 | 0.02 |
| `bus` | `GtKssThVl` | receiver_slew | fall | bus_load_1/A | transition | 666.57 | 665.98 | -0.09 | 0.02 |
| `bus` | `GtKssThVl` | pi_delay | rise | driver | delay | 1261.63 | 1261.89 | +0.02 | 0.00 |
| `bus` | `GtKssThVl` | pi_delay | rise | driver | transition | 1585.88 | 1579.78 | -0.38 | 0.08 |
| `bus` | `GtKssThVl` | pi_delay | fall | driver | delay | 686.93 | 686.98 | +0.01 | 0.00 |
| `bus` | `GtKssThVl` | pi_delay | fall | driver | transition | 666.12 | 665.71 | -0.06 | 0.01 |
| `bus` | `GtKssThVl` | stage_delay | rise | bus_load_2/Y | delay | 1961.10 | 1989.33 | +1.44 | 0.14 |
| `bus` | `GtKssThVl` | stage_delay | rise | bus_load_1/Y | delay | 1943.84 | 1973.69 | +1.54 | 0.15 |
| `bus` | `GtKssThVl` | stage_delay | fall | bus_load_2/Y | delay | 1436.58 | 1386.75 | -3.47 | 0.35 |
| `bus` | `GtKssThVl` | stage_delay | fall | bus_load_1/Y | delay | 1418.60 | 1371.22 | -3.34 | 0.33 |
| `bus` | `GtKssThVl` | reduced_delay | rise | bus_load_2/A | delay | 1274.70 | 1297.13 | +1.76 | 0.35 |
| `bus` | `GtKssThVl` | reduced_delay | rise | bus_load_1/A | delay | 1274.53 | 1296.97 | +1.76 | 0.35 |
| `bus` | `GtKssThVl` | reduced_delay | fall | bus_load_2/A | delay | 699.73 | 710.08 | +1.48 | 0.30 |
| `bus` | `GtKssThVl` | reduced_delay | fall | bus_load_1/A | delay | 699.57 | 709.93 | +1.48 | 0.30 |
| `bus` | `GtKhlTtVl` | sta_delay | rise | bus_load_2/A | delay | 1036.43 | 1053.85 | +1.68 | 0.34 |
| `bus` | `GtKhlTtVl` | sta_delay | rise | bus_load_1/A | delay | 1036.32 | 1053.74 | +1.68 | 0.34 |
| `bus` | `GtKhlTtVl` | sta_delay | fall | bus_load_2/A | delay | 480.44 | 486.69 | +1.30 | 0.26 |
| `bus` | `GtKhlTtVl` | sta_delay | fall | bus_load_1/A | delay | 480.33 | 486.58 | +1.30 | 0.26 |
| `bus` | `GtKhlTtVl` | prima_delay | rise | bus_load_2/A | delay | 1036.43 | 1068.74 | +3.12 | 0.31 |
| `bus` | `GtKhlTtVl` | prima_delay | rise | bus_load_1/A | delay | 1036.32 | 1068.63 | +3.12 | 0.31 |
| `bus` | `GtKhlTtVl` | prima_delay | fall | bus_load_2/A | delay | 480.44 | 486.98 | +1.36 | 0.14 |
| `bus` | `GtKhlTtVl` | prima_delay | fall | bus_load_1/A | delay | 480.33 | 486.88 | +1.36 | 0.14 |
| `bus` | `GtKhlTtVl` | receiver_delay | rise | bus_load_2/A | delay | 1036.43 | 1036.51 | +0.01 | 0.00 |
| `bus` | `GtKhlTtVl` | receiver_delay | rise | bus_load_1/A | delay | 1036.32 | 1036.39 | +0.01 | 0.00 |
| `bus` | `GtKhlTtVl` | receiver_delay | fall | bus_load_2/A | delay | 480.44 | 480.34 | -0.02 | 0.00 |
| `bus` | `GtKhlTtVl` | receiver_delay | fall | bus_load_1/A | delay | 480.33 | 480.23 | -0.02 | 0.00 |
| `bus` | `GtKhlTtVl` | receiver_slew | rise | bus_load_2/A | transition | 1273.87 | 1263.98 | -0.78 | 0.16 |
| `bus` | `GtKhlTtVl` | receiver_slew | rise | bus_load_1/A | transition | 1273.83 | 1263.99 | -0.77 | 0.15 |
| `bus` | `GtKhlTtVl` | receiver_slew | fall | bus_load_2/A | transition | 406.05 | 405.76 | -0.07 | 0.01 |
| `bus` | `GtKhlTtVl` | receiver_slew | fall | bus_load_1/A | transition | 406.05 | 405.76 | -0.07 | 0.01 |
| `bus` | `GtKhlTtVl` | pi_delay | rise | driver | delay | 1027.39 | 1027.62 | +0.02 | 0.00 |
| `bus` | `GtKhlTtVl` | pi_delay | rise | driver | transition | 1272.74 | 1263.89 | -0.70 | 0.14 |
| `bus` | `GtKhlTtVl` | pi_delay | fall | driver | delay | 471.60 | 471.63 | +0.01 | 0.00 |
| `bus` | `GtKhlTtVl` | pi_delay | fall | driver | transition | 405.74 | 405.55 | -0.05 | 0.01 |
| `bus` | `GtKhlTtVl` | stage_delay | rise | bus_load_2/Y | delay | 1533.11 | 1556.37 | +1.52 | 0.15 |
| `bus` | `GtKhlTtVl` | stage_delay | rise | bus_load_1/Y | delay | 1524.03 | 1546.41 | +1.47 | 0.15 |
| `bus` | `GtKhlTtVl` | stage_delay | fall | bus_load_2/Y | delay | 1027.12 | 985.14 | -4.09 | 0.41 |
| `bus` | `GtKhlTtVl` | stage_delay | fall | bus_load_1/Y | delay | 1017.23 | 975.77 | -4.08 | 0.41 |
| `bus` | `GtKhlTtVl` | reduced_delay | rise | bus_load_2/A | delay | 1036.43 | 1053.85 | +1.68 | 0.34 |
| `bus` | `GtKhlTtVl` | reduced_delay | rise | bus_load_1/A | delay | 1036.32 | 1053.74 | +1.68 | 0.34 |
| `bus` | `GtKhlTtVl` | reduced_delay | fall | bus_load_2/A | delay | 480.44 | 486.70 | +1.30 | 0.26 |
| `bus` | `GtKhlTtVl` | reduced_delay | fall | bus_load_1/A | delay | 480.33 | 486.59 | +1.30 | 0.26 |
| `bus` | `GtKlhTtVl` | sta_delay | rise | bus_load_2/A | delay | 1173.56 | 1194.15 | +1.75 | 0.35 |
| `bus` | `GtKlhTtVl` | sta_delay | rise | bus_load_1/A | delay | 1173.49 | 1194.08 | +1.76 | 0.35 |
| `bus` | `GtKlhTtVl` | sta_delay | fall | bus_load_2/A | delay | 524.33 | 531.74 | +1.41 | 0.28 |
| `bus` | `GtKlhTtVl` | sta_delay | fall | bus_load_1/A | delay | 524.27 | 531.67 | +1.41 | 0.28 |
| `bus` | `GtKlhTtVl` | prima_delay | rise | bus_load_2/A | delay | 1173.56 | 1214.48 | +3.49 | 0.35 |
| `bus` | `GtKlhTtVl` | prima_delay | rise | bus_load_1/A | delay | 1173.49 | 1214.41 | +3.49 | 0.35 |
| `bus` | `GtKlhTtVl` | prima_delay | fall | bus_load_2/A | delay | 524.33 | 533.91 | +1.83 | 0.18 |
| `bus` | `GtKlhTtVl` | prima_delay | fall | bus_load_1/A | delay | 524.27 | 533.85 | +1.83 | 0.18 |
| `bus` | `GtKlhTtVl` | receiver_delay | rise | bus_load_2/A | delay | 1173.56 | 1173.76 | +0.02 | 0.00 |
| `bus` | `GtKlhTtVl` | receiver_delay | rise | bus_load_1/A | delay | 1173.49 | 1173.69 | +0.02 | 0.00 |
| `bus` | `GtKlhTtVl` | receiver_delay | fall | bus_load_2/A | delay | 524.33 | 524.23 | -0.02 | 0.00 |
| `bus` | `GtKlhTtVl` | receiver_delay | fall | bus_load_1/A | delay | 524.27 | 524.17 | -0.02 | 0.00 |
| `bus` | `GtKlhTtVl` | receiver_slew | rise | bus_load_2/A | transition | 1461.13 | 1453.11 | -0.55 | 0.11 |
| `bus` | `GtKlhTtVl` | receiver_slew | rise | bus_load_1/A | transition | 1461.12 | 1453.12 | -0.55 | 0.11 |
| `bus` | `GtKlhTtVl` | receiver_slew | fall | bus_load_2/A | transition | 464.86 | 464.65 | -0.04 | 0.01 |
| `bus` | `GtKlhTtVl` | receiver_slew | fall | bus_load_1/A | transition | 464.85 | 464.65 | -0.04 | 0.01 |
| `bus` | `GtKlhTtVl` | pi_delay | rise | driver | delay | 1167.91 | 1168.19 | +0.02 | 0.00 |
| `bus` | `GtKlhTtVl` | pi_delay | rise | driver | transition | 1460.50 | 1453.04 | -0.51 | 0.10 |
| `bus` | `GtKlhTtVl` | pi_delay | fall | driver | delay | 518.80 | 518.77 | -0.00 | 0.00 |
| `bus` | `GtKlhTtVl` | pi_delay | fall | driver | transition | 464.70 | 464.54 | -0.03 | 0.01 |
| `bus` | `GtKlhTtVl` | stage_delay | rise | bus_load_2/Y | delay | 1745.87 | 1772.82 | +1.54 | 0.15 |
| `bus` | `GtKlhTtVl` | stage_delay | rise | bus_load_1/Y | delay | 1732.02 | 1760.03 | +1.62 | 0.16 |
| `bus` | `GtKlhTtVl` | stage_delay | fall | bus_load_2/Y | delay | 1152.14 | 1105.15 | -4.08 | 0.41 |
| `bus` | `GtKlhTtVl` | stage_delay | fall | bus_load_1/Y | delay | 1137.01 | 1091.09 | -4.04 | 0.40 |
| `bus` | `GtKlhTtVl` | reduced_delay | rise | bus_load_2/A | delay | 1173.56 | 1194.15 | +1.75 | 0.35 |
| `bus` | `GtKlhTtVl` | reduced_delay | rise | bus_load_1/A | delay | 1173.49 | 1194.08 | +1.76 | 0.35 |
| `bus` | `GtKlhTtVl` | reduced_delay | fall | bus_load_2/A | delay | 524.33 | 531.74 | +1.41 | 0.28 |
| `bus` | `GtKlhTtVl` | reduced_delay | fall | bus_load_1/A | delay | 524.27 | 531.68 | +1.41 | 0.28 |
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
| `logic_short` | `GtKttTtVt` | pi_delay | fall | driver | transition | 66.04 | 65.74 | -0.45 | 0.09 |
| `logic_short` | `GtKttTtVt` | stage_delay | rise | logic_nor/Y | delay | 614.50 | 621.15 | +1.08 | 0.11 |
| `logic_short` | `GtKttTtVt` | stage_delay | fall | logic_nor/Y | delay | 285.88 | 284.47 | -0.49 | 0.05 |
| `logic_short` | `GtKssThVl` | sta_delay | rise | logic_nor/A | delay | 83.02 | 83.03 | +0.02 | 0.00 |
| `logic_short` | `GtKssThVl` | sta_delay | fall | logic_nor/A | delay | 116.98 | 118.47 | +1.27 | 0.25 |
| `logic_short` | `GtKssThVl` | prima_delay | rise | logic_nor/A | delay | 83.02 | 82.78 | -0.29 | 0.03 |
| `logic_short` | `GtKssThVl` | prima_delay | fall | logic_nor/A | delay | 116.98 | 123.06 | +5.20 | 0.52 |
| `logic_short` | `GtKssThVl` | receiver_delay | rise | logic_nor/A | delay | 83.02 | 83.02 | +0.00 | 0.00 |
| `logic_short` | `GtKssThVl` | receiver_delay | fall | logic_nor/A | delay | 116.98 | 116.89 | -0.08 | 0.02 |
| `logic_short` | `GtKssThVl` | receiver_slew | rise | logic_nor/A | transition | 54.96 | 54.08 | -1.60 | 0.32 |
| `logic_short` | `GtKssThVl` | receiver_slew | fall | logic_nor/A | transition | 80.26 | 79.94 | -0.40 | 0.08 |
| `logic_short` | `GtKssThVl` | pi_delay | rise | driver | delay | 82.91 | 82.91 | +0.01 | 0.00 |
| `logic_short` | `GtKssThVl` | pi_delay | rise | driver | transition | 54.94 | 54.07 | -1.58 | 0.32 |
| `logic_short` | `GtKssThVl` | pi_delay | fall | driver | delay | 116.87 | 116.78 | -0.08 | 0.02 |
| `logic_short` | `GtKssThVl` | pi_delay | fall | driver | transition | 80.27 | 79.95 | -0.40 | 0.08 |
| `logic_short` | `GtKssThVl` | stage_delay | rise | logic_nor/Y | delay | 835.15 | 842.68 | +0.90 | 0.09 |
| `logic_short` | `GtKssThVl` | stage_delay | fall | logic_nor/Y | delay | 397.55 | 394.02 | -0.89 | 0.09 |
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
| `logic_short` | `GtKhlTtVl` | pi_delay | fall | driver | transition | 69.35 | 69.08 | -0.39 | 0.08 |
| `logic_short` | `GtKhlTtVl` | stage_delay | rise | logic_nor/Y | delay | 671.50 | 677.97 | +0.96 | 0.10 |
| `logic_short` | `GtKhlTtVl` | stage_delay | fall | logic_nor/Y | delay | 301.49 | 299.35 | -0.71 | 0.07 |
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
| `logic_short` | `GtKlhTtVl` | pi_delay | fall | driver | transition | 71.48 | 71.27 | -0.29 | 0.06 |
| `logic_short` | `GtKlhTtVl` | stage_delay | rise | logic_nor/Y | delay | 766.91 | 775.48 | +1.12 | 0.11 |
| `logic_short` | `GtKlhTtVl` | stage_delay | fall | logic_nor/Y | delay | 329.51 | 327.69 | -0.55 | 0.06 |
