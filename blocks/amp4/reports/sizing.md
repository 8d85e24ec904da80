# amp4: sizing

Made by `bash .ci/run` on a clean clone of f7db0c7 (2026-12-18, empty HOME, taskset -c 0,1; 42 min 16 s), at commit f7db0c7; gathered by `noble-settle report amp4`.


Made by `noble-settle size amp4.req` from the gm/ID tables of grid `short`.
Formulas: "Chapter 13: Introduction to Switched-Capacitor Circuits", sections 13.3 and 13.5; the header of lib/noble/fcamp.tcl gives each.

## Request

| key | value |
|---|---|
| block | amp4 |
| topology | fc_sc_amp |
| ota | fcota |
| grid | short |
| vdd | 3.3 |
| vcm | 1.65 |
| gain | 4 |
| c1 | 2e-12 |
| c_l | 1e-12 |
| f_clk | 2000000.0 |
| t_nov | 1e-8 |
| t_early | 5e-9 |
| t_edge | 1e-9 |
| gain_error_max | 0.01 |
| noise_max | 0.00015 |
| pm_min | 60 |
| i_max | 0.0005 |
| cm_error_max | 0.03 |
| offset_max | 0.005 |
| v_od | 1 2 |
| settling | 0.002 |
| margin | 0.6 |
| tau_margin | 0.75 |
| pm_margin | 10 |
| c_wire_x | 1e-14 |
| inputs | nmos pmos |
| gmid_in | 6 30 2 |
| l_in | 4.5e-7 7e-7 1e-6 1.5e-6 |
| l_src | 1e-6 2e-6 |
| l_casc | 5e-7 1e-6 |
| gmid_src | 10 |
| gmid_casc | 14 |
| gmid_src_scan | 10 |
| gmid_casc_scan | 12 14 16 |
| v_sat_margin | 0.1 |
| k_fold | 1.25 |
| bias_ratio | 0.2 |
| cmfb_fraction | 0.5 |
| cmfb_sense | 0.5 |
| cmfb_cc_min | 2.5e-13 |
| cmfb_cs_ratio | 1 |
| w_min | 2e-6 |
| w_max | 0.0004 |
| w_dev_min | 4e-6 |
| w_finger | 5e-6 |
| w_grid | 1e-8 |
| s1n | 2e-6 4.5e-7 |
| s1p | 4e-6 4e-7 |
| s2n | 1e-6 4.5e-7 |
| s2p | 2e-6 4e-7 |
| s3n | 2e-6 4.5e-7 |
| s3p | 4e-6 4e-7 |
| csn | 1e-6 4.5e-7 |
| csp | 2e-6 4e-7 |
| cst | 5e-7 4.5e-7 |

Amplification time t_amp = 1/(2 f_clk) - t_nov - t_edge = 239ns.

## Chosen design

input nmos kept: the least supply current that meets every row, 101.745uA; no pmos-input point meets every row.

Input pair: nmos, L = 1u, gm/ID = 26.0 /V (at tt); sources' L 2u and gm/ID 10.0, cascodes' L 0.5u and gm/ID 12.0 (scan stage 2); reference current (ideal source into IBIAS) 6.672uA.

| instance | role | model | W (total) | L | ng | m |
|---|---|---|---|---|---|---|
| M1 | input pair | sg13_hv_nmos | 227.24u | 1u | 46 | 1 |
| M2 | input pair | sg13_hv_nmos | 227.24u | 1u | 46 | 1 |
| M0 | tail | sg13_hv_nmos | 49.4u | 2u | 10 | 1 |
| M3 | folding sources | sg13_hv_pmos | 181.2u | 2u | 40 | 1 |
| M4 | folding sources | sg13_hv_pmos | 181.2u | 2u | 40 | 1 |
| M5 | folding cascodes | sg13_hv_pmos | 36.16u | 0.5u | 8 | 1 |
| M6 | folding cascodes | sg13_hv_pmos | 36.16u | 0.5u | 8 | 1 |
| M7 | far-side cascodes | sg13_hv_nmos | 7.74u | 0.5u | 2 | 1 |
| M8 | far-side cascodes | sg13_hv_nmos | 7.74u | 0.5u | 2 | 1 |
| M9 | far-side sources, fixed part | sg13_hv_nmos | 16.24u | 2u | 4 | 1 |
| M10 | far-side sources, fixed part | sg13_hv_nmos | 16.24u | 2u | 4 | 1 |
| M11 | far-side sources, CMFB part | sg13_hv_nmos | 16.24u | 2u | 4 | 1 |
| M12 | far-side sources, CMFB part | sg13_hv_nmos | 16.24u | 2u | 4 | 1 |
| MB1 | bias: diode on IBIAS | sg13_hv_nmos | 9.94u | 2u | 2 | 1 |
| MB2 | bias: mirror to MB3 | sg13_hv_nmos | 9.26u | 2u | 2 | 1 |
| MB3 | bias: pmos diode VBP | sg13_hv_pmos | 31.99u | 2u | 7 | 1 |
| MB4 | bias: mirror to MB5 | sg13_hv_nmos | 9.34u | 2u | 2 | 1 |
| MB5 | bias: pmos diode VBPC | sg13_hv_pmos | 4.88u | 2u | 1 | 1 |
| MB6 | bias: mirror to MB7 | sg13_hv_pmos | 31.78u | 2u | 7 | 1 |
| MB7 | bias: nmos diode VBNC | sg13_hv_nmos | 4.51u | 8u | 1 | 1 |
| MSA1N | switch csn | sg13_hv_nmos | 1u | 0.45u | 1 | 1 |
| MSA1P | switch csp | sg13_hv_pmos | 2u | 0.4u | 1 | 1 |
| MSB1 | switch cst | sg13_hv_nmos | 0.5u | 0.45u | 1 | 1 |
| MSC1N | switch csn | sg13_hv_nmos | 1u | 0.45u | 1 | 1 |
| MSC1P | switch csp | sg13_hv_pmos | 2u | 0.4u | 1 | 1 |
| MSD1 | switch cst | sg13_hv_nmos | 0.5u | 0.45u | 1 | 1 |
| MSA2N | switch csn | sg13_hv_nmos | 1u | 0.45u | 1 | 1 |
| MSA2P | switch csp | sg13_hv_pmos | 2u | 0.4u | 1 | 1 |
| MSB2 | switch cst | sg13_hv_nmos | 0.5u | 0.45u | 1 | 1 |
| MSC2N | switch csn | sg13_hv_nmos | 1u | 0.45u | 1 | 1 |
| MSC2P | switch csp | sg13_hv_pmos | 2u | 0.4u | 1 | 1 |
| MSD2 | switch cst | sg13_hv_nmos | 0.5u | 0.45u | 1 | 1 |
| MDI | layout dummies of the in devices (gate, drain, source on the tie net) | sg13_hv_nmos | 19.76u | 1u | 4 | 1 |
| MDF | layout dummies of the fs devices (gate, drain, source on the tie net) | sg13_hv_pmos | 18.12u | 2u | 4 | 1 |
| MDC | layout dummies of the fc devices (gate, drain, source on the tie net) | sg13_hv_pmos | 9.04u | 0.5u | 2 | 1 |
| MDO | layout dummies of the oc devices (gate, drain, source on the tie net) | sg13_hv_nmos | 7.74u | 0.5u | 2 | 1 |
| MDS | layout dummies of the os_fix devices (gate, drain, source on the tie net) | sg13_hv_nmos | 8.12u | 2u | 2 | 1 |
| MDM | layout dummies of the os_cm devices (gate, drain, source on the tie net) | sg13_hv_nmos | 8.12u | 2u | 2 | 1 |
| MS1PN | switch s1n | sg13_hv_nmos | 2u | 0.45u | 1 | 1 |
| MS1PP | switch s1p | sg13_hv_pmos | 4u | 0.4u | 1 | 1 |
| MS2PN | switch s2n | sg13_hv_nmos | 1u | 0.45u | 1 | 1 |
| MS2PP | switch s2p | sg13_hv_pmos | 2u | 0.4u | 1 | 1 |
| MS3PN | switch s3n | sg13_hv_nmos | 2u | 0.45u | 1 | 1 |
| MS3PP | switch s3p | sg13_hv_pmos | 4u | 0.4u | 1 | 1 |
| MS1NN | switch s1n | sg13_hv_nmos | 2u | 0.45u | 1 | 1 |
| MS1NP | switch s1p | sg13_hv_pmos | 4u | 0.4u | 1 | 1 |
| MS2NN | switch s2n | sg13_hv_nmos | 1u | 0.45u | 1 | 1 |
| MS2NP | switch s2p | sg13_hv_pmos | 2u | 0.4u | 1 | 1 |
| MS3NN | switch s3n | sg13_hv_nmos | 2u | 0.45u | 1 | 1 |
| MS3NP | switch s3p | sg13_hv_pmos | 4u | 0.4u | 1 | 1 |
| C1P, C1N | C1 | cap_cmim | w 18.2u | l 18.2u | - | 4 |
| C2P, C2N | C2 | cap_cmim | w 18.2u | l 18.2u | - | 1 |
| CC1, CC2 | CMFB sense | cap_cmim | w 12.86u | l 12.86u | - | 1 |
| CS1, CS2 | CMFB refresh | cap_cmim | w 12.86u | l 12.86u | - | 1 |

## Predicted figures

