# weft-drive

weft-drive characterises a small sky130 standard-cell library for timing and power and writes it as Liberty that OpenSTA and Yosys read. The library is meant for the digital glue of a sensor chip that runs at the low end of the sky130 supply, at 1.7 V, and whose timing is set by long RC routes. Every number in the written Liberty comes from the project's own ngspice runs on the cells' extracted netlists. No table is copied from a shipped library.

The cells are drawn from `sky130_fd_pr` devices on the `unithd` site, so a placer can mix them with the kit's tap and fill cells.

| Cell | Function | Devices |
|---|---|---|
| `weft_inv_1` | `Y = !A` | nfet_01v8 0.55/0.15, pfet_01v8_hvt 0.85/0.15 |
| `weft_inv_2` | `Y = !A` | two fingers of each |
| `weft_inv_4` | `Y = !A` | four fingers of each |
| `weft_nand2_1` | `Y = !(A & B)` | two series nfet_01v8 0.65/0.15, two parallel pfet_01v8_hvt 0.85/0.15 |
| `weft_nor2_1` | `Y = !(A \| B)` | two parallel nfet_01v8 0.55/0.15, two series pfet_01v8_hvt 1.0/0.15 |
| `weft_ebufn_1` | `Z = A` while `TE_B` is low, else high impedance | input and enable inverters 0.42/0.15, output stack of nfet 0.65/0.15 and pfet_01v8_hvt 0.94/0.15 |

## Setting up

You need the tools below on your PATH, and `PDK_ROOT` set to the folder that holds `sky130A`.

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcllib | weft-drive itself and its tests |
| ngspice 45 | every measurement |
| Magic and Netgen | drawing, extraction and LVS of the cells |
| KLayout | the sky130 DRC deck |
| OpenSTA (`sta`) and Yosys | reading the written Liberty |
| OpenROAD | placing and routing the glue block |
| `signoff` | the project's sign-off command |

`signoff` judges what the project builds. It simulates the extracted cells again and compares them with the written Liberty. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items of the pending list, `signoff/pending`, and is not signed off.

`signoff/pending` holds one row for every part of the plan that is not built yet and every figure that is not met yet, each with its reason, and CI prints it. An accuracy figure (an arcs delay or slew, the kit reference, the net proof or a timed path) can't stand there, and a row that names one fails CI, unless its reason starts with `tool:`, says what was measured against the sign-off command, and names a stand-in script that is a step of `tests/flow.sh`. No release is made while the list holds a row.

Two commands do all of the set-up on a fresh machine.

```
make lib     # characterise the library at GtKttTtVt into build/liberty/
make test    # everything that CI checks
```

`make lib` extracts the cells with `signoff extract`, measures them at the typical corner and writes `build/liberty/GtKttTtVt/weft__GtKttTtVt.lib`. `make test` runs the unit tests, extracts the own cells and the kit's, places, routes and extracts the glue block and prints each net's R and C at each CI corner, checks one wire's temperature scaling, characterises the four CI corners and the kit cells side by side, runs the 50 mismatch samples and checks them, writes the glue block's SPEF files and has OpenSTA read them, checks the split of the long wires, writes and reads back the block's SDF, compares a pi model with its net, checks the CCS groups and every library's slew and load limits, replays the three-state arcs, proves the nets, checks the Verilog delays and ABC's reading of each library, checks that each planted fault's patch still applies, runs `signoff run` on `signoff/weft.toml` (with the nets bench, the timed path and the planted faults), `signoff/weft_models.toml` and `signoff/kit.toml`, simulates one stage of the nets bench a second time, holds the timed path to the nets bench along it, writes the summary, the corner pages and the kit reference report into `build/reports/`, and prints the pending list with the time of each step. It fails when any step fails, when a sign-off fails, or when a pending row names an accuracy figure. `.ci/run` installs what is missing and calls `make test` with an empty home folder.

## Tests

`make unit` runs the unit tests in `tests/unit/` and ends with the line `N passed, N failed`. The tests cover the corner names and model sections, the names file held to the specification's locked corner lists, the library commands, interpolation and refinement, the measurements and the deck bound, the Liberty writer and reader, the slew and load limits and the slews that OpenSTA reports past them, the CCS groups and their checks, the OpenSTA timing and its CCS evidence, the net proof decks, the Verilog models, the three-state replay, the kit description and reference report, the gmin ladder of the leakage, the mismatch samples and their reductions (median, real extremes, mean and σ by hand), the summary and corner pages, the corners report, the wire networks and the split of long wires, the nets bench's figures, traces, stages and reduced session, the timed path's case, points and figure, the SDF round trip and its completion of three-state arcs, the second simulation of a stage, the check of the planted faults' patches, the command line and the pending list. The measurements are compared with hand calculations on the test cells of `tests/cases/cells/` (a plain 2 fF input capacitor, an ideal inverter and an inverter of switches), whose answers are known exactly. The runner fails when it finds no test file, when a file defines no test, when a test is skipped, and when a test fails. A failing case that can't be mended yet stays in and is named in `tests/unit/misses.txt` with its reason, where it is printed as a listed miss and does not fail the run.

## Corners

A corner name joins one name of each group with no separator, as the reference simulation flow names them (the document titled "Simulation", section "Corner names"). `GtKssThVl` is slow devices with high R and high C, at 125 °C and 1.7 V.

| Group | Names |
|---|---|
| General | `Gt` |
| Process and RC | `Ktt Kss Kff Ksf Kfs Khh Khl Klh Kll`, and `Kttmm` for mismatch |
| Temperature | `Tl` −40 °C, `Tt` 27 °C, `Tm` 42.4 °C, `Th` 125 °C |
| Supply | `Vl` 1.7 V, `Vt` 1.8 V, `Vh` 1.9 V |

In `Kss`, `Kff`, `Ksf` and `Kfs` the letters name the devices, and the RC comes with them (high with slow, low with fast, typical with the skewed corners). In `Khh`, `Khl`, `Klh` and `Kll` the devices are typical and the letters name resistance, then capacitance. `corners/names.tcl` holds the table and `corners/generate.tcl` writes `corners/corners.spi` from it and from the PDK's `libs.tech/combined` files, with the same files in the same order as the sign-off command's own headers. Run `make corners` after a PDK update and commit both files.

The specification names 108 corners, 9 process and RC names at 4 temperatures and 3 supplies (`Kttmm` is for mismatch only). They are listed in `signoff/weft_all.limits.toml` and `signoff/weft_models_all.limits.toml`, the specification's locked files, which are typed from the reference document and copied in unchanged. `weft::corners::check_limits` holds every process, temperature and supply row of `corners/names.tcl` to them: the same 108 names, and for each the same devices, R, C, temperature and supply, with the Magic variant that its R and C name. The unit tests run that check on the project's files (`tests/unit/corners.test`), and `build/rules.mk`, from which every corner is characterised, is written only from the held list.

CI characterises `GtKttTtVt`, `GtKssThVl`, `GtKhlTtVl` and `GtKlhTtVl`. The cell netlists hold plain R and C and no PDK resistor or capacitor, so the RC names change nothing in a cell simulation. The measurement cache in `build/char/` is therefore keyed by devices, temperature and supply, and `GtKhlTtVl` and `GtKlhTtVl` share the runs of `tt_Tt_Vl`. Each Liberty header names the cache and the corner whose run made it.

## Characterising

The library is described in `char/weft.tcl` with `define_template`, `define_cell`, `define_arc` and `define_leakage`. Each corner is measured in one ngspice process, run in pipe mode with `num_threads=1`, and the results go to `build/char/KEY/cache.dict`. `bin/weft lib CORNER` writes the Liberty from the cache alone, in seconds. Each step is a file target of the Makefile, so `make -j8 libs` runs corners side by side, and a scheduler runs them with a prefix:

```
make -j8 libs LAUNCH="srun -n1"     # Slurm
make -j8 libs LAUNCH="bsub -I"      # LSF
```

