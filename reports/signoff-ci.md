# Sign-off of the ci set

This report gives the figures of one build and sign-off of the ci set at commit 72e2cb9. The build was `make lib SET=ci`, on eight cores with earlier runs taken from the cache, followed by `signoff run signoff/gucap.toml`. Each figure below comes from that run's `build/signoff/gucap-ci/report.json` or from the per-cell JSON files of the build.

## Verdict

The last line was `SIGNOFF OPEN gucap-ci (not signed off): 4 passed; open: arcs; not applicable: spec, rebuilt, goals, faults`. The ci set is therefore not signed off.

| Check | Items | Result |
|---|---|---|
| lock | 2 | pass |
| liberty | 200 | pass |
| logic | 60 | pass |
| reference | 1 | pass, median error 3.08% against the kit's TT tables at typical, bound 25% |
| arcs | 2195 | 2194 pass, 1 open |
| spec, rebuilt, goals, faults | none | not applicable |

The open item is the capacitance of BUFx8_ASAP7_75t_R pin A at brown_out. Signoff divides the charge of the whole edge and its settling by the swing, 0.82 fF. gucap writes the charge between the pin's slew thresholds, 0.606 fF. The item stands on `signoff/pending` with a reason that starts with `tool:`, and `tests/test_signoff_stand_in.py` checks the written value against INVx1_ASAP7_75t_R driving the pin (0.610 fF).

## Delays and slews

Signoff simulated 1040 delay and slew entries on grid points and 1040 between them, at all five corners. Every one lay within the arc bound of 5% or 2 ps. The table below gives the entries closest to the bound, as the share of the bound that the error used.

| Entry | Table | ngspice | Share of the bound |
|---|---|---|---|
| NOR3xp33_ASAP7_75t_R typical, slew C to Y rise, when !A & !B, grid point | 39.82 ps | 38.10 ps | 0.86 |
| NOR3xp33_ASAP7_75t_R brown_out, delay B to Y rise, between points | 43.68 ps | 45.28 ps | 0.71 |

The first row lies on a grid point, where gucap's deck and signoff simulate the same state. gucap's deck at a 0.25 ps largest step gives 39.68 ps there, so the gap lies between the two simulations of that slow input edge, not in the table.

No pin's final check of its refined grid missed the bound, so `build/ci/left_out.txt` lists no part. One grid grew: XNOR2xp5_ASAP7_75t_R pin B at cold_start gained a load point at 4.32 fF, where the unconditioned arc's table missed the slowest state by more than half the bound.

## Capacitance ranges

At typical, the upper end of `rise_capacitance_range` lies a median of 22% above `rise_capacitance`, and that of `fall_capacitance_range` 26% above `fall_capacitance`. The slowest slews set most of these ends. The largest gap is on OAI211xp5_ASAP7_75t_R pin A2, 52% on the rising edge, set by A1=0 B=1 C=1 at 320 ps.
