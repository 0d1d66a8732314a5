# Sign-off of the ci set

This report gives the figures of one CI run of the ci set, `taskset -c 0,1 bash .ci/run` with `HOME` empty and `CI=true` on a clean clone of commit 14f046c. That run built the set with `make lib SET=ci` from an empty cache, ran `make checks SET=ci` and then `signoff run signoff/gucap.toml`, and exited 0. A full build of the full set kept five other cores of the machine busy meanwhile. Each figure below comes from that run's log or from signoff's `build/signoff/gucap-ci/report.json`.

Every edge of gucap's decks in this run started after a hold at its vector, and signoff ran without a node shunt, with `itl1=3000` in its `[spice]` options. Each capacitance run took the pin's edge at INVx1_ASAP7_75t_R's transition into the header's second load, with the cell at its own second load.

## Verdict

The last line was `SIGNOFF PASS gucap-ci: 7 passed; not applicable: spec, goals`. The ci set is signed off.

| Check | Items | Result |
|---|---|---|
| lock | 2 | pass |
| rebuilt | 2 | pass, the two XNOR2xp5_R samples within the rebuilt bound of the build |
| liberty | 200 | pass |
| logic | 60 | pass, in 54 s without a shunt |
| reference | 1 | pass, median error 3.08% against the kit's TT tables at typical, bound 25% |
| arcs | 1,955 | pass |
| faults | 4 | pass, in 328 s |
| spec, goals | none | not applicable |

## Delays and slews

Signoff simulated 920 delay and slew entries on grid points and 920 between them, at all five corners. Every one lay within the arc bound of 5% or 2 ps. The table gives the entries closest to the bound, as the share of the bound that the error used.

| Entry | Table | ngspice | Share of the bound |
|---|---|---|---|
| NAND2xp5_ASAP7_75t_R brown_out, slew B to Y rise, between points at 240 ps and 1.08 fF | 69.53 ps | 71.57 ps | 0.57 |
| NAND2xp5_ASAP7_75t_R typical, slew B to Y rise when A, between points at 240 ps and 1.08 fF | 61.03 ps | 62.77 ps | 0.56 |
| INVx1_ASAP7_75t_R typical, slew A to Y fall, between points at 240 ps and 2.16 fF | 57.48 ps | 59.12 ps | 0.55 |
| INVx1_ASAP7_75t_L cold_start, delay A to Y fall, between points at 240 ps and 17.28 fF | 107.4 ps | 110.4 ps | 0.55 |

## Capacitance

Signoff compares each written `capacitance` within a factor of 1.35 with the charge that its own source delivers over the whole edge and its settling, divided by the swing. All 115 items passed. The three closest to the factor were all BUFx8_ASAP7_75t_R pin A, whose first stage's Miller charge comes after the pin has passed its slew threshold.

| Item | Written | Signoff's charge over the swing | Ratio |
|---|---|---|---|
| brown_out | 0.6355 fF | 0.8195 to 0.8198 fF | 1.29 |
| cold_start | 0.6503 fF | 0.8340 to 0.8349 fF | 1.28 |
| typical | 0.6642 fF | 0.8390 to 0.8398 fF | 1.26 |

## gucap's own checks in the same run

| Check | Result |
|---|---|
| Playback | 1,150 checks on the ci set and 160 on the chain set, none missed |
| Kit capacitance at typical | median error 14.42% for written values and 4.16% like for like, over 46 pin edges, bound 25% |
| Four-cell path, every corner | worst OpenSTA +4.45% against ngspice (cold_start, 25 ps, falling input), bound 10% |
| Fan-out path, brown_out and cold_start | worst OpenSTA +2.91% against ngspice (cold_start, 80 ps, rising input), bound 10% |
| Fan-out-of-four path, every corner | worst OpenSTA -1.83% against ngspice (brown_out, 20 ps, rising input), bound 10% |
| Slow-net chain, brown_out | worst OpenSTA -9.03% against ngspice (80 ps, rising input), bound 10% |
| Readback | 59,345 values at five corners, no disagreement |
| Sensitivity stage | 8,367 runs, 7,909 of them simulated in 14.32 CPU-min |

The chain set took 719 runs in 3.81 CPU-min, those of MAJx2_ASAP7_75t_R at brown_out, and 2,988 from the ci build's cache. The path decks still start their second edge one window after the first, without a hold.

## Planted faults

| Fault | How it was caught |
|---|---|
| `swapped_capacitance` | `make consistency SET=ci` failed on a left-out part that has no pending row |
| `held_side_inputs` | the same |
| `picofarads` | the same |
| `doubled_length` | signoff's arcs, first on NAND2xp5_ASAP7_75t_R A to Y fall when B at typical, 10 ps and 11.52 fF, where the table gave 87.55 ps against ngspice's 76.23 ps (+14.8%) |
