# Largest-step and hold sweep

540 arc decks and 120 capacitance decks of the ci set's cells at every corner, from `python tests/step_sweep.py` at commit f3e0493. Each deck, with the hold that the build finds for its cell and corner, is compared twice. The first reference is the same deck at a 0.25 ps largest step everywhere but in its holds, with ngspice's own Newton voltage tolerance of 1e-6 V. The second is the same deck with every hold ten times longer.

| Comparison | Entries | Over the bound | Worst |
|---|---|---|---|
| 0.25 ps step, delay and transition | 2160 | 0 | +0.094 ps, rise_transition of NAND2xp5_ASAP7_75t_L overdrive pin B at A=1, 320 ps, 0.36 fF |
| 0.25 ps step, pin charge | 1320 | 0 | +0.092%, rise_capacitance of NAND2xp5_ASAP7_75t_SL typical pin B at A=1, 40 ps, 23.04 fF |
| Ten times the hold, delay and transition | 2160 | 2 | +0.166 ps, rise_transition of NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF |
| Ten times the hold, pin charge | 1320 | 25 | -3.307%, fall_capacitance of OAI211xp5_ASAP7_75t_R cold_start pin B at A1=0 A2=0 C=0, 5 ps, capacitance |

The bounds are 0.1 ps and 0.5% of a charge against the fine step, and 0.1 ps and 0.1% against the longer holds. Its runs took 60.9 CPU-min of ngspice, counting those that an earlier run left in the cache.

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
| NAND2xp5_ASAP7_75t_R hot_soak pin A at B=1, 40 ps, 0.36 fF | rise_transition | 20.4174 | 20.3649 | +0.053 ps |
| NAND2xp5_ASAP7_75t_R hot_soak pin B at A=1, 320 ps, 0.36 fF | rise_transition | 56.7328 | 56.6790 | +0.054 ps |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 0.36 fF | rise_transition | 62.4548 | 62.3703 | +0.085 ps |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 0.36 fF | fall_transition | 46.0235 | 45.9635 | +0.060 ps |
| NAND2xp5_ASAP7_75t_R overdrive pin B at A=1, 320 ps, 0.36 fF | rise_transition | 45.5905 | 45.5347 | +0.056 ps |
| NAND2xp5_ASAP7_75t_R overdrive pin B at A=1, 320 ps, 0.36 fF | fall_transition | 44.1879 | 44.1236 | +0.064 ps |
| NAND2xp5_ASAP7_75t_R overdrive pin A at B=1, 320 ps, 2.88 fF | fall_transition | 78.8276 | 78.7671 | +0.060 ps |
| NOR3xp33_ASAP7_75t_R typical pin A at B=0 C=0, 40 ps, 2.88 fF | fall_transition | 37.9253 | 37.8509 | +0.074 ps |
| NOR3xp33_ASAP7_75t_R typical pin C at A=0 B=0, 320 ps, 0.36 fF | rise_transition | 55.1501 | 55.0969 | +0.053 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 320 ps, 0.36 fF | rise_transition | 55.3725 | 55.3184 | +0.054 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF | fall_transition | 90.0980 | 90.0385 | +0.059 ps |
| NOR3xp33_ASAP7_75t_R hot_soak pin A at B=0 C=0, 320 ps, 0.36 fF | rise_transition | 69.1875 | 69.1210 | +0.066 ps |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 320 ps, 0.36 fF | fall_transition | 58.9005 | 58.8417 | +0.059 ps |
| NOR3xp33_ASAP7_75t_R overdrive pin B at A=0 C=0, 320 ps, 0.36 fF | rise_transition | 55.0967 | 55.0201 | +0.077 ps |
| NOR3xp33_ASAP7_75t_R overdrive pin B at A=0 C=0, 320 ps, 0.36 fF | fall_transition | 48.6614 | 48.6080 | +0.053 ps |
| XNOR2xp5_ASAP7_75t_R typical pin A at B=0, 320 ps, 2.88 fF | fall_transition | 87.9192 | 87.8657 | +0.053 ps |
| XNOR2xp5_ASAP7_75t_R cold_start pin B at A=0, 320 ps, 0.36 fF | fall_transition | 41.2932 | 41.2395 | +0.054 ps |
| XNOR2xp5_ASAP7_75t_R cold_start pin B at A=1, 320 ps, 2.88 fF | rise_transition | 30.0006 | 29.9151 | +0.086 ps |
| XNOR2xp5_ASAP7_75t_R brown_out pin A at B=0, 320 ps, 0.36 fF | rise_transition | 62.7071 | 62.6409 | +0.066 ps |
| XNOR2xp5_ASAP7_75t_R brown_out pin A at B=0, 320 ps, 0.36 fF | fall_transition | 51.5938 | 51.5344 | +0.059 ps |
| XNOR2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 2.88 fF | fall_transition | 53.2794 | 53.2114 | +0.068 ps |
| OAI211xp5_ASAP7_75t_R typical pin B at A1=0 A2=1 C=1, 320 ps, 0.36 fF | rise_transition | 59.3919 | 59.3111 | +0.081 ps |
| OAI211xp5_ASAP7_75t_R typical pin B at A1=0 A2=1 C=1, 320 ps, 0.36 fF | fall_transition | 54.3227 | 54.2574 | +0.065 ps |
| OAI211xp5_ASAP7_75t_R cold_start pin C at A1=0 A2=1 B=1, 320 ps, 0.36 fF | rise_transition | 58.2174 | 58.1477 | +0.070 ps |
| OAI211xp5_ASAP7_75t_R cold_start pin C at A1=0 A2=1 B=1, 320 ps, 0.36 fF | fall_transition | 43.0654 | 43.0029 | +0.063 ps |
| OAI211xp5_ASAP7_75t_R hot_soak pin A1 at A2=0 B=1 C=1, 320 ps, 0.36 fF | rise_transition | 71.8131 | 71.7532 | +0.060 ps |
| OAI211xp5_ASAP7_75t_R hot_soak pin A1 at A2=0 B=1 C=1, 320 ps, 0.36 fF | fall_transition | 72.3016 | 72.2455 | +0.056 ps |
| OAI211xp5_ASAP7_75t_R brown_out pin A1 at A2=0 B=1 C=1, 40 ps, 0.36 fF | rise_transition | 28.6308 | 28.5733 | +0.057 ps |
| OAI211xp5_ASAP7_75t_R brown_out pin B at A1=1 A2=0 C=1, 320 ps, 0.36 fF | rise_transition | 72.7922 | 72.7165 | +0.076 ps |
| OAI211xp5_ASAP7_75t_R brown_out pin B at A1=1 A2=0 C=1, 320 ps, 0.36 fF | fall_transition | 60.5530 | 60.4889 | +0.064 ps |
| OAI211xp5_ASAP7_75t_R overdrive pin C at A1=1 A2=0 B=1, 320 ps, 0.36 fF | rise_transition | 59.9216 | 59.8555 | +0.066 ps |
| OAI211xp5_ASAP7_75t_R overdrive pin C at A1=1 A2=0 B=1, 320 ps, 0.36 fF | fall_transition | 48.2811 | 48.2018 | +0.079 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 5 ps, 46.08 fF | fall_transition | 49.6173 | 49.5637 | +0.054 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 40 ps, 46.08 fF | fall_transition | 49.6851 | 49.6294 | +0.056 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 320 ps, 5.76 fF | rise_transition | 25.5439 | 25.4872 | +0.057 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 320 ps, 46.08 fF | fall_transition | 57.9135 | 57.8398 | +0.074 ps |
| BUFx8_ASAP7_75t_R hot_soak pin A at none, 320 ps, 5.76 fF | rise_transition | 28.8892 | 28.8089 | +0.080 ps |
| BUFx8_ASAP7_75t_R hot_soak pin A at none, 320 ps, 5.76 fF | fall_transition | 29.8940 | 29.8254 | +0.069 ps |
| BUFx8_ASAP7_75t_R hot_soak pin A at none, 320 ps, 46.08 fF | rise_transition | 75.2843 | 75.2256 | +0.059 ps |
| BUFx8_ASAP7_75t_R overdrive pin A at none, 320 ps, 5.76 fF | rise_transition | 23.0352 | 22.9600 | +0.075 ps |
| INVx1_ASAP7_75t_L typical pin A at none, 320 ps, 0.72 fF | rise_transition | 48.9038 | 48.8215 | +0.082 ps |
| INVx1_ASAP7_75t_L typical pin A at none, 320 ps, 5.76 fF | fall_transition | 96.3812 | 96.3275 | +0.054 ps |
| INVx1_ASAP7_75t_L cold_start pin A at none, 40 ps, 5.76 fF | fall_transition | 38.3852 | 38.3321 | +0.053 ps |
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
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=0, 320 ps, 2.88 fF | fall_transition | 71.4946 | 71.4427 | +0.052 ps |
| XNOR2xp5_ASAP7_75t_L overdrive pin B at A=0, 320 ps, 0.36 fF | rise_transition | 61.6267 | 61.5690 | +0.058 ps |
| XNOR2xp5_ASAP7_75t_L overdrive pin B at A=1, 320 ps, 2.88 fF | fall_transition | 38.1281 | 38.0695 | +0.059 ps |
| INVx1_ASAP7_75t_SL cold_start pin A at none, 320 ps, 0.72 fF | rise_transition | 48.4276 | 48.3413 | +0.086 ps |
| INVx1_ASAP7_75t_SL cold_start pin A at none, 320 ps, 0.72 fF | fall_transition | 47.1982 | 47.1340 | +0.064 ps |
| INVx1_ASAP7_75t_SL brown_out pin A at none, 40 ps, 5.76 fF | fall_transition | 40.5840 | 40.5309 | +0.053 ps |
| INVx1_ASAP7_75t_SL brown_out pin A at none, 320 ps, 0.72 fF | fall_transition | 55.2022 | 55.1228 | +0.079 ps |
| INVx1_ASAP7_75t_SL overdrive pin A at none, 40 ps, 5.76 fF | fall_transition | 38.3360 | 38.2821 | +0.054 ps |
| NAND2xp5_ASAP7_75t_SL typical pin A at B=1, 40 ps, 2.88 fF | rise_transition | 39.8817 | 39.8299 | +0.052 ps |
| NAND2xp5_ASAP7_75t_SL cold_start pin B at A=1, 320 ps, 0.36 fF | rise_transition | 49.7083 | 49.6283 | +0.080 ps |
| NAND2xp5_ASAP7_75t_SL cold_start pin B at A=1, 320 ps, 0.36 fF | fall_transition | 48.4493 | 48.3964 | +0.053 ps |
| NAND2xp5_ASAP7_75t_SL brown_out pin B at A=1, 320 ps, 0.36 fF | rise_transition | 59.9679 | 59.9099 | +0.058 ps |
| XNOR2xp5_ASAP7_75t_SL cold_start pin A at B=1, 5 ps, 2.88 fF | rise_transition | 20.3720 | 20.3170 | +0.055 ps |
| XNOR2xp5_ASAP7_75t_SL cold_start pin B at A=0, 320 ps, 0.36 fF | rise_transition | 61.1095 | 61.0479 | +0.062 ps |
| XNOR2xp5_ASAP7_75t_SL hot_soak pin A at B=1, 320 ps, 0.36 fF | fall_transition | 26.7345 | 26.6793 | +0.055 ps |
| XNOR2xp5_ASAP7_75t_SL brown_out pin A at B=1, 320 ps, 2.88 fF | rise_transition | 32.0632 | 32.0123 | +0.051 ps |
| XNOR2xp5_ASAP7_75t_SL brown_out pin A at B=1, 320 ps, 2.88 fF | fall_transition | 39.8146 | 39.7464 | +0.068 ps |

