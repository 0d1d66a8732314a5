======================
Design review findings
======================

This is the project's own record of the findings on the gucap plan. The first table follows Design review of the gucap plan, the second follows Cases from a second review of the plan, the third follows Review of the capacitance-range and arc changes, the fourth holds the findings of the review of the built ci set, the fifth follows Review of the flip-flop, power, settled-edge and scale-out sections, and the sixth follows Review of the driver-edge capacitance and the operating-point start. Each row gives the failing case in short, its severity, the fix, the test or run that covers it, and whether the fix is built.

A part that is not built yet says so plainly and stands on the pending list, ``signoff/pending``, under the key named in its row. ``make test`` accepts such a row only while its reason starts with ``not built yet``, as the gucap user guide describes in its section The pending list. The column Covered by names the test or run that covers each finding, or that is to cover it, and the column Built says how much of the fix exists now.


First review
============

.. list-table::
   :header-rows: 1
   :widths: 7 25 7 24 19 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - R1
     - Playback compared the smallest side state with ``rise_capacitance``. A pin draws less charge at a holding state than at its largest sensitising state, so every pin with a holding state would be left out. NAND2xp5 would go with them, and Yosys could no longer map.
     - high
     - Per edge, the largest driver charge over all side states is compared with ``rise_capacitance`` or ``fall_capacitance`` and with the range's upper end, and the smallest with the range's lower end.
     - ``tests/test_playback.py``, which takes the largest and the smallest state with unequal charges in both orders, and the playback report at every corner.
     - Built in ``gucap/playback.py``.
   * - R2
     - OpenSTA keeps unconditioned arcs enabled by default, so the path took the worst-state arc of XNOR2xp5 while ngspice ran one side state.
     - high
     - The path script sets ``sta_cond_default_arcs_enabled`` to 0 and puts ``set_case_analysis`` on every side input at the deck's values.
     - ``tests/test_path.py``, which finds the ``when`` arc of XNOR2xp5 in the path report, and ``tests/built/test_path4.py`` at brown_out.
     - Built in ``gucap/path.py`` and ``sta/path.tcl``.
   * - R3
     - The kit's ``rise_capacitance`` is the top of a slew sweep, so a value taken at one slew always lies below it, and the median error takes the whole offset.
     - medium
     - A like-for-like comparison, the largest over side states and the seven ``index_1`` slews, is gated besides the comparison of written values.
     - ``gucap reference`` in ``make checks``, with its report ``build/SET/reports/kit_capacitance_typical.md``, and ``tests/test_reference.py``.
     - Built in ``gucap/reference.py``.
   * - R4
     - The sensitivity figures were read at the middle of a grid that refinement grows differently at each corner, so the figure moved with the grid and not with the corner.
     - medium
     - One reference point per arc is fixed before any run, the middle slew of the header's ``index_1`` and the fourth load of the cell's ``index_2``, and it is simulated directly at every perturbed corner.
     - ``tests/test_sensitivity.py``, and ``tests/built/test_sensitivity_report.py``, which finds each figure at the five corners equal to the built cell's table entry at that point.
     - Built in ``gucap/sensitivity.py``.
   * - L1
     - A playback miss only reached ``left_out.txt`` after make had merged. The merged library kept the cell, signoff passed it within its factor of 1.35, and the swapped-capacitance fault went unseen.
     - high
     - Playback runs on the per-cell files, the merge leaves out the listed parts, and a consistency step fails CI when ``left_out.txt`` and ``signoff/pending`` disagree.
     - The swapped-capacitance fault, and ``tests/test_consistency.py``, which fails a left-out part with no row and a row whose part is present.
     - Built. Playback runs on the per-cell files before the merge, and ``gucap consistency`` runs in ``make checks``.
   * - L2
     - A miss of a cell that only the full set holds needs a pending row that the ci set's consistency step would reject, and signoff asks for a row under which nothing fails to be removed.
     - high
     - Such rows use the key ``gucap-full``, and each set's consistency step reads only the rows of its own variant.
     - ``tests/test_consistency.py``, with a row for the full set alone under ``gucap-full``, which the ci set ignores and the full set needs.
     - Built in ``gucap/consistency.py``.
   * - L3
     - The held-side-input fault leaves XNOR2xp5, INVx1 and BUFx8 pins with no sensitising state, so the build crashes instead of failing on a value.
     - high
     - The fault's patch changes only pins that have a holding state, and an empty list of sensitising states is a named error.
     - The held-side-input fault, and ``tests/test_logic.py``, which checks the named error.
     - Built. The named error is in ``gucap/logic.py``, and the fault's patch changes only pins that have a holding state.
   * - L4
     - Leaving out INVx1_R or NAND2xp5_R leaves a ci library that ABC cannot map, so a listed miss would fail CI through Yosys.
     - medium
     - INVx1 and NAND2xp5 are in the ci set in all three flavours. A corner whose library would lack an inverter or a two-input NAND is left out whole and listed.
     - ``tests/test_merge.py``, which leaves out the inverter and then the NAND2 of a corner, and ``tests/test_consistency.py``, which holds a corner left out whole against its pending row and its library entry.
     - Built. The merge writes no library for such a corner and lists it in ``left_out.txt``.
   * - L5
     - The note that -55 C lies outside the models' range hung on an optional corner-file key, and the factorial points at -55 C come from no corner file at all.
     - medium
     - The note follows each run's own temperature against the shipped library temperatures, and corner files reject unknown and missing keys.
     - ``tests/test_corners.py``, which checks a corner file with a key missing or unknown and the note on each side of the shipped temperatures, and ``tests/test_sensitivity.py``, which finds the note in the sensitivity report at -55 C.
     - Built in ``gucap/corners.py`` and ``gucap/sensitivity.py``.
   * - B1
     - With a 0.5 ps largest step an arc run costs several times what the budget assumed, so CI on two cores would overrun its hour.
     - high
     - The step is fine only where the output moves. Arc decks take trap with trtol 0.5 and a step bound of 2 ps over each edge's window, and 10 ps elsewhere, through a Verilog-A ``$bound_step`` module compiled by openvaf. A 5 ps step everywhere missed the 0.1 ps bound on 60 of 184 swept arc decks (worst 0.362 ps), and a 1.5 ps step everywhere met it at twice the CPU.
     - ``tests/test_step.py``, which runs the R cells at cold_start and 320 ps against a 0.25 ps step in CI, and ``tests/step_sweep.py``, run once over every ci cell and corner (``reports/step-sweep.md``). The two-core CI time is in the user guide's Run times.
     - Built in ``gucap/deck.py`` and ``gucap/decks/``.
   * - B2
     - With a straight ramp, XNOR2xp5_L pin B at A=1 and INVx1_R pin A miss the playback charge bound against the INVx1 driver.
     - high
     - Decks use the header's driver waveform, and the capacitance slew follows the driver at each corner.
     - The playback report at every corner (``reports/playback-ci.md``).
     - Built.
   * - B3
     - At -55 C, many ci capacitance and playback decks fail to find a DC operating point.
     - high
     - Every deck ramps its supply from 0 V with ``uic`` and settles at its side state before the first edge.
     - ``tests/test_startup.py``, which runs every ci side state at cold_start and brown_out.
     - Built in ``gucap/deck.py`` and ``gucap/decks/``.
   * - B4
     - The fF-as-pF fault makes the playback capacitor a thousand times too large, which needs a very long run per edge or fails on a simulator error.
     - medium
     - The charge comparison is computed, not simulated, and a value outside the driver's load index is a value error before any run.
     - The fF-as-pF fault, and ``tests/test_playback.py``, which reads a library in its own unit.
     - Built. A written value above the driver's largest load is a value error before any run, and the charge comparison is computed.
   * - B5
     - The full set takes longer than the plan's budget, and the sensitivity stage had no budget line.
     - low
     - The budget uses measured run times and adds the sensitivity stage.
     - The recorded run times of the full build in the closing note, and the sensitivity stage's runs and CPU in the user guide's Run times.
     - Built for the sensitivity stage. The full set's times are in ``reports/`` once its build and sign-off are.

