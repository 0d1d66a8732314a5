# Largest-step sweep

540 arc decks and 120 capacitance decks of the ci set's cells at every corner, each against the same deck at a 0.25 ps largest step, from `python tests/step_sweep.py` at commit b4431e2.

| Figure | Entries | Over the bound | Worst |
|---|---|---|---|
| Delay and transition | 2160 | 0 | +0.098 ps, rise_transition of NOR3xp33_ASAP7_75t_R overdrive pin B at A=0 C=0, 320 ps, 0.36 fF |
| Pin charge | 1320 | 0 | +0.100%, rise_capacitance of NAND2xp5_ASAP7_75t_SL typical pin B at A=1, 40 ps, 23.04 fF |

Its runs took 25.4 CPU-min of ngspice, counting those that an earlier run left in the cache.

## Entries over half the bound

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
| NAND2xp5_ASAP7_75t_R cold_start pin A at B=1, 320 ps, 0.36 fF | fall_transition | 39.1169 | 39.0587 | +0.058 ps |
| NAND2xp5_ASAP7_75t_R hot_soak pin A at B=1, 40 ps, 0.36 fF | rise_transition | 20.4174 | 20.3649 | +0.053 ps |
| NAND2xp5_ASAP7_75t_R hot_soak pin B at A=1, 320 ps, 0.36 fF | rise_transition | 56.7328 | 56.6790 | +0.054 ps |
| NAND2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 0.36 fF | rise_transition | 62.4548 | 62.3703 | +0.085 ps |
| NAND2xp5_ASAP7_75t_R overdrive pin B at A=1, 320 ps, 0.36 fF | rise_transition | 45.5905 | 45.5347 | +0.056 ps |
| NAND2xp5_ASAP7_75t_R overdrive pin B at A=1, 320 ps, 0.36 fF | fall_transition | 44.1879 | 44.1236 | +0.064 ps |
| NAND2xp5_ASAP7_75t_R overdrive pin A at B=1, 320 ps, 2.88 fF | fall_transition | 79.0778 | 79.0250 | +0.053 ps |
| NOR3xp33_ASAP7_75t_R typical pin A at B=0 C=0, 40 ps, 2.88 fF | fall_transition | 37.9253 | 37.8510 | +0.074 ps |
| NOR3xp33_ASAP7_75t_R typical pin C at A=0 B=0, 320 ps, 0.36 fF | rise_transition | 56.5246 | 56.4733 | +0.051 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 5 ps, 0.36 fF | rise_transition | 17.5337 | 17.4721 | +0.062 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin B at A=0 C=0, 320 ps, 0.36 fF | rise_transition | 57.0114 | 56.9424 | +0.069 ps |
| NOR3xp33_ASAP7_75t_R cold_start pin C at A=0 B=0, 320 ps, 2.88 fF | fall_transition | 90.0980 | 90.0386 | +0.059 ps |
| NOR3xp33_ASAP7_75t_R hot_soak pin A at B=0 C=0, 320 ps, 0.36 fF | rise_transition | 69.1875 | 69.1210 | +0.066 ps |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 40 ps, 0.36 fF | rise_transition | 27.1166 | 27.0659 | +0.051 ps |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 320 ps, 0.36 fF | rise_transition | 63.2329 | 63.1686 | +0.064 ps |
| NOR3xp33_ASAP7_75t_R brown_out pin C at A=0 B=0, 320 ps, 0.36 fF | fall_transition | 58.9005 | 58.8417 | +0.059 ps |
| NOR3xp33_ASAP7_75t_R overdrive pin B at A=0 C=0, 320 ps, 0.36 fF | rise_transition | 55.1266 | 55.0286 | +0.098 ps |
| NOR3xp33_ASAP7_75t_R overdrive pin B at A=0 C=0, 320 ps, 0.36 fF | fall_transition | 48.6614 | 48.6080 | +0.053 ps |
| XNOR2xp5_ASAP7_75t_R cold_start pin B at A=1, 320 ps, 2.88 fF | rise_transition | 30.0006 | 29.9151 | +0.086 ps |
| XNOR2xp5_ASAP7_75t_R hot_soak pin A at B=1, 320 ps, 0.36 fF | rise_transition | 18.4315 | 18.3805 | +0.051 ps |
| XNOR2xp5_ASAP7_75t_R brown_out pin A at B=0, 320 ps, 0.36 fF | rise_transition | 63.0439 | 62.9897 | +0.054 ps |
| XNOR2xp5_ASAP7_75t_R brown_out pin A at B=0, 320 ps, 0.36 fF | fall_transition | 52.6685 | 52.6135 | +0.055 ps |
| XNOR2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 2.88 fF | rise_transition | 40.1112 | 40.0501 | +0.061 ps |
| XNOR2xp5_ASAP7_75t_R brown_out pin A at B=1, 320 ps, 2.88 fF | fall_transition | 53.2794 | 53.2114 | +0.068 ps |
| OAI211xp5_ASAP7_75t_R typical pin B at A1=0 A2=1 C=1, 320 ps, 0.36 fF | rise_transition | 59.3919 | 59.3111 | +0.081 ps |
| OAI211xp5_ASAP7_75t_R typical pin B at A1=0 A2=1 C=1, 320 ps, 0.36 fF | fall_transition | 54.8698 | 54.8163 | +0.054 ps |
| OAI211xp5_ASAP7_75t_R cold_start pin C at A1=0 A2=1 B=1, 320 ps, 0.36 fF | rise_transition | 58.2174 | 58.1477 | +0.070 ps |
| OAI211xp5_ASAP7_75t_R hot_soak pin A1 at A2=0 B=1 C=1, 320 ps, 0.36 fF | rise_transition | 71.8135 | 71.7535 | +0.060 ps |
| OAI211xp5_ASAP7_75t_R hot_soak pin A1 at A2=0 B=1 C=1, 320 ps, 0.36 fF | fall_transition | 72.3016 | 72.2455 | +0.056 ps |
| OAI211xp5_ASAP7_75t_R brown_out pin B at A1=1 A2=0 C=1, 320 ps, 0.36 fF | rise_transition | 72.4106 | 72.3526 | +0.058 ps |
| OAI211xp5_ASAP7_75t_R brown_out pin B at A1=1 A2=0 C=1, 320 ps, 0.36 fF | fall_transition | 62.0247 | 61.9541 | +0.071 ps |
| OAI211xp5_ASAP7_75t_R overdrive pin A1 at A2=0 B=1 C=1, 5 ps, 0.36 fF | rise_transition | 18.3190 | 18.2664 | +0.053 ps |
| OAI211xp5_ASAP7_75t_R overdrive pin C at A1=1 A2=0 B=1, 320 ps, 0.36 fF | rise_transition | 59.7502 | 59.6562 | +0.094 ps |
| OAI211xp5_ASAP7_75t_R overdrive pin C at A1=1 A2=0 B=1, 320 ps, 0.36 fF | fall_transition | 48.8790 | 48.8079 | +0.071 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 5 ps, 46.08 fF | fall_transition | 49.6184 | 49.5637 | +0.055 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 40 ps, 46.08 fF | fall_transition | 49.6851 | 49.6294 | +0.056 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 320 ps, 5.76 fF | rise_transition | 25.5439 | 25.4872 | +0.057 ps |
| BUFx8_ASAP7_75t_R typical pin A at none, 320 ps, 46.08 fF | fall_transition | 57.9135 | 57.8398 | +0.074 ps |
| BUFx8_ASAP7_75t_R hot_soak pin A at none, 320 ps, 5.76 fF | rise_transition | 28.8892 | 28.8089 | +0.080 ps |
| BUFx8_ASAP7_75t_R hot_soak pin A at none, 320 ps, 5.76 fF | fall_transition | 29.8940 | 29.8254 | +0.069 ps |
| BUFx8_ASAP7_75t_R hot_soak pin A at none, 320 ps, 46.08 fF | rise_transition | 75.2843 | 75.2256 | +0.059 ps |
| BUFx8_ASAP7_75t_R overdrive pin A at none, 320 ps, 5.76 fF | rise_transition | 23.0352 | 22.9600 | +0.075 ps |
| INVx1_ASAP7_75t_L typical pin A at none, 320 ps, 0.72 fF | rise_transition | 48.9038 | 48.8215 | +0.082 ps |
| INVx1_ASAP7_75t_L typical pin A at none, 320 ps, 5.76 fF | fall_transition | 96.3812 | 96.3275 | +0.054 ps |
| INVx1_ASAP7_75t_L cold_start pin A at none, 40 ps, 5.76 fF | fall_transition | 38.3844 | 38.3321 | +0.052 ps |
| INVx1_ASAP7_75t_L cold_start pin A at none, 320 ps, 0.72 fF | rise_transition | 41.0318 | 40.9632 | +0.069 ps |
| INVx1_ASAP7_75t_L cold_start pin A at none, 320 ps, 0.72 fF | fall_transition | 38.8620 | 38.8112 | +0.051 ps |
| INVx1_ASAP7_75t_L hot_soak pin A at none, 40 ps, 0.72 fF | rise_transition | 17.9238 | 17.8556 | +0.068 ps |
| INVx1_ASAP7_75t_L brown_out pin A at none, 320 ps, 0.72 fF | rise_transition | 50.7331 | 50.6633 | +0.070 ps |
| INVx1_ASAP7_75t_L overdrive pin A at none, 320 ps, 0.72 fF | rise_transition | 50.0257 | 49.9549 | +0.071 ps |
| NAND2xp5_ASAP7_75t_L typical pin B at A=1, 320 ps, 0.36 fF | rise_transition | 48.8004 | 48.7458 | +0.055 ps |
| NAND2xp5_ASAP7_75t_L typical pin A at B=1, 320 ps, 2.88 fF | fall_transition | 79.8218 | 79.7717 | +0.050 ps |
| NAND2xp5_ASAP7_75t_L cold_start pin A at B=1, 320 ps, 0.36 fF | fall_transition | 37.2132 | 37.1450 | +0.068 ps |
| NAND2xp5_ASAP7_75t_L hot_soak pin B at A=1, 320 ps, 0.36 fF | rise_transition | 65.9370 | 65.8584 | +0.079 ps |
| NAND2xp5_ASAP7_75t_L brown_out pin A at B=1, 320 ps, 0.36 fF | rise_transition | 52.5273 | 52.4504 | +0.077 ps |
| NAND2xp5_ASAP7_75t_L brown_out pin A at B=1, 320 ps, 0.36 fF | fall_transition | 45.3377 | 45.2786 | +0.059 ps |
| NAND2xp5_ASAP7_75t_L overdrive pin B at A=1, 320 ps, 0.36 fF | rise_transition | 50.9015 | 50.8071 | +0.094 ps |
| XNOR2xp5_ASAP7_75t_L typical pin B at A=0, 320 ps, 0.36 fF | rise_transition | 58.5271 | 58.4726 | +0.054 ps |
| XNOR2xp5_ASAP7_75t_L typical pin B at A=1, 320 ps, 2.88 fF | rise_transition | 30.9557 | 30.8967 | +0.059 ps |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=1, 40 ps, 2.88 fF | rise_transition | 23.2496 | 23.1981 | +0.052 ps |
| XNOR2xp5_ASAP7_75t_L cold_start pin B at A=0, 320 ps, 2.88 fF | rise_transition | 95.9221 | 95.8711 | +0.051 ps |
| XNOR2xp5_ASAP7_75t_L overdrive pin B at A=0, 320 ps, 0.36 fF | rise_transition | 61.6267 | 61.5690 | +0.058 ps |
| XNOR2xp5_ASAP7_75t_L overdrive pin B at A=1, 320 ps, 2.88 fF | fall_transition | 38.1281 | 38.0695 | +0.059 ps |
| INVx1_ASAP7_75t_SL cold_start pin A at none, 320 ps, 0.72 fF | rise_transition | 48.4276 | 48.3413 | +0.086 ps |
| INVx1_ASAP7_75t_SL cold_start pin A at none, 320 ps, 0.72 fF | fall_transition | 47.1982 | 47.1340 | +0.064 ps |
| INVx1_ASAP7_75t_SL brown_out pin A at none, 40 ps, 5.76 fF | fall_transition | 40.5849 | 40.5309 | +0.054 ps |
| INVx1_ASAP7_75t_SL brown_out pin A at none, 320 ps, 0.72 fF | fall_transition | 55.2022 | 55.1228 | +0.079 ps |
| NAND2xp5_ASAP7_75t_SL typical pin A at B=1, 40 ps, 2.88 fF | rise_transition | 39.8818 | 39.8299 | +0.052 ps |
| NAND2xp5_ASAP7_75t_SL cold_start pin B at A=1, 320 ps, 0.36 fF | rise_transition | 49.7083 | 49.6283 | +0.080 ps |
| NAND2xp5_ASAP7_75t_SL cold_start pin B at A=1, 320 ps, 0.36 fF | fall_transition | 48.4493 | 48.3964 | +0.053 ps |
| NAND2xp5_ASAP7_75t_SL brown_out pin B at A=1, 320 ps, 0.36 fF | rise_transition | 59.9679 | 59.9099 | +0.058 ps |
| XNOR2xp5_ASAP7_75t_SL cold_start pin A at B=1, 5 ps, 2.88 fF | rise_transition | 20.3728 | 20.3179 | +0.055 ps |
| XNOR2xp5_ASAP7_75t_SL cold_start pin B at A=0, 320 ps, 0.36 fF | rise_transition | 61.1095 | 61.0479 | +0.062 ps |
| XNOR2xp5_ASAP7_75t_SL hot_soak pin A at B=1, 320 ps, 0.36 fF | fall_transition | 26.7345 | 26.6793 | +0.055 ps |
| XNOR2xp5_ASAP7_75t_SL brown_out pin A at B=1, 320 ps, 2.88 fF | rise_transition | 32.0631 | 32.0123 | +0.051 ps |
| XNOR2xp5_ASAP7_75t_SL brown_out pin A at B=1, 320 ps, 2.88 fF | fall_transition | 39.8156 | 39.7464 | +0.069 ps |