## Entries over half the bound of the longer holds

| Deck | Figure | As built | With longer holds | Gap |
|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_R typical pin A at B=0, 5 ps, capacitance | rise_capacitance | 0.3890 | 0.3899 | -0.245% |
| NAND2xp5_ASAP7_75t_R cold_start pin A at B=0, 320 ps, capacitance | rise_capacitance | 0.3876 | 0.3883 | -0.166% |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 5 ps, 0.36 fF | rise_capacitance | 0.4004 | 0.4006 | -0.051% |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 5 ps, 23.04 fF | rise_capacitance | 0.4040 | 0.4042 | -0.052% |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 40 ps, 2.88 fF | rise_capacitance | 0.4278 | 0.4281 | -0.064% |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 0.36 fF | rise_capacitance | 0.5012 | 0.5016 | -0.062% |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 23.04 fF | rise_capacitance | 0.4327 | 0.4330 | -0.068% |
| NAND2xp5_ASAP7_75t_R brown_out pin B at A=0, 320 ps, capacitance | rise_capacitance | 0.2852 | 0.2862 | -0.327% |
| NAND2xp5_ASAP7_75t_R overdrive pin A at B=0, 5 ps, capacitance | rise_capacitance | 0.4020 | 0.4028 | -0.218% |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 5 ps, 2.88 fF | cell_rise | 40.6189 | 40.6765 | -0.058 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 5 ps, 2.88 fF | fall_capacitance | 0.4012 | 0.4026 | -0.333% |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 40 ps, 0.36 fF | fall_capacitance | 0.4159 | 0.4167 | -0.204% |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 40 ps, 2.88 fF | cell_rise | 50.1349 | 50.2261 | -0.091 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 40 ps, 2.88 fF | fall_capacitance | 0.4269 | 0.4285 | -0.382% |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 320 ps, 0.36 fF | cell_rise | 54.7295 | 54.7872 | -0.058 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 320 ps, 0.36 fF | rise_transition | 55.3725 | 55.2841 | +0.088 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 320 ps, 0.36 fF | fall_capacitance | 0.4864 | 0.4874 | -0.209% |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF | cell_rise | 102.2499 | 102.3820 | -0.132 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF | rise_transition | 107.4684 | 107.3024 | +0.166 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF | fall_capacitance | 0.4972 | 0.4989 | -0.337% |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=1 B=0, 5 ps, capacitance | fall_capacitance | 0.3677 | 0.3706 | -0.782% |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=1 B=1, 320 ps, capacitance | fall_capacitance | 0.3743 | 0.3756 | -0.347% |
| XNOR2xp5_ASAP7_75t_R cold_start pin A at B=0, 5 ps, 0.36 fF | rise_capacitance | 0.8569 | 0.8580 | -0.127% |
| XNOR2xp5_ASAP7_75t_R cold_start pin B at A=1, 40 ps, 0.36 fF | fall_capacitance | 0.9305 | 0.9202 | +1.114% |
| XNOR2xp5_ASAP7_75t_R cold_start pin A at B=0, 40 ps, 2.88 fF | rise_capacitance | 0.8668 | 0.8680 | -0.138% |
| XNOR2xp5_ASAP7_75t_R cold_start pin B at A=0, 320 ps, 0.36 fF | rise_capacitance | 0.8455 | 0.8465 | -0.119% |
| XNOR2xp5_ASAP7_75t_R cold_start pin B at A=1, 320 ps, 2.88 fF | fall_capacitance | 0.8243 | 0.8149 | +1.150% |
| XNOR2xp5_ASAP7_75t_R cold_start pin A at B=0, 320 ps, 23.04 fF | rise_capacitance | 0.8692 | 0.8703 | -0.126% |
| XNOR2xp5_ASAP7_75t_R cold_start pin B at A=0, 320 ps, capacitance | rise_capacitance | 0.8453 | 0.8463 | -0.122% |
| OAI211xp5_ASAP7_75t_R cold_start pin A1 at A2=0 B=1 C=1, 5 ps, 2.88 fF | fall_capacitance | 0.3859 | 0.3862 | -0.069% |
| OAI211xp5_ASAP7_75t_R cold_start pin B at A1=0 A2=0 C=0, 5 ps, capacitance | rise_capacitance | 0.2860 | 0.2851 | +0.318% |
| OAI211xp5_ASAP7_75t_R cold_start pin B at A1=0 A2=0 C=0, 5 ps, capacitance | fall_capacitance | 0.2899 | 0.2998 | -3.307% |
| OAI211xp5_ASAP7_75t_R cold_start pin B at A1=0 A2=0 C=1, 320 ps, capacitance | rise_capacitance | 0.3691 | 0.3700 | -0.237% |
| NAND2xp5_ASAP7_75t_L cold_start pin B at A=0, 320 ps, capacitance | rise_capacitance | 0.2928 | 0.2934 | -0.175% |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=1, 5 ps, 0.36 fF | fall_capacitance | 0.8743 | 0.8642 | +1.168% |
| XNOR2xp5_ASAP7_75t_L cold_start pin A at B=0, 5 ps, 2.88 fF | rise_capacitance | 0.9118 | 0.9123 | -0.057% |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=0, 40 ps, 0.36 fF | rise_capacitance | 0.8909 | 0.8914 | -0.053% |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=1, 40 ps, 2.88 fF | cell_fall | 33.3775 | 33.4291 | -0.052 ps |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=1, 40 ps, 2.88 fF | fall_capacitance | 0.9896 | 0.9746 | +1.543% |
| XNOR2xp5_ASAP7_75t_L cold_start pin A at B=0, 40 ps, 23.04 fF | rise_capacitance | 0.9093 | 0.9098 | -0.056% |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=0, 320 ps, 2.88 fF | rise_capacitance | 0.8815 | 0.8820 | -0.058% |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=1, 320 ps, 23.04 fF | cell_fall | 151.4060 | 151.4656 | -0.060 ps |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=1, 320 ps, 23.04 fF | fall_capacitance | 0.8938 | 0.8782 | +1.775% |
| XNOR2xp5_ASAP7_75t_L cold_start pin A at B=0, 5 ps, capacitance | rise_capacitance | 0.9152 | 0.9158 | -0.057% |