The fourth planted fault, one input transistor's length doubled, is ``tests/faults/doubled_length.sh``, which signoff's ``arcs`` catch.


Second review
=============

.. list-table::
   :header-rows: 1
   :widths: 6 34 45 15

   * - Case
     - Failing case
     - Resolution
     - Pending
   * - 1
     - Capacitance was taken and checked at one fast slew only. A pin can draw more charge on a slow edge than its library value says, so a net with high fan-out and slow edges is timed with too little load, and no check would see it.
     - Changed back. The ranges were taken over every ``index_1`` slew for a while, but OpenSTA times every max path with a range's upper end and reads no receiver capacitance table, so the charge of a 160 ps edge landed on every fast net. A six-stage path of ci cells with a fan-out of four, against ngspice at a 20 ps input edge, came out 15.1% to 16.3% pessimistic with those libraries, 11.4% to 14.2% once the false-arc slew was removed, and 3.1% to 4.3% with the ranges at the capacitance slew. The ranges are now the smallest and largest over the side states at the capacitance slew. What a slow net loses is written down: the charge at every ``index_1`` slew stays in the per-cell JSON, the capacitance report gives each pin's slew table and the slew at which its charge first exceeds the range's upper end by 5%, and each library's header comment states the smallest such slew. ``tests/test_worst.py`` and ``tests/test_ranges.py`` cover the ranges and the slew table. The slow-net case itself belongs to the gated fan-out path.
     - none
   * - 2
     - The like-for-like capacitance gate allowed 25% where the method itself agrees far more closely, so a charge error shared by the capacitance and playback decks could pass every check.
     - Built. ``gucap reference`` bounds the like-for-like median of each flavour at 10%, the locked reference limit for extracted netlists, which these are, besides 25% for both medians over the set. ``tests/test_reference.py`` checks each flavour's bound on either side.
     - none
   * - 3
     - Refinement tried each interval only on the line with the largest second difference, which can miss a worse interval at a light load. Intervals split in the second pass were not tried again, and an arc that still missed was written.
     - Fixed in ``gucap/tables.py``. Each interval is tried on the line where the bend over the local limit is largest. The unconditioned arc's table is tried against the slowest state as well, which added a load point to XNOR2xp5_R pin B at cold_start in the ci build. After the last pass every interval is tried again against the whole arc bound, and a pin that still misses leaves its cell out of that corner's library through ``build/SET/left_out.txt``. ``tests/test_tables.py`` checks the split of a bent interval and the final check against the whole bound, and ``tests/test_merge.py`` takes a miss through ``left_out.txt`` to the merge.
     - none