| figure | unit | tt_typ | tt_wcs | tt_bcs | ss_typ | ss_wcs | ss_bcs | ff_typ | ff_wcs | ff_bcs |
|---|---|---|---|---|---|---|---|---|---|---|
| tau | s | 2.374e-08 | 2.425e-08 | 2.328e-08 | 2.409e-08 | 2.461e-08 | 2.362e-08 | 2.338e-08 | 2.388e-08 | 2.294e-08 |
| beta | 1 | 0.1636 | 0.1663 | 0.1603 | 0.1641 | 0.1668 | 0.1609 | 0.163 | 0.1658 | 0.1597 |
| gm | S | 0.0004338 | 0.0004338 | 0.0004338 | 0.0004261 | 0.0004261 | 0.0004261 | 0.0004419 | 0.0004419 | 0.0004419 |
| cin | F | 5.457e-13 | 5.457e-13 | 5.457e-13 | 5.359e-13 | 5.359e-13 | 5.359e-13 | 5.561e-13 | 5.561e-13 | 5.561e-13 |
| cx | F | 1.101e-14 | 1.101e-14 | 1.101e-14 | 1.102e-14 | 1.102e-14 | 1.102e-14 | 1.1e-14 | 1.1e-14 | 1.1e-14 |
| cl_eff | F | 1.266e-12 | 1.291e-12 | 1.242e-12 | 1.267e-12 | 1.291e-12 | 1.242e-12 | 1.266e-12 | 1.291e-12 | 1.241e-12 |
| c_out | F | 1.684e-12 | 1.749e-12 | 1.619e-12 | 1.684e-12 | 1.749e-12 | 1.619e-12 | 1.684e-12 | 1.749e-12 | 1.62e-12 |
| a0 | V/V | 5536 | 5536 | 5536 | 5199 | 5199 | 5199 | 5817 | 5817 | 5817 |
| t_lf | V/V | 905.5 | 920.7 | 887.6 | 853.1 | 867.2 | 836.5 | 948.2 | 964.3 | 929.2 |
| a_eff_1 | V/V | 5499 | 5499 | 5499 | 5164 | 5164 | 5164 | 5778 | 5778 | 5778 |
| a_eff_2 | V/V | 5228 | 5228 | 5228 | 4912 | 4912 | 4912 | 5491 | 5491 | 5491 |
| a_sw1 | V/V | 5419 | 5419 | 5419 | 5089 | 5089 | 5089 | 5695 | 5695 | 5695 |
| a_sw2 | V/V | 4406 | 4406 | 4406 | 4149 | 4149 | 4149 | 4617 | 4617 | 4617 |
| ge_static_1 | 1 | 0.001112 | 0.001093 | 0.001134 | 0.00118 | 0.001161 | 0.001204 | 0.001062 | 0.001044 | 0.001083 |
| ge_static_2 | 1 | 0.001169 | 0.00115 | 0.001193 | 0.001241 | 0.001221 | 0.001265 | 0.001117 | 0.001098 | 0.00114 |
| ge_dyn_1 | 1 | 8.246e-05 | 0.0001039 | 6.615e-05 | 9.452e-05 | 0.0001189 | 7.588e-05 | 7.154e-05 | 9.024e-05 | 5.735e-05 |
| ge_dyn_2 | 1 | 0.0003507 | 0.0004573 | 0.0002701 | 0.0003941 | 0.0005128 | 0.0003041 | 0.0003103 | 0.0004055 | 0.0002386 |
| ge_dyn_m_1 | 1 | 0.0007787 | 0.0009234 | 0.0006621 | 0.0008639 | 0.001024 | 0.0007349 | 0.0006989 | 0.0008296 | 0.000594 |
| ge_dyn_m_2 | 1 | 0.001998 | 0.002428 | 0.00165 | 0.002185 | 0.002652 | 0.001808 | 0.001818 | 0.002214 | 0.0015 |
| gain_err_1 | 1 | 0.001194 | 0.001197 | 0.0012 | 0.001275 | 0.00128 | 0.001279 | 0.001133 | 0.001134 | 0.001141 |
| gain_err_2 | 1 | 0.00152 | 0.001607 | 0.001463 | 0.001635 | 0.001733 | 0.001569 | 0.001427 | 0.001504 | 0.001378 |
| t_slew_2 | s | 8.067e-08 | 8.413e-08 | 7.717e-08 | 8.089e-08 | 8.436e-08 | 7.738e-08 | 8.041e-08 | 8.385e-08 | 7.692e-08 |
| slew | V/s | 1.981e+07 | 1.907e+07 | 2.06e+07 | 1.971e+07 | 1.898e+07 | 2.05e+07 | 1.992e+07 | 1.918e+07 | 2.072e+07 |
| fu | Hz | 6.704e+06 | 6.564e+06 | 6.836e+06 | 6.606e+06 | 6.466e+06 | 6.737e+06 | 6.807e+06 | 6.666e+06 | 6.938e+06 |
| p_fold | Hz | 2.796e+08 | 2.796e+08 | 2.796e+08 | 2.729e+08 | 2.729e+08 | 2.729e+08 | 2.862e+08 | 2.862e+08 | 2.862e+08 |
| pm_est | deg | 85.85 | 85.67 | 86.05 | 85.83 | 85.64 | 86.03 | 85.87 | 85.68 | 86.07 |
| idd | A | 0.0001018 | 0.0001018 | 0.0001018 | 0.0001013 | 0.0001013 | 0.0001013 | 0.0001023 | 0.0001023 | 0.0001023 |
| itail | A | 3.337e-05 | 3.337e-05 | 3.337e-05 | 3.319e-05 | 3.319e-05 | 3.319e-05 | 3.356e-05 | 3.356e-05 | 3.356e-05 |
| icasc | A | 2.087e-05 | 2.087e-05 | 2.087e-05 | 2.072e-05 | 2.072e-05 | 2.072e-05 | 2.103e-05 | 2.103e-05 | 2.103e-05 |
| ibias | A | 6.672e-06 | 6.672e-06 | 6.672e-06 | 6.672e-06 | 6.672e-06 | 6.672e-06 | 6.672e-06 | 6.672e-06 | 6.672e-06 |
| vcmfb | V | 0.7496 | 0.7496 | 0.7496 | 0.7964 | 0.7964 | 0.7964 | 0.7005 | 0.7005 | 0.7005 |
| cm_error | V | 0.005081 | 0.00461 | 0.005656 | 0.003965 | 0.003531 | 0.004495 | 0.006281 | 0.00577 | 0.006904 |
| vos_sigma | V | 0.0009706 | 0.0009706 | 0.0009706 | 0.0009662 | 0.0009662 | 0.0009662 | 0.0009749 | 0.0009749 | 0.0009749 |
| vos_3sigma | V | 0.002912 | 0.002912 | 0.002912 | 0.002899 | 0.002899 | 0.002899 | 0.002925 | 0.002925 | 0.002925 |
| ktc_c1 | V | 6.439e-05 | 6.141e-05 | 6.785e-05 | 6.439e-05 | 6.141e-05 | 6.785e-05 | 6.439e-05 | 6.141e-05 | 6.785e-05 |
| noise | V | 0.0001077 | 0.0001027 | 0.0001135 | 0.0001069 | 0.0001021 | 0.0001127 | 0.0001082 | 0.0001033 | 0.0001141 |
| n1 | V | 8.858e-05 | 8.372e-05 | 9.434e-05 | 8.749e-05 | 8.269e-05 | 9.32e-05 | 8.948e-05 | 8.459e-05 | 9.531e-05 |
| n1_s1 | V | 3.362e-05 | 3.226e-05 | 3.516e-05 | 3.519e-05 | 3.377e-05 | 3.682e-05 | 3.222e-05 | 3.092e-05 | 3.37e-05 |
| n1_s2 | V | 4.786e-05 | 4.488e-05 | 5.146e-05 | 4.722e-05 | 4.428e-05 | 5.077e-05 | 4.841e-05 | 4.539e-05 | 5.204e-05 |
| n1_ota | V | 6.652e-05 | 6.288e-05 | 7.083e-05 | 6.47e-05 | 6.113e-05 | 6.894e-05 | 6.801e-05 | 6.433e-05 | 7.238e-05 |
| n2 | V | 6.118e-05 | 5.952e-05 | 6.305e-05 | 6.151e-05 | 5.983e-05 | 6.339e-05 | 6.091e-05 | 5.925e-05 | 6.276e-05 |
| n2_s3 | V | 2.216e-05 | 2.191e-05 | 2.24e-05 | 2.385e-05 | 2.355e-05 | 2.414e-05 | 2.071e-05 | 2.051e-05 | 2.091e-05 |
| n2_ota | V | 5.703e-05 | 5.534e-05 | 5.893e-05 | 5.67e-05 | 5.5e-05 | 5.861e-05 | 5.728e-05 | 5.559e-05 | 5.918e-05 |
| s_io | A^2/Hz | 1.338e-23 | 1.338e-23 | 1.338e-23 | 1.32e-23 | 1.32e-23 | 1.32e-23 | 1.357e-23 | 1.357e-23 | 1.357e-23 |
| area_ota | m^2 | 9.036e-09 | 9.036e-09 | 9.036e-09 | 9.036e-09 | 9.036e-09 | 9.036e-09 | 9.036e-09 | 9.036e-09 | 9.036e-09 |
| ron_s1 | Ohm | 1496 | 1496 | 1496 | 1812 | 1812 | 1812 | 1255 | 1255 | 1255 |
| ron_s2 | Ohm | 2992 | 2992 | 2992 | 3625 | 3625 | 3625 | 2511 | 2511 | 2511 |
| ron_s3 | Ohm | 1496 | 1496 | 1496 | 1812 | 1812 | 1812 | 1255 | 1255 | 1255 |
| swing_lo | V | 0.5419 | 0.5419 | 0.5419 | 0.5362 | 0.5362 | 0.5362 | 0.5463 | 0.5463 | 0.5463 |
| swing_hi | V | 2.795 | 2.795 | 2.795 | 2.799 | 2.799 | 2.799 | 2.791 | 2.791 | 2.791 |
| vgs_in | V | 0.7938 | 0.7938 | 0.7938 | 0.8354 | 0.8354 | 0.8354 | 0.75 | 0.75 | 0.75 |
| gmid_in | 1/V | 26 | 26 | 26 | 25.67 | 25.67 | 25.67 | 26.34 | 26.34 | 26.34 |

