# Corners

Written by `bin/weft corners-report` from `weft_all_part` (verdict OPEN) and `weft_models_all_part` (verdict OPEN), the report.json files of `signoff run` on the release's cells configuration (arcs on the grid) and its models configuration (arcs on and between grid points). Run: the release run of doc/release.md, make -k -j8 release at commit 490e150 stopped after 32 of the 60 device corners, then signoff run on build/release/weft_all_part.toml and weft_models_all_part.toml over the 80 corners it finished. Each figure is a delay or slew table of the corner's Liberty against ngspice in the sign-off arcs check, as a share of the allowance of 5 % of ngspice or 2 ps, the larger, with the error in ps and percent and its cell, arc, edge, slew and load. A share past 1.0 is marked. Items under a `tool:` row of `signoff/pending` stand in a column of their own, and the commit is the one that the corner's Liberty header names.

80 corners, of which 68 hold every cell. 8328 delay and slew items.

- Worst on the grid, over every corner: `GtKssTlVl`, 0.22: -7.40 ps (-1.11 %), weft_inv_2 A-Y fall at 2375 ps, 80 fF
- Worst between grid points, over every corner: `GtKlhThVt`, 0.50: -1.00 ps (-2.79 %), weft_inv_4 A-Y rise at 82.5 ps, 3.5 fF