Review of the capacitance-range and arc changes
===============================================

This table follows Review of the capacitance-range and arc changes in the shared review record. Its finding C2 has its row under `Review of the ci set`_, since its fix is the same cache key.

.. list-table::
   :header-rows: 1
   :widths: 7 27 30 24 12

   * - Finding
     - Failing case
     - Fix
     - Covered by
     - Built
   * - C1
     - A held-side-input fault planted in the vector code also feeds the arc and path decks. NOR3xp33_R pin A at B=1 C=0 never switches Y, so the delay measure fails and the build crashes, which signoff counts as no catch.
     - The fault's patch goes where the capacitance stage picks the states for ``rise_capacitance`` and ``fall_capacitance`` (``pin_attributes`` in ``gucap/attributes.py``). Arcs, path and playback keep their sensitising states, so playback then misses on a value.
     - The held-side-input fault.
     - Built (``tests/faults/held_side_inputs.patch``).
   * - C3
     - With ranges at the capacitance slew, a slow net understates its load, and no check saw a slow net.
     - Each library's header comment states the slew up to which its ranges hold within 5%, from the capacitance report's slew table, and gated paths with slow nets measure the cost over whole paths.
     - ``tests/test_ranges.py``, ``tests/test_merge.py`` (the merged comment takes the smallest slew), the capacitance report, ``tests/built/test_fanout.py``, the fan-out path at brown_out and cold_start, and ``tests/built/test_chain.py``, the slow-net chain at brown_out.
     - Built
   * - C4
     - With no unconditioned arc on XNOR2xp5, leaving out one ``when`` arc alone would drop one pairing of edges from every path through the cell, silently.
     - A pin that lacks any arc it must have, or that misses on any of them, sends its whole cell to ``left_out.txt``, and the merge leaves the cell out of that corner.
     - ``tests/test_merge.py``, which removes each ``when`` arc of XNOR2xp5 pin A in turn and finds the cell absent from the merged library.
     - Built


Review of the ci set
====================

The built ci set was tried as a new user would, copied as signoff copies it for a planted fault, and put through one-edit mutants of its libraries. Every kind that survived signoff now fails the readback check or playback. Its decks were also swept against the same decks at a 0.25 ps largest step (S11 and S12). Finding C2 of the review of the capacitance-range and arc changes belongs here too, since its fix is the same cache key.