- `tau`: settling time constant tau_amp = (1/Gm)[Ceq + (1 + Ceq/C2) CL'], Ceq = C1 + Cin + Cx
- `beta`: feedback factor C2/(C1 + C2 + Cin + Cx) in the amplification phase
- `gm`: Gm: gm of one input device
- `cin`: Cin: the input device's gate capacitance with its gate-drain part times the folding node's gain
- `cx`: Cx: the off S2 at the summing node and the wiring allowance
- `cl_eff`: CL': C_L, the CMFB sense cap, the OTA's and switches' capacitance at the output
- `c_out`: C_out = CL' + C2 Ceq/(C2 + Ceq): the output load in amplification
- `a0`: A at VOUT = VCM (DC open-loop gain)
- `t_lf`: loop gain at low frequency: beta A0
- `a_eff_1`: effective A over the swing of the 1 V differential step
- `a_eff_2`: effective A over the swing of the 2 V differential step
- `a_sw1`: differential small-signal A with the outputs at +-0.5 V from VCM: (A(0.5) + A(-0.5))/2
- `a_sw2`: differential small-signal A with the outputs at +-1 V from VCM: (A(1) + A(-1))/2
- `ge_static_1`: static gain error (C1 + C2 + Cin + Cx)/(C2 A_eff), 1 V step
- `ge_static_2`: static gain error, 2 V step
- `ge_dyn_1`: dynamic error at the end of the amplification phase, 1 V step
- `ge_dyn_2`: dynamic error at the end of the amplification phase, 2 V step
- `ge_dyn_m_1`: the 1 V step's dynamic error with tau / tau_margin: the figure the sizing holds to settling
- `ge_dyn_m_2`: the 2 V step's dynamic error with tau / tau_margin
- `gain_err_1`: gain error, 1 V differential output step: static + dynamic
- `gain_err_2`: gain error, 2 V differential output step: static + dynamic
- `t_slew_2`: slewing time of the 2 V step
- `slew`: differential slew rate I_t / C_out
- `fu`: loop unity-gain frequency 1/(2 pi tau)
- `p_fold`: folding-node pole (gmc + g_s)/(2 pi C_fold)
- `pm_est`: phase margin estimate: folding pole and the C2 zero
- `idd`: supply current: I_t + 2 I_c + 4 I_b (OTA, CMFB and bias branches)
- `itail`: tail current I_t
- `icasc`: cascode branch current I_c
- `ibias`: reference current I_b (the bench's ideal source into IBIAS)
- `vcmfb`: CMFB node voltage the design needs
- `cm_error`: output common-mode error from VCM: CMFB gate shift plus its switches' charge
- `vos_sigma`: output offset sigma, differential: the OTA's input-referred offset from the kit's mismatch (input, folding and far-side sources; threshold, mobility, W and L shifts)
- `vos_3sigma`: 3 vos_sigma: the figure the sizing holds to margin x offset_max
- `ktc_c1`: kT/C of C1, differential: sqrt(2 kT/C1) (for comparison: the noise terms below are the model's)
- `noise`: input-referred integrated noise at the end of the amplification phase, differential: sqrt(n1^2 + n2^2)
- `n1`: sampling phase: the charge frozen on X when S2 opens, over C1 (S1, S2 and the OTA)
- `n1_s1`: sampling phase, S1's channel noise
- `n1_s2`: sampling phase, S2's channel noise
- `n1_ota`: sampling phase, the OTA's noise (the unity-gain phase)
- `n2`: amplification phase: the output noise at its end over the gain C1/C2 (S3 and the OTA)
- `n2_s3`: amplification phase, S3's channel noise
- `n2_ota`: amplification phase, the OTA's noise
- `s_io`: the OTA's drain-current noise density at one output: sid of the input device, the folding and the far-side sources
- `area_ota`: estimated area of the OTA block (OTA, bias, SC CMFB with its caps): device footprints times 2.5, caps with spacing
- `ron_s1`: S1 on-resistance at VIN = VCM, with its body bias
- `ron_s2`: S2 on-resistance at VCM, with its body bias
- `ron_s3`: S3 on-resistance at VCM, with its body bias
- `swing_lo`: lowest output voltage with every output-stack device at vdsat + v_sat_margin
- `swing_hi`: highest output voltage with every output-stack device at vdsat + v_sat_margin
- `vgs_in`: |VGS| of the input pair
- `gmid_in`: gm/ID of the input pair

## Best design of each input type

| input | L | gm/ID | sources' L | cascodes' L | sources' gm/ID | cascodes' gm/ID | W | idd |
|---|---|---|---|---|---|---|---|---|
| nmos | 1u | 26.0 | 2u | 0.5u | 10.0 | 12.0 | 227.035u | 101.745uA |
| pmos | - | - | - | - | - | - | - | none meets every row |

## Scan (tt tables)

Status: ok = met inside the W range; low = met at w_min already; high = met only at w_max; none = gain error or settling not met at w_max; miss = another row missed at the least W; skip = no operating point.

| stage | input | L | gm/ID | sources' L | cascodes' L | sources' gm/ID | cascodes' gm/ID | status | W | idd | tau | gain_err_2 | pm_est | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | nmos | 0.45u | 6.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 40.1891mA | 3.23652ns | 0.00842 | 85.6 |  |
| 1 | nmos | 0.45u | 6.0 | 1u | 1u | 10.0 | 14.0 | miss | 3.26921u | 328.467uA | 28.253ns | 0.00283 | 85.6 | misses idd, offset |
| 1 | nmos | 0.45u | 6.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 3.22276u | 323.802uA | 28.253ns | 0.00418 | 86.2 | misses idd, offset |
| 1 | nmos | 0.45u | 6.0 | 2u | 1u | 10.0 | 14.0 | miss | 3.4388u | 345.509uA | 28.2532ns | 0.00178 | 85.5 | misses idd, offset |
| 1 | nmos | 0.45u | 8.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 21.7305mA | 2.56311ns | 0.00644 | 84.4 |  |
| 1 | nmos | 0.45u | 8.0 | 1u | 1u | 10.0 | 14.0 | miss | 4.50336u | 244.651uA | 27.8306ns | 0.00223 | 85.5 | misses offset |
| 1 | nmos | 0.45u | 8.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 4.32892u | 235.176uA | 27.8305ns | 0.00333 | 86.0 | misses offset |
| 1 | nmos | 0.45u | 8.0 | 2u | 1u | 10.0 | 14.0 | miss | 4.50333u | 244.651uA | 27.8306ns | 0.00144 | 85.3 | misses offset |
| 1 | nmos | 0.45u | 10.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 5.95518u | 192.671uA | 27.0592ns | 0.00439 | 86.2 | misses offset |
| 1 | nmos | 0.45u | 10.0 | 1u | 1u | 10.0 | 14.0 | miss | 6.08632u | 196.914uA | 27.3277ns | 0.00188 | 85.4 | misses offset |
| 1 | nmos | 0.45u | 10.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 5.89502u | 190.726uA | 27.3272ns | 0.00283 | 86.0 | misses offset |
| 1 | nmos | 0.45u | 10.0 | 2u | 1u | 10.0 | 14.0 | miss | 6.08632u | 196.915uA | 27.3275ns | 0.00125 | 85.2 | misses offset |
| 1 | nmos | 0.45u | 12.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 7.87131u | 161.894uA | 26.7648ns | 0.00382 | 86.1 | misses offset |
| 1 | nmos | 0.45u | 12.0 | 1u | 1u | 10.0 | 14.0 | miss | 8.08728u | 166.336uA | 26.7652ns | 0.00165 | 85.3 | misses offset |
| 1 | nmos | 0.45u | 12.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 7.87126u | 161.895uA | 26.7648ns | 0.0025 | 86.0 | misses offset |
| 1 | nmos | 0.45u | 12.0 | 2u | 1u | 10.0 | 14.0 | miss | 8.08723u | 166.337uA | 26.7652ns | 0.00112 | 85.2 | misses offset |
| 1 | nmos | 0.45u | 14.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 10.3818u | 141.827uA | 26.1627ns | 0.00341 | 86.1 | misses offset |
| 1 | nmos | 0.45u | 14.0 | 1u | 1u | 10.0 | 14.0 | miss | 10.6307u | 145.228uA | 26.1634ns | 0.00148 | 85.3 | misses offset |
| 1 | nmos | 0.45u | 14.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 10.3817u | 141.828uA | 26.1627ns | 0.00227 | 85.9 | misses offset |
| 1 | nmos | 0.45u | 14.0 | 2u | 1u | 10.0 | 14.0 | miss | 10.6306u | 145.228uA | 26.1634ns | 0.00103 | 85.1 | misses offset |
| 1 | nmos | 0.45u | 16.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 13.6242u | 127.154uA | 25.5386ns | 0.0031 | 86.1 | misses offset |
| 1 | nmos | 0.45u | 16.0 | 1u | 1u | 10.0 | 14.0 | miss | 13.9166u | 129.883uA | 25.5394ns | 0.00137 | 85.3 | misses offset |
| 1 | nmos | 0.45u | 16.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 13.6241u | 127.154uA | 25.5386ns | 0.0021 | 85.9 | misses offset |
| 1 | nmos | 0.45u | 16.0 | 2u | 1u | 10.0 | 14.0 | miss | 13.9166u | 129.884uA | 25.5395ns | 0.000967 | 85.1 | misses offset |
| 1 | nmos | 0.45u | 18.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 17.9229u | 116.032uA | 24.9071ns | 0.00286 | 86.1 | misses offset |
| 1 | nmos | 0.45u | 18.0 | 1u | 1u | 10.0 | 14.0 | miss | 18.2738u | 118.304uA | 24.9082ns | 0.00128 | 85.2 | misses offset |
| 1 | nmos | 0.45u | 18.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 17.9228u | 116.033uA | 24.907ns | 0.00197 | 85.9 | misses offset |
| 1 | nmos | 0.45u | 18.0 | 2u | 1u | 10.0 | 14.0 | miss | 18.2736u | 118.305uA | 24.9083ns | 0.000921 | 85.0 | misses offset |
| 1 | nmos | 0.45u | 20.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 23.8438u | 107.928uA | 24.2809ns | 0.00267 | 86.1 | misses offset |
| 1 | nmos | 0.45u | 20.0 | 1u | 1u | 10.0 | 14.0 | miss | 24.2758u | 109.364uA | 24.2824ns | 0.00121 | 85.2 | misses offset |
| 1 | nmos | 0.45u | 20.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 23.8436u | 107.382uA | 24.2809ns | 0.00187 | 85.9 | misses offset |
| 1 | nmos | 0.45u | 20.0 | 2u | 1u | 10.0 | 14.0 | miss | 24.2756u | 109.328uA | 24.2825ns | 0.000886 | 85.0 | misses offset |
| 1 | nmos | 0.45u | 22.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 32.4561u | 102.88uA | 23.6726ns | 0.00253 | 86.0 | misses offset |
| 1 | nmos | 0.45u | 22.0 | 1u | 1u | 10.0 | 14.0 | miss | 33.007u | 104.139uA | 23.6745ns | 0.00115 | 85.1 | misses offset |
| 1 | nmos | 0.45u | 22.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 32.4559u | 100.539uA | 23.6726ns | 0.00179 | 85.8 | misses offset |
| 1 | nmos | 0.45u | 22.0 | 2u | 1u | 10.0 | 14.0 | miss | 33.0068u | 102.245uA | 23.6746ns | 0.000859 | 84.9 | misses offset |
| 1 | nmos | 0.45u | 24.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 46.1127u | 98.874uA | 23.0973ns | 0.00241 | 86.0 | misses offset |
| 1 | nmos | 0.45u | 24.0 | 1u | 1u | 10.0 | 14.0 | miss | 46.8552u | 100.004uA | 23.0997ns | 0.00111 | 85.1 | misses offset |
| 1 | nmos | 0.45u | 24.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 46.1127u | 95.1098uA | 23.0973ns | 0.00173 | 85.8 | misses offset |
| 1 | nmos | 0.45u | 24.0 | 2u | 1u | 10.0 | 14.0 | miss | 46.8548u | 96.6403uA | 23.0999ns | 0.000839 | 84.8 | misses offset |
| 1 | nmos | 0.45u | 26.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 70.9764u | 95.7995uA | 22.5835ns | 0.00232 | 86.0 | misses offset |
| 1 | nmos | 0.45u | 26.0 | 1u | 1u | 10.0 | 14.0 | miss | 72.0733u | 96.8364uA | 22.5871ns | 0.00108 | 85.0 | misses offset |
| 1 | nmos | 0.45u | 26.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 70.9764u | 90.9424uA | 22.5838ns | 0.00168 | 85.7 | misses offset |
| 1 | nmos | 0.45u | 26.0 | 2u | 1u | 10.0 | 14.0 | miss | 72.0733u | 92.348uA | 22.5874ns | 0.000825 | 84.8 | misses offset |
| 1 | nmos | 0.45u | 28.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 130.254u | 93.9318uA | 22.2231ns | 0.00228 | 85.9 | misses offset |
| 1 | nmos | 0.45u | 28.0 | 1u | 1u | 10.0 | 14.0 | miss | 132.233u | 94.9227uA | 22.2288ns | 0.00106 | 84.9 | misses offset |
| 1 | nmos | 0.45u | 28.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 130.256u | 88.4128uA | 22.2236ns | 0.00167 | 85.7 | misses offset |
| 1 | nmos | 0.45u | 28.0 | 2u | 1u | 10.0 | 14.0 | miss | 132.235u | 89.7561uA | 22.2293ns | 0.00082 | 84.7 | misses offset |
| 1 | nmos | 0.45u | 30.0 | 1u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 29.9804 /V at vgs 0.4993 (sg13_hv_nmos tt L=4.5e-7 vds=2.5412421568291057 vsb=0.5) |
| 1 | nmos | 0.45u | 30.0 | 1u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 29.9804 /V at vgs 0.4993 (sg13_hv_nmos tt L=4.5e-7 vds=2.5412421568291057 vsb=0.5) |
| 1 | nmos | 0.45u | 30.0 | 2u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 29.9805 /V at vgs 0.4993 (sg13_hv_nmos tt L=4.5e-7 vds=2.5417128337891297 vsb=0.5) |
| 1 | nmos | 0.45u | 30.0 | 2u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 29.9805 /V at vgs 0.4993 (sg13_hv_nmos tt L=4.5e-7 vds=2.5417128337891297 vsb=0.5) |
| 1 | nmos | 0.7u | 6.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 22.0557mA | 3.75174ns | 0.00887 | 86.0 |  |
| 1 | nmos | 0.7u | 6.0 | 1u | 1u | 10.0 | 14.0 | miss | 5.98208u | 329.848uA | 28.2574ns | 0.00278 | 85.6 | misses idd, offset |
| 1 | nmos | 0.7u | 6.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 5.90076u | 325.366uA | 28.2573ns | 0.00396 | 86.2 | misses idd, offset |
| 1 | nmos | 0.7u | 6.0 | 2u | 1u | 10.0 | 14.0 | miss | 6.30044u | 347.404uA | 28.2578ns | 0.00173 | 85.5 | misses idd, offset |
| 1 | nmos | 0.7u | 8.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 11.3074mA | 3.12623ns | 0.0067 | 85.0 |  |
| 1 | nmos | 0.7u | 8.0 | 1u | 1u | 10.0 | 14.0 | miss | 8.7054u | 246.09uA | 27.841ns | 0.00218 | 85.5 | misses offset |
| 1 | nmos | 0.7u | 8.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 8.36464u | 236.459uA | 27.8403ns | 0.00311 | 86.0 | misses offset |
| 1 | nmos | 0.7u | 8.0 | 2u | 1u | 10.0 | 14.0 | miss | 8.7054u | 246.091uA | 27.8409ns | 0.00139 | 85.3 | misses offset |
| 1 | nmos | 0.7u | 10.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 11.6984u | 192.111uA | 27.3468ns | 0.0042 | 86.2 | misses offset |
| 1 | nmos | 0.7u | 10.0 | 1u | 1u | 10.0 | 14.0 | miss | 12.0835u | 198.436uA | 27.3478ns | 0.00183 | 85.4 | misses offset |
| 1 | nmos | 0.7u | 10.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 11.6983u | 192.111uA | 27.3469ns | 0.00261 | 86.0 | misses offset |
| 1 | nmos | 0.7u | 10.0 | 2u | 1u | 10.0 | 14.0 | miss | 12.0835u | 198.436uA | 27.3479ns | 0.0012 | 85.2 | misses offset |
| 1 | nmos | 0.7u | 12.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 15.7966u | 163.387uA | 26.7987ns | 0.00361 | 86.2 | misses offset |
| 1 | nmos | 0.7u | 12.0 | 1u | 1u | 10.0 | 14.0 | miss | 16.238u | 167.952uA | 26.8002ns | 0.0016 | 85.4 | misses offset |
| 1 | nmos | 0.7u | 12.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 15.7965u | 163.388uA | 26.7988ns | 0.00228 | 86.0 | misses offset |
| 1 | nmos | 0.7u | 12.0 | 2u | 1u | 10.0 | 14.0 | miss | 16.2379u | 167.952uA | 26.8002ns | 0.00107 | 85.2 | misses offset |
| 1 | nmos | 0.7u | 14.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 20.8694u | 143.437uA | 26.2164ns | 0.0032 | 86.1 | misses offset |
| 1 | nmos | 0.7u | 14.0 | 1u | 1u | 10.0 | 14.0 | miss | 21.381u | 146.953uA | 26.2182ns | 0.00144 | 85.3 | misses offset |
| 1 | nmos | 0.7u | 14.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 20.8694u | 143.438uA | 26.2163ns | 0.00205 | 86.0 | misses offset |
| 1 | nmos | 0.7u | 14.0 | 2u | 1u | 10.0 | 14.0 | miss | 21.3808u | 146.953uA | 26.2184ns | 0.00098 | 85.1 | misses offset |
| 1 | nmos | 0.7u | 16.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 27.2637u | 128.899uA | 25.6178ns | 0.00289 | 86.1 | misses offset |
| 1 | nmos | 0.7u | 16.0 | 1u | 1u | 10.0 | 14.0 | miss | 27.8645u | 131.739uA | 25.6203ns | 0.00132 | 85.3 | misses offset |
| 1 | nmos | 0.7u | 16.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 27.2635u | 128.899uA | 25.6179ns | 0.00188 | 85.9 | misses offset |
| 1 | nmos | 0.7u | 16.0 | 2u | 1u | 10.0 | 14.0 | miss | 27.8643u | 131.74uA | 25.6205ns | 0.000917 | 85.1 | misses offset |
| 1 | nmos | 0.7u | 18.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 35.5131u | 117.939uA | 25.0191ns | 0.00266 | 86.1 | misses offset |
| 1 | nmos | 0.7u | 18.0 | 1u | 1u | 10.0 | 14.0 | miss | 36.2305u | 120.322uA | 25.0223ns | 0.00123 | 85.2 | misses offset |
| 1 | nmos | 0.7u | 18.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 35.5131u | 117.941uA | 25.0191ns | 0.00176 | 85.9 | misses offset |
| 1 | nmos | 0.7u | 18.0 | 2u | 1u | 10.0 | 14.0 | miss | 36.2305u | 120.324uA | 25.0223ns | 0.000871 | 85.0 | misses offset |
| 1 | nmos | 0.7u | 20.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 46.5614u | 109.496uA | 24.4349ns | 0.00248 | 86.1 | misses offset |
| 1 | nmos | 0.7u | 20.0 | 1u | 1u | 10.0 | 14.0 | miss | 47.437u | 111.556uA | 24.4389ns | 0.00116 | 85.2 | misses offset |
| 1 | nmos | 0.7u | 20.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 46.5614u | 109.498uA | 24.435ns | 0.00166 | 85.9 | misses offset |
| 1 | nmos | 0.7u | 20.0 | 2u | 1u | 10.0 | 14.0 | miss | 47.437u | 111.558uA | 24.439ns | 0.000837 | 85.0 | misses offset |
| 1 | nmos | 0.7u | 22.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 61.9177u | 104.639uA | 23.8804ns | 0.00233 | 86.1 | misses offset |
| 1 | nmos | 0.7u | 22.0 | 1u | 1u | 10.0 | 14.0 | miss | 63.0166u | 105.986uA | 23.8855ns | 0.00111 | 85.1 | misses offset |
| 1 | nmos | 0.7u | 22.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 61.9181u | 102.925uA | 23.8805ns | 0.00158 | 85.9 | misses offset |
| 1 | nmos | 0.7u | 22.0 | 2u | 1u | 10.0 | 14.0 | miss | 63.0166u | 104.751uA | 23.8857ns | 0.000811 | 84.9 | misses offset |
| 1 | nmos | 0.7u | 24.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 84.8774u | 100.911uA | 23.3763ns | 0.00222 | 86.0 | misses offset |
| 1 | nmos | 0.7u | 24.0 | 1u | 1u | 10.0 | 14.0 | miss | 86.3183u | 102.137uA | 23.3828ns | 0.00107 | 85.1 | misses offset |
| 1 | nmos | 0.7u | 24.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 84.8774u | 97.8714uA | 23.3767ns | 0.00152 | 85.8 | misses offset |
| 1 | nmos | 0.7u | 24.0 | 2u | 1u | 10.0 | 14.0 | miss | 86.3183u | 99.5328uA | 23.3832ns | 0.000792 | 84.9 | misses offset |
| 1 | nmos | 0.7u | 26.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 123.403u | 98.2613uA | 22.9627ns | 0.00215 | 86.0 | misses offset |
| 1 | nmos | 0.7u | 26.0 | 1u | 1u | 10.0 | 14.0 | miss | 125.441u | 99.4101uA | 22.9715ns | 0.00104 | 85.0 | misses offset |
| 1 | nmos | 0.7u | 26.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 123.405u | 94.2815uA | 22.9632ns | 0.00148 | 85.8 | misses offset |
| 1 | nmos | 0.7u | 26.0 | 2u | 1u | 10.0 | 14.0 | miss | 125.444u | 95.8387uA | 22.972ns | 0.000779 | 84.8 | misses offset |
| 1 | nmos | 0.7u | 28.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 198.993u | 97.0034uA | 22.7307ns | 0.00211 | 85.9 | misses offset |
| 1 | nmos | 0.7u | 28.0 | 1u | 1u | 10.0 | 14.0 | miss | 202.284u | 98.133uA | 22.7433ns | 0.00103 | 84.9 | misses offset |
| 1 | nmos | 0.7u | 28.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 199.002u | 92.579uA | 22.7315ns | 0.00147 | 85.7 | misses offset |
| 1 | nmos | 0.7u | 28.0 | 2u | 1u | 10.0 | 14.0 | miss | 202.294u | 94.1103uA | 22.7442ns | 0.000774 | 84.7 | misses offset |
| 1 | nmos | 0.7u | 30.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 94.4893uA | 24.5215ns | 0.00252 | 85.8 |  |
| 1 | nmos | 0.7u | 30.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 94.4893uA | 24.8518ns | 0.00149 | 84.9 |  |
| 1 | nmos | 0.7u | 30.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 89.1679uA | 24.5254ns | 0.00185 | 85.6 |  |
| 1 | nmos | 0.7u | 30.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 89.1679uA | 24.8556ns | 0.00122 | 84.7 |  |
| 1 | nmos | 1u | 6.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 13.9151mA | 4.43269ns | 0.00962 | 86.5 |  |
| 1 | nmos | 1u | 6.0 | 1u | 1u | 10.0 | 14.0 | miss | 9.55604u | 332.434uA | 28.265ns | 0.00278 | 85.6 | misses idd, offset |
| 1 | nmos | 1u | 6.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 9.43724u | 328.303uA | 28.265ns | 0.00389 | 86.2 | misses idd, offset |
| 1 | nmos | 1u | 6.0 | 2u | 1u | 10.0 | 14.0 | miss | 10.0889u | 350.974uA | 28.2659ns | 0.00172 | 85.6 | misses idd, offset |
| 1 | nmos | 1u | 8.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 6.99715mA | 3.8961ns | 0.00721 | 85.7 |  |
| 1 | nmos | 1u | 8.0 | 1u | 1u | 10.0 | 14.0 | miss | 14.2224u | 248.79uA | 27.8599ns | 0.00218 | 85.5 | misses offset |
| 1 | nmos | 1u | 8.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 13.6545u | 238.857uA | 27.8586ns | 0.00305 | 86.1 | misses offset |
| 1 | nmos | 1u | 8.0 | 2u | 1u | 10.0 | 14.0 | miss | 14.2224u | 248.792uA | 27.8599ns | 0.00138 | 85.3 | misses offset |
| 1 | nmos | 1u | 10.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 19.3481u | 194.712uA | 27.3827ns | 0.00416 | 86.2 | misses offset |
| 1 | nmos | 1u | 10.0 | 1u | 1u | 10.0 | 14.0 | miss | 20.0026u | 201.299uA | 27.385ns | 0.00183 | 85.5 | misses offset |
| 1 | nmos | 1u | 10.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 19.3479u | 194.711uA | 27.383ns | 0.00255 | 86.0 | misses offset |
| 1 | nmos | 1u | 10.0 | 2u | 1u | 10.0 | 14.0 | miss | 20.0026u | 201.3uA | 27.385ns | 0.00118 | 85.3 | misses offset |
| 1 | nmos | 1u | 12.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 26.3649u | 166.2uA | 26.8608ns | 0.00357 | 86.2 | misses offset |
| 1 | nmos | 1u | 12.0 | 1u | 1u | 10.0 | 14.0 | miss | 27.1272u | 171.006uA | 26.8638ns | 0.0016 | 85.4 | misses offset |
| 1 | nmos | 1u | 12.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 26.3649u | 166.201uA | 26.8608ns | 0.00223 | 86.0 | misses offset |
| 1 | nmos | 1u | 12.0 | 2u | 1u | 10.0 | 14.0 | miss | 27.127u | 171.006uA | 26.864ns | 0.00106 | 85.2 | misses offset |
| 1 | nmos | 1u | 14.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 35.091u | 146.487uA | 26.3138ns | 0.00316 | 86.2 | misses offset |
| 1 | nmos | 1u | 14.0 | 1u | 1u | 10.0 | 14.0 | miss | 35.9877u | 150.23uA | 26.3181ns | 0.00144 | 85.4 | misses offset |
| 1 | nmos | 1u | 14.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 35.091u | 146.488uA | 26.3138ns | 0.002 | 86.0 | misses offset |
| 1 | nmos | 1u | 14.0 | 2u | 1u | 10.0 | 14.0 | miss | 35.9877u | 150.232uA | 26.3182ns | 0.000971 | 85.2 | misses offset |
| 1 | nmos | 1u | 16.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 46.1769u | 132.23uA | 25.7615ns | 0.00286 | 86.2 | misses offset |
| 1 | nmos | 1u | 16.0 | 1u | 1u | 10.0 | 14.0 | miss | 47.2469u | 135.294uA | 25.7672ns | 0.00132 | 85.4 | misses offset |
| 1 | nmos | 1u | 16.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 46.1769u | 132.232uA | 25.7616ns | 0.00183 | 86.0 | misses offset |
| 1 | nmos | 1u | 16.0 | 2u | 1u | 10.0 | 14.0 | miss | 47.2469u | 135.296uA | 25.7674ns | 0.000909 | 85.2 | misses offset |
| 1 | nmos | 1u | 18.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 60.6481u | 121.625uA | 25.2227ns | 0.00264 | 86.2 | misses offset |
| 1 | nmos | 1u | 18.0 | 1u | 1u | 10.0 | 14.0 | miss | 61.9492u | 124.234uA | 25.2298ns | 0.00124 | 85.3 | misses offset |
| 1 | nmos | 1u | 18.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 60.6485u | 121.627uA | 25.2227ns | 0.00171 | 86.0 | misses offset |
| 1 | nmos | 1u | 18.0 | 2u | 1u | 10.0 | 14.0 | miss | 61.9496u | 124.237uA | 25.2298ns | 0.000864 | 85.1 | misses offset |
| 1 | nmos | 1u | 20.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 80.309u | 113.653uA | 24.7161ns | 0.00247 | 86.2 | misses offset |
| 1 | nmos | 1u | 20.0 | 1u | 1u | 10.0 | 14.0 | miss | 81.9328u | 115.951uA | 24.725ns | 0.00117 | 85.3 | misses offset |
| 1 | nmos | 1u | 20.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 80.3098u | 113.656uA | 24.7163ns | 0.00161 | 86.0 | misses offset |
| 1 | nmos | 1u | 20.0 | 2u | 1u | 10.0 | 14.0 | miss | 81.9336u | 115.954uA | 24.7252ns | 0.000831 | 85.1 | misses offset |
| 1 | nmos | 1u | 22.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 108.114u | 108.185uA | 24.2638ns | 0.00234 | 86.2 | misses offset |
| 1 | nmos | 1u | 22.0 | 1u | 1u | 10.0 | 14.0 | miss | 110.209u | 109.818uA | 24.2753ns | 0.00112 | 85.3 | misses offset |
| 1 | nmos | 1u | 22.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 108.117u | 107.734uA | 24.264ns | 0.00154 | 86.0 | misses offset |
| 1 | nmos | 1u | 22.0 | 2u | 1u | 10.0 | 14.0 | miss | 110.211u | 109.821uA | 24.2756ns | 0.000807 | 85.1 | misses offset |
| 1 | nmos | 1u | 24.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 151.469u | 105.226uA | 23.9062ns | 0.00225 | 86.2 | misses offset |
| 1 | nmos | 1u | 24.0 | 1u | 1u | 10.0 | 14.0 | miss | 154.343u | 106.677uA | 23.9212ns | 0.00109 | 85.2 | misses offset |
| 1 | nmos | 1u | 24.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 151.474u | 103.724uA | 23.9066ns | 0.0015 | 86.0 | misses offset |
| 1 | nmos | 1u | 24.0 | 2u | 1u | 10.0 | 14.0 | miss | 154.347u | 105.691uA | 23.9217ns | 0.000791 | 85.0 | misses offset |
| 1 | nmos | 1u | 26.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 227.554u | 103.94uA | 23.7195ns | 0.00221 | 86.1 | misses offset |
| 1 | nmos | 1u | 26.0 | 1u | 1u | 10.0 | 14.0 | miss | 231.921u | 105.384uA | 23.7401ns | 0.00108 | 85.2 | misses offset |
| 1 | nmos | 1u | 26.0 | 2u | 0.5u | 10.0 | 14.0 | ok | 227.568u | 101.984uA | 23.7203ns | 0.00148 | 85.9 |  |
| 1 | nmos | 1u | 26.0 | 2u | 1u | 10.0 | 14.0 | ok | 231.934u | 103.941uA | 23.7408ns | 0.000785 | 85.0 |  |
| 1 | nmos | 1u | 28.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 394.03u | 105.827uA | 23.9099ns | 0.00227 | 86.1 | misses offset |
| 1 | nmos | 1u | 28.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 106.996uA | 24.0361ns | 0.00111 | 85.1 |  |
| 1 | nmos | 1u | 28.0 | 2u | 0.5u | 10.0 | 14.0 | ok | 394.079u | 104.55uA | 23.9113ns | 0.00152 | 85.9 |  |
| 1 | nmos | 1u | 28.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 106.121uA | 24.0395ns | 0.000813 | 84.9 |  |
| 1 | nmos | 1u | 30.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 62.6683uA | 49.2614ns | 0.0805 | 86.2 |  |
| 1 | nmos | 1u | 30.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 62.6683uA | 49.587ns | 0.0821 | 85.7 |  |
| 1 | nmos | 1u | 30.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 46.0312uA | 49.2688ns | 0.0798 | 86.1 |  |
| 1 | nmos | 1u | 30.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 46.0312uA | 49.5941ns | 0.0818 | 85.6 |  |
| 1 | nmos | 1.5u | 6.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 8.56203mA | 5.7036ns | 0.011 | 87.0 |  |
| 1 | nmos | 1.5u | 6.0 | 1u | 1u | 10.0 | 14.0 | miss | 15.8393u | 339.042uA | 28.2843ns | 0.0028 | 85.6 | misses idd, offset |
| 1 | nmos | 1.5u | 6.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 8.56206mA | 12.4087ns | 0.0063 | 88.2 |  |
| 1 | nmos | 1.5u | 6.0 | 2u | 1u | 10.0 | 14.0 | miss | 16.8298u | 360.244uA | 28.2864ns | 0.00173 | 85.6 | misses idd, offset |
| 1 | nmos | 1.5u | 8.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 4.25533mA | 5.37939ns | 0.00816 | 86.4 |  |
| 1 | nmos | 1.5u | 8.0 | 1u | 1u | 10.0 | 14.0 | miss | 24.0438u | 255.786uA | 27.9063ns | 0.00221 | 85.6 | misses offset |
| 1 | nmos | 1.5u | 8.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 23.0338u | 245.043uA | 27.9032ns | 0.00306 | 86.1 | misses offset |
| 1 | nmos | 1.5u | 8.0 | 2u | 1u | 10.0 | 14.0 | miss | 24.0438u | 255.787uA | 27.9064ns | 0.0014 | 85.4 | misses offset |
| 1 | nmos | 1.5u | 10.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 2.43089mA | 5.60484ns | 0.00648 | 86.2 |  |
| 1 | nmos | 1.5u | 10.0 | 1u | 1u | 10.0 | 14.0 | miss | 34.3603u | 208.816uA | 27.4761ns | 0.00186 | 85.6 | misses offset |
| 1 | nmos | 1.5u | 10.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 33.1573u | 201.506uA | 27.4709ns | 0.00257 | 86.1 | misses offset |
| 1 | nmos | 1.5u | 10.0 | 2u | 1u | 10.0 | 14.0 | miss | 34.3605u | 208.818uA | 27.4761ns | 0.0012 | 85.4 | misses offset |
| 1 | nmos | 1.5u | 12.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 45.8554u | 173.659uA | 27.0121ns | 0.00366 | 86.3 | misses offset |
| 1 | nmos | 1.5u | 12.0 | 1u | 1u | 10.0 | 14.0 | miss | 47.3042u | 179.145uA | 27.0197ns | 0.00164 | 85.6 | misses offset |
| 1 | nmos | 1.5u | 12.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 45.8554u | 173.66uA | 27.0123ns | 0.00225 | 86.2 | misses offset |
| 1 | nmos | 1.5u | 12.0 | 2u | 1u | 10.0 | 14.0 | miss | 47.3046u | 179.148uA | 27.0197ns | 0.00108 | 85.4 | misses offset |
| 1 | nmos | 1.5u | 14.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 61.9834u | 154.708uA | 26.5511ns | 0.00327 | 86.4 | misses offset |
| 1 | nmos | 1.5u | 14.0 | 1u | 1u | 10.0 | 14.0 | miss | 63.7518u | 159.122uA | 26.5614ns | 0.00149 | 85.6 | misses offset |
| 1 | nmos | 1.5u | 14.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 61.9838u | 154.71uA | 26.5512ns | 0.00203 | 86.2 | misses offset |
| 1 | nmos | 1.5u | 14.0 | 2u | 1u | 10.0 | 14.0 | miss | 63.7521u | 159.124uA | 26.5615ns | 0.000992 | 85.4 | misses offset |
| 1 | nmos | 1.5u | 16.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 82.9531u | 141.378uA | 26.1109ns | 0.00299 | 86.4 | misses offset |
| 1 | nmos | 1.5u | 16.0 | 1u | 1u | 10.0 | 14.0 | miss | 85.1515u | 145.125uA | 26.1246ns | 0.00138 | 85.6 | misses offset |
| 1 | nmos | 1.5u | 16.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 82.9546u | 141.383uA | 26.1109ns | 0.00187 | 86.2 | misses offset |
| 1 | nmos | 1.5u | 16.0 | 2u | 1u | 10.0 | 14.0 | miss | 85.153u | 145.129uA | 26.1246ns | 0.000933 | 85.4 | misses offset |
| 1 | nmos | 1.5u | 18.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 111.035u | 131.957uA | 25.7147ns | 0.00279 | 86.4 | misses offset |
| 1 | nmos | 1.5u | 18.0 | 1u | 1u | 10.0 | 14.0 | miss | 113.838u | 135.288uA | 25.7326ns | 0.0013 | 85.6 | misses offset |
| 1 | nmos | 1.5u | 18.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 111.038u | 131.961uA | 25.7149ns | 0.00176 | 86.2 | misses offset |
| 1 | nmos | 1.5u | 18.0 | 2u | 1u | 10.0 | 14.0 | miss | 113.84u | 135.292uA | 25.7328ns | 0.000893 | 85.4 | misses offset |
| 1 | nmos | 1.5u | 20.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 150.554u | 125.616uA | 25.3922ns | 0.00265 | 86.5 | misses offset |
| 1 | nmos | 1.5u | 20.0 | 1u | 1u | 10.0 | 14.0 | miss | 154.27u | 128.716uA | 25.4151ns | 0.00125 | 85.6 | misses offset |
| 1 | nmos | 1.5u | 20.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 150.559u | 125.622uA | 25.3925ns | 0.00169 | 86.3 | misses offset |
| 1 | nmos | 1.5u | 20.0 | 2u | 1u | 10.0 | 14.0 | miss | 154.274u | 128.722uA | 25.4155ns | 0.000866 | 85.4 | misses offset |
| 1 | nmos | 1.5u | 22.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 209.92u | 122.158uA | 25.1846ns | 0.00257 | 86.5 | misses offset |
| 1 | nmos | 1.5u | 22.0 | 1u | 1u | 10.0 | 14.0 | miss | 215.147u | 125.2uA | 25.2145ns | 0.00122 | 85.6 | misses offset |
| 1 | nmos | 1.5u | 22.0 | 2u | 0.5u | 10.0 | 14.0 | ok | 209.93u | 122.166uA | 25.1852ns | 0.00165 | 86.3 |  |
| 1 | nmos | 1.5u | 22.0 | 2u | 1u | 10.0 | 14.0 | ok | 215.159u | 125.209uA | 25.215ns | 0.000851 | 85.4 |  |
| 1 | nmos | 1.5u | 24.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 307.123u | 122.122uA | 25.1573ns | 0.00257 | 86.5 | misses offset |
| 1 | nmos | 1.5u | 24.0 | 1u | 1u | 10.0 | 14.0 | miss | 315.215u | 125.34uA | 25.1971ns | 0.00122 | 85.7 | misses offset |
| 1 | nmos | 1.5u | 24.0 | 2u | 0.5u | 10.0 | 14.0 | ok | 307.15u | 122.136uA | 25.1581ns | 0.00165 | 86.3 |  |
| 1 | nmos | 1.5u | 24.0 | 2u | 1u | 10.0 | 14.0 | ok | 315.242u | 125.353uA | 25.1979ns | 0.000851 | 85.5 |  |
| 1 | nmos | 1.5u | 26.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 104.325uA | 29.3388ns | 0.00354 | 86.6 |  |
| 1 | nmos | 1.5u | 26.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 104.325uA | 29.7986ns | 0.00239 | 85.8 |  |
| 1 | nmos | 1.5u | 26.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 102.499uA | 29.3425ns | 0.00264 | 86.4 |  |
| 1 | nmos | 1.5u | 26.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 102.499uA | 29.8022ns | 0.00203 | 85.7 |  |
| 1 | nmos | 1.5u | 28.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 71.9164uA | 45.9851ns | 0.0354 | 86.5 |  |
| 1 | nmos | 1.5u | 28.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 71.9164uA | 46.3848ns | 0.0358 | 86.1 |  |
| 1 | nmos | 1.5u | 28.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 58.5672uA | 45.9914ns | 0.0346 | 86.4 |  |
| 1 | nmos | 1.5u | 28.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 58.5672uA | 46.3909ns | 0.0355 | 86.0 |  |
| 1 | nmos | 1.5u | 30.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 45.8053uA | 103.962ns | 0.468 | 86.5 |  |
| 1 | nmos | 1.5u | 30.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 45.8053uA | 104.271ns | 0.469 | 86.3 |  |
| 1 | nmos | 1.5u | 30.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 28.636uA | 103.976ns | 0.467 | 86.5 |  |
| 1 | nmos | 1.5u | 30.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 28.636uA | 104.285ns | 0.468 | 86.3 |  |
| 1 | pmos | 0.45u | 6.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 8.94794mA | 5.20874ns | 0.0136 | 88.4 |  |
| 1 | pmos | 0.45u | 6.0 | 1u | 1u | 10.0 | 14.0 | miss | 15.645u | 349.976uA | 26.8979ns | 0.00472 | 86.4 | misses idd, offset |
| 1 | pmos | 0.45u | 6.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 8.94797mA | 13.7621ns | 0.0082 | 89.2 |  |
| 1 | pmos | 0.45u | 6.0 | 2u | 1u | 10.0 | 14.0 | miss | 19.4405u | 434.883uA | 28.265ns | 0.00302 | 87.0 | misses idd, offset |
| 1 | pmos | 0.45u | 8.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 4.57554mA | 4.6254ns | 0.0104 | 87.9 |  |
| 1 | pmos | 0.45u | 8.0 | 1u | 1u | 10.0 | 14.0 | miss | 21.6368u | 247.501uA | 27.8509ns | 0.00377 | 86.3 | misses offset |
| 1 | pmos | 0.45u | 8.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 4.57555mA | 11.014ns | 0.00634 | 88.8 |  |
| 1 | pmos | 0.45u | 8.0 | 2u | 1u | 10.0 | 14.0 | miss | 24.9485u | 285.383uA | 27.8549ns | 0.00242 | 86.6 | misses offset |
| 1 | pmos | 0.45u | 10.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 2.62878mA | 4.5697ns | 0.00846 | 87.4 |  |
| 1 | pmos | 0.45u | 10.0 | 1u | 1u | 10.0 | 14.0 | miss | 30.426u | 199.958uA | 27.3678ns | 0.00316 | 86.3 | misses offset |
| 1 | pmos | 0.45u | 10.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 32.2821u | 212.157uA | 26.8479ns | 0.00448 | 86.6 | misses offset |
| 1 | pmos | 0.45u | 10.0 | 2u | 1u | 10.0 | 14.0 | miss | 32.8098u | 215.626uA | 27.3718ns | 0.00207 | 86.4 | misses offset |
| 1 | pmos | 0.45u | 12.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 1.61997mA | 4.86341ns | 0.00716 | 87.0 |  |
| 1 | pmos | 0.45u | 12.0 | 1u | 1u | 10.0 | 14.0 | miss | 41.892u | 169.66uA | 26.8362ns | 0.00276 | 86.3 | misses offset |
| 1 | pmos | 0.45u | 12.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 41.9114u | 169.738uA | 26.8365ns | 0.00397 | 86.5 | misses offset |
| 1 | pmos | 0.45u | 12.0 | 2u | 1u | 10.0 | 14.0 | miss | 43.3746u | 175.664uA | 26.8394ns | 0.00184 | 86.3 | misses offset |
| 1 | pmos | 0.45u | 14.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 1.04167mA | 5.46918ns | 0.00622 | 86.6 |  |
| 1 | pmos | 0.45u | 14.0 | 1u | 1u | 10.0 | 14.0 | miss | 57.1895u | 148.932uA | 26.2792ns | 0.00248 | 86.2 | misses offset |
| 1 | pmos | 0.45u | 14.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 55.9537u | 145.714uA | 26.2767ns | 0.00358 | 86.4 | misses offset |
| 1 | pmos | 0.45u | 14.0 | 2u | 1u | 10.0 | 14.0 | miss | 57.6306u | 150.081uA | 26.2804ns | 0.00169 | 86.2 | misses offset |
| 1 | pmos | 0.45u | 16.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 81.3794u | 139.457uA | 24.2753ns | 0.00486 | 86.5 | misses offset |
| 1 | pmos | 0.45u | 16.0 | 1u | 1u | 10.0 | 14.0 | miss | 78.2586u | 134.109uA | 25.7192ns | 0.00228 | 86.2 | misses offset |
| 1 | pmos | 0.45u | 16.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 76.5225u | 131.134uA | 25.7153ns | 0.0033 | 86.4 | misses offset |
| 1 | pmos | 0.45u | 16.0 | 2u | 1u | 10.0 | 14.0 | miss | 78.2617u | 134.114uA | 25.7194ns | 0.00158 | 86.1 | misses offset |
| 1 | pmos | 0.45u | 18.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 108.898u | 123.68uA | 24.6187ns | 0.00456 | 86.5 | misses offset |
| 1 | pmos | 0.45u | 18.0 | 1u | 1u | 10.0 | 14.0 | miss | 108.534u | 123.266uA | 25.18ns | 0.00213 | 86.2 | misses offset |
| 1 | pmos | 0.45u | 18.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 106.305u | 120.734uA | 25.1749ns | 0.0031 | 86.4 | misses offset |
| 1 | pmos | 0.45u | 18.0 | 2u | 1u | 10.0 | 14.0 | miss | 108.541u | 123.274uA | 25.1803ns | 0.0015 | 86.1 | misses offset |
| 1 | pmos | 0.45u | 20.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 152.153u | 113.36uA | 24.6426ns | 0.00435 | 86.4 | misses offset |
| 1 | pmos | 0.45u | 20.0 | 1u | 1u | 10.0 | 14.0 | miss | 154.892u | 115.401uA | 24.691ns | 0.00202 | 86.2 | misses offset |
| 1 | pmos | 0.45u | 20.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 151.889u | 113.164uA | 24.6841ns | 0.00297 | 86.3 | misses offset |
| 1 | pmos | 0.45u | 20.0 | 2u | 1u | 10.0 | 14.0 | miss | 154.907u | 115.413uA | 24.6915ns | 0.00144 | 86.0 | misses offset |
| 1 | pmos | 0.45u | 22.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 229.065u | 108.47uA | 24.2927ns | 0.0042 | 86.4 | misses offset |
| 1 | pmos | 0.45u | 22.0 | 1u | 1u | 10.0 | 14.0 | miss | 233.474u | 110.197uA | 24.3026ns | 0.00196 | 86.1 | misses offset |
| 1 | pmos | 0.45u | 22.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 229.1u | 108.133uA | 24.2938ns | 0.00289 | 86.3 | misses offset |
| 1 | pmos | 0.45u | 22.0 | 2u | 1u | 10.0 | 14.0 | miss | 233.507u | 110.213uA | 24.3038ns | 0.00142 | 86.0 | misses offset |
| 1 | pmos | 0.45u | 24.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 384.824u | 107.173uA | 24.1209ns | 0.00417 | 86.3 | misses offset |
| 1 | pmos | 0.45u | 24.0 | 1u | 1u | 10.0 | 14.0 | miss | 392.306u | 108.699uA | 24.1356ns | 0.00195 | 86.0 | misses offset |
| 1 | pmos | 0.45u | 24.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 384.927u | 106.387uA | 24.1232ns | 0.0029 | 86.2 | misses offset |
| 1 | pmos | 0.45u | 24.0 | 2u | 1u | 10.0 | 14.0 | miss | 392.406u | 108.454uA | 24.1379ns | 0.00142 | 85.9 | misses offset |
| 1 | pmos | 0.45u | 26.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 68.2343uA | 43.7362ns | 0.0418 | 86.3 |  |
| 1 | pmos | 0.45u | 26.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 68.2343uA | 44.0723ns | 0.0414 | 86.1 |  |
| 1 | pmos | 0.45u | 26.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 53.5742uA | 43.7517ns | 0.0406 | 86.2 |  |
| 1 | pmos | 0.45u | 26.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 53.5742uA | 44.0869ns | 0.041 | 86.1 |  |
| 1 | pmos | 0.45u | 28.0 | 1u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.6445 /V at vgs 0.5812 (sg13_hv_pmos tt L=4.5e-7 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 0.45u | 28.0 | 1u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.6445 /V at vgs 0.5812 (sg13_hv_pmos tt L=4.5e-7 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 0.45u | 28.0 | 2u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.6445 /V at vgs 0.5812 (sg13_hv_pmos tt L=4.5e-7 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 0.45u | 28.0 | 2u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.6445 /V at vgs 0.5812 (sg13_hv_pmos tt L=4.5e-7 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 0.45u | 30.0 | 1u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.6445 /V at vgs 0.5812 (sg13_hv_pmos tt L=4.5e-7 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 0.45u | 30.0 | 1u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.6445 /V at vgs 0.5812 (sg13_hv_pmos tt L=4.5e-7 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 0.45u | 30.0 | 2u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.6445 /V at vgs 0.5812 (sg13_hv_pmos tt L=4.5e-7 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 0.45u | 30.0 | 2u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.6445 /V at vgs 0.5812 (sg13_hv_pmos tt L=4.5e-7 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 0.7u | 6.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 5.42246mA | 6.4774ns | 0.0144 | 88.4 |  |
| 1 | pmos | 0.7u | 6.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 5.42246mA | 8.4091ns | 0.00604 | 87.7 |  |
| 1 | pmos | 0.7u | 6.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 5.42247mA | 15.8882ns | 0.00845 | 89.2 |  |
| 1 | pmos | 0.7u | 6.0 | 2u | 1u | 10.0 | 14.0 | miss | 33.1552u | 449.458uA | 28.2859ns | 0.00289 | 87.1 | misses idd, offset |
| 1 | pmos | 0.7u | 8.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 2.80034mA | 6.13393ns | 0.0108 | 87.9 |  |
| 1 | pmos | 0.7u | 8.0 | 1u | 1u | 10.0 | 14.0 | miss | 36.1162u | 252.844uA | 27.8873ns | 0.00366 | 86.4 | misses offset |
| 1 | pmos | 0.7u | 8.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 2.80034mA | 13.1426ns | 0.00637 | 88.8 |  |
| 1 | pmos | 0.7u | 8.0 | 2u | 1u | 10.0 | 14.0 | miss | 42.1687u | 295.217uA | 27.8972ns | 0.00228 | 86.7 | misses offset |
| 1 | pmos | 0.7u | 10.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 1.61943mA | 6.43541ns | 0.00866 | 87.4 |  |
| 1 | pmos | 0.7u | 10.0 | 1u | 1u | 10.0 | 14.0 | miss | 50.7711u | 205.55uA | 27.4376ns | 0.00304 | 86.4 | misses offset |
| 1 | pmos | 0.7u | 10.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 52.9092u | 214.207uA | 27.4426ns | 0.00419 | 86.7 | misses offset |
| 1 | pmos | 0.7u | 10.0 | 2u | 1u | 10.0 | 14.0 | miss | 55.3399u | 224.048uA | 27.4479ns | 0.00193 | 86.5 | misses offset |
| 1 | pmos | 0.7u | 12.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 1.00169mA | 7.20709ns | 0.0072 | 87.1 |  |
| 1 | pmos | 0.7u | 12.0 | 1u | 1u | 10.0 | 14.0 | miss | 70.1569u | 175.689uA | 26.956ns | 0.00264 | 86.4 | misses offset |
| 1 | pmos | 0.7u | 12.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 70.6754u | 176.988uA | 26.9578ns | 0.00363 | 86.6 | misses offset |
| 1 | pmos | 0.7u | 12.0 | 2u | 1u | 10.0 | 14.0 | miss | 73.3634u | 183.72uA | 26.9649ns | 0.0017 | 86.4 | misses offset |
| 1 | pmos | 0.7u | 14.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 645.006uA | 8.44294ns | 0.00615 | 86.8 |  |
| 1 | pmos | 0.7u | 14.0 | 1u | 1u | 10.0 | 14.0 | miss | 96.5012u | 155.61uA | 26.4696ns | 0.00237 | 86.4 | misses offset |
| 1 | pmos | 0.7u | 14.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 95.0315u | 153.24uA | 26.4658ns | 0.00325 | 86.5 | misses offset |
| 1 | pmos | 0.7u | 14.0 | 2u | 1u | 10.0 | 14.0 | miss | 98.1841u | 158.324uA | 26.4753ns | 0.00154 | 86.3 | misses offset |
| 1 | pmos | 0.7u | 16.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 136.171u | 144.367uA | 25.0283ns | 0.00469 | 86.6 | misses offset |
| 1 | pmos | 0.7u | 16.0 | 1u | 1u | 10.0 | 14.0 | miss | 133.676u | 141.722uA | 26.0083ns | 0.00218 | 86.4 | misses offset |
| 1 | pmos | 0.7u | 16.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 130.399u | 138.248uA | 25.9983ns | 0.00298 | 86.5 | misses offset |
| 1 | pmos | 0.7u | 16.0 | 2u | 1u | 10.0 | 14.0 | miss | 133.686u | 141.733uA | 26.0086ns | 0.00144 | 86.2 | misses offset |
| 1 | pmos | 0.7u | 18.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 186.677u | 130.646uA | 25.3506ns | 0.00442 | 86.6 | misses offset |
| 1 | pmos | 0.7u | 18.0 | 1u | 1u | 10.0 | 14.0 | miss | 189.023u | 132.287uA | 25.607ns | 0.00205 | 86.4 | misses offset |
| 1 | pmos | 0.7u | 18.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 184.614u | 129.202uA | 25.5937ns | 0.00281 | 86.5 | misses offset |
| 1 | pmos | 0.7u | 18.0 | 2u | 1u | 10.0 | 14.0 | miss | 189.044u | 132.303uA | 25.6076ns | 0.00137 | 86.3 | misses offset |
| 1 | pmos | 0.7u | 20.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 271.977u | 123.798uA | 25.3006ns | 0.00426 | 86.6 | misses offset |
| 1 | pmos | 0.7u | 20.0 | 1u | 1u | 10.0 | 14.0 | miss | 278.411u | 126.727uA | 25.3196ns | 0.00198 | 86.4 | misses offset |
| 1 | pmos | 0.7u | 20.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 272.025u | 123.821uA | 25.3017ns | 0.0027 | 86.5 | misses offset |
| 1 | pmos | 0.7u | 20.0 | 2u | 1u | 10.0 | 14.0 | miss | 278.46u | 126.749uA | 25.3207ns | 0.00133 | 86.3 | misses offset |
| 1 | pmos | 0.7u | 22.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 113.513uA | 26.7642ns | 0.00442 | 86.6 |  |
| 1 | pmos | 0.7u | 22.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 113.513uA | 27.2284ns | 0.00229 | 86.4 |  |
| 1 | pmos | 0.7u | 22.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 113.513uA | 26.7719ns | 0.00292 | 86.5 |  |
| 1 | pmos | 0.7u | 22.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 113.513uA | 27.2357ns | 0.00167 | 86.3 |  |
| 1 | pmos | 0.7u | 24.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 76.2025uA | 42.3125ns | 0.0239 | 86.6 |  |
| 1 | pmos | 0.7u | 24.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 76.2025uA | 42.7142ns | 0.023 | 86.4 |  |
| 1 | pmos | 0.7u | 24.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 64.3754uA | 42.326ns | 0.0225 | 86.5 |  |
| 1 | pmos | 0.7u | 24.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 64.3754uA | 42.7269ns | 0.0224 | 86.3 |  |
| 1 | pmos | 0.7u | 26.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 49.7839uA | 86.1363ns | 0.35 | 86.5 |  |
| 1 | pmos | 0.7u | 26.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 49.7839uA | 86.453ns | 0.351 | 86.4 |  |
| 1 | pmos | 0.7u | 26.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 32.6139uA | 86.1665ns | 0.349 | 86.5 |  |
| 1 | pmos | 0.7u | 26.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 32.6139uA | 86.4812ns | 0.35 | 86.4 |  |
| 1 | pmos | 0.7u | 28.0 | 1u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.2019 /V at vgs 0.6251 (sg13_hv_pmos tt L=7e-7 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 0.7u | 28.0 | 1u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.2019 /V at vgs 0.6251 (sg13_hv_pmos tt L=7e-7 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 0.7u | 28.0 | 2u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.2019 /V at vgs 0.6251 (sg13_hv_pmos tt L=7e-7 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 0.7u | 28.0 | 2u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.2019 /V at vgs 0.6251 (sg13_hv_pmos tt L=7e-7 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 0.7u | 30.0 | 1u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.2019 /V at vgs 0.6251 (sg13_hv_pmos tt L=7e-7 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 0.7u | 30.0 | 1u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.2019 /V at vgs 0.6251 (sg13_hv_pmos tt L=7e-7 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 0.7u | 30.0 | 2u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.2019 /V at vgs 0.6251 (sg13_hv_pmos tt L=7e-7 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 0.7u | 30.0 | 2u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.2019 /V at vgs 0.6251 (sg13_hv_pmos tt L=7e-7 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 1u | 6.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 3.65465mA | 8.2069ns | 0.0158 | 88.4 |  |
| 1 | pmos | 1u | 6.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 3.65465mA | 10.349ns | 0.00662 | 87.9 |  |
| 1 | pmos | 1u | 6.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 3.65465mA | 18.643ns | 0.00919 | 89.1 |  |
| 1 | pmos | 1u | 6.0 | 2u | 1u | 10.0 | 14.0 | miss | 52.4788u | 479.479uA | 28.3242ns | 0.00294 | 87.3 | misses idd, offset |
| 1 | pmos | 1u | 8.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 1.89322mA | 8.23946ns | 0.0118 | 87.9 |  |
| 1 | pmos | 1u | 8.0 | 1u | 1u | 10.0 | 14.0 | miss | 55.5775u | 263.051uA | 27.9511ns | 0.00373 | 86.5 | misses offset |
| 1 | pmos | 1u | 8.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 1.89322mA | 15.9889ns | 0.00686 | 88.7 |  |
| 1 | pmos | 1u | 8.0 | 2u | 1u | 10.0 | 14.0 | miss | 66.6186u | 315.309uA | 27.9734ns | 0.00232 | 86.9 | misses idd, offset |
| 1 | pmos | 1u | 10.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 1.09735mA | 9.07028ns | 0.00936 | 87.5 |  |
| 1 | pmos | 1u | 10.0 | 1u | 1u | 10.0 | 14.0 | miss | 78.8849u | 216.412uA | 27.5594ns | 0.00313 | 86.5 | misses offset |
| 1 | pmos | 1u | 10.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 83.5619u | 229.243uA | 27.5723ns | 0.00427 | 86.9 | misses offset |
| 1 | pmos | 1u | 10.0 | 2u | 1u | 10.0 | 14.0 | miss | 88.002u | 241.424uA | 27.5839ns | 0.00196 | 86.7 | misses offset |
| 1 | pmos | 1u | 12.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 679.732uA | 10.532ns | 0.00772 | 87.3 |  |
| 1 | pmos | 1u | 12.0 | 1u | 1u | 10.0 | 14.0 | miss | 110.424u | 187.646uA | 27.1632ns | 0.00274 | 86.6 | misses offset |
| 1 | pmos | 1u | 12.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 112.976u | 191.983uA | 27.1719ns | 0.00373 | 86.8 | misses offset |
| 1 | pmos | 1u | 12.0 | 2u | 1u | 10.0 | 14.0 | miss | 118.081u | 200.659uA | 27.1876ns | 0.00174 | 86.6 | misses offset |
| 1 | pmos | 1u | 14.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 437.988uA | 13.1232ns | 0.00655 | 87.2 |  |
| 1 | pmos | 1u | 14.0 | 1u | 1u | 10.0 | 14.0 | miss | 154.522u | 169.197uA | 26.7965ns | 0.00249 | 86.6 | misses offset |
| 1 | pmos | 1u | 14.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 154.558u | 169.237uA | 26.7975ns | 0.00337 | 86.8 | misses offset |
| 1 | pmos | 1u | 14.0 | 2u | 1u | 10.0 | 14.0 | miss | 160.88u | 176.16uA | 26.8187ns | 0.0016 | 86.6 | misses offset |
| 1 | pmos | 1u | 16.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 238.299u | 171.509uA | 24.2606ns | 0.00507 | 86.9 | misses offset |
| 1 | pmos | 1u | 16.0 | 1u | 1u | 10.0 | 14.0 | miss | 219.205u | 157.767uA | 26.4985ns | 0.00234 | 86.6 | misses offset |
| 1 | pmos | 1u | 16.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 216.025u | 155.478uA | 26.4889ns | 0.00315 | 86.8 | misses offset |
| 1 | pmos | 1u | 16.0 | 2u | 1u | 10.0 | 14.0 | miss | 224.477u | 161.561uA | 26.5176ns | 0.00151 | 86.6 | misses offset |
| 1 | pmos | 1u | 18.0 | 1u | 0.5u | 10.0 | 14.0 | miss | 339.34u | 161.064uA | 24.7103ns | 0.0049 | 87.0 | misses offset |
| 1 | pmos | 1u | 18.0 | 1u | 1u | 10.0 | 14.0 | miss | 320.781u | 152.256uA | 26.3212ns | 0.00226 | 86.7 | misses offset |
| 1 | pmos | 1u | 18.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 313.475u | 148.788uA | 26.2993ns | 0.00304 | 86.9 | misses offset |
| 1 | pmos | 1u | 18.0 | 2u | 1u | 10.0 | 14.0 | miss | 325.982u | 154.725uA | 26.339ns | 0.00146 | 86.6 | misses offset |
| 1 | pmos | 1u | 20.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 123.271uA | 29.7872ns | 0.00538 | 87.0 |  |
| 1 | pmos | 1u | 20.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 123.271uA | 30.351ns | 0.00298 | 86.8 |  |
| 1 | pmos | 1u | 20.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 123.271uA | 29.7943ns | 0.00358 | 86.9 |  |
| 1 | pmos | 1u | 20.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 123.271uA | 30.3578ns | 0.00223 | 86.7 |  |
| 1 | pmos | 1u | 22.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 85.2094uA | 42.442ns | 0.0175 | 86.9 |  |
| 1 | pmos | 1u | 22.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 85.2094uA | 42.931ns | 0.0161 | 86.7 |  |
| 1 | pmos | 1u | 22.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 76.5847uA | 42.4535ns | 0.0159 | 86.8 |  |
| 1 | pmos | 1u | 22.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 76.5847uA | 42.9418ns | 0.0155 | 86.7 |  |
| 1 | pmos | 1u | 24.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 60.4712uA | 67.3851ns | 0.139 | 86.8 |  |
| 1 | pmos | 1u | 24.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 60.4712uA | 67.797ns | 0.14 | 86.7 |  |
| 1 | pmos | 1u | 24.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 43.3011uA | 67.4054ns | 0.138 | 86.8 |  |
| 1 | pmos | 1u | 24.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 43.3011uA | 67.8161ns | 0.14 | 86.7 |  |
| 1 | pmos | 1u | 26.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 42.3491uA | 140.944ns | 0.575 | 86.7 |  |
| 1 | pmos | 1u | 26.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 42.3491uA | 141.238ns | 0.574 | 86.7 |  |
| 1 | pmos | 1u | 26.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 25.1789uA | 140.991ns | 0.574 | 86.7 |  |
| 1 | pmos | 1u | 26.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 25.1789uA | 141.283ns | 0.574 | 86.6 |  |
| 1 | pmos | 1u | 28.0 | 1u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.0894 /V at vgs 0.6500 (sg13_hv_pmos tt L=1e-6 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 1u | 28.0 | 1u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.0894 /V at vgs 0.6500 (sg13_hv_pmos tt L=1e-6 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 1u | 28.0 | 2u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.0894 /V at vgs 0.6500 (sg13_hv_pmos tt L=1e-6 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 1u | 28.0 | 2u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.0894 /V at vgs 0.6500 (sg13_hv_pmos tt L=1e-6 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 1u | 30.0 | 1u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.0894 /V at vgs 0.6500 (sg13_hv_pmos tt L=1e-6 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 1u | 30.0 | 1u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.0894 /V at vgs 0.6500 (sg13_hv_pmos tt L=1e-6 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 1u | 30.0 | 2u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.0894 /V at vgs 0.6500 (sg13_hv_pmos tt L=1e-6 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 1u | 30.0 | 2u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.0894 /V at vgs 0.6500 (sg13_hv_pmos tt L=1e-6 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 1.5u | 6.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 2.3447mA | 11.6066ns | 0.0183 | 88.5 |  |
| 1 | pmos | 1.5u | 6.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 2.3447mA | 14.0993ns | 0.00766 | 88.1 |  |
| 1 | pmos | 1.5u | 6.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 2.34471mA | 23.7505ns | 0.0106 | 89.1 |  |
| 1 | pmos | 1.5u | 6.0 | 2u | 1u | 10.0 | 14.0 | miss | 101.176u | 593.069uA | 28.4276ns | 0.00323 | 87.7 | misses idd, offset |
| 1 | pmos | 1.5u | 8.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 1.21497mA | 12.4835ns | 0.0136 | 88.1 |  |
| 1 | pmos | 1.5u | 8.0 | 1u | 1u | 10.0 | 14.0 | miss | 96.4617u | 292.996uA | 28.1042ns | 0.00406 | 86.8 | misses offset |
| 1 | pmos | 1.5u | 8.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 1.21497mA | 21.4667ns | 0.00787 | 88.7 |  |
| 1 | pmos | 1.5u | 8.0 | 2u | 1u | 10.0 | 14.0 | miss | 128.093u | 389.074uA | 28.1714ns | 0.00258 | 87.4 | misses idd, offset |
| 1 | pmos | 1.5u | 10.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 704.45uA | 14.4477ns | 0.0107 | 87.8 |  |
| 1 | pmos | 1.5u | 10.0 | 1u | 1u | 10.0 | 14.0 | miss | 141.954u | 249.998uA | 27.8479ns | 0.00351 | 86.9 | misses offset |
| 1 | pmos | 1.5u | 10.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 704.451uA | 21.5244ns | 0.00622 | 88.4 |  |
| 1 | pmos | 1.5u | 10.0 | 2u | 1u | 10.0 | 14.0 | miss | 174.932u | 308.077uA | 27.9322ns | 0.00225 | 87.3 | misses idd, offset |
| 1 | pmos | 1.5u | 12.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 436.484uA | 17.9874ns | 0.00878 | 87.7 |  |
| 1 | pmos | 1.5u | 12.0 | 1u | 1u | 10.0 | 14.0 | miss | 208.187u | 227.176uA | 27.6465ns | 0.00321 | 87.0 | misses offset |
| 1 | pmos | 1.5u | 12.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 239.138u | 260.951uA | 27.2135ns | 0.00447 | 87.5 | misses offset |
| 1 | pmos | 1.5u | 12.0 | 2u | 1u | 10.0 | 14.0 | miss | 248.995u | 271.706uA | 27.7553ns | 0.00207 | 87.3 | misses offset |
| 1 | pmos | 1.5u | 14.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 281.256uA | 23.0147ns | 0.00744 | 87.6 |  |
| 1 | pmos | 1.5u | 14.0 | 1u | 1u | 10.0 | 14.0 | miss | 310.572u | 218.375uA | 27.5447ns | 0.00309 | 87.2 | misses offset |
| 1 | pmos | 1.5u | 14.0 | 2u | 0.5u | 10.0 | 14.0 | miss | 344.529u | 242.252uA | 27.5354ns | 0.00432 | 87.6 | misses offset |
| 1 | pmos | 1.5u | 14.0 | 2u | 1u | 10.0 | 14.0 | miss | 374.885u | 263.597uA | 27.6992ns | 0.00203 | 87.5 | misses offset |
| 1 | pmos | 1.5u | 16.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 184.884uA | 29.6131ns | 0.00688 | 87.5 |  |
| 1 | pmos | 1.5u | 16.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 184.884uA | 30.4575ns | 0.00333 | 87.3 |  |
| 1 | pmos | 1.5u | 16.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 184.884uA | 30.869ns | 0.00444 | 87.5 |  |
| 1 | pmos | 1.5u | 16.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 184.884uA | 31.7126ns | 0.00248 | 87.3 |  |
| 1 | pmos | 1.5u | 18.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 121.867uA | 38.6753ns | 0.00976 | 87.4 |  |
| 1 | pmos | 1.5u | 18.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 121.867uA | 39.4003ns | 0.00707 | 87.3 |  |
| 1 | pmos | 1.5u | 18.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 121.867uA | 38.6826ns | 0.00746 | 87.4 |  |
| 1 | pmos | 1.5u | 18.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 121.867uA | 39.4073ns | 0.00611 | 87.2 |  |
| 1 | pmos | 1.5u | 20.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 86.9891uA | 52.0126ns | 0.0298 | 87.3 |  |
| 1 | pmos | 1.5u | 20.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 86.9891uA | 52.6359ns | 0.0284 | 87.2 |  |
| 1 | pmos | 1.5u | 20.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 78.9972uA | 52.0237ns | 0.0278 | 87.3 |  |
| 1 | pmos | 1.5u | 20.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 78.9972uA | 52.6464ns | 0.0275 | 87.2 |  |
| 1 | pmos | 1.5u | 22.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 64.8164uA | 73.8627ns | 0.122 | 87.2 |  |
| 1 | pmos | 1.5u | 22.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 64.8164uA | 74.3922ns | 0.122 | 87.2 |  |
| 1 | pmos | 1.5u | 22.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 48.9408uA | 73.8807ns | 0.12 | 87.2 |  |
| 1 | pmos | 1.5u | 22.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 48.9408uA | 74.4091ns | 0.122 | 87.1 |  |
| 1 | pmos | 1.5u | 24.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 48.9133uA | 116.92ns | 0.395 | 87.1 |  |
| 1 | pmos | 1.5u | 24.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 48.9133uA | 117.348ns | 0.395 | 87.1 |  |
| 1 | pmos | 1.5u | 24.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 31.7432uA | 116.952ns | 0.393 | 87.1 |  |
| 1 | pmos | 1.5u | 24.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 31.7432uA | 117.378ns | 0.394 | 87.1 |  |
| 1 | pmos | 1.5u | 26.0 | 1u | 0.5u | 10.0 | 14.0 | none | 400u | 37.3141uA | 244.374ns | 0.734 | 87.0 |  |
| 1 | pmos | 1.5u | 26.0 | 1u | 1u | 10.0 | 14.0 | none | 400u | 37.3141uA | 244.633ns | 0.732 | 87.0 |  |
| 1 | pmos | 1.5u | 26.0 | 2u | 0.5u | 10.0 | 14.0 | none | 400u | 20.144uA | 244.45ns | 0.732 | 87.0 |  |
| 1 | pmos | 1.5u | 26.0 | 2u | 1u | 10.0 | 14.0 | none | 400u | 20.144uA | 244.703ns | 0.731 | 87.0 |  |
| 1 | pmos | 1.5u | 28.0 | 1u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.0483 /V at vgs 0.6500 (sg13_hv_pmos tt L=1.5e-6 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 1.5u | 28.0 | 1u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.0483 /V at vgs 0.6500 (sg13_hv_pmos tt L=1.5e-6 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 1.5u | 28.0 | 2u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.0483 /V at vgs 0.6500 (sg13_hv_pmos tt L=1.5e-6 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 1.5u | 28.0 | 2u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 28.0 is above the peak of the gm/ID curve, 27.0483 /V at vgs 0.6500 (sg13_hv_pmos tt L=1.5e-6 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 1.5u | 30.0 | 1u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.0483 /V at vgs 0.6500 (sg13_hv_pmos tt L=1.5e-6 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 1.5u | 30.0 | 1u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.0483 /V at vgs 0.6500 (sg13_hv_pmos tt L=1.5e-6 vds=2.521075506564134 vsb=0.5) |
| 1 | pmos | 1.5u | 30.0 | 2u | 0.5u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.0483 /V at vgs 0.6500 (sg13_hv_pmos tt L=1.5e-6 vds=2.521640791202061 vsb=0.5) |
| 1 | pmos | 1.5u | 30.0 | 2u | 1u | 10.0 | 14.0 | skip | - | - | - | - | - | noble: gm_id 30.0 is above the peak of the gm/ID curve, 27.0483 /V at vgs 0.6500 (sg13_hv_pmos tt L=1.5e-6 vds=2.521640791202061 vsb=0.5) |
| 2 | nmos | 1u | 22.0 | 1u | 0.5u | 10.0 | 12.0 | miss | 107.664u | 107.854uA | 24.271ns | 0.0024 | 86.2 | misses offset |
| 2 | nmos | 1u | 22.0 | 1u | 0.5u | 10.0 | 16.0 | miss | 108.892u | 108.757uA | 24.2607ns | 0.00229 | 86.2 | misses offset |
| 2 | nmos | 1u | 22.0 | 1u | 1u | 10.0 | 12.0 | miss | 108.983u | 108.824uA | 24.2778ns | 0.00117 | 85.4 | misses offset |
| 2 | nmos | 1u | 22.0 | 1u | 1u | 10.0 | 16.0 | miss | 112.179u | 111.78uA | 24.2795ns | 0.00109 | 85.1 | misses offset |
| 2 | nmos | 1u | 22.0 | 2u | 0.5u | 10.0 | 12.0 | miss | 107.668u | 107.287uA | 24.2713ns | 0.00158 | 85.9 | misses offset |
| 2 | nmos | 1u | 22.0 | 2u | 0.5u | 10.0 | 16.0 | miss | 108.893u | 108.508uA | 24.261ns | 0.00151 | 86.0 | misses offset |
| 2 | nmos | 1u | 22.0 | 2u | 1u | 10.0 | 12.0 | miss | 108.986u | 108.601uA | 24.2782ns | 0.000833 | 85.2 | misses offset |
| 2 | nmos | 1u | 22.0 | 2u | 1u | 10.0 | 16.0 | miss | 112.179u | 111.783uA | 24.2798ns | 0.000786 | 84.9 | misses offset |
| 2 | nmos | 1u | 24.0 | 1u | 0.5u | 10.0 | 12.0 | miss | 150.949u | 104.963uA | 23.9187ns | 0.00231 | 86.1 | misses offset |
| 2 | nmos | 1u | 24.0 | 1u | 0.5u | 10.0 | 16.0 | miss | 152.463u | 105.728uA | 23.9ns | 0.0022 | 86.2 | misses offset |
| 2 | nmos | 1u | 24.0 | 1u | 1u | 10.0 | 12.0 | miss | 152.756u | 105.876uA | 23.9274ns | 0.00113 | 85.4 | misses offset |
| 2 | nmos | 1u | 24.0 | 1u | 1u | 10.0 | 16.0 | miss | 156.972u | 108.006uA | 23.9245ns | 0.00106 | 85.1 | misses offset |
| 2 | nmos | 1u | 24.0 | 2u | 0.5u | 10.0 | 12.0 | miss | 150.957u | 103.37uA | 23.9193ns | 0.00154 | 85.9 | misses offset |
| 2 | nmos | 1u | 24.0 | 2u | 0.5u | 10.0 | 16.0 | miss | 152.466u | 104.403uA | 23.9003ns | 0.00147 | 86.0 | misses offset |
| 2 | nmos | 1u | 24.0 | 2u | 1u | 10.0 | 12.0 | miss | 152.764u | 104.607uA | 23.928ns | 0.000817 | 85.1 | misses offset |
| 2 | nmos | 1u | 24.0 | 2u | 1u | 10.0 | 16.0 | miss | 156.975u | 107.491uA | 23.9249ns | 0.000771 | 84.9 | misses offset |
| 2 | nmos | 1u | 26.0 | 1u | 0.5u | 10.0 | 12.0 | miss | 227.014u | 103.761uA | 23.7413ns | 0.00228 | 86.1 | misses offset |
| 2 | nmos | 1u | 26.0 | 1u | 0.5u | 10.0 | 16.0 | miss | 228.875u | 104.377uA | 23.7078ns | 0.00217 | 86.1 | misses offset |
| 2 | nmos | 1u | 26.0 | 1u | 1u | 10.0 | 12.0 | miss | 229.751u | 104.666uA | 23.7529ns | 0.00112 | 85.3 | misses offset |
| 2 | nmos | 1u | 26.0 | 1u | 1u | 10.0 | 16.0 | miss | 235.739u | 106.646uA | 23.7415ns | 0.00105 | 85.1 | misses offset |
| 2 | nmos | 1u | 26.0 | 2u | 0.5u | 10.0 | 12.0 | ok | 227.035u | 101.745uA | 23.7423ns | 0.00152 | 85.8 |  |
| 2 | nmos | 1u | 26.0 | 2u | 0.5u | 10.0 | 16.0 | ok | 228.884u | 102.574uA | 23.7084ns | 0.00145 | 86.0 |  |
| 2 | nmos | 1u | 26.0 | 2u | 1u | 10.0 | 12.0 | ok | 229.771u | 102.971uA | 23.754ns | 0.000811 | 85.1 |  |
| 2 | nmos | 1u | 26.0 | 2u | 1u | 10.0 | 16.0 | ok | 235.748u | 105.65uA | 23.7421ns | 0.000765 | 84.9 |  |
| 2 | nmos | 1u | 28.0 | 1u | 0.5u | 10.0 | 12.0 | miss | 393.909u | 105.804uA | 23.95ns | 0.00234 | 86.0 | misses offset |
| 2 | nmos | 1u | 28.0 | 1u | 0.5u | 10.0 | 16.0 | miss | 395.846u | 106.183uA | 23.8868ns | 0.00222 | 86.1 | misses offset |
| 2 | nmos | 1u | 28.0 | 1u | 1u | 10.0 | 12.0 | miss | 399.037u | 106.807uA | 23.9675ns | 0.00114 | 85.2 | misses offset |
| 2 | nmos | 1u | 28.0 | 1u | 1u | 10.0 | 16.0 | none | 400u | 106.996uA | 24.3011ns | 0.00112 | 85.1 |  |
| 2 | nmos | 1u | 28.0 | 2u | 0.5u | 10.0 | 12.0 | ok | 393.979u | 104.523uA | 23.952ns | 0.00156 | 85.7 |  |
| 2 | nmos | 1u | 28.0 | 2u | 0.5u | 10.0 | 16.0 | ok | 395.879u | 105.028uA | 23.8879ns | 0.00149 | 85.9 |  |
| 2 | nmos | 1u | 28.0 | 2u | 1u | 10.0 | 12.0 | ok | 399.107u | 105.884uA | 23.9694ns | 0.000825 | 85.0 |  |
| 2 | nmos | 1u | 28.0 | 2u | 1u | 10.0 | 16.0 | none | 400u | 106.121uA | 24.3036ns | 0.000837 | 84.9 |  |
| 2 | nmos | 1u | 30.0 | 1u | 0.5u | 10.0 | 12.0 | none | 400u | 62.6683uA | 49.5017ns | 0.0806 | 86.0 |  |
| 2 | nmos | 1u | 30.0 | 1u | 0.5u | 10.0 | 16.0 | none | 400u | 62.6683uA | 49.1549ns | 0.081 | 86.2 |  |
| 2 | nmos | 1u | 30.0 | 1u | 1u | 10.0 | 12.0 | none | 400u | 62.6683uA | 49.6925ns | 0.0811 | 85.7 |  |
| 2 | nmos | 1u | 30.0 | 1u | 1u | 10.0 | 16.0 | none | 400u | 62.6683uA | 49.6734ns | 0.0841 | 85.7 |  |
| 2 | nmos | 1u | 30.0 | 2u | 0.5u | 10.0 | 12.0 | none | 400u | 46.0312uA | 49.5127ns | 0.0799 | 85.9 |  |
| 2 | nmos | 1u | 30.0 | 2u | 0.5u | 10.0 | 16.0 | none | 400u | 46.0312uA | 49.16ns | 0.0804 | 86.2 |  |
| 2 | nmos | 1u | 30.0 | 2u | 1u | 10.0 | 12.0 | none | 400u | 46.0312uA | 49.7029ns | 0.0809 | 85.6 |  |
| 2 | nmos | 1u | 30.0 | 2u | 1u | 10.0 | 16.0 | none | 400u | 46.0312uA | 49.6784ns | 0.0838 | 85.6 |  |

