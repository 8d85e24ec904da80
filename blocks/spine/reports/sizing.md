# spine: sizing

Made by `bash .ci/run` on a clean clone of f7db0c7 (2026-12-18, empty HOME, taskset -c 0,1; 42 min 16 s), at commit f7db0c7; gathered by `noble-settle report spine`.


Made by `noble-settle size spine.req` from the gm/ID tables of grid `short`.
Formulas: "Chapter 13: Introduction to Switched-Capacitor Circuits", section 13.3.

## Request

| key | value |
|---|---|
| block | spine |
| topology | ota5t_sampler |
| grid | short |
| vdd | 3.3 |
| vref | 1.65 |
| c_h | 1e-12 |
| c_l | 1e-12 |
| f_clk | 2000000.0 |
| t_nov | 1e-8 |
| t_early | 5e-9 |
| t_edge | 1e-9 |
| settling | 0.001 |
| v_step | 0.5 |
| tau_margin | 0.8 |
| i_max | 0.0001 |
| a0_min | 150 |
| gmid_in | 8 22 1 |
| l_in | 4.5e-7 1e-6 2e-6 |
| w_min | 2e-6 |
| w_max | 0.0002 |
| gmid_p | 8 |
| l_p | 1e-6 |
| gmid_tail | 8 |
| l_tail | 2e-6 |
| bias_ratio | 2 |
| w_finger | 1e-5 |
| w_grid | 1e-8 |
| s1n | 2e-6 4.5e-7 |
| s1p | 4e-6 4e-7 |
| s2 | 5e-7 4.5e-7 |
| s3n | 2e-6 4.5e-7 |
| s3p | 4e-6 4e-7 |

Amplification time t_amp = 1/(2 f_clk) - t_nov - t_edge = 239ns; largest tau that settles: 34.5988ns.

## Chosen design

Input pair L = 2u, gm/ID = 22.0 /V (least supply current of the scan). Bias current (ideal source into IBIAS): 3.33973uA. C_H: cap_cmim w = l = 25.77u.

Note: the chosen gm/ID is the top of the scan (gmid_in).

| instance | model | W (total) | L | ng | m |
|---|---|---|---|---|---|
| M1 | sg13_hv_nmos | 53.82u | 2u | 6 | 1 |
| M2 | sg13_hv_nmos | 53.82u | 2u | 6 | 1 |
| M3 | sg13_hv_pmos | 4.31u | 1u | 1 | 1 |
| M4 | sg13_hv_pmos | 4.31u | 1u | 1 | 1 |
| M5 | sg13_hv_nmos | 5.55u | 2u | 1 | 1 |
| M6 | sg13_hv_nmos | 2.78u | 2u | 1 | 1 |
| MS1N | sg13_hv_nmos | 2u | 0.45u | 1 | 1 |
| MS1P | sg13_hv_pmos | 4u | 0.4u | 1 | 1 |
| MS2 | sg13_hv_nmos | 0.5u | 0.45u | 1 | 1 |
| MS3N | sg13_hv_nmos | 2u | 0.45u | 1 | 1 |
| MS3P | sg13_hv_pmos | 4u | 0.4u | 1 | 1 |
| CH | cap_cmim | w 25.77u | l 25.77u | - | 1 |

## Predicted figures

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| tau | s | 1.773e-08 | 1.786e-08 | 1.763e-08 |
| tau_2p | s | 1.655e-08 | 1.666e-08 | 1.646e-08 |
| gm | S | 7.343e-05 | 7.198e-05 | 7.497e-05 |
| cin | F | 1.377e-13 | 1.354e-13 | 1.401e-13 |
| cl_eff | F | 1.025e-12 | 1.025e-12 | 1.025e-12 |
| ch | F | 1e-12 | 1.1e-12 | 9.006e-13 |
| cgd2 | F | 1.737e-14 | 1.687e-14 | 1.791e-14 |
| a0 | V/V | 219.4 | 222.5 | 216.1 |
| gain_err | 1 | 0.005174 | 0.00504 | 0.005334 |
| gain_err_cgd | 1 | 0.01707 | 0.0151 | 0.01949 |
| idd | A | 1.002e-05 | 9.986e-06 | 1.005e-05 |
| itail | A | 6.675e-06 | 6.646e-06 | 6.708e-06 |
| ibias | A | 3.34e-06 | 3.34e-06 | 3.34e-06 |
| ktc_noise | V | 6.437e-05 | 6.138e-05 | 6.783e-05 |
| noise_ota | V | 6.313e-05 | 6.2e-05 | 6.433e-05 |
| noise_total | V | 9.016e-05 | 8.725e-05 | 9.349e-05 |
| slew | V/s | 5.822e+06 | 5.798e+06 | 5.851e+06 |
| t_slew | s | 8.588e-08 | 8.624e-08 | 8.546e-08 |
| settle_err | 1 | 0.0001772 | 0.0001925 | 0.0001648 |
| tau_limit | s | 3.46e-08 | 3.46e-08 | 3.46e-08 |
| fu | Hz | 8.978e+06 | 8.913e+06 | 9.03e+06 |
| p2 | Hz | 8.23e+07 | 8.109e+07 | 8.336e+07 |
| pm_est | deg | 86.9 | 86.87 | 86.92 |
| ron_s1 | Ohm | 1496 | 1812 | 1255 |
| tau_sam | s | 1.512e-08 | 1.727e-08 | 1.314e-08 |
| dv_s2 | V | 0.0007783 | 0.0006653 | 0.0009213 |
| vnt | V | 0.8385 | 0.7976 | 0.8816 |
| vgs_in | V | 0.8115 | 0.8524 | 0.7684 |
| gmid_in | 1/V | 22 | 21.66 | 22.35 |