| Figure | Definition |
|---|---|
| input waveform | a straight ramp, whose 20 to 80 % time is the slew index |
| `cell_rise`, `cell_fall` | 50 % of the input to 50 % of the output |
| `rise_transition`, `fall_transition` | 20 % to 80 % of the output |
| `output_current_rise`, `output_current_fall` | current into the load capacitor of each grid point's run, sampled where the output crosses 27 levels from 1 to 99 % of its swing, with samples added in gaps longer than a twelfth of the waveform (40 at most); `reference_time` is the input's 50 % crossing |
| `receiver_capacitance1_rise`, `_fall` | input charge from the start of the edge to its 50 % crossing, over half the swing, at each slew of the template and its middle load |
| `receiver_capacitance2_rise`, `_fall` | input charge from the 50 % crossing to the 80 % crossing of a rising edge (20 % of a falling one), the end of the transition, over that 30 % of the swing |
| `rise_capacitance`, `fall_capacitance` | `receiver_capacitance1` of the same run at the template's middle slew; the other inputs are held at the side state of the first arc from the pin (for `TE_B`, `A` high) |
| `capacitance` | input charge over the full swing, averaged over both edges |
| `three_state_enable` | `TE_B` 50 % to `Z` 50 %, with `Z` held at the opposite rail by a precharge switch that opens before the edge |
| `three_state_disable` | `TE_B` 50 % to a change of a tenth of the swing on `Z` from the level it was driven at, with `Z` pulled by 100 kΩ to the opposite rail; `cell_rise` is 0 to Z and `cell_fall` 1 to Z |
| `Z` `capacitance` | charge over swing on `Z` with the driver disabled (`TE_B` high), from a ramp on the pin |
| `internal_power` | energy from VPWR and VPB over the run, less leakage, and less the load's C·V² on a rising output |
| `leakage_power` | every listed input state, all supply and input currents, from an operating point at the first value of the gmin ladder (1e-16, then tenfold smaller values to 1e-20) that the next two values confirm |

Each drive strength has its own template in `char/grids.tcl`. Every slew axis runs from 5 ps to 3.0 ns, past the 2.53 ns that the 1.5 mm `sense_long` route delivers at `GtKssThVl` from a 2.5 ns ramp (at the cold slow corners, such as `GtKssTlVl`, that edge is slower and reaches the end of the axis), and each first load lies below the smallest near capacitance C2 of the pi models of the glue nets that its cells drive at the CI corners, port nets included (0.2 fF for the single-strength cells against 0.26 fF on `logic_short`, 0.5 fF for `weft_inv_2` against 0.89 fF on `bus_enable`, 2 fF for the three-state buffer against 2.5 fF on `drive_6`), because OpenSTA's CCS calculators leave the current tables for the NLDM ones outside the axes, silently (design review R27 and R31). The library keeps every slew of a design inside those axes, because OpenSTA extrapolates the tables past their ends with no message. `default_max_transition`, which OpenSTA applies to outputs, and each input's `max_transition` are 3.0 ns, the end of the slew axes. Each output's `max_capacitance` is the least load at which any of its arcs' output slews reaches 3.0 ns from an input slew inside the axis, or the last load index where none does (0.219 pF for `weft_inv_1` and 0.124 pF for `weft_ebufn_1` at `GtKttTtVt`). OpenSTA then reports a slew past the tables as a max slew violation, at the receiving pin too when a wire's resistance slows the edge, and step `limits_check` (`tests/limits_check.tcl`) holds every written library to these limits. An arc's `when` names its side state, and an arc without one takes the only side state that sensitises it; `define_arc` refuses a `when` that leaves several open, because taking the slowest of them is not built yet. The tables of a three-state output are indexed by total output capacitance, its own `capacitance` included, as OpenSTA adds it to the net, so each run puts the index less that capacitance outside the pin, and the written load current is scaled by the index over that external load. The smallest index of `delay_x1z` leaves room for the pin (1.2 to 1.4 fF) and 0.5 fF outside it, and the kit's buffer, whose `Z` holds 2.3 to 2.8 fF, has a template of its own that starts at 4 fF. Step `axes_check` (`tests/axes_check.tcl`) reduces every glue net at every CI corner with its load pins and port load, and fails where a pi's C2 lies below, or its total above, the load axis of an arc of the driving cell. A leakage value stands only when the next two values of the gmin ladder lie within 5 % of it. At −40 °C the off currents are femtoamperes, near gmin times the supply, so the ladder goes on down: in a probe at `GtKttTlVl`, the case of leakage-18 in `tests/unit/leakage.test`, the NAND2 with `A` low and `B` high gives 1.627 and 1.689 fW at gmin 1e-16 and 1e-17 and 2.503 fW at 1e-18, where the two smaller values confirm 2.503 fW, and a single tenfold step would have taken 1.627 fW. An operating point that KLU can't solve is solved again with the Sparse solver, which solves the floating node of an off stack there (the NOR2 with both inputs high). A state that the ladder can't confirm, whose value is not positive, or whose operating point neither solver solves fails its cell at that corner: the cell is left out of the Liberty with its values named, as a cell whose arc misses is. A measure that finds no crossing, a run that does not converge or settle, and a value outside its physical range stop the corner with the cell, arc and point named. No table entry is filled by default.

After the first pass on the template's grid, every grid cell's centre is simulated and compared with bilinear interpolation in the index values, as OpenSTA interpolates. A centre that misses by more than 2.5 % or 1 ps (the larger) splits its slew or load interval, whichever the simulated edge midpoints show to be the more curved. Splitting repeats until every centre is within that target. An axis holds at most 24 points. An arc that reaches that limit with a centre still beyond 5 % or 2 ps is failed, its cell is left out of that corner's Liberty, and it must stand on the pending list as `weft_models:liberty:CELL/CORNER/present` with its error.

### Deck bound

Every transient that the kit runs is held to a bound before ngspice starts: the arc and receiver points of the characteriser, the replays and the kit reference, and the net decks of the proof and of `pi_check`. A run may stop at most 10,000 times its point's time scale after the input ramp starts, where the time scale is the input ramp (the slew over 0.6) plus the RC time of its load, and it may take at most 4,000,000 time points of 1 ps, counted over the longer of its stop time and that time scale. The RC time is the load's capacitance through 100 kΩ, the pull resistor of the disable arcs, which is weaker than any driver of the library, plus the wire's own resistance on a net. A run past the bound fails with the cell, arc and point (or the net, edge and run) named, and is never sent to ngspice. The operating-point decks of leakage and of the kit wire have no time axis.

The multiple leaves room for the settling stretches, because the first run of an arc waits 1 ns after the ramp and four fourfold stretches make 256 ns, 9000 times the 28 ps time scale of the smallest grid point (5 ps and 0.2 fF). The count catches a slew or a load given in the wrong unit. A slew of 0.06 ns divided by 1e-9 where it should be multiplied asks for 1e20 points, and a load of 0.004 pF written in F asks for 4e14. `tests/unit/bound.test` runs a grid point just inside each limit and holds points just past them, which fail before their transient.

## Mismatch samples

`make -jN mc` runs 50 mismatch samples at `GtKttmmTtVt`, whose model section sets `MC_MM_SWITCH=1`, with the fixed seeds 1 to 50. Each sample is one ngspice process in its own run folder (`build/mc/GtKttmmTtVt/seed_N/`) and writes `sample.dict`, so `-jN` runs N samples side by side. `bin/weft mc GtKttmmTtVt -seed N` runs one sample alone, and `bin/weft mc-set GtKttmmTtVt` reads all 50 and prints each figure's mean ± 3σ.

A sample measures every cell as the characteriser does, at the middle slew and middle load of its template alone:

| Figure | Point |
|---|---|
| each arc edge's delay and transition (delay alone for `three_state_disable`) | middle slew and load (0.4 ns, and 40, 80 or 160 fF by drive, 60 fF on the three-state buffer) |
| each input pin's `rise_capacitance` and `fall_capacitance` | middle slew, middle load on the outputs |
| `Z` `capacitance` of the three-state buffer | middle slew, driver disabled |
| each listed state's `leakage_power`, and their mean as `cell_leakage_power` | gmin ladder, as in characterisation |

Every reset of a netlist in ngspice evaluates each `AGAUSS` again, so the sample's benches carry its seed and each run sets it just before its reset. Each device of a cell then takes the same threshold shift in every run of one sample, in the output bench and the pin bench alike (step `mc_check`, draws_bench). Each cell starts from the seed, so the first devices of two cells take the same draws within a sample. The summary reduces each figure on its own, so this does not reach it. A sample whose run fails, whose measure finds no crossing, or whose cell the characteriser would leave out fails with the seed, cell, arc and point named, and no value is filled in. The set fails when a sample is missing, garbled, made at another commit or with another switch.

Step `mc_check` holds the set to a second simulation and to a run with the switch off:

| Check | Bound |
|---|---|
| `weft_ebufn_1`'s enable fall at the middle point of seeds 37 and 38, each run again alone in a fresh session | within 0.1 % of the set's value |
| the same point of seeds 37 and 38 | more than 0.1 % apart, so a seed that is not taken is seen |
| each device's threshold shift at seed 5, in the buffer's output bench and pin bench | equal |
| the same at seed 6 | different for every device |
| `weft_inv_1` with `MC_MM_SWITCH=0` (`make mc-off`), 50 seeds | every figure equal in all 50, with σ = 0 said in its text |
| the same samples against `GtKttTtVt`'s cache | within 0.1 % (a listed miss, below) |
| the summary's typ of `weft_inv_1`'s `cell_fall` and `rise_transition` | equal to the Liberty's tables at 0.4 ns and 40 fF |

The sample with the switch off gives `weft_inv_1`'s fall transition at the middle point 0.22 % from the typical cache. A transition moves with its run's length, by 0.33 % between 1 and 8 ns after the ramp, because the step limit is a two-hundredth of the stop time, and the sample and the cache ran that point for different lengths. The check stays in as a listed miss of `tests/mc_check.tcl` and stands on `signoff/pending` as `mc:switch_off_typical:weft_inv_1`.

## Reports

`make report` writes `build/reports/summary.md` and one page for each CI corner in `build/reports/corners/`, and `make release` writes them over all 108 corners. Both are written by `bin/weft report`, whose options name the corner list, the build folder, the models configuration's `report.json`, the samples and the pages to write.

The summary reduces each figure of a cell as the reference simulation flow does (the document titled "Simulation", section "Get a table out"). The figures are those of the mismatch samples above, taken from each corner's measurement cache at the same points.

| Column | Set | Reduction |
|---|---|---|
| typ | `Ktt`, `Khh`, `Khl`, `Klh` and `Kll` at `Tt` and `Vt`, as characterised | median |
| min, max | every corner of the list | the real extremes, each with its corner |
| mean ± 3σ | the 50 samples | mean and three standard deviations, with n − 1 in the variance |
| typ − mean | | typ's offset from the samples' mean, in σ; where σ is zero the text says so |

A cell left out of a corner's Liberty gives that corner no figure, and the summary lists those corners. A corner page holds a histogram of the refinement's grid centres, each as a share of the target of 2.5 % or 1 ps, and a histogram of the models configuration's arcs items of that corner, each as a share of the allowance of 5 % or 2 ps, with items under a `tool:` row of `signoff/pending` apart, and a histogram of the nets bench's items at that corner, one column for each figure. `nets.md`, written beside the summary, gives the worst share of every proof net and figure at each CI corner and lists every item. The bench's results are read from the `nets.dict` files of `signoff run signoff/weft.toml`, in `build/signoff/weft/spec/` unless `-nets` names another folder, at the corners of `signoff/weft.limits.toml`, and a page of another corner says that it holds no net proof. The report fails on a corner without a cache, Liberty or left-out list, on a garbled cache, sample or `report.json`, on a missing sample, on a corner that its `report.json` holds no item of, and on a missing, garbled or misplaced `nets.dict`, each with what is missing named.

`reports/summary.md`, the pages of the four CI corners in `reports/corners/` and `reports/nets.md` are committed. The pages and `nets.md` come from `make report` of the CI run at commit ba5e49f on two cores, and the summary from the release run of `doc/release.md` and the samples named in its first paragraph, with

```
bin/weft report -build RELEASE/build -limits signoff/weft_all.limits.toml \
    -models RELEASE/build/signoff/weft_models_all/report.json -mc build/mc/GtKttmmTtVt \
    -pages "GtKttTtVt GtKssThVl GtKhlTtVl GtKlhTtVl" -o reports -run "..."
```

Note that in that run `weft_inv_1`'s `cell_rise` is greatest at `GtKsfTlVl` and its `cell_fall` at `GtKfsThVl`, so in the kit's `sf` parameters the pfet is the slow device. The reference document reads the two letters as nfet, then pfet.

## Release

`make -jN release` characterises every corner of the specification and signs it off. It characterises the 60 distinct device corners (five device sections, four temperatures and three supplies) in one pool of N workers, each a single-threaded ngspice process in a run folder of its own, writes the 108 Liberty files from the caches, runs `signoff run` on `signoff/weft_all.toml` (arcs on the grid, with the drawn checks, the glue block and the samples) and on `signoff/weft_models_all.toml` (arcs on and between grid points), runs both three-state replays on every library, writes `build/reports/corners.md` from the two `report.json` files, runs the 50 mismatch samples, and writes the summary and a page for each corner into `build/reports/`. Each cache and each Liberty file is a make target, so a stopped run goes on where it stopped. `CORNERS_REPORT=reports/corners.md` rewrites the committed report. On a cluster, give the launcher as a prefix, which each cache's run takes:

```
make -j64 release LAUNCH="srun -n1"     # Slurm
make -j64 release LAUNCH="bsub -I"      # LSF
```

`doc/release.md` records each release run, its time and cores, and `reports/corners.md` holds the figures of the latest.

A run that stops short of all 108 corners can be signed off over those it finished: `make release-part RELEASE_CORNERS="GtKttTtVt GtKssThVl ..."` writes their libraries, copies each release configuration with `bin/weft release-part` into `build/release/` as `weft_all_part` and `weft_models_all_part`, over those corners of its locked list, runs both, and writes the report over those corners alone. The lock check fails a configuration of a release's own name that leaves corners out, so a part is never signed off as the release. The configurations in `signoff/` are not changed, and a full release still runs them whole.

`bin/weft corners-report CELLS_REPORT MODELS_REPORT` writes the report alone: one row for each corner with the worst delay and slew item on the grid and between grid points as a share of the arcs check's allowance (5 % of ngspice or 2 ps), with the cell, arc, edge, slew and load, the cells left out of the corner's Liberty, the items under a `tool:` row of `signoff/pending`, and the commit that the Liberty header names, then a histogram of every item's share. A share past 1.0 is marked. A corner with no item in either report, a missing or garbled `report.json` or left-out list, and an item that can't be read stop it with what is missing named.

## CCS view

`bin/weft lib CORNER -ccs` writes the current-source groups beside the NLDM tables, and the CI libraries are written so. Without `-ccs` the NLDM view alone is written. The output current comes from the same runs as the NLDM tables of each arc, and the receiver tables and pin capacitances come from one receiver run at each slew, so an error in either reaches both views. The current vectors are written on templates `current_x1`, `current_x2` and `current_x4`, and the receiver tables on `receiver_x1_8` and its kind, with the slews of the drive strength's template.

OpenSTA's `prima` and `ccs_ceff` read the output current and ignore the receiver tables, which only the project's own receiver playback uses. Step `ccs` of `make test` checks every CI library with `tests/ccs_check.tcl`:

| Check | Bound |
|---|---|
| the charge of each vector, by trapezoids, against its load index times 98 % of the swing | 1 % |
| the 50 % crossing of each vector integrated into its lumped load, from 1 % of the swing at the first sample, against `cell_rise` or `cell_fall` of the same grid point | 2 % or 1 ps, the larger |
| `rise_capacitance` and `fall_capacitance` against `receiver_capacitance1` at the middle slew | 0.01 % |
| `receiver_capacitance2` at every slew | above zero |

C2 ends at the slew's upper threshold and `capacitance` at the rail, so the check no longer ties the two, and a doubled C2 passes it (listed miss ccs-19). On `weft_nor2_1`'s `A` at `GtKttTtVt` the charge from 50 % to the rail is 2.36 fF over half the swing and the charge from 50 to 80 % is 1.89 fF over 30 % of it, and the former made the receiver playback's transition at `logic_nor/A` 5 % slow (a deck of the extracted cell with a 66 ps ramp into 40 fF, and the nets bench on `logic_short` before the change).

`liberty/` holds two samples written at `GtKttTtVt`: the NLDM view of every cell (`weft__GtKttTtVt.lib`) and the CCS view of `weft_inv_1` alone (`weft_ccs__GtKttTtVt.lib`). `make samples` writes them again into `build/samples/`, and the `[[rebuilt]]` entry of `signoff/weft.toml` compares the two. Full CCS libraries are never committed: the CCS library of the three inverters at `GtKttTtVt` is 1,096,384 bytes, against 60,280 bytes for its NLDM view, and the CCS sample of `weft_inv_1` is 369,238 bytes (`make libs samples` at commit adb0a36).

## Net proof

