=================
gucap user guide
=================

gucap characterises ASAP7 standard cells and writes Liberty that OpenSTA and Yosys read. It runs the kit's extracted netlists and BSIM-CMG models in ngspice at five corners. Four are mission corners that the kit's shipped libraries never covered, and the fifth is typical. The shipped Liberty is read only for its header, for the cells' function strings and load indexes, and as a reference.

This guide describes what is built now. Parts of the design that are not built yet stand on the pending list, which `The pending list`_ explains.


Design
======

Data flow
---------

The steps run in this order. make ties them together, and ``python -m gucap`` runs each of the inputs, characterise, write, playback, merge and consistency steps.

.. list-table::
   :header-rows: 1
   :widths: 12 30 38 20

   * - Step
     - Reads
     - Writes
     - Code
   * - kit
     - The kit's netlists, the shipped Liberty and the LEF
     - Each cell's subcircuit with its parasitics (``build/SET/kit/CELL.sp``), its pins, function, load index and size (``build/SET/kit/CELL.json``), the library header, and the temperatures of the shipped TT, SS and FF headers
     - ``gucap/kit.py``, ``gucap/liberty_read.py``
   * - corners
     - Every file of ``corners/*.toml`` and the header's ``nom_voltage``
     - One corner per file, with its supply in volts
     - ``gucap/corners.py``
   * - vectors
     - Function strings
     - Every side state of every input pin, sensitising or holding, with its timing sense, ``when`` and ``sdf_cond``
     - ``gucap/logic.py``
   * - decks
     - The templates in ``gucap/decks/`` and the header's driver waveform
     - The text of one deck per run
     - ``gucap/deck.py``
   * - pool
     - Decks, and the model, OSDI and netlist files they include
     - Measures, cached under ``build/cache``
     - ``gucap/pool.py``, ``gucap/measure.py``
   * - characterise
     - Measures
     - ``build/SET/raw/CORNER/CELL.json``, each pin's side states with their charges and its arcs, and ``build/SET/left_out.txt``
     - ``gucap/characterise.py``, ``gucap/tables.py``
   * - write
     - The raw results
     - ``build/SET/cells/CORNER/CELL.lib`` and ``CELL.json`` with the capacitance attributes, and the capacitance and Miller reports under ``build/SET/reports/``
     - ``gucap/attributes.py``, ``gucap/liberty.py``, ``gucap/ranges.py``, ``gucap/miller.py``
   * - playback
     - The per-cell libraries, the kit netlists
     - The playback reports under ``build/SET/reports/``, and a row in ``left_out.txt`` for each cell and corner that misses
     - ``gucap/playback.py``
   * - merge
     - The per-cell libraries of a corner and ``left_out.txt``
     - ``build/SET/lib/CORNER/gucap_SET_CORNER.lib``, without the cells left out, and a row in ``left_out.txt`` for each corner left out whole
     - ``gucap/liberty.py``
   * - consistency
     - ``left_out.txt``, ``signoff/pending`` and ``signoff/cells-SET.toml``
     - Nothing. It fails where they disagree
     - ``gucap/consistency.py``
   * - signoff
     - Every merged library of the set
     - ``build/signoff/gucap-SET/report.json`` and the verdict
     - the ``signoff`` tool

Each part of the design that is not built yet has a row on the pending list.

Kit inputs
----------

gucap finds the kit only through ``$PDK_ROOT`` and ``$FLOW_HOME``. A missing file, an unknown cell or a missing header attribute stops the build with an error that names it.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Input
     - Location
   * - Cell netlists (R, L and SL)
     - ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp``
   * - Model cards
     - ``$PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm``
   * - BSIM-CMG compiled model
     - ``$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi``
   * - Shipped Liberty
     - ``$FLOW_HOME/platforms/asap7/lib/NLDM/``
   * - Cell size
     - ``$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_{R,L,SL}_1x_*.lef``

gucap reads each model card whole before the first run that includes it. Every model must hold every parameter of the card's first model, every model that the netlists name (``nmos_lvt`` to ``pmos_slvt``) must be there, every continuation line must hold name and number pairs, and the card must end with a whole line. A short ngspice run is no such check. INVx1_ASAP7_75t_R ran on a TT card cut at the end of a line inside ``pmos_rvt``, and ngspice exited 0 with a falling delay of 10.085 ps against 10.345 ps on the whole card.

The kit step takes a cell's subcircuit from the netlist of its flavour together with every ``PM_`` subcircuit whose name starts with the cell's name. These hold the wiring resistance and capacitance of the layout. Each ``M`` instance gains a leading ``N`` and loses its ``W`` parameter, because the OSDI model takes ``nfin``. Signoff simulates this same netlist.

The header comes from the shipped TT INVBUF library of the flavour. gucap reads the units, the delay and slew thresholds, ``slew_derate_from_library``, ``nom_voltage``, the ``delay_template_7x7_x1`` index and the ``normalized_driver_waveform``, and assumes none of them. ``index_1`` of every table starts as the template's. ``index_2`` starts as the load index of the cell's own shipped table, because the kit scales loads by drive strength. gucap reads only that index from a shipped table, never its values. The cell area is the LEF width times the LEF height.

Decks
-----

Every deck has a title line, includes the corner's model card and the cell's netlist, and sets ``.temp``. A measuring deck starts from ngspice's operating point at its first vector, with the supply and the side inputs at their levels from time zero, and each edge then follows a hold at its vector, as Settled edges below describes. Where the operating point fails, the deck starts from the bracket's low start. The path decks still ramp the supply up from 0 V and start with ``uic``.

Every deck sets an absolute current tolerance of 0.1 nA, far below the microamperes that a pin draws, since with ngspice's 1 pA one MAJx2_R capacitance run at typical crawled for minutes. Every deck also takes the same tight solver tolerances, set by ``OPTIONS`` in ``gucap/deck.py``. With ngspice's own, the decks of ``tests/test_step.py`` left transitions up to 0.54 ps off their 0.25 ps reference, and with a relative tolerance of 1e-3 capacitance decks came out up to 1.4% off a tight reference. Every deck also sets Newton's voltage tolerance (``vntol``) to 100 µV in place of ngspice's 1 µV. With 1 µV a settled cell chattered by a nanovolt through a hold and held the step near 30 ns, so a 1 ms hold of a MAJx2_R arc deck at brown_out took 21,751 time points and 85 s of CPU, against 767 points and 0.4 s at 100 µV, with its delays 0.001 ps apart. gucap's decks, like signoff's runs, raise ngspice's DC iteration limit to 3000 (``itl1``), which found the operating point of OAI211xp5_ASAP7_75t_R at cold_start, pin B falling at A1=0 A2=0 C=0, where the default of 100 and then gmin and source stepping failed. Neither puts a shunt on any node, as Signoff without a shunt in Special cases describes.

Inputs follow the header's ``normalized_driver_waveform``. Its time axis is interpolated between the rows of its slew index at the slew the run needs, and a slew outside that index is an error. ngspice takes each corner of the resulting PWL source as a breakpoint. Every measure is a ``meas`` in a ``.control`` block and starts after the settling interval. No raw waveform file is written.

Every arc point must lie within 0.1 ps, and every charge within 0.5%, of the same deck at a 0.25 ps largest step. With the tolerances above and a 5 ps largest step everywhere, 60 of 184 swept arc decks missed that, by up to 0.362 ps, mostly transitions at the 320 ps slew. The cause was no interpolation of a crossing but the solution itself, which lagged by up to half a millivolt through a slow output edge, and a tighter relative or truncation tolerance alone cut it only to 0.23 ps. A 1.5 ps largest step everywhere met the bound at twice the CPU. Arc decks therefore bound the step where the output moves, and nowhere else.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Setting of the arc decks
     - Value
   * - Method and tolerances (``ARC_OPTIONS``)
     - trap, reltol 1e-4, trtol 0.5, chgtol 1e-17, abstol 1e-10, vntol 1e-4
   * - Largest step inside each edge's window (``EDGE_STEP_PS``)
     - 2 ps
   * - Largest step elsewhere (``QUIET_STEP_PS``)
     - 10 ps
   * - An edge's window
     - From the edge's start, over the input's edge, one and a half output transitions at the point's load, and 60 ps more
   * - Largest step in a hold (``HOLD_STEP_SHARE``)
     - 5% of the hold

A Verilog-A module in ``gucap/decks/step_bound.va`` holds the step with ``$bound_step``. Its control source is high over each window, low over each hold and at 0 V elsewhere. gucap compiles it once with openvaf into ``build/osdi/DIGEST/step_bound.osdi``, where DIGEST is the first 16 hex digits of the source's SHA-256, so that a changed source compiles again. Each worker's ``.spiceinit`` loads it beside ``bsimcmg.osdi``. The capacitance, driver and playback decks carry the same module, with their 5 ps largest step in place of both the edge step and the quiet step. Over the same 184 arc decks and 36 capacitance decks these decks came within 0.093 ps and 0.125% of their 0.25 ps runs, at 1.01 times the CPU of the earlier arc decks.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Deck
     - Circuit
     - Measures
   * - ``driver.sp``
     - INVx1_ASAP7_75t_R, its input driven at the header's second slew, into a capacitor of 1.2 fF
     - The output's rise and fall transitions between the slew thresholds
   * - ``capacitance.sp``
     - The cell, its pin driven up and then down from an ideal source, the side inputs at one side state, the output loaded with the second load of the cell's index
     - The charge through the pin's source between the pin's own crossings of the slew thresholds, for each edge
   * - ``arc.sp``
     - The cell, its pin driven up and then down, the side inputs at one sensitising state, the output loaded with one table load
     - Delay between the delay thresholds and transition between the slew thresholds, for both output edges

The capacitance and arc decks also read the output at the start of each edge and just before the end, and the driver deck reads it just before the end. Where the output is not within 5% of the supply of the rail that the side state sets, the build stops with a message that the window is too short or the side state is wrong.

That level check cannot see a window that is too short: BUFx8_ASAP7_75t_R at its last load, with a window of two output transitions in place of four, still ends within 5% of its rail, yet its delays moved by up to 1.88 ps. The capacitance and arc decks therefore also read the output a quarter of each window's settling part before its end, and the build stops where the output moved by more than 0.2% of the supply over that quarter. Over 184 swept arc decks the largest such drift was 0.093% of the supply at four transitions, while at three transitions 28 decks and at two 107 decks drifted further than 0.2%. ``tests/test_step.py`` shows BUFx8_ASAP7_75t_R at brown_out, 5 ps and its last load failing at two transitions, with a drift of 14 mV against the 1.26 mV limit, and passing at four.

An arc point whose output still moves at a window's end, or sits off its rail, runs again with every window's settling part doubled, and once more at four times, before it fails the build (``with_longer_windows`` in ``gucap/characterise.py``). Capacitance runs do the same. The full set needed it: AOI222xp33_R pin A2 at typical, 5 ps and its first load drifted 1.51 mV against the 1.4 mV limit, since a slow cell's own delay at a light load outlasts a window that scales with the load. In the full build at commit 218f546, 1,074 of the 72,285 arc runs of the grid and its refinement ran a second time, and none a third. The full set's sensitivity stage needed it for capacitance runs. AOI222xp33_R pin B2 at the ss point at 90% supply and 25 C first drifted 1.35 mV against the 1.26 mV limit there, and with the retry 37 of its 6,399 capacitance runs ran a second time and none a third. The ci set needed no second run.

Settled edges
-------------

A Liberty table holds one value per point, so every measured edge must start from the DC steady state of the vector before it, as a timer assumes. Stacked nodes that no transistor drives relax only by leakage, over microseconds at 25 C and far longer at -55 C. At -55 C one floating stack node sets each slow case, and it moves as a ramp limited by leakage, not as one exponential. NOR3xp33_ASAP7_75t_L's PMOS stack node at A=1 B=0 C=1, started at 0 V, reached 6 mV after 1 µs, 0.11 V after 10 µs and 0.45 V after 100 µs, and settles at 0.66 V, so its pin A fall charge read 0.3005 fF after a 10 µs hold against 0.3221 fF settled.

How a deck starts
~~~~~~~~~~~~~~~~~

Every edge of the arc, capacitance, driver and playback decks starts from its own vector's settled state.

1. The deck starts from ngspice's operating point at its first vector. The supply and the side inputs stand at their levels from time zero, and the transient runs without ``uic``. The operating point takes Newton's method with a DC iteration limit of 3000, then gmin and source stepping. ngspice's transient fallback (``optran``) is turned off, since it ran for minutes on NOR3xp33_ASAP7_75t_R at A=1 B=0 C=1 and cold_start, and it ends in the state after a run from 0 V, not in a DC solution.
2. The first edge follows its vector's opening, a hold after the operating point, and then waits out the window's settling part.
3. The second edge follows the hold of its own vector, which the bracket below proves from any state, and a 20 ps lead. A hold of the first edge's vector would not do. In NOR3xp33_ASAP7_75t_L's capacitance deck at cold_start, pin A at B=0 C=1, the rise's vector holds 10 µs and the fall's 1 ms, and the fall charge read 0.3005 fF after 10 µs against 0.3220 fF after its own hold.
4. Where the second edge's hold passes 100 µs, the second edge runs in a deck of its own, from its own vector's start and opening, and the two decks give one result. A long hold after an edge costs far more than one after an operating point. MAJx2_ASAP7_75t_R pin B at A=0 C=1, cold_start, 5 ps and 11.52 fF took 0.75 s of CPU with a second hold of 100 µs and 21.8 s with 1 ms.
5. Where a vector's operating point fails, or never meets the bracket, its decks start as the bracket's low start, below, with its hold.

Nothing switches in a hold, so the step bound lets the step grow there to 5% of the hold, and ngspice's own truncation error control sets the step while the cell relaxes. The path decks keep the older timeline, a supply ramp with ``uic`` and no holds.

The bracket
~~~~~~~~~~~

gucap proves the hold of every vector of each cell at each corner before any other run (``find_holds`` in ``gucap/characterise.py``). A probe is one edge of one pin from one vector, at the first or the last slew of ``index_1`` and the cell's first load. Every pin's rising and falling edge at every side state is a probe, so each vector has a probe for each pin at each of the two slews. A probe whose state sensitises the pin measures the delay, the output transition and the pin's charge, and one whose state holds the output measures the charge.

Each probe runs from two starts at each hold of a ladder, 1 ns up by decades to 1 ms. Both starts ramp the supply up from 0 V with ``uic``, and through the ramp every node of the cell that can float is held at a rail through 10 mS, the low rail in one start and the high rail in the other. A node can float where no port, no gate and no source joins its wiring, as a stack node between two transistors does. The hold fades to nothing as the ramp ends. The probe settles at the first hold at which the two starts agree within 0.1 ps on delays and transitions and 0.1% on charges. Below the coldest shipped library the charges agree within 0.3%, since past 1 ms a floating node at -55 C wanders by 1 to 12 mV with the step and the method, which puts a floor of 0.1% to 0.3% under every charge. A vector takes the longest hold of its probes.

Two cheaper starts failed as a bracket, and the reasons set the design.

- ``.ic`` at the supply cannot start a node at a rail, because ngspice gives no initial condition to the BSIM-CMG devices' internal nodes. The charge that NOR3xp33_ASAP7_75t_L's PMOS stack node shared with them in the first femtoseconds left it at 0.08 V, not the 0.7 V it was given.
- A start from 0 V with the supply ramp is no lower bound, and nor is a weak hold through the ramp. With 1 µS the ramp itself set NAND2xp5_ASAP7_75t_R's NMOS stack node at A=0 B=1 and typical, which stood at 0.57 V 1 ns after the ramp from either rail against 0.67 V settled. The two starts then agreed on a state that was not the settled one, with cell_fall 7.356 ps against 7.473 ps.
- A hold on every internal net kicks the floating nodes when the others let go. XNOR2xp5_ASAP7_75t_R's PMOS stack node at A=1 B=0 and typical, held at 0 V, jumped to 0.054 V as pin A's gate wiring came back from the low rail, above its settled 0.029 V, and the two starts met 0.16% below the settled fall charge.

Then the probe that needed the vector's hold runs from the operating point, up the ladder to that hold. The vector starts from the operating point, and its opening is the first hold at which that run meets either start of the bracket within the bounds above. Where the bracket's starts never met, the settled state lies between them at the last hold, and the opening is the first hold at which the run lies in that band, widened by the same bounds. Where the operating point fails, or never meets the bracket or its band, the vector starts as the bracket's low start, with its hold as its opening. A run from the operating point that finds none is an outcome, not a failure, and the cache keeps it, so no later step tries it again. The bracket's result is stored with each cell and corner as ``settle`` in the per-cell JSON, the driver's as ``driver_settle``, and every deck's text carries its start and holds.

Playback drives the pin from INVx1_ASAP7_75t_R, and the driver and the cell together may find no operating point where the cell alone found one, as NOR3xp33_ASAP7_75t_R at cold_start did with pin B at A=0 C=1. Such a run starts again from the low rail. Each of playback's holds is the longer of the cell's and the driver's at that vector, and its runs into a capacitor take the same holds from the operating point, so that only the load differs. At the five points that equal built corners, the sensitivity stage runs the build's own decks with the build's holds, and the cache serves them. At the other 22 points it proves its own holds from both edges of every sensitising state at the cell's reference point, the only vectors that its decks start from. The build's probes there, at both ends of the slew index and at every side state, would cost four times as much.

Both slews are needed. Over the 280 vectors of the ci build at commit 9b910c1, the probes at the first slew alone would have given a shorter hold at 3 vectors and those at the last slew alone at 2.

The figures above that name no test or build come from single decks run while the bracket was built. Those decks are not committed.

Probes that do not settle
~~~~~~~~~~~~~~~~~~~~~~~~~

A probe whose two starts still differ after 1 ms keeps that hold and is named in ``build/SET/unsettled.txt``, the worst of each cell and corner first. The write step's report ``build/SET/reports/settled_holds.md`` counts the vectors of each corner by hold, start and opening, and lists every such probe. Each cell and corner with one must stand on ``signoff/pending`` under ``own:settled-holds:CELL/CORNER``. Its reason gives the number of probe measures, the worst of them and the report that lists them all, and ``make consistency`` fails where the list and the rows disagree. It prints the row that a missing cell and corner needs.

The hold and step sweep
~~~~~~~~~~~~~~~~~~~~~~~

A sweep over the ci set checks the holds and the step together (``python tests/step_sweep.py``, report ``reports/step-sweep.md``). It takes 540 arc decks and 120 capacitance decks over every ci cell and corner, each with the holds and starts that the build's bracket proves. Each is compared with the same deck at a 0.25 ps largest step everywhere but in its holds, with ngspice's own 1 µV Newton tolerance, and with the same deck with every hold and opening ten times longer. A reference whose operating point fails at 1 µV keeps the deck's own tolerance, and one did. The run at commit 14f046c gave these.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 40

   * - Comparison
     - Entries
     - Over the bound
     - Worst
   * - 0.25 ps step, delay and transition (0.1 ps)
     - 2,160
     - 0
     - +0.094 ps, NAND2xp5_ASAP7_75t_L at overdrive, pin B at A=1, 320 ps, 0.36 fF, rise_transition
   * - 0.25 ps step, pin charge (0.5%)
     - 1,320
     - 1
     - -0.98%, NOR3xp33_ASAP7_75t_R at cold_start, pin C at A=1 B=1, capacitance run at 320 ps, fall_capacitance
   * - Ten times the hold, delay and transition (0.1 ps)
     - 2,160
     - 0
     - +0.032 ps, INVx1_ASAP7_75t_SL at hot_soak, pin A, 40 ps, 5.76 fF, fall_transition
   * - Ten times the hold, pin charge (0.1%, 0.3% below the coldest shipped library)
     - 1,320
     - 0
     - -0.175%, XNOR2xp5_ASAP7_75t_L at cold_start, pin A at B=0, 40 ps, 23.04 fF, fall_capacitance

The one miss against the fine step is a fall charge of NOR3xp33_ASAP7_75t_R at cold_start whose falling edge starts from a vector whose bracket never met, A=1 B=1 C=1. There the floating node still moves after 1 ms, and where it ends depends on the step and the Newton tolerance. ``signoff/pending`` lists it as ``own:hold-sweep``, and ``tests/test_step.py`` holds it as a listed miss. The earlier ladder's sweep, at commit f3e0493, had 2 delays and 25 charges over against holds ten times longer, three of them the plateau of NAND2xp5_ASAP7_75t_R at typical, brown_out and overdrive. The same sweep ran every deck without holds too, from the supply ramp. The holds add 40% to the decks' CPU time and move arcs by up to 3.4 ps (NOR3xp33_ASAP7_75t_R at brown_out, pin C at A=0 B=0, 320 ps, 0.36 fF, rise_transition 59.84 ps against 63.23 ps without) and a holding-state charge by 18% (NOR3xp33_ASAP7_75t_R at overdrive, pin B at A=1 C=1).

A deck takes each pin's charge from one running integral of the pin's source current, read at the pin's slew threshold crossings. The earlier ``integ`` between two crossing times took those times through ``$&``, which gives six digits, and after a hold of a microsecond six digits no longer resolve a picosecond.

Pool and cache
--------------

The pool runs decks in parallel through joblib with the loky backend. Each worker owns a run folder under ``build/runs/`` with a ``.spiceinit`` that loads ``bsimcmg.osdi`` and the step bound, and sets one thread and a fixed random seed. A run fails where ngspice exits with a non-zero status, prints an error line, or leaves an expected measure unset. The ``unrecognized parameter`` warnings for model-card entries that the OSDI model does not take are expected and do not fail a run.

The cache key is the SHA-256 of four texts. The first is the deck, with the path of each file it includes (the model card, the cell's netlist and the netlist that holds it at a rail) replaced by the SHA-256 of that file's bytes. The second is the worker's ``.spiceinit``, with each OSDI file's path replaced the same way. The third is the version line that ``ngspice -v`` prints, and the fourth the measures that the run must leave. A changed model card, netlist, OSDI file or simulator therefore never returns an old result, and no path enters a key. A copy of the project and its build in another folder, as signoff makes for each planted fault, finds every run it already has. Only runs that succeed are cached, with one exception. A bracket's run from the operating point may end with no operating point, and that outcome is cached under a key of its own, so that no later step tries it again.

A measurement whose second edge runs in a deck of its own is one job of two decks (``pool.Joined``). The pool runs and caches each deck on its own and gives their measures back as one result, and it fails where both decks measure the same thing.

Each batch prints how many of its runs came from the cache and how many it simulated, and the CPU time that ngspice took for those it simulated. The characterise step ends with the totals of the whole build.


Normal operation
================

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - What it does
   * - ``make lib SET=ci``
     - Characterises the ci set at every corner of ``corners/`` and merges one library per corner. It ends with a summary of each corner's library and its cells, or the corner left out whole, and each part left out
   * - ``make``
     - The same for the full set, which is the main job
   * - ``make test``
     - Runs the unit tests, builds the ci set, runs the checks that gucap owns on it, runs ``signoff run signoff/gucap.toml -D set=ci``, then prints ``signoff/pending`` and checks it. Each stage prints its wall time
   * - ``make consistency SET=...``
     - Builds the set if needed and checks its left-out parts against ``signoff/pending``
   * - ``make checks SET=...``
     - Builds the set if needed and runs the checks that gucap owns on it, the tests under ``tests/built``
   * - ``make signoff SET=...``
     - Builds the set if needed and runs signoff on it
   * - ``make pending``
     - Prints the pending list and checks it
   * - ``make clean``
     - Removes everything under ``build/`` but the cache (``build/cache``), the compiled step bound (``build/osdi``) and the virtual environment (``build/venv``). That is every set's build, the run folders, the failed runs, the fault kit and signoff's reports

The Makefile names the code of each step: ``SIMULATION`` for the characterise step, ``WRITING`` for the write step, ``PLAYBACK`` and ``SENSITIVITY``, and ``CHECKING`` for the checks, which ``make checks`` runs every time. A changed file runs its step and every step after it again, so a change to the writer writes and plays back again without characterising, and ``tests/test_make.py`` holds every module of ``gucap/`` in exactly one list. make characterises again when a file of ``SIMULATION``, a corner file, the set's file or ``signoff/gucap.limits.toml`` has changed, and when a kit input has changed. For the kit, every ``make lib`` first runs ``gucap inputs``. It writes ``build/SET/inputs.txt`` with the values of ``$PDK_ROOT`` and ``$FLOW_HOME``, the ngspice version line, and the SHA-256 of every kit file that the characterise step reads (netlists, model cards, the OSDI file, the shipped Liberty and the LEF). It also loads every corner file and writes the SHA-256 of each. It rewrites the file only where its text changed, so a kit that moved or changed, and a corner file that was added, changed or deleted, makes the build run again. The kit's files carry no useful modification times, which is why they are hashed. The cache then returns every run whose deck and included files are unchanged. Long steps print the runs planned and the runs done as they go.

You can run the steps yourself, for example at one corner.

.. code-block:: sh

   PYTHONPATH=. build/venv/bin/python -m gucap characterise --set ci --corners typical
   PYTHONPATH=. build/venv/bin/python -m gucap write --set ci --corners typical
   PYTHONPATH=. build/venv/bin/python -m gucap playback --set ci --corners typical
   PYTHONPATH=. build/venv/bin/python -m gucap merge --set ci --corners typical

Pass every step the same corners as the characterise step, because each needs the results of every cell at each corner it takes. A step given no ``--corners`` takes every file of ``corners/``.

Each step that names a set holds the lock ``build/SET/lock`` while it runs. The lock names the process that holds it and that process's start time. make exports its own process id as ``GUCAP_OWNER``, so the lock of a make run holds from its first step to its end, across the steps in between. A second build of the same set in the same folder fails at once and names the lock, and leaves the first build alone. A lock whose process has ended is taken over by the next run, so a build that was stopped needs no cleaning up.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Setting
     - Meaning
   * - ``PDK_ROOT``
     - The folder that holds ``asap7/``
   * - ``FLOW_HOME``
     - The folder that holds ``platforms/asap7/``
   * - ``GUCAP_BUILD``
     - The folder for ``runs/``, ``cache/`` and ``failed/`` (default ``build``)
   * - ``GUCAP_JOBS``
     - The number of workers (default the number of cores)
   * - ``--build``
     - The folder for a set's outputs (default ``build``)
   * - ``SET``
     - The cell set that make builds (default ``full``)
   * - ``PYTHON``
     - The interpreter that make uses (default ``build/venv/bin/python``)
   * - ``GUCAP_OWNER``
     - The process that holds ``build/SET/lock`` for a run, which the Makefile sets to its own process id. A step run by hand leaves it unset and holds the lock itself

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Path
     - Contents
   * - ``build/SET/kit/CELL.sp``
     - The cell's subcircuit and its ``PM_`` subcircuits, ready for ngspice
   * - ``build/SET/kit/CELL.json``
     - Pins, function, load index and LEF size
   * - ``build/SET/cells/CORNER/CELL.lib``
     - A whole library that holds one cell at one corner
   * - ``build/SET/raw/CORNER/CELL.json``
     - The characterise step's results: each pin's side states with their charges, and its arcs
   * - ``build/SET/cells/CORNER/CELL.json``
     - Every figure the library was written from, and more (below)
   * - ``build/SET/left_out.txt``
     - Each part left out, with its corner and its measured error
   * - ``build/SET/reports/capacitance_CORNER.md``
     - The capacitance report: each pin's largest charge at each ``index_1`` slew against its range's upper end
   * - ``build/SET/inputs.txt``
     - The kit's place, the ngspice version, and the digest of each kit file and of each corner file, which make compares
   * - ``build/SET/lock``
     - The process id and start time of the run that holds the set
   * - ``build/SET/lib/CORNER/gucap_SET_CORNER.lib``
     - The merged library of a set and corner, which signoff reads
   * - ``build/failed/CELL.CORNER.KIND.KEY/``
     - The deck and log of a run that failed
   * - ``build/signoff/gucap-SET/report.json``
     - Signoff's report

The per-cell JSON holds these fields.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Field
     - Contents
   * - ``corner``, ``note``
     - The corner, and its temperature note or null
   * - ``capacitance_slew``
     - The rising and falling capacitance slews of the corner, in ps
   * - ``pins.P.rise_capacitance`` and the other capacitance attributes
     - The values written to Liberty, in fF
   * - ``pins.P.range_set_by``
     - The side state and slew that set each end of each range
   * - ``pins.P.states``
     - Every side state with its sense and its rising and falling capacitance at the capacitance slew
   * - ``pins.P.arcs``
     - Each arc's ``when``, ``sdf_cond``, sense and four tables
   * - ``pins.P.index_1``, ``pins.P.index_2``
     - The pin's grid after refinement
   * - ``pins.P.states[].slews``
     - Each side state's rising and falling charge at each ``index_1`` slew, in fF
   * - ``pins.P.holding_slew``, ``holding_slew``
     - The slew at which each edge's largest charge first exceeds its range's upper end by 5%, null where it never does, and the smallest over the cell's pins
   * - ``pins.P.misses``, ``pins.P.checked``
     - The midpoints that missed the arc bound in the final check, and the number of midpoint runs checked
   * - ``settle``, ``driver_settle``
     - For each vector of the cell, and of the driver INVx1_ASAP7_75t_R, its hold and opening in ps and its start, ``op`` or ``low``
   * - ``unsettled``
     - Each probe of the cell whose bracket's starts still differ after 1 ms, with both values and its bound

Each library carries this header and these pin attributes.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Contents
   * - Header
     - A comment that names the make target and commit, a comment that states the slew up to which the capacitance ranges hold, the shipped units, thresholds, ``default_max_transition`` (320 ps) and driver waveform, ``nom_voltage``, ``nom_temperature`` and ``nom_process`` of the corner, one ``operating_conditions`` group, and a comment with the temperature note where the corner has one
   * - Input pin
     - ``direction``, ``capacitance``, ``rise_capacitance``, ``fall_capacitance``, both ranges, ``driver_waveform_rise`` and ``driver_waveform_fall``
   * - Output pin
     - ``function``, ``max_capacitance`` (the last load of the cell's index), ``max_transition`` (the last slew of ``index_1``, 320 ps) and the timing arcs
   * - Timing arc
     - ``related_pin``, ``timing_sense``, ``timing_type : combinational``, ``when`` and ``sdf_cond`` where the arc has a state, and ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition`` on the pin's refined grid

Leakage and internal power are not written yet.

With ``default_max_transition`` and ``max_transition`` in place, OpenSTA reports a slew beyond the tables. ``tests/test_sta.py`` times one INVx1_ASAP7_75t_R whose output transition is 400 ps, which OpenSTA reports as a violation against the 320 ps limit, and 300 ps, which it reports as met. Without the two attributes it checks no slew at all.

Reading the verdict
-------------------

The last line that signoff prints decides. Only ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that all that failed stands on ``signoff/pending``, and ``make test`` passes with it. ``make test`` fails where signoff fails or where the pending list holds an accuracy check as a measured miss.

Checks that gucap owns
----------------------

Signoff compares delays and slews with its own ngspice runs, but capacitance only within a factor of 1.35. The checks below are gucap's own. Playback runs in every build, and ``make checks SET=...`` runs the rest on a built set.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Check
     - What it holds
     - On a miss
   * - Playback (``gucap playback``)
     - Every pin's written capacitances and the driver's timing against the fixed driver into the real pin, as `Playback`_ describes
     - The cell is left out of that corner and listed
   * - Consistency (``gucap consistency``)
     - ``left_out.txt`` against ``signoff/pending`` and ``signoff/cells-SET.toml``
     - ``make checks`` fails
   * - Two-stage OpenSTA case (``tests/built/test_two_stage.py``)
     - XNOR2xp5_R into NAND2xp5_R at typical with case analysis: the load OpenSTA puts on the net between them is the upper end of the receiver's range, and the first stage's delay and slew are its ``when`` arc read from the table by gucap's own interpolation
     - ``make checks`` fails
   * - Capacitance mutants (``tests/built/test_capacitance_mutants.py``)
     - Playback catches each written ``rise_capacitance`` scaled by 1.25, on every pin and corner
     - ``make checks`` fails
   * - Kit capacitance (``gucap reference``)
     - At typical, the median error of the written ``rise_capacitance`` and ``fall_capacitance`` against the shipped TT values, and that of the like-for-like value, each at most 25% over the set, and the like-for-like median of each flavour at most 10%
     - ``make checks`` fails
   * - Readback (``gucap readback``)
     - Every merged library, read back with gucap's own Liberty reader, against the characterised values in ``build/SET/raw/``. Each pin's capacitances and both ends of its ranges, ``max_capacitance``, ``max_transition``, and each timing group's ``timing_sense``, ``sdf_cond``, indexes and table entries agree within the print rounding of 6 significant digits, 5e-6 of the value, after conversion by the library's own units. Every cell of the set stands in the library or in ``left_out.txt``. ``tests/built/test_readback_mutants.py`` shows it catching each of five kinds of one-edit mutant in a copy of every merged library
     - ``make checks`` fails
   * - Yosys mapping (``tests/built/test_yosys_map.py``)
     - A full adder of ``tests/cases/full_adder.v`` maps onto each merged library through ``yosys/map.tcl`` with no cell from outside the library
     - ``make checks`` fails
   * - Timed paths (``tests/built/test_path_corners.py``, ``tests/built/test_fanout.py``, ``tests/built/test_path4.py``)
     - The four-cell and fan-out-of-four paths at every corner, the fan-out path at brown_out and cold_start, and the slow-net chain at brown_out: OpenSTA's arrival against the transistor-level ngspice delay within 10% for each input edge and slew, each loaded net's load against the sum of its pins' upper range ends, and each stage against its ``when`` table, as `Timed paths`_ describes
     - ``make checks`` fails
   * - Sensitivity (``gucap sensitivity``)
     - The set at 27 points of supply, temperature and process, as `Sensitivity stage`_ describes. ``tests/built/test_sensitivity_report.py`` holds its figures at the five corners against the built cells
     - ``make checks`` fails

The two-stage case also showed that OpenSTA carries the slew of arcs that case analysis disables. Its script therefore disables, with ``set_disable_timing``, the arcs from the tied side inputs and every ``when`` arc that the ties make false.

Run times
---------

``make test`` prints the wall time of each stage. The table gives the stages of one CI run, ``HOME`` empty and ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 913412c. For its first ten minutes a rebuild of the full set kept five other cores of the machine busy, and the machine was idle after that. The CPU time counts ngspice alone, as the pool adds it up per process.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Stage
     - Wall time on two cores
     - ngspice runs
     - ngspice CPU time
   * - Unit tests
     - 402 s
     - a few hundred small decks, the step test's sample, the bracket's probes of the settled-probe tests
     - not counted
   * - ci build (``make lib SET=ci``)
     - 1,732 s
     - 19,842 characterise runs, 7,226 of them the bracket's and 298 from the operating point, and 2,028 from the cache, then 593 playback runs
     - 52.15 CPU-min, of which 9.14 for the bracket and 0.63 from the operating point, then 2.50 CPU-min
   * - Checks that gucap owns (``make checks SET=ci``)
     - 717 s
     - 7,909 sensitivity runs, 458 more from the build's cache, then the chain set's 719 runs, with 2,988 from the cache, and 15 path runs
     - 15.43 CPU-min for sensitivity, 4.12 for the chain set and 1.11 for the paths
   * - signoff
     - 406 s, of which the four faults took 326 s
     - signoff's own, and each fault's changed runs in its copy
     - not counted
   * - Whole CI run
     - 3,258 s (54.3 min)
     -
     -

CI must end within 60 minutes on two cores, and the design plans it at 45, so a stage that joins CI states its runs and CPU time first. The chain set joined CI with the runs of MAJx2_ASAP7_75t_R at brown_out, 719 runs in 4.12 CPU-min, since the ci build's cache serves its other cells. The slow-net chain's path run took 0.33 CPU-min and the fan-out-of-four path's five runs 0.38. The run above took 54.3 minutes, over that plan, and ``signoff/pending`` lists it as ``own:ci-time``. Every cell of the ci set serves a gated check. The fan-out path takes INVx1, NAND2xp5 and XNOR2xp5 in all three flavours and NOR3xp33, OAI211xp5 and BUFx8 in R, and the four-cell path takes the last three with XNOR2xp5_R. No combinational cell can therefore go without losing a gate, and the ci set stays whole. The host and its load move these times. The CI run at commit 14f046c, with a full build on five other cores throughout, took 3,498 s in its four stages, and earlier runs at commits 4c82a93, 801a71a and c1d7657 took between 2,486 s and 2,924 s. The CI run at commit 0716b75 took 5,385 s, or 89.8 minutes, over the 60-minute limit. Its host ran the ci build's 19,842 runs in 86.07 CPU-min of ngspice, 1.65 times the 52.15 CPU-min of the run above.

The full set, ``make lib SET=full`` from a cache that held the ci set's runs and those of MAJx2_ASAP7_75t_R, took 6,650 s on five workers with the capacitance runs of commit ae4d511. Counted at their first cost, its 183,727 characterise runs took 673.92 CPU-min, and the 146,016 that it simulated took 492.70. Of those, the bracket's 62,868 took 119.08 CPU-min, the capacitance runs 80.70, the grid's arc runs 234.14 and the refinement 51.81. Its playback took 3,450 runs into the real pins in 20.09 CPU-min, 6 of them again from the low rail in 5.68, and 2 of those again with the finer hold step in 0.43. The capacitance slew of commit 9e0920f then took 3,982 runs in 15.56 CPU-min more. Nothing was left out, and playback had 3,300 checks with no miss. The full build at commit eedd85a, with the ladder, took 518.20 CPU-min of characterise runs, of which the ladder's 29,036 runs took 106.7, and 18.18 of playback.


Method
======

Capacitance slew
----------------

The capacitance slew of a corner is the edge that a real driver gives on a net of a few pins. One run per corner drives INVx1_ASAP7_75t_R at the header's second slew into a capacitor of 1.2 fF (``DRIVER_LOAD_FF`` in ``gucap/characterise.py``). Its output's rise and fall transitions, divided by ``slew_derate_from_library``, are the rising and falling capacitance slews of that corner, 10.0 ps to 15.7 ps over the five corners. The slew therefore follows the driver as the corner changes it. The cell carries its own second load in every capacitance run.

The driver's load sets the written charges against two bounds at once. Playback holds every written charge within 5% or 0.05 fF of the fixed driver's own charge into the pin, and the slow-net chain of `Timed paths`_ needs more charge on its slow nets than a fast edge draws. Over the full set, 1.2 fF puts the written charges in the middle of playback's bound. In the full build with the capacitance runs of commit ae4d511, at 1.44 fF, MAJx2_ASAP7_75t_SL pin A rising came out 0.0503 fF over playback's charge at cold_start in ``rise_capacitance`` and the range's upper end, and that build's slew sweep puts INVx1_ASAP7_75t_SL pin A rising past the bound below at 1 fF. With the header's first load, 0.72 fF, and the cell at its first load, the libraries of commit a924c56 timed the chain 10.26% fast.

Capacitance
-----------

A capacitance run drives the pin through the header's driver waveform, up at the rising slew and then down at the falling slew, with the side inputs at one side state. The charge through the pin's source between the pin's own crossings of the slew thresholds, divided by the voltage between those thresholds, is the state's capacitance for that edge. The rising-edge value belongs to ``rise_capacitance`` and the falling-edge value to ``fall_capacitance``. Every side state is measured at the capacitance slew and at every slew of ``index_1``.

The arc deck measures the pin's charge the same way, so a sensitising state's charge at an ``index_1`` slew comes from its arc run at the second load of the cell's index, which is the capacitance deck's load. Capacitance decks run only for the capacitance slew and for holding states. On the ci set at five corners, running every capacitance deck at the decks' tight tolerances took 8.05 CPU-min of ngspice, and the 1,155 runs that the arc runs serve took 3.88 CPU-min of it. Adding the charge measure to an arc deck costs about 1% of its CPU, so the shared measure is the cheaper way to the same accuracy.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Attribute
     - Value
   * - ``rise_capacitance``, ``fall_capacitance``
     - The largest over the pin's sensitising states at the capacitance slew
   * - ``rise_capacitance_range``, ``fall_capacitance_range``
     - The smallest and the largest over every side state, sensitising and holding, at the capacitance slew, smallest first
   * - ``capacitance``
     - The larger of ``rise_capacitance`` and ``fall_capacitance``

``range_set_by`` in the per-cell JSON names the side state that sets each end. Pins with no holding state, such as those of XNOR2xp5, BUFx8 and INVx1, have every side state sensitising, so a pin with one state has a range of one value.

The charge between the thresholds grows with the input slew, because on a slow edge the cell's output switches while its input is still between the thresholds. NLDM has one number per edge for this, and OpenSTA times every max path with the upper end of the range. It reads no receiver capacitance table with any of its delay calculators. A range taken over every ``index_1`` slew would therefore put the charge of a 160 ps edge on every fast net, and the design review measured a six-stage path of ci cells with a fan-out of four 11% to 14% pessimistic with such ranges at a 20 ps input edge. The ranges therefore stay at the capacitance slew, and the gated fan-out-of-four path of `Timed paths`_ holds that case.

What a slow net loses is written down instead. The charge of every side state at every ``index_1`` slew stays in the per-cell JSON (``pins.P.states[].slews``). The capacitance report ``build/SET/reports/capacitance_CORNER.md`` gives, for each pin and edge, the largest charge over the side states at each slew, and the slew at which it first exceeds the range's upper end by 5%, interpolated linearly between slews. The second comment line of every library states the smallest such slew over its pins, as the slew up to which its ranges hold. `Timed paths`_ gives what slow nets cost a whole path. The fan-out path puts one slow net between fast ones, the slow-net chain puts three in a row, and a heavier chain misses the bound.

Timing arcs
-----------

The vectors step parses the output's function and, for each input pin, runs through every assignment of the other inputs. A side state sensitises the pin where the output differs between the pin at 0 and at 1, and holds the output otherwise. The arc's sense is positive where the output follows the pin and negative otherwise. A pin with no sensitising state is a named error, never an empty table.

Each sensitising state gets its own arc with ``when`` and ``sdf_cond``. Where the pin's sensitising states share one sense, a pin of a cell with more than one input gets one more arc with no ``when``. Each entry of that arc is the largest over the pin's sensitising states, because an unconditioned delay must be that of the slowest state. A single-input cell has one arc, with no ``when``.

Where the senses differ, as on both pins of XNOR2xp5, no arc without a ``when`` is written, as in the kit's libraries. Its largest entries would pair an output edge with the wrong input edge. On the design gcd mapped onto the typical ci library, XNOR2xp5 pin A rising to Y falling came out 24.1 ps on such a ``non_unate`` arc against 14.6 ps on its own ``when`` arc. OpenSTA enables the ``when`` arcs by default where no arc without one exists. Such a pin is timed only through its ``when`` arcs, so a pin that lacks one of them, or whose check misses on one of them, leaves its whole cell out of that corner. Leaving out the one arc alone would drop one pairing of edges from every path through the cell without a warning.

Before the tables, one run per pin and corner at the slowest slew and the last load measures how long the output takes to settle. Every arc run of that pin scales its stop time from it by the load.

Grid refinement
---------------

All sensitising states of a pin share one grid, which starts as ``index_1`` by the cell's ``index_2``. The arc bound is 5% or 2 ps, whichever is larger. ``gucap/tables.py`` refines the grid as follows.

1. It runs every point of the grid for every sensitising state.
2. For each interval of each axis it picks one line across the other axis. That is the line where the bend at the interval's ends, divided by the local limit, is largest over every state, the unconditioned arc and all four tables. The bend is a point's distance from the straight line through its neighbours, and the local limit is half the arc bound at the interval's mean value.
3. It runs the interval's midpoint on that line for every state and compares the run with bilinear interpolation of the grid. Where the pin has more than one state, it also compares the unconditioned arc's interpolated table with the slowest state run there, since the largest of the states at the grid points can lie above all of them in between. Where a miss exceeds half the arc bound, the midpoint joins the index, and the new row or column is run in full.
4. It repeats steps 2 and 3 for at most two passes, and stops sooner when a pass finds no miss.
5. After the last pass it picks a line for every interval of the refined grid again, runs each midpoint for every state, and compares it with the whole arc bound.

A midpoint that still misses in step 5 is recorded in ``misses``. The characterise step then writes one row for the pin to ``left_out.txt``, with the worst miss and the number of midpoints that missed. The merge leaves the cell out of that corner's library, so a pin whose final check misses never reaches a merged library at that corner.


Playback
--------

A pin capacitance is worth writing only if a real driver sees it. Playback drives every input pin of every per-cell library from a fixed driver, INVx1_ASAP7_75t_R, whose input follows the header's driver waveform at the header's second slew, 10 ps. It runs the real pin at every side state, which it enumerates itself as every assignment of the other inputs, without the vector code. The output carries the first load of the cell's index, and the capacitance deck the second. A zero-volt probe between the driver and the pin gives the charge between the pin's own crossings of the library's slew thresholds, which divided by the voltage between the thresholds is the state's capacitance for that edge. Playback reads the library's thresholds and capacitances in the library's own unit.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Written figure, per pin and edge
     - Compared with
     - Bound
   * - ``rise_capacitance`` or ``fall_capacitance``
     - The largest driver charge over all side states
     - 5% or 0.05 fF, whichever is larger
   * - The upper end of the range
     - The largest driver charge over all side states
     - 5% or 0.05 fF
   * - The lower end of the range
     - The smallest driver charge over all side states
     - 5% or 0.05 fF
   * - The driver's delay and transition into a capacitor of the written value
     - The driver's delay and transition into the real pin at its largest state
     - 5% or 2 ps

The charge of a capacitor is its capacitance times the voltage between the thresholds, so the charge comparison needs no capacitor run. The timing comparison runs only for an edge whose three charge checks pass. A written value above the driver's largest load, 46.08 fF, is a value error before any run, since a capacitor a thousand times too large would need a run a thousand times too long. Real pins lie below the driver's first load of 0.72 fF, so a value below it is no error. A deck checks that the cell's output sits within 5% of a rail at each edge's start and at the end.

A cell and corner with any check that misses gets one row in ``left_out.txt``, and the merge leaves the cell out of that corner's library. The reports are ``build/SET/reports/playback_CORNER.md``, with the check that used most of its bound at the top, every check, and every side state's driver charge, and ``build/SET/reports/playback_summary.md``, with one line per corner.

Miller report
-------------

The Miller report, ``build/SET/reports/miller_CORNER.md``, gives for each pin and edge the charge under each sensitising state and each holding state at the capacitance slew. Its Miller part is the largest sensitising charge less the largest holding charge, in fF and as a share of ``rise_capacitance`` or ``fall_capacitance``. A pin with no holding state, such as those of XNOR2xp5, BUFx8 and INVx1, has every side state switching the output, and the report says that its Miller part is not defined for that reason. The report carries the temperature note of its corner where there is one.

``tests/test_miller.py`` checks the method on a test cell: an ideal NAND2 whose output switches a whole supply inside its input's 10% to 90% window, with a pin capacitor Cpin and a coupling capacitor Cc between input and output. Between the thresholds the coupling capacitor then takes 1.8 supplies of charge against 0.8 of the input, so the sensitising state reads Cpin + 2.25 Cc, the holding state Cpin + Cc, and the Miller part 1.25 Cc.

Kit capacitance
---------------

The kit's shipped ``rise_capacitance`` and ``fall_capacitance`` are the top of a slew sweep: INVx1_R has no side input, yet its shipped range runs from 0.453 to 0.620 fF. A value that gucap writes at the capacitance slew therefore lies below the shipped one, and its median error takes the whole offset. ``gucap reference`` makes two comparisons at typical, for every pin and edge of the set.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Comparison
     - gucap's value
     - Bound on the median
   * - Written
     - ``rise_capacitance`` or ``fall_capacitance`` as written
     - 25% over the set
   * - Like for like
     - The largest charge over the pin's side states and the seven ``index_1`` slews
     - 25% over the set, and 10% for each flavour

Each error is 100 (gucap - shipped) / shipped, and each median is taken over the absolute errors, so that errors of opposite sign add up rather than cancel. The report also gives the signed medians. The 10% bound per flavour is the locked reference limit for extracted netlists, which these are, since the charge method itself agrees that closely with the shipped values. The report ``build/SET/reports/kit_capacitance_typical.md`` holds every entry, the medians per flavour and over the set and the verdict, beside one histogram of both errors per flavour. The shipped Liberty is read, never copied.

Yosys mapping
-------------

``yosys/map.tcl`` reads one library, synthesises a design and maps it onto the library with ``abc -liberty``. It fails with one line where the library cannot be read, lacks an inverter or a buffer, has a table whose index is longer than its template's, or where a cell of the mapped design comes from outside the library. You run it as ``yosys -q -c yosys/map.tcl`` with the library in ``GUCAP_LIBRARY`` and the design in ``GUCAP_DESIGN``. It turns Yosys's cache of merged libraries off, since that cache kept a library rewritten at the same path.

Two things that abc needs shaped the writer and the sets. abc stops on an assertion at a table whose index is longer than its template's, as a refined grid's is, so the writer gives each table size its own template, named ``delay_template_ROWSxCOLUMNS``. abc also failed on a library without a buffer, so each set holds one.

Timed paths
-----------

``gucap/path.py`` times whole paths in OpenSTA with the merged library and in ngspice at transistor level, and gates each at 10% over the path. This is an accuracy gate: a miss fails CI and never stands on the pending list. Four designs are built.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Design
     - Path
     - Corners and input edges
   * - Four-cell path, ``tests/cases/path4.v``
     - NOR3xp33_R by pin C, XNOR2xp5_R by pin A, OAI211xp5_R by pin B and BUFx8_R, into 15 fF
     - Every corner, a 25 ps input edge, rising and falling
   * - Fan-out path, ``tests/cases/fanout.v``
     - NAND2xp5_R into INVx1_R, whose net drives 16 input pins of ci cells in all three flavours. One of them, XNOR2xp5_L pin B, carries the path on through NOR3xp33_R and BUFx8_R into 15 fF. The other 15 pins end in their cells, each with 1 fF on its output
     - brown_out and cold_start, 20 ps and 80 ps input edges, rising and falling
   * - Fan-out-of-four path, ``tests/cases/fanout4.v``
     - INVx1_R, NAND2xp5_R by pin A, NOR3xp33_R by pin A, XNOR2xp5_R by pin A, OAI211xp5_R by pin A1 and INVx1_R. Each net also drives three pins of the next stage's kind, and the output four INVx1_R pins
     - Every corner, a 20 ps input edge, rising and falling
   * - Slow-net chain, ``tests/cases/chain.v``
     - INVx1_R, NOR3xp33_R by pin A, OAI211xp5_R by pin A1, MAJx2_R by pin B and XNOR2xp5_R by pin A, whose output drives two INVx1_R pins. The nets carry 19, 11, 9 and 7 more pins of the next stage's kind, at the same side state
     - brown_out, an 80 ps input edge, rising and falling

Every load cell has its side inputs at a sensitising state and 1 fF on its output. Both input loads and slews of the first two designs lie off the grids. The fan-out net's own 10% to 90% edge at brown_out is 92 ps falling and 124 ps rising in ngspice, and OpenSTA times that net's edge fast and the INVx1_R stage slow, which over the whole path largely cancel. The chain has no such stage. Three of its nets carry edges of 102 ps to 352 ps in ngspice, on which the pins draw far more charge than their upper range ends, and OpenSTA times each stage that drives one fast.

The chain needs MAJx2_R, which the ci set lacks, so it has a set of its own, ``cells/chain.toml``, built at brown_out only. Its ``corners`` key names the corners that make builds for the set, and ``make checks`` builds it before the tests under ``tests/built/``. Its cells are characterised as in any set, so its library gives them as the full set's does.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Design
     - Worst case
     - Where
   * - Four-cell path
     - +4.20%
     - cold_start, falling input
   * - Fan-out path
     - +2.34%
     - cold_start, 80 ps, rising input
   * - Fan-out-of-four path
     - -2.55%
     - brown_out, rising input
   * - Slow-net chain
     - -9.45%
     - rising input, 436.16 ps against 481.65 ps. The falling input came out -5.75%

The figures come from ``make checks SET=ci`` at commit 9e0920f, and ``reports/paths-ci.md`` holds each report.

A heavier chain misses the bound. With 27 NOR3xp33_R pins in place of 19 on the first net, the rising input came out -10.40%, and with 31 pins, -10.83%. These figures come from a probe on the chain set's library of commit 9e0920f, with the first net of ``tests/cases/chain.v`` widened by hand, and no test runs that case. If your design puts several slow nets in a row at brown_out, time that path in ngspice as well.

The OpenSTA script ``sta/path.tcl`` sets ``sta_cond_default_arcs_enabled`` to 0, puts ``set_case_analysis`` on every side input at the deck's level, and disables with ``set_disable_timing`` the arcs from the tied pins and every false ``when`` arc, since OpenSTA carries the slew of each. Its ``report_edges`` shows the ``when`` arc that each stage takes. The ngspice deck runs every cell of the design, driven by the header's driver waveform, with the arc decks' settings: trap, trtol 0.5, a 2 ps step bound over each input edge's window through the path's settling, and 10 ps elsewhere. Against a 0.25 ps largest step everywhere, every path delay came within 0.022 ps, at five to ten times less CPU. The reports are ``build/SET/reports/path_CORNER.md``, ``fanout_CORNER.md`` and ``fanout4_CORNER.md``, and ``build/chain/reports/chain_brown_out.md``, each with every stage's delay from OpenSTA beside ngspice's.

Sensitivity stage
-----------------

The sensitivity stage, ``make sensitivity SET=...``, follows the Algorithm Driven Transistor sizing thesis, Chapter 4. Its parameters are supply, temperature and process around typical, each at three levels.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Parameter
     - Low
     - Nominal
     - High
   * - Supply
     - 0.9 of nominal
     - nominal, 0.7 V
     - 1.1 of nominal
   * - Temperature
     - -55 C
     - 25 C
     - 125 C
   * - Process
     - ss
     - tt
     - ff

Its figures are every pin's ``rise_capacitance`` and ``fall_capacitance``, and the ``cell_rise`` and ``cell_fall`` of every unconditioned arc, or of each ``when`` arc where a pin has no unconditioned arc, at one reference point fixed before any run: the middle slew of the header's ``index_1``, 40 ps, and the fourth load of the cell's index. Each point simulates that reference point directly, never reading it from a refined table, so a grid that refinement grew differently at each corner cannot move the figure.

The one-at-a-time runs, typical and six perturbations, give each figure's change in percent from typical (Section 4.2). A parameter whose largest change for a figure is below 5% is screened out for it (Section 4.3), and the dominant parameter is the one with the largest change. The correlation matrix takes Pearson's coefficient (Section 4.5, equation 4.2) over the full three-level factorial of 27 points, with process coded -1, 0 and +1 and supply and temperature by value, so the parameters are uncorrelated by construction. A figure missing at any point fails the stage rather than screening the parameter out, and every point outside the shipped libraries' temperatures carries its note.

The points that equal a corner file take its name, so their decks equal the build's and the cache serves them. The report is ``build/SET/reports/sensitivity.md``, with ``sensitivity.csv`` and a heat map ``sensitivity.png`` of the correlation matrix beside it.

On the full set at commit 77b2b50 the stage planned 14,767 runs, took 7,941 from the cache and simulated 6,826 in 51.85 CPU-min. Process dominated 272 of its 276 figures and supply the other 4. ``reports/sensitivity-full.md`` holds that report.

Planted faults
--------------

Each planted fault is a patch or a script under ``tests/faults/`` whose first lines say that it is a deliberate test bug, and a ``[[fault]]`` entry in ``signoff/gucap.toml``. For the three capacitance faults, signoff applies the patch to a copy of the project and its build, runs ``make lib SET=...`` there for the set it judges, and expects ``make consistency SET=...`` to fail with the message that a left-out part has no pending row. That target runs the consistency step alone, the first step of ``make checks``. The copy's make takes every unchanged run from the cache, so a fault simulates only what its patch changes.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Patch
     - What catches it
   * - ``swapped_capacitance``
     - The writer swaps ``rise_capacitance`` and ``fall_capacitance`` on XNOR2xp5 pin B
     - Playback, then the consistency step
   * - ``held_side_inputs``
     - The capacitance stage takes ``rise_capacitance`` and ``fall_capacitance`` over the holding states of a pin that has any. Arcs, path and playback keep their sensitising states
     - Playback, then the consistency step
   * - ``picofarads``
     - The writer's unit says pF while the values stay in fF
     - Playback, then the consistency step
   * - ``doubled_length``
     - ``tests/faults/doubled_length.sh`` copies the kit's netlist and model folders under ``build/``, doubles L of M0 of NAND2xp5_R, the n-channel device on pin A at the foot of the stack, and builds the set that signoff judges with ``PDK_ROOT`` at the copy
     - Signoff's ``arcs``, which simulate the kit's own netlist. In the ci set 12 of NAND2xp5_R's falling delays and slews at typical came out 6.0% to 18.3% over ngspice, ten of them 13.6% or more, against the 5% bound. In the full set 62 items at the five corners came out 5.3% to 51.6% over


Corners
=======

make builds one library for every file of ``corners/``. A corner file that you add is built with the others, and one that you delete takes its outputs with it, since the inputs step records every corner file and the characterise step removes a set's earlier outputs before it runs. A corner file that does not load stops the build at the inputs step with its name. Signoff judges the corners of the locked ``signoff/gucap.limits.toml`` through their entries in ``signoff/cells-SET.toml``, so it does not judge a corner that you add. Where you delete a corner file, ``signoff/cells-SET.toml`` still names that corner's library, so signoff fails on the missing file rather than reading an old one.

A corner file holds four keys, and an unknown or missing key is an error.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``name``
     - The corner's name, which must equal the file's name
   * - ``process``
     - ``tt``, ``ss`` or ``ff``, which selects the model card
   * - ``supply``
     - The supply as a fraction of the header's ``nom_voltage``, from 0.5 to 1.5
   * - ``temperature``
     - The temperature in C

The shipped TT header gives a ``nom_voltage`` of 0.7 V. The shipped TT, SS and FF headers give ``nom_temperature`` as 25 C, 100 C and 0 C, which bound the range that the kit's libraries cover.

.. list-table::
   :header-rows: 1
   :widths: 14 9 12 10 14 41

   * - Corner
     - Process
     - Supply
     - Volts
     - Temperature
     - Temperature note
   * - typical
     - tt
     - 1.00
     - 0.7
     - 25 C
     - none
   * - cold_start
     - tt
     - 1.00
     - 0.7
     - -55 C
     - below the coldest shipped library, outside the models' range
   * - hot_soak
     - tt
     - 1.00
     - 0.7
     - 125 C
     - above the hottest shipped library
   * - brown_out
     - tt
     - 0.90
     - 0.63
     - 25 C
     - none
   * - overdrive
     - tt
     - 1.10
     - 0.77
     - 25 C
     - none

The same corners, with absolute supplies, are the ``[[corner]]`` entries of the locked ``signoff/gucap.limits.toml``. The four mission corners carry ``unlike_kit`` there, because the kit ships no library at those conditions. Signoff compares only typical with the kit's tables. The temperature range follows the Algorithm Driven Transistor sizing thesis, Section 3.5.


Cell sets
=========

A set is a list of full cell names under the key ``cells`` in ``cells/SET.toml``, for example ``cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]``. ``make`` builds a set at every corner file under ``corners/``, or at the corners that the set file's optional key ``corners`` names, as ``cells/chain.toml`` names brown_out alone. The set's name is a plain word of letters, digits, underscores and hyphens, since it names the folder ``build/SET``, the libraries ``gucap_SET_CORNER`` and the file ``signoff/cells-SET.toml``. The names of the folders of ``build/`` that hold no set, ``cache``, ``failed``, ``fault_kit``, ``osdi``, ``runs``, ``signoff`` and ``venv``, are refused too. INVx1 and NAND2xp5 join every set, because ABC cannot map a design without an inverter and a two-input NAND or AND. Yosys 0.69's ``abc -liberty`` also failed on a library without a buffer, so a set needs one of those too, and BUFx8 is in every set. A set file with another key, a cell named twice, a corner without its file or named twice, or no inverter, two-input NAND or buffer is an error before any run.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Set
     - Cells
     - Used by
   * - ci
     - INVx1, NAND2xp5, NOR3xp33, XNOR2xp5, OAI211xp5 and BUFx8 in R, and INVx1, NAND2xp5 and XNOR2xp5 in L and SL (12 cells)
     - ``make test`` and every CI run
   * - full
     - AOI222xp33, MAJx2, XNOR2xp5, OAI211xp5, NOR3xp33, BUFx8, INVx1 and NAND2xp5 in R, L and SL (24 cells)
     - ``make``

``signoff run signoff/gucap.toml`` judges the ci set, and ``-D set=full`` judges the full one.

Cell kinds
----------

gucap takes combinational cells with inputs and one output whose function string parses, as the kit's shipped TT Liberty gives it, and whose every input pin has a sensitising side state. The kit step refuses the other kinds by name before any run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Kind
     - Examples in the kit
   * - Flip-flop (an ``ff`` group)
     - DFFHQNx1, DFFLQx4, DFFASRHQNx1, SDFHx1
   * - Latch (a ``latch`` group)
     - DHLx1, DLLx1
   * - Integrated clock gate (``clock_gating_integrated_cell``)
     - ICGx1, ICGx4DC
   * - Cell with a state table
     - none
   * - Three-state cell (an output with ``three_state``)
     - none
   * - Cell with a bidirectional pin
     - none
   * - Cell with more than one output
     - FAx1, HAxp5
   * - Cell with no output function or no input
     - TIEHIx1, TIELOx1

A cell that the shipped TT Liberty of its flavour does not hold, such as DECAPx1 or TAPCELL, is refused as unknown.

Sign-off configuration of a set
-------------------------------

``signoff/cells-SET.toml`` tells signoff where the set's merged libraries are and which cells they hold. It has one ``[[corner]]`` entry per corner, whose ``name`` is a corner of the locked ``signoff/gucap.limits.toml`` and whose ``lib`` is a list with the path of that corner's merged library, and one ``[library]`` table whose ``cells`` lists the set's cells.

.. code-block:: toml

   [[corner]]
   name = "typical"
   lib = ["build/mine/lib/typical/gucap_mine_typical.lib"]

   [[corner]]
   name = "cold_start"
   lib = ["build/mine/lib/cold_start/gucap_mine_cold_start.lib"]

   [library]
   cells = [
     "INVx1_ASAP7_75t_R",
     "NAND2xp5_ASAP7_75t_R",
     "BUFx8_ASAP7_75t_R",
   ]

A corner left out whole keeps its ``[[corner]]`` entry without ``lib``, and ``gucap consistency`` fails where the two disagree, as `Left-out parts`_ describes.


The pending list
================

``signoff/pending`` lists each part of the specification that is not met yet, one row each. A row is a key, then its reason. Lines that start with ``#`` are comments.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Key
     - Meaning
   * - ``gucap:CHECK`` or ``gucap:CHECK:ITEM``
     - A signoff item of both sets
   * - ``gucap-full:CHECK`` or ``gucap-full:CHECK:ITEM``
     - A signoff item of the full set alone
   * - ``own:PART``
     - A part that gucap owns and signoff does not judge
   * - ``own:settled-holds:CELL/CORNER``
     - The probes of a cell and corner whose bracket's two starts still differ after 1 ms, as ``build/SET/unsettled.txt`` gives them. The reason gives their number, the worst of them and the report that lists them all, ``reports/settled-holds-SET.md``. ``make consistency`` fails where the two disagree

``gucap/pending.py`` reads the list, and ``make pending`` prints it. An accuracy check may stand on the list only as a part that is not built yet, and its row must start its reason with ``not built yet``. Otherwise the command names the row as an accuracy check held as a miss and fails, and ``make test`` fails with it. A missed arc therefore cannot be pending, and its cell is left out instead.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Key name
     - Accuracy checks
   * - ``gucap``, ``gucap-VARIANT`` or ``*``
     - Signoff's ``reference``, and its ``arcs`` items other than capacitance, energy and leakage, which signoff compares only within a factor of 1.35
   * - Any other name
     - Any field of the key, split at colons and slashes, that is ``playback``, ``kit-capacitance`` or ``path``


Special cases
=============

Signoff without a shunt
-----------------------

Signoff's runs start from a DC operating point. Its configuration once put a 10 Gohm shunt on every node so that the operating point converged at -55 C. A shunt sits on every extracted node of a cell, 22 to 54 of them at the rail, so it added 1.5 to 3.8 nA a cell, 3.6 to 72 times a cell's own supply current at typical on INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R and OAI211xp5_ASAP7_75t_R. It also pulled a floating stack node of MAJx2_ASAP7_75t_R about 1.7 ps off its settled level at brown_out. Without a shunt, the operating point failed on OAI211xp5_ASAP7_75t_R at cold_start, and with 1 Tohm still on AOI222xp33_ASAP7_75t_R and MAJx2_ASAP7_75t_L.

``signoff/gucap.toml`` now sets ``options = "itl1=3000"``, ngspice's DC iteration limit, and no shunt. In the CI run at commit 14f046c, ``signoff run signoff/gucap.toml`` on the ci set passed every check, logic on 60 of 60 items and arcs on 1,955 of 1,955, and its four faults were caught, so its last line read ``SIGNOFF PASS gucap-ci``. The timed arcs items closest to their bound used 0.57 of it (NAND2xp5_ASAP7_75t_R at brown_out, slew B to Y rising between points at 240 ps and 1.08 fF, 69.53 ps in the table against 71.57 ps), where the shunted run at commit 94261be's closest used 0.81. ``reports/signoff-ci.md`` gives that run. The same options do not serve the full set yet. ``signoff run signoff/gucap.toml -D set=full`` on the full build at commit eedd85a passed lock, rebuilt, liberty, reference and logic (120 of 120 items), but its operating point failed at cold_start on AOI222xp33_ASAP7_75t_R and MAJx2_ASAP7_75t_R ("Transient op failed, timestep too small"), in its retry deck too, so arcs ended in an error with 11,408 of 11,411 items passed. With ngspice's KLU solver added to the options, MAJx2_ASAP7_75t_R converged, but XNOR2xp5_ASAP7_75t_R and OAI211xp5_ASAP7_75t_R failed at cold_start in both sets. ``signoff/pending`` lists this as ``own:shunt-free-full`` with a reason that starts with ``tool:``.

Temperature notes
-----------------

A run below the coldest shipped library carries the note that it lies outside the models' range. A run above the hottest carries the note that it lies above the hottest shipped library. The note follows each run's own temperature against the shipped headers, not a key of the corner file. It stands in the per-cell JSON as ``note`` and as a comment in the header of every library of that corner, merged ones too.

Left-out parts
--------------

``left_out.txt`` has one row per part left out, with the cell, the corner, the part and the measured error, separated by tabs. The characterise step writes it afresh with the arcs that miss or are missing. The playback step replaces its own rows with one row for each cell and corner whose playback misses, naming the worst miss and the number of misses. The merge reads it and leaves each listed cell out of that corner's library.

A corner whose library would then lack an inverter, a two-input NAND or a buffer is not written at all. The merge says so and adds a row for the corner, with ``*`` in place of the cell. Yosys could not map onto such a library.

Signoff still expects every cell of the set at every corner. For each cell left out, add the row ``gucap:liberty:CELL/CORNER/present`` to ``signoff/pending``, with each error that ``left_out.txt`` gives for it, written as ``PART: ERROR``, in its reason. A corner left out whole takes the row ``gucap-SET:liberty:CORNER/present``, and its ``lib`` entry comes out of ``signoff/cells-SET.toml``, as signoff's models help describes. A cell that only the full set holds takes the key ``gucap-full``.

The consistency step, ``gucap consistency --set SET``, which ``make checks`` runs, holds the two lists in agreement. It fails where a left-out part has no such row, where the row lacks a measured error that ``left_out.txt`` gives, where a row names a part that is not left out, where a cell of both sets takes a key other than ``gucap`` or a cell of one set the key ``gucap``, and where ``signoff/cells-SET.toml`` lists a library for a corner left out whole or none for one that is not. Each set reads only the rows of its own variant and the rows named ``gucap``.

Where signoff measures otherwise
--------------------------------

Signoff compares each written capacitance, within a factor of 1.35, with the charge that its own source delivers over the whole edge and its settling, divided by the swing. gucap takes only the charge between the pin's slew thresholds, as the method above describes. The two differ most where a cell's Miller charge comes late. On BUFx8_ASAP7_75t_R pin A at brown_out the first stage answers late at 0.63 V, so its Miller charge arrives after the pin has passed its threshold. There ``tests/test_signoff_stand_in.py`` finds the written ``fall_capacitance`` of 0.612 fF against 0.602 fF that the pin draws between its thresholds when INVx1_ASAP7_75t_R drives it, and 0.819 fF over the whole edge, 1.34 times the written value. In the sign-off of the CI run at commit 14f046c, signoff's item there put its whole-edge charge of 0.8195 fF at 1.29 times the written ``capacitance`` of 0.6355 fF, the closest of the ci set's capacitance items to the factor.

Failed runs
-----------

A failed run has no default value. It stops the build with a message that names the cell, corner and deck, and its deck and log are kept under ``build/failed/``. The run is not cached, so the next build runs it again.

Bad inputs
----------

gucap checks its inputs before it runs any deck. Each fault below stops the step with one line that starts with ``gucap:`` and names the file, cell, corner or lock, and the step exits with status 2. make then writes no stamp. A failed step that writes under ``build/SET`` removes the set's stamps, per-cell files, merged libraries, reports and ``left_out.txt``, so no later step reads a library of an earlier build. A bad set name and a held lock are refused before anything under ``build/`` changes, so they remove nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Input
     - Check
   * - ``cells/SET.toml``
     - It must parse, hold the key ``cells`` and at most the key ``corners`` beside it, name each cell once by its full name, hold an inverter, a two-input NAND and a buffer, and name each of its corners once with a file under ``corners/``
   * - The set's name
     - A plain word of letters, digits, underscores and hyphens, and no folder of ``build/`` that holds no set. ``SET=sub/mine`` and ``SET=../cells/mine`` are refused
   * - ``corners/NAME.toml``, every file of the folder
     - Its four keys must be present and typed, and its temperature must lie from -55 C to 125 C (below)
   * - Model cards
     - Each must read whole, as `Kit inputs`_ describes. The message names the card and the model that lacks parameters
   * - The kind of each cell
     - Combinational with inputs and one output, as `Cell kinds`_ describes. The message names the cell and its kind
   * - Function strings of the shipped Liberty
     - Each must parse, and each input pin must have a sensitising side state
   * - The build folder, and ``$GUCAP_BUILD``
     - Each must be a folder that gucap can create and write
   * - ``build/SET/lock``
     - No other run that still lives may hold it. The message names the lock and the process that holds it. Wait for that run to end, or remove the lock where that process is no gucap run

An interrupt, such as Ctrl-C during ``make lib``, ends the step with the one line ``gucap: interrupted`` and exit status 130, and the step removes what a failed step removes. gucap blocks SIGINT in the processes it starts, so the pool's workers and their ngspice runs leave the signal to gucap. A worker that the signal reached while it was still starting printed a traceback of its own before. The step does not wait for the runs under way, each of which ends within its own run time. The next ``make lib`` starts that step again, and the cache serves every run that succeeded before the interrupt.

Corner files allow temperatures from -55 C to 125 C. This is the mission range that the Algorithm Driven Transistor sizing thesis, Section 3.5, sets for its optimisation. It already reaches past the kit's shipped libraries, which were made from 0 C to 100 C, and nothing that gucap reads supports the models beyond it. A run at -55 C carries its temperature note, as `Temperature notes`_ describes.
