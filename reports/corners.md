# Corners

Written by `bin/weft corners-report` from `weft_all` (verdict OPEN) and `weft_models_all` (verdict OPEN), the report.json files of `signoff run` on the release's cells configuration (arcs on the grid) and its models configuration (arcs on and between grid points). Run: the release run of doc/release.md, make -k -j8 release in a clean clone of commit 8bf3904, whose two signoff runs were repeated on the same build with the pending list of this commit. Each figure is a delay or slew table of the corner's Liberty against ngspice in the sign-off arcs check, as a share of the allowance of 5 % of ngspice or 2 ps, the larger, with the error in ps and percent and its cell, arc, edge, slew and load. A share past 1.0 is marked. Items under a `tool:` row of `signoff/pending` stand in a column of their own, and the commit is the one that the corner's Liberty header names.

108 corners, of which 90 hold every cell. 11100 delay and slew items.

- Worst on the grid, over every corner: `GtKssTlVl`, 0.22: -7.40 ps (-1.11 %), weft_inv_2 A-Y fall at 2375 ps, 80 fF
- Worst between grid points, over every corner: `GtKlhThVt`, 0.50: -1.00 ps (-2.79 %), weft_inv_4 A-Y rise at 82.5 ps, 3.5 fF

| Corner | Delay on the grid | Slew on the grid | Delay between | Slew between | Left out | Under tool: rows | Commit |
|---|---|---|---|---|---|---|---|
| `GtKttTlVl` | 0.07: -44.25 ps (-0.35 %), weft_nor2_1 B-Y@!A rise at 700 ps, 600 fF | 0.16: -34.00 ps (-0.80 %), weft_inv_4 A-Y rise at 5 ps, 1000 fF | 0.22: -9.67 ps (-1.11 %), weft_nand2_1 B-Y@A rise at 2375 ps, 3 fF | 0.25: -4.88 ps (-1.27 %), weft_nand2_1 B-Y@A rise at 2375 ps, 3 fF | none | 24, worst 4.11 | `8bf3904f5018` |
| `GtKttTlVt` | 0.06: -8.00 ps (-0.30 %), weft_inv_2 A-Y rise at 105 ps, 500 fF | 0.14: -100.00 ps (-0.70 %), weft_nor2_1 A-Y@!B rise at 1750 ps, 600 fF | 0.30: -11.11 ps (-1.51 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 1.1 fF | 0.37: -6.18 ps (-1.83 %), weft_inv_4 A-Y rise at 1375 ps, 33 fF | weft_nand2_1 | 24, worst 2.79 | `8bf3904f5018` |
| `GtKttTlVh` | 0.09: -24.00 ps (-0.43 %), weft_inv_2 A-Y rise at 20 ps, 1200 fF | 0.18: -71.00 ps (-0.89 %), weft_inv_1 A-Y rise at 275 ps, 600 fF | 0.27: -0.55 ps (-1.57 %), weft_nand2_1 A-Y@B fall at 40 ps, 1.325 fF | 0.31: +0.62 ps (+3.15 %), weft_nand2_1 A-Y@B fall at 40 ps, 1.325 fF | none | 24, worst 2.53 | `8bf3904f5018` |
| `GtKttTtVl` | 0.08: -11.00 ps (-0.42 %), weft_inv_1 A-Y rise at 40 ps, 250 fF | 0.11: -21.00 ps (-0.57 %), weft_inv_1 A-Y rise at 40 ps, 250 fF | 0.23: -0.46 ps (-1.14 %), weft_inv_4 A-Y fall at 82.5 ps, 4.25 fF | 0.15: -0.80 ps (-0.74 %), weft_nand2_1 B-Y@A fall at 475 ps, 2.5 fF | none | 24, worst 2.01 | `8bf3904f5018` |
| `GtKttTtVt` | 0.07: -5.12 ps (-0.34 %), weft_nand2_1 A-Y@B fall at 150 ps, 250 fF | 0.12: -80.00 ps (-0.61 %), weft_nor2_1 A-Y@!B rise at 5 ps, 600 fF | 0.31: -1.49 ps (-1.53 %), weft_inv_4 A-Y rise at 212.5 ps, 3.5 fF | 0.32: -0.91 ps (-1.62 %), weft_inv_4 A-Y rise at 212.5 ps, 3.5 fF | none | 24, worst 2.91 | `8bf3904f5018` |
| `GtKttTtVh` | 0.03: +0.11 ps (+0.14 %), weft_inv_2 A-Y fall at 212.5 ps, 10 fF | 0.04: -0.10 ps (-0.22 %), weft_nand2_1 B-Y@A rise at 105 ps, 1.1 fF | 0.39: -15.55 ps (-1.94 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 10.5 fF | 0.41: -10.05 ps (-2.03 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 10.5 fF | none | 24, worst 3.89 | `8bf3904f5018` |
| `GtKttTmVl` | 0.08: -25.96 ps (-0.41 %), weft_nand2_1 B-Y@A rise at 400 ps, 600 fF | 0.13: -6.65 ps (-0.65 %), weft_nor2_1 B-Y@!A fall at 2375 ps, 100 fF | 0.33: -19.77 ps (-1.67 %), weft_nand2_1 A-Y@B rise at 2375 ps, 21.25 fF | 0.41: -14.73 ps (-2.04 %), weft_nand2_1 A-Y@B rise at 2375 ps, 21.25 fF | none | 24, worst 4.11 | `8bf3904f5018` |
| `GtKttTmVt` | 0.07: -4.00 ps (-0.36 %), weft_nand2_1 B-Y@A rise at 400 ps, 100 fF | 0.09: -1.31 ps (-0.43 %), weft_nand2_1 B-Y@A fall at 1000 ps, 15 fF | 0.43: -13.64 ps (-2.13 %), weft_nor2_1 A-Y@!B rise at 1375 ps, 10.5 fF | 0.34: +0.96 ps (+1.71 %), weft_inv_4 A-Y rise at 82.5 ps, 12 fF | none | 24, worst 3.07 | `8bf3904f5018` |
| `GtKttTmVh` | 0.08: -9.00 ps (-0.42 %), weft_nand2_1 B-Y@A rise at 20 ps, 250 fF | 0.11: -5.60 ps (-0.57 %), weft_nor2_1 B-Y@!A fall at 2375 ps, 100 fF | 0.49: -28.03 ps (-2.45 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 27.5 fF | 0.34: -13.59 ps (-1.69 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 27.5 fF | none | 24, worst 2.85 | `8bf3904f5018` |
| `GtKttThVl` | 0.05: -0.14 ps (-0.24 %), weft_inv_1 A-Y rise at 5 ps, 4 fF | 0.07: -19.00 ps (-0.35 %), weft_nor2_1 B-Y@!A rise at 5 ps, 250 fF | 0.35: -35.31 ps (-1.77 %), weft_nor2_1 B-Y@!A rise at 2375 ps, 70 fF | 0.34: +28.85 ps (+1.69 %), weft_nor2_1 B-Y@!A rise at 2375 ps, 70 fF | none | 24, worst 5.55 | `8bf3904f5018` |
| `GtKttThVt` | 0.06: -26.00 ps (-0.31 %), weft_nor2_1 A-Y@!B rise at 20 ps, 600 fF | 0.13: -50.00 ps (-0.67 %), weft_nand2_1 B-Y@A rise at 5 ps, 600 fF | 0.37: -2.13 ps (-1.86 %), weft_inv_1 A-Y rise at 212.5 ps, 3 fF | 0.39: -16.07 ps (-1.96 %), weft_nor2_1 B-Y@!A rise at 2375 ps, 21.25 fF | none | 24, worst 3.00 | `8bf3904f5018` |
| `GtKttThVh` | 0.07: -10.46 ps (-0.35 %), weft_nor2_1 B-Y@!A fall at 550 ps, 600 fF | 0.07: -13.86 ps (-0.36 %), weft_nor2_1 B-Y@!A fall at 550 ps, 600 fF | 0.25: -12.18 ps (-1.24 %), weft_inv_4 A-Y rise at 2375 ps, 135 fF | 0.28: -11.58 ps (-1.42 %), weft_inv_4 A-Y rise at 2375 ps, 135 fF | none | 24, worst 4.04 | `8bf3904f5018` |
| `GtKssTlVl` | 0.08: +1.00 ps (+0.41 %), weft_nand2_1 B-Y@A fall at 2375 ps, 2 fF | 0.22: -7.40 ps (-1.11 %), weft_inv_2 A-Y fall at 2375 ps, 80 fF | 0.35: -6.24 ps (-1.75 %), weft_nor2_1 A-Y@!B fall at 550 ps, 21.25 fF | 0.34: -3.13 ps (-1.68 %), weft_nor2_1 B-Y@!A rise at 850 ps, 1.1 fF | weft_ebufn_1 | none | `8bf3904f5018` |
| `GtKssTlVt` | 0.05: +3.00 ps (+0.26 %), weft_inv_1 A-Y fall at 2375 ps, 70 fF | 0.18: -7.33 ps (-0.89 %), weft_inv_1 A-Y fall at 2375 ps, 70 fF | 0.25: -2.46 ps (-1.23 %), weft_nand2_1 A-Y@B fall at 1188 ps, 3 fF | 0.26: +35.07 ps (+1.30 %), weft_inv_2 A-Y fall at 2844 ps, 850 fF | weft_inv_4, weft_nor2_1, weft_ebufn_1 | none | `8bf3904f5018` |
| `GtKssTlVh` | 0.05: -6.00 ps (-0.23 %), weft_nor2_1 B-Y@!A fall at 20 ps, 600 fF | 0.14: -27.37 ps (-0.70 %), weft_inv_1 A-Y rise at 700 ps, 250 fF | 0.33: -15.51 ps (-1.64 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 4 fF | 0.33: -5.75 ps (-1.64 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 4 fF | weft_nand2_1 | 24, worst 3.19 | `8bf3904f5018` |
| `GtKssTtVl` | 0.05: -14.00 ps (-0.25 %), weft_nor2_1 A-Y@!B rise at 5 ps, 250 fF | 0.09: -33.17 ps (-0.44 %), weft_nor2_1 A-Y@!B rise at 5 ps, 250 fF | 0.26: -2.98 ps (-1.30 %), weft_nand2_1 B-Y@A fall at 2531 ps, 3 fF | 0.35: +0.70 ps (+1.97 %), weft_inv_4 A-Y rise at 82.5 ps, 3.5 fF | weft_ebufn_1 | none | `8bf3904f5018` |
| `GtKssTtVt` | 0.11: -39.00 ps (-0.55 %), weft_inv_4 A-Y rise at 60 ps, 2400 fF | 0.15: -76.46 ps (-0.76 %), weft_inv_4 A-Y rise at 60 ps, 2400 fF | 0.28: -6.57 ps (-1.39 %), weft_nor2_1 A-Y@!B fall at 1188 ps, 21.25 fF | 0.23: -4.13 ps (-1.14 %), weft_nor2_1 A-Y@!B fall at 1188 ps, 21.25 fF | none | 24, worst 2.34 | `8bf3904f5018` |
| `GtKssTtVh` | 0.12: -0.26 ps (-0.62 %), weft_inv_2 A-Y fall at 2688 ps, 3.25 fF | 0.13: -58.48 ps (-0.64 %), weft_inv_4 A-Y rise at 60 ps, 2400 fF | 0.29: -5.90 ps (-1.45 %), weft_inv_1 A-Y fall at 1281 ps, 21.25 fF | 0.27: +1.24 ps (+1.34 %), weft_nand2_1 A-Y@B rise at 212.5 ps, 3 fF | none | 24, worst 5.52 | `8bf3904f5018` |
| `GtKssTmVl` | 0.04: +0.31 ps (+0.20 %), weft_nand2_1 B-Y@A fall at 700 ps, 2 fF | 0.10: -4.66 ps (-0.49 %), weft_nor2_1 B-Y@!A rise at 1750 ps, 27.5 fF | 0.26: -1.48 ps (-1.29 %), weft_inv_4 A-Y fall at 2531 ps, 6.5 fF | 0.28: -1.91 ps (-1.42 %), weft_nand2_1 B-Y@A rise at 550 ps, 1.55 fF | none | 24, worst 1.82 | `8bf3904f5018` |
| `GtKssTmVt` | 0.08: -28.00 ps (-0.41 %), weft_inv_2 A-Y rise at 150 ps, 1200 fF | 0.12: -59.00 ps (-0.61 %), weft_inv_2 A-Y rise at 150 ps, 1200 fF | 0.29: -5.91 ps (-1.44 %), weft_nor2_1 A-Y@!B fall at 850 ps, 21.25 fF | 0.34: -12.20 ps (-1.70 %), weft_nor2_1 B-Y@!A rise at 2375 ps, 12.75 fF | none | 24, worst 3.94 | `8bf3904f5018` |
| `GtKssTmVh` | 0.05: -15.00 ps (-0.24 %), weft_nand2_1 A-Y@B rise at 400 ps, 600 fF | 0.15: -66.31 ps (-0.73 %), weft_inv_4 A-Y rise at 700 ps, 2400 fF | 0.34: -1.71 ps (-1.72 %), weft_nor2_1 A-Y@!B fall at 550 ps, 0.875 fF | 0.35: -9.80 ps (-1.74 %), weft_inv_4 A-Y rise at 2375 ps, 51 fF | none | 24, worst 4.03 | `8bf3904f5018` |
| `GtKssThVl` | 0.08: -12.00 ps (-0.39 %), weft_inv_1 A-Y rise at 700 ps, 250 fF | 0.09: -22.23 ps (-0.44 %), weft_nor2_1 B-Y@!A fall at 150 ps, 600 fF | 0.39: -16.45 ps (-1.95 %), weft_nand2_1 B-Y@A rise at 1375 ps, 21.25 fF | 0.28: +2.82 ps (+1.38 %), weft_nor2_1 A-Y@!B fall at 212.5 ps, 21.25 fF | none | 24, worst 4.27 | `8bf3904f5018` |
| `GtKssThVt` | 0.05: -11.00 ps (-0.25 %), weft_nor2_1 A-Y@!B rise at 275 ps, 250 fF | 0.13: -4.40 ps (-0.63 %), weft_inv_4 A-Y rise at 1750 ps, 110 fF | 0.39: -18.77 ps (-1.93 %), weft_nor2_1 A-Y@!B rise at 1375 ps, 27.5 fF | 0.29: -4.91 ps (-1.47 %), weft_inv_1 A-Y rise at 2375 ps, 3 fF | none | 24, worst 5.56 | `8bf3904f5018` |
| `GtKssThVh` | 0.14: +0.27 ps (+2.86 %), weft_nand2_1 B-Y@A fall at 2375 ps, 0.65 fF | 0.11: -46.00 ps (-0.55 %), weft_inv_2 A-Y rise at 275 ps, 1200 fF | 0.27: -15.57 ps (-1.35 %), weft_inv_2 A-Y rise at 2375 ps, 67.5 fF | 0.30: -12.72 ps (-1.49 %), weft_inv_2 A-Y rise at 2375 ps, 67.5 fF | none | 24, worst 2.64 | `8bf3904f5018` |
| `GtKffTlVl` | 0.04: -20.00 ps (-0.20 %), weft_nor2_1 B-Y@!A rise at 150 ps, 600 fF | 0.13: -91.67 ps (-0.65 %), weft_nor2_1 B-Y@!A rise at 150 ps, 600 fF | 0.28: -0.87 ps (-1.40 %), weft_inv_4 A-Y rise at 82.5 ps, 3.5 fF | 0.36: -12.86 ps (-1.82 %), weft_nor2_1 B-Y@!A rise at 2375 ps, 12.75 fF | weft_nand2_1 | 24, worst 1.85 | `8bf3904f5018` |
| `GtKffTlVt` | 0.05: -2.60 ps (-0.27 %), weft_nand2_1 B-Y@A rise at 105 ps, 100 fF | 0.06: -4.00 ps (-0.31 %), weft_nand2_1 B-Y@A rise at 105 ps, 100 fF | 0.27: -4.54 ps (-1.35 %), weft_nand2_1 A-Y@B rise at 550 ps, 8.25 fF | 0.31: +0.61 ps (+1.74 %), weft_nand2_1 A-Y@B fall at 40 ps, 4.5 fF | weft_ebufn_1 | none | `8bf3904f5018` |
| `GtKffTlVh` | 0.08: -9.33 ps (-0.39 %), weft_inv_1 A-Y rise at 700 ps, 250 fF | 0.12: -67.67 ps (-0.60 %), weft_nor2_1 A-Y@!B rise at 275 ps, 600 fF | 0.35: -12.27 ps (-1.76 %), weft_nand2_1 B-Y@A rise at 1375 ps, 21.25 fF | 0.40: -9.63 ps (-1.99 %), weft_nand2_1 B-Y@A rise at 1375 ps, 21.25 fF | weft_inv_2 | 24, worst 3.65 | `8bf3904f5018` |
| `GtKffTtVl` | 0.07: -5.57 ps (-0.34 %), weft_nor2_1 B-Y@!A rise at 275 ps, 100 fF | 0.10: -17.00 ps (-0.51 %), weft_nand2_1 B-Y@A rise at 1000 ps, 250 fF | 0.35: -5.17 ps (-1.74 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | 0.36: -3.86 ps (-1.81 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | none | 24, worst 3.80 | `8bf3904f5018` |
| `GtKffTtVt` | 0.04: -1.37 ps (-0.19 %), weft_nand2_1 B-Y@A rise at 275 ps, 70 fF | 0.07: -0.70 ps (-0.34 %), weft_nor2_1 B-Y@!A fall at 400 ps, 27.5 fF | 0.34: -14.59 ps (-1.70 %), weft_inv_1 A-Y rise at 2375 ps, 21.25 fF | 0.41: -13.79 ps (-2.06 %), weft_inv_1 A-Y rise at 2375 ps, 21.25 fF | none | 24, worst 2.25 | `8bf3904f5018` |
| `GtKffTtVh` | 0.02: +0.08 ps (+0.10 %), weft_inv_2 A-Y fall at 550 ps, 12 fF | 0.06: -0.16 ps (-0.28 %), weft_inv_4 A-Y rise at 150 ps, 8 fF | 0.35: -22.17 ps (-1.76 %), weft_inv_2 A-Y rise at 2375 ps, 110 fF | 0.33: -16.55 ps (-1.64 %), weft_inv_2 A-Y rise at 2375 ps, 110 fF | none | 24, worst 2.70 | `8bf3904f5018` |
| `GtKffTmVl` | 0.06: +0.12 ps (+18.27 %), weft_nand2_1 B-Y@A fall at 2063 ps, 1.1 fF | 0.08: -13.00 ps (-0.38 %), weft_inv_4 A-Y rise at 20 ps, 1000 fF | 0.33: -3.48 ps (-1.65 %), weft_inv_4 A-Y fall at 337.5 ps, 85 fF | 0.25: -1.25 ps (-1.27 %), weft_inv_2 A-Y rise at 550 ps, 1.75 fF | none | 24, worst 2.93 | `8bf3904f5018` |
| `GtKffTmVt` | 0.08: -20.31 ps (-0.40 %), weft_inv_2 A-Y rise at 5 ps, 1200 fF | 0.11: -41.89 ps (-0.57 %), weft_inv_2 A-Y rise at 5 ps, 1200 fF | 0.25: -8.21 ps (-1.27 %), weft_inv_2 A-Y fall at 2219 ps, 110 fF | 0.24: -6.39 ps (-1.19 %), weft_nand2_1 A-Y@B rise at 2375 ps, 12.75 fF | none | 24, worst 2.99 | `8bf3904f5018` |
| `GtKffTmVh` | 0.11: -11.00 ps (-0.53 %), weft_inv_1 A-Y rise at 275 ps, 250 fF | 0.12: -63.84 ps (-0.61 %), weft_nor2_1 A-Y@!B rise at 1000 ps, 600 fF | 0.30: -6.07 ps (-1.52 %), weft_nand2_1 A-Y@B rise at 550 ps, 21.25 fF | 0.26: +25.91 ps (+1.30 %), weft_inv_1 A-Y rise at 1375 ps, 175 fF | none | 24, worst 4.18 | `8bf3904f5018` |
| `GtKffThVl` | 0.05: -0.11 ps (-0.32 %), weft_nor2_1 B-Y@!A fall at 2375 ps, 0.65 fF | 0.07: -0.40 ps (-0.35 %), weft_inv_1 A-Y rise at 275 ps, 4 fF | 0.32: -0.94 ps (-1.60 %), weft_inv_4 A-Y fall at 212.5 ps, 10 fF | 0.21: +4.98 ps (+1.03 %), weft_nor2_1 B-Y@!A rise at 550 ps, 21.25 fF | none | 24, worst 1.33 | `8bf3904f5018` |
| `GtKffThVt` | 0.08: -32.45 ps (-0.42 %), weft_nor2_1 A-Y@!B rise at 20 ps, 600 fF | 0.14: -51.13 ps (-0.71 %), weft_nand2_1 B-Y@A rise at 40 ps, 600 fF | 0.29: -4.73 ps (-1.45 %), weft_inv_4 A-Y fall at 1906 ps, 85 fF | 0.18: -4.18 ps (-0.88 %), weft_inv_4 A-Y fall at 1906 ps, 85 fF | none | 24, worst 4.69 | `8bf3904f5018` |
| `GtKffThVh` | 0.04: -0.71 ps (-0.20 %), weft_nand2_1 B-Y@A rise at 20 ps, 40 fF | 0.07: -1.57 ps (-0.33 %), weft_nand2_1 B-Y@A rise at 20 ps, 40 fF | 0.40: -13.43 ps (-1.98 %), weft_nor2_1 A-Y@!B rise at 1375 ps, 27.5 fF | 0.39: -1.41 ps (-1.96 %), weft_nand2_1 A-Y@B rise at 212.5 ps, 1.1 fF | none | 24, worst 32.51 | `8bf3904f5018` |
| `GtKsfTlVl` | 0.22: +1.60 ps (+1.08 %), weft_nand2_1 B-Y@A fall at 2688 ps, 8.25 fF | 0.21: -4.54 ps (-1.05 %), weft_nand2_1 B-Y@A fall at 2688 ps, 8.25 fF | 0.20: -12.89 ps (-1.01 %), weft_inv_1 A-Y fall at 2219 ps, 137.5 fF | 0.29: -15.11 ps (-1.47 %), weft_inv_1 A-Y fall at 2219 ps, 137.5 fF | weft_ebufn_1 | none | `8bf3904f5018` |
| `GtKsfTlVt` | 0.09: +0.26 ps (+0.45 %), weft_nor2_1 A-Y@!B fall at 1750 ps, 5 fF | 0.13: -120.00 ps (-0.66 %), weft_nor2_1 B-Y@!A rise at 60 ps, 600 fF | 0.22: -7.04 ps (-1.11 %), weft_inv_1 A-Y rise at 1375 ps, 3 fF | 0.36: -4.58 ps (-1.82 %), weft_inv_1 A-Y rise at 1375 ps, 3 fF | weft_nand2_1, weft_ebufn_1 | none | `8bf3904f5018` |
| `GtKsfTlVh` | 0.09: +0.18 ps (+2.81 %), weft_inv_1 A-Y fall at 1188 ps, 4 fF | 0.12: -91.58 ps (-0.58 %), weft_nor2_1 A-Y@!B rise at 60 ps, 600 fF | 0.24: -0.48 ps (-2.54 %), weft_inv_1 A-Y fall at 2531 ps, 11.63 fF | 0.14: -5.52 ps (-0.68 %), weft_nor2_1 B-Y@!A fall at 2219 ps, 85 fF | weft_nand2_1 | 24, worst 2.43 | `8bf3904f5018` |
| `GtKsfTtVl` | 0.05: -2.60 ps (-0.27 %), weft_nor2_1 A-Y@!B rise at 5 ps, 40 fF | 0.11: -7.09 ps (-0.55 %), weft_nand2_1 B-Y@A rise at 400 ps, 70 fF | 0.21: -0.42 ps (-1.06 %), weft_inv_2 A-Y fall at 475 ps, 3.625 fF | 0.27: +31.85 ps (+1.33 %), weft_nor2_1 B-Y@!A fall at 2219 ps, 425 fF | none | 24, worst 2.92 | `8bf3904f5018` |
| `GtKsfTtVt` | 0.08: +0.16 ps (+0.59 %), weft_nor2_1 A-Y@!B fall at 2375 ps, 7.125 fF | 0.18: -88.00 ps (-0.91 %), weft_inv_1 A-Y rise at 1750 ps, 600 fF | 0.21: -0.43 ps (-1.58 %), weft_inv_2 A-Y fall at 82.5 ps, 2.125 fF | 0.14: -47.38 ps (-0.70 %), weft_inv_1 A-Y rise at 337.5 ps, 425 fF | none | 24, worst 1.65 | `8bf3904f5018` |
| `GtKsfTtVh` | 0.07: -4.00 ps (-0.37 %), weft_inv_4 A-Y rise at 40 ps, 400 fF | 0.09: -3.62 ps (-0.44 %), weft_inv_1 A-Y fall at 1750 ps, 100 fF | 0.17: -4.44 ps (-0.84 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 3 fF | 0.30: -4.06 ps (-1.49 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 3 fF | none | 24, worst 9.49 | `8bf3904f5018` |
| `GtKsfTmVl` | 0.02: +0.40 ps (+0.12 %), weft_nand2_1 B-Y@A fall at 850 ps, 21.25 fF | 0.09: -2.70 ps (-0.45 %), weft_nor2_1 A-Y@!B rise at 1750 ps, 15 fF | 0.26: -1.75 ps (-1.32 %), weft_nand2_1 B-Y@A rise at 212.5 ps, 0.65 fF | 0.39: +0.78 ps (+2.63 %), weft_inv_2 A-Y rise at 40 ps, 1.75 fF | none | 24, worst 3.31 | `8bf3904f5018` |
| `GtKsfTmVt` | 0.07: -4.00 ps (-0.34 %), weft_inv_1 A-Y rise at 150 ps, 100 fF | 0.14: -104.13 ps (-0.68 %), weft_nor2_1 A-Y@!B rise at 20 ps, 600 fF | 0.43: -4.04 ps (-2.13 %), weft_nor2_1 A-Y@!B rise at 275 ps, 1.1 fF | 0.35: -7.23 ps (-1.73 %), weft_inv_4 A-Y rise at 1375 ps, 51 fF | none | 24, worst 1.32 | `8bf3904f5018` |
| `GtKsfTmVh` | 0.09: -5.04 ps (-0.47 %), weft_inv_4 A-Y rise at 40 ps, 400 fF | 0.07: -5.15 ps (-0.34 %), weft_inv_4 A-Y rise at 40 ps, 400 fF | 0.37: -9.21 ps (-1.87 %), weft_nor2_1 A-Y@!B rise at 700 ps, 10.5 fF | 0.33: -5.70 ps (-1.67 %), weft_nand2_1 A-Y@B rise at 1375 ps, 8.25 fF | none | 24, worst 2.86 | `8bf3904f5018` |
| `GtKsfThVl` | 0.05: -4.00 ps (-0.26 %), weft_nand2_1 B-Y@A rise at 1000 ps, 100 fF | 0.08: -0.74 ps (-0.41 %), weft_inv_2 A-Y rise at 700 ps, 8 fF | 0.32: -13.67 ps (-1.62 %), weft_nand2_1 A-Y@B rise at 1375 ps, 21.25 fF | 0.21: -3.48 ps (-1.05 %), weft_inv_1 A-Y rise at 850 ps, 12.75 fF | none | 24, worst 4.42 | `8bf3904f5018` |
| `GtKsfThVt` | 0.08: -5.00 ps (-0.39 %), weft_inv_2 A-Y rise at 700 ps, 200 fF | 0.12: -83.91 ps (-0.62 %), weft_nor2_1 B-Y@!A rise at 105 ps, 600 fF | 0.37: -5.87 ps (-1.85 %), weft_nor2_1 A-Y@!B rise at 700 ps, 4 fF | 0.41: -4.16 ps (-2.04 %), weft_nor2_1 A-Y@!B rise at 700 ps, 4 fF | none | 24, worst 3.86 | `8bf3904f5018` |
| `GtKsfThVh` | 0.07: -21.19 ps (-0.36 %), weft_inv_2 A-Y rise at 1000 ps, 1200 fF | 0.09: -37.20 ps (-0.46 %), weft_inv_2 A-Y rise at 1000 ps, 1200 fF | 0.33: -0.65 ps (-1.81 %), weft_nor2_1 B-Y@!A fall at 2844 ps, 13.88 fF | 0.36: +11.16 ps (+1.78 %), weft_nor2_1 A-Y@!B rise at 700 ps, 27.5 fF | none | 24, worst 3.48 | `8bf3904f5018` |
| `GtKfsTlVl` | 0.07: -21.00 ps (-0.36 %), weft_inv_4 A-Y rise at 400 ps, 2400 fF | 0.17: -66.00 ps (-0.83 %), weft_inv_2 A-Y rise at 105 ps, 1200 fF | 0.30: -2.77 ps (-1.52 %), weft_inv_4 A-Y rise at 550 ps, 3.5 fF | 0.30: -1.53 ps (-1.50 %), weft_inv_4 A-Y rise at 550 ps, 3.5 fF | weft_nand2_1, weft_nor2_1, weft_ebufn_1 | none | `8bf3904f5018` |
| `GtKfsTlVt` | 0.11: -27.00 ps (-0.53 %), weft_nand2_1 B-Y@A rise at 150 ps, 600 fF | 0.21: -77.16 ps (-1.07 %), weft_nand2_1 B-Y@A rise at 150 ps, 600 fF | 0.26: -10.54 ps (-1.28 %), weft_inv_2 A-Y rise at 2375 ps, 25.5 fF | 0.28: -7.57 ps (-1.39 %), weft_inv_2 A-Y rise at 2375 ps, 25.5 fF | weft_inv_1, weft_inv_4, weft_nor2_1 | 24, worst 3.08 | `8bf3904f5018` |
| `GtKfsTlVh` | 0.03: -0.90 ps (-0.15 %), weft_inv_4 A-Y rise at 105 ps, 280 fF | 0.12: -4.20 ps (-0.60 %), weft_nand2_1 B-Y@A rise at 1750 ps, 40 fF | 0.43: -1.62 ps (-2.16 %), weft_inv_2 A-Y fall at 550 ps, 1.75 fF | 0.37: +25.33 ps (+1.87 %), weft_nand2_1 B-Y@A fall at 2063 ps, 175 fF | weft_inv_1, weft_nor2_1 | 24, worst 2.36 | `8bf3904f5018` |
| `GtKfsTtVl` | 0.04: -10.68 ps (-0.21 %), weft_inv_1 A-Y rise at 105 ps, 600 fF | 0.13: -50.14 ps (-0.67 %), weft_inv_1 A-Y rise at 105 ps, 600 fF | 0.37: -2.43 ps (-1.87 %), weft_inv_4 A-Y rise at 550 ps, 3.5 fF | 0.39: -9.97 ps (-1.95 %), weft_nand2_1 A-Y@B rise at 2375 ps, 8.25 fF | none | 24, worst 2.49 | `8bf3904f5018` |
| `GtKfsTtVt` | 0.09: -22.52 ps (-0.47 %), weft_nand2_1 B-Y@A rise at 275 ps, 600 fF | 0.13: -71.32 ps (-0.65 %), weft_nor2_1 B-Y@!A rise at 105 ps, 600 fF | 0.45: -18.97 ps (-2.26 %), weft_inv_1 A-Y rise at 2375 ps, 21.25 fF | 0.48: -16.26 ps (-2.38 %), weft_inv_1 A-Y rise at 2375 ps, 21.25 fF | none | 24, worst 2.74 | `8bf3904f5018` |
| `GtKfsTtVh` | 0.09: -20.14 ps (-0.44 %), weft_inv_4 A-Y rise at 105 ps, 2400 fF | 0.08: -28.01 ps (-0.41 %), weft_inv_4 A-Y rise at 105 ps, 2400 fF | 0.40: -12.60 ps (-2.02 %), weft_nand2_1 A-Y@B rise at 1375 ps, 21.25 fF | 0.38: -9.19 ps (-1.90 %), weft_nand2_1 A-Y@B rise at 1375 ps, 21.25 fF | none | 24, worst 1.80 | `8bf3904f5018` |
| `GtKfsTmVl` | 0.10: -25.00 ps (-0.48 %), weft_inv_2 A-Y rise at 400 ps, 1200 fF | 0.10: -60.00 ps (-0.50 %), weft_nor2_1 A-Y@!B rise at 1750 ps, 600 fF | 0.38: -5.43 ps (-1.88 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | 0.38: -3.45 ps (-1.92 %), weft_nor2_1 A-Y@!B fall at 1375 ps, 1.1 fF | none | 24, worst 3.99 | `8bf3904f5018` |
| `GtKfsTmVt` | 0.05: -1.40 ps (-0.23 %), weft_inv_2 A-Y rise at 105 ps, 140 fF | 0.11: -4.20 ps (-0.56 %), weft_nand2_1 B-Y@A rise at 1750 ps, 40 fF | 0.39: -26.32 ps (-1.97 %), weft_nand2_1 A-Y@B rise at 2375 ps, 55 fF | 0.36: -1.08 ps (-1.78 %), weft_inv_4 A-Y fall at 212.5 ps, 12 fF | none | 24, worst 4.88 | `8bf3904f5018` |
| `GtKfsTmVh` | 0.10: -23.00 ps (-0.50 %), weft_inv_4 A-Y rise at 400 ps, 2400 fF | 0.11: -38.00 ps (-0.56 %), weft_inv_4 A-Y rise at 400 ps, 2400 fF | 0.40: -2.86 ps (-1.98 %), weft_inv_2 A-Y rise at 550 ps, 6 fF | 0.41: -2.65 ps (-2.05 %), weft_inv_2 A-Y rise at 550 ps, 6 fF | none | 24, worst 1.63 | `8bf3904f5018` |
| `GtKfsThVl` | 0.06: -25.00 ps (-0.31 %), weft_nor2_1 A-Y@!B rise at 275 ps, 600 fF | 0.09: -52.42 ps (-0.46 %), weft_nor2_1 A-Y@!B rise at 275 ps, 600 fF | 0.44: -5.17 ps (-2.19 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | 0.40: -4.35 ps (-1.99 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | none | 24, worst 12.72 | `8bf3904f5018` |
| `GtKfsThVt` | 0.06: -9.28 ps (-0.30 %), weft_nor2_1 A-Y@!B rise at 60 ps, 250 fF | 0.08: -1.70 ps (-0.39 %), weft_inv_2 A-Y rise at 1375 ps, 30 fF | 0.34: -6.16 ps (-1.70 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 8.25 fF | 0.31: -6.13 ps (-1.55 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 8.25 fF | none | 24, worst 4.78 | `8bf3904f5018` |
| `GtKfsThVh` | 0.07: -15.00 ps (-0.35 %), weft_inv_4 A-Y rise at 20 ps, 2400 fF | 0.09: -31.00 ps (-0.47 %), weft_inv_4 A-Y rise at 20 ps, 2400 fF | 0.36: -14.13 ps (-1.81 %), weft_inv_4 A-Y fall at 1375 ps, 220 fF | 0.32: -1.42 ps (-1.60 %), weft_nand2_1 A-Y@B rise at 337.5 ps, 1.1 fF | none | 24, worst 37.74 | `8bf3904f5018` |
| `GtKhhTlVl` | 0.06: -6.91 ps (-0.32 %), weft_nor2_1 A-Y@!B rise at 150 ps, 100 fF | 0.11: -9.00 ps (-0.54 %), weft_nand2_1 B-Y@A rise at 400 ps, 100 fF | 0.17: -11.07 ps (-0.87 %), weft_nand2_1 A-Y@B rise at 2375 ps, 12.75 fF | 0.23: -6.71 ps (-1.17 %), weft_nand2_1 A-Y@B rise at 2375 ps, 12.75 fF | none | 24, worst 3.13 | `8bf3904f5018` |
| `GtKhhTlVt` | 0.03: -3.00 ps (-0.16 %), weft_nor2_1 B-Y@!A rise at 60 ps, 100 fF | 0.10: -0.70 ps (-0.48 %), weft_inv_4 A-Y rise at 400 ps, 24 fF | 0.26: -0.51 ps (-4.19 %), weft_inv_1 A-Y fall at 2219 ps, 1.325 fF | 0.28: +24.10 ps (+1.39 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 70 fF | weft_nand2_1 | 24, worst 3.55 | `8bf3904f5018` |
| `GtKhhTlVh` | 0.21: +0.41 ps (+1.97 %), weft_nand2_1 B-Y@A fall at 2688 ps, 4 fF | 0.09: -0.44 ps (-0.44 %), weft_inv_1 A-Y rise at 275 ps, 4 fF | 0.26: -8.05 ps (-1.31 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 1.1 fF | 0.35: -5.66 ps (-1.73 %), weft_inv_1 A-Y rise at 2375 ps, 3 fF | none | 24, worst 1.70 | `8bf3904f5018` |
| `GtKhhTtVl` | 0.04: -14.02 ps (-0.22 %), weft_inv_2 A-Y rise at 150 ps, 1200 fF | 0.19: -86.00 ps (-0.95 %), weft_inv_2 A-Y rise at 150 ps, 1200 fF | 0.34: -1.20 ps (-1.72 %), weft_inv_2 A-Y fall at 2844 ps, 5 fF | 0.24: +0.81 ps (+1.22 %), weft_inv_4 A-Y rise at 127.5 ps, 12 fF | none | 24, worst 2.90 | `8bf3904f5018` |
| `GtKhhTtVt` | 0.08: -11.00 ps (-0.38 %), weft_inv_4 A-Y rise at 1000 ps, 1000 fF | 0.10: -18.09 ps (-0.51 %), weft_inv_4 A-Y rise at 1000 ps, 1000 fF | 0.24: -11.71 ps (-1.20 %), weft_nand2_1 A-Y@B rise at 1375 ps, 33.75 fF | 0.15: -42.39 ps (-0.73 %), weft_nand2_1 B-Y@A rise at 2375 ps, 425 fF | none | 24, worst 1.64 | `8bf3904f5018` |
| `GtKhhTtVh` | 0.09: -9.42 ps (-0.43 %), weft_inv_2 A-Y rise at 20 ps, 500 fF | 0.09: -14.00 ps (-0.44 %), weft_inv_2 A-Y rise at 20 ps, 500 fF | 0.32: -4.75 ps (-1.60 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | 0.35: -3.47 ps (-1.75 %), weft_inv_1 A-Y rise at 550 ps, 8.25 fF | none | 24, worst 1.75 | `8bf3904f5018` |
| `GtKhhTmVl` | 0.12: -37.00 ps (-0.59 %), weft_inv_4 A-Y rise at 20 ps, 2400 fF | 0.19: -87.27 ps (-0.96 %), weft_inv_4 A-Y rise at 20 ps, 2400 fF | 0.41: -14.79 ps (-2.04 %), weft_nor2_1 A-Y@!B rise at 1375 ps, 10.5 fF | 0.22: -4.72 ps (-1.11 %), weft_nor2_1 A-Y@!B rise at 1375 ps, 10.5 fF | none | 24, worst 3.12 | `8bf3904f5018` |
| `GtKhhTmVt` | 0.06: -19.00 ps (-0.32 %), weft_nand2_1 B-Y@A rise at 1000 ps, 600 fF | 0.16: -63.00 ps (-0.79 %), weft_nand2_1 B-Y@A rise at 1000 ps, 600 fF | 0.34: -3.68 ps (-1.70 %), weft_inv_4 A-Y rise at 550 ps, 12 fF | 0.40: -2.80 ps (-2.00 %), weft_inv_4 A-Y rise at 550 ps, 12 fF | none | 24, worst 2.08 | `8bf3904f5018` |
| `GtKhhTmVh` | 0.04: -18.58 ps (-0.22 %), weft_nor2_1 A-Y@!B rise at 400 ps, 600 fF | 0.14: -80.00 ps (-0.68 %), weft_nor2_1 A-Y@!B rise at 400 ps, 600 fF | 0.27: -11.51 ps (-1.33 %), weft_nand2_1 B-Y@A rise at 1375 ps, 33.75 fF | 0.15: -4.48 ps (-0.73 %), weft_nand2_1 B-Y@A rise at 1375 ps, 33.75 fF | none | 24, worst 3.75 | `8bf3904f5018` |
| `GtKhhThVl` | 0.11: -31.00 ps (-0.54 %), weft_inv_4 A-Y rise at 105 ps, 2400 fF | 0.16: -4.01 ps (-0.78 %), weft_nand2_1 B-Y@A rise at 1000 ps, 27.5 fF | 0.18: -2.61 ps (-0.88 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 1.55 fF | 0.20: +0.40 ps (+1.29 %), weft_inv_4 A-Y fall at 50 ps, 12 fF | none | 24, worst 3.51 | `8bf3904f5018` |
| `GtKhhThVt` | 0.11: +0.24 ps (+0.57 %), weft_nor2_1 B-Y@!A fall at 2063 ps, 1.55 fF | 0.16: -10.00 ps (-0.79 %), weft_nand2_1 B-Y@A fall at 2375 ps, 100 fF | 0.33: -1.23 ps (-1.63 %), weft_inv_1 A-Y rise at 212.5 ps, 0.65 fF | 0.38: -1.10 ps (-1.92 %), weft_inv_1 A-Y rise at 212.5 ps, 0.65 fF | none | 24, worst 4.49 | `8bf3904f5018` |
| `GtKhhThVh` | 0.05: +0.17 ps (+0.23 %), weft_nor2_1 B-Y@!A fall at 2063 ps, 4 fF | 0.07: -1.13 ps (-0.33 %), weft_nand2_1 B-Y@A rise at 150 ps, 27.5 fF | 0.32: -2.61 ps (-1.60 %), weft_inv_4 A-Y rise at 212.5 ps, 33 fF | 0.32: -2.14 ps (-1.62 %), weft_inv_1 A-Y rise at 550 ps, 3 fF | none | 24, worst 2.36 | `8bf3904f5018` |
| `GtKhlTlVl` | 0.09: -14.07 ps (-0.47 %), weft_inv_2 A-Y rise at 150 ps, 500 fF | 0.18: -8.25 ps (-0.88 %), weft_inv_2 A-Y fall at 2375 ps, 200 fF | 0.25: -3.05 ps (-1.25 %), weft_inv_1 A-Y rise at 550 ps, 0.65 fF | 0.33: -1.70 ps (-1.67 %), weft_inv_1 A-Y rise at 550 ps, 0.65 fF | none | 24, worst 4.09 | `8bf3904f5018` |
| `GtKhlTlVt` | 0.06: -8.00 ps (-0.30 %), weft_inv_2 A-Y rise at 105 ps, 500 fF | 0.11: -19.57 ps (-0.53 %), weft_inv_2 A-Y rise at 105 ps, 500 fF | 0.33: -14.62 ps (-1.63 %), weft_inv_2 A-Y rise at 1375 ps, 42.5 fF | 0.34: -4.63 ps (-1.70 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 1.1 fF | weft_nand2_1 | 24, worst 1.83 | `8bf3904f5018` |
| `GtKhlTlVh` | 0.06: -11.30 ps (-0.29 %), weft_nor2_1 A-Y@!B rise at 5 ps, 250 fF | 0.12: -32.13 ps (-0.60 %), weft_nor2_1 A-Y@!B rise at 5 ps, 250 fF | 0.43: -29.91 ps (-2.14 %), weft_nor2_1 A-Y@!B rise at 2375 ps, 27.5 fF | 0.38: -1.79 ps (-1.88 %), weft_inv_1 A-Y rise at 550 ps, 0.65 fF | none | 24, worst 3.23 | `8bf3904f5018` |
| `GtKhlTtVl` | 0.11: -14.81 ps (-0.55 %), weft_inv_4 A-Y rise at 5 ps, 1000 fF | 0.22: -96.00 ps (-1.08 %), weft_inv_1 A-Y rise at 150 ps, 600 fF | 0.34: -1.02 ps (-1.72 %), weft_nand2_1 B-Y@A fall at 212.5 ps, 0.425 fF | 0.22: -5.59 ps (-1.09 %), weft_inv_1 A-Y fall at 2219 ps, 21.25 fF | none | 24, worst 3.52 | `8bf3904f5018` |
| `GtKhlTtVt` | 0.10: -27.00 ps (-0.48 %), weft_nand2_1 B-Y@A rise at 5 ps, 600 fF | 0.16: -66.00 ps (-0.81 %), weft_nand2_1 B-Y@A rise at 5 ps, 600 fF | 0.30: -5.32 ps (-1.52 %), weft_nor2_1 A-Y@!B fall at 850 ps, 21.25 fF | 0.34: -1.04 ps (-1.71 %), weft_nand2_1 B-Y@A rise at 212.5 ps, 0.65 fF | none | 24, worst 4.17 | `8bf3904f5018` |
| `GtKhlTtVh` | 0.07: -17.62 ps (-0.33 %), weft_inv_4 A-Y rise at 5 ps, 2400 fF | 0.11: -44.00 ps (-0.56 %), weft_inv_4 A-Y rise at 5 ps, 2400 fF | 0.33: -3.34 ps (-1.64 %), weft_nor2_1 A-Y@!B rise at 550 ps, 1.1 fF | 0.34: -2.37 ps (-1.70 %), weft_nand2_1 B-Y@A rise at 550 ps, 3 fF | none | 24, worst 3.69 | `8bf3904f5018` |
| `GtKhlTmVl` | 0.08: -5.00 ps (-0.40 %), weft_inv_4 A-Y rise at 400 ps, 400 fF | 0.10: -1.53 ps (-0.50 %), weft_inv_1 A-Y rise at 700 ps, 15 fF | 0.37: -21.04 ps (-1.84 %), weft_inv_4 A-Y rise at 2375 ps, 85 fF | 0.43: -15.52 ps (-2.15 %), weft_inv_4 A-Y rise at 2375 ps, 85 fF | none | 24, worst 3.54 | `8bf3904f5018` |
| `GtKhlTmVt` | 0.05: -0.12 ps (-0.27 %), weft_nand2_1 B-Y@A fall at 2063 ps, 2 fF | 0.14: -58.00 ps (-0.70 %), weft_inv_4 A-Y rise at 400 ps, 2400 fF | 0.40: -2.67 ps (-2.01 %), weft_nand2_1 B-Y@A fall at 212.5 ps, 8.25 fF | 0.31: -12.93 ps (-1.54 %), weft_nand2_1 B-Y@A rise at 2375 ps, 33.75 fF | none | 24, worst 3.65 | `8bf3904f5018` |
| `GtKhlTmVh` | 0.05: -23.00 ps (-0.27 %), weft_nor2_1 B-Y@!A rise at 60 ps, 600 fF | 0.11: -64.99 ps (-0.55 %), weft_nor2_1 B-Y@!A rise at 60 ps, 600 fF | 0.28: -2.80 ps (-1.40 %), weft_inv_1 A-Y rise at 550 ps, 3 fF | 0.38: -2.54 ps (-1.89 %), weft_inv_1 A-Y rise at 550 ps, 3 fF | none | 24, worst 2.40 | `8bf3904f5018` |
| `GtKhlThVl` | 0.05: -1.73 ps (-0.25 %), weft_inv_4 A-Y rise at 40 ps, 280 fF | 0.08: -1.70 ps (-0.38 %), weft_inv_1 A-Y fall at 1000 ps, 40 fF | 0.20: -0.68 ps (-1.01 %), weft_inv_4 A-Y rise at 127.5 ps, 3.5 fF | 0.30: +0.60 ps (+1.83 %), weft_nand2_1 A-Y@B fall at 40 ps, 1.55 fF | none | 24, worst 2.63 | `8bf3904f5018` |
| `GtKhlThVt` | 0.06: -1.90 ps (-0.29 %), weft_nand2_1 B-Y@A rise at 105 ps, 70 fF | 0.08: -7.00 ps (-0.39 %), weft_inv_4 A-Y fall at 400 ps, 1000 fF | 0.27: -0.53 ps (-1.49 %), weft_inv_1 A-Y fall at 2688 ps, 0.425 fF | 0.39: +0.77 ps (+3.30 %), weft_inv_4 A-Y rise at 30 ps, 3.5 fF | none | 24, worst 3.72 | `8bf3904f5018` |
| `GtKhlThVh` | 0.05: -2.10 ps (-0.25 %), weft_inv_2 A-Y rise at 60 ps, 200 fF | 0.06: -0.22 ps (-0.31 %), weft_nand2_1 B-Y@A rise at 105 ps, 4 fF | 0.27: -5.27 ps (-1.36 %), weft_nand2_1 B-Y@A fall at 1188 ps, 21.25 fF | 0.23: -4.70 ps (-1.17 %), weft_nand2_1 B-Y@A fall at 1188 ps, 21.25 fF | none | 24, worst 4.70 | `8bf3904f5018` |
| `GtKlhTlVl` | 0.04: -0.44 ps (-0.21 %), weft_inv_1 A-Y rise at 20 ps, 15 fF | 0.12: -6.35 ps (-0.58 %), weft_inv_1 A-Y fall at 1750 ps, 175 fF | 0.26: -5.31 ps (-1.31 %), weft_inv_4 A-Y rise at 550 ps, 33 fF | 0.29: -2.65 ps (-1.47 %), weft_inv_2 A-Y rise at 850 ps, 6 fF | none | 24, worst 4.61 | `8bf3904f5018` |
| `GtKlhTlVt` | 0.04: -6.21 ps (-0.22 %), weft_nor2_1 B-Y@!A fall at 1188 ps, 600 fF | 0.07: -10.82 ps (-0.34 %), weft_nor2_1 B-Y@!A fall at 1188 ps, 600 fF | 0.15: -2.07 ps (-0.75 %), weft_inv_2 A-Y rise at 850 ps, 1.75 fF | 0.24: -1.57 ps (-1.21 %), weft_inv_2 A-Y rise at 850 ps, 1.75 fF | weft_nand2_1 | 24, worst 4.02 | `8bf3904f5018` |
| `GtKlhTlVh` | 0.07: -10.00 ps (-0.34 %), weft_inv_4 A-Y rise at 1000 ps, 1000 fF | 0.11: -4.35 ps (-0.56 %), weft_nor2_1 B-Y@!A fall at 2375 ps, 70 fF | 0.23: -6.88 ps (-1.13 %), weft_inv_2 A-Y rise at 2375 ps, 6 fF | 0.38: -6.09 ps (-1.92 %), weft_inv_2 A-Y rise at 2375 ps, 6 fF | none | 24, worst 2.71 | `8bf3904f5018` |
| `GtKlhTtVl` | 0.10: -14.00 ps (-0.48 %), weft_inv_4 A-Y rise at 400 ps, 1000 fF | 0.15: -29.00 ps (-0.77 %), weft_nand2_1 B-Y@A rise at 60 ps, 250 fF | 0.23: -4.41 ps (-1.16 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 0.65 fF | 0.30: -3.38 ps (-1.48 %), weft_nor2_1 B-Y@!A rise at 1375 ps, 0.65 fF | none | 24, worst 2.75 | `8bf3904f5018` |
| `GtKlhTtVt` | 0.09: -12.00 ps (-0.44 %), weft_inv_4 A-Y rise at 700 ps, 1000 fF | 0.10: -18.00 ps (-0.51 %), weft_inv_4 A-Y rise at 700 ps, 1000 fF | 0.28: -2.31 ps (-1.40 %), weft_inv_1 A-Y rise at 550 ps, 0.65 fF | 0.40: -1.98 ps (-2.00 %), weft_inv_1 A-Y rise at 550 ps, 0.65 fF | none | 24, worst 0.81 | `8bf3904f5018` |
| `GtKlhTtVh` | 0.07: -18.58 ps (-0.35 %), weft_inv_4 A-Y rise at 20 ps, 2400 fF | 0.12: -49.00 ps (-0.62 %), weft_inv_4 A-Y rise at 20 ps, 2400 fF | 0.39: -0.78 ps (-1.99 %), weft_nor2_1 B-Y@!A fall at 1563 ps, 2.5 fF | 0.24: -12.41 ps (-1.18 %), weft_nand2_1 B-Y@A fall at 2531 ps, 85 fF | none | 24, worst 2.72 | `8bf3904f5018` |
| `GtKlhTmVl` | 0.05: -1.90 ps (-0.23 %), weft_nand2_1 B-Y@A rise at 150 ps, 70 fF | 0.10: -5.06 ps (-0.49 %), weft_nand2_1 B-Y@A rise at 150 ps, 70 fF | 0.33: -4.26 ps (-1.67 %), weft_nor2_1 A-Y@!B rise at 550 ps, 1.1 fF | 0.41: -5.16 ps (-2.03 %), weft_inv_4 A-Y rise at 1375 ps, 12 fF | none | 24, worst 3.54 | `8bf3904f5018` |
| `GtKlhTmVt` | 0.05: -1.10 ps (-0.24 %), weft_nand2_1 B-Y@A rise at 150 ps, 40 fF | 0.16: -6.30 ps (-0.81 %), weft_inv_4 A-Y rise at 1750 ps, 160 fF | 0.34: -26.32 ps (-1.68 %), weft_nand2_1 A-Y@B rise at 2375 ps, 55 fF | 0.28: -3.67 ps (-1.38 %), weft_nand2_1 B-Y@A rise at 850 ps, 8.25 fF | none | 24, worst 2.34 | `8bf3904f5018` |
| `GtKlhTmVh` | 0.14: +0.32 ps (+0.68 %), weft_inv_4 A-Y fall at 2063 ps, 16 fF | 0.06: -0.21 ps (-0.29 %), weft_nand2_1 B-Y@A rise at 400 ps, 0.2 fF | 0.33: -3.46 ps (-1.64 %), weft_inv_1 A-Y fall at 337.5 ps, 21.25 fF | 0.38: -6.13 ps (-1.92 %), weft_inv_2 A-Y rise at 1375 ps, 16.5 fF | none | 24, worst 3.06 | `8bf3904f5018` |
| `GtKlhThVl` | 0.07: -2.26 ps (-0.34 %), weft_inv_1 A-Y rise at 5 ps, 70 fF | 0.07: -5.08 ps (-0.37 %), weft_nand2_1 B-Y@A rise at 20 ps, 100 fF | 0.29: -3.45 ps (-1.45 %), weft_inv_4 A-Y fall at 550 ps, 51 fF | 0.30: +0.60 ps (+1.83 %), weft_nand2_1 A-Y@B fall at 40 ps, 1.55 fF | none | 24, worst 4.11 | `8bf3904f5018` |
| `GtKlhThVt` | 0.07: -8.00 ps (-0.37 %), weft_nand2_1 B-Y@A rise at 40 ps, 250 fF | 0.10: -15.62 ps (-0.50 %), weft_nand2_1 B-Y@A rise at 40 ps, 250 fF | 0.31: -1.70 ps (-1.53 %), weft_nor2_1 A-Y@!B fall at 212.5 ps, 5 fF | 0.50: -1.00 ps (-2.79 %), weft_inv_4 A-Y rise at 82.5 ps, 3.5 fF | none | 24, worst 3.91 | `8bf3904f5018` |
| `GtKlhThVh` | 0.04: -6.53 ps (-0.20 %), weft_nor2_1 A-Y@!B rise at 5 ps, 250 fF | 0.11: -2.60 ps (-0.54 %), weft_nand2_1 B-Y@A rise at 1000 ps, 27.5 fF | 0.29: -3.08 ps (-1.44 %), weft_nor2_1 A-Y@!B fall at 550 ps, 12.75 fF | 0.19: -1.87 ps (-0.96 %), weft_nor2_1 A-Y@!B fall at 550 ps, 12.75 fF | none | 24, worst 4.00 | `8bf3904f5018` |
| `GtKllTlVl` | 0.04: -5.68 ps (-0.19 %), weft_inv_4 A-Y rise at 60 ps, 1000 fF | 0.15: -33.00 ps (-0.77 %), weft_inv_4 A-Y rise at 60 ps, 1000 fF | 0.27: -7.31 ps (-1.33 %), weft_inv_1 A-Y fall at 1906 ps, 21.25 fF | 0.34: -15.24 ps (-1.72 %), weft_nand2_1 B-Y@A fall at 2844 ps, 55 fF | none | 24, worst 2.78 | `8bf3904f5018` |
| `GtKllTlVt` | 0.03: -5.00 ps (-0.16 %), weft_inv_1 A-Y rise at 1000 ps, 250 fF | 0.13: -24.24 ps (-0.66 %), weft_inv_1 A-Y rise at 1000 ps, 250 fF | 0.32: -0.64 ps (-7.95 %), weft_inv_1 A-Y fall at 1563 ps, 0.5375 fF | 0.19: +2.81 ps (+0.97 %), weft_nor2_1 A-Y@!B rise at 275 ps, 10.5 fF | weft_nand2_1 | 24, worst 2.78 | `8bf3904f5018` |
| `GtKllTlVh` | 0.08: -22.00 ps (-0.39 %), weft_nand2_1 B-Y@A rise at 40 ps, 600 fF | 0.19: -75.01 ps (-0.93 %), weft_nand2_1 B-Y@A rise at 40 ps, 600 fF | 0.18: -3.64 ps (-0.92 %), weft_nor2_1 A-Y@!B fall at 850 ps, 33.75 fF | 0.18: -0.82 ps (-0.88 %), weft_nor2_1 B-Y@!A rise at 337.5 ps, 0.65 fF | none | 24, worst 5.34 | `8bf3904f5018` |
| `GtKllTtVl` | 0.08: +0.16 ps (+0.41 %), weft_nand2_1 A-Y@B fall at 2063 ps, 0.2 fF | 0.10: -30.00 ps (-0.49 %), weft_nor2_1 A-Y@!B rise at 400 ps, 250 fF | 0.23: -8.28 ps (-1.17 %), weft_inv_2 A-Y rise at 1375 ps, 25.5 fF | 0.29: -6.03 ps (-1.44 %), weft_inv_2 A-Y rise at 1375 ps, 25.5 fF | none | 24, worst 0.43 | `8bf3904f5018` |
| `GtKllTtVt` | 0.10: -28.09 ps (-0.48 %), weft_inv_4 A-Y rise at 40 ps, 2400 fF | 0.13: -54.00 ps (-0.64 %), weft_inv_4 A-Y rise at 40 ps, 2400 fF | 0.31: -0.62 ps (-1.65 %), weft_inv_2 A-Y fall at 850 ps, 2.125 fF | 0.25: -5.15 ps (-1.27 %), weft_inv_2 A-Y rise at 1375 ps, 25.5 fF | none | 24, worst 3.06 | `8bf3904f5018` |
| `GtKllTtVh` | 0.05: +0.19 ps (+0.25 %), weft_nor2_1 A-Y@!B fall at 2688 ps, 4 fF | 0.08: -0.60 ps (-0.38 %), weft_inv_2 A-Y fall at 400 ps, 30 fF | 0.27: -2.64 ps (-1.34 %), weft_nor2_1 A-Y@!B fall at 1188 ps, 8.25 fF | 0.36: -7.67 ps (-1.78 %), weft_inv_2 A-Y rise at 2375 ps, 16.5 fF | none | 24, worst 2.65 | `8bf3904f5018` |
| `GtKllTmVl` | 0.08: -10.14 ps (-0.38 %), weft_inv_4 A-Y rise at 60 ps, 1000 fF | 0.11: -21.00 ps (-0.55 %), weft_inv_4 A-Y rise at 60 ps, 1000 fF | 0.31: -1.31 ps (-1.56 %), weft_nor2_1 B-Y@!A fall at 212.5 ps, 2.5 fF | 0.34: -6.35 ps (-1.72 %), weft_nand2_1 A-Y@B rise at 1375 ps, 8.25 fF | none | 24, worst 2.26 | `8bf3904f5018` |
| `GtKllTmVt` | 0.12: -35.00 ps (-0.60 %), weft_inv_4 A-Y rise at 275 ps, 2400 fF | 0.15: -64.00 ps (-0.77 %), weft_inv_4 A-Y rise at 275 ps, 2400 fF | 0.34: -3.43 ps (-1.68 %), weft_inv_2 A-Y fall at 1563 ps, 16.5 fF | 0.43: -7.37 ps (-2.14 %), weft_inv_4 A-Y rise at 1375 ps, 33 fF | none | 24, worst 2.56 | `8bf3904f5018` |
| `GtKllTmVh` | 0.04: +0.17 ps (+0.22 %), weft_inv_1 A-Y fall at 2688 ps, 6 fF | 0.10: -3.20 ps (-0.51 %), weft_inv_1 A-Y rise at 1750 ps, 27.5 fF | 0.33: -4.76 ps (-1.67 %), weft_inv_2 A-Y rise at 550 ps, 16.5 fF | 0.36: -3.60 ps (-1.82 %), weft_inv_2 A-Y rise at 550 ps, 16.5 fF | none | 24, worst 3.99 | `8bf3904f5018` |
| `GtKllThVl` | 0.08: -35.00 ps (-0.38 %), weft_nor2_1 A-Y@!B rise at 5 ps, 600 fF | 0.15: -100.00 ps (-0.77 %), weft_nor2_1 A-Y@!B rise at 5 ps, 600 fF | 0.28: -1.42 ps (-1.39 %), weft_nand2_1 B-Y@A fall at 550 ps, 1.55 fF | 0.35: +0.86 ps (+1.73 %), weft_nand2_1 A-Y@B rise at 82.5 ps, 1.1 fF | none | 24, worst 3.90 | `8bf3904f5018` |
| `GtKllThVt` | 0.05: -8.00 ps (-0.26 %), weft_nor2_1 B-Y@!A fall at 275 ps, 600 fF | 0.06: -13.00 ps (-0.32 %), weft_nor2_1 B-Y@!A fall at 275 ps, 600 fF | 0.29: -7.36 ps (-1.43 %), weft_nand2_1 B-Y@A rise at 850 ps, 21.25 fF | 0.28: -1.14 ps (-1.42 %), weft_nand2_1 A-Y@B rise at 212.5 ps, 1.55 fF | none | 24, worst 6.13 | `8bf3904f5018` |
| `GtKllThVh` | 0.06: -10.52 ps (-0.32 %), weft_nor2_1 A-Y@!B rise at 150 ps, 250 fF | 0.10: -27.00 ps (-0.52 %), weft_nand2_1 B-Y@A fall at 150 ps, 600 fF | 0.48: -0.96 ps (-3.70 %), weft_inv_2 A-Y fall at 2063 ps, 5 fF | 0.39: +4.60 ps (+1.93 %), weft_nor2_1 A-Y@!B rise at 275 ps, 10.5 fF | none | 24, worst 2.28 | `8bf3904f5018` |

## Shares of the allowance

Every delay and slew item of both reports.

| Share | Items | Of which under tool: rows |
|---|---|---|
| 0.0 to 0.1 | 7465 | 284 |
| 0.1 to 0.2 | 1457 | 591 |
| 0.2 to 0.3 | 588 | 159 |
| 0.3 to 0.4 | 279 | 104 |
| 0.4 to 0.5 | 160 | 135 |
| 0.5 to 0.6 | 121 | 121 |
| 0.6 to 0.7 | 40 | 40 |
| 0.7 to 0.8 | 119 | 119 |
| 0.8 to 0.9 | 87 | 87 |
| 0.9 to 1.0 | 53 | 53 |
| past 1.0 | 731 | 731 |
