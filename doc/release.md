# Release run

This page records the release runs over the corners of the specification: what was run, on how many cores, how long it took and how many simulations each arc edge needed. `reports/corners.md` holds the sign-off figures of each corner that was signed off.

## Run at commit 490e150

`make -k -j8 release` ran in a clean clone of commit 490e150 on the machine's 8 cores (`nproc`), with an empty home folder, from 04:40:47 to 07:01:40 UTC on 2026-12-23, 8453 s of wall time. It was then stopped by command, so that the sign-off and a CI run could finish within the session: 32 of the 60 device corners had their cache. For all but about 3 minutes of it, a `.ci/run` pinned to two of the same cores (`taskset -c 2,3`) ran beside it, ten ngspice processes on eight cores, so these are the times of a shared machine.

| Figure | Value |
|---|---|
| device corners characterised | 32 of 60: every temperature and supply of `tt` and `ss`, and `ff` at `Tl` and `Tt` with every supply and at `TmVl` and `TmVt` |
| corners with a library | 80 of 108, written from those caches in 56 s on six cores |
| arc edges | 640, 20 a device corner |
| runs per arc edge | median 318, largest 1348 (`weft_ebufn_1` `TE_B` to `Z` disable fall at `ff_Tl_Vh`), smallest 113 |
| runs in all | 261,139 |
| cells left out | 14 cell and corner pairs at 12 corners: 11 whose leakage the gmin ladder can't confirm at `Tl` (or whose value is not positive), and 3 `weft_ebufn_1` disable falls whose grid reached 24 points with a centre still past 5 % or 2 ps (`GtKffTlVt`, `GtKssTlVt`, `GtKssTtVl`); each stands on `signoff/pending` with its values |

The runs per arc edge were counted from the `runs` entry of every arc table in the 32 caches (`build/char/*/cache.dict`). Eight workers for 8453 s over 261,139 runs is 0.26 s of a worker a run, against the 28 ms of ngspice time a run that the plan's budget takes from the first inverter library; at this rate the 60 device corners take about 4.4 hours of wall time on these 8 cores when shared with a CI run, against the plan's estimate of 53 minutes. The falling edge of `weft_inv_1` alone took from 421 runs (`ss_Th_Vl`) to 965 runs (`ff_Tl_Vh`) on the axes that end at 3.0 ns and start at 0.2 fF. What the time goes to beyond the runs' count was not measured.

The first start of the run, at commit 78c16c3, stopped at every −40 °C corner, on a leakage that a tenfold smaller gmin moved by 41.5 %. The gmin ladder of commit 490e150 is the fix (design review U11).

### Sign-off of the 80 corners

The 80 corners were signed off with the configurations that `bin/weft release-part` wrote from `signoff/weft_all.toml` and `signoff/weft_models_all.toml` into `build/release/`, named `weft_all_part` and `weft_models_all_part` so that the lock check, which holds a configuration of the release's name to its whole locked list, does not judge a part as the release. Both ran at 07:26 UTC, side by side on the 8 cores, with the pending list of commit 44c3ff2:

| Configuration | Time (s) | Verdict |
|---|---|---|
| `weft_all_part` (cells: drawn checks, glue block, logic, Liberty, arcs on the grid, samples) | 266 | SIGNOFF OPEN: 9 checks passed; liberty and arcs open |
| `weft_models_all_part` (models: logic, Liberty, arcs on and between grid points) | 247 | SIGNOFF OPEN: 1 check passed; liberty and arcs open |

What stands open is on `signoff/pending`: the cells left out (liberty, and the arcs runs that have no cell), the three-state buffer's items, which the check loads with the whole index outside `Z` (the `tool:` rows, measured again at `GtKffTlVh`), and the check's leakage at −40 °C, which it takes at gmin 1e-15 where gmin's own current is larger than the cells' (the `tool:` rows, with one item at `GtKssTmVl`). No delay or slew item of the five other cells failed: the worst on the grid is 0.22 of the allowance and the worst between grid points 0.50 (`reports/corners.md`).

The stand-in of the three-state rows, `tests/replay.tcl`, ran on the 80 libraries after the sign-off (at commit 490e150's replay code, which is unchanged since): the output replay passed 1216 items, worst 0.50 of the allowance (`weft_ebufn_1` enable fall delay between grid points at `GtKffTtVl`), in 204 s, and the disable replay 304 items, worst 0.45 (disable fall delay between grid points at `GtKhhTtVt`), in 138 s. Each failed on the 4 libraries that leave `weft_ebufn_1` out (`GtKffTlVt`, `GtKssTlVl`, `GtKssTlVt` and `GtKssTtVl`), which hold no three-state arc to replay, as a replay with nothing to replay must.

The other 28 corners (`Kff` at `TmVh` and `Th`, and every corner of `Ksf` and `Kfs`) have no library yet, and `signoff/weft_all.toml` and `signoff/weft_models_all.toml` have not run whole on one build: `plan:release:corners` and `plan:release:whole`.