.. list-table::
   :header-rows: 1
   :widths: 7 27 30 24 12

   * - Finding
     - Failing case
     - Fix
     - Covered by
     - Built
   * - S1
     - The cache key held the absolute paths of the cell's netlist under ``build/`` and of every included file. A fault build runs in a copy of the project and its build, so each would miss the cache and run the whole ci set again, and four faults would overrun CI's hour.
     - The key is the deck text with each included file's path replaced by the file's SHA-256, the worker's ``.spiceinit`` text with the OSDI path replaced the same way, and the ngspice version line. Each batch prints how many runs came from the cache and how many it simulated.
     - ``tests/test_pool.py``: two copies of one job under different folders get one key, one changed byte in an included file changes it, and a batch that holds a copy of a run takes it from the cache. The built ci set copied to another folder, where ``make lib SET=ci`` simulated nothing.
     - Built
   * - C2
     - A key of deck text with included files hashed leaves out the OSDI file, which ``.spiceinit`` loads, so a rebuilt ``bsimcmg.osdi`` would return every old result.
     - The key holds the ``.spiceinit`` text with the OSDI file hashed, and the ngspice version line.
     - ``tests/test_pool.py``: one changed byte in a copied OSDI file changes the key, and so does another version line.
     - Built
   * - S2
     - Capacitance decks ran at a relative tolerance of 1e-3. Against the arc decks' tolerances they differed by up to 1.35% (XNOR2xp5_R pin B at A=1, overdrive, 160 ps, falling edge) over all 5,760 charges of the ci set.
     - Every deck takes the arc decks' tolerances. The arc decks also measure the pin's charge, so each sensitising state's charge at an ``index_1`` slew comes from its arc run at the first load, and capacitance decks run only for the capacitance slew and for holding states. This cost less CPU than running every capacitance deck at the tight tolerances (below).
     - ``tests/test_capacitance_reference.py``: the capacitance deck and the arc deck at that case, each within 0.2% of a reference at reltol 1e-6 and a 0.5 ps largest step. ``tests/test_step.py`` compares the arc deck's charge with a 0.25 ps step.
     - Built
   * - S3
     - A set that named a cell twice built and wrote every merged library with the cell twice.
     - ``read_set`` rejects a cell named twice.
     - ``tests/test_bad_inputs.py``
     - Built
   * - S4
     - A set without an inverter exited 0 with no library at any corner and a fresh ``lib.stamp``.
     - ``read_set`` rejects a set without an inverter or a two-input NAND, before any run.
     - ``tests/test_bad_inputs.py``
     - Built
   * - S5
     - make did not rebuild when ``$PDK_ROOT`` or ``$FLOW_HOME`` pointed at another kit, or when ``signoff/gucap.limits.toml`` changed, so it exited 0 on a stale library.
     - ``gucap inputs`` writes ``build/SET/inputs.txt`` with the kit's place, the ngspice version line and the SHA-256 of every kit file read, and rewrites it only where it changed. The characterise stamp depends on it and on the limits file.
     - ``tests/test_make.py``: a changed limits file, a moved ``$PDK_ROOT`` or ``$FLOW_HOME``, and one changed byte in a kit file each make make characterise again, and an unchanged one does not.
     - Built
   * - S6
     - A corner at 1000 C reached ngspice and failed there as "driver deck: ngspice exited with 1".
     - Corner files allow -55 C to 125 C, the mission range of the Algorithm Driven Transistor sizing thesis, Section 3.5. The user guide gives the reason.
     - ``tests/test_bad_inputs.py``, with -55 C and 125 C passing and -55.5 C and 125.5 C failing.
     - Built
   * - S7
     - A garbled function string ended in a 30-line traceback after the five driver runs, and an unwritable build folder in a ``PermissionError`` traceback.
     - Each function is parsed and each pin's sensitising states found before any run. The build folders are tried for writing first. Every error ends in one line that starts with ``gucap:``, exit status 2, and no stamp, merged library or ``left_out.txt``. A set, corner or limits file that is not valid UTF-8 or TOML does the same.
     - ``tests/test_bad_inputs.py``
     - Built
   * - S8
     - The README did not say how long ``make`` runs or that ``make lib SET=ci`` is the quick route, and the guide did not name the set file's key.
     - The README gives both wall times from named runs and the quick route, and the guide names the key ``cells``.
     - The README and the user guide, section Cell sets.
     - Built
   * - S9
     - In every merged library a cell group opened on the line that closed the one before, so a reader that expects each cell at the start of a line found only the first.
     - Each cell group of a merged library starts on its own line.
     - ``tests/test_merge.py``, which reads a merged library with a line-anchored pattern and finds every cell.
     - Built
   * - S10
     - 24 one-edit mutants of the written ci libraries, drawn at random with seed 20261221, went through signoff, and 12 survived: one table entry times 1.10 (3), the last entry times 1.08 (2), one ``index_2`` value times 1.5 (1), an index value moved so that a new bend appears (2), ``rise_capacitance`` times 1.25 (3), and rise and fall capacitance swapped where they differ by 6% (1).
     - ``gucap readback``, which ``make checks`` runs, reads every merged library back and compares each capacitance attribute, ``max_capacitance``, timing sense, ``sdf_cond``, index and table entry with the characterised values, within the print rounding of 6 significant digits. It catches the table, index and swapped-capacitance kinds, and playback the scaled ``rise_capacitance``.
     - ``tests/built/test_readback_mutants.py``, which applies each of the five kinds to a copy of every merged library of the built set and finds readback failing on each and passing on the unmutated copy. ``tests/built/test_capacitance_mutants.py`` for the scaled ``rise_capacitance``.
     - Built
   * - S11
     - The step rule held at the one point that ``tests/test_step.py`` checked, but not over a sweep: 50 of 163 arc decks of the ci set lay over 0.1 ps from their 0.25 ps runs, mostly transitions at the 320 ps slew.
     - Arc decks bound the step over each edge's window, as in row B1, at about the CPU of the old decks (1.01 times over 184 decks), and the settling before the first edge leaves out the input edge's time.
     - ``tests/test_step.py`` in CI and ``tests/step_sweep.py`` once, each point against its own 0.25 ps run. A point over its bound would stand on the pending list with its error.
     - Built
   * - S12
     - Two output transitions of settling in place of four still passed the check that the output sits within 5% of its rail, yet moved BUFx8 at its last load by up to 1.88 ps.
     - Capacitance and arc decks read the output's drift over the last quarter of each window's settling part, and a drift over 0.2% of the supply stops the build.
     - ``tests/test_step.py`` (BUFx8_R at brown_out, 5 ps, last load: fails at two transitions, passes at four) and ``tests/test_worst.py`` (a drift just past the limit and just inside it, either way).
     - Built
   * - S13
     - The two-stage OpenSTA case found that OpenSTA carries the slew of the arcs from a side input that case analysis ties, as it does for a false ``when`` arc. With only the false ``when`` arc disabled, XNOR2xp5_R's output slew came out 16.63 ps against 10.16 ps on its true arc, taken from the arc from the tied pin B.
     - The case's script and ``sta/path.tcl`` disable, with ``set_disable_timing``, the arcs from every tied pin as well as each false ``when`` arc. On the four-cell path, OAI211xp5_R's output slew came out 25.33 ps without that against 22.01 ps with it.
     - ``tests/test_sta.py``, whose hand library slows the tied pin's arcs so that the case fails without that line, and ``tests/built/test_two_stage.py`` on the built library.
     - Built for the two-stage case, the four-cell path and the fan-out path.
   * - S14
     - abc stopped on an assertion at a table whose index was longer than its template's, as a refined grid's is, so a library with XNOR2xp5_R's refined load index at cold_start could not be mapped. Every table was written against one 7 by 7 template.
     - The writer gives each table size its own template, and the merge takes the templates of every cell file. ``yosys/map.tcl`` fails with one line on a table longer than its template.
     - ``tests/test_yosys.py``, which maps a library with an eighth load point and fails a template cut short.
     - Built
   * - S15
     - abc also failed on a library with an inverter and a two-input NAND but no buffer, so a corner that lost BUFx8_R would have been written and failed in Yosys.
     - A set must hold a buffer, and the merge leaves out whole a corner whose library would lack one.
     - ``tests/test_yosys.py``, ``tests/test_merge.py`` and ``tests/test_bad_inputs.py``.
     - Built
   * - S16
     - The full set's sign-off put MAJx2_R pin B falling at brown_out, 5 ps and 11.52 fF, at 59.06 ps in the table against signoff's 61.89 ps, a grid point where both simulate the same state. A probe of that point found two causes. gucap's falling edge comes about 310 ps after its rising edge, when the output has settled but stacked nodes of the cell still relax by leakage, so the arc reads 1.0 ps faster than with the edge 1 µs later (60.07 ps). Signoff's 10 Gohm shunt, which its operating point needs at -55 C, pulls one floating node far below where leakage leaves it and adds 1.7 ps. AOI222xp33_R pin C2 rising showed 1.6 ps of the first kind. Over the grid points of that sign-off at brown_out, typical and cold_start, arcs timed on gucap's second edge lay a median 0.25 to 0.37 ps under signoff's, and those on its first edge 0.07 to 0.10 ps.
     - Each edge of the arc, capacitance, driver and playback decks follows a hold at its vector, through which the step grows. A ladder of holds from 1 ns up by decades finds, for each cell and corner, the shortest hold after which a hold ten times longer moves no delay or transition of the cell's probes by 0.1 ps and no charge by 0.1%. Signoff runs without a shunt, with a DC iteration limit of 3000 in its place.
     - ``tests/test_settled_probes.py`` (MAJx2_R pin B at brown_out and cold_start and AOI222xp33_R pin C2, each against its holds ten times longer), the hold comparison of ``tests/step_sweep.py``, and the shunt-free sign-off runs of the ci and full sets. The ladder that first met this finding has given way to the bracket of the sixth table's G1.
     - Built
   * - S17
     - The first ``signoff run signoff/gucap.toml -D set=full`` planted every fault in the ci set, since each ``[[fault]]`` built ``SET=ci``. Its doubled-length fault then went uncaught, because signoff judged the full set's libraries, which the fault had not rebuilt.
     - Each fault's build and command name ``$set``, so a fault builds the set that signoff judges, and the doubled-length script takes the set as its argument.
     - The full set's sign-off at commit c45fb7b, whose four faults were each caught in the full set (``reports/signoff-full.md``).
     - Built
   * - S18
     - The full set's sensitivity stage stopped on a capacitance run whose output still moved 1.35 mV over its window's last quarter, against 1.26 mV, at AOI222xp33_R pin B2 at the ss point at 90% supply. Only arc runs ran again with longer windows.
     - Capacitance runs run again with longer windows as arc runs do, through the same retry.
     - ``tests/test_worst.py`` (a capacitance run that settles on its first, second or third run, and one that never does), and the full set's sensitivity stage at commit 77b2b50, where 37 of 6,399 capacitance runs ran a second time.
     - Built
   * - S24
     - A chain of slow nets at brown_out was timed 10.3% fast.
     - Capacitance runs take the driver's edge into 1.2 fF, with the cell at its second load. A heavier chain still misses the bound, as the user guide's Timed paths says.
     - ``tests/built/test_chain.py``
     - Built


