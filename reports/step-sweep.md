# Largest-step and hold sweep

540 arc decks and 120 capacitance decks of the ci set's cells at every corner, from `python tests/step_sweep.py` at commit 14f046c. Each deck, with the holds and the start that the build's bracket proves for its vectors, is compared twice. The first reference is the same deck at a 0.25 ps largest step everywhere but in its holds, with ngspice's own Newton voltage tolerance of 1e-6 V. The second is the same deck with every hold ten times longer.

| Comparison | Entries | Over the bound | Worst |
|---|---|---|---|
| 0.25 ps step, delay and transition | 2160 | 0 | +0.094 ps, rise_transition of NAND2xp5_ASAP7_75t_L overdrive pin B at A=1, 320 ps, 0.36 fF |
| 0.25 ps step, pin charge | 1320 | 1 | -0.984%, fall_capacitance of NOR3xp33_ASAP7_75t_R cold_start pin C at A=1 B=1, 320 ps, capacitance |
| Ten times the hold, delay and transition | 2160 | 0 | +0.032 ps, fall_transition of INVx1_ASAP7_75t_SL hot_soak pin A at none, 40 ps, 5.76 fF |
| Ten times the hold, pin charge | 1320 | 0 | -0.175%, fall_capacitance of XNOR2xp5_ASAP7_75t_L cold_start pin A at B=0, 40 ps, 23.04 fF |

The bounds are 0.1 ps and 0.5% of a charge against the fine step, and 0.1 ps and 0.1% against the longer holds, 0.3% for a charge below the coldest shipped library. 1 references kept the deck's own Newton tolerance, since their operating point failed at ngspice's own. Its runs took 52.2 CPU-min of ngspice, counting those that an earlier run left in the cache.

## Entries over half the bound of the fine step

