Design review
=============

The plan went through three design reviews, the first before any part was
built, the second after the first inverter library had landed, and the
third after the routed block, its SPEF and the kit reference had landed. Each
finding was fixed in the plan, and this table follows it into the kit.
A row gives the failing case, its severity, the fix, and the test or run
that covers it. Where the part is not built yet, the row names its line in
``signoff/pending``, and the finding stays open until that line goes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - OpenSTA's CCS calculators ignore ``receiver_capacitance1/2``, so a
       fault that exchanges their rise and fall values times a net exactly
       as before and could never fail a net.
     - serious
     - The nets bench plays the receiver model back in ngspice against the
       transistor receivers, and the fault is aimed at
       ``bus_enable_receiver_delay``. Pin rise and fall capacitance come
       from the same receiver measurement.
     - ``tcl/weft/proof.tcl`` plays the receiver tables back on the ladder
       net of ``tests/cases/nets/ladder`` at every CI corner, step
       ``ladder`` of ``make test``. ``tests/unit/proof.test`` holds
       playback with C1 equal to C2 to a plain capacitor run (proof-62,
       63) and shows that exchanging the tables moves the ladder by about
       three allowances (proof-68, 69). The nets bench plays every
       receiver of the five glue nets back at every CI corner
       (``NET.receiver_delay``, ``tests/unit/bench.test`` bench-12 against
       a hand calculation). The ``[[fault]]`` entry ``receiver_exchanged``
       of ``signoff/weft.toml`` exchanges them in the Liberty writer and
       fails ``bus_enable_receiver_delay`` at every CI corner.
   * - R2
     - On the kit's ``ebufn_1`` ``TE_B`` the full-swing rise and fall
       charges differ by little more than 1 %, so exchanging them moves
       ``bus_enable`` by a seventh of the allowance. The charges to 50 %
       differ by about 45 %.
     - serious
     - Pin rise and fall capacitance are the charge to the delay threshold.
       A fault entry is added only after the clean numbers show a shift of
       at least twice the allowance.
     - The charge to 50 % is measured for every input, and
       ``tests/unit/measure.test`` holds it to a plain 2 fF capacitor on
       both edges. ``rise_capacitance`` and ``fall_capacitance`` are
       ``receiver_capacitance1`` of the same run at the middle slew, which
       step ``ccs`` checks on every CI library and ``tests/unit/ccs.test``
       fails when the receiver tables of the two edges are exchanged
       (ccs-20). On the ladder net an exchange moves the playback delay by
       1.5 to 1.7 %, a third of the allowance, so the fault needs
       ``bus_enable``. ``weft_ebufn_1``'s ``TE_B``, measured with ``A``
       high at 0.4 ns, charges to 50 % 2.866 fF rising and 2.155 fF falling
       at ``GtKttTtVt``, 2.761 and 2.177 fF at ``GtKssThVl``, and 2.799
       and 2.128 fF at ``GtKhlTtVl`` and ``GtKlhTtVl`` (``make libs`` at
       commit f626f64); with ``A`` low the two differ by about 5 % only.
       Before the fault entry was added, a patched copy moved
       ``bus_enable``'s playback delay by +2.03 to +2.11 allowances at the
       four CI corners (README, "Planted faults"), and the
       ``receiver_exchanged`` run of the faults check fails it.
   * - R3
     - With eight ``TE_B`` loads no single pin capacitance gives both the
       delay and the load-pin slew. The full-swing value makes the delay
       11 % long, and the charge to 50 % makes the slew 15 to 17 % short.
     - serious
     - Rise and fall capacitance are the charge to 50 %, so the delay is
       right. The full-swing charge stays in ``capacitance``. Load-pin slew
       is reported, and the stage and path bounds hold its effect.
     - Step ``ladder`` bounds OpenSTA's delay to the load pin and prints
       its load-pin slew, which misses by up to 6 % on the ladder net. The
       nets bench bounds OpenSTA's delay to the eight ``TE_B`` loads of
       ``bus_enable`` at every CI corner (``bus_enable_sta_delay``), and its
       pi run hangs the receiver models at the far node, since the pins'
       threshold capacitance made the pi's driver slew 6.1 % fast there.
       ``NET.stage_delay`` bounds OpenSTA through each ``TE_B`` load to its
       ``Z`` within 10 % at every CI corner, and ``path.delay`` holds the
       path through the enabling edge of ``bus_enable`` to ``bus_out``
       within 10 % of ngspice on the whole path.
   * - R4
     - Outside a CCS table's axes ``prima`` falls back to NLDM with no
       message, and ``sta::set_debug prima`` prints nothing, so an empty
       trace read as no fallback.
     - serious
     - The bench requires a ``ccs_dcalc`` trace line for every timed driver
       arc and edge, with slew and load inside the axes.
     - ``weft::sta::evidence`` in ``tcl/weft/sta.tcl``, run by every
       ``prima`` timing of ``sta/time_net.tcl``. ``tests/unit/sta.test``
       runs OpenSTA: input slew and load 2 % past the last index fail
       (sta-2, sta-3), 0.5 % inside pass (sta-4, sta-5), values below the
       first index fail (sta-6, sta-7), and an empty log, a garbled trace
       line and a missing edge fail (sta-8 to sta-12). On the routed nets
       ``weft::bench::evidence`` reads the level-2 trace of both
       calculators for every timed driver edge at every CI corner, with the
       driver's slew and load and every load pin's slew inside the axes
       (``tests/unit/bench.test`` bench-7 to 9, 15).
   * - R5
     - OpenSTA adds an enabled three-state driver's own ``Z`` capacitance to
       its load, so tables indexed by external load alone are 60 % slow on
       ``bus``.
     - serious
     - ``Z`` tables are indexed by total net capacitance and simulated at
       the index less ``C_Z``. A ``tool:`` row and an own replay stand if the
       sign-off arcs check loads the index itself.
     - ``weft_ebufn_1``'s ``Z`` tables, ``delay_x1z`` starting at 4 fF
       against ``C_Z`` of 1.31 to 1.41 fF. ``tests/unit/three_state.test``
       holds a switch buffer's enable delay and scaled current to hand
       calculations at 10 fF outside an 11 fF index. A run showed that the
       sign-off arcs check loads the index itself: ``A`` to ``Z`` fall slew
       at ``GtKhlTtVl``, 0.15 ns and 4 fF, is 51.57 ps with 2.68 fF outside
       and 62.51 ps with 4 fF, and the check simulated 62.51 ps. The
       ``tool:`` rows ``weft:arcs:weft_ebufn_1/*`` and
       ``weft_models:arcs:weft_ebufn_1/*`` stand, and step ``output_replay``
       (``tests/replay.tcl output``) replays every data and enable arc of ``Z``
       at the first load index and the centre of the first interval. The
       kit's own ``ebufn_1`` tables take the same index (their first load
       is 0.0005 pF plus ``Z``'s 0.00226 pF), and the check loads the kit's
       buffer the same way: at ``GtKttTtVt``, 5 ps and 15 fF its ``A`` to
       ``Z`` rise delay is 271.4 ps in the table and 314.6 ps in the check.
       The row ``kit:arcs:sky130_fd_sc_hd__ebufn_1/*`` stands, with steps
       ``output_replay_kit`` and ``disable_kit``. The lumped 20 fF net:
       step ``ladder`` (``tests/ladder.tcl``, case ``ebufn_data``).
   * - R6
     - A kind ``cells`` run checks one grid point per table, so the own
       cells' error between points had no check, and disable arcs are not
       simulated at all.
     - serious
     - ``signoff/weft_models.toml`` (kind ``models``, the extracted
       netlists) runs in CI beside ``signoff/weft.toml``.
     - ``signoff run signoff/weft_models.toml`` in ``make test``, whose
       ``between`` items carry ``table_ps`` for every arc. Step ``disable``
       (``tests/replay.tcl disable``) simulates every
       ``three_state_disable`` table again at one grid point and one point
       between, and ``tests/unit/replay.test`` fails a planted entry 6 %
       off and passes one 4 % off, on either edge. Step ``report`` writes
       each CI corner's histogram of the ``weft_models`` items on the grid
       and between points (``reports/corners/``), and fails on a corner
       that the report holds no item of (``tests/unit/summary.test``
       summary-10 and 11).
   * - R7
     - At ``GtKssThVl`` an inverter's fall delay needs more than 12 points
       an axis, and the old 12-point cap stopped refinement without failing
       the arc.
     - serious
     - Refinement runs until every centre is within 2.5 % or 1 ps of
       bilinear interpolation in index values. An axis may hold 24 points,
       and an arc that reaches 24 with a centre beyond 5 % or 2 ps fails,
       is left out of the library and is listed.
     - ``tests/unit/refine.test`` (a centre just past the target is split,
       one just inside is not, a planted 6 % centre at the 24-point limit
       fails, 4.9 % passes), ``tests/unit/interp.test``, and the worst
       centre of every arc printed by ``bin/weft char`` at each CI corner.
   * - R8
     - With measurement and Liberty writing in one recipe, both fault builds
       re-characterised four corners, and refinement cost twice the planned
       runs, so CI ran 66 to 77 minutes against 60.
     - serious
     - Results are cached in ``build/char/`` and the Liberty writer is a
       target of its own. Corners that differ only in RC share one
       measurement cache, so the four CI corners need three.
     - The Makefile rules from ``bin/weft rules`` (``tests/unit/weft.test``),
       the cache keys in ``tests/unit/corners.test``, and the timed run on
       two cores in ``doc/ci_times.md``. The three fault builds run
       ``make respef`` or ``make relib``, which rewrite SPEF or Liberty
       from the extractions and caches and read no corner rule, and the
       faults check of ``signoff/weft.toml`` runs them in every CI run.
   * - R9
     - A reduced SPEF net is read with no pin capacitance, so a pi model of
       the wire alone makes ``bus_enable`` 66 % fast.
     - moderate
     - The reduction adds each load pin's capacitance for the edge, and a
       reduced SPEF is written for each corner and edge.
     - ``weft::net::load_pins`` adds each load pin's capacitance for the
       edge, from the measurement cache, and ``bin/weft spef CORNER
       -reduced`` writes ``glue_rise.spef`` and ``glue_fall.spef``.
       ``tests/unit/reduce.test`` reduce-8 (a 2 fF pin moves y1 by 2 fF and
       each Elmore delay by its path resistance times 2 fF) and reduce-16 to
       reduce-19 (rise and fall values, parked outputs, failures).
   * - R10
     - A Liberty with ``voltage_map (VPWR, 1.7)`` reads silently, but
       ``prima`` and ``ccs_ceff`` stop with "VDD not defined in library".
     - moderate
     - The Liberty names its supplies ``VDD`` and ``VSS``, with VPWR and VPB
       on ``VDD`` and VGND and VNB on ``VSS``.
     - ``tests/unit/liberty.test`` (the written maps and pg_pins, and
       OpenSTA reading the file with no warning). The nets bench times
       every proof net under ``prima`` and ``ccs_ceff`` on the written
       Liberty at every CI corner.
   * - R11
     - ``write_sdf`` rounds to 1 ps by default.
     - moderate
     - SDF is written with ``-digits 6`` and read back within 0.01 ps.
       OpenSTA 3.1.0's writer also leaves the three-state arcs
       unannotated (U22), so the project completes them before the file
       is read back.
     - Step ``sdf_check`` at every CI corner, every min and max arrival of
       every pin on both edges, and at the first corner the file written
       with the default digits, which must fail;
       ``tests/unit/sdf.test`` (0.0099 ps passes and 0.0101 ps fails in
       both orders, for max and min, a missing pin or edge, a garbled or
       cut-short arrival, a warning and a crash).
   * - R12
     - Inverter leakage at the default gmin of 1e-12 is more than ten times
       the value at 1e-15, and the sign-off factor of 1.35 would not notice.
     - moderate
     - Leakage is measured at a small gmin, and a state fails unless a
       tenfold smaller gmin moves it by less than 5 %. The plan's 1e-15 is
       now 1e-16: the three-state buffer's state ``!A&!TE_B`` at
       ``GtKttTtVt`` measured 0.279 pW at 1e-15 and 0.265 pW at 1e-16, a
       change of 5.3 %, and 0.260 pW at 1e-17, a change of 1.8 %.
     - ``tests/unit/leakage.test`` (4.9 % passes and 5.1 % fails, with the
       finer value above and below, and a resistor cell's leakage against
       V²/R), and the change stored for each state in the cache.
   * - R13
     - The release budget was below the first pass alone and left out the
       108-corner sign-off.
     - moderate
     - The release budget counts 60 device corners and the sign-off, and is
       replaced by the measured time of one corner.
     - The measured time of each CI step in ``doc/ci_times.md``, and the
       release run over the 108 corners in ``doc/release.md``.

Second review
-------------

The second review read the plan again after the first inverter library
landed. R14 to R18 are the cases of the open issue "Cases from a second
review of the plan" (cases 1 to 5 in that order). R14 was shown with the
kit's metal resistor model, and the others hold for the plan as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Wire resistance ignores temperature. A met1 wire of the kit's model
       measures 122.8 Ω at 27 °C, 161.4 Ω at 125 °C and 96.8 Ω at −40 °C
       (``tests/cases/wires/metal1_temperature.sp``), so the hot corner's
       RC delay on ``sense_long`` is about 30 % short, in the SPEF and in
       the reference run alike.
     - serious
     - Each wire resistor is scaled to the corner's temperature with the
       kit's coefficients of its layer, in the SPEF and in the reference
       run, and one wire at 125 °C is compared with the kit's resistor
       model.
     - ``weft::net::at_temperature`` scales every resistor of the glue
       block's networks with its layer's ``tc1`` and ``tc2`` about the
       kit's ``tref`` of 30 °C. Step ``wire_temperature`` compares the
       1502.0 µm met1 wire of ``sense_long`` with the kit's model in a
       second ngspice run: against each one's 30 °C value within 0.21 % at
       125 °C and 0.25 % at −40 °C. ``tests/unit/net.test`` net-10 holds
       the scaling to the hand formula with unequal coefficients. The
       detailed SPEF and the nets bench's reference run take the same
       scaled networks, the bench at the sign-off's own temperature. The
       absolute gap: U7.
   * - R15
     - ``Z`` arcs store the current into the external capacitor, index less
       ``C_Z``, but a CCS reader integrates it on the whole index, so a
       lightly loaded three-state net never crosses 50 %.
     - serious
     - The stored current is scaled by index over index less ``C_Z``, and a
       test holds each vector's charge to the index times the swing.
     - Step ``ccs`` holds every vector's charge, ``Z``'s included, to the
       index times 98 % of the swing within 1 %, and
       ``tests/unit/three_state.test`` holds the scaled current at 50 % of
       the swing to VDD / 2R of a switch buffer at 11, 3 and 1.001 fF.
   * - R16
     - Run 2 is judged only by its delay to 50 %, which
       ``receiver_capacitance2`` can't change, so half of the receiver
       model has no check.
     - serious
     - ``NET_receiver_slew`` compares the load-pin transition of run 2, and
       a planted fault doubles ``receiver_capacitance2``.
     - ``NET.receiver_slew`` of the nets bench at every CI corner. C2 is
       the charge from the threshold to the slew's upper threshold (U14).
       The ``[[fault]]`` entry ``receiver2_doubled`` doubles every
       ``receiver_capacitance2`` in the Liberty writer and fails
       ``bus_enable_receiver_slew``: on the clean numbers the patch moved
       the playback transition by +7.70 to +8.14 allowances at the four CI
       corners (README, "Planted faults").
   * - R17
     - A reduced SPEF of an enabled ``weft_ebufn_1`` is looked up at the
       external load alone, because OpenSTA adds no pin capacitance to a
       reduced net, and no row bounds reduced timing.
     - serious
     - The reduced SPEF adds the enabled driver's ``C_Z`` to C2, run 3's pi
       leaves it out, and ``bus_reduced_delay`` bounds the reduced timing.
     - ``weft::net::glue_reductions`` adds ``bus_driver``'s ``C_Z`` from the
       measurement cache to C2 of ``bus`` (16.92 fF at ``GtKttTtVt``, 1.31 fF
       of it ``C_Z``, ``make spef`` at commit 8d3b613), ``tests/unit/reduce.test`` reduce-9 and
       reduce-10 hold ``-c_z`` to C2 alone, and ``tests/pi_check.tcl`` runs
       the pi without it. ``bus.reduced_delay`` of the nets bench bounds
       ``ccs_ceff`` on the reduced model, loaded by
       ``sta/read_reduced.tcl``, on both edges at every CI corner
       (``tests/unit/bench.test`` bench-20 for the session).
   * - R18
     - On a 1.5 ns path the 10 % bound is about 150 ps, which hides a wrong
       buffer stage after ``bus_enable``, and no row bounds OpenSTA's
       load-pin slew.
     - serious
     - ``NET_stage_delay`` holds OpenSTA from each driver's input to each
       load cell's output within 10 % of that two-stage delay.
     - ``NET.stage_delay`` of the nets bench on every net at every CI
       corner, from the path through the edges of the case, with each load
       cell's arc held to the evidence rule; ``tests/unit/bench.test``
       bench-4 to 4e (worst of unequal stages in both orders, 9.9 % and
       10.1 %) and bench-17; step ``stage_check``, a second simulation of
       ``logic_short``'s two stages with a plain capacitor at the NOR2's
       output (``tests/unit/stage.test``). The path bench prints every
       stage of the path through ``bus_enable`` against ngspice, and
       ``path.delay`` holds the whole path within 10 % at every CI corner.
   * - R19
     - Refined tables carry 11 to 17 points under 8-point templates, and
       ``yosys-abc`` stops on the assertion
       ``Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)``. ABC also refuses a
       library with one cell class.
     - serious
     - One template for each table shape, named with its size. Mapping
       starts once the NAND2 and NOR2 stand beside the inverters.
     - ``tests/unit/liberty.test`` (a library whose rise and fall tables
       differ in shape gets a template for each, and ABC reads it),
       ``tests/unit/abc.test`` (a table longer than its template fails), and
       ABC's ``read_lib`` on every Liberty that CI writes, step ``abc`` of
       ``make test``. Mapping: ``plan:yosys:mapping``.
   * - R20
     - The unit test runner found no test file, printed
       ``0 passed, 0 failed`` and exited 0, so a CI run executed no test
       and passed.
     - serious
     - The runner fails when it finds no test file, when a file defines no
       test, when a test is skipped, and when fewer tests pass than ran
       (listed misses apart).
     - ``tests/unit/runner.test`` (no test file, an empty test file, a
       failing, a skipped and an erroring file, and a listed miss that now
       passes, each of which must fail).
   * - R21
     - OpenSTA's SPEF reader stores an ``*R_NET`` pi under the rising output
       only, so a falling output is timed on pin capacitance alone with no
       warning.
     - serious
     - ``sta/read_reduced.tcl`` loads the reduced models with
       ``sta::set_pi_model`` and ``sta::set_elmore`` in one session for each
       edge, and fails when ``report_net`` still shows a range.
     - ``sta/read_reduced.tcl`` reads back the stored pi and every Elmore
       delay on both edges. A correctly loaded net still shows a range in
       ``report_net``, since OpenSTA reports the pi less the edge's pin
       capacitance, so the script fails on a range wider than the pins'
       own. ``tests/unit/spef.test`` spef-14 (the 12 fF, 0.6 kΩ, 10 fF pi on
       both edges, arrivals within 0.1 % of the same pi as a detailed net)
       and spef-15 (plain ``read_spef`` shows 0 to 20 fF, the fall is timed
       on the 2 fF pin alone, 15.9 ps against 68.7 ps, and the script fails
       naming the net), and step ``spef_check``.
   * - R22
     - A ``TE_B`` edge that disables the buffers leaves every ``Z``
       floating, so stage and path runs find no output crossing on a clean
       design, and the evidence rule fails the disable arc too.
     - serious
     - Stage and path figures through ``TE_B`` are taken on the enabling
       edge, with each ``Z`` set opposite its ``A``. The disabling edge is
       held by the disable replay and is exempt from the evidence rule by
       name.
     - ``bus_enable``'s stage figures are taken on the rising input alone,
       each ``Z`` started opposite its ``A`` in the reference run, and the
       bench prints the disabling edge as held by the disable replay (step
       ``disable``), never as a pass. OpenSTA's stage comes from the path
       through the falling ``TE_B``, because the pin's own worst rise comes
       from the disabling arc (``tests/unit/bench.test`` bench-17: 289.90
       against 314.65 ps on the Liberty sample).
   * - R23
     - Under ``ccs_ceff`` the trace names the cell and edge but no pin
       node, so the evidence rule could never pass the reduced net, and
       ``report_dcalc`` under ``ccs_ceff`` crashed OpenSTA 3.1.0.
     - moderate
     - For the reduced model the level-2 ``load`` lines must name exactly
       the net's own load pins, and figures come from ``report_checks``.
     - ``weft::sta::trace`` reads both calculators' level-2 lines and
       ``weft::bench::evidence`` requires ``load`` lines naming exactly the
       net's pins (U15 for the pins that ``ccs_ceff`` leaves out);
       ``tests/unit/bench.test`` bench-7 and 8 (the lines, another net's
       pins, a garbled line). The reduced model has a session of its own
       in which only ``bus`` is loaded, and its evidence takes ``load``
       lines alone (bench-19 fails a block that stands for the net by its
       values, bench-20 times a reduced net and fails a net the SPEF
       lacks).
   * - R24
     - Both receiver faults patched the stored measurement, but their
       builds rewrite Liberty from the clean cache, so the patch would never
       run.
     - moderate
     - Both patches touch the Liberty writer where it emits the receiver
       values, and the budget counts three fault builds that rewrite only
       Liberty or SPEF.
     - ``tests/faults/receiver_exchanged.patch`` and
       ``receiver2_doubled.patch`` patch ``tcl/weft/liberty.tcl``, their
       builds run ``make relib``, and the faults check of
       ``signoff/weft.toml`` fails ``bus_enable_receiver_delay`` and
       ``bus_enable_receiver_slew`` with them in every CI run. Step
       ``faults_check`` holds each patch to apply exactly
       (``tests/unit/faults.test``). The CI time of the three fault runs is
       in ``doc/ci_times.md``.
   * - R25
     - A CCS sample of ``weft_inv_1`` alone can't be mapped by ABC, and a
       corner library without ``weft_ebufn_1`` can't map the three-state
       bus, so a listed miss would fail CI.
     - moderate
     - The CCS sample holds ``weft_inv_1``, ``weft_nand2_1`` and
       ``weft_ebufn_1``. A library whose missing cell stands on the pending
       list by name has its mapping listed with it.
     - Not built: ``plan:samples:liberty``, ``plan:yosys:mapping``.

Third review
------------

The third review took measurements on the build with the routed block: a
probe of four routed nets with an own ngspice deck and OpenSTA given the
same ramp, and Yosys on every written library (R26 to R29), then a reading
of the changed plan against the requirements alone, with OpenSTA 3.1.0 and
Yosys run on the same build (R30 to R34).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - Bound under ``prima``, the net delay would fail a clean design:
       ``prima`` lands 7.8 % late on ``bus_enable`` and 5.9 % late on
       ``logic_short`` at ``GtKttTtVt``, where ``ccs_ceff`` is within
       3.3 % on the same SPEF and tables.
     - serious
     - ``NET_sta_delay`` is bound under ``ccs_ceff``; ``prima`` is held to
       2.0 allowances with this measured reason.
     - ``tests/unit/sta.test`` sta-22 and sta-23, listed misses, measure
       ``prima`` 9.2 % and 3.7 % late on a lumped 12 fF at a table point.
       The nets bench binds ``NET.sta_delay`` under ``ccs_ceff`` at every
       CI corner; ``reports/nets.md`` holds each figure.
   * - R27
     - ``ccs_ceff`` uses the current vectors only when the pi model's near
       capacitance lies inside the load axis; ``logic_short``'s, 0.26 to
       0.36 fF over the CI corners, lay below ``weft_nand2_1``'s first
       load of 0.5 fF, so the NAND2 was timed from its NLDM table.
     - serious
     - The first load of the single-strength template is 0.2 fF. The
       evidence rule reads the level-2 trace of every net.
     - Step ``axes_check`` reduces every glue net, port nets included, at
       every CI corner and fails where C2 lies below an arc's first load;
       with the port nets it found ``bus_enable`` (0.89 fF) below
       ``weft_inv_2``'s 1 fF and the port drivers' nets (2.5 fF) below the
       buffer's 4 fF, so those first loads are 0.5 and 2 fF (U16).
       ``tests/unit/kit.test`` kit-5b and ``tests/unit/bench.test``
       bench-15 (C2 just below the first index, total just past the
       last). The evidence rule on ``logic_short``: the nets bench.
   * - R28
     - ``extresist`` gives the 1.5 mm ``sense_long`` as one 1321 Ω
       resistor between two 64.5 fF nodes; spread over 20 segments its
       reference delay moves by −1.6 % (rise) and −0.7 % (fall), and the
       SPEF and the reference share the lumped wire, so no figure sees
       it.
     - moderate
     - The network reader splits wire resistors longer than 50 µm and
       spreads the wire's capacitance along them, in the SPEF and the
       reference alike.
     - Step ``segment_check`` at ``GtKttTtVt`` and ``GtKssThVl`` (the
       reference delay of ``sense_long`` lumped, at 50 µm and at 25 µm,
       which must move by less than 0.2 %), and ``tests/unit/net.test``
       net-23 to 31 (totals within 0.01 %, the Elmore delay and second
       moment of a split line by hand, 50.01 µm splits and 50 µm does
       not, a resistor without a length fails with the net named).
   * - R29
     - Yosys 0.69's default ABC script stops in ``&nf`` ("ABC failed with
       status B") on every library that CI writes, with the warning that
       no buffer gate is found.
     - serious
     - The mapping check uses the classic mapper
       (``-script +strash;map;topo``) and names the reason.
     - Not built: ``plan:yosys:mapping``. ``tests/abc_read.tcl`` shows
       meanwhile that ABC reads every library.
   * - R30
     - Every load cell whose output goes to a port, and the last stage of
       every path, is timed on pin capacitance alone, below the first
       ``Z`` index, so OpenSTA prints a negative 66.1 ps for
       ``port_driver_1``'s disable arc at ``GtKssThVl`` and no trace line.
     - serious
     - Each such output drives an extracted net of its own to its port,
       with a fixed load inside the driving arc's axes, in OpenSTA and in
       the reference.
     - The eleven port nets are routed to pins on the far edge, extracted,
       written in the SPEF and loaded by 10 fF, which the nets bench's
       reference and OpenSTA share. ``axes_check`` holds their C2 and total
       inside the driving arcs' axes at every CI corner.
       ``NET.stage_delay`` times every load cell into its port net with its
       trace evidence, and the path bench holds ``bus_load_1`` into
       ``bus_out`` to the same evidence rule.
   * - R31
     - At ``GtKssThVl`` ``sense_long`` delivers 2.454 ns at
       ``sense_repeater/A`` from a 0.1 ns ramp, 1.9 % inside the 2.5 ns
       end of the slew axis; from a 2.5 ns ramp it delivers 2.532 ns, and
       the ``weft_inv_4`` trace line disappears.
     - serious
     - Every template's slew axis ends at 3.0 ns, and the bench holds
       every load-pin slew inside the receiving arc's axis. At the cold
       slow corners, such as ``GtKssTlVl``, that edge is slower and
       reaches the end of the axis, and no CI corner covers them.
     - ``tests/unit/kit.test`` kit-5b; the release run at commit 8bf3904
       characterised all 108 corners on that axis
       (``reports/corners.md``). The nets bench holds every load-pin slew
       of each OpenSTA run inside the receiving arc's slew axis at every
       CI corner.
   * - R32
     - A 108-corner limits file generated from ``corners/names.tcl`` would
       give the nets bench its R and C from the same table that picks the
       SPEF variant, so a wrong coupling (``Kll`` on ``lrhc``) passes at
       104 of 108 corners.
     - serious
     - ``signoff/weft_all.limits.toml`` and
       ``signoff/weft_models_all.limits.toml`` are the specification's
       locked files, copied in unchanged, and every row of
       ``corners/names.tcl`` is held to them.
     - ``signoff lock`` in each ``signoff run``; ``tests/unit/corners.test``
       corners-56 (both lists agree with the names file), corners-57
       (``Khl`` and ``Klh`` exchanged), corners-58 (``Kll`` on ``lrhc``),
       corners-59 (a temperature changed), corners-60 to 62 (a missing or
       garbled names file, a corner too many), each failing with the
       corner named. ``build/rules.mk`` is written from the held list, so a
       wrong names file stops every characterisation.
   * - R33
     - The committed CCS sample is 360 kB for one cell, 94 % of it current
       vectors: a committed waveform.
     - moderate
     - The sample holds ``weft_inv_1`` with its output current groups on
       a 3 × 3 sub-grid; mapping runs on the libraries CI writes.
     - Not built: ``plan:samples:liberty``.
   * - R34
     - Printing ``prima`` with no bound leaves one of OpenSTA's two CCS
       calculators unbounded.
     - moderate
     - ``NET_prima_delay`` is held to 2.0 allowances (10 % or 4 ps) for
       the whole class, with the reason of R26.
     - ``NET.prima_delay`` of the nets bench at every CI corner.

Found in use
------------

Running the first inverter library as a new user would, on a clean clone,
found three faults that neither review named. The first two are R19 and
R20 above, and the third is U1. U2 was found while the CCS models were
proven on OpenSTA 3.1.0, U3 to U5 while the NAND2, NOR2 and three-state
buffer were characterised, U6 while the kit's cells were held against
the kit's own tables, and U7 while the glue block was extracted. U8 to
U10 were found by a random draw of twelve single-line changes to
``tcl/weft/*.tcl`` (seed 122301, out of 528 candidates), each applied to a
copy and run against ``make unit``. U11 was found by the first release
run over every corner of the specification, U12 when the mismatch
samples with the switch off were held to the typical cache, U13 to
U19 while the nets bench was built on the routed glue block, U20 and
U21 while its stage figures and planted faults were added, U22 and U23
while the SDF round trip, the split of long wires and the timed path were
added, U24 when the split wires of the port nets were looked at, and
U25 when slews past the end of the axes were timed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The ``specify`` delays of each cell's Verilog model were typed in
       from the ``GtKttTtVt`` tables, with no check, so a change of the
       decks or the cell leaves a simulation with stale delays. The
       ``inv_2`` and ``inv_4`` comments named 12 and 24 fF, the issue 6 fF.
     - moderate
     - ``bin/weft verilog`` writes each model from the typical Liberty:
       the gate primitive from the cell's function and each path's
       ``cell_rise`` and ``cell_fall`` interpolated at 0.06 ns and
       0.006 pF. Each file says what wrote it.
     - ``tests/unit/verilog.test`` (the delays of a table with four unequal
       corners against their hand-computed mean, rise first; delays 0.9 ps
       off pass and 1.1 ps off fail on either edge; exchanged, garbled and
       missing delays fail), and step ``verilog`` of ``make test``, which
       holds every committed delay within 1 ps of the Liberty that CI
       writes.
   * - U2
     - Under ``prima`` a load pin that is not a node of the SPEF network
       gets no pin capacitance, so a net written as capacitance alone,
       with no resistor to the pin, drops the 2 fF pin of a test net and
       runs 8 % early with no message.
     - moderate
     - Every SPEF that the kit writes joins each load pin to the net by a
       resistor, as the ladder net does.
     - ``tests/unit/sta.test`` sta-25, a listed miss that shows the
       OpenSTA behaviour. The glue networks join every load pin to its net
       through a contact resistor, and ``weft::spef::detailed`` writes them
       so (``tests/unit/spef.test`` spef-1, step ``spef_check``).
   * - U3
     - Templates were named by table size alone, so two cells on one
       template whose refined tables had the same size and other axes
       would share a template that holds one cell's axes. The NAND2 and the
       inverter at ``GtKssThVl`` both reached 11 by 12 on ``delay_x1``.
     - serious
     - A table of a size already taken on other axes gets a number after
       the size (``delay_x1_11x12_2``), and equal axes share one template.
     - ``tests/unit/liberty.test`` liberty-40.
   * - U4
     - A fast input couples into the three-state buffer's output before the
       cell switches: ``Z`` bumps above 1 % of the swing and dips below the
       rail on an ``A`` rise, and dips by a tenth of the swing as ``TE_B``
       falls. Samples at the first crossing of each level then carried a
       current of the wrong sign, and trapezoids on the level crossings
       missed the load's charge by up to 14 %.
     - serious
     - The vector starts at the first 1 % crossing, so it carries the
       load's charge from 1 to 99 %, samples the last crossing of each
       level, and adds simulated points where a segment's trapezoid misses
       the charge by more than 0.1 % of the whole, up to 40 samples.
     - ``tests/unit/ccs.test`` ccs-2a (a bump and a dip before an RC rise,
       against the hand-computed crossings) and ccs-4a (a bump's charge
       kept), and step ``ccs`` (worst 0.54 % of the load's charge over
       every vector of the four CI libraries).
   * - U5
     - The disable arcs need a pull resistor weak beside the driver, or
       the level the driver holds sags towards the pulled rail: at 5 kΩ
       the buffer's 4 kΩ pull-down held ``Z`` near mid-rail and no 10 %
       change was left to measure.
     - moderate
     - The pull is 100 kΩ, the 10 % change is taken from the level the
       driver held, and a run whose held level leaves no room fails. The
       0 to Z tables then follow the pull's RC.
     - ``tests/unit/three_state.test`` (the disable delay against
       ``Rpull C ln((VDD - v0)/(0.9 VDD - v0))`` plus the switch-off time,
       and a 100 Ω pull that fails), and step ``disable``.
   * - U6
     - The kit median passes with half the bound to spare (5.08 % at
       ``GtKttTtVt``, CI run at commit 34c04bb), yet the rise tables of ``inv_1``, ``inv_2``,
       ``nand2_1`` and ``nor2_1`` lie 12 to 25 % above the kit's at most
       points, while ``inv_4`` and the falls agree within a few percent. A
       median alone would hide a bias of that size in either library.
     - moderate
     - The kit reference report gives the median and worst difference of
       every cell and table, and runs the worst entry of each table beyond
       10 % again in ngspice: on the extracted cell at that point, and on
       the extracted cell and the kit's schematic at the kit's nearest grid
       point. Every such rerun of the project's table agrees within 5 % or
       2 ps, the kit's entry agrees with neither netlist at most of them,
       and the report names the kit's own measurement as the likely cause.
     - Step ``kit_reference`` (``make kit-reference``), which fails when
       the project's table misses its rerun, and
       ``tests/unit/reference.test``.
   * - U7
     - Magic's extraction gives a drawn 0.14 µm met1 wire 125 mΩ per
       square of its drawn width, while the kit's ``res_generic_m1`` model
       narrows it by 0.039 µm. On the 1493.9 µm met1 wire of ``sense_long``
       the extraction lies 27.81 % below the model at 125 °C and 28.15 %
       below at −40 °C, so every minimum-width route, and the RC delay of
       the long nets, may be 28 % short in resistance.
     - serious
     - Not fixed. The temperature scaling is checked against each one's
       30 °C value, and the absolute gap stands on the pending list with
       its measured values.
     - Step ``wire_temperature``, and ``tests/unit/net.test`` net-15, a
       listed miss on a wire of a test layout. Open:
       ``plan:glue:wire_width``.
   * - U8
     - The full-swing ``capacitance`` of a three-state output taken from
       the fall charge twice, in place of the mean of both edges, passed
       every unit test, because the test cells' ``Z`` charge is the same
       on both edges.
     - moderate
     - The input pins and the three-state outputs take the mean from one
       procedure, ``weft::measure::swing_capacitance``, which fails on a
       missing edge or an unphysical charge.
     - ``tests/unit/measure.test`` measure-24 (2.36 and 1.18 fF give
       1.77 fF) and measure-25 (the edges in the other order), both of
       which fail on a copy that takes the fall charge twice; measure-26.
   * - U9
     - An output current whose charge is exactly zero passed the vector
       check with ``<= 0`` changed to ``< 0``, because no test held a
       charge of zero.
     - minor
     - The check was right and stands; the test was missing.
     - ``tests/unit/ccs.test`` ccs-8b (a charge of exactly 0 pC fails and
       0.001 pC passes, on both edges), which fails on the changed copy,
       and ccs-8c (a first or last current of zero).
   * - U10
     - A replay slew divided by 1e-9 where it should be multiplied made
       ngspice run one deck to 8.7 GB of memory in 6.5 minutes with no
       end, and the next deck the same. Nothing bounded a deck before it
       ran.
     - serious
     - Every transient is held, before ngspice starts, to a stop time of at
       most 10,000 times its input ramp and RC time and to 4,000,000 time
       points of 1 ps. A run past either fails with its point named and is
       never sent.
     - ``tests/unit/bound.test`` (each limit just inside and just past, a
       slew and a load in the wrong unit in arc, receiver and net decks,
       and a grid point just inside each limit that runs). On the changed
       copy the replay tests fail at once (replay-1 and 18 more).
   * - U11
     - The first release run stopped at every −40 °C corner:
       ``weft_inv_1``'s leakage with ``A`` low, 5.44e-7 nW at gmin 1e-16,
       moved 41.5 % at a tenfold smaller gmin, because the off current of
       about 0.3 fA is near gmin times the supply. The NOR2 with both
       inputs high found no operating point under KLU at gmin 1e-16, and a
       single tenfold step confirmed 1.627 fW for the NAND2 with ``A`` low
       and ``B`` high, where smaller values of gmin give 2.5 fW.
     - serious
     - Each state goes down a gmin ladder (1e-16 to 1e-20) until the next
       two values lie within 5 % of one; an operating point that KLU
       can't solve is solved again with the Sparse solver. A state that
       the ladder can't confirm, or whose value is not positive, leaves
       its cell out of that corner's Liberty with its values named.
     - ``tests/unit/leakage.test`` leakage-17 to 24 (a value confirmed by
       the next two, the NAND2's values of the probe, a second step just
       past 5 % in either order, unphysical and garbled values, capin's
       3240 nW and gminleak's leakage that gmin makes at every step);
       ``tests/unit/char.test`` char-12 (the cell is left out with its
       values named); the release run at commit 8bf3904, which leaves
       21 cell and corner pairs out for their leakage at −40 °C, each on
       ``signoff/pending`` with its values (``doc/release.md``).
   * - U12
     - With ``MC_MM_SWITCH=0`` a mismatch sample runs the typical models,
       yet its fall transition of ``weft_inv_1`` at 0.4 ns and 40 fF is
       266.39 ps where the ``GtKttTtVt`` cache holds 266.98 ps. The same
       point gives 266.39, 266.79 and 267.27 ps when run for 1, 4 and
       8 ns after the ramp, because the step limit of a transient is a
       two-hundredth of its stop time. The delay moves by 0.01 %.
     - minor
     - Not fixed yet: a step limit held to the output edge rather than to
       the stop time (``signoff/pending``,
       ``mc:switch_off_typical:weft_inv_1``).
     - ``tests/mc_check.tcl`` switch_off_typical, a listed miss of that
       script at 0.1 %.
   * - U13
     - Magic writes some coupling capacitors in pairs of opposite sign.
       Once the port nets were extracted, the pair of ``drive_7`` and
       ``park_data`` added up to −2.0e-26 F, a rounding residue, and the
       network reader refused it as a coupling below zero.
     - moderate
     - A coupling whose sum lies within a millionth of its lines'
       magnitudes counts as zero and is dropped; one past that still
       fails.
     - ``tests/unit/net.test`` net-22 and net-22b (a residue of 1e-7 of
       the lines is dropped, one of 1e-5 fails).
   * - U14
     - ``receiver_capacitance2`` was the charge from the 50 % crossing to
       the rail. On ``weft_nor2_1``'s ``A`` at ``GtKttTtVt`` that is
       2.36 fF over half the swing, where the charge from 50 to 80 % is
       1.89 fF over 30 % of it, so the receiver playback of
       ``logic_short`` made the load pin's transition 5.2 % slow, 1.03
       allowances.
     - serious
     - C2 is the charge from the threshold to the slew's upper threshold,
       80 % of a rising edge and 20 % of a falling one. The full-swing
       charge stays in ``capacitance``, so the receiver check of step
       ``ccs`` no longer ties C2 to it.
     - ``tests/unit/measure.test`` measure-2b (a cell of 2 fF to 80 % and
       6 fF above gives C2 of 2 fF and 2.8 fF over the full swing);
       ``NET.receiver_slew`` of the nets bench; ``tests/unit/ccs.test``
       ccs-19, a listed miss, since a doubled C2 now passes step ``ccs``;
       the ``receiver2_doubled`` fault of the nets bench holds it.
   * - U15
     - ``ccs_ceff`` prints no ``load`` line for a pin whose Elmore delay
       lies below a thousandth of the driver's slew, and takes the driver's
       slew there. The rising output of ``logic_short`` has no ``load``
       line at all, and the falling output of ``bus_enable`` at
       ``GtKlhTtVl`` names four of its eight ``TE_B`` pins, so the rule of
       exactly the net's pins failed CCS timings.
     - serious
     - A block whose ``load`` lines name only some of the net's pins, or
       none, stands for the net only where it names no other pin, its last
       gate delay and driver slew are OpenSTA's own for the driver within
       the printed picosecond, and every pin it leaves out has exactly the
       driver's slew.
     - ``tests/unit/bench.test`` bench-9 (gate delay 0.4 ps off passes and
       0.6 ps fails, a driver slew off by 0.6 ps fails, a left-out pin
       whose slew differs fails, another net's pin fails).
   * - U16
     - The port nets' near capacitance, ``C_Z`` included, is 2.5 to 6 fF,
       below the buffer's first index of 4 fF, and ``bus_enable``'s is
       0.89 fF, below ``weft_inv_2``'s first index of 1 fF, so
       ``ccs_ceff`` timed ``enable_driver`` from NLDM at ``GtKttTtVt``
       with no trace line.
     - serious
     - Each output pin sits on the far edge of the block, so that every
       port net is a route of 148 to 180 µm. The first loads are 0.5 fF
       for ``weft_inv_2`` and 2 fF for the own buffer, whose ``Z`` holds
       at most 1.41 fF at the CI corners; the kit's buffer keeps 4 fF on
       a template of its own.
     - Step ``axes_check`` at every CI corner; ``tests/unit/kit.test``
       kit-5 and kit-5b.
   * - U17
     - ``sense_out``'s network holds a loop, and the reduction refused it
       as not a tree, which stopped ``make spef``. The loop was read as the
       route doubling back at its port; it came from the reader joining
       the two places that Magic gives the port net's name (U24).
     - moderate
     - A net with a loop takes its moments and Elmore delays from its
       nodal equations, solved by Gaussian elimination; a tree keeps the
       recursion.
     - ``tests/unit/reduce.test`` reduce-12 (the nodal solution of the
       ladder equals the recursion's, 200 and 70 Ω in parallel equal one
       resistor of their combination, a pair of 100 Ω to the driver gives
       y2 of −50 Ω times (10 fF)² by hand, a resistor from a node to
       itself fails).
   * - U18
     - With the port nets the SPEF files begin with a ``*PORTS`` section,
       which ``weft::proof::read_spef`` and ``sta/read_reduced.tcl``
       refused, and the sum of a net's capacitors, each written to six
       digits, missed its written total by more than the reader's 1e-6.
     - moderate
     - Both readers take a ``*PORTS`` section; the capacitors may miss the
       total by 5e-6 of each, the rounding of six digits.
     - ``tests/unit/bench.test`` bench-11 and ``tests/unit/spef.test``
       spef-16 (a port section read, a garbled port line fails);
       bench-16 (a total 4.4e-4 fF off in 45 fF passes, 4.6e-4 fF fails).
   * - U19
     - With the port pins moved, the router gave ``sense_long``'s longest
       met1 resistor a jog of 1.04 µm across its 1501.0 µm run, and step
       ``wire_temperature`` refused it as off one track.
     - minor
     - A jog of at most a thousandth of the run counts in the wire's
       length; a larger one still fails.
     - ``tests/unit/net.test`` net-21b (1.5 µm on 1500 µm is taken, 1.51
       µm fails).
   * - U20
     - OpenSTA keeps one arrival for each pin and edge, the worst over its
       incoming arcs. A three-state ``Z`` rises on the enabling arc from a
       falling ``TE_B`` and on the disabling arc from a rising one, so the
       worst rise of ``port_driver_1/Z`` at ``GtKttTtVt`` is 2.954 ns, from
       the disabling arc, where the path through the enabling edge reaches
       it at 2.378 ns (the bench on ``bus_enable`` just before commit
       36d164e). A stage
       figure read from pin arrivals would compare the wrong arc.
     - serious
     - ``sta/bench_net.tcl`` reads each stage from the path through the
       driver's input, the load pin and the load cell's output on the edges
       of the case (``find_timing_paths -unconstrained`` with
       ``-rise_through`` and ``-fall_through``), and fails where the path's
       points take another edge.
     - ``tests/unit/bench.test`` bench-17 (on the Liberty sample, ``Z``
       rises at 289.90 ps through the falling ``TE_B`` and at worst at
       314.65 ps), and ``NET.stage_delay`` of ``bus_enable`` at every CI
       corner.
   * - U21
     - A sign-off patch that no longer applies to the tree it was written
       for would reach the sign-off's faults check, whose treatment of it
       is the command's own and is not tested by the project.
     - moderate
     - Step ``faults_check`` holds every ``[[fault]]`` patch of
       ``signoff/weft.toml`` to apply exactly, with no offset and no fuzz,
       in a dry run, and to say in its first lines that it is a deliberate
       test bug.
     - ``tests/unit/faults.test`` faults-1 to 14 (a good patch leaves the
       tree unchanged; a stale, shifted, already applied, unmarked, missing
       or empty patch fails, and a patch of a missing file fails).
   * - U22
     - OpenSTA 3.1.0's ``write_sdf`` writes the enable arcs of a
       three-state output into the rise and fall slots of its IOPATH and
       leaves out the disable arcs, and ``read_sdf`` places each value by
       its arc's transition, so none of the four ``TE_B`` to ``Z`` arcs is
       annotated, with no warning. Read back at ``GtKttTtVt``, 22 timing
       edges had no delay and 63 of 280 arrivals missed by up to 437.32 ps
       (step ``sdf_check`` of the CI run at commit 43f11fd).
     - serious
     - The project completes each three-state IOPATH with all six values
       from the writing session's own arc delays and keeps every other
       line; the file as OpenSTA wrote it is read back at the first corner
       and must fail.
     - Step ``sdf_check`` at every CI corner; ``tests/unit/sdf.test``
       sdf-28, 29 and 34 to 47 (the six values with unequal rise, fall,
       min and max in both orders, every other line unchanged byte for
       byte, a missing arc, a garbled line and an unknown instance).
   * - U23
     - After the long wires were split, KLU's default pivot ratio of 1e-3
       stopped the playback run of ``bus`` at ``GtKssThVl`` on the falling
       input with a time step too small at 8 fs, where a contact's
       0.004 Ω fragments meet 4 aF nodes (the sign-off spec run in the
       working tree before commit ed1d56d).
     - moderate
     - The nets bench and the path bench run ngspice with a pivot ratio of
       1e-2, which gives that run the default solver's 832.349 ps, and the
       path deck the same crossings as the default ratio in the same
       time.
     - Every run of the nets bench and the path bench at every CI corner.
   * - U24
     - Magic names a port net's node both at the port and at the net label
       on the route. The reader joined the two places into one node, so on
       ``sense_out``, ``bus_copy`` and ``drive_1`` to ``drive_7`` the port
       hung from the middle of the met1 route, and the met2 wire to the
       port closed a loop and was taken for a ``via1``, neither split nor
       scaled with met2's temperature coefficients. On ``bus_out`` and
       ``logic_out`` the wire between the two places was dropped as a
       resistor from a node to itself (1.02 Ω and 26.68 Ω in the typical
       extraction).
     - moderate
     - The place at the port's rectangle keeps the name and every other
       place is a node of its own. Each resistor end goes to the place
       whose layer agrees with the wire and that lies on its track within
       2.5 µm, and an end that no place or two places fit fails with the
       net named.
     - ``tests/unit/net.test`` net-32 to 38 (the shapes of ``sense_out``,
       ``bus_out`` and ``logic_out``, a tie, an end with no place, and a
       pin node at two places still one node); no glue net holds a loop at
       any variant.
   * - U25
     - With no slew limit and ``max_capacitance`` at the last load index,
       OpenSTA timed a receiver at 6.0 ns, twice the axis end, silently.
     - serious
     - ``max_transition`` at the axis end; ``max_capacitance`` where an
       output slew reaches it.
     - ``slew_limit.test``, ``limits.test``, step ``limits_check``.
