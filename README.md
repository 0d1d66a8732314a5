# gucap

gucap characterises ASAP7 standard cells in ngspice and writes Liberty for the mission corners that the kit's shipped libraries leave out. These are cold start at -55 C, hot soak at 125 C, brown-out at 90% of the nominal 0.7 V supply and overdrive at 110% of it. A typical corner at 25 C and the nominal supply is built beside them. Every number in a written library comes from ngspice runs on the kit's own netlists and BSIM-CMG models.

## What you need

| Need | Where gucap finds it |
|---|---|
| ngspice 45, built with OSDI | `PATH` |
| openvaf, which compiles the arc decks' step bound | `PATH` |
| OpenSTA's `sta`, which times the checks' paths | `PATH` |
| The ASAP7 kit (netlists, model cards, `bsimcmg.osdi`) | `$PDK_ROOT/asap7` |
| The flow's ASAP7 platform files (shipped Liberty, LEF) | `$FLOW_HOME/platforms/asap7` |
| Python 3.11 with the packages in `requirements.txt` | `build/venv/bin/python`, which make creates, or set `PYTHON` |
| `signoff`, which judges the written libraries | `PATH` |

## Commands

```
make                 # the main job: the full first set at all five corners
make lib SET=ci      # the quick route: the ci set of 12 cells at all five corners
make test            # unit tests, the ci set, the checks that gucap owns, sign-off, then the pending list
```

`make` writes one merged library per corner to `build/full/lib/CORNER/gucap_full_CORNER.lib`. `make test` builds the ci set, runs the checks that gucap owns and `signoff run signoff/gucap.toml` on it, prints `signoff/pending`, and fails where a pending row holds an accuracy check as a measured miss. The checks also build the chain set, the cells of a chain of slow nets at brown_out only, and time that chain.

## How long it takes

| Command | Wall time | Run that measured it |
|---|---|---|
| `make` | 1 h 51 min on five workers, 701 CPU-min of ngspice counted at first cost | the full set with the capacitance runs of commit ae4d511, from a cache that held the ci set's runs and MAJx2_R's; the capacitance slew of commit 9e0920f then took 16 CPU-min more |
| `make lib SET=ci` | 28 min 52 s on two cores, 54.7 CPU-min of ngspice | the ci set in the CI run at commit 913412c, with nothing in the cache |
| `make test` | 54 min 18 s on two cores, from a clean clone with nothing in the cache, and 89 min 45 s on a slower host | `taskset -c 0,1 bash .ci/run` at commits 913412c and 0716b75 |

A second `make` simulates nothing that it has run before, since the cache serves every deck whose text and included files are unchanged, in this folder or in a copy of it.

The last line that `signoff` prints decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands on `signoff/pending`, so a passing `make test` with that verdict is not a sign-off.

## Documents

- `doc/guide.rst` is the user guide. It covers the design, normal operation, the method, the corners, the cell sets and the pending list.
- `doc/design_review.rst` lists each design review finding with its fix, the test or run that covers it, and whether it is built.
- `reports/` holds short reports of named builds and runs. Each names the make target and the commit that made it.
- `liberty/` holds small Liberty samples that `make lib SET=ci` and `make` generate. Signoff compares them with the ones each build writes.
