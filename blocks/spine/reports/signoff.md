# spine: signoff

Made by `bash .ci/run` on a clean clone of f7db0c7 (2026-12-18, empty HOME, taskset -c 0,1; 42 min 16 s), at commit f7db0c7; gathered by `noble-settle report spine`.

## signoff.txt

```
signoff of spine
layout      ok
drc         ok
lvs         ok
rings       ok
extract     ok
bench-post  ok
check       ok
```

## drc/drc.txt

```
# DRC of spine (spine.gds) with the kit's KLayout deck (run_drc.py --no_density --antenna)
# report spine_spine_full.lyrdb: 893 rule categories
# rule count
total 0
seconds 22.793
verdict clean
```

## lvs/lvs.txt

```
# LVS summary: the kit's KLayout LVS deck (run_lvs.py, deep mode) and the project's checks
layout    spine.gds (top cell spine)
netlist   spine.spice
kit       pass (read from the deck's log and .lvsdb cross-reference)
pins      declared {VDD VSS VIN VOUT VREF IBIAS PHI1 PHI1B PHI1E PHI2 PHI2B}
subckt    {VDD VSS VIN VOUT VREF IBIAS PHI1 PHI1B PHI1E PHI2 PHI2B}
schematic cap_cmim=1 sg13_hv_nmos=7 sg13_hv_pmos=4
layout    cap_cmim=1 sg13_hv_nmos=7 sg13_hv_pmos=4
verdict   pass
```

## extract/extract.txt

```
# Extraction summary: Magic flat extraction (extract all; ext2spice cthresh 0 rthresh 0)
block     spine
source    spine.gds
netlist   spine.spice
pins      VDD VSS VIN VOUT VREF IBIAS PHI1 PHI1B PHI1E PHI2 PHI2B
cap       X      28.69 fF (parasitic C elements on the net, coupling counted in full)
          to: VSS 18.7, VOUT 5.18, NT 2.34, P 2.33 fF (largest four)
cap       P      17.29 fF (parasitic C elements on the net, coupling counted in full)
          to: VSS 9.81, X 2.33, VOUT 2.22, VIN 1.73 fF (largest four)
cap       VOUT   12.89 fF (parasitic C elements on the net, coupling counted in full)
          to: X 5.18, P 2.22, VSS 2.03, NT 1.37 fF (largest four)
mim       X16 (X-P) w=25.77u l=25.77u ngspice 1000.3 fF, model constants 1000.3 fF, drawn 1000.3 fF; parasitic between its nets 2.33 fF
plate     lone MIM 25.77u x 25.77u: Metal5 727.4 um2, 107.9 um edge; Magic 8.16 fF to substrate, estimate 8.448 fF (eps*A/h + Sakurai-Tamaru edge fringe)
mimdrawn  #0 cell spine_CH at (50.250, 0.575) um: rectangle 25.77 x 25.77 um, area 664.093 um2, perimeter 103.08 um, 400 Vmim
mimshape  X16 (X-P) w*l 664.093 um2 against drawn #0 664.093 um2 (gate 1e-4 0); 2(w+l) 103.08 um against 103.08 um (gate 1e-4 0) (relative, absolute)
op        supply current extracted 7.9625 uA, schematic 7.9625 uA
verdict   pass
```

## verdict.txt

