# CI step times

These times come from one `.ci/run` on a clean clone of commit 3bc949a, pinned to two cores with `taskset -c 0,1`, with an empty home folder. The library holds the three inverters, and the four CI corners need three measurement caches (`tt_Tt_Vt`, `ss_Th_Vl` and `tt_Tt_Vl`, which `GtKhlTtVl` and `GtKlhTtVl` share).

| Step | Command | Time (s) |
|---|---|---|
| tools | `tests/tools.sh` | 0 |
| unit | `make unit`, 297 tests | 8 |
| extract | `make -j2 extract` | 3 |
| characterise | `make -j2 libs`, three caches and four Liberty files | 185 |
| abc | `tests/abc_read.tcl` on the four Liberty files | 0 |
| signoff-weft | `signoff run signoff/weft.toml` | 15 |
| signoff-weft_models | `signoff run signoff/weft_models.toml` | 8 |
| pending | `tests/pending.tcl` | 0 |
| total | | 219 |

The whole run took 3 min 39 s of wall time, 5 min 1 s of user time and 52 s of system time. The plan's budget of about 48 minutes on two cores is for the whole library with the routed block, the net proof and the kit reference, none of which is built yet, so these times can't replace it yet.

## Accuracy in the same run

The worst refinement centre of each cache is printed by `bin/weft lib`. A centre's error is bilinear interpolation against the simulated centre, over the target of 2.5 % or 1 ps, whichever is larger.

| Cache | Worst centre | Error | Share of target |
|---|---|---|---|
| `tt_Tt_Vt` | `weft_inv_1` fall delay at 2.3125 ns, 1.625 fF | −0.927 ps | 0.93 |
| `ss_Th_Vl` | `weft_inv_2` fall delay at 0.55 ns, 6 fF | −3.164 ps (−2.38 %) | 0.95 |
| `tt_Tt_Vl` | `weft_inv_1` rise transition at 0.04 ns, 0.875 fF | +0.952 ps (+3.14 %) | 0.95 |

The fall delay of `weft_inv_1` at the slowest slews and lightest loads lies close to zero (about 0.4 ps), so its relative error is large while its absolute error stays under the 1 ps floor.

The sign-off arcs check of `signoff/weft_models.toml` simulates each delay and slew table again at one grid point and one point between. The table below gives the worst item of each corner, read from the `table_ps` and `ngspice_ps` fields of `build/signoff/weft_models/report.json`, as a share of the allowance of 5 % or 2 ps.

| Corner | Worst on the grid | Share | Worst between points | Share |
|---|---|---|---|---|
| `GtKttTtVt` | `weft_inv_1` fall slew, −0.18 % | 0.04 | `weft_inv_4` rise slew, −1.61 % | 0.32 |
| `GtKssThVl` | `weft_inv_1` rise slew, −0.50 % | 0.10 | `weft_inv_2` fall delay, −1.46 % | 0.29 |
| `GtKhlTtVl` | `weft_inv_1` rise slew, −1.03 % | 0.21 | `weft_inv_4` rise slew, −0.58 % | 0.12 |
| `GtKlhTtVl` | `weft_inv_4` rise slew, −0.56 % | 0.11 | `weft_inv_2` rise slew, +1.26 % | 0.17 |