| Corner | Delay on the grid | Slew on the grid | Delay between | Slew between | Left out | Under tool: rows | Commit |
|---|---|---|---|---|---|---|---|
| `GtKttTlVl` | 0.07: -44.25 ps (-0.35 %), weft_nor2_1 B-Y@!A rise at 700 ps, 600 fF | 0.16: -34.00 ps (-0.80 %), weft_inv_4 A-Y rise at 5 ps, 1000 fF | 0.22: -9.67 ps (-1.11 %), weft_nand2_1 B-Y@A rise at 2375 ps, 3 fF | 0.25: -4.88 ps (-1.27 %), weft_nand2_1 B-Y@A rise at 2375 ps, 3 fF | none | 24, worst 4.11 | `490e150ab2fb` |
| `GtKttTlVt` | 0.06: -8.00 ps (-0.30 %), weft_inv_2 A-Y rise at 105 ps, 500 fF | 0.14: -100.00 ps (-0.70 %), weft_nor2_1 A-Y@!B rise at 1750 ps, 600 fF | 0.30: -11.11 ps (-1.51 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 1.1 fF | 0.37: -6.18 ps (-1.83 %), weft_inv_4 A-Y rise at 1375 ps, 33 fF | weft_nand2_1 | 24, worst 2.79 | `490e150ab2fb` |
| `GtKttTlVh` | 0.09: -24.00 ps (-0.43 %), weft_inv_2 A-Y rise at 20 ps, 1200 fF | 0.18: -71.00 ps (-0.89 %), weft_inv_1 A-Y rise at 275 ps, 600 fF | 0.27: -0.55 ps (-1.57 %), weft_nand2_1 A-Y@B fall at 40 ps, 1.325 fF | 0.31: +0.62 ps (+3.15 %), weft_nand2_1 A-Y@B fall at 40 ps, 1.325 fF | none | 24, worst 2.53 | `490e150ab2fb` |
| `GtKttTtVl` | 0.08: -11.00 ps (-0.42 %), weft_inv_1 A-Y rise at 40 ps, 250 fF | 0.11: -21.00 ps (-0.57 %), weft_inv_1 A-Y rise at 40 ps, 250 fF | 0.23: -0.46 ps (-1.14 %), weft_inv_4 A-Y fall at 82.5 ps, 4.25 fF | 0.15: -0.80 ps (-0.74 %), weft_nand2_1 B-Y@A fall at 475 ps, 2.5 fF | none | 24, worst 2.01 | `490e150ab2fb` |
| `GtKttTtVt` | 0.07: -5.12 ps (-0.34 %), weft_nand2_1 A-Y@B fall at 150 ps, 250 fF | 0.12: -80.00 ps (-0.61 %), weft_nor2_1 A-Y@!B rise at 5 ps, 600 fF | 0.31: -1.49 ps (-1.53 %), weft_inv_4 A-Y rise at 212.5 ps, 3.5 fF | 0.32: -0.91 ps (-1.62 %), weft_inv_4 A-Y rise at 212.5 ps, 3.5 fF | none | 24, worst 2.91 | `490e150ab2fb` |
| `GtKttTtVh` | 0.03: +0.11 ps (+0.14 %), weft_inv_2 A-Y fall at 212.5 ps, 10 fF | 0.04: -0.10 ps (-0.22 %), weft_nand2_1 B-Y@A rise at 105 ps, 1.1 fF | 0.39: -15.55 ps (-1.94 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 10.5 fF | 0.41: -10.05 ps (-2.03 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 10.5 fF | none | 24, worst 3.89 | `490e150ab2fb` |
| `GtKttTmVl` | 0.08: -25.96 ps (-0.41 %), weft_nand2_1 B-Y@A rise at 400 ps, 600 fF | 0.13: -6.65 ps (-0.65 %), weft_nor2_1 B-Y@!A fall at 2375 ps, 100 fF | 0.33: -19.77 ps (-1.67 %), weft_nand2_1 A-Y@B rise at 2375 ps, 21.25 fF | 0.41: -14.73 ps (-2.04 %), weft_nand2_1 A-Y@B rise at 2375 ps, 21.25 fF | none | 24, worst 4.11 | `490e150ab2fb` |
| `GtKttTmVt` | 0.07: -4.00 ps (-0.36 %), weft_nand2_1 B-Y@A rise at 400 ps, 100 fF | 0.09: -1.31 ps (-0.43 %), weft_nand2_1 B-Y@A fall at 1000 ps, 15 fF | 0.43: -13.64 ps (-2.13 %), weft_nor2_1 A-Y@!B rise at 1375 ps, 10.5 fF | 0.34: +0.96 ps (+1.71 %), weft_inv_4 A-Y rise at 82.5 ps, 12 fF | none | 24, worst 3.07 | `490e150ab2fb` |
| `GtKttTmVh` | 0.08: -9.00 ps (-0.42 %), weft_nand2_1 B-Y@A rise at 20 ps, 250 fF | 0.11: -5.60 ps (-0.57 %), weft_nor2_1 B-Y@!A fall at 2375 ps, 100 fF | 0.49: -28.03 ps (-2.45 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 27.5 fF | 0.34: -13.59 ps (-1.69 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 27.5 fF | none | 24, worst 2.85 | `490e150ab2fb` |
| `GtKttThVl` | 0.05: -0.14 ps (-0.24 %), weft_inv_1 A-Y rise at 5 ps, 4 fF | 0.07: -19.00 ps (-0.35 %), weft_nor2_1 B-Y@!A rise at 5 ps, 250 fF | 0.35: -35.31 ps (-1.77 %), weft_nor2_1 B-Y@!A rise at 2375 ps, 70 fF | 0.34: +28.85 ps (+1.69 %), weft_nor2_1 B-Y@!A rise at 2375 ps, 70 fF | none | 24, worst 5.55 | `490e150ab2fb` |
| `GtKttThVt` | 0.06: -26.00 ps (-0.31 %), weft_nor2_1 A-Y@!B rise at 20 ps, 600 fF | 0.13: -50.00 ps (-0.67 %), weft_nand2_1 B-Y@A rise at 5 ps, 600 fF | 0.37: -2.13 ps (-1.86 %), weft_inv_1 A-Y rise at 212.5 ps, 3 fF | 0.39: -16.07 ps (-1.96 %), weft_nor2_1 B-Y@!A rise at 2375 ps, 21.25 fF | none | 24, worst 3.00 | `490e150ab2fb` |
| `GtKttThVh` | 0.07: -10.46 ps (-0.35 %), weft_nor2_1 B-Y@!A fall at 550 ps, 600 fF | 0.07: -13.86 ps (-0.36 %), weft_nor2_1 B-Y@!A fall at 550 ps, 600 fF | 0.25: -12.18 ps (-1.24 %), weft_inv_4 A-Y rise at 2375 ps, 135 fF | 0.28: -11.58 ps (-1.42 %), weft_inv_4 A-Y rise at 2375 ps, 135 fF | none | 24, worst 4.04 | `490e150ab2fb` |
| `GtKssTlVl` | 0.08: +1.00 ps (+0.41 %), weft_nand2_1 B-Y@A fall at 2375 ps, 2 fF | 0.22: -7.40 ps (-1.11 %), weft_inv_2 A-Y fall at 2375 ps, 80 fF | 0.35: -6.24 ps (-1.75 %), weft_nor2_1 A-Y@!B fall at 550 ps, 21.25 fF | 0.34: -3.13 ps (-1.68 %), weft_nor2_1 B-Y@!A rise at 850 ps, 1.1 fF | weft_ebufn_1 | none | `490e150ab2fb` |
| `GtKssTlVt` | 0.05: +3.00 ps (+0.26 %), weft_inv_1 A-Y fall at 2375 ps, 70 fF | 0.18: -7.33 ps (-0.89 %), weft_inv_1 A-Y fall at 2375 ps, 70 fF | 0.25: -2.46 ps (-1.23 %), weft_nand2_1 A-Y@B fall at 1188 ps, 3 fF | 0.26: +35.07 ps (+1.30 %), weft_inv_2 A-Y fall at 2844 ps, 850 fF | weft_inv_4, weft_nor2_1, weft_ebufn_1 | none | `490e150ab2fb` |
| `GtKssTlVh` | 0.05: -6.00 ps (-0.23 %), weft_nor2_1 B-Y@!A fall at 20 ps, 600 fF | 0.14: -27.37 ps (-0.70 %), weft_inv_1 A-Y rise at 700 ps, 250 fF | 0.33: -15.51 ps (-1.64 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 4 fF | 0.33: -5.75 ps (-1.64 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 4 fF | weft_nand2_1 | 24, worst 3.19 | `490e150ab2fb` |
| `GtKssTtVl` | 0.05: -14.00 ps (-0.25 %), weft_nor2_1 A-Y@!B rise at 5 ps, 250 fF | 0.09: -33.17 ps (-0.44 %), weft_nor2_1 A-Y@!B rise at 5 ps, 250 fF | 0.26: -2.98 ps (-1.30 %), weft_nand2_1 B-Y@A fall at 2531 ps, 3 fF | 0.35: +0.70 ps (+1.97 %), weft_inv_4 A-Y rise at 82.5 ps, 3.5 fF | weft_ebufn_1 | none | `490e150ab2fb` |
| `GtKssTtVt` | 0.11: -39.00 ps (-0.55 %), weft_inv_4 A-Y rise at 60 ps, 2400 fF | 0.15: -76.46 ps (-0.76 %), weft_inv_4 A-Y rise at 60 ps, 2400 fF | 0.28: -6.57 ps (-1.39 %), weft_nor2_1 A-Y@!B fall at 1188 ps, 21.25 fF | 0.23: -4.13 ps (-1.14 %), weft_nor2_1 A-Y@!B fall at 1188 ps, 21.25 fF | none | 24, worst 2.34 | `490e150ab2fb` |
| `GtKssTtVh` | 0.12: -0.26 ps (-0.62 %), weft_inv_2 A-Y fall at 2688 ps, 3.25 fF | 0.13: -58.48 ps (-0.64 %), weft_inv_4 A-Y rise at 60 ps, 2400 fF | 0.29: -5.90 ps (-1.45 %), weft_inv_1 A-Y fall at 1281 ps, 21.25 fF | 0.27: +1.24 ps (+1.34 %), weft_nand2_1 A-Y@B rise at 212.5 ps, 3 fF | none | 24, worst 5.52 | `490e150ab2fb` |
| `GtKssTmVl` | 0.04: +0.31 ps (+0.20 %), weft_nand2_1 B-Y@A fall at 700 ps, 2 fF | 0.10: -4.66 ps (-0.49 %), weft_nor2_1 B-Y@!A rise at 1750 ps, 27.5 fF | 0.26: -1.48 ps (-1.29 %), weft_inv_4 A-Y fall at 2531 ps, 6.5 fF | 0.28: -1.91 ps (-1.42 %), weft_nand2_1 B-Y@A rise at 550 ps, 1.55 fF | none | 24, worst 1.82 | `490e150ab2fb` |
| `GtKssTmVt` | 0.08: -28.00 ps (-0.41 %), weft_inv_2 A-Y rise at 150 ps, 1200 fF | 0.12: -59.00 ps (-0.61 %), weft_inv_2 A-Y rise at 150 ps, 1200 fF | 0.29: -5.91 ps (-1.44 %), weft_nor2_1 A-Y@!B fall at 850 ps, 21.25 fF | 0.34: -12.20 ps (-1.70 %), weft_nor2_1 B-Y@!A rise at 2375 ps, 12.75 fF | none | 24, worst 3.94 | `490e150ab2fb` |
| `GtKssTmVh` | 0.05: -15.00 ps (-0.24 %), weft_nand2_1 A-Y@B rise at 400 ps, 600 fF | 0.15: -66.31 ps (-0.73 %), weft_inv_4 A-Y rise at 700 ps, 2400 fF | 0.34: -1.71 ps (-1.72 %), weft_nor2_1 A-Y@!B fall at 550 ps, 0.875 fF | 0.35: -9.80 ps (-1.74 %), weft_inv_4 A-Y rise at 2375 ps, 51 fF | none | 24, worst 4.03 | `490e150ab2fb` |
| `GtKssThVl` | 0.08: -12.00 ps (-0.39 %), weft_inv_1 A-Y rise at 700 ps, 250 fF | 0.09: -22.23 ps (-0.44 %), weft_nor2_1 B-Y@!A fall at 150 ps, 600 fF | 0.39: -16.45 ps (-1.95 %), weft_nand2_1 B-Y@A rise at 1375 ps, 21.25 fF | 0.28: +2.82 ps (+1.38 %), weft_nor2_1 A-Y@!B fall at 212.5 ps, 21.25 fF | none | 24, worst 4.27 | `490e150ab2fb` |
| `GtKssThVt` | 0.05: -11.00 ps (-0.25 %), weft_nor2_1 A-Y@!B rise at 275 ps, 250 fF | 0.13: -4.40 ps (-0.63 %), weft_inv_4 A-Y rise at 1750 ps, 110 fF | 0.39: -18.77 ps (-1.93 %), weft_nor2_1 A-Y@!B rise at 1375 ps, 27.5 fF | 0.29: -4.91 ps (-1.47 %), weft_inv_1 A-Y rise at 2375 ps, 3 fF | none | 24, worst 5.56 | `490e150ab2fb` |
| `GtKssThVh` | 0.14: +0.27 ps (+2.86 %), weft_nand2_1 B-Y@A fall at 2375 ps, 0.65 fF | 0.11: -46.00 ps (-0.55 %), weft_inv_2 A-Y rise at 275 ps, 1200 fF | 0.27: -15.57 ps (-1.35 %), weft_inv_2 A-Y rise at 2375 ps, 67.5 fF | 0.30: -12.72 ps (-1.49 %), weft_inv_2 A-Y rise at 2375 ps, 67.5 fF | none | 24, worst 2.64 | `490e150ab2fb` |
| `GtKffTlVl` | 0.04: -20.00 ps (-0.20 %), weft_nor2_1 B-Y@!A rise at 150 ps, 600 fF | 0.13: -91.67 ps (-0.65 %), weft_nor2_1 B-Y@!A rise at 150 ps, 600 fF | 0.28: -0.87 ps (-1.40 %), weft_inv_4 A-Y rise at 82.5 ps, 3.5 fF | 0.36: -12.86 ps (-1.82 %), weft_nor2_1 B-Y@!A rise at 2375 ps, 12.75 fF | weft_nand2_1 | 24, worst 1.85 | `490e150ab2fb` |
| `GtKffTlVt` | 0.05: -2.60 ps (-0.27 %), weft_nand2_1 B-Y@A rise at 105 ps, 100 fF | 0.06: -4.00 ps (-0.31 %), weft_nand2_1 B-Y@A rise at 105 ps, 100 fF | 0.27: -4.54 ps (-1.35 %), weft_nand2_1 A-Y@B rise at 550 ps, 8.25 fF | 0.31: +0.61 ps (+1.74 %), weft_nand2_1 A-Y@B fall at 40 ps, 4.5 fF | weft_ebufn_1 | none | `490e150ab2fb` |
| `GtKffTlVh` | 0.08: -9.33 ps (-0.39 %), weft_inv_1 A-Y rise at 700 ps, 250 fF | 0.12: -67.67 ps (-0.60 %), weft_nor2_1 A-Y@!B rise at 275 ps, 600 fF | 0.35: -12.27 ps (-1.76 %), weft_nand2_1 B-Y@A rise at 1375 ps, 21.25 fF | 0.40: -9.63 ps (-1.99 %), weft_nand2_1 B-Y@A rise at 1375 ps, 21.25 fF | weft_inv_2 | 24, worst 3.65 | `490e150ab2fb` |
| `GtKffTtVl` | 0.07: -5.57 ps (-0.34 %), weft_nor2_1 B-Y@!A rise at 275 ps, 100 fF | 0.10: -17.00 ps (-0.51 %), weft_nand2_1 B-Y@A rise at 1000 ps, 250 fF | 0.35: -5.17 ps (-1.74 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | 0.36: -3.86 ps (-1.81 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | none | 24, worst 3.80 | `490e150ab2fb` |
| `GtKffTtVt` | 0.04: -1.37 ps (-0.19 %), weft_nand2_1 B-Y@A rise at 275 ps, 70 fF | 0.07: -0.70 ps (-0.34 %), weft_nor2_1 B-Y@!A fall at 400 ps, 27.5 fF | 0.34: -14.59 ps (-1.70 %), weft_inv_1 A-Y rise at 2375 ps, 21.25 fF | 0.41: -13.79 ps (-2.06 %), weft_inv_1 A-Y rise at 2375 ps, 21.25 fF | none | 24, worst 2.25 | `490e150ab2fb` |
| `GtKffTtVh` | 0.02: +0.08 ps (+0.10 %), weft_inv_2 A-Y fall at 550 ps, 12 fF | 0.06: -0.16 ps (-0.28 %), weft_inv_4 A-Y rise at 150 ps, 8 fF | 0.35: -22.17 ps (-1.76 %), weft_inv_2 A-Y rise at 2375 ps, 110 fF | 0.33: -16.55 ps (-1.64 %), weft_inv_2 A-Y rise at 2375 ps, 110 fF | none | 24, worst 2.70 | `490e150ab2fb` |
| `GtKffTmVl` | 0.06: +0.12 ps (+18.27 %), weft_nand2_1 B-Y@A fall at 2063 ps, 1.1 fF | 0.08: -13.00 ps (-0.38 %), weft_inv_4 A-Y rise at 20 ps, 1000 fF | 0.33: -3.48 ps (-1.65 %), weft_inv_4 A-Y fall at 337.5 ps, 85 fF | 0.25: -1.25 ps (-1.27 %), weft_inv_2 A-Y rise at 550 ps, 1.75 fF | none | 24, worst 2.93 | `490e150ab2fb` |
| `GtKffTmVt` | 0.08: -20.31 ps (-0.40 %), weft_inv_2 A-Y rise at 5 ps, 1200 fF | 0.11: -41.89 ps (-0.57 %), weft_inv_2 A-Y rise at 5 ps, 1200 fF | 0.25: -8.21 ps (-1.27 %), weft_inv_2 A-Y fall at 2219 ps, 110 fF | 0.24: -6.39 ps (-1.19 %), weft_nand2_1 A-Y@B rise at 2375 ps, 12.75 fF | none | 24, worst 2.99 | `490e150ab2fb` |
| `GtKhhTlVl` | 0.06: -6.91 ps (-0.32 %), weft_nor2_1 A-Y@!B rise at 150 ps, 100 fF | 0.11: -9.00 ps (-0.54 %), weft_nand2_1 B-Y@A rise at 400 ps, 100 fF | 0.17: -11.07 ps (-0.87 %), weft_nand2_1 A-Y@B rise at 2375 ps, 12.75 fF | 0.23: -6.71 ps (-1.17 %), weft_nand2_1 A-Y@B rise at 2375 ps, 12.75 fF | none | 24, worst 3.13 | `490e150ab2fb` |
| `GtKhhTlVt` | 0.03: -3.00 ps (-0.16 %), weft_nor2_1 B-Y@!A rise at 60 ps, 100 fF | 0.10: -0.70 ps (-0.48 %), weft_inv_4 A-Y rise at 400 ps, 24 fF | 0.26: -0.51 ps (-4.19 %), weft_inv_1 A-Y fall at 2219 ps, 1.325 fF | 0.28: +24.10 ps (+1.39 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 70 fF | weft_nand2_1 | 24, worst 3.55 | `490e150ab2fb` |
| `GtKhhTlVh` | 0.21: +0.41 ps (+1.97 %), weft_nand2_1 B-Y@A fall at 2688 ps, 4 fF | 0.09: -0.44 ps (-0.44 %), weft_inv_1 A-Y rise at 275 ps, 4 fF | 0.26: -8.05 ps (-1.31 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 1.1 fF | 0.35: -5.66 ps (-1.73 %), weft_inv_1 A-Y rise at 2375 ps, 3 fF | none | 24, worst 1.70 | `490e150ab2fb` |
| `GtKhhTtVl` | 0.04: -14.02 ps (-0.22 %), weft_inv_2 A-Y rise at 150 ps, 1200 fF | 0.19: -86.00 ps (-0.95 %), weft_inv_2 A-Y rise at 150 ps, 1200 fF | 0.34: -1.20 ps (-1.72 %), weft_inv_2 A-Y fall at 2844 ps, 5 fF | 0.24: +0.81 ps (+1.22 %), weft_inv_4 A-Y rise at 127.5 ps, 12 fF | none | 24, worst 2.90 | `490e150ab2fb` |
| `GtKhhTtVt` | 0.08: -11.00 ps (-0.38 %), weft_inv_4 A-Y rise at 1000 ps, 1000 fF | 0.10: -18.09 ps (-0.51 %), weft_inv_4 A-Y rise at 1000 ps, 1000 fF | 0.24: -11.71 ps (-1.20 %), weft_nand2_1 A-Y@B rise at 1375 ps, 33.75 fF | 0.15: -42.39 ps (-0.73 %), weft_nand2_1 B-Y@A rise at 2375 ps, 425 fF | none | 24, worst 1.64 | `490e150ab2fb` |
| `GtKhhTtVh` | 0.09: -9.42 ps (-0.43 %), weft_inv_2 A-Y rise at 20 ps, 500 fF | 0.09: -14.00 ps (-0.44 %), weft_inv_2 A-Y rise at 20 ps, 500 fF | 0.32: -4.75 ps (-1.60 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | 0.35: -3.47 ps (-1.75 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | none | 24, worst 1.75 | `490e150ab2fb` |
| `GtKhhTmVl` | 0.12: -37.00 ps (-0.59 %), weft_inv_4 A-Y rise at 20 ps, 2400 fF | 0.19: -87.27 ps (-0.96 %), weft_inv_4 A-Y rise at 20 ps, 2400 fF | 0.41: -14.79 ps (-2.04 %), weft_nor2_1 A-Y@!B rise at 1375 ps, 10.5 fF | 0.22: -4.72 ps (-1.11 %), weft_nor2_1 A-Y@!B rise at 1375 ps, 10.5 fF | none | 24, worst 3.12 | `490e150ab2fb` |
| `GtKhhTmVt` | 0.06: -19.00 ps (-0.32 %), weft_nand2_1 B-Y@A rise at 1000 ps, 600 fF | 0.16: -63.00 ps (-0.79 %), weft_nand2_1 B-Y@A rise at 1000 ps, 600 fF | 0.34: -3.68 ps (-1.70 %), weft_inv_4 A-Y rise at 550 ps, 12 fF | 0.40: -2.80 ps (-2.00 %), weft_inv_4 A-Y rise at 550 ps, 12 fF | none | 24, worst 2.08 | `490e150ab2fb` |
| `GtKhhTmVh` | 0.04: -18.58 ps (-0.22 %), weft_nor2_1 A-Y@!B rise at 400 ps, 600 fF | 0.14: -80.00 ps (-0.68 %), weft_nor2_1 A-Y@!B rise at 400 ps, 600 fF | 0.27: -11.51 ps (-1.33 %), weft_nand2_1 B-Y@A rise at 1375 ps, 33.75 fF | 0.15: -4.48 ps (-0.73 %), weft_nand2_1 B-Y@A rise at 1375 ps, 33.75 fF | none | 24, worst 3.75 | `490e150ab2fb` |
| `GtKhhThVl` | 0.11: -31.00 ps (-0.54 %), weft_inv_4 A-Y rise at 105 ps, 2400 fF | 0.16: -4.01 ps (-0.78 %), weft_nand2_1 B-Y@A rise at 1000 ps, 27.5 fF | 0.18: -2.61 ps (-0.88 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 1.55 fF | 0.20: +0.40 ps (+1.29 %), weft_inv_4 A-Y fall at 50 ps, 12 fF | none | 24, worst 3.51 | `490e150ab2fb` |
| `GtKhhThVt` | 0.11: +0.24 ps (+0.57 %), weft_nor2_1 B-Y@!A fall at 2063 ps, 1.55 fF | 0.16: -10.00 ps (-0.79 %), weft_nand2_1 B-Y@A fall at 2375 ps, 100 fF | 0.33: -1.23 ps (-1.63 %), weft_inv_1 A-Y rise at 212.5 ps, 0.65 fF | 0.38: -1.10 ps (-1.92 %), weft_inv_1 A-Y rise at 212.5 ps, 0.65 fF | none | 24, worst 4.49 | `490e150ab2fb` |
| `GtKhhThVh` | 0.05: +0.17 ps (+0.23 %), weft_nor2_1 B-Y@!A fall at 2063 ps, 4 fF | 0.07: -1.13 ps (-0.33 %), weft_nand2_1 B-Y@A rise at 150 ps, 27.5 fF | 0.32: -2.61 ps (-1.60 %), weft_inv_4 A-Y rise at 212.5 ps, 33 fF | 0.32: -2.14 ps (-1.62 %), weft_inv_1 A-Y rise at 550 ps, 3 fF | none | 24, worst 2.36 | `490e150ab2fb` |
| `GtKhlTlVl` | 0.09: -14.07 ps (-0.47 %), weft_inv_2 A-Y rise at 150 ps, 500 fF | 0.18: -8.25 ps (-0.88 %), weft_inv_2 A-Y fall at 2375 ps, 200 fF | 0.25: -3.05 ps (-1.25 %), weft_inv_1 A-Y rise at 550 ps, 0.65 fF | 0.33: -1.70 ps (-1.67 %), weft_inv_1 A-Y rise at 550 ps, 0.65 fF | none | 24, worst 4.09 | `490e150ab2fb` |
| `GtKhlTlVt` | 0.06: -8.00 ps (-0.30 %), weft_inv_2 A-Y rise at 105 ps, 500 fF | 0.11: -19.57 ps (-0.53 %), weft_inv_2 A-Y rise at 105 ps, 500 fF | 0.33: -14.62 ps (-1.63 %), weft_inv_2 A-Y rise at 1375 ps, 42.5 fF | 0.34: -4.63 ps (-1.70 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 1.1 fF | weft_nand2_1 | 24, worst 1.83 | `490e150ab2fb` |
| `GtKhlTlVh` | 0.06: -11.30 ps (-0.29 %), weft_nor2_1 A-Y@!B rise at 5 ps, 250 fF | 0.12: -32.13 ps (-0.60 %), weft_nor2_1 A-Y@!B rise at 5 ps, 250 fF | 0.43: -29.91 ps (-2.14 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 27.5 fF | 0.38: -1.79 ps (-1.88 %), weft_inv_1 A-Y rise at 550 ps, 0.65 fF | none | 24, worst 3.23 | `490e150ab2fb` |
| `GtKhlTtVl` | 0.11: -14.81 ps (-0.55 %), weft_inv_4 A-Y rise at 5 ps, 1000 fF | 0.22: -96.00 ps (-1.08 %), weft_inv_1 A-Y rise at 150 ps, 600 fF | 0.34: -1.02 ps (-1.72 %), weft_nand2_1 B-Y@A fall at 212.5 ps, 0.425 fF | 0.22: -5.59 ps (-1.09 %), weft_inv_1 A-Y fall at 2219 ps, 21.25 fF | none | 24, worst 3.52 | `490e150ab2fb` |
| `GtKhlTtVt` | 0.10: -27.00 ps (-0.48 %), weft_nand2_1 B-Y@A rise at 5 ps, 600 fF | 0.16: -66.00 ps (-0.81 %), weft_nand2_1 B-Y@A rise at 5 ps, 600 fF | 0.30: -5.32 ps (-1.52 %), weft_nor2_1 A-Y@!B fall at 850 ps, 21.25 fF | 0.34: -1.04 ps (-1.71 %), weft_nand2_1 B-Y@A rise at 212.5 ps, 0.65 fF | none | 24, worst 4.17 | `490e150ab2fb` |
| `GtKhlTtVh` | 0.07: -17.62 ps (-0.33 %), weft_inv_4 A-Y rise at 5 ps, 2400 fF | 0.11: -44.00 ps (-0.56 %), weft_inv_4 A-Y rise at 5 ps, 2400 fF | 0.33: -3.34 ps (-1.64 %), weft_nor2_1 A-Y@!B rise at 550 ps, 1.1 fF | 0.34: -2.37 ps (-1.70 %), weft_nand2_1 B-Y@A rise at 550 ps, 3 fF | none | 24, worst 3.69 | `490e150ab2fb` |
| `GtKhlTmVl` | 0.08: -5.00 ps (-0.40 %), weft_inv_4 A-Y rise at 400 ps, 400 fF | 0.10: -1.53 ps (-0.50 %), weft_inv_1 A-Y rise at 700 ps, 15 fF | 0.37: -21.04 ps (-1.84 %), weft_inv_4 A-Y rise at 2375 ps, 85 fF | 0.43: -15.52 ps (-2.15 %), weft_inv_4 A-Y rise at 2375 ps, 85 fF | none | 24, worst 3.54 | `490e150ab2fb` |
| `GtKhlTmVt` | 0.05: -0.12 ps (-0.27 %), weft_nand2_1 B-Y@A fall at 2063 ps, 2 fF | 0.14: -58.00 ps (-0.70 %), weft_inv_4 A-Y rise at 400 ps, 2400 fF | 0.40: -2.67 ps (-2.01 %), weft_nand2_1 B-Y@A fall at 212.5 ps, 8.25 fF | 0.31: -12.93 ps (-1.54 %), weft_nand2_1 B-Y@A rise at 2375 ps, 33.75 fF | none | 24, worst 3.65 | `490e150ab2fb` |
| `GtKhlTmVh` | 0.05: -23.00 ps (-0.27 %), weft_nor2_1 B-Y@!A rise at 60 ps, 600 fF | 0.11: -64.99 ps (-0.55 %), weft_nor2_1 B-Y@!A rise at 60 ps, 600 fF | 0.28: -2.80 ps (-1.40 %), weft_inv_1 A-Y rise at 550 ps, 3 fF | 0.38: -2.54 ps (-1.89 %), weft_inv_1 A-Y rise at 550 ps, 3 fF | none | 24, worst 2.40 | `490e150ab2fb` |
| `GtKhlThVl` | 0.05: -1.73 ps (-0.25 %), weft_inv_4 A-Y rise at 40 ps, 280 fF | 0.08: -1.70 ps (-0.38 %), weft_inv_1 A-Y fall at 1000 ps, 40 fF | 0.20: -0.68 ps (-1.01 %), weft_inv_4 A-Y rise at 127.5 ps, 3.5 fF | 0.30: +0.60 ps (+1.83 %), weft_nand2_1 A-Y@B fall at 40 ps, 1.55 fF | none | 24, worst 2.63 | `490e150ab2fb` |
| `GtKhlThVt` | 0.06: -1.90 ps (-0.29 %), weft_nand2_1 B-Y@A rise at 105 ps, 70 fF | 0.08: -7.00 ps (-0.39 %), weft_inv_4 A-Y fall at 400 ps, 1000 fF | 0.27: -0.53 ps (-1.49 %), weft_inv_1 A-Y fall at 2688 ps, 0.425 fF | 0.39: +0.77 ps (+3.30 %), weft_inv_4 A-Y rise at 30 ps, 3.5 fF | none | 24, worst 3.72 | `490e150ab2fb` |
| `GtKhlThVh` | 0.05: -2.10 ps (-0.25 %), weft_inv_2 A-Y rise at 60 ps, 200 fF | 0.06: -0.22 ps (-0.31 %), weft_nand2_1 B-Y@A rise at 105 ps, 4 fF | 0.27: -5.27 ps (-1.36 %), weft_nand2_1 B-Y@A fall at 1188 ps, 21.25 fF | 0.23: -4.70 ps (-1.17 %), weft_nand2_1 B-Y@A fall at 1188 ps, 21.25 fF | none | 24, worst 4.70 | `490e150ab2fb` |
| `GtKlhTlVl` | 0.04: -0.44 ps (-0.21 %), weft_inv_1 A-Y rise at 20 ps, 15 fF | 0.12: -6.35 ps (-0.58 %), weft_inv_1 A-Y fall at 1750 ps, 175 fF | 0.26: -5.31 ps (-1.31 %), weft_inv_4 A-Y rise at 550 ps, 33 fF | 0.29: -2.65 ps (-1.47 %), weft_inv_2 A-Y rise at 850 ps, 6 fF | none | 24, worst 4.61 | `490e150ab2fb` |
| `GtKlhTlVt` | 0.04: -6.21 ps (-0.22 %), weft_nor2_1 B-Y@!A fall at 1188 ps, 600 fF | 0.07: -10.82 ps (-0.34 %), weft_nor2_1 B-Y@!A fall at 1188 ps, 600 fF | 0.15: -2.07 ps (-0.75 %), weft_inv_2 A-Y rise at 850 ps, 1.75 fF | 0.24: -1.57 ps (-1.21 %), weft_inv_2 A-Y rise at 850 ps, 1.75 fF | weft_nand2_1 | 24, worst 4.02 | `490e150ab2fb` |
| `GtKlhTlVh` | 0.07: -10.00 ps (-0.34 %), weft_inv_4 A-Y rise at 1000 ps, 1000 fF | 0.11: -4.35 ps (-0.56 %), weft_nor2_1 B-Y@!A fall at 2375 ps, 70 fF | 0.23: -6.88 ps (-1.13 %), weft_inv_2 A-Y rise at 2375 ps, 6 fF | 0.38: -6.09 ps (-1.92 %), weft_inv_2 A-Y rise at 2375 ps, 6 fF | none | 24, worst 2.71 | `490e150ab2fb` |
| `GtKlhTtVl` | 0.10: -14.00 ps (-0.48 %), weft_inv_4 A-Y rise at 400 ps, 1000 fF | 0.15: -29.00 ps (-0.77 %), weft_nand2_1 B-Y@A rise at 60 ps, 250 fF | 0.23: -4.41 ps (-1.16 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 0.65 fF | 0.30: -3.38 ps (-1.48 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 0.65 fF | none | 24, worst 2.75 | `490e150ab2fb` |
| `GtKlhTtVt` | 0.09: -12.00 ps (-0.44 %), weft_inv_4 A-Y rise at 700 ps, 1000 fF | 0.10: -18.00 ps (-0.51 %), weft_inv_4 A-Y rise at 700 ps, 1000 fF | 0.28: -2.31 ps (-1.40 %), weft_inv_1 A-Y rise at 550 ps, 0.65 fF | 0.40: -1.98 ps (-2.00 %), weft_inv_1 A-Y rise at 550 ps, 0.65 fF | none | 24, worst 0.81 | `490e150ab2fb` |
| `GtKlhTtVh` | 0.07: -18.58 ps (-0.35 %), weft_inv_4 A-Y rise at 20 ps, 2400 fF | 0.12: -49.00 ps (-0.62 %), weft_inv_4 A-Y rise at 20 ps, 2400 fF | 0.39: -0.78 ps (-1.99 %), weft_nor2_1 B-Y@!A fall at 1563 ps, 2.5 fF | 0.24: -12.41 ps (-1.18 %), weft_nand2_1 B-Y@A fall at 2531 ps, 85 fF | none | 24, worst 2.72 | `490e150ab2fb` |
| `GtKlhTmVl` | 0.05: -1.90 ps (-0.23 %), weft_nand2_1 B-Y@A rise at 150 ps, 70 fF | 0.10: -5.06 ps (-0.49 %), weft_nand2_1 B-Y@A rise at 150 ps, 70 fF | 0.33: -4.26 ps (-1.67 %), weft_nor2_1 A-Y@!B rise at 550 ps, 1.1 fF | 0.41: -5.16 ps (-2.03 %), weft_inv_4 A-Y rise at 1375 ps, 12 fF | none | 24, worst 3.54 | `490e150ab2fb` |
| `GtKlhTmVt` | 0.05: -1.10 ps (-0.24 %), weft_nand2_1 B-Y@A rise at 150 ps, 40 fF | 0.16: -6.30 ps (-0.81 %), weft_inv_4 A-Y rise at 1750 ps, 160 fF | 0.34: -26.32 ps (-1.68 %), weft_nand2_1 A-Y@B rise at 2375 ps, 55 fF | 0.28: -3.67 ps (-1.38 %), weft_nand2_1 B-Y@A rise at 850 ps, 8.25 fF | none | 24, worst 2.34 | `490e150ab2fb` |
| `GtKlhTmVh` | 0.14: +0.32 ps (+0.68 %), weft_inv_4 A-Y fall at 2063 ps, 16 fF | 0.06: -0.21 ps (-0.29 %), weft_nand2_1 B-Y@A rise at 400 ps, 0.2 fF | 0.33: -3.46 ps (-1.64 %), weft_inv_1 A-Y fall at 337.5 ps, 21.25 fF | 0.38: -6.13 ps (-1.92 %), weft_inv_2 A-Y rise at 1375 ps, 16.5 fF | none | 24, worst 3.06 | `490e150ab2fb` |
| `GtKlhThVl` | 0.07: -2.26 ps (-0.34 %), weft_inv_1 A-Y rise at 5 ps, 70 fF | 0.07: -5.08 ps (-0.37 %), weft_nand2_1 B-Y@A rise at 20 ps, 100 fF | 0.29: -3.45 ps (-1.45 %), weft_inv_4 A-Y fall at 550 ps, 51 fF | 0.30: +0.60 ps (+1.83 %), weft_nand2_1 A-Y@B fall at 40 ps, 1.55 fF | none | 24, worst 4.11 | `490e150ab2fb` |
| `GtKlhThVt` | 0.07: -8.00 ps (-0.37 %), weft_nand2_1 B-Y@A rise at 40 ps, 250 fF | 0.10: -15.62 ps (-0.50 %), weft_nand2_1 B-Y@A rise at 40 ps, 250 fF | 0.31: -1.70 ps (-1.53 %), weft_nor2_1 A-Y@!B fall at 212.5 ps, 5 fF | 0.50: -1.00 ps (-2.79 %), weft_inv_4 A-Y rise at 82.5 ps, 3.5 fF | none | 24, worst 3.91 | `490e150ab2fb` |
| `GtKlhThVh` | 0.04: -6.53 ps (-0.20 %), weft_nor2_1 A-Y@!B rise at 5 ps, 250 fF | 0.11: -2.60 ps (-0.54 %), weft_nand2_1 B-Y@A rise at 1000 ps, 27.5 fF | 0.29: -3.08 ps (-1.44 %), weft_nor2_1 A-Y@!B fall at 550 ps, 12.75 fF | 0.19: -1.87 ps (-0.96 %), weft_nor2_1 A-Y@!B fall at 550 ps, 12.75 fF | none | 24, worst 4.00 | `490e150ab2fb` |
| `GtKllTlVl` | 0.04: -5.68 ps (-0.19 %), weft_inv_4 A-Y rise at 60 ps, 1000 fF | 0.15: -33.00 ps (-0.77 %), weft_inv_4 A-Y rise at 60 ps, 1000 fF | 0.27: -7.31 ps (-1.33 %), weft_inv_1 A-Y fall at 1906 ps, 21.25 fF | 0.34: -15.24 ps (-1.72 %), weft_nand2_1 B-Y@A fall at 2844 ps, 55 fF | none | 24, worst 2.78 | `490e150ab2fb` |
| `GtKllTlVt` | 0.03: -5.00 ps (-0.16 %), weft_inv_1 A-Y rise at 1000 ps, 250 fF | 0.13: -24.24 ps (-0.66 %), weft_inv_1 A-Y rise at 1000 ps, 250 fF | 0.32: -0.64 ps (-7.95 %), weft_inv_1 A-Y fall at 1563 ps, 0.5375 fF | 0.19: +2.81 ps (+0.97 %), weft_nor2_1 A-Y@!B rise at 275 ps, 10.5 fF | weft_nand2_1 | 24, worst 2.78 | `490e150ab2fb` |
| `GtKllTlVh` | 0.08: -22.00 ps (-0.39 %), weft_nand2_1 B-Y@A rise at 40 ps, 600 fF | 0.19: -75.01 ps (-0.93 %), weft_nand2_1 B-Y@A rise at 40 ps, 600 fF | 0.18: -3.64 ps (-0.92 %), weft_nor2_1 A-Y@!B fall at 850 ps, 33.75 fF | 0.18: -0.82 ps (-0.88 %), weft_nor2_1 B-Y@!A rise at 337.5 ps, 0.65 fF | none | 24, worst 5.34 | `490e150ab2fb` |
| `GtKllTtVl` | 0.08: +0.16 ps (+0.41 %), weft_nand2_1 A-Y@B fall at 2063 ps, 0.2 fF | 0.10: -30.00 ps (-0.49 %), weft_nor2_1 A-Y@!B rise at 400 ps, 250 fF | 0.23: -8.28 ps (-1.17 %), weft_inv_2 A-Y rise at 1375 ps, 25.5 fF | 0.29: -6.03 ps (-1.44 %), weft_inv_2 A-Y rise at 1375 ps, 25.5 fF | none | 24, worst 0.43 | `490e150ab2fb` |
| `GtKllTtVt` | 0.10: -28.09 ps (-0.48 %), weft_inv_4 A-Y rise at 40 ps, 2400 fF | 0.13: -54.00 ps (-0.64 %), weft_inv_4 A-Y rise at 40 ps, 2400 fF | 0.31: -0.62 ps (-1.65 %), weft_inv_2 A-Y fall at 850 ps, 2.125 fF | 0.25: -5.15 ps (-1.27 %), weft_inv_2 A-Y rise at 1375 ps, 25.5 fF | none | 24, worst 3.06 | `490e150ab2fb` |
| `GtKllTtVh` | 0.05: +0.19 ps (+0.25 %), weft_nor2_1 A-Y@!B fall at 2688 ps, 4 fF | 0.08: -0.60 ps (-0.38 %), weft_inv_2 A-Y fall at 400 ps, 30 fF | 0.27: -2.64 ps (-1.34 %), weft_nor2_1 A-Y@!B fall at 1188 ps, 8.25 fF | 0.36: -7.67 ps (-1.78 %), weft_inv_2 A-Y rise at 2375 ps, 16.5 fF | none | 24, worst 2.65 | `490e150ab2fb` |
| `GtKllTmVl` | 0.08: -10.14 ps (-0.38 %), weft_inv_4 A-Y rise at 60 ps, 1000 fF | 0.11: -21.00 ps (-0.55 %), weft_inv_4 A-Y rise at 60 ps, 1000 fF | 0.31: -1.31 ps (-1.56 %), weft_nor2_1 B-Y@!A fall at 212.5 ps, 2.5 fF | 0.34: -6.35 ps (-1.72 %), weft_nand2_1 A-Y@B rise at 1375 ps, 8.25 fF | none | 24, worst 2.26 | `490e150ab2fb` |
| `GtKllTmVt` | 0.12: -35.00 ps (-0.60 %), weft_inv_4 A-Y rise at 275 ps, 2400 fF | 0.15: -64.00 ps (-0.77 %), weft_inv_4 A-Y rise at 275 ps, 2400 fF | 0.34: -3.43 ps (-1.68 %), weft_inv_2 A-Y fall at 1563 ps, 16.5 fF | 0.43: -7.37 ps (-2.14 %), weft_inv_4 A-Y rise at 1375 ps, 33 fF | none | 24, worst 2.56 | `490e150ab2fb` |
| `GtKllTmVh` | 0.04: +0.17 ps (+0.22 %), weft_inv_1 A-Y fall at 2688 ps, 6 fF | 0.10: -3.20 ps (-0.51 %), weft_inv_1 A-Y rise at 1750 ps, 27.5 fF | 0.33: -4.76 ps (-1.67 %), weft_inv_2 A-Y rise at 550 ps, 16.5 fF | 0.36: -3.60 ps (-1.82 %), weft_inv_2 A-Y rise at 550 ps, 16.5 fF | none | 24, worst 3.99 | `490e150ab2fb` |
| `GtKllThVl` | 0.08: -35.00 ps (-0.38 %), weft_nor2_1 A-Y@!B rise at 5 ps, 600 fF | 0.15: -100.00 ps (-0.77 %), weft_nor2_1 A-Y@!B rise at 5 ps, 600 fF | 0.28: -1.42 ps (-1.39 %), weft_nand2_1 B-Y@A fall at 550 ps, 1.55 fF | 0.35: +0.86 ps (+1.73 %), weft_nand2_1 A-Y@B rise at 82.5 ps, 1.1 fF | none | 24, worst 3.90 | `490e150ab2fb` |
| `GtKllThVt` | 0.05: -8.00 ps (-0.26 %), weft_nor2_1 B-Y@!A fall at 275 ps, 600 fF | 0.06: -13.00 ps (-0.32 %), weft_nor2_1 B-Y@!A fall at 275 ps, 600 fF | 0.29: -7.36 ps (-1.43 %), weft_nand2_1 B-Y@A rise at 850 ps, 21.25 fF | 0.28: -1.14 ps (-1.42 %), weft_nand2_1 A-Y@B rise at 212.5 ps, 1.55 fF | none | 24, worst 6.13 | `490e150ab2fb` |
| `GtKllThVh` | 0.06: -10.52 ps (-0.32 %), weft_nor2_1 A-Y@!B rise at 150 ps, 250 fF | 0.10: -27.00 ps (-0.52 %), weft_nand2_1 B-Y@A fall at 150 ps, 600 fF | 0.48: -0.96 ps (-3.70 %), weft_inv_2 A-Y fall at 2063 ps, 5 fF | 0.39: +4.60 ps (+1.93 %), weft_nor2_1 A-Y@!B rise at 275 ps, 10.5 fF | none | 24, worst 2.28 | `490e150ab2fb` |

## Shares of the allowance

Every delay and slew item of both reports.

| Share | Items | Of which under tool: rows |
|---|---|---|
| 0.0 to 0.1 | 5561 | 203 |
| 0.1 to 0.2 | 1126 | 449 |
| 0.2 to 0.3 | 464 | 129 |
| 0.3 to 0.4 | 198 | 79 |
| 0.4 to 0.5 | 124 | 109 |
| 0.5 to 0.6 | 91 | 91 |
| 0.6 to 0.7 | 29 | 29 |
| 0.7 to 0.8 | 83 | 83 |
| 0.8 to 0.9 | 60 | 60 |
| 0.9 to 1.0 | 41 | 41 |
| past 1.0 | 551 | 551 |
