# Sign-off of the ci set

This report gives the figures of one CI run of the ci set, `taskset -c 0,1 bash .ci/run` with `HOME` empty and `CI=true` on a clean clone of commit ff8a958. That run built the set with `make lib SET=ci` from an empty cache, ran `make checks SET=ci` and then `signoff run signoff/gucap.toml`, and took 2,856 s while a full build kept the other six cores of the machine busy. Each figure below comes from its log or from its `build/signoff/gucap-ci/report.json`.

Every edge of gucap's decks in this run started after a hold at its vector, and signoff ran without a node shunt, with `itl1=3000` in its `[spice]` options.

## Verdict

The last line was `SIGNOFF OPEN gucap-ci (not signed off): 6 passed; open: arcs; not applicable: spec, goals`. The ci set is therefore not signed off.

| Check | Items | Result |
|---|---|---|
| lock | 2 | pass |
| rebuilt | 2 | pass, the two XNOR2xp5_R samples within the rebuilt bound of the build |
| liberty | 200 | pass |
| logic | 60 | pass, in 88 s without a shunt |
| reference | 1 | pass, median error 3.08% against the kit's TT tables at typical, bound 25% |
| arcs | 1,955 | 1,954 pass, 1 open |
| faults | 4 | pass, in 455 s |
| spec, goals | none | not applicable |

The open item is the capacitance of BUFx8_ASAP7_75t_R pin A at brown_out. Signoff divides the charge of the whole edge and its settling by the swing, 0.8195 fF. gucap writes the charge between the pin's slew thresholds, 0.6048 fF. The item stands on `signoff/pending` with a reason that starts with `tool:`, and `tests/test_signoff_stand_in.py` checks the written value against INVx1_ASAP7_75t_R driving the pin.

## Delays and slews

Signoff simulated 920 delay and slew entries on grid points and 920 between them, at all five corners. Every one lay within the arc bound of 5% or 2 ps. The table gives the entries closest to the bound, as the share of the bound that the error used.

| Entry | Table | ngspice | Share of the bound |
|---|---|---|---|
| NAND2xp5_ASAP7_75t_R brown_out, slew B to Y rise, between points at 240 ps and 1.08 fF | 69.53 ps | 71.57 ps | 0.57 |
| NAND2xp5_ASAP7_75t_R typical, slew B to Y rise when A, between points at 240 ps and 1.08 fF | 61.03 ps | 62.77 ps | 0.56 |
| INVx1_ASAP7_75t_R typical, slew A to Y fall, between points at 240 ps and 2.16 fF | 57.48 ps | 59.12 ps | 0.55 |
| INVx1_ASAP7_75t_L cold_start, delay A to Y fall, between points at 240 ps and 17.28 fF | 107.4 ps | 110.4 ps | 0.55 |

In the CI run at commit 94261be, with the second edge one window after the first and signoff's 10 Gohm shunt, the closest entry used 0.81 of the bound (NOR3xp33_ASAP7_75t_R typical, slew C to Y rise at 160 ps and 0.36 fF), and the next two 0.69 and 0.68, both on NOR3xp33_ASAP7_75t_R. All three came down, and no grid point is now among the closest.

## gucap's own checks in the same run

| Check | Result |
|---|---|
| Playback | 1,150 checks, none missed |
| Kit capacitance at typical | median error 16.13% for written values and 4.23% like for like, over 46 pin edges, bound 25% |
| Four-cell path, every corner | worst OpenSTA +3.68% against ngspice (cold_start, 25 ps, falling input), bound 10% |
| Fan-out path, brown_out and cold_start | worst OpenSTA +2.15% against ngspice (cold_start, 80 ps, rising input), bound 10% |
| Sensitivity stage | 4,261 runs, 3,167 of them simulated in 10.02 CPU-min |

The path decks still start their second edge one window after the first, without a hold, while the libraries now come from settled edges. The four-cell path's worst error rose from 2.29% to 3.68% with that change.

## Planted faults

| Fault | How it was caught |
|---|---|
| `swapped_capacitance` | `make consistency SET=ci` failed on a left-out part that has no pending row |
| `held_side_inputs` | the same |
| `picofarads` | the same |
| `doubled_length` | signoff's arcs, first on NAND2xp5_ASAP7_75t_R A to Y fall when B at typical, 10 ps and 11.52 fF, where the table gave 87.54 ps against ngspice's 76.23 ps (+14.8%) |