Review of the flip-flop, power, settled-edge and scale-out sections
===================================================================

This table follows Review of the flip-flop, power, settled-edge and scale-out sections in the shared review record. None of its fixes is built, and each stands on the pending list under the key in its row.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 27 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - F1
     - Setup and hold searches that bracket the kit's setup range of -38 to +38 ps and halve it to 0.1 ps take about 12 runs each. DFFHQNx1_R alone has 224 searches a corner, so it would need about 13,440 runs, more than the whole ci build. A probe that fails to capture leaves its delay measure unset, the pool counts that as a failed run that stops the build, and since failed runs are not cached, every fault build would simulate them again.
     - high
     - A probe always measures its outcome, the final level, the largest excursion and the delay where it switched, and the outcome is cached, so only a simulator error fails a run. Each bracket starts from the neighbouring point's solution, the long-separation delay comes from the clock-to-output run, and the resolution is 0.25 ps, which brings a search to about five runs. A hand probe of DFFHQNx1_R took 1.2 to 1.5 s of CPU, so probes share decks, and CI holds the ci flip-flop within 60 minutes on two cores by trimming combinational ci cells before any corner or grid point.
     - A search test with a stand-in simulator that fails to capture below a set separation, and the recorded two-core CPU time of the ci flip-flop
     - Not built yet (``own:flip-flops``)
   * - F2
     - The rule that a side state switches the output where D differs from the stored state holds the wrong way round for the six QN flip-flops, which store ``IQN`` with ``next_state : "!D"``. DFFHQNx1_R with IQN = 1 and D = 0 never moves QN, so its arc measure stays unset and the Miller part of CLK comes out negative.
     - medium
     - A state sensitises where ``next_state`` differs from the state variable, and setup and hold are stated on the state variable.
     - A test of the side states of DFFHQNx1 and DFFHQx4
     - Not built yet (``own:flip-flops``)
   * - F3
     - A Dask worker with several threads runs several jobs in one process, while the pool keeps one run folder per process, so one job's ngspice can run another job's deck. The arc decks of one cell share their measure names, so the wrong results would be cached under the wrong keys without an error. Workers on other machines would also fail on the decks' absolute include paths.
     - high
     - The pool refuses a worker with more than one thread, every job writes its deck into a folder of its own, and the pool checks at start that every worker sees the kit and ``build/`` at the same paths.
     - A scale-out test that refuses a two-thread worker, and a test that two workers give the same results as one
     - Not built yet (``own:scale-out``)
   * - F4
     - Signoff's 10 Gohm shunt adds 1.5 to 3.8 nA over a cell's extracted nodes, so each leakage item would measure the shunt more than the cell. INVx1_R at typical with A low read 1114 pW in signoff against 35.49 pW without the shunt. Near 0 ps, a constraint cut by 30% moves by less than the search's resolution, so signoff's disturbance test cannot decide there, and a push-out definition may still capture with a value 30% short.
     - medium
     - The shunt gives way to solver options that need none, or else the leakage items stand on the pending list as ``tool:`` rows with the measured currents. Where the push-out definition and signoff's disturbance test disagree, signoff's ``[models] differs`` key declares the definition with its reason and figures, signoff still checks that each written value works, and gucap's own constraint test stands in.
     - The shunt-free sign-off runs of the ci and full sets, and the user guide's account of how signoff decides that a value is disturbed
     - Built for the shunt, which ``signoff/gucap.toml`` replaces with ``itl1=3000``. The leakage items and the constraint part are not built yet (``own:internal-power``, ``own:flip-flops``)
   * - F5
     - Signoff and the planned hand check both compare the sum of rise and fall energy, so internal power written with ``rise_power`` and ``fall_power`` swapped would pass both. DFFHQNx1_R CLK under ``D * !QN`` has 0.248 and 0.356 fJ in the kit's table.
     - medium
     - gucap's own check compares ``rise_power`` and ``fall_power`` each with a hand calculation that takes the load's C·V² off only the edge that charges the load, at a point where the two differ by more than the check's tolerance.
     - A power check test with unequal rise and fall values, in both orders
     - Not built yet (``own:internal-power``)


