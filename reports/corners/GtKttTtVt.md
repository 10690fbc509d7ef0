# GtKttTtVt

Written by `bin/weft report`. Run: typ, min, max and the corner pages come from the release run of doc/release.md (make -k -j8 release in a clean clone of commit 8bf3904, whose two signoff runs were repeated on the same build with the pending list of commit bbab68c), and the mismatch samples from make -j4 mc at commit 644b9ff. The Liberty header names commit `8bf3904f5018` and the measurement cache `tt_Tt_Vt`. The sign-off items come from `weft_models_all` (verdict OPEN), the models configuration.

Left out of the Liberty: none.

## Grid centres

Each centre of a refined table is simulated and compared with bilinear interpolation of its four corners. The share is the centre's error over the refinement's target of 2.5 % or 1 ps, the larger, for the worse of delay and transition. 3403 centres of 20 arc edges.

Worst centre: 0.99 of the target, +41.08 ps (+2.47 %) in the transition of weft_nor2_1 B→Y when !A rise at 2.375 ns, 0.07 pF.

| Share of the target | Centres |
|---|---|
| 0.0 to 0.1 | 1274 |
| 0.1 to 0.2 | 266 |
| 0.2 to 0.3 | 505 |
| 0.3 to 0.4 | 399 |
| 0.4 to 0.5 | 395 |
| 0.5 to 0.6 | 228 |
| 0.6 to 0.7 | 208 |
| 0.7 to 0.8 | 95 |
| 0.8 to 0.9 | 20 |
| 0.9 to 1.0 | 13 |
| 1.0 to 1.5 | 0 |
| 1.5 to 2.0 | 0 |
| past 2.0 | 0 |

## Sign-off arcs items

Each delay and slew item of the models configuration at this corner, the table against ngspice as a share of the allowance of 5 % of ngspice or 2 ps, the larger. Items under a `tool:` row of `signoff/pending` are counted apart.

- Worst on the grid: 0.12: -76.63 ps (-0.59 %), weft_nor2_1 A-Y@!B rise at 5 ps, 600 fF
- Worst between grid points: 0.32: -0.91 ps (-1.62 %), weft_inv_4 A-Y rise at 212.5 ps, 3.5 fF
- Under tool: rows: 16 items, worst 2.91

| Share | On the grid | Between | Under tool: rows |
|---|---|---|---|
| 0.0 to 0.1 | 27 | 16 | 0 |
| 0.1 to 0.2 | 1 | 5 | 4 |
| 0.2 to 0.3 | 0 | 3 | 2 |
| 0.3 to 0.4 | 0 | 4 | 2 |
| 0.4 to 0.5 | 0 | 0 | 0 |
| 0.5 to 0.6 | 0 | 0 | 0 |
| 0.6 to 0.7 | 0 | 0 | 0 |
| 0.7 to 0.8 | 0 | 0 | 0 |
| 0.8 to 0.9 | 0 | 0 | 0 |
| 0.9 to 1.0 | 0 | 0 | 1 |
| past 1.0 | 0 | 0 | 7 |

## Net proof

The nets bench is not built yet (pending row plan:bench:nets), so this page holds no histogram of the net proof.
