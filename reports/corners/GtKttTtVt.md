# GtKttTtVt

Written by `bin/weft report`. The Liberty header names commit `43f11fd9cddf` and the measurement cache `tt_Tt_Vt`. The sign-off items come from `weft_models` (verdict OPEN), the models configuration.

Left out of the Liberty: none.

## Grid centres

Each centre of a refined table is simulated and compared with bilinear interpolation of its four corners. The share is the centre's error over the refinement's target of 2.5 % or 1 ps, the larger, for the worse of delay and transition. 3557 centres of 20 arc edges.

Worst centre: 1.03 of the target, +1.99 ps (+2.57 %) in the delay of weft_ebufn_1 TE_B→Z three_state_disable fall at 0.18125 ns, 0.010625 pF.

| Share of the target | Centres |
|---|---|
| 0.0 to 0.1 | 1326 |
| 0.1 to 0.2 | 276 |
| 0.2 to 0.3 | 530 |
| 0.3 to 0.4 | 428 |
| 0.4 to 0.5 | 402 |
| 0.5 to 0.6 | 247 |
| 0.6 to 0.7 | 208 |
| 0.7 to 0.8 | 98 |
| 0.8 to 0.9 | 27 |
| 0.9 to 1.0 | 14 |
| 1.0 to 1.5 | 1 |
| 1.5 to 2.0 | 0 |
| past 2.0 | 0 |

## Sign-off arcs items

Each delay and slew item of the models configuration at this corner, the table against ngspice as a share of the allowance of 5 % of ngspice or 2 ps, the larger. Items under a `tool:` row of `signoff/pending` are counted apart.

- Worst on the grid: 0.12: -76.63 ps (-0.59 %), weft_nor2_1 A-Y@!B rise at 5 ps, 600 fF
- Worst between grid points: 0.32: -0.91 ps (-1.62 %), weft_inv_4 A-Y rise at 212.5 ps, 3.5 fF
- Under tool: rows: 16 items, worst 4.69

| Share | On the grid | Between | Under tool: rows |
|---|---|---|---|
| 0.0 to 0.1 | 27 | 16 | 0 |
| 0.1 to 0.2 | 1 | 5 | 3 |
| 0.2 to 0.3 | 0 | 3 | 0 |
| 0.3 to 0.4 | 0 | 4 | 1 |
| 0.4 to 0.5 | 0 | 0 | 0 |
| 0.5 to 0.6 | 0 | 0 | 2 |
| 0.6 to 0.7 | 0 | 0 | 1 |
| 0.7 to 0.8 | 0 | 0 | 0 |
| 0.8 to 0.9 | 0 | 0 | 0 |
| 0.9 to 1.0 | 0 | 0 | 0 |
| past 1.0 | 0 | 0 | 9 |

## Net proof

Each item of the nets bench compares a delay or transition of a proof net with the reference run, ngspice on the net's full extracted RC, as a share of the allowance of 5 % of the reference or 2 ps, the larger (10 % or 4 ps for prima_delay, 10 % or 2 ps for stage_delay). The stage_delay items run from the driver's input through each load cell to its output. Only `bus` is timed on its reduced model, so the reduced_delay column holds the items of `bus` alone. A figure passes at a share of 1.0 or less, and sign-off takes its worst item. The items come from the `nets.dict` files of `signoff run` on the configuration `weft`, at commit `43f11fd9cddf`. Note that `bus_enable` is taken on its enabling edge alone, because the disabling edge leaves every Z floating and is held by the disable replay (`tests/replay.tcl disable`).

- Worst sta_delay: 0.46, `sense_tree` rise input, sense_receiver/A delay
- Worst prima_delay: 0.57, `logic_short` fall input, logic_nor/A delay
- Worst receiver_delay: 0.03, `bus_enable` rise input, port_driver_7/TE_B delay
- Worst receiver_slew: 0.58, `bus_enable` rise input, port_driver_5/TE_B transition
- Worst pi_delay: 0.57, `bus_enable` rise input, driver transition
- Worst stage_delay: 0.47, `sense_long` rise input, sense_repeater/Y delay
- Worst reduced_delay: 0.33, `bus` rise input, bus_load_1/A delay
- Worst path_delay: 0.39, `path` rise input, bus_out (bus_data 0) delay

| Share | sta_delay | prima_delay | receiver_delay | receiver_slew | pi_delay | stage_delay | reduced_delay | path_delay |
|---|---|---|---|---|---|---|---|---|
| 0.0 to 0.1 | 1 | 6 | 20 | 7 | 14 | 8 | 0 | 0 |
| 0.1 to 0.2 | 0 | 2 | 0 | 4 | 1 | 7 | 0 | 0 |
| 0.2 to 0.3 | 5 | 1 | 0 | 0 | 1 | 1 | 2 | 1 |
| 0.3 to 0.4 | 4 | 2 | 0 | 1 | 1 | 3 | 2 | 1 |
| 0.4 to 0.5 | 10 | 8 | 0 | 0 | 0 | 1 | 0 | 0 |
| 0.5 to 0.6 | 0 | 1 | 0 | 8 | 1 | 0 | 0 | 0 |
| 0.6 to 0.7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.7 to 0.8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.8 to 0.9 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.9 to 1.0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| past 1.0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