```
row                    view corner figure     value                      limit    verdict  note
tau_agree              pre  tt     tau_err    0.08244                    absmax 0.25 pass     
tau_agree              pre  ss     tau_err    0.08427                    absmax 0.25 pass     
tau_agree              pre  ff     tau_err    0.08107                    absmax 0.25 pass     
pm                     pre  tt     pm         84.58                      min 60   pass     
pm                     pre  ss     pm         84.39                      min 60   pass     
pm                     pre  ff     pm         84.79                      min 60   pass     
idd                    pre  tt     idd        9.995e-06                  max 100e-6 pass     
idd                    pre  ss     idd        9.964e-06                  max 100e-6 pass     
idd                    pre  ff     idd        1.003e-05                  max 100e-6 pass     
offset                 pre  mc     offset     0.001024                   max 5e-3 pass     
agree:tau~tau_fu       pre  tt     tau        1.638e-08 vs 1.887e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ss     tau        1.647e-08 vs 1.899e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ff     tau        1.63e-08 vs 1.881e-08      rel 0.25 pass     
agree:pm~pm_alt        pre  tt     pm         84.58 vs 85.74             abs 5    pass     
agree:pm~pm_alt        pre  ss     pm         84.39 vs 85.52             abs 5    pass     
agree:pm~pm_alt        pre  ff     pm         84.79 vs 85.97             abs 5    pass     
agree:idd_op~idd_avg   pre  tt     idd_op     9.993e-06 vs 9.995e-06     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ss     idd_op     9.963e-06 vs 9.964e-06     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ff     idd_op     1.003e-05 vs 1.003e-05     rel 0.10 pass     
tau_agree              post tt     tau_err    0.04278                    absmax 0.25 pass     
tau_agree              post ss     tau_err    0.04556                    absmax 0.25 pass     
tau_agree              post ff     tau_err    0.04019                    absmax 0.25 pass     
pm                     post tt     pm         84.61                      min 60   pass     
pm                     post ss     pm         84.42                      min 60   pass     
pm                     post ff     pm         84.81                      min 60   pass     
idd                    post tt     idd        9.995e-06                  max 100e-6 pass     
idd                    post ss     idd        9.964e-06                  max 100e-6 pass     
idd                    post ff     idd        1.003e-05                  max 100e-6 pass     
offset                 post mc     offset     0.0007893                  max 5e-3 pass     
agree:tau~tau_fu       post tt     tau        1.7e-08 vs 1.945e-08       rel 0.25 pass     
agree:tau~tau_fu       post ss     tau        1.708e-08 vs 1.958e-08     rel 0.25 pass     
agree:tau~tau_fu       post ff     tau        1.695e-08 vs 1.939e-08     rel 0.25 pass     
agree:pm~pm_alt        post tt     pm         84.61 vs 85.51             abs 5    pass     
agree:pm~pm_alt        post ss     pm         84.42 vs 85.29             abs 5    pass     
agree:pm~pm_alt        post ff     pm         84.81 vs 85.73             abs 5    pass     
agree:idd_op~idd_avg   post tt     idd_op     9.993e-06 vs 9.995e-06     rel 0.10 pass     
agree:idd_op~idd_avg   post ss     idd_op     9.963e-06 vs 9.964e-06     rel 0.10 pass     
agree:idd_op~idd_avg   post ff     idd_op     1.003e-05 vs 1.003e-05     rel 0.10 pass     
switch_phases          pre  S1     gate       mms1n nmos gate phi1, mms1p pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          pre  S2     gate       mms2 nmos gate phi1e       phase nmos PHI1E pass     
switch_phases          pre  S3     gate       mms3n nmos gate phi2, mms3p pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          pre  unlisted gate       none                       phase every clock-gated device in a named switch pass     
switch_phases          post S1     gate       x17 pmos gate phi1b, x20 nmos gate phi1 phase nmos PHI1, pmos PHI1B pass     
switch_phases          post S2     gate       x13 nmos gate phi1e        phase nmos PHI1E pass     
switch_phases          post S3     gate       x9 pmos gate phi2b, x12 nmos gate phi2 phase nmos PHI2, pmos PHI2B pass     
switch_phases          post unlisted gate       none                       phase every clock-gated device in a named switch pass     
layout_drc             layout spine  report     clean                      report clean pass     
layout_lvs             layout spine  report     pass                       report pass pass     
ring_check             layout spine  report     pass                       report pass pass
```

## measured figures, pre

| figure | tt | ss | ff |
|---|---|---|---|
| tau | 1.638e-08 | 1.647e-08 | 1.63e-08 |
| t0_tran | 33.73 | 34.62 | 32.74 |
| t_1k | 33.68 | 34.57 | 32.69 |
| ph0 | -0.329 | -0.3667 | -0.2926 |
| fu | 8.434e+06 | 8.38e+06 | 8.463e+06 |
| pm | 84.58 | 84.39 | 84.79 |
| fu_alt | 8.605e+06 | 8.548e+06 | 8.638e+06 |
| pm_alt | 85.74 | 85.52 | 85.97 |
| idd_op | 9.993e-06 | 9.963e-06 | 1.003e-05 |
| idd_avg | 9.995e-06 | 9.964e-06 | 1.003e-05 |
| idd | 9.995e-06 | 9.964e-06 | 1.003e-05 |
| offset_nom | 0.0009193 | - | - |
| vsamp_nom | 0.003266 | - | - |
| vos_nom | 0.00328 | - | - |
| a_ol_nom | 222.8 | - | - |
| vsamp_pred_nom | 0.003265 | - | - |
| offset_inj | 0.0008535 | - | - |
| offset_t0 | 48.56 | - | - |

Monte Carlo (20 seeds): offset mean 0.0009179 V, sigma 3.524e-05 V, |mean| + 3 sigma 0.001024 V

## measured figures, post

| figure | tt | ss | ff |
|---|---|---|---|
| tau | 1.7e-08 | 1.708e-08 | 1.695e-08 |
| t0_tran | 32.97 | 33.82 | 32.03 |
| t_1k | 35.24 | 36.09 | 34.28 |
| ph0 | -0.4054 | -0.45 | -0.362 |
| fu | 8.181e+06 | 8.129e+06 | 8.208e+06 |
| pm | 84.61 | 84.42 | 84.81 |
| fu_alt | 8.308e+06 | 8.253e+06 | 8.338e+06 |
| pm_alt | 85.51 | 85.29 | 85.73 |
| idd_op | 9.993e-06 | 9.963e-06 | 1.003e-05 |
| idd_avg | 9.995e-06 | 9.964e-06 | 1.003e-05 |
| idd | 9.995e-06 | 9.964e-06 | 1.003e-05 |
| offset_nom | 0.0007194 | - | - |
| vsamp_nom | 0.003266 | - | - |
| vos_nom | 0.00328 | - | - |
| a_ol_nom | 222.8 | - | - |
| vsamp_pred_nom | 0.003265 | - | - |
| offset_inj | 0.0006477 | - | - |
| offset_t0 | 44.53 | - | - |

Monte Carlo (20 seeds): offset mean 0.000716 V, sigma 2.444e-05 V, |mean| + 3 sigma 0.0007893 V

