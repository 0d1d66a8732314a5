# Sign-off of the full set

## Without a shunt, with settled edges

The full set was built with `make lib SET=full` at commit eedd85a from an empty cache on six workers, in 5,831 s, with every edge after its hold and nothing left out. `signoff run signoff/gucap.toml -D set=full` then ran with `options = "itl1=3000"` and no shunt, while the files of commit ff8a958 were in place. It was stopped during its faults, once its arcs had ended in an error, so it gave no verdict.

| Check | Items | Result |
|---|---|---|
| lock | 2 | pass |
| rebuilt | 4 | pass |
| liberty | 380 | pass |
| reference | 1 | pass |
| logic | 120 | pass, in 140 s |
| arcs | 11,411 | error, 11,408 passed |

Signoff's operating point failed at cold_start on AOI222xp33_ASAP7_75t_R (14 runs) and MAJx2_ASAP7_75t_R (24 runs), with "Transient op failed, timestep too small", in its retry deck too. The other item is the BUFx8_ASAP7_75t_R capacitance item that `signoff/pending` holds as a `tool:` row. A second run with `klu` added to the options passed logic on 120 of 120 items, converged on MAJx2_ASAP7_75t_R, and failed the operating point at cold_start on AOI222xp33_ASAP7_75t_R, XNOR2xp5_ASAP7_75t_R and OAI211xp5_ASAP7_75t_R. The same options on the ci set failed on XNOR2xp5_ASAP7_75t_R and OAI211xp5_ASAP7_75t_R, which pass with `itl1=3000` alone. `signoff/pending` lists the full set's shunt-free sign-off as `own:shunt-free-full`.

## With a 10 Gohm shunt, before settled edges


This report gives the verdict of one sign-off of the full set, the 24 cells of `cells/full.toml` at the five corners. The build was `make` at commit c45fb7b, on six cores, with every run taken from the cache of three earlier full builds at commits 02a5d1b, ba9beb8 and 218f546, whose arc and capacitance decks are the same. The sign-off was `signoff run signoff/gucap.toml -D set=full` at commit c45fb7b, on six cores, in 1,481 s. Each figure below comes from that run's `build/signoff/gucap-full/report.json` and the report of its doubled-length fault.

## Verdict

The last line was `SIGNOFF OPEN gucap-full (not signed off): 6 passed; open: arcs; not applicable: spec, goals`. The full set is therefore not signed off.

| Check | Items | Result |
|---|---|---|
| lock | 2 | pass |
| rebuilt | 4 | pass, no entry differs in the two XNOR2xp5_R samples of the ci set and the two MAJx2 samples of the full set |
| liberty | 380 | pass, OpenSTA and Yosys read every merged library |
| reference | 1 | pass, median error 2.52% over 57,036 table entries against the kit's TT tables at typical, bound 25%, XNOR2xp5_ASAP7_75t_R furthest at 3.91% |
| logic | 120 | pass |
| arcs | 11,970 | 11,969 pass, 1 open |
| faults | 4 | pass, each planted in the full set |
| spec, goals | none | not applicable |

The open item is the capacitance of BUFx8_ASAP7_75t_R pin A at brown_out, the same item as in the ci set. It stands on `signoff/pending` with a reason that starts with `tool:`.

## Delays and slews

Signoff simulated 5,820 delay and slew entries on grid points and 5,820 between them, and 330 pin capacitances. Every delay and slew lay within the arc bound of 5% or 2 ps. The entries closest to the bound were these, as the share of the bound that the distance from the table to the nearest simulated state used.

| Entry | Table | ngspice | Share of the bound |
|---|---|---|---|
| AOI222xp33_ASAP7_75t_SL hot_soak, slew C2 to Y fall, unconditioned arc, grid point at 10 ps and 0.36 fF | 24.91 ps | 21.31 to 23.05 ps over the states | 0.93 |
| AOI222xp33_ASAP7_75t_R hot_soak, slew A2 to Y fall, unconditioned arc, grid point at 10 ps and 0.36 fF | 22.01 ps | 18.18 to 20.15 ps over the states | 0.93 |
| AOI222xp33_ASAP7_75t_L hot_soak, slew C1 to Y rise, unconditioned arc, between points at 30 ps and 1.08 fF | 46.14 ps | 36.36 to 44.10 ps over the states | 0.93 |
| MAJx2_ASAP7_75t_R brown_out, delay B to Y fall, when !A & C, grid point at 5 ps and 11.52 fF | 59.06 ps | 61.89 ps | 0.91 |

The first three lie on the unconditioned arc of AOI222xp33, whose table is the largest over states at each point. The fourth lies on a grid point, where gucap's deck and signoff simulate the same state, so its gap of 2.8 ps lies between the two simulations.

## Planted faults in the full set

Each fault built the full set in a copy of the project, with every unchanged run from the cache.

| Fault | How it was caught |
|---|---|
| `swapped_capacitance` | `make consistency SET=full` exited with 2 and printed that a left-out part has no pending row |
| `held_side_inputs` | the same |
| `picofarads` | the same |
| `doubled_length` | signoff's arcs failed 62 delay and slew items of NAND2xp5_ASAP7_75t_R, 12 to 14 at each corner, from +5.3% to +51.6% |

## Left out

Playback and the refinement's final check left no cell and no corner out, so `build/full/left_out.txt` is empty and no `gucap-full` row stands on `signoff/pending`.