| Deck | Figure | As built | At the fine step | Gap |
|---|---|---|---|---|
| INVx1_ASAP7_75t_R typical pin A at none, 320 ps, 0.72 fF | rise_transition | 52.5066 | 52.4524 | +0.054 ps |
| INVx1_ASAP7_75t_R cold_start pin A at none, 320 ps, 0.72 fF | rise_transition | 51.4862 | 51.3932 | +0.093 ps |
| INVx1_ASAP7_75t_R cold_start pin A at none, 320 ps, 5.76 fF | fall_transition | 98.0741 | 98.0227 | +0.051 ps |
| INVx1_ASAP7_75t_R hot_soak pin A at none, 40 ps, 0.72 fF | rise_transition | 19.4973 | 19.4441 | +0.053 ps |
| INVx1_ASAP7_75t_R hot_soak pin A at none, 320 ps, 0.72 fF | fall_transition | 54.1395 | 54.0737 | +0.066 ps |
| INVx1_ASAP7_75t_R brown_out pin A at none, 40 ps, 0.72 fF | rise_transition | 18.9937 | 18.9396 | +0.054 ps |
| INVx1_ASAP7_75t_R brown_out pin A at none, 320 ps, 0.72 fF | fall_transition | 53.3768 | 53.3154 | +0.061 ps |
| INVx1_ASAP7_75t_R overdrive pin A at none, 320 ps, 0.72 fF | rise_transition | 46.8827 | 46.7990 | +0.084 ps |
| INVx1_ASAP7_75t_R overdrive pin A at none, 320 ps, 0.72 fF | fall_transition | 43.7766 | 43.7189 | +0.058 ps |
| NAND2xp5_ASAP7_75t_R typical pin B at A=1, 320 ps, 0.36 fF | rise_transition | 50.4997 | 50.4374 | +0.062 ps |
| NAND2xp5_ASAP7_75t_R typical pin A at B=1, 320 ps, 2.88 fF | fall_transition | 84.6606 | 84.6105 | +0.050 ps |
| NAND2xp5_ASAP7_75t_R hot_soak pin A at B=1, 40 ps, 0.36 fF | rise_transition | 20.4174 | 20.3649 | +0.053 ps |
| NAND2xp5_ASAP7_75t_R hot_soak pin B at A=1, 320 ps, 0.36 fF | rise_transition | 56.7328 | 56.6790 | +0.054 ps |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 0.36 fF | rise_transition | 62.4548 | 62.3703 | +0.085 ps |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 0.36 fF | fall_transition | 45.9877 | 45.9296 | +0.058 ps |
| NAND2xp5_ASAP7_75t_R overdrive pin B at A=1, 320 ps, 0.36 fF | rise_transition | 45.5905 | 45.5347 | +0.056 ps |
| NAND2xp5_ASAP7_75t_R overdrive pin B at A=1, 320 ps, 0.36 fF | fall_transition | 44.1879 | 44.1236 | +0.064 ps |
| NAND2xp5_ASAP7_75t_R overdrive pin A at B=1, 320 ps, 2.88 fF | fall_transition | 78.8235 | 78.7635 | +0.060 ps |
| NOR3xp33_ASAP7_75t_R typical pin A at B=0 C=0, 40 ps, 2.88 fF | fall_transition | 37.9253 | 37.8509 | +0.074 ps |
| NOR3xp33_ASAP7_75t_R typical pin C at A=0 B=0, 320 ps, 0.36 fF | rise_transition | 55.1501 | 55.0970 | +0.053 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 5 ps, 0.36 fF | rise_transition | 17.5325 | 17.4709 | +0.062 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 320 ps, 0.36 fF | rise_transition | 55.2837 | 55.2295 | +0.054 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF | fall_transition | 90.0980 | 90.0385 | +0.059 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=1 B=1, 320 ps, capacitance | fall_capacitance | 0.3849 | 0.3888 | -0.984% |
| NOR3xp33_ASAP7_75t_R hot_soak pin A at B=0 C=0, 320 ps, 0.36 fF | rise_transition | 69.1875 | 69.1211 | +0.066 ps |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 320 ps, 0.36 fF | fall_transition | 58.9005 | 58.8417 | +0.059 ps |
| NOR3xp33_ASAP7_75t_R overdrive pin B at A=0 C=0, 320 ps, 0.36 fF | rise_transition | 55.0868 | 55.0202 | +0.067 ps |
| NOR3xp33_ASAP7_75t_R overdrive pin B at A=0 C=0, 320 ps, 0.36 fF | fall_transition | 48.6614 | 48.6080 | +0.053 ps |
| XNOR2xp5_ASAP7_75t_R cold_start pin B at A=0, 320 ps, 0.36 fF | fall_transition | 41.2924 | 41.2386 | +0.054 ps |
| XNOR2xp5_ASAP7_75t_R cold_start pin B at A=1, 320 ps, 2.88 fF | rise_transition | 30.0006 | 29.9151 | +0.086 ps |
| XNOR2xp5_ASAP7_75t_R brown_out pin A at B=0, 320 ps, 0.36 fF | rise_transition | 62.7083 | 62.6421 | +0.066 ps |
| XNOR2xp5_ASAP7_75t_R brown_out pin A at B=0, 320 ps, 0.36 fF | fall_transition | 51.5935 | 51.5346 | +0.059 ps |
| XNOR2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 2.88 fF | fall_transition | 53.2794 | 53.2114 | +0.068 ps |
| OAI211xp5_ASAP7_75t_R typical pin B at A1=0 A2=1 C=1, 320 ps, 0.36 fF | rise_transition | 59.3919 | 59.3111 | +0.081 ps |
| OAI211xp5_ASAP7_75t_R typical pin B at A1=0 A2=1 C=1, 320 ps, 0.36 fF | fall_transition | 54.3230 | 54.2571 | +0.066 ps |
| OAI211xp5_ASAP7_75t_R cold_start pin C at A1=0 A2=1 B=1, 320 ps, 0.36 fF | rise_transition | 58.2174 | 58.1477 | +0.070 ps |
| OAI211xp5_ASAP7_75t_R cold_start pin C at A1=0 A2=1 B=1, 320 ps, 0.36 fF | fall_transition | 43.0671 | 43.0052 | +0.062 ps |
| OAI211xp5_ASAP7_75t_R hot_soak pin A1 at A2=0 B=1 C=1, 320 ps, 0.36 fF | rise_transition | 71.8131 | 71.7532 | +0.060 ps |
| OAI211xp5_ASAP7_75t_R hot_soak pin A1 at A2=0 B=1 C=1, 320 ps, 0.36 fF | fall_transition | 72.3016 | 72.2455 | +0.056 ps |
| OAI211xp5_ASAP7_75t_R brown_out pin A1 at A2=0 B=1 C=1, 40 ps, 0.36 fF | rise_transition | 28.6307 | 28.5738 | +0.057 ps |
| OAI211xp5_ASAP7_75t_R brown_out pin B at A1=1 A2=0 C=1, 320 ps, 0.36 fF | rise_transition | 72.7908 | 72.7150 | +0.076 ps |
| OAI211xp5_ASAP7_75t_R brown_out pin B at A1=1 A2=0 C=1, 320 ps, 0.36 fF | fall_transition | 60.5518 | 60.4881 | +0.064 ps |
| OAI211xp5_ASAP7_75t_R overdrive pin C at A1=1 A2=0 B=1, 320 ps, 0.36 fF | rise_transition | 59.9203 | 59.8550 | +0.065 ps |
| OAI211xp5_ASAP7_75t_R overdrive pin C at A1=1 A2=0 B=1, 320 ps, 0.36 fF | fall_transition | 48.2813 | 48.2016 | +0.080 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 5 ps, 46.08 fF | fall_transition | 49.6174 | 49.5637 | +0.054 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 40 ps, 46.08 fF | fall_transition | 49.6851 | 49.6294 | +0.056 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 320 ps, 5.76 fF | rise_transition | 25.5439 | 25.4872 | +0.057 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 320 ps, 46.08 fF | fall_transition | 57.9135 | 57.8398 | +0.074 ps |
| BUFx8_ASAP7_75t_R hot_soak pin A at none, 40 ps, 5.76 fF | rise_transition | 16.7355 | 16.6819 | +0.054 ps |
| BUFx8_ASAP7_75t_R hot_soak pin A at none, 320 ps, 5.76 fF | rise_transition | 28.8892 | 28.8089 | +0.080 ps |
| BUFx8_ASAP7_75t_R hot_soak pin A at none, 320 ps, 5.76 fF | fall_transition | 29.8940 | 29.8254 | +0.069 ps |
| BUFx8_ASAP7_75t_R hot_soak pin A at none, 320 ps, 46.08 fF | rise_transition | 75.2843 | 75.2256 | +0.059 ps |
| BUFx8_ASAP7_75t_R overdrive pin A at none, 320 ps, 5.76 fF | rise_transition | 23.0352 | 22.9600 | +0.075 ps |
| INVx1_ASAP7_75t_L typical pin A at none, 320 ps, 0.72 fF | rise_transition | 48.9038 | 48.8215 | +0.082 ps |
| INVx1_ASAP7_75t_L typical pin A at none, 320 ps, 5.76 fF | fall_transition | 96.3812 | 96.3275 | +0.054 ps |
| INVx1_ASAP7_75t_L cold_start pin A at none, 40 ps, 5.76 fF | fall_transition | 38.3851 | 38.3321 | +0.053 ps |
| INVx1_ASAP7_75t_L cold_start pin A at none, 320 ps, 0.72 fF | rise_transition | 41.0318 | 40.9632 | +0.069 ps |
| INVx1_ASAP7_75t_L cold_start pin A at none, 320 ps, 0.72 fF | fall_transition | 38.8620 | 38.8112 | +0.051 ps |
| INVx1_ASAP7_75t_L hot_soak pin A at none, 40 ps, 0.72 fF | rise_transition | 17.9238 | 17.8556 | +0.068 ps |
| INVx1_ASAP7_75t_L brown_out pin A at none, 320 ps, 0.72 fF | rise_transition | 50.7331 | 50.6633 | +0.070 ps |
| INVx1_ASAP7_75t_L overdrive pin A at none, 320 ps, 0.72 fF | rise_transition | 50.0257 | 49.9549 | +0.071 ps |
| NAND2xp5_ASAP7_75t_L typical pin B at A=1, 320 ps, 0.36 fF | rise_transition | 48.8004 | 48.7458 | +0.055 ps |
| NAND2xp5_ASAP7_75t_L typical pin A at B=1, 320 ps, 2.88 fF | fall_transition | 79.7246 | 79.6732 | +0.051 ps |
| NAND2xp5_ASAP7_75t_L cold_start pin A at B=1, 320 ps, 0.36 fF | fall_transition | 37.1602 | 37.0884 | +0.072 ps |
| NAND2xp5_ASAP7_75t_L hot_soak pin B at A=1, 320 ps, 0.36 fF | rise_transition | 65.9370 | 65.8584 | +0.079 ps |
| NAND2xp5_ASAP7_75t_L brown_out pin A at B=1, 320 ps, 0.36 fF | rise_transition | 52.5273 | 52.4504 | +0.077 ps |
| NAND2xp5_ASAP7_75t_L brown_out pin A at B=1, 320 ps, 0.36 fF | fall_transition | 45.2794 | 45.2119 | +0.067 ps |
| NAND2xp5_ASAP7_75t_L overdrive pin B at A=1, 320 ps, 0.36 fF | rise_transition | 50.9015 | 50.8071 | +0.094 ps |
| XNOR2xp5_ASAP7_75t_L typical pin B at A=0, 320 ps, 0.36 fF | rise_transition | 58.5271 | 58.4726 | +0.054 ps |
| XNOR2xp5_ASAP7_75t_L typical pin B at A=1, 320 ps, 2.88 fF | rise_transition | 30.9573 | 30.8989 | +0.058 ps |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=0, 320 ps, 2.88 fF | rise_transition | 95.9221 | 95.8711 | +0.051 ps |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=0, 320 ps, 2.88 fF | fall_transition | 71.4945 | 71.4428 | +0.052 ps |
| XNOR2xp5_ASAP7_75t_L overdrive pin B at A=0, 320 ps, 0.36 fF | rise_transition | 61.6267 | 61.5690 | +0.058 ps |
| XNOR2xp5_ASAP7_75t_L overdrive pin B at A=1, 320 ps, 2.88 fF | fall_transition | 38.1281 | 38.0695 | +0.059 ps |
| INVx1_ASAP7_75t_SL cold_start pin A at none, 320 ps, 0.72 fF | rise_transition | 48.4276 | 48.3413 | +0.086 ps |
| INVx1_ASAP7_75t_SL cold_start pin A at none, 320 ps, 0.72 fF | fall_transition | 47.1982 | 47.1340 | +0.064 ps |
| INVx1_ASAP7_75t_SL brown_out pin A at none, 40 ps, 5.76 fF | fall_transition | 40.5835 | 40.5309 | +0.053 ps |
| INVx1_ASAP7_75t_SL brown_out pin A at none, 320 ps, 0.72 fF | fall_transition | 55.2022 | 55.1228 | +0.079 ps |
| INVx1_ASAP7_75t_SL overdrive pin A at none, 40 ps, 5.76 fF | fall_transition | 38.3360 | 38.2821 | +0.054 ps |
| NAND2xp5_ASAP7_75t_SL typical pin A at B=1, 40 ps, 2.88 fF | rise_transition | 39.8818 | 39.8299 | +0.052 ps |
| NAND2xp5_ASAP7_75t_SL cold_start pin B at A=1, 320 ps, 0.36 fF | rise_transition | 49.7083 | 49.6283 | +0.080 ps |
| NAND2xp5_ASAP7_75t_SL cold_start pin B at A=1, 320 ps, 0.36 fF | fall_transition | 48.4493 | 48.3964 | +0.053 ps |
| NAND2xp5_ASAP7_75t_SL brown_out pin B at A=1, 320 ps, 0.36 fF | rise_transition | 59.9679 | 59.9099 | +0.058 ps |
| XNOR2xp5_ASAP7_75t_SL cold_start pin B at A=0, 320 ps, 0.36 fF | rise_transition | 61.1095 | 61.0479 | +0.062 ps |
| XNOR2xp5_ASAP7_75t_SL hot_soak pin A at B=1, 320 ps, 0.36 fF | fall_transition | 26.7345 | 26.6793 | +0.055 ps |
| XNOR2xp5_ASAP7_75t_SL brown_out pin A at B=1, 320 ps, 2.88 fF | rise_transition | 32.0632 | 32.0123 | +0.051 ps |
| XNOR2xp5_ASAP7_75t_SL brown_out pin A at B=1, 320 ps, 2.88 fF | fall_transition | 39.8146 | 39.7464 | +0.068 ps |

