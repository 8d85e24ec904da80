# fcota: verdict (the layout's rows in view layout)

Made by `bash .ci/run` on a clean clone of f7db0c7 (2026-12-18, empty HOME, taskset -c 0,1; 42 min 16 s), at commit f7db0c7; gathered by `noble-settle report fcota`.

## verdict.txt

```
row                    view corner figure     value                      limit    verdict  note
a_swing_p              pre  tt_typ a_2p       3294                       min 1000 pass     
a_swing_p              pre  tt_wcs a_2p       3294                       min 1000 pass     
a_swing_p              pre  tt_bcs a_2p       3294                       min 1000 pass     
a_swing_p              pre  ss_typ a_2p       3133                       min 1000 pass     
a_swing_p              pre  ss_wcs a_2p       3133                       min 1000 pass     
a_swing_p              pre  ss_bcs a_2p       3133                       min 1000 pass     
a_swing_p              pre  ff_typ a_2p       3430                       min 1000 pass     
a_swing_p              pre  ff_wcs a_2p       3430                       min 1000 pass     
a_swing_p              pre  ff_bcs a_2p       3430                       min 1000 pass     
a_swing_n              pre  tt_typ a_2n       3294                       min 1000 pass     
a_swing_n              pre  tt_wcs a_2n       3294                       min 1000 pass     
a_swing_n              pre  tt_bcs a_2n       3294                       min 1000 pass     
a_swing_n              pre  ss_typ a_2n       3133                       min 1000 pass     
a_swing_n              pre  ss_wcs a_2n       3133                       min 1000 pass     
a_swing_n              pre  ss_bcs a_2n       3133                       min 1000 pass     
a_swing_n              pre  ff_typ a_2n       3430                       min 1000 pass     
a_swing_n              pre  ff_wcs a_2n       3430                       min 1000 pass     
a_swing_n              pre  ff_bcs a_2n       3430                       min 1000 pass     
area_stretch           pre  tt_typ pred.area_ota 9.036e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  tt_wcs pred.area_ota 9.036e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  tt_bcs pred.area_ota 9.036e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ss_typ pred.area_ota 9.036e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ss_wcs pred.area_ota 9.036e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ss_bcs pred.area_ota 9.036e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ff_typ pred.area_ota 9.036e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ff_wcs pred.area_ota 9.036e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ff_bcs pred.area_ota 9.036e-09                  max 0.04e-6 pass     stretch row: gates nothing
agree:a_0~pred.a0      pre  tt_typ a_0        5672 vs 5536               rel 0.35 pass     
agree:a_0~pred.a0      pre  tt_wcs a_0        5672 vs 5536               rel 0.35 pass     
agree:a_0~pred.a0      pre  tt_bcs a_0        5672 vs 5536               rel 0.35 pass     
agree:a_0~pred.a0      pre  ss_typ a_0        5383 vs 5199               rel 0.35 pass     
agree:a_0~pred.a0      pre  ss_wcs a_0        5383 vs 5199               rel 0.35 pass     
agree:a_0~pred.a0      pre  ss_bcs a_0        5383 vs 5199               rel 0.35 pass     
agree:a_0~pred.a0      pre  ff_typ a_0        5913 vs 5817               rel 0.35 pass     
agree:a_0~pred.a0      pre  ff_wcs a_0        5913 vs 5817               rel 0.35 pass     
agree:a_0~pred.a0      pre  ff_bcs a_0        5913 vs 5817               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  tt_typ a_1p       5336 vs 5419               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  tt_wcs a_1p       5336 vs 5419               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  tt_bcs a_1p       5336 vs 5419               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ss_typ a_1p       5060 vs 5089               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ss_wcs a_1p       5060 vs 5089               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ss_bcs a_1p       5060 vs 5089               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ff_typ a_1p       5566 vs 5695               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ff_wcs a_1p       5566 vs 5695               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ff_bcs a_1p       5566 vs 5695               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  tt_typ a_1n       5336 vs 5419               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  tt_wcs a_1n       5336 vs 5419               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  tt_bcs a_1n       5336 vs 5419               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ss_typ a_1n       5060 vs 5089               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ss_wcs a_1n       5060 vs 5089               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ss_bcs a_1n       5060 vs 5089               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ff_typ a_1n       5566 vs 5695               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ff_wcs a_1n       5566 vs 5695               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ff_bcs a_1n       5566 vs 5695               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  tt_typ a_2p       3294 vs 4406               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  tt_wcs a_2p       3294 vs 4406               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  tt_bcs a_2p       3294 vs 4406               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ss_typ a_2p       3133 vs 4149               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ss_wcs a_2p       3133 vs 4149               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ss_bcs a_2p       3133 vs 4149               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ff_typ a_2p       3430 vs 4616               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ff_wcs a_2p       3430 vs 4616               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ff_bcs a_2p       3430 vs 4616               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  tt_typ a_2n       3294 vs 4406               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  tt_wcs a_2n       3294 vs 4406               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  tt_bcs a_2n       3294 vs 4406               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ss_typ a_2n       3133 vs 4149               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ss_wcs a_2n       3133 vs 4149               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ss_bcs a_2n       3133 vs 4149               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ff_typ a_2n       3430 vs 4616               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ff_wcs a_2n       3430 vs 4616               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ff_bcs a_2n       3430 vs 4616               rel 0.35 pass     
agree:idd_op~pred.idd  pre  tt_typ idd_op     0.000102 vs 0.0001018      rel 0.05 pass     
agree:idd_op~pred.idd  pre  tt_wcs idd_op     0.000102 vs 0.0001018      rel 0.05 pass     
agree:idd_op~pred.idd  pre  tt_bcs idd_op     0.000102 vs 0.0001018      rel 0.05 pass     
agree:idd_op~pred.idd  pre  ss_typ idd_op     0.0001014 vs 0.0001013     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ss_wcs idd_op     0.0001014 vs 0.0001013     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ss_bcs idd_op     0.0001014 vs 0.0001013     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ff_typ idd_op     0.0001026 vs 0.0001023     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ff_wcs idd_op     0.0001026 vs 0.0001023     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ff_bcs idd_op     0.0001026 vs 0.0001023     rel 0.05 pass     
switch_phases          pre  SA1    gate       mmsa1n nmos gate phi1, mmsa1p pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          pre  SB1    gate       mmsb1 nmos gate phi1       phase nmos PHI1 pass     
switch_phases          pre  SC1    gate       mmsc1n nmos gate phi2, mmsc1p pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          pre  SD1    gate       mmsd1 nmos gate phi2       phase nmos PHI2 pass     
switch_phases          pre  SA2    gate       mmsa2n nmos gate phi1, mmsa2p pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          pre  SB2    gate       mmsb2 nmos gate phi1       phase nmos PHI1 pass     
switch_phases          pre  SC2    gate       mmsc2n nmos gate phi2, mmsc2p pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          pre  SD2    gate       mmsd2 nmos gate phi2       phase nmos PHI2 pass     
switch_phases          pre  unlisted gate       none                       phase every clock-gated device in a named switch pass     
layout_drc             layout fcota  report     clean                      report clean pass     
layout_lvs             layout fcota  report     pass                       report pass pass     
ring_check             layout fcota  report     pass                       report pass pass     
area_layout            layout fcota  area       1.09e-08                   max 0.04e-6 pass     stretch row: gates nothing
```

## measured figures, pre

| figure | tt_typ | tt_wcs | tt_bcs | ss_typ | ss_wcs | ss_bcs | ff_typ | ff_wcs | ff_bcs |
|---|---|---|---|---|---|---|---|---|---|
| idd_op | 0.000102 | 0.000102 | 0.000102 | 0.0001014 | 0.0001014 | 0.0001014 | 0.0001026 | 0.0001026 | 0.0001026 |
| a_0 | 5672 | 5672 | 5672 | 5383 | 5383 | 5383 | 5913 | 5913 | 5913 |
| a_1p | 5336 | 5336 | 5336 | 5060 | 5060 | 5060 | 5566 | 5566 | 5566 |
| a_1n | 5336 | 5336 | 5336 | 5060 | 5060 | 5060 | 5566 | 5566 | 5566 |
| a_2p | 3294 | 3294 | 3294 | 3133 | 3133 | 3133 | 3430 | 3430 | 3430 |
| a_2n | 3294 | 3294 | 3294 | 3133 | 3133 | 3133 | 3430 | 3430 | 3430 |

