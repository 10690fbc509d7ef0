# CI step times

These times come from one `.ci/run` on a clean clone of commit ce84081, pinned to two cores with `taskset -c 2,3`, with an empty home folder. The library holds the six own cells with their CCS groups at the four CI corners, in three measurement caches (`tt_Tt_Vt`, `ss_Th_Vl` and `tt_Tt_Vl`, which `GtKhlTtVl` and `GtKlhTtVl` share), and the kit's six cells at `GtKttTtVt` in a fourth cache of their own, all in one `-j2` pool. The glue block is placed, routed and extracted at the four CI corners' RC variants (`typical`, `hrhc`, `hrlc`, `lrhc`).

| Step | Command | Time (s) |
|---|---|---|
| tools | `tests/tools.sh` | 0 |
| unit | `make unit`, 725 tests and 4 listed misses | 76 |
| extract | `make -j2 extract`, the own cells and the kit's | 6 |
| glue | `make glue`, OpenROAD place and route and Magic's GDS | 18 |
| nets | `make -j2 nets`, four Magic extractions and the totals | 165 |
| wire_temperature | `tests/wire_temperature.tcl` | 3 |
| characterise | `make -j2 libs kit samples`, four caches, five Liberty files and two samples | 906 |
| ccs | `tests/ccs_check.tcl` on the five libraries and the CCS sample | 3 |
| spef | `make -j2 spef`, a detailed and two reduced files at each corner | 8 |
| spef_check | `tests/spef_check.tcl`, OpenSTA on every SPEF | 11 |
| pi_check | `tests/pi_check.tcl` | 4 |
| disable | `tests/replay.tcl disable` on the own libraries | 3 |
| output_replay | `tests/replay.tcl output` on the own libraries | 7 |
| disable_kit | `tests/replay.tcl disable` on the kit library | 1 |
| output_replay_kit | `tests/replay.tcl output` on the kit library | 1 |
| ladder | `tests/ladder.tcl`, six net cases at four corners | 31 |
| verilog | `bin/weft check-verilog GtKttTtVt` | 0 |
| abc | `tests/abc_read.tcl` on the five libraries and two samples | 2 |
| signoff-weft | `signoff run signoff/weft.toml`, with the routed check on the glue block | 85 |
| signoff-weft_models | `signoff run signoff/weft_models.toml` | 19 |
| signoff-kit | `signoff run signoff/kit.toml` | 7 |
| kit_reference | `make kit-reference` | 33 |
| pending | `tests/pending.tcl` | 0 |
| total | | 1389 |

The whole run took 23 min 9 s of wall time, 37 min 41 s of user time and 3 min 22 s of system time. Against the run at commit 34c04bb (1068 s), before the glue block, the block adds 321 s: 18 s to route it, 165 s to extract it, 60 s more in `signoff-weft` for its routed check, 26 s of SPEF steps and 25 s more of unit tests; characterisation took 906 s against 881 s. The run at commit f10d498, before the kit cells, took 1028 s, and the three inverters alone at commit 529937e took 268 s. The plan's budget of about 48 minutes on two cores is for the whole library with the routed block, the net proof and the mismatch runs, of which the proof bench and the mismatch runs are not built yet.

## Run at commit d222a2d

A later `.ci/run` on a clean clone of commit d222a2d, pinned to the same two cores with nothing else running, took 1608 s (26 min 48 s). The grid then had the slew axis that ends at 3.0 ns and the 0.2 fF first load, and `make unit` held 788 tests and 4 listed misses. Its steps took the times of the table above within a few seconds, except these:

| Step | Time at ce84081 (s) | Time at d222a2d (s) |
|---|---|---|
| unit | 76 | 77 |
| nets | 165 | 139 |
| characterise | 906 | 1183 |
| signoff-weft | 85 | 69 |
| kit_reference | 33 | 23 |
| total | 1389 | 1608 |

The longer axes add 277 s to characterisation. A run at commit 8bf3904, beside `make -j8 release` on the same machine, took 2350 s, 1852 s of it to characterise.

## Run at commit 644b9ff

The `.ci/run` on a clean clone of commit 644b9ff, pinned to cores 2 and 3, added the mismatch samples and the summary. It took 2421 s. For its first two minutes `make -j4 mc` ran on cores 4 to 7 of the same machine, and its characterisation took 1733 s against 1183 s at d222a2d, with no change to the characteriser's runs, so the total is not a figure of the flow. The new steps took these times:

| Step | Command | Time (s) |
|---|---|---|
| unit | `make unit`, 813 tests and 4 listed misses | 69 |
| mismatch | `make -j2 mc mc-off`, 50 samples of the six cells and 50 of `weft_inv_1` with the switch off | 161 |
| mc_check | `tests/mc_check.tcl` | 2 |
| report | `make report`, the summary and four corner pages | 1 |

