# fcota: pre-layout verdict (no layout yet)

Made by `bash .ci/run` on a clean clone of 633ce7f (2026-12-18, 2 cores with `taskset -c 0,1`, empty HOME; 857 passed, 0 failed, make test 3013 s; the amplifier's benches in CI's short form: the noise bench at tt_typ, ss_wcs and ff_bcs), at commit 633ce7f; gathered by `noble-settle report fcota`.

## verdict.txt

```
row                    view corner figure     value                      limit    verdict  note
a_swing_p              pre  tt_typ a_2p       3302                       min 1000 pass     
a_swing_p              pre  tt_wcs a_2p       3302                       min 1000 pass     
a_swing_p              pre  tt_bcs a_2p       3302                       min 1000 pass     
a_swing_p              pre  ss_typ a_2p       3140                       min 1000 pass     
a_swing_p              pre  ss_wcs a_2p       3140                       min 1000 pass     
a_swing_p              pre  ss_bcs a_2p       3140                       min 1000 pass     
a_swing_p              pre  ff_typ a_2p       3440                       min 1000 pass     
a_swing_p              pre  ff_wcs a_2p       3440                       min 1000 pass     
a_swing_p              pre  ff_bcs a_2p       3440                       min 1000 pass     
a_swing_n              pre  tt_typ a_2n       3302                       min 1000 pass     
a_swing_n              pre  tt_wcs a_2n       3302                       min 1000 pass     
a_swing_n              pre  tt_bcs a_2n       3302                       min 1000 pass     
a_swing_n              pre  ss_typ a_2n       3140                       min 1000 pass     
a_swing_n              pre  ss_wcs a_2n       3140                       min 1000 pass     
a_swing_n              pre  ss_bcs a_2n       3140                       min 1000 pass     
a_swing_n              pre  ff_typ a_2n       3440                       min 1000 pass     
a_swing_n              pre  ff_wcs a_2n       3440                       min 1000 pass     
a_swing_n              pre  ff_bcs a_2n       3440                       min 1000 pass     
area_stretch           pre  tt_typ pred.area_ota 9.013e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  tt_wcs pred.area_ota 9.013e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  tt_bcs pred.area_ota 9.013e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ss_typ pred.area_ota 9.013e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ss_wcs pred.area_ota 9.013e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ss_bcs pred.area_ota 9.013e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ff_typ pred.area_ota 9.013e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ff_wcs pred.area_ota 9.013e-09                  max 0.04e-6 pass     stretch row: gates nothing
area_stretch           pre  ff_bcs pred.area_ota 9.013e-09                  max 0.04e-6 pass     stretch row: gates nothing
agree:a_0~pred.a0      pre  tt_typ a_0        5686 vs 5528               rel 0.35 pass     
agree:a_0~pred.a0      pre  tt_wcs a_0        5686 vs 5528               rel 0.35 pass     
agree:a_0~pred.a0      pre  tt_bcs a_0        5686 vs 5528               rel 0.35 pass     
agree:a_0~pred.a0      pre  ss_typ a_0        5394 vs 5191               rel 0.35 pass     
agree:a_0~pred.a0      pre  ss_wcs a_0        5394 vs 5191               rel 0.35 pass     
agree:a_0~pred.a0      pre  ss_bcs a_0        5394 vs 5191               rel 0.35 pass     
agree:a_0~pred.a0      pre  ff_typ a_0        5929 vs 5809               rel 0.35 pass     
agree:a_0~pred.a0      pre  ff_wcs a_0        5929 vs 5809               rel 0.35 pass     
agree:a_0~pred.a0      pre  ff_bcs a_0        5929 vs 5809               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  tt_typ a_1p       5349 vs 5411               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  tt_wcs a_1p       5349 vs 5411               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  tt_bcs a_1p       5349 vs 5411               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ss_typ a_1p       5070 vs 5081               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ss_wcs a_1p       5070 vs 5081               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ss_bcs a_1p       5070 vs 5081               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ff_typ a_1p       5581 vs 5687               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ff_wcs a_1p       5581 vs 5687               rel 0.35 pass     
agree:a_1p~pred.a_sw1  pre  ff_bcs a_1p       5581 vs 5687               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  tt_typ a_1n       5349 vs 5411               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  tt_wcs a_1n       5349 vs 5411               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  tt_bcs a_1n       5349 vs 5411               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ss_typ a_1n       5070 vs 5081               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ss_wcs a_1n       5070 vs 5081               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ss_bcs a_1n       5070 vs 5081               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ff_typ a_1n       5581 vs 5687               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ff_wcs a_1n       5581 vs 5687               rel 0.35 pass     
agree:a_1n~pred.a_sw1  pre  ff_bcs a_1n       5581 vs 5687               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  tt_typ a_2p       3302 vs 4399               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  tt_wcs a_2p       3302 vs 4399               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  tt_bcs a_2p       3302 vs 4399               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ss_typ a_2p       3140 vs 4142               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ss_wcs a_2p       3140 vs 4142               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ss_bcs a_2p       3140 vs 4142               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ff_typ a_2p       3440 vs 4610               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ff_wcs a_2p       3440 vs 4610               rel 0.35 pass     
agree:a_2p~pred.a_sw2  pre  ff_bcs a_2p       3440 vs 4610               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  tt_typ a_2n       3302 vs 4399               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  tt_wcs a_2n       3302 vs 4399               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  tt_bcs a_2n       3302 vs 4399               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ss_typ a_2n       3140 vs 4142               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ss_wcs a_2n       3140 vs 4142               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ss_bcs a_2n       3140 vs 4142               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ff_typ a_2n       3440 vs 4610               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ff_wcs a_2n       3440 vs 4610               rel 0.35 pass     
agree:a_2n~pred.a_sw2  pre  ff_bcs a_2n       3440 vs 4610               rel 0.35 pass     
agree:idd_op~pred.idd  pre  tt_typ idd_op     0.0001019 vs 0.0001018     rel 0.05 pass     
agree:idd_op~pred.idd  pre  tt_wcs idd_op     0.0001019 vs 0.0001018     rel 0.05 pass     
agree:idd_op~pred.idd  pre  tt_bcs idd_op     0.0001019 vs 0.0001018     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ss_typ idd_op     0.0001013 vs 0.0001014     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ss_wcs idd_op     0.0001013 vs 0.0001014     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ss_bcs idd_op     0.0001013 vs 0.0001014     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ff_typ idd_op     0.0001025 vs 0.0001024     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ff_wcs idd_op     0.0001025 vs 0.0001024     rel 0.05 pass     
agree:idd_op~pred.idd  pre  ff_bcs idd_op     0.0001025 vs 0.0001024     rel 0.05 pass     
switch_phases          pre  SA1    gate       mmsa1n nmos gate phi1, mmsa1p pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          pre  SB1    gate       mmsb1 nmos gate phi1       phase nmos PHI1 pass     
switch_phases          pre  SC1    gate       mmsc1n nmos gate phi2, mmsc1p pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          pre  SD1    gate       mmsd1 nmos gate phi2       phase nmos PHI2 pass     
switch_phases          pre  SA2    gate       mmsa2n nmos gate phi1, mmsa2p pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          pre  SB2    gate       mmsb2 nmos gate phi1       phase nmos PHI1 pass     
switch_phases          pre  SC2    gate       mmsc2n nmos gate phi2, mmsc2p pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          pre  SD2    gate       mmsd2 nmos gate phi2       phase nmos PHI2 pass     
switch_phases          pre  unlisted gate       none                       phase every clock-gated device in a named switch pass
```

## measured figures, pre

| figure | tt_typ | tt_wcs | tt_bcs | ss_typ | ss_wcs | ss_bcs | ff_typ | ff_wcs | ff_bcs |
|---|---|---|---|---|---|---|---|---|---|
| idd_op | 0.0001019 | 0.0001019 | 0.0001019 | 0.0001013 | 0.0001013 | 0.0001013 | 0.0001025 | 0.0001025 | 0.0001025 |
| a_0 | 5686 | 5686 | 5686 | 5394 | 5394 | 5394 | 5929 | 5929 | 5929 |
| a_1p | 5349 | 5349 | 5349 | 5070 | 5070 | 5070 | 5581 | 5581 | 5581 |
| a_1n | 5349 | 5349 | 5349 | 5070 | 5070 | 5070 | 5581 | 5581 | 5581 |
| a_2p | 3302 | 3302 | 3302 | 3140 | 3140 | 3140 | 3440 | 3440 | 3440 |
| a_2n | 3302 | 3302 | 3302 | 3140 | 3140 | 3140 | 3440 | 3440 | 3440 |