Review of the driver-edge capacitance and the operating-point start
===================================================================

This table follows Review of the driver-edge capacitance and the operating-point start in the shared review record. Its findings G1 to G5 are here, and the settled-edge repair built those that concern settled edges. G5 concerns the capacitance repair, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 27 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - G1
     - The two starts of a bracket differ only at time zero, so once the first hold of an up-then-down deck brings them together they agree on its second edge whatever that edge's hold. NOR3xp33_L pin A falling at B=0 C=1 and cold_start read 0.3005 fF after 10 µs against 0.3220 fF settled, and it is such a second edge.
     - high
     - A bracket probe is a one-edge deck at one pre-edge vector, and every vector that a measured edge starts from gets its own hold. A later edge in a deck holds for its own vector's hold. Where that hold passes 100 µs the later edge runs in a deck of its own, from its own vector's start.
     - ``tests/test_settled_probes.py``, whose second-edge test reads NOR3xp33_L pin A's fall charge at 0.3221 fF after its own vector's 1 ms hold and 0.3005 fF after the first vector's 10 µs, and ``tests/test_bracket.py`` for the split into two decks just past 100 µs.
     - Built in ``gucap/characterise.py`` and ``gucap/deck.py``. The flip-flop part, ``.ic`` on the storage nodes, is not built yet (``own:flip-flops``).
   * - G2
     - The bracket's two starts at each rung, holds of 1 ms at cold_start and the sensitivity stage's own holds were estimated to add 15 to 23 CPU-min to CI, about 56 to 62 minutes on two cores from 47.6.
     - medium
     - CI is measured on two cores from a clean clone by stage, and past 45 minutes the ci set gives up combinational cells that no CI check needs, before any corner or grid point.
     - The CI time of the settled-edge repair, recorded in its closing note and in the user guide's Run times.
     - Built
   * - G3
     - An operating point that fails is a failed run under the pool's rules, which stops the build and is not cached, so characterise, playback, the sensitivity stage and every fault copy would try it again.
     - low
     - The bracket decides each vector's start once per cell, corner and vector and stores it beside the hold, in the results and in the deck text. A run from the operating point inside the bracket takes a failed operating point as an outcome, which the cache keeps.
     - ``tests/test_bracket.py`` (a vector whose operating point fails starts from the low rail, in a settled and an unsettled case) and ``tests/test_pool.py`` (a failed operating point is an outcome only where the job says, is cached once, and takes a key of its own).
     - Built
   * - G4
     - The largest over the sensitising states where a pin has any gives CLK's inactive edge an empty maximum, which the vector code makes a named error, so every flip-flop would fail.
     - low
     - The rule is per edge: the sensitising states of that edge where it has any, and all states otherwise.
     - The flip-flop issue's side-state test
     - Not built yet (``own:flip-flops``)
   * - G5
     - A value outside the driver's load index counted as a value error, which would reject most ci pins, since they lie below INVx1_R's first load of 0.72 fF, and without NAND2xp5 no corner library is written.
     - low
     - Only a value above the driver's last load, 46.08 fF, is a value error before any simulation.
     - The playback tests of the capacitance repair
     - Not built yet, though ``gucap/playback.py`` already checks only the driver's last load. It stands with the capacitance repair.