A CCS model is proven on a net, never assumed. `tests/cases/nets/` holds nets written by the project, each as Verilog, as a detailed SPEF and as SPICE with the same values, and step `ladder` of `make test` (`tests/ladder.tcl`) proves each at every CI corner and for both input edges, with a 0.1 ns input slew:

| Case | Driver | Net | Load |
|---|---|---|---|
| `ladder` | `weft_inv_1` | three sections of 200 Ω and 15 fF | `weft_inv_4`, then 5 fF |
| `nand2`, `nor2` | `weft_nand2_1` with B high, `weft_nor2_1` with B low | the same ladder | the same |
| `ebufn_data` | `weft_ebufn_1` from A, TE_B low | 20 fF lumped at a port | |
| `ebufn_enable_high`, `_low` | `weft_ebufn_1` from a falling TE_B, Z held at the other rail before it | the same | |

| Run | What is compared with the reference run | Bound |
|---|---|---|
| ngspice on the extracted cells with the RC (the reference) | | |
| ngspice with the load's input replaced by its receiver model, C1 below the 50 % crossing and C2 above, at the slew that the reference saw (ladder cases) | delay to the load pin and its 20 to 80 % slew | 5 % or 2 ps |
| OpenSTA under `set_delay_calculator prima` on the corner's CCS Liberty and the SPEF (`sta/time_net.tcl`) | delay to the load pin, and to `out` | 5 % or 2 ps |

OpenSTA's slew at the load pin is printed and not bounded, because one pin capacitance for each edge can't give both the delay and the load-pin slew of a receiver. OpenSTA falls back to the NLDM tables with no message when a slew or load lies outside a CCS table's axes, so every `prima` run reads the `ccs_dcalc` debug trace (`weft::sta::evidence`). Each timed driver arc and edge, three-state enable arcs included, must have a trace line that names the cell and edge with its pin node, and the slew and load of the arc, read from `report_dcalc`, must lie within the axes of its output current vectors. A missing line, a garbled line or a value outside the axes fails the run. Every load pin of a SPEF that the project writes is joined to its net by a resistor, because `prima` gives a pin that is no node of the network no capacitance.

## Glue block

The models are proven on routed wires in the block `glue` (`nets/glue.v`), 19 own cells that use every cell of the library:

| Net | Driver | Loads | Routed length (µm) |
|---|---|---|---|
| `sense_long` | `sense_driver`, `weft_inv_1` | `sense_repeater`, `weft_inv_4` | 1518.20, met1 1501.20 and met2 17.00 |
| `sense_tree` | `sense_repeater`, `weft_inv_4` | `enable_driver` and `sense_receiver`, `weft_inv_2`, on two branches | 1960.90, met1 1939.82 and met2 21.08 |
| `bus_enable` | `enable_driver`, `weft_inv_2` | `TE_B` of eight `weft_ebufn_1` | 32.89 |
| `bus` | `bus_driver`, `weft_ebufn_1`, enabled by `bus_enable`, and three parked ones whose `TE_B` port `park_enable_b` is held high | `bus_load_1` and `bus_load_2`, `weft_inv_1` | 276.91 |
| `logic_short` | `logic_nand`, `weft_nand2_1` | `logic_nor`, `weft_nor2_1` | 2.18 |

Every output of the block goes to its port through a route of its own, 148 to 180 µm on met1 and met2 (`sense_out` from `sense_receiver`, `bus_out` and `bus_copy` from the bus loads, `drive_1` to `drive_7` from the port drivers on `bus_enable`, `logic_out` from `logic_nor`). Each output pin sits on the far edge of the block from its cell and about 100 µm along it, so that its port net is extracted, written in the SPEF and loaded at the port by 10 fF (`set_load` in OpenSTA and a capacitor in ngspice), and its driver is timed on its current tables (design review R30). 10 fF stands for the input of the next block's buffer and a short route to it. It lies inside the load axis of every cell that drives a port, and the near capacitance of the shortest of these nets stays above the three-state buffer's first index.

The timed path runs from port `sense_in` through `sense_long`, `sense_tree`, `bus_enable` (to `TE_B` of `bus_driver`) and `bus` to port `bus_out`. `make glue` runs `nets/place_route.tcl` in OpenROAD: twenty `unithd` rows 2 mm wide, the kit's tap cells every 14 µm, each own cell at a fixed row and site written in the script, the power grid of the sky130hd platform with one `VPWR` and one `VGND` pin, signal pins on met2 at the edges, global and detailed routing on met1 and met2 (the run stops on any detailed route violation), and the kit's fill cells on every empty site. It writes `build/glue/routed.odb`, `routed.def` and `routed.v`, and measures each net's routed length from the database into `build/glue/lengths.txt` (the lengths above, `make glue` at commit bd40bef). `nets/def2gds.tcl` then has Magic read the DEF with the cells' layouts and write `build/glue/glue.gds`, on which the sign-off `routed` check of `signoff/weft.toml` runs DRC and LVS.

The routed lengths above are from `make glue` at commit bd40bef. At commit ba5e49f, after the port routes were added, `sense_long` is 1518.28 µm and `bus_enable` 33.41 µm, and the others are unchanged.

### Wire networks

`make nets` extracts the routed block once for each RC variant of the CI corners, each in a run folder of its own (`build/nets/VARIANT/`) side by side under `make -j`, and `make nets-all` extracts all five (`typical`, `hrhc`, `lrlc`, `hrlc`, `lrhc`, Magic's `ngspice()` extraction style and its variants). `nets/extract.tcl` has Magic read the technology LEF, the kit's LEF and the own cells' LEFs, so that each network ends at the pin shapes, since the cells' own extracted netlists hold their insides. It reads the routed DEF, puts a node label on every wire beside each contact, because `extresist` otherwise joins the resistors on either side of a contact into one, and a drive label on one output pin of each net, without which a net of a block with no devices gets no network. It then runs `extract all` and `extresist` on the five proof nets and the eleven port nets. Magic ends a failed script with exit status 0, so the script exits 1 on any error, and the make rule also requires the network file.

`tcl/weft/net.tcl` reads `glue.ext` and `glue.res.ext`, not the `ext2spice` netlist, which renames the pin nodes of this hierarchy to the net's name and so shorts them together. Each net comes out with its driver pin, its load pins (from the LEF pin directions; `bus`, with four drivers, names `bus_driver/Z`), its nodes with their places, its resistors and its capacitors to ground or to another net. Nodes on a pin shape are joined into the pin node. A node's capacitance is the node's share of the net's total in `glue.ext`, with coupling to the supplies counted as ground. A net whose driver or a load pin is missing, a line that does not parse and a resistor whose layer can't be found each stop the reader with the net named.

Magic's network does not name a resistor's layer, so the reader finds it from the nodes. A label node's name gives its layer and a pin node takes its pin's LEF layer. Any other node takes the layer that most of its neighbours have, once two have one, and otherwise the layer of neighbours that all agree. A resistor whose ends lie on adjacent layers is that contact (`mcon`, `via1` to `via4`), and any other takes the layer its ends share. On the glue block every contact resistor comes out at the kit's value (`mcon` 9.3 Ω, `via1` 4.5 Ω).

Magic gives a port net's name both to the port and to the net label that it places on the route, so the network file names that node at two places. The reader keeps the place within one unit of the port's rectangle in `glue.ext` as the port node and gives every other place a node of its own. Each resistor end that names such a node goes to the place whose layer agrees with the wire and that lies on the wire's track within 2.5 µm (a port's met2 jog along the edge reaches 1.98 µm on `drive_7`), and an end that no place or two places fit stops the reader with the net named. Before this, the two places were one node: on `sense_out`, `bus_copy` and `drive_1` to `drive_7` the port hung from the middle of the met1 route, the met2 wire to the port closed a loop and was taken for a `via1`, and on `bus_out` and `logic_out` the wire between the two places was dropped as a resistor from a node to itself (26.7 Ω on `logic_out` in the typical extraction).

Each resistor is scaled to the corner's temperature with the `tc1` and `tc2` of its layer's resistor model in the kit's `libs.tech/combined` files, read at run time, about the model's `tref` of 30 °C, at which Magic's sheet and contact resistances are taken to hold. `bin/weft nets CORNER ...` prints each net's total resistance and capacitance (coupling included) at the corner's variant and temperature. From `make nets` at commit 16db587:

| Net | `GtKttTtVt` (typical, 27 °C) | `GtKssThVl` (hrhc, 125 °C) | `GtKhlTtVl` (hrlc, 27 °C) | `GtKlhTtVl` (lrhc, 27 °C) |
|---|---|---|---|---|
| `sense_long` | 1369.7 Ω, 131.57 fF | 2132.3 Ω, 138.64 fF | 1632.6 Ω, 112.24 fF | 1134.6 Ω, 138.64 fF |
| `sense_tree` | 1783.7 Ω, 185.89 fF | 2804.0 Ω, 199.45 fF | 2154.4 Ω, 161.42 fF | 1470.9 Ω, 199.45 fF |
| `bus_enable` | 117.7 Ω, 4.97 fF | 289.8 Ω, 5.86 fF | 265.6 Ω, 4.52 fF | 39.6 Ω, 5.86 fF |
| `bus` | 321.8 Ω, 39.24 fF | 600.3 Ω, 45.51 fF | 495.0 Ω, 38.29 fF | 224.3 Ω, 45.51 fF |
| `logic_short` | 20.3 Ω, 0.49 fF | 51.1 Ω, 0.58 fF | 47.9 Ω, 0.42 fF | 4.7 Ω, 0.58 fF |

The short nets are mostly contacts, whose resistance moves most between the variants. Step `wire_temperature` (`tests/wire_temperature.tcl`) takes the longest met1 resistor of `sense_long` in the typical extraction, 1502.0 µm with a jog of 1.04 µm across its run at commit ba5e49f, and compares it at 125 °C and −40 °C with the kit's `sky130_fd_pr__res_generic_m1` of the same length and 0.14 µm width in a second ngspice run. Against each one's 30 °C value the two agree within 0.25 %, and a jog longer than a thousandth of the run fails the step, and the step fails beyond 1 %. In ohms the extraction lies 28 % below the model at both temperatures, because the kit's model narrows a drawn 0.14 µm wire by 0.039 µm and Magic's sheet resistance does not. That gap is not corrected and stands on the pending list as `plan:glue:wire_width`.

### Long wires

`extresist` gives a straight wire as one resistor with its capacitance lumped at its two ends, half at each, so the 1.5 mm met1 wire of `sense_long` is one resistor between two 64.5 fF nodes. The reader therefore splits every wire resistor longer than 50 µm into equal segments of at most 50 µm and spreads the wire's share of the capacitance along them, C/n at each inner node and C/2n at each end, in the SPEF and in the reference runs alike. Contacts are never split, and coupling to other nets moves in the same proportion as the capacitance to ground. An end node also holds half of every other wire that meets there, so the wire's share at each end is estimated as the node's capacitance times the wire's part of the total length of the wire resistors at that node. The smaller of the two estimates is taken at both ends, so that no capacitance that another wire put at a node is moved. On the typical extraction the two estimates agree within 0.02 % on the six wires over 50 µm whose ends are both label nodes, and `sense_long` grows from 11 resistors to 41 and `sense_tree` from 24 to 61, with the same total R and C. `weft::net::networks` takes `-segment UM`, and 0 keeps the extraction's own resistors, as step `wire_temperature` does for its one drawn wire.

A split line with C/2n at its ends has the Elmore delay R·C/2 of the lumped wire at every n. The split shows in the second moment, R²C²(5 + 1/n²)/24 against the line's 5R²C²/24, and so in the pi model and in the waveform at the load (`tests/unit/net.test` net-24). Step `segment_check` (`tests/segment_check.tcl`) runs the reference of `sense_long` from its driver's input to `sense_repeater/A` lumped, split at 50 µm and split at 25 µm, and fails when halving the segment moves the delay by 0.2 % or more. In the CI run at commit 43f11fd the delays were:

| Corner | Input | Lumped | 50 µm | 25 µm | 50 to 25 µm |
|---|---|---|---|---|---|
| `GtKttTtVt` | rising | 759.965 ps | 747.186 ps (−1.682 %) | 747.176 ps | −0.0013 % |
| `GtKttTtVt` | falling | 1544.367 ps | 1532.587 ps (−0.763 %) | 1532.577 ps | −0.0007 % |
| `GtKssThVl` | rising | 1115.417 ps | 1095.037 ps (−1.827 %) | 1095.017 ps | −0.0018 % |
| `GtKssThVl` | falling | 1911.327 ps | 1892.327 ps (−0.994 %) | 1892.307 ps | −0.0011 % |

The split moves the delay by as much as a split into 20 segments did when the plan was reviewed (−1.6 % rising and −0.7 % falling at `GtKttTtVt`, the document titled "weft-drive architecture", section "Routed nets"), and halving the segment moves it by a hundredth of the bound, as the 1/n² of the second moment leads you to expect. Step `wire_temperature` reads its wire unsplit and prints what it printed before, so the gap of `plan:glue:wire_width` and listed miss net-15 are unchanged.

### Pi models, Elmore delays and SPEF

`tcl/weft/reduce.tcl` adds each load pin's capacitance for the edge at the load pin to its node, computes the first three moments y1, y2 and y3 of the admittance seen from the driver pin with the tree recursion of O'Brien and Savarino, and reduces the net to their pi model: C1 = y2²/y3 at the far end, R1 = −y3²/y2³, and C2 = y1 − C1 at the driver. A net of capacitance alone has no y2 and y3, and all of it is C2. It also gives the Elmore delay to each load pin. Coupling capacitors count to ground. A net with a loop takes its moments and Elmore delays from its nodal equations instead, solved by Gaussian elimination. No glue net has one since the reader keeps a port net's two named places apart (below), but the nodal solution stays for any that would. A load with no path from the driver, a resistor from a node to itself, a zero or negative element and a garbled network stop the reduction with the net named.