## What the holds cost and change

The same decks without holds took 2.07 CPU-min of ngspice, and with them 2.34, +13.1%. Each deck has two holds. The largest moves that the holds make are these.

| Deck | Figure | With holds | Without | Move |
|---|---|---|---|---|
| NOR3xp33_ASAP7_75t_R overdrive pin B at A=1 C=1, 5 ps, capacitance | rise_capacitance | 0.3021 | 0.2556 | +18.210% |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 320 ps, 0.36 fF | rise_transition | 59.8379 | 63.2330 | -3.395 ps |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 320 ps, 0.36 fF | cell_rise | 55.3525 | 53.2477 | +2.105 ps |
| OAI211xp5_ASAP7_75t_R cold_start pin C at A1=0 A2=1 B=1, 320 ps, 0.36 fF | fall_transition | 43.0654 | 44.9428 | -1.877 ps |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 0.36 fF | fall_transition | 46.0235 | 47.6893 | -1.666 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 320 ps, 0.36 fF | rise_transition | 55.3725 | 57.0114 | -1.639 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF | rise_transition | 107.4684 | 109.0588 | -1.590 ps |
| OAI211xp5_ASAP7_75t_R brown_out pin B at A1=1 A2=0 C=1, 320 ps, 0.36 fF | fall_transition | 60.5530 | 62.0247 | -1.472 ps |
| NOR3xp33_ASAP7_75t_R typical pin C at A=0 B=0, 320 ps, 0.36 fF | rise_transition | 55.1501 | 56.5246 | -1.375 ps |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 40 ps, 0.36 fF | cell_rise | 27.3784 | 26.0471 | +1.331 ps |
| NAND2xp5_ASAP7_75t_R cold_start pin A at B=1, 320 ps, 0.36 fF | fall_transition | 37.8492 | 39.1169 | -1.268 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF | cell_rise | 102.2499 | 101.0257 | +1.224 ps |
