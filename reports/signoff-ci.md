# Sign-off of the ci set

This report gives the figures of one CI run of the ci set, `taskset -c 0,1 bash .ci/run` with `HOME` empty on a clean clone of commit 94261be. That run built the set with `make lib SET=ci` from an empty cache, ran `make checks SET=ci` and then `signoff run signoff/gucap.toml`, and took 2,783 s. Each figure below comes from its log or from its `build/signoff/gucap-ci/report.json`.

## Verdict

The last line was `SIGNOFF OPEN gucap-ci (not signed off): 6 passed; open: arcs; not applicable: spec, goals`. The ci set is therefore not signed off.

| Check | Items | Result |
|---|---|---|
| lock | 2 | pass |
| rebuilt | 2 | pass, no entry of the two XNOR2xp5_R samples differs from the build |
| liberty | 200 | pass |
| logic | 60 | pass |
| reference | 1 | pass, median error 3.08% over 9,016 table entries against the kit's TT tables at typical, bound 25% |
| arcs | 1,955 | 1,954 pass, 1 open |
| faults | 4 | pass, in 369 s |
| spec, goals | none | not applicable |

The open item is the capacitance of BUFx8_ASAP7_75t_R pin A at brown_out. Signoff divides the charge of the whole edge and its settling by the swing, 0.82 fF. gucap writes the charge between the pin's slew thresholds, 0.605 fF. The item stands on `signoff/pending` with a reason that starts with `tool:`, and `tests/test_signoff_stand_in.py` checks the written value against INVx1_ASAP7_75t_R driving the pin (0.602 fF).

## Delays and slews

Signoff simulated 920 delay and slew entries on grid points and 920 between them, at all five corners. Every one lay within the arc bound of 5% or 2 ps. The table gives the entries closest to the bound, as the share of the bound that the error used.

| Entry | Table | ngspice | Share of the bound |
|---|---|---|---|
| NOR3xp33_ASAP7_75t_R typical, slew C to Y rise, when !A & !B, grid point at 160 ps and 0.36 fF | 39.71 ps | 38.10 ps | 0.81 |
| NOR3xp33_ASAP7_75t_R brown_out, delay B to Y rise, between points at 120 ps and 0.54 fF | 43.72 ps | 45.28 ps | 0.69 |
| NOR3xp33_ASAP7_75t_R typical, delay C to Y rise, when !A & !B, between points at 60 ps and 1.08 fF | 33.63 ps | 34.99 ps | 0.68 |

The first row lies on a grid point, where gucap's deck and signoff simulate the same state. gucap's own deck at a 0.25 ps largest step gives 39.68 ps there, so the gap lies between the two simulations of that slow input edge, not in the table.

No pin's final check of its refined grid missed the bound, no arc run needed longer windows, and playback missed nothing, so `build/ci/left_out.txt` lists no part.

## Planted faults

| Fault | How it was caught |
|---|---|
| `swapped_capacitance` | `make checks SET=ci` exited with 2 and printed that a left-out part has no pending row |
| `held_side_inputs` | the same |
| `picofarads` | the same |
| `doubled_length` | signoff's arcs, first on NAND2xp5_ASAP7_75t_R A to Y fall when B at typical, 10 ps and 11.52 fF, where the table gave 87.36 ps against ngspice's 76.18 ps (+14.7%) |

The capacitance faults ran `make checks SET=ci` at that commit. Since commit 453f308 they run `make consistency SET=ci`, the same step without the rest of the checks.

## Checks that gucap owns

| Check | Result |
|---|---|
| Playback, 1,150 checks at five corners | no miss, the closest used 77% of its bound (`reports/playback-ci.md`) |
| Consistency | `left_out.txt` empty, and no liberty row of the ci set on the pending list |
| Kit capacitance at typical | median error 16.96% written and 3.34% like for like over 46 pin edges, bound 25%, and like for like 3.13% for R, 3.32% for L and 4.33% for SL, bound 10% each |
| Timed paths | the four-cell path within 2.29% at every corner and the fan-out path within 1.94%, bound 10%, the same figures as `reports/paths-ci.md` gives from another build of the same decks |
| Yosys mapping | the full adder mapped onto every merged library |

The readback check came after that commit. It was first run on the ci build at commit 218f546, where it compared 59,285 values at the five corners and found no disagreement, the largest relative difference 5.0e-6 within its print-rounding bound.