Building the bracket met five more cases, each from a run of gucap's own decks at the stated cell and corner. Each changed the design before the bracket's tests were written.

.. list-table::
   :header-rows: 1
   :widths: 7 35 33 25

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - S19
     - A start from 0 V with the supply ramp is no lower bound. AOI222xp33_R's PMOS stack nodes at A1=A2=B1=B2=0 C1=C2=1 and cold_start charged to 0.15 to 0.20 V during the ramp, above their settled 0.03 V, so that start and one from the high rail met at 10 µs on a cell_rise of 56.32 ps against 56.51 ps settled.
     - Both starts hold the nodes that can float at their rail through the ramp.
     - ``tests/test_settled_probes.py``, AOI222xp33_R pin C1 at cold_start, 56.53 ps against 56.51 to 56.54 ps settled
   * - S20
     - ``.ic`` at the supply cannot start a node at a rail, since ngspice gives no initial condition to the BSIM-CMG devices' internal nodes. NOR3xp33_L's PMOS stack node, given 0.7 V, stood at 0.08 V after the first femtoseconds.
     - The high start holds the nodes at the supply through 10 mS during the ramp, which fades to nothing as the ramp ends.
     - ``tests/test_bracket.py``, the rail subcircuit's held nets
   * - S21
     - A weak hold, or a hold on every internal net, breaks the bracket. With 1 µS the ramp set NAND2xp5_R's NMOS stack node at A=0 B=1 and typical, 0.57 V 1 ns after the ramp from either rail against 0.67 V settled, and the starts met on cell_fall 7.356 ps against 7.473 ps. With every internal net held, XNOR2xp5_R's PMOS stack node at A=1 B=0, held at 0 V, jumped to 0.054 V as pin A's gate wiring came back, above its settled 0.029 V, and the starts met 0.16% below the settled fall charge.
     - The hold is 10 mS, and it holds only nets that no port, gate or source joins, as a stack node between two transistors.
     - ``tests/test_bracket.py``, and the hold and step sweep at commit 9b910c1, in which holds ten times longer moved no entry past its bound
   * - S22
     - ngspice's transient fallback for the operating point (``optran``) ran for minutes on NOR3xp33_R at A=1 B=0 C=1 and cold_start, and ends in the state after a run from 0 V, not in a DC solution.
     - Decks that start from the operating point turn the fallback off, and where Newton's method and gmin and source stepping fail, the vector starts from the low rail.
     - ``tests/test_bracket.py``, the start of each vector where the operating point fails
   * - S23
     - Playback's driver and cell together found no operating point for NOR3xp33_R pin B at A=0 C=1 and cold_start, where the cell alone found one, and the playback step stopped.
     - A playback run from the operating point takes a failed one as an outcome and runs again from the low rail, with the cell's own hold.
     - The playback step of every ci build, in which three runs start again from the low rail