The mismatch step adds 164 s to a CI run on two cores. A sample of the six cells runs 4.5 s on one core.

## Run at commit ba5e49f

The `.ci/run` on a clean clone of commit ba5e49f, pinned to cores 2 and 3 of an otherwise idle machine, added the nets bench, the port nets and step `axes_check`. It took 2371 s. Step `wire_temperature` failed in that run on the jog of the rerouted `sense_long` (design review U19), which the next commit mends, and took 3 s. The steps that changed:

| Step | Command | Time (s) |
|---|---|---|
| unit | `make unit`, 836 tests passed and 5 listed misses | 68 |
| nets | `make -j2 nets`, four extractions of 16 nets | 157 |
| characterise | `make -j2 libs kit samples`, with first loads of 0.5 fF for `weft_inv_2` and 2 fF for `weft_ebufn_1` | 1498 |
| axes_check | `tests/axes_check.tcl`, every glue net's pi at the four CI corners | 18 |
| signoff-weft | `signoff run signoff/weft.toml`, with the nets bench: five nets at four corners | 323 |
| report | `make report`, four corner pages, the summary and `nets.md` | 1 |

The nets bench adds about 250 s to `signoff-weft`, which took 69 s at d222a2d without it. The lower first loads add 202 s to characterisation against the last run at commit 790ef4e (1296 s).

## Run at commit 36d164e

The `.ci/run` on a clean clone of commit 36d164e, pinned to cores 6 and 7 with `taskset -c 6,7` and an empty home folder, added the stage and reduced-bus figures of the nets bench, its three planted faults and steps `faults_check` and `stage_check`. It passed every step in 2403 s (40 min 3 s), with 67 min 24 s of user time. The steps that changed:

| Step | Command | Time (s) |
|---|---|---|
| unit | `make unit`, 874 tests passed and 5 listed misses | 81 |
| faults_check | `tests/faults_check.tcl signoff/weft.toml`, a dry run of each patch | 0 |
| characterise | `make -j2 libs kit samples` | 1266 |
| signoff-weft | `signoff run signoff/weft.toml`, of which the spec check (the nets bench, 31 rows) took 349 s and the faults check 281 s | 632 |
| stage_check | `tests/stage_check.tcl GtKttTtVt logic_short` | 2 |

The faults check runs each fault's spec row alone in a patched copy, at the four CI corners: the `sense_long` bench once and the `bus_enable` bench twice, after `make respef` or `make relib`. Against the run at commit 37500b9 (2282 s, `signoff-weft` 293 s) the stages, the reduced bus and the faults add 339 s to `signoff-weft` and 2 s of new steps, 281 s of it for the faults and the rest for the reduced sessions of `bus` and the stage paths. Characterisation took 1266 s, against 1244 s and 1554 s in two earlier runs of the same characteriser, so the total moves with it more than with these parts.

## Accuracy of the three inverters

The refinement and arcs figures below come from the run at commit 3bc949a, on the three inverters alone, before the CCS groups. The worst refinement centre of each cache is printed by `bin/weft lib`. A centre's error is bilinear interpolation against the simulated centre, over the target of 2.5 % or 1 ps, whichever is larger.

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

## Run at commit 43f11fd

The `.ci/run` on a clean clone of commit 43f11fd, pinned to cores 6 and 7 with `taskset -c 6,7` and an empty home folder, added the split of the long wires, the timed path and the SDF round trip, with steps `segment_check`, `sdf_check` and `path_check`. It passed every step in 3300 s (55 min 0 s). The steps that changed:

| Step | Command | Time (s) |
|---|---|---|
| unit | `make unit`, 946 tests passed and 5 listed misses | 89 |
| characterise | `make -j2 libs kit samples` | 1617 |
| segment_check | `tests/segment_check.tcl GtKttTtVt GtKssThVl`, twelve reference runs of `sense_long` | 127 |
| sdf_check | `tests/sdf_check.tcl` at the four CI corners | 3 |
| signoff-weft | `signoff run signoff/weft.toml`, of which the spec check (the nets bench and the path bench, 32 rows) took 516 s and the faults check 406 s | 924 |
| path_check | `tests/path_check.tcl GtKttTtVt` | 5 |

Against the run at commit 36d164e (2403 s) the new steps add 135 s and `signoff-weft` 292 s, of which the path bench takes about 90 s of ngspice on one core (the last run of each reference) and the faults check 125 s more on the split networks. The characteriser did not change, but it took 1617 s against 1266 s, and 1844 s in the run at commit ed1d56d. In both runs the kit's cache started last and ran alone for its last 16 minutes, so the flow now starts it first.

The run at commit ed1d56d, whose path reference ran at the nets bench's time step of at most 0.2 ps, took 3942 s, past the hour: its path runs took 476 s of ngspice and `signoff-weft` 1271 s. Commit 43f11fd holds the path to 1 ps, which moves no crossing by more than 0.07 ps.
