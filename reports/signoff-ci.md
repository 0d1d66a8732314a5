# Sign-off of the ci set

This report gives the figures of one build and sign-off of the ci set at commit b4431e2. The build was `make lib SET=ci` and `make checks SET=ci`, on six cores, with the characterise runs taken from the cache of a build at commit b296822, whose decks are the same. The sign-off was `signoff run signoff/gucap.toml`. Each figure below comes from that run's `build/signoff/gucap-ci/report.json` or from the build's own reports.

## Verdict

The last line was `SIGNOFF OPEN gucap-ci (not signed off): 5 passed; open: arcs; not applicable: spec, rebuilt, goals`. The ci set is therefore not signed off.

| Check | Items | Result |
|---|---|---|
| lock | 2 | pass |
| liberty | 200 | pass |
| logic | 60 | pass |
| reference | 1 | pass, median error 3.08% against the kit's TT tables at typical, bound 25% |
| arcs | 1955 | 1954 pass, 1 open |
| faults | 3 | pass: each planted fault made `make checks SET=ci` fail with the message that a left-out part has no pending row |
| spec, rebuilt, goals | none | not applicable |

The open item is the capacitance of BUFx8_ASAP7_75t_R pin A at brown_out. Signoff divides the charge of the whole edge and its settling by the swing, 0.82 fF. gucap writes the charge between the pin's slew thresholds, 0.605 fF. The item stands on `signoff/pending` with a reason that starts with `tool:`, and `tests/test_signoff_stand_in.py` checks the written value against INVx1_ASAP7_75t_R driving the pin (0.602 fF).

## Delays and slews

Signoff simulated 920 delay and slew entries on grid points and 920 between them, at all five corners. Every one lay within the arc bound of 5% or 2 ps. The table gives the entries closest to the bound, as the share of the bound that the error used, beside the same entries of the build at commit 125cd50, before the arc decks bounded their step.

| Entry | Table | ngspice | Share of the bound | At 125cd50 |
|---|---|---|---|---|
| NOR3xp33_ASAP7_75t_R typical, slew C to Y rise, when !A & !B, grid point at 160 ps and 0.36 fF | 39.71 ps | 38.10 ps | 0.81 | 39.82 ps, 0.86 |
| NOR3xp33_ASAP7_75t_R brown_out, delay B to Y rise, between points | 43.72 ps | 45.28 ps | 0.69 | 43.68 ps, 0.70 |

The first row lies on a grid point, where gucap's deck and signoff simulate the same state. gucap's own deck at a 0.25 ps largest step gives 39.68 ps there, so the gap lies between the two simulations of that slow input edge, not in the table.

No pin's final check of its refined grid missed the bound, no window's drift passed its limit, and playback missed nothing, so `build/ci/left_out.txt` lists no part.

## Checks that gucap owns

| Check | Result |
|---|---|
| Playback, 1,150 checks at five corners | no miss; the closest used 77% of its bound (`reports/playback-ci.md`) |
| Consistency | `left_out.txt` empty, and no liberty row of the ci set on the pending list |
| Two-stage OpenSTA case | the net's load is the receiver's upper range end, and the XNOR2xp5_R stage matches its `when B` table within 0.0001 ps |
| Capacitance mutants | each of the 115 written `rise_capacitance` values scaled by 1.25 is caught by playback |