## Entries over half the bound of the longer holds

| Deck | Figure | As built | With longer holds | Gap |
|---|---|---|---|---|
| XNOR2xp5_ASAP7_75t_L cold_start pin A at B=0, 5 ps, 2.88 fF | fall_capacitance | 0.8982 | 0.8998 | -0.167% |
| XNOR2xp5_ASAP7_75t_L cold_start pin A at B=0, 40 ps, 23.04 fF | fall_capacitance | 0.8964 | 0.8980 | -0.175% |
| XNOR2xp5_ASAP7_75t_L cold_start pin A at B=0, 5 ps, capacitance | fall_capacitance | 0.8996 | 0.9010 | -0.163% |

## What the holds cost and change

The same decks without holds took 1.37 CPU-min of ngspice, and with them 1.92, +40.3%. Each deck holds before each of its two edges, and without holds it starts from the supply ramp. The largest moves that the holds make are these.

| Deck | Figure | With holds | Without | Move |
|---|---|---|---|---|
| NOR3xp33_ASAP7_75t_R overdrive pin B at A=1 C=1, 5 ps, capacitance | rise_capacitance | 0.3022 | 0.2554 | +18.309% |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 320 ps, 0.36 fF | rise_transition | 59.8379 | 63.2330 | -3.395 ps |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 320 ps, 0.36 fF | cell_rise | 55.3525 | 53.2477 | +2.105 ps |
| OAI211xp5_ASAP7_75t_R cold_start pin C at A1=0 A2=1 B=1, 320 ps, 0.36 fF | fall_transition | 43.0671 | 44.9428 | -1.876 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF | rise_transition | 107.3006 | 109.0588 | -1.758 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 320 ps, 0.36 fF | rise_transition | 55.2837 | 57.0114 | -1.728 ps |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 0.36 fF | fall_transition | 45.9877 | 47.6893 | -1.702 ps |
| OAI211xp5_ASAP7_75t_R brown_out pin B at A1=1 A2=0 C=1, 320 ps, 0.36 fF | fall_transition | 60.5518 | 62.0247 | -1.473 ps |
| NOR3xp33_ASAP7_75t_R typical pin C at A=0 B=0, 320 ps, 0.36 fF | rise_transition | 55.1501 | 56.5246 | -1.374 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF | cell_rise | 102.3835 | 101.0257 | +1.358 ps |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 40 ps, 0.36 fF | cell_rise | 27.3786 | 26.0471 | +1.332 ps |
| NAND2xp5_ASAP7_75t_R cold_start pin A at B=1, 320 ps, 0.36 fF | fall_transition | 37.8512 | 39.1169 | -1.266 ps |
