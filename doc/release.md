# Release run

`make -jN release` characterises the specification's 108 corners and signs them off (README, section "Release"). This page records the runs that were made: what ran, on how many cores, how long it took and how many simulations each arc edge needed. `reports/corners.md` holds the sign-off figures of every corner.

## Run at commit 8bf3904

`make -k -j8 release` ran in a clean clone of commit 8bf3904 on the machine's 8 cores (`nproc`), with an empty home folder, on 2026-12-23. It characterised all 60 device corners, wrote the 108 Liberty files, ran both release configurations whole and the two three-state replays on every library, and wrote the corners report. For its first 37 minutes a `.ci/run` pinned to two of the same cores (`taskset -c 2,3`) ran beside it, so ten processes shared eight cores in that time.

| Step | From | To | Time (s) |
|---|---|---|---|
| 60 caches and 108 Liberty files | 08:03:13 | 09:33:09 | 5396 |
| `signoff run signoff/weft_all.toml` | 09:33:09 | 09:35:05 | 116 |
| `signoff run signoff/weft_models_all.toml` | 09:35:05 | 09:37:03 | 118 |
| `tests/replay.tcl output` on the 108 libraries | 09:37:03 | 09:40:02 | 179 |
| `tests/replay.tcl disable` on the 108 libraries | 09:40:02 | 09:41:46 | 104 |
| whole run | 08:03:13 | 09:41:51 | 5918 |

| Figure | Value |
|---|---|
| device corners characterised | 60 of 60 |
| corners with a library | 108 of 108, of which 90 hold every cell |
| arc edges | 1200, 20 a device corner |
| runs per arc edge | median 317.5 (the middle two are 317 and 318), largest 1376 (`weft_ebufn_1` `TE_B` to `Z` disable fall at `sf_Tl_Vt`), smallest 113 |
| runs in all | 498,488 |
| worker time a run | 0.087 s (8 workers for 5396 s) |
| cells left out | 26 cell and corner pairs at 18 corners, each on `signoff/pending` with its values |

The runs per arc edge were counted from the `runs` entry of every arc table in the 60 caches (`build/char/*/cache.dict`), the arcs of left-out cells included. The 80 corners that the run at commit 490e150 also finished gave the same rows of `reports/corners.md`, figure for figure, and the same 14 left-out cells with the same values, since the measurement code did not change between the two commits.

### Cells left out

Of the 26 pairs, 21 are leakage states at −40 °C whose value the gmin ladder can't confirm, whose value is not positive, or whose operating point does not converge at some gmin, and 5 are `weft_ebufn_1` disable falls whose grid reached 24 points with a centre still past 5 % or 2 ps (`GtKffTlVt`, `GtKssTlVt`, `GtKssTtVl`, `GtKsfTlVl` and `GtKsfTlVt`). The `Kfs` corners at −40 °C lose the most, 8 cells over their three supplies.

Most unconfirmed states lie between 0.03 and 10 fW. A probe on `weft_nand2_1` at `GtKttTlVt`, with its four states at gmin 1e-16 to 1e-20, gave the same values to four digits with `abstol` 1e-18 or 1e-20, `reltol` 1e-6 or `vntol` 1e-12 added to the deck's options, so the spread (1.788 to 2.672 fW for `A&!B`) does not come from the solver's tolerances. Where it comes from was not found.

### Sign-off

In the run itself both configurations ended SIGNOFF FAIL, with the pending list of commit 8bf3904: the 12 cell and corner pairs left out at the `Ksf` and `Kfs` corners had no row yet, and one leakage item (`weft_nand2_1` with both inputs low at `GtKfsTtVl`) failed the check. Both were run again on the same build at 09:42 UTC, side by side, with the pending list that holds those rows:

| Configuration | Time (s) | Verdict |
|---|---|---|
| `weft_all` (cells: drawn checks, glue block, logic, Liberty, arcs on the grid, samples) | 268 | SIGNOFF OPEN: 9 checks passed; liberty and arcs open |
| `weft_models_all` (models: logic, Liberty, arcs on and between grid points) | 262 | SIGNOFF OPEN: 1 check passed; liberty and arcs open |

The lock check reported not applicable in the clone, because the specification's lock does not lie beside a clone in `/tmp`. `signoff lock` in the project's checkout compared the locked files in `signoff/` at commit d222a2d and passed.

What stands open is on `signoff/pending`: the left-out cells (liberty, and the arcs runs that have no cell), the three-state buffer's items, which the check loads with the whole index outside `Z`, and the check's leakage at gmin 1e-15, which at −40 °C, and at two warmer corners (`GtKssTmVl`, `GtKfsTtVl`), is larger than the cells' own off current. No delay or slew item of the five other cells failed. The worst on the grid is 0.22 of the allowance (`GtKssTlVl`) and the worst between grid points 0.50 (`GtKlhThVt`). Of the 11,100 delay and slew items, 731 lie past 1.0, every one under a `tool:` row.

The output replay, which stands in for the arcs check on the buffer, passed 1616 items, worst 0.50 of the allowance (`weft_ebufn_1` enable fall delay between grid points at `GtKffTtVl`). The disable replay passed 404 items, worst 0.45 (disable fall delay between grid points at `GtKttTtVt`). Each failed on the 7 libraries that leave `weft_ebufn_1` out (`GtKssTlVl`, `GtKssTlVt`, `GtKssTtVl`, `GtKffTlVt`, `GtKsfTlVl`, `GtKsfTlVt` and `GtKfsTlVl`), which hold no three-state arc to replay, as a replay with nothing to replay must.

## Run at commit 490e150

An earlier `make -k -j8 release` in a clean clone of commit 490e150 ran from 04:40:47 to 07:01:40 UTC on 2026-12-23 (8453 s) and was stopped by command after 32 of the 60 device corners, 80 of the 108 corners. A `.ci/run` pinned to two of the same cores ran beside it for all but about 3 minutes. Its 640 arc edges took a median of 318 runs and at most 1348, 261,139 runs in all, which is 0.26 s of a worker a run. What made those runs three times as slow as the runs at commit 8bf3904, on the same code, was not measured. Its 80 corners were signed off with copies of the release configurations over those corners alone (`make release-part`, named `weft_all_part` and `weft_models_all_part`), both SIGNOFF OPEN.

The first start of that run, at commit 78c16c3, stopped at every −40 °C corner on a leakage that a tenfold smaller gmin moved by 41.5 %. The gmin ladder of commit 490e150 is the fix (design review U11).
