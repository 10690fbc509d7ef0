# CI step times

These times come from one `.ci/run` on a clean clone of commit 529937e, pinned to two cores with `taskset -c 0,1`, with an empty home folder. The library holds the three inverters with their CCS groups, and the four CI corners need three measurement caches (`tt_Tt_Vt`, `ss_Th_Vl` and `tt_Tt_Vl`, which `GtKhlTtVl` and `GtKlhTtVl` share).

| Step | Command | Time (s) |
|---|---|---|
| tools | `tests/tools.sh` | 0 |
| unit | `make unit`, 468 tests | 19 |
| extract | `make -j2 extract` | 3 |
| characterise | `make -j2 libs samples`, three caches, four Liberty files and two samples | 212 |
| ccs | `tests/ccs_check.tcl` on the four libraries and the CCS sample | 2 |
| ladder | `tests/ladder.tcl`, the ladder net at four corners | 6 |
| verilog | `bin/weft check-verilog GtKttTtVt` | 1 |
| abc | `tests/abc_read.tcl` on the four libraries and two samples | 0 |
| signoff-weft | `signoff run signoff/weft.toml` | 16 |
| signoff-weft_models | `signoff run signoff/weft_models.toml` | 9 |
| pending | `tests/pending.tcl` | 0 |
| total | | 268 |

The whole run took 4 min 28 s of wall time, 6 min 11 s of user time and 58 s of system time. The CCS waveforms added about 15 % to the characterisation (185 s at commit 3bc949a without them). The plan's budget of about 48 minutes on two cores is for the whole library with the routed block, the net proof and the kit reference, most of which is not built yet, so these times can't replace it yet.

## Accuracy in the same run

The refinement and arcs figures below come from the earlier run at commit 3bc949a, whose tables are the same apart from the CCS groups. The worst refinement centre of each cache is printed by `bin/weft lib`. A centre's error is bilinear interpolation against the simulated centre, over the target of 2.5 % or 1 ps, whichever is larger.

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
