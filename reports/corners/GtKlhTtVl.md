# GtKlhTtVl

Written by `bin/weft report`. Run: typ, min, max and the corner pages come from the release run of doc/release.md (make -k -j8 release in a clean clone of commit 8bf3904, whose two signoff runs were repeated on the same build with the pending list of commit bbab68c), and the mismatch samples from make -j4 mc at commit 644b9ff. The Liberty header names commit `8bf3904f5018` and the measurement cache `tt_Tt_Vl`. The sign-off items come from `weft_models_all` (verdict OPEN), the models configuration.

Left out of the Liberty: none.

## Grid centres

Each centre of a refined table is simulated and compared with bilinear interpolation of its four corners. The share is the centre's error over the refinement's target of 2.5 % or 1 ps, the larger, for the worse of delay and transition. 3234 centres of 20 arc edges.

Worst centre: 0.97 of the target, -0.97 ps (-3.46 %) in the delay of weft_ebufn_1 TE_B→Z three_state_disable fall at 0.475 ns, 0.01325 pF.

| Share of the target | Centres |
|---|---|
| 0.0 to 0.1 | 1304 |
| 0.1 to 0.2 | 242 |
| 0.2 to 0.3 | 466 |
| 0.3 to 0.4 | 323 |
| 0.4 to 0.5 | 365 |
| 0.5 to 0.6 | 233 |
| 0.6 to 0.7 | 195 |
| 0.7 to 0.8 | 67 |
| 0.8 to 0.9 | 33 |
| 0.9 to 1.0 | 6 |
| 1.0 to 1.5 | 0 |
| 1.5 to 2.0 | 0 |
| past 2.0 | 0 |

## Sign-off arcs items

Each delay and slew item of the models configuration at this corner, the table against ngspice as a share of the allowance of 5 % of ngspice or 2 ps, the larger. Items under a `tool:` row of `signoff/pending` are counted apart.

- Worst on the grid: 0.15: -28.77 ps (-0.77 %), weft_nand2_1 B-Y@A rise at 60 ps, 250 fF
- Worst between grid points: 0.30: -3.38 ps (-1.48 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 0.65 fF
- Under tool: rows: 16 items, worst 2.75

| Share | On the grid | Between | Under tool: rows |
|---|---|---|---|
| 0.0 to 0.1 | 25 | 13 | 2 |
| 0.1 to 0.2 | 3 | 9 | 4 |
| 0.2 to 0.3 | 0 | 6 | 0 |
| 0.3 to 0.4 | 0 | 0 | 1 |
| 0.4 to 0.5 | 0 | 0 | 1 |
| 0.5 to 0.6 | 0 | 0 | 0 |
| 0.6 to 0.7 | 0 | 0 | 1 |
| 0.7 to 0.8 | 0 | 0 | 2 |
| 0.8 to 0.9 | 0 | 0 | 0 |
| 0.9 to 1.0 | 0 | 0 | 0 |
| past 1.0 | 0 | 0 | 5 |

## Net proof

The nets bench is not built yet (pending row plan:bench:nets), so this page holds no histogram of the net proof.