- `tau`: settling time constant tau_amp = (1/Gm)[Cin + (1 + Cin/CH')CL']
- `tau_2p`: tau_amp with the mirror pole-zero doublet and the finite A0: the closed loop's dominant pole
- `gm`: Gm: gm of one input device
- `cin`: Cin at X: Cgb + Cgs/2 of M2 plus MS2's off terminal
- `cl_eff`: CL' = C_L + the OTA's and switches' capacitance at VOUT and P
- `ch`: C_H at the corner's cap density
- `cgd2`: M2 gate-drain capacitance, in parallel with C_H in amplification
- `a0`: A0 = gm2 / (gds2 + gds4)
- `gain_err`: sampler gain error (1 + Cin/CH')/A0
- `gain_err_cgd`: static gain error from Cgd2 charged in amplification: Cgd2/(CH + Cgd2)
- `idd`: supply current: tail plus bias branch
- `itail`: tail current (M5)
- `ibias`: bias current (the bench's ideal source into IBIAS)
- `ktc_noise`: kT/C noise on CH, rms, at 27 degC
- `noise_ota`: OTA thermal noise sampled on CH in the unity-gain phase, rms (estimate)
- `noise_total`: rms sum of ktc_noise and noise_ota
- `slew`: slew rate I_tail / C_out
- `t_slew`: slewing time of a v_step output step
- `settle_err`: dynamic error at the end of the amplification phase: exp(-(t_amp - t_slew)/tau)
- `tau_limit`: largest tau that settles within the request: t_amp / ln(1/settling)
- `fu`: loop unity-gain frequency beta Gm / (2 pi C_out)
- `p2`: mirror pole gm3 / (2 pi C_N1)
- `pm_est`: phase margin estimate from the mirror pole-zero doublet only
- `ron_s1`: S1 on-resistance at VIN = VREF, with its body bias
- `tau_sam`: sampling time constant (Ron1 + 1/Gm) CH
- `dv_s2`: pedestal of S2 opening: half its channel charge plus overlap coupling, over CH (estimate)
- `vnt`: tail node voltage
- `vgs_in`: VGS of the input pair
- `gmid_in`: gm/ID of the input pair at the corner

## Scan (tt tables)

Status: ok = met inside the W range; low = met at w_min already; high = met only at w_max; none = not met at w_max; gain = A0 below a0_min; skip = no operating point.

| L | gm/ID | status | W | idd | tau | A0 | note |
|---|---|---|---|---|---|---|---|
| 0.45u | 8.0 | gain | 2u | 52.0645uA | 7.39765ns | 33.8 | A0 33.8 below a0_min 150.0 |
| 0.45u | 9.0 | gain | 2u | 39.7345uA | 8.60242ns | 34.3 | A0 34.3 below a0_min 150.0 |
| 0.45u | 10.0 | gain | 2u | 30.9146uA | 9.93948ns | 34.6 | A0 34.6 below a0_min 150.0 |
| 0.45u | 11.0 | gain | 2u | 24.434uA | 11.4225ns | 35.0 | A0 35.0 below a0_min 150.0 |
| 0.45u | 12.0 | gain | 2u | 19.5624uA | 13.0695ns | 35.3 | A0 35.3 below a0_min 150.0 |
| 0.45u | 13.0 | gain | 2u | 15.8298uA | 14.9011ns | 35.5 | A0 35.5 below a0_min 150.0 |
| 0.45u | 14.0 | gain | 2u | 12.9206uA | 16.9451ns | 35.8 | A0 35.8 below a0_min 150.0 |
| 0.45u | 15.0 | gain | 2u | 10.615uA | 19.2439ns | 36.0 | A0 36.0 below a0_min 150.0 |
| 0.45u | 16.0 | gain | 2.30854u | 10.1218uA | 18.9269ns | 36.3 | A0 36.3 below a0_min 150.0 |
| 0.45u | 17.0 | gain | 2.67475u | 9.71815uA | 18.5612ns | 36.5 | A0 36.5 below a0_min 150.0 |
| 0.45u | 18.0 | gain | 3.10134u | 9.35987uA | 18.21ns | 36.7 | A0 36.7 below a0_min 150.0 |
| 0.45u | 19.0 | gain | 3.60475u | 9.04013uA | 17.8721ns | 36.9 | A0 36.9 below a0_min 150.0 |
| 0.45u | 20.0 | gain | 4.20713u | 8.75324uA | 17.547ns | 37.1 | A0 37.1 below a0_min 150.0 |
| 0.45u | 21.0 | gain | 4.93386u | 8.49474uA | 17.2341ns | 37.3 | A0 37.3 below a0_min 150.0 |
| 0.45u | 22.0 | gain | 5.83098u | 8.26106uA | 16.9329ns | 37.5 | A0 37.5 below a0_min 150.0 |
| 1u | 8.0 | gain | 2.02147u | 17.1135uA | 22.4888ns | 81.0 | A0 81.0 below a0_min 150.0 |
| 1u | 9.0 | gain | 2.4647u | 15.5855uA | 21.977ns | 82.9 | A0 82.9 below a0_min 150.0 |
| 1u | 10.0 | gain | 2.96448u | 14.366uA | 21.4887ns | 84.7 | A0 84.7 below a0_min 150.0 |
| 1u | 11.0 | gain | 3.52733u | 13.3708uA | 21.0229ns | 86.4 | A0 86.4 below a0_min 150.0 |
| 1u | 12.0 | gain | 4.16106u | 12.544uA | 20.578ns | 88.1 | A0 88.1 below a0_min 150.0 |
| 1u | 13.0 | gain | 4.87589u | 11.8471uA | 20.1529ns | 89.8 | A0 89.8 below a0_min 150.0 |
| 1u | 14.0 | gain | 5.6862u | 11.2525uA | 19.7463ns | 91.6 | A0 91.6 below a0_min 150.0 |
| 1u | 15.0 | gain | 6.6038u | 10.7399uA | 19.3574ns | 93.3 | A0 93.3 below a0_min 150.0 |
| 1u | 16.0 | gain | 7.65628u | 10.2948uA | 18.9851ns | 95.2 | A0 95.2 below a0_min 150.0 |
| 1u | 17.0 | gain | 8.85793u | 9.90517uA | 18.629ns | 97.0 | A0 97.0 below a0_min 150.0 |
| 1u | 18.0 | gain | 10.2615u | 9.56307uA | 18.2882ns | 98.9 | A0 98.9 below a0_min 150.0 |
| 1u | 19.0 | gain | 11.8879u | 9.26123uA | 17.9621ns | 100.9 | A0 100.9 below a0_min 150.0 |
| 1u | 20.0 | gain | 13.8103u | 8.99482uA | 17.6506ns | 102.9 | A0 102.9 below a0_min 150.0 |
| 1u | 21.0 | gain | 16.1417u | 8.76064uA | 17.3538ns | 105.0 | A0 105.0 below a0_min 150.0 |
| 1u | 22.0 | gain | 18.9316u | 8.55491uA | 17.0709ns | 107.2 | A0 107.2 below a0_min 150.0 |
| 2u | 8.0 | gain | 4.71239u | 17.4908uA | 22.5394ns | 141.5 | A0 141.5 below a0_min 150.0 |
| 2u | 9.0 | gain | 5.80492u | 15.9993uA | 22.0429ns | 145.8 | A0 145.8 below a0_min 150.0 |
| 2u | 10.0 | ok | 7.05057u | 14.8186uA | 21.5726ns | 150.2 |  |
| 2u | 11.0 | ok | 8.47013u | 13.8648uA | 21.1272ns | 154.6 |  |
| 2u | 12.0 | ok | 10.0903u | 13.0827uA | 20.7056ns | 159.1 |  |
| 2u | 13.0 | ok | 11.9464u | 12.4344uA | 20.3068ns | 163.9 |  |
| 2u | 14.0 | ok | 14.0772u | 11.8929uA | 19.9301ns | 168.8 |  |
| 2u | 15.0 | ok | 16.5399u | 11.4391uA | 19.5751ns | 173.9 |  |
| 2u | 16.0 | ok | 19.408u | 11.0596uA | 19.2414ns | 179.3 |  |
| 2u | 17.0 | ok | 22.7706u | 10.7444uA | 18.929ns | 185.1 |  |
| 2u | 18.0 | ok | 26.7466u | 10.4867uA | 18.6386ns | 191.1 |  |
| 2u | 19.0 | ok | 31.5551u | 10.2847uA | 18.3715ns | 197.5 |  |
| 2u | 20.0 | ok | 37.3425u | 10.1336uA | 18.1283ns | 204.1 |  |
| 2u | 21.0 | ok | 44.578u | 10.04uA | 17.9132ns | 211.4 |  |
| 2u | 22.0 | ok | 53.8041u | 10.0102uA | 17.7309ns | 219.4 |  |