`make spef` writes, for each CI corner, `build/spef/CORNER/glue.spef` with a `*D_NET` of each net (wires only, at the corner's temperature; OpenSTA adds the pins from Liberty), and `glue_rise.spef` and `glue_fall.spef` with an `*R_NET` of each net for that edge at the load pins: `*C2_R1_C1` with the receivers included and `*RC` Elmore delays. The receivers' capacitance comes from the corner's measurement cache, as the Liberty writer takes it, so the SPEF files hang on the networks, the corner and the cache, and a change to the Liberty writer remakes none of them. `bus`, whose driver is the enabled `bus_driver`, gets that driver's `C_Z` in C2, because its tables are indexed by the whole net and OpenSTA adds no pin capacitance to a reduced net.

OpenSTA's SPEF reader stores an `*R_NET` pi under the rising output only, so a reduced SPEF read with `read_spef` holds for rising outputs only: a falling output is timed on the pin capacitance alone, with no warning. `sta/read_reduced.tcl` reads the project's own reduced SPEF and loads each net with `sta::set_pi_model` and `sta::set_elmore`, which set both edges, then reads the stored pi and every Elmore delay back on both edges. `report_net` gives a reduced net's wire capacitance as the pi less the edge's pin capacitance, so a net loaded in full still shows a range where its pins' rise and fall capacitances differ, and the script fails on a range wider than the pins explain. Step `spef_check` (`tests/spef_check.tcl`) reads each corner's detailed SPEF with `build/glue/routed.v` and the corner's Liberty, with no warning, holds each net's wire capacitance in `report_net` within 0.1 % of its network's, and loads both reduced files with `sta/read_reduced.tcl`.

Step `pi_check` (`tests/pi_check.tcl`) drives `sense_long` at `GtKttTtVt` from the extracted `weft_inv_1`, with a 0.1 ns input, into the full network with the extracted `weft_inv_4` at its end and into its pi model, and prints the delay and slew at the driver pin of both. It is a first look at the proof's `NET_pi_delay` and bounds nothing.

## Nets bench

The nets bench proves the models on every proof net of the glue block at every corner of `signoff/weft.toml`. It is five command benches of that configuration, one for each net, named after the net and holding its driver's cell, and `signoff run` runs each once for each corner with the corner's devices in `$SIGNOFF_HEADER`, the driver's extracted netlist in `$SIGNOFF_NETLIST` and the RC variant in `$SIGNOFF_RES` and `$SIGNOFF_CAP`. `bin/weft bench NET` (`tcl/weft/bench.tcl`) works in `$SIGNOFF_DIR`, takes the other cells from `build/extracted/`, reads the net's network from the variant's extraction at the corner's temperature, and exits non-zero when a run fails. The variant comes from the sign-off's res and cap and not from `corners/names.tcl`, so a names file that picks the wrong SPEF fails the OpenSTA figures.

| Net | Driver, input | Input edges | Side levels |
|---|---|---|---|
| `sense_long` | `sense_driver/A` | both | |
| `sense_tree` | `sense_repeater/A` | both | |
| `bus_enable` | `enable_driver/A` | rising, which enables the eight buffers | `drive_data` high, `bus_data` low |
| `bus` | `bus_driver/A` | both | `bus_driver/TE_B` low, `park_enable_b` high, `park_data` low |
| `logic_short` | `logic_nand/A` | both | `logic_b` high, `logic_c` low |

For each input edge the bench drives the driver's input with a straight ramp of 0.1 ns from 20 to 80 % and runs:

| Run | Load of the driver |
|---|---|
| reference | the extracted cells of every load with the net's full network; each load's output drives its own net's network with its pins' Liberty capacitance and 10 fF at a port; the parked drivers of `bus` as transistors; on `bus_enable` each `Z` starts at the rail opposite its `A` |
| receiver playback | the network with each input pin replaced by its receiver model at the slew that the reference gave it, C1 below the 50 % crossing and C2 above, and each parked `Z` by its `capacitance` |
| pi | the net's pi model for the edge at the load pins, `C_Z` left out; each input pin's receiver model hangs at the far node in place of its share of C1 |
| OpenSTA | `ccs_ceff`, then `prima`, on the corner's Liberty and detailed SPEF with `set_assigned_transition` of the same slew on the driver's input pin, the side levels by `set_case_analysis` and 10 fF on every output port |
| OpenSTA, reduced | `bus` alone: `ccs_ceff` on its reduced model, one session for each input edge, with the same ramp, side levels and port loads |

The pi run carries the receivers because a single capacitance for each pin and edge can't give both the delay and the slew where receivers make most of the load (design review R3): with the pins' capacitance to the threshold the pi's driver slew on `bus_enable` came out 6.1 % fast at `GtKssThVl`, where the receivers are 17 of the 23 fF (a run of the bench on the models of commit ba5e49f before the receivers were added to the pi). ngspice takes time steps of at most 0.2 ps, because at 1 ps a step through 10 kΩ into 2 fF crossed its 50 % level 0.21 ps late.

Each figure is the worst share of its allowance over the edges and load pins, and a spec row holds it to at most 1.0 at every corner:

| Figure | Compared with the reference run | Allowance |
|---|---|---|
| `NET.sta_delay` | OpenSTA `ccs_ceff`, driver input to each load pin | 5 % or 2 ps |
| `NET.prima_delay` | OpenSTA `prima`, the same delays | 10 % or 4 ps |
| `NET.receiver_delay` | receiver playback, the same delays | 5 % or 2 ps |
| `NET.receiver_slew` | receiver playback, 20 to 80 % transition at each load pin | 5 % or 2 ps |
| `NET.pi_delay` | pi run, delay and transition at the driver pin | 5 % or 2 ps |
| `NET.stage_delay` | OpenSTA `ccs_ceff`, driver input to each load cell's output, against the same two stages of the reference run | 10 % or 2 ps |
| `bus.reduced_delay` | OpenSTA `ccs_ceff` on the reduced model of `bus`, driver input to each load pin | 5 % or 2 ps |

`prima` has the wider bound for the measured reason of the architecture: it drives the node from a current against voltage table and lands late even on a lumped capacitor at a table point (listed misses sta-22 and sta-23). `bus_enable` is taken on the enabling edge only. The disabling edge leaves every `Z` floating and is held by the disable replay (step `disable`), and the bench prints that line for it.

### Two stages

A path's allowance of 10 % can hide a wrong short stage entirely, so each net is also timed through its load cells. The reference run already holds every load cell with its output driving its own extracted net, and the bench measures each load cell's output there. The stage figure compares that delay, from the driver's input, with OpenSTA's under `ccs_ceff` in the same session as `sta_delay`. `TE_B` loads are taken on the enabling edge, with each `Z` started at the rail opposite its `A` (`drive_data` high, so the seven port drivers rise, and `bus_data` low, so `bus_driver` falls).

OpenSTA's delay is read from the path that passes the driver's input, the load pin and the load cell's output on the edges of the case (`find_timing_paths -unconstrained` with `-rise_through` and `-fall_through`), and not from the output pin's worst arrival. A three-state `Z` rises on the enabling arc from a falling `TE_B` and on the disabling arc from a rising one, and OpenSTA keeps the later of the two. At `GtKttTtVt` the worst rise of `port_driver_1/Z` is 2.954 ns, from the disabling arc, where the path through the falling `TE_B` reaches it at 2.378 ns (the bench on `bus_enable` in the working tree just before commit 36d164e; `tests/unit/bench.test` bench-17 shows the same on the Liberty sample).

Each load cell's arc is held to the evidence rule as the driver's is: the trace must hold a block of the load cell and its output edge whose `load` lines name exactly the pins and ports that its output drives, and the arc's input slew and load must lie inside the axes of its output current tables. Step `stage_check` (`tests/stage_check.tcl`) simulates the two stages of `logic_short` at `GtKttTtVt` a second time, as a deck of its own with the net's SPEF resistors and capacitors and a plain capacitor of the whole `logic_out` net and its port load at the NOR2's output, and holds the bench's reference and OpenSTA's delay to it within the stage allowance on both edges.

### Reduced bus

`bus` is timed once more on its reduced model, which OpenSTA would otherwise see only through `read_spef`. For each input edge `sta/read_reduced.tcl` loads `bus` alone from the reduced SPEF of that edge at the load pins (`glue_rise.spef` for the rising input, because the buffer's data arc is positive unate) with `sta::set_pi_model` and `sta::set_elmore`, and times it from `bus_driver/A` under `ccs_ceff` with the same ramp, side levels and port loads as the detailed session. Every other net has no parasitics in that session. The trace must hold a block of `weft_ebufn_1` whose `load` lines name exactly `bus_load_1/A` and `bus_load_2/A`, and a block that stands for the net by its values alone does not count here.

OpenSTA falls back to the NLDM tables without a message, so every OpenSTA run reads the level-2 `ccs_dcalc` trace. For each timed edge of the driver the trace must hold a block of the driver's cell and edge whose `load` lines name exactly the net's load pins, and under `prima` a pin node line of the driver's pin. `ccs_ceff` prints no `load` line for a pin whose Elmore delay lies below a thousandth of the driver's slew, and then gives that pin the driver's slew (seen on `logic_short` and on the four `TE_B` pins nearest `enable_driver`). A block that names only some of the net's pins, or none, therefore stands for the net only where it names no other pin, its last gate delay and driver slew are OpenSTA's own for this driver to the printed picosecond, and each pin it leaves out has exactly the driver's slew. The driver's input slew and load must lie inside the axes of its output current tables, and every load pin's slew inside the slew axis of the arcs it drives. The net must stand in the detailed SPEF with the driver's pin as its driving connection, which `bus`, with three parked outputs, needs named. A missing or garbled trace line, a missing net or netlist and a failed ngspice run fail the net with its name.

Each run writes `nets.dict` with every item into its run folder, and `bin/weft report` reads them for the corner pages and `nets.md`. In the CI run at commit 43f11fd every figure of every net passed at every CI corner, and the worst of each was:

| Figure | Worst share | Net | Corner | Item | Reference | Model |
|---|---|---|---|---|---|---|
| `sta_delay` | 0.71 | `sense_tree` | `GtKhlTtVl` | rising input, `sense_receiver/A` delay | 340.93 ps | 328.90 ps (−3.53 %) |
| `prima_delay` | 0.59 | `bus_enable` | `GtKlhTtVl` | rising input, `port_driver_3/TE_B` delay | 103.11 ps | 109.16 ps (+5.87 %) |
| `receiver_delay` | 0.04 | `bus_enable` | `GtKlhTtVl` | rising input, `port_driver_3/TE_B` delay | 103.11 ps | 102.93 ps (−0.18 %) |
| `receiver_slew` | 0.58 | `bus_enable` | `GtKttTtVt` | rising input, `port_driver_3/TE_B` transition | 81.56 ps | 79.19 ps (−2.91 %) |
| `pi_delay` | 0.57 | `bus_enable` | `GtKttTtVt` | rising input, `driver` transition | 81.48 ps | 79.15 ps (−2.87 %) |
| `stage_delay` | 0.55 | `sense_long` | `GtKhlTtVl` | rising input, `sense_repeater/Y` delay | 1642.22 ps | 1552.02 ps (−5.49 %) |
| `reduced_delay` | 0.35 | `bus` | `GtKssThVl` | rising input, `bus_load_2/A` delay | 1274.11 ps | 1296.48 ps (+1.76 %) |

Against the run at commit 36d164e, with the long wires still lumped, the split moves the reference and OpenSTA alike. The largest change is `sense_tree`'s `sta_delay` at `GtKhlTtVl`, from 0.59 to 0.71: the reference to `sense_receiver/A` comes down from 346.63 to 340.93 ps and OpenSTA's delay from 336.32 to 328.90 ps. The stage through `sense_repeater` is still the largest stage figure, 3.6 to 5.5 % early on the rising input, where `sense_long` delivers the RC-shaped fall of a long line (933 ps from 20 to 80 % at `GtKttTtVt`) to the `weft_inv_4` and OpenSTA drives the cell from a ramp of that slew. `reports/nets.md` holds every figure and item of that run. The nets bench and the path bench took 516 s of `signoff-weft` on two cores in that run, and the three planted faults 406 s (`doc/ci_times.md`).

### Planted faults

Three faults are planted by `signoff run` in a copy of the project, each as a patch of `tests/faults/` whose first lines say that it is a deliberate test bug. Each fault's build remakes only what its patch touches, through `make respef` or `make relib`, which write the SPEF or the Liberty of the CI corners again from the extractions or the caches as they stand, without reading the corner rules, and the one spec row named must then fail.

| Fault | Patch | Build | Must fail |
|---|---|---|---|
| `rc_exchanged` | `Khl` and `Klh` exchanged in `corners/names.tcl` | the SPEF of `GtKhlTtVl` and `GtKlhTtVl` | `sense_long_sta_delay` |
| `receiver_exchanged` | rise and fall exchanged where the Liberty writer emits each input's `rise_capacitance`, `fall_capacitance` and receiver tables | the four CI Liberty files | `bus_enable_receiver_delay` |
| `receiver2_doubled` | every `receiver_capacitance2` doubled where the Liberty writer emits it | the four CI Liberty files | `bus_enable_receiver_slew` |

Each patch moves its figure by at least twice the allowance on the clean design. The numbers below come from the nets bench run on a patched copy of the working tree just before commit 36d164e, against the clean run of the same tree, and name the worst item's move. The faults check of the CI run at commit 36d164e gave the same patched shares.

| Fault | Corner | Clean share | Patched share | Move |
|---|---|---|---|---|
| `rc_exchanged` | `GtKhlTtVl` | 0.37 | 3.34 | +2.97 allowances (1563.9 to 1792.0 ps, falling input) |
| `rc_exchanged` | `GtKlhTtVl` | 0.39 | 2.20 | −2.60 allowances (1792.0 to 1563.9 ps, falling input) |
| `receiver_exchanged` | each CI corner | 0.02 to 0.04 | 2.00 to 2.08 | +2.03 to +2.11 allowances (about +10.3 %) |
| `receiver2_doubled` | each CI corner | 0.39 to 0.58 | 7.20 to 7.73 | +7.70 to +8.14 allowances (about +40 %) |

The exchanged RC corners give `sense_long` exactly each other's wires in OpenSTA, while the reference keeps the variant of the sign-off's own res and cap. On `weft_ebufn_1`'s `TE_B` the charges to 50 % differ by less than on the kit's buffer, so an exchange moves the receiver-dominated delay by about 10 % where the kit's moved 14 to 15 %, which is still twice the allowance at every CI corner.

Step `faults_check` (`tests/faults_check.tcl`) holds every patch of a `[[fault]]` entry to apply exactly to the tree as it stands, in a dry run of `patch` with no offset and no fuzz, and to say in its first lines that it is a deliberate test bug. A patch that no longer applies fails that step, so a stale patch can't reach the sign-off's faults check unnoticed. How the sign-off command treats a patch that does not apply is its own and is not tested here.

## Timed path

The path bench times the path from port `sense_in` to port `bus_out` through five cells and four proof nets, on the edge that enables the bus:

| Cell | Arc | Net it drives |
|---|---|---|
| `sense_driver`, `weft_inv_1` | `A` rise to `Y` fall | `sense_long` |
| `sense_repeater`, `weft_inv_4` | `A` fall to `Y` rise | `sense_tree` |
| `enable_driver`, `weft_inv_2` | `A` rise to `Y` fall | `bus_enable` |
| `bus_driver`, `weft_ebufn_1` | `TE_B` fall to `Z`, enabling | `bus` |
| `bus_load_1`, `weft_inv_1` | `A` to `Y` | `bus_out` |

It is a command bench of `signoff/weft.toml` named `path`, with `cell = "weft_inv_1"`, and `bin/weft bench path` (`tcl/weft/path.tcl`) runs it once for each corner. The path is taken twice, with `bus_data` low (`Z` falls from high, `bus_out` rises) and high (`Z` rises, `bus_out` falls). The other side levels are those of the nets bench.

The reference run is ngspice on the whole path. Every instance with a pin on a net between two cells of the path is simulated from its extracted netlist, 17 cells in all (the seven port drivers and the three parked drivers among them), and every net that those cells touch takes its full network at the corner's temperature, with 10 fF at each port. Each enabled `Z` starts at the rail opposite its `A`, as `three_state_enable` is defined. The input is the nets bench's ramp of 0.1 ns at `sense_driver/A`, and the run lasts 5 ns after the ramp and is doubled, at most three times, until every point of the path has settled.

OpenSTA times the same path under `ccs_ceff` on the corner's Liberty and detailed SPEF, with an input transition of 0.1 ns on `sense_in`, the side levels by `set_case_analysis` and 10 fF on every output port. The path is found with `find_timing_paths -unconstrained` through every pin on the edge of the case, so that the enabling arc of `bus_driver` is taken and not its disabling one. The run fails when a point of the path is missing, takes another edge or comes out of order, and every cell's arc must pass the nets bench's evidence rule (a `ccs_dcalc` block of its cell and edge whose `load` lines name the pins and ports that its output drives) and hold its input slew and load inside the axes of its current tables.

`path.delay` is the worse of the two cases of |OpenSTA − ngspice| at `bus_out`, from `sense_driver/A`, over the allowance of 10 % or 2 ps, and the spec row `path_delay` holds it to at most 1.0 at every corner. The bench prints every point of the path with both delays and transitions, and writes its items to `nets.dict`, so `bin/weft report` lists them with the nets. In the CI run at commit 43f11fd it passed at every CI corner:

| Corner | `bus_data` low, `bus_out` rising: ngspice | OpenSTA | `bus_data` high, `bus_out` falling: ngspice | OpenSTA | `path.delay` |
|---|---|---|---|---|---|
| `GtKttTtVt` | 2997.30 ps | 2881.11 ps (−3.88 %) | 3400.95 ps | 3329.14 ps (−2.11 %) | 0.39 |
| `GtKssThVl` | 4397.33 ps | 4239.81 ps (−3.58 %) | 4883.64 ps | 4788.09 ps (−1.96 %) | 0.36 |
| `GtKhlTtVl` | 3095.25 ps | 2952.09 ps (−4.62 %) | 3573.90 ps | 3485.66 ps (−2.47 %) | 0.46 |
| `GtKlhTtVl` | 3519.82 ps | 3361.92 ps (−4.49 %) | 4087.53 ps | 3994.48 ps (−2.28 %) | 0.45 |

OpenSTA is early at every corner, and most of it comes from two stages whose input is the RC-shaped edge at the end of a long line, which OpenSTA takes as a ramp of the same 20 to 80 % slew. At `GtKttTtVt` with `bus_data` low, `sense_repeater` takes 924.66 ps from its input to its output in ngspice and 835.51 ps in OpenSTA (−9.64 %), and `bus_load_1`, whose input is the falling `bus`, takes 486.98 ps and 447.44 ps (−8.12 %). The other three cells lie within 1.4 % of the reference, and no wire between them moves the arrival by more than 2.5 ps. With `bus_data` high, `bus` rises in 1.17 ns through the enabling arc and `bus_load_1`'s stage is 1.3 % late, so that case misses by less.

Step `path_check` (`tests/path_check.tcl`) holds the path at `GtKttTtVt` to the nets bench along it. The reference delay to `sense_repeater/A` must lie within 1 % of the nets bench's reference of `sense_long`, which runs the same ramp into the same driver and network with `sense_tree`'s loads as their pin capacitance. OpenSTA's arrival at `bus_driver/TE_B` must lie within 1 % of the sum of the nets bench's delays of `sense_long`, `sense_tree` and `bus_enable`, each timed again in a session of its own with `set_assigned_transition` of the slew that the path gives its driver's input. `bus` is not in that sum, because the nets bench times `bus_driver` from `A`. In the CI run at commit 43f11fd the path's reference reached `sense_repeater/A` at 747.17 ps and the nets bench's at 747.19 ps, and the nets' delays at the path's slews (757.88, 986.29 and 229.46 ps) added up to 1973.63 ps, the path's own arrival at `bus_driver/TE_B`.

## SDF

Step `sdf_check` (`tests/sdf_check.tcl`) times the routed block in OpenSTA at each CI corner under `ccs_ceff`, on the corner's Liberty and detailed SPEF, with 10 fF on every output port and an input transition of 0.1 ns on every input port, and writes its SDF with `write_sdf -digits 6` into `build/sdf/CORNER/`. The default of OpenSTA 3.1.0 is three decimals of a nanosecond, which rounds an arrival of 183.470 ps to 183 ps.

OpenSTA 3.1.0 also writes the enable arcs of a three-state output into the rise and fall slots of its IOPATH and leaves out the disable arcs. `read_sdf` places each value by the transition of its arc (`0Z`, `Z1`, `1Z`, `Z0`), so none of the four arcs of `TE_B` to `Z` is annotated, and no warning is printed. The project therefore completes the file: each IOPATH whose pins a `three_state_enable` or `three_state_disable` group of the Liberty joins is written again with all six values (01, 10, 0Z, Z1, 1Z and Z0), each taken from the arc delays of the writing session at the file's digits, and every other line is kept byte for byte (`weft::sdf::complete`). A fresh OpenSTA session then reads the Liberty, the netlist and the completed SDF, with no SPEF, and must annotate every arc with no warning and give every pin's min and max arrival on both edges within 0.01 ps of the first session. At the first corner the file as OpenSTA wrote it, and a completed file written with the default digits, are read back the same way, and each must fail. In the CI run at commit 43f11fd the completed files held every arrival:

| Corner | Arrivals, max and min | Largest difference, max | Largest difference, min |
|---|---|---|---|
| `GtKttTtVt` | 140 and 140 | 0.002 ps (`drive_5` falling) | 0.00178 ps (`bus_copy` falling) |
| `GtKssThVl` | 140 and 140 | 0.00178 ps (`bus_copy` falling) | 0.00134 ps (`bus_driver/TE_B` rising) |
| `GtKhlTtVl` | 140 and 140 | 0.00222 ps (`bus_copy` rising) | 0.00134 ps (`port_driver_6/TE_B` rising) |
| `GtKlhTtVl` | 140 and 140 | 0.00178 ps (`drive_4` falling) | 0.00122 ps (`bus_out` rising) |

At `GtKttTtVt` the file as OpenSTA wrote it left 22 timing edges without a delay, all of them three-state, and missed 63 of 280 arrivals by up to 437.32 ps (`bus_copy` falling, max). The completed file with the default digits missed by up to 1.655 ps (`bus_load_1/Y` falling, max), past 0.01 ps at 173 arrivals that the `-digits 6` file holds. The check on the completion's values allows the enable values of OpenSTA's file to lie one unit of the last digit off the session's own arc delays, because `write_sdf` and `report_edges` round differently (one value at each corner: `bus_park_1`'s Z1 is 0.870217 ns in the file and 0.870218 ns from `report_edges`, of an arc of 0.8702174537 ns).

Your own SDF of a design with three-state outputs, written by OpenSTA 3.1.0, has the same gap: check it with `report_annotated_delay`, which lists the unannotated `TE_B` to `Z` arcs.

## Three-state arcs

The sign-off arcs check simulates a three-state output's arcs with the load index outside the pin, while the tables hold the index less the pin's own capacitance, as OpenSTA times them, so its `weft_ebufn_1` items fail and stand on the pending list as `tool:` rows. Step `output_replay` (`tests/replay.tcl output`) stands in: it simulates every data and enable arc of a three-state output again at the first load index and at the centre of the first load interval, at the middle slew, and holds delay and transition within 5 % or 2 ps. The sign-off check does not simulate `three_state_disable` arcs, so step `disable` (`tests/replay.tcl disable`) simulates each again at one grid point and one point between. The disable tables follow the 100 kΩ pull's RC more than the cell, and the level that the driver holds against it sags by up to 12 % of the swing at `GtKssThVl`.

## Kit reference

The method is measured against the only independent reference on the machine, the kit's own timing. `char/kit.tcl` describes the kit's `sky130_fd_sc_hd__inv_1`, `inv_2`, `inv_4`, `nand2_1`, `nor2_1` and `ebufn_1` with the kit's pin names and functions (those of its Verilog models), the areas of its LEF and the project's own grids, and with the same commands as `char/weft.tcl`. `signoff extract signoff/kit.toml` writes the kit layouts' extraction, with capacitances, to `build/extracted/`, and `make kit` characterises exactly those netlists at `GtKttTtVt` into `build/liberty/kit/GtKttTtVt/kit__GtKttTtVt.lib`, from a cache of its own in `build/char/kit/`. No number is taken from a kit Liberty, and no kit table is copied or edited.

`signoff run signoff/kit.toml` holds the written tables against the kit's `tt_025C_1v80` tables with its `reference` check, whose median error is an accuracy gate of at most 10 %, and runs its arcs check on the kit cells as on the own ones. The kit's buffer has the same `tool:` row as `weft_ebufn_1`, with the three-state replays of the kit library standing in (steps `disable_kit` and `output_replay_kit`).

`make kit-reference` reads that run's `models/reference.GtKttTtVt.csv` and `report.json` and writes `build/reports/kit_reference.md`: the median and worst difference of each cell and table, text histograms, and for each table with entries more than 10 % from the kit's, the worst of them run again in ngspice on the extracted cell at that point, and on the extracted cell and the kit's schematic at the kit's nearest grid point. The run names the likely cause (the kit's grid, its netlist or its own measurement), and it fails when the project's table misses its own fresh run by more than 5 % or 2 ps. `make kit-reference REPORT=reports/kit_reference.md` rewrites the committed report, which names the run that made it.

## Verilog models

Each cell's Verilog model, `cells/CELL/CELL.v`, is written by `make verilog` from the typical Liberty. The logic is the gate primitive whose truth table is the cell's function, and each `specify` path holds the path's `cell_rise` and `cell_fall` interpolated at 0.06 ns input slew and 0.006 pF load. Run `make verilog` after a change of a cell or of the decks and commit the files. Step `verilog` of `make test` fails when a committed delay lies more than 1 ps from the Liberty that CI has just written, or when any other line differs from a fresh model.

## Layout

| Folder | Contents |
|---|---|
| `bin/weft` | the command line |
| `tcl/weft/` | the Tcl package: corners, library commands, measurement, ngspice session, interpolation, characterisation, Liberty writer and reader, Verilog models, three-state replay, kit reference report, wire networks (`net`), their reduction (`reduce`) and SPEF (`spef`), the nets bench (`bench`), the timed path (`path`) and the SDF round trip (`sdf`) |
| `templates/` | SPICE deck templates |
| `corners/` | corner names, their generator and the generated `corners.spi` |
| `cells/` | one folder for each cell: schematic, Magic script, layout, LEF and Verilog model |
| `nets/` | the glue block: netlist, placement and routing, GDS and extraction scripts |
| `char/` | the library descriptions of the own cells (`weft.tcl`) and of the kit's (`kit.tcl`), and the grids they share (`grids.tcl`) |
| `sta/` | OpenSTA scripts: `time_net.tcl`, `bench_net.tcl`, which times one proof net and its stages for the nets bench, `bench_path.tcl`, which times the path, `read_reduced.tcl`, which loads a reduced SPEF on both edges, `sdf.tcl`, which writes and reads back the SDF, and `common.tcl`, the settings, arc and arrival lines they share |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `liberty/` | the committed Liberty samples |
| `tests/` | unit tests, the flow script and its checks (`ccs_check.tcl`, `limits_check.tcl`, `replay.tcl`, `ladder.tcl`, `abc_read.tcl`, `faults_check.tcl`, `segment_check.tcl`, `sdf_check.tcl`, `stage_check.tcl`, `path_check.tcl`, `pending.tcl`), `faults/` (the planted faults' patches), `cases/` (inputs the project writes) and `fixtures/` (files taken from elsewhere) |
| `reports/` | the kit reference report (`kit_reference.md`), written by `make kit-reference` |
| `doc/` | the design review table (`design_review.rst`) and the measured CI step times (`ci_times.md`) |
