======================
Design review findings
======================

This is the project's own record of the findings on the gucap plan. The first table follows Design review of the gucap plan, and the second follows Cases from a second review of the plan. Each row gives the failing case in short, its severity, the fix, the test or run that covers it, and whether the fix is built.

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
     - A playback test with unequal states in both orders.
     - Not built yet. Playback is missing (``own:playback``).
   * - R2
     - OpenSTA keeps unconditioned arcs enabled by default, so the path took the worst-state arc of XNOR2xp5 while ngspice ran one side state.
     - high
     - The path script sets ``sta_cond_default_arcs_enabled`` to 0 and puts ``set_case_analysis`` on every side input at the deck's values.
     - A test that the path report names the ``when`` arc.
     - Not built yet. The path is missing (``own:path``).
   * - R3
     - The kit's ``rise_capacitance`` is the top of a slew sweep, so a value taken at one slew always lies below it, and the median error takes the whole offset.
     - medium
     - A like-for-like comparison, the largest over side states and the seven ``index_1`` slews, is gated besides the comparison of written values.
     - The kit capacitance report, with both medians.
     - Not built yet. The kit capacitance comparison is missing (``own:kit-capacitance``).
   * - R4
     - The sensitivity figures were read at the middle of a grid that refinement grows differently at each corner, so the figure moved with the grid and not with the corner.
     - medium
     - One reference point per arc is fixed before any run, the middle slew of the header's ``index_1`` and the fourth load of the cell's ``index_2``, and it is simulated directly at every perturbed corner.
     - A sensitivity test on a fixed point.
     - Not built yet. The sensitivity stage is missing (``own:sensitivity``).
   * - L1
     - A playback miss only reached ``left_out.txt`` after make had merged. The merged library kept the cell, signoff passed it within its factor of 1.35, and the swapped-capacitance fault went unseen.
     - high
     - Playback runs on the per-cell files, the merge leaves out the listed parts, and a consistency step fails CI when ``left_out.txt`` and ``signoff/pending`` disagree.
     - The swapped-capacitance fault, and a consistency test both ways.
     - In part. The merge reads ``left_out.txt`` and leaves the listed cells out. Playback (``own:playback``), the consistency step (``own:left-out-consistency``) and the fault (``own:fault-swapped-capacitance``) are not built yet.
   * - L2
     - A miss of a cell that only the full set holds needs a pending row that the ci set's consistency step would reject, and signoff asks for a row under which nothing fails to be removed.
     - high
     - Such rows use the key ``gucap-full``, and each set's consistency step reads only the rows of its own variant.
     - A consistency test with a row for the full set alone.
     - Not built yet. The consistency step is missing (``own:left-out-consistency``).
   * - L3
     - The held-side-input fault leaves XNOR2xp5, INVx1 and BUFx8 pins with no sensitising state, so the build crashes instead of failing on a value.
     - high
     - The fault's patch changes only pins that have a holding state, and an empty list of sensitising states is a named error.
     - The held-side-input fault, and ``tests/test_logic.py``, which checks the named error.
     - In part. The named error is built in ``gucap/logic.py``. The fault is not built yet (``own:fault-held-side-inputs``).
   * - L4
     - Leaving out INVx1_R or NAND2xp5_R leaves a ci library that ABC cannot map, so a listed miss would fail CI through Yosys.
     - medium
     - INVx1 and NAND2xp5 are in the ci set in all three flavours. A corner whose library would lack an inverter or a two-input NAND is left out whole and listed.
     - ``tests/test_merge.py``, which leaves out the inverter and then the NAND2 of a corner.
     - In part. The ci set holds both cells in every flavour, and the merge writes no library for a corner that would lack either. The listing is checked only by the consistency step, which is not built yet (``own:left-out-consistency``).
   * - L5
     - The note that -55 C lies outside the models' range hung on an optional corner-file key, and the factorial points at -55 C come from no corner file at all.
     - medium
     - The note follows each run's own temperature against the shipped library temperatures, and corner files reject unknown and missing keys.
     - ``tests/test_corners.py``, which checks a corner file with a key missing or unknown and the note on each side of the shipped temperatures, and the sensitivity report at -55 C.
     - Built for the characterise step in ``gucap/corners.py``. The sensitivity report is not built yet (``own:sensitivity``).
   * - B1
     - With a 0.5 ps largest step an arc run costs several times what the budget assumed, so CI on two cores would overrun its hour.
     - high
     - The largest step is 5 ps and every breakpoint of the driver waveform is a time point. CI is measured on two cores with a third to spare. With the 5 ps step alone, the decks of ``tests/test_step.py`` on XNOR2xp5_R pin B left transitions up to 0.54 ps off their 0.25 ps reference, so arc decks also take tighter tolerances (reltol 1e-4, chgtol 1e-17, trtol 1), which bring them within 0.06 ps.
     - ``tests/test_step.py``, which compares one arc point and one capacitance run with runs at a 0.25 ps step, within 0.1 ps and 0.5%, and the recorded two-core CI time.
     - Built in ``gucap/deck.py``. The two-core CI time is in the closing note of issue 2.
   * - B2
     - With a straight ramp, XNOR2xp5_L pin B at A=1 and INVx1_R pin A miss the playback charge bound against the INVx1 driver.
     - high
     - Decks use the header's driver waveform, and the capacitance slew follows the driver at each corner.
     - The playback report at every corner.
     - In part. Every deck uses the header's driver waveform, and one driver run per corner sets its capacitance slew. The playback report that would show the result is not built yet (``own:playback``).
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
     - The fF-as-pF fault.
     - Not built yet. Playback (``own:playback``) and the fault (``own:fault-picofarads``) are missing.
   * - B5
     - The full set takes longer than the plan's budget, and the sensitivity stage had no budget line.
     - low
     - The budget uses measured run times and adds the sensitivity stage.
     - The recorded run times of the full build.
     - Not built yet. The full build's recorded times are missing (``own:full-set``), and so is the sensitivity stage (``own:sensitivity``).

The fourth planted fault, one input transistor's length doubled, is not built yet either and stands on the pending list as ``own:fault-doubled-length``.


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
     - In part. The range is now taken over every side state at the capacitance slew and at every ``index_1`` slew, and ``range_set_by`` in the per-cell JSON records the state and slew that set each end. Checking each end in playback at its own slew, and a gated path with high fan-out and slow edges, are not built yet.
     - ``own:playback:range-ends``, ``own:path:fan-out``
   * - 2
     - The like-for-like capacitance gate allowed 25% where the method itself agrees far more closely, so a charge error shared by the capacitance and playback decks could pass every check.
     - Not built yet. The kit capacitance comparison will bound the like-for-like median at 10% for each flavour, the locked reference limit for extracted netlists, which these are.
     - ``own:kit-capacitance``
   * - 3
     - Refinement tried each interval only on the line with the largest second difference, which can miss a worse interval at a light load. Intervals split in the second pass were not tried again, and an arc that still missed was written.
     - Fixed in ``gucap/tables.py``. Each interval is tried on the line where the bend over the local limit is largest. The unconditioned arc's table is tried against the slowest state as well, which added a load point to XNOR2xp5_R pin B at cold_start in the ci build. After the last pass every interval is tried again against the whole arc bound, and a pin that still misses leaves its cell out of that corner's library through ``build/SET/left_out.txt``. ``tests/test_tables.py`` checks the split of a bent interval and the final check against the whole bound, and ``tests/test_merge.py`` takes a miss through ``left_out.txt`` to the merge.
     - none
