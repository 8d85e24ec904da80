# gm/ID tables: agreement with independent .op decks

Made by test run, at commit 1eec0dc; gathered by `noble-settle report tables`.

Made by `noble-settle agree --grid short`. Tables: grid short. Points: agreement/points.txt
(off-grid in VGS; L on and between table lengths), each point simulated by its own ngspice .op deck.
Error = table / op - 1; a point over its tolerance is a listed miss; the check fails on a
gross error (opposite sign, a ratio of 1.5 or more either way) or a median over its tolerance.

Verdict: **pass**

| corner | quantity | tolerance | points | median abs error | max abs error | at |
|---|---|---|---|---|---|---|
| bcs | c_cmim | 2.000% | 2 | 0.000% | 0.000% | cmim_bcs_0 |
| ff | id_w | 2.000% | 60 | 0.030% | 0.960% | ff_n23 |
| ff | gm_id | 2.000% | 60 | 0.012% | 26.845% | ff_p21 |
| ff | cgg_w | 2.000% | 60 | 0.007% | 0.450% | ff_n28 |
| ff | gds_id | 10.000% | 60 | 0.070% | 6.387% | ff_p21 |
| ff | sid_w | 10.000% | 60 | 0.026% | 0.789% | ff_n23 |
| ff | id_w_by_gm_id | 3.000% | 60 | 0.015% | 5.534% | ff_p21 |
| ss | id_w | 2.000% | 60 | 0.045% | 0.639% | ss_n21 |
| ss | gm_id | 2.000% | 60 | 0.012% | 2.203% | ss_p29 |
| ss | cgg_w | 2.000% | 60 | 0.009% | 0.417% | ss_p28 |
| ss | gds_id | 10.000% | 60 | 0.094% | 1.995% | ss_p14 |
| ss | sid_w | 10.000% | 60 | 0.034% | 0.488% | ss_n21 |
| ss | id_w_by_gm_id | 3.000% | 60 | 0.017% | 11.080% | ss_p29 |
| tt | id_w | 2.000% | 60 | 0.047% | 1.246% | tt_p27 |
| tt | gm_id | 2.000% | 60 | 0.015% | 0.141% | tt_n09 |
| tt | cgg_w | 2.000% | 60 | 0.007% | 0.063% | tt_p01 |
| tt | gds_id | 10.000% | 60 | 0.074% | 5.197% | tt_n09 |
| tt | sid_w | 10.000% | 60 | 0.033% | 1.246% | tt_p27 |
| tt | id_w_by_gm_id | 3.000% | 60 | 0.017% | 6.051% | tt_p27 |
| typ | c_cmim | 2.000% | 2 | 0.000% | 0.000% | cmim_typ_0 |
| wcs | c_cmim | 2.000% | 2 | 0.000% | 0.000% | cmim_wcs_0 |

Quantities: `id_w` drain current per width, by vgs; `gm_id` gm/ID, by vgs; `cgg_w` total gate capacitance per width, by vgs; `gds_id` gds/ID, by vgs; `sid_w` thermal drain-current noise per width, by vgs; `id_w_by_gm_id` drain current per width from the op's gm/ID (inverse lookup); `c_cmim` cap_cmim capacitance from the area and perimeter densities.

## Listed misses (7) and gross errors (0)

| point | device | corner | quantity | table | op | error | status |
|---|---|---|---|---|---|---|---|
| tt_p27 | sg13_hv_pmos | tt | id_w_by_gm_id | 1.339e-06 | 1.2626e-06 | 6.051% | miss |
| ss_p10 | sg13_hv_pmos | ss | id_w_by_gm_id | 5.2405e-05 | 4.9452e-05 | 5.970% | miss |
| ss_p20 | sg13_hv_pmos | ss | id_w_by_gm_id | 9.8039e-07 | 9.5131e-07 | 3.057% | miss |
| ss_p29 | sg13_hv_pmos | ss | gm_id | 22.754 | 23.266 | -2.203% | miss |
| ss_p29 | sg13_hv_pmos | ss | id_w_by_gm_id | 1.3354e-12 | 1.2022e-12 | 11.080% | miss |
| ff_p21 | sg13_hv_pmos | ff | gm_id | 4.414 | 6.0337 | -26.845% | miss |
| ff_p21 | sg13_hv_pmos | ff | id_w_by_gm_id | 5.7052e-11 | 5.406e-11 | 5.534% | miss |

## Points

| point | device | corner | L | vgs | vds | vsb | branch |
|---|---|---|---|---|---|---|---|
| tt_n01 | sg13_hv_nmos | tt | 7e-07 | 1.1933 | 1.9061 | 1.0469 | above |
| tt_n02 | sg13_hv_nmos | tt | 6e-07 | 1.1630 | 1.7493 | 1.3147 | above |
| tt_n03 | sg13_hv_nmos | tt | 5.96e-06 | 0.9938 | 0.4920 | 1.3429 | above |
| tt_n04 | sg13_hv_nmos | tt | 5.2e-06 | 0.8294 | 0.7089 | 0.6323 | above |
| tt_n05 | sg13_hv_nmos | tt | 9.61e-06 | 0.7298 | 2.3433 | 0.1497 | above |
| tt_n06 | sg13_hv_nmos | tt | 2e-06 | 0.8577 | 1.7741 | 1.0575 | above |
| tt_n07 | sg13_hv_nmos | tt | 2.09e-06 | 0.9393 | 2.1401 | 0.9102 | above |
| tt_n08 | sg13_hv_nmos | tt | 1.5e-06 | 1.0282 | 0.3295 | 0.5711 | above |
| tt_n09 | sg13_hv_nmos | tt | 9.02e-06 | 0.6963 | 0.2631 | 0.0800 | above |
| tt_n10 | sg13_hv_nmos | tt | 9.8e-07 | 1.0622 | 0.6234 | 0.8292 | above |
| tt_n11 | sg13_hv_nmos | tt | 1.89e-06 | 0.6851 | 0.4921 | 0.2332 | above |
| tt_n12 | sg13_hv_nmos | tt | 1e-06 | 1.0659 | 2.2121 | 1.2592 | above |
| tt_n13 | sg13_hv_nmos | tt | 7.8e-07 | 0.9787 | 1.9209 | 1.1211 | above |
| tt_n14 | sg13_hv_nmos | tt | 1.4e-06 | 0.8078 | 1.2537 | 0.8861 | above |
| tt_n15 | sg13_hv_nmos | tt | 1.87e-06 | 0.9555 | 2.0361 | 0.4149 | above |
| tt_n16 | sg13_hv_nmos | tt | 9.2e-07 | 0.9303 | 1.2116 | 0.5148 | above |
| tt_n17 | sg13_hv_nmos | tt | 3.1e-06 | 0.7026 | 0.7463 | 0.3581 | above |
| tt_n18 | sg13_hv_nmos | tt | 4.6e-07 | 1.1471 | 0.6093 | 1.3406 | above |
| tt_n19 | sg13_hv_nmos | tt | 1.51e-06 | 0.8405 | 0.9491 | 0.6397 | above |
| tt_n20 | sg13_hv_nmos | tt | 1.43e-06 | 1.1549 | 0.7115 | 1.3946 | above |
| tt_n21 | sg13_hv_nmos | tt | 9.5e-07 | 0.7152 | 0.6880 | 0.2929 | above |
| tt_n22 | sg13_hv_nmos | tt | 9.8e-07 | 0.9851 | 1.3323 | 1.2021 | above |
| tt_n23 | sg13_hv_nmos | tt | 6e-07 | 1.1671 | 1.3841 | 0.8268 | above |
| tt_n24 | sg13_hv_nmos | tt | 1.24e-06 | 0.7865 | 1.7019 | 0.4531 | above |
| tt_n25 | sg13_hv_nmos | tt | 9.7e-07 | 1.0834 | 2.5212 | 0.3189 | above |
| tt_n26 | sg13_hv_nmos | tt | 1e-05 | 0.6340 | 1.2764 | 0.1894 | above |
| tt_n27 | sg13_hv_nmos | tt | 1.75e-06 | 0.8591 | 0.4790 | 0.9102 | above |
| tt_n28 | sg13_hv_nmos | tt | 2.12e-06 | 1.0106 | 2.3705 | 0.6992 | above |
| tt_n29 | sg13_hv_nmos | tt | 1e-05 | 1.0947 | 1.2009 | 1.0152 | above |
| tt_n30 | sg13_hv_nmos | tt | 1.55e-06 | 0.9941 | 2.8400 | 0.9588 | above |
| tt_p01 | sg13_hv_pmos | tt | 5.17e-06 | 1.0580 | 0.3706 | 0.0686 | above |
| tt_p02 | sg13_hv_pmos | tt | 1e-06 | 0.9875 | 2.4530 | 0.8216 | above |
| tt_p03 | sg13_hv_pmos | tt | 3.51e-06 | 1.0073 | 2.0916 | 0.5633 | above |
| tt_p04 | sg13_hv_pmos | tt | 4.51e-06 | 1.0308 | 1.0818 | 0.3176 | above |
| tt_p05 | sg13_hv_pmos | tt | 6e-07 | 1.0811 | 2.4526 | 1.3595 | above |
| tt_p06 | sg13_hv_pmos | tt | 1.66e-06 | 0.9849 | 0.9938 | 0.0233 | above |
| tt_p07 | sg13_hv_pmos | tt | 1.36e-06 | 0.3648 | 0.4339 | 0.0143 | below |
| tt_p08 | sg13_hv_pmos | tt | 6.6e-07 | 0.6145 | 2.3919 | 0.0236 | above |
| tt_p09 | sg13_hv_pmos | tt | 1.47e-06 | 1.3313 | 1.3660 | 0.9298 | above |
| tt_p10 | sg13_hv_pmos | tt | 8.4e-07 | 1.2224 | 1.9626 | 1.1751 | above |
| tt_p11 | sg13_hv_pmos | tt | 2e-06 | 0.7631 | 2.5637 | 0.3143 | above |
| tt_p12 | sg13_hv_pmos | tt | 2.57e-06 | 0.7786 | 2.3510 | 0.4076 | above |
| tt_p13 | sg13_hv_pmos | tt | 4.32e-06 | 0.9644 | 1.6098 | 0.1730 | above |
| tt_p14 | sg13_hv_pmos | tt | 8e-07 | 1.2368 | 2.7719 | 0.8560 | above |
| tt_p15 | sg13_hv_pmos | tt | 1.89e-06 | 1.0418 | 0.7782 | 0.8341 | above |
| tt_p16 | sg13_hv_pmos | tt | 5e-06 | 0.3043 | 2.4001 | 0.5295 | below |
| tt_p17 | sg13_hv_pmos | tt | 1e-05 | 1.1074 | 0.5809 | 0.6641 | above |
| tt_p18 | sg13_hv_pmos | tt | 1e-05 | 1.2202 | 0.4160 | 0.6976 | above |
| tt_p19 | sg13_hv_pmos | tt | 1.04e-06 | 0.7826 | 0.5597 | 0.2006 | above |
| tt_p20 | sg13_hv_pmos | tt | 5e-06 | 1.0637 | 1.9087 | 0.8228 | above |
| tt_p21 | sg13_hv_pmos | tt | 1.01e-06 | 1.3772 | 2.4055 | 0.8956 | above |
| tt_p22 | sg13_hv_pmos | tt | 4.05e-06 | 0.9421 | 1.0525 | 0.1333 | above |
| tt_p23 | sg13_hv_pmos | tt | 5.6e-07 | 1.4098 | 2.4541 | 1.3360 | above |
| tt_p24 | sg13_hv_pmos | tt | 1.55e-06 | 1.0180 | 0.6145 | 0.1382 | above |
| tt_p25 | sg13_hv_pmos | tt | 7e-07 | 1.4396 | 2.5690 | 1.2288 | above |
| tt_p26 | sg13_hv_pmos | tt | 5.3e-07 | 1.0803 | 0.7344 | 0.6540 | above |
| tt_p27 | sg13_hv_pmos | tt | 1.16e-06 | 0.2685 | 1.3562 | 0.1057 | below |
| tt_p28 | sg13_hv_pmos | tt | 1e-05 | 1.3976 | 1.5051 | 1.3040 | above |
| tt_p29 | sg13_hv_pmos | tt | 4.4e-07 | 1.0060 | 0.4844 | 0.1324 | above |
| tt_p30 | sg13_hv_pmos | tt | 2.65e-06 | 0.9099 | 1.6021 | 0.4525 | above |
| ss_n01 | sg13_hv_nmos | ss | 1.5e-06 | 1.0301 | 1.1769 | 0.9599 | above |
| ss_n02 | sg13_hv_nmos | ss | 1e-05 | 0.8167 | 2.6612 | 0.3109 | above |
| ss_n03 | sg13_hv_nmos | ss | 6.2e-07 | 1.0387 | 1.7466 | 0.6973 | above |
| ss_n04 | sg13_hv_nmos | ss | 1.95e-06 | 1.0681 | 2.5589 | 0.5811 | above |
| ss_n05 | sg13_hv_nmos | ss | 1.6e-06 | 0.6479 | 2.6338 | 0.0270 | above |
| ss_n06 | sg13_hv_nmos | ss | 7.3e-07 | 0.9649 | 1.1736 | 1.0851 | above |
| ss_n07 | sg13_hv_nmos | ss | 8e-07 | 0.6696 | 1.0985 | 0.0626 | above |
| ss_n08 | sg13_hv_nmos | ss | 2.28e-06 | 1.2469 | 2.1280 | 0.8637 | above |
| ss_n09 | sg13_hv_nmos | ss | 9.2e-07 | 0.8952 | 1.7355 | 0.1233 | above |
| ss_n10 | sg13_hv_nmos | ss | 1.45e-06 | 1.0882 | 0.3446 | 1.3808 | above |
| ss_n11 | sg13_hv_nmos | ss | 5.04e-06 | 1.0856 | 1.0671 | 1.1400 | above |
| ss_n12 | sg13_hv_nmos | ss | 8e-07 | 0.7617 | 2.2172 | 0.0627 | above |
| ss_n13 | sg13_hv_nmos | ss | 8.51e-06 | 1.2137 | 0.9437 | 1.1026 | above |
| ss_n14 | sg13_hv_nmos | ss | 1.5e-06 | 0.9781 | 2.4901 | 0.6329 | above |
| ss_n15 | sg13_hv_nmos | ss | 2e-06 | 0.8671 | 2.1156 | 0.2876 | above |
| ss_n16 | sg13_hv_nmos | ss | 1e-05 | 1.0444 | 2.6852 | 0.1970 | above |
| ss_n17 | sg13_hv_nmos | ss | 7e-07 | 1.1600 | 2.4066 | 1.3445 | above |
| ss_n18 | sg13_hv_nmos | ss | 6.53e-06 | 1.0202 | 1.9292 | 0.3413 | above |
| ss_n19 | sg13_hv_nmos | ss | 1.28e-06 | 1.0875 | 2.4465 | 0.6088 | above |
| ss_n20 | sg13_hv_nmos | ss | 8e-07 | 1.1844 | 0.9343 | 1.1025 | above |
| ss_n21 | sg13_hv_nmos | ss | 4.8e-07 | 0.7577 | 0.4462 | 0.0634 | above |
| ss_n22 | sg13_hv_nmos | ss | 3.09e-06 | 1.1184 | 1.9358 | 0.6083 | above |
| ss_n23 | sg13_hv_nmos | ss | 9.68e-06 | 0.9371 | 0.4737 | 0.9322 | above |
| ss_n24 | sg13_hv_nmos | ss | 5e-06 | 0.8719 | 2.6994 | 0.9377 | above |
| ss_n25 | sg13_hv_nmos | ss | 1.73e-06 | 0.7092 | 1.7755 | 0.2803 | above |
| ss_n26 | sg13_hv_nmos | ss | 1e-06 | 0.9155 | 2.8837 | 0.9604 | above |
| ss_n27 | sg13_hv_nmos | ss | 8e-07 | 0.9778 | 2.1374 | 0.7383 | above |
| ss_n28 | sg13_hv_nmos | ss | 8.3e-06 | 0.8052 | 0.9051 | 0.3727 | above |
| ss_n29 | sg13_hv_nmos | ss | 4.72e-06 | 0.9059 | 1.1093 | 0.1871 | above |
| ss_n30 | sg13_hv_nmos | ss | 6e-07 | 1.1771 | 2.6216 | 0.9290 | above |
| ss_p01 | sg13_hv_pmos | ss | 3.76e-06 | 1.2105 | 2.3397 | 0.3572 | above |
| ss_p02 | sg13_hv_pmos | ss | 7.86e-06 | 1.2425 | 1.7708 | 0.8139 | above |
| ss_p03 | sg13_hv_pmos | ss | 2.5e-06 | 1.1431 | 1.1558 | 0.1420 | above |
| ss_p04 | sg13_hv_pmos | ss | 4e-07 | 1.1099 | 1.5160 | 0.6299 | above |
| ss_p05 | sg13_hv_pmos | ss | 2.8e-06 | 1.2795 | 2.5665 | 1.2734 | above |
| ss_p06 | sg13_hv_pmos | ss | 4e-07 | 0.7060 | 1.0568 | 0.0115 | above |
| ss_p07 | sg13_hv_pmos | ss | 6.62e-06 | 0.7693 | 0.7641 | 0.1845 | above |
| ss_p08 | sg13_hv_pmos | ss | 1.15e-06 | 1.0572 | 0.9477 | 0.5059 | above |
| ss_p09 | sg13_hv_pmos | ss | 8.51e-06 | 1.1312 | 1.1314 | 0.6746 | above |
| ss_p10 | sg13_hv_pmos | ss | 4.2e-06 | 0.4854 | 0.4287 | 0.0238 | below |
| ss_p11 | sg13_hv_pmos | ss | 4.9e-07 | 0.8620 | 1.2504 | 0.1447 | above |
| ss_p12 | sg13_hv_pmos | ss | 9.6e-07 | 0.9950 | 0.5645 | 0.2404 | above |
| ss_p13 | sg13_hv_pmos | ss | 2.16e-06 | 1.2841 | 1.9756 | 1.2857 | above |
| ss_p14 | sg13_hv_pmos | ss | 5e-06 | 0.9723 | 2.5992 | 0.1780 | above |
| ss_p15 | sg13_hv_pmos | ss | 1e-05 | 0.2459 | 0.6592 | 0.2009 | below |
| ss_p16 | sg13_hv_pmos | ss | 2e-06 | 1.2790 | 2.5975 | 1.1747 | above |
| ss_p17 | sg13_hv_pmos | ss | 3.39e-06 | 1.1170 | 1.7725 | 1.0909 | above |
| ss_p18 | sg13_hv_pmos | ss | 1e-05 | 0.8547 | 0.3480 | 0.3025 | above |
| ss_p19 | sg13_hv_pmos | ss | 4.93e-06 | 1.2960 | 0.7734 | 0.9632 | above |
| ss_p20 | sg13_hv_pmos | ss | 3.63e-06 | 0.3139 | 2.9262 | 0.0168 | below |
| ss_p21 | sg13_hv_pmos | ss | 6.6e-07 | 1.1318 | 0.4148 | 0.6718 | above |
| ss_p22 | sg13_hv_pmos | ss | 4.9e-07 | 1.3918 | 1.0763 | 1.2008 | above |
| ss_p23 | sg13_hv_pmos | ss | 4.3e-07 | 1.3145 | 0.7361 | 0.9004 | above |
| ss_p24 | sg13_hv_pmos | ss | 5.12e-06 | 0.8388 | 0.5399 | 0.1730 | above |
| ss_p25 | sg13_hv_pmos | ss | 3.65e-06 | 1.2861 | 2.9710 | 0.9963 | above |
| ss_p26 | sg13_hv_pmos | ss | 5e-07 | 0.9206 | 2.8524 | 0.1446 | above |
| ss_p27 | sg13_hv_pmos | ss | 5e-06 | 1.4521 | 1.5413 | 1.2074 | above |
| ss_p28 | sg13_hv_pmos | ss | 2.57e-06 | 1.4866 | 0.2106 | 1.1182 | above |
| ss_p29 | sg13_hv_pmos | ss | 2.78e-06 | 0.2224 | 2.0542 | 0.9016 | below |
| ss_p30 | sg13_hv_pmos | ss | 1.54e-06 | 0.9388 | 1.0167 | 0.0524 | above |
| ff_n01 | sg13_hv_nmos | ff | 7e-07 | 1.0108 | 1.4692 | 0.4282 | above |
| ff_n02 | sg13_hv_nmos | ff | 5e-06 | 0.8858 | 1.5938 | 0.4786 | above |
| ff_n03 | sg13_hv_nmos | ff | 5.25e-06 | 1.0475 | 2.0437 | 1.3104 | above |
| ff_n04 | sg13_hv_nmos | ff | 3.32e-06 | 1.0861 | 1.8174 | 1.0263 | above |
| ff_n05 | sg13_hv_nmos | ff | 8.1e-07 | 0.7815 | 0.7988 | 0.1891 | above |
| ff_n06 | sg13_hv_nmos | ff | 5e-07 | 0.8542 | 2.0942 | 0.0350 | above |
| ff_n07 | sg13_hv_nmos | ff | 7.78e-06 | 1.1163 | 2.4292 | 1.3246 | above |
| ff_n08 | sg13_hv_nmos | ff | 3e-06 | 1.2312 | 2.1044 | 1.3124 | above |
| ff_n09 | sg13_hv_nmos | ff | 1e-05 | 0.9093 | 2.4255 | 0.7696 | above |
| ff_n10 | sg13_hv_nmos | ff | 3e-06 | 0.8480 | 2.6568 | 0.2859 | above |
| ff_n11 | sg13_hv_nmos | ff | 2.47e-06 | 0.8697 | 0.4176 | 1.3620 | above |
| ff_n12 | sg13_hv_nmos | ff | 2.71e-06 | 0.7888 | 1.4331 | 0.7364 | above |
| ff_n13 | sg13_hv_nmos | ff | 1.16e-06 | 0.8526 | 2.5854 | 0.6270 | above |
| ff_n14 | sg13_hv_nmos | ff | 8.3e-07 | 0.6315 | 1.2443 | 0.2440 | above |
| ff_n15 | sg13_hv_nmos | ff | 5e-06 | 0.6808 | 0.6207 | 0.6374 | above |
| ff_n16 | sg13_hv_nmos | ff | 1e-05 | 0.6403 | 2.2289 | 0.4861 | above |
| ff_n17 | sg13_hv_nmos | ff | 2.55e-06 | 0.8390 | 1.4672 | 0.7245 | above |
| ff_n18 | sg13_hv_nmos | ff | 1e-05 | 0.4842 | 0.8609 | 0.0146 | above |
| ff_n19 | sg13_hv_nmos | ff | 5e-06 | 1.0435 | 2.7828 | 0.5999 | above |
| ff_n20 | sg13_hv_nmos | ff | 5.36e-06 | 0.8950 | 0.2711 | 1.1683 | above |
| ff_n21 | sg13_hv_nmos | ff | 1e-05 | 1.0466 | 0.6447 | 0.4230 | above |
| ff_n22 | sg13_hv_nmos | ff | 1.8e-06 | 0.8451 | 1.1795 | 0.8870 | above |
| ff_n23 | sg13_hv_nmos | ff | 1.23e-06 | 0.7479 | 1.3023 | 0.7620 | above |
| ff_n24 | sg13_hv_nmos | ff | 8e-07 | 0.8939 | 1.0876 | 0.1541 | above |
| ff_n25 | sg13_hv_nmos | ff | 5e-06 | 1.1609 | 1.9621 | 1.0006 | above |
| ff_n26 | sg13_hv_nmos | ff | 4.6e-07 | 0.6640 | 0.2612 | 0.1182 | above |
| ff_n27 | sg13_hv_nmos | ff | 6e-07 | 0.7782 | 2.8976 | 0.2426 | above |
| ff_n28 | sg13_hv_nmos | ff | 5.3e-06 | 1.0807 | 0.2126 | 1.0485 | above |
| ff_n29 | sg13_hv_nmos | ff | 1.07e-06 | 0.8190 | 1.9812 | 1.0547 | above |
| ff_n30 | sg13_hv_nmos | ff | 5e-07 | 1.0365 | 1.4491 | 1.3194 | above |
| ff_p01 | sg13_hv_pmos | ff | 7e-07 | 1.1946 | 0.4755 | 1.0346 | above |
| ff_p02 | sg13_hv_pmos | ff | 1e-06 | 1.0287 | 0.3805 | 0.2334 | above |
| ff_p03 | sg13_hv_pmos | ff | 7.8e-07 | 1.1329 | 2.0934 | 1.3825 | above |
| ff_p04 | sg13_hv_pmos | ff | 3.86e-06 | 1.0324 | 2.6412 | 0.1122 | above |
| ff_p05 | sg13_hv_pmos | ff | 5.22e-06 | 1.0094 | 1.6079 | 1.0743 | above |
| ff_p06 | sg13_hv_pmos | ff | 7e-07 | 1.0463 | 1.5627 | 0.6503 | above |
| ff_p07 | sg13_hv_pmos | ff | 1.14e-06 | 0.9833 | 2.7667 | 0.7819 | above |
| ff_p08 | sg13_hv_pmos | ff | 1.03e-06 | 1.0156 | 2.7235 | 0.6046 | above |
| ff_p09 | sg13_hv_pmos | ff | 3.18e-06 | 0.7956 | 0.2850 | 0.1323 | above |
| ff_p10 | sg13_hv_pmos | ff | 7.22e-06 | 1.3152 | 2.0102 | 0.9315 | above |
| ff_p11 | sg13_hv_pmos | ff | 1e-06 | 1.1711 | 2.7536 | 1.1449 | above |
| ff_p12 | sg13_hv_pmos | ff | 1.7e-06 | 0.7058 | 2.5229 | 0.2712 | above |
| ff_p13 | sg13_hv_pmos | ff | 2e-06 | 1.0856 | 1.6228 | 0.8576 | above |
| ff_p14 | sg13_hv_pmos | ff | 3e-06 | 0.7080 | 1.6711 | 0.1348 | above |
| ff_p15 | sg13_hv_pmos | ff | 1.5e-06 | 1.0916 | 0.9569 | 0.7562 | above |
| ff_p16 | sg13_hv_pmos | ff | 8e-07 | 0.8608 | 2.0095 | 0.3444 | above |
| ff_p17 | sg13_hv_pmos | ff | 4.15e-06 | 0.7057 | 1.4292 | 0.1998 | above |
| ff_p18 | sg13_hv_pmos | ff | 4e-07 | 0.9068 | 1.0836 | 1.1735 | above |
| ff_p19 | sg13_hv_pmos | ff | 6.04e-06 | 1.0165 | 1.1910 | 0.8062 | above |
| ff_p20 | sg13_hv_pmos | ff | 1.5e-06 | 1.1419 | 2.7999 | 0.9249 | above |
| ff_p21 | sg13_hv_pmos | ff | 3.36e-06 | 0.4456 | 1.2607 | 1.3897 | below |
| ff_p22 | sg13_hv_pmos | ff | 1.5e-06 | 0.8379 | 0.5342 | 0.0797 | above |
| ff_p23 | sg13_hv_pmos | ff | 9.72e-06 | 0.8671 | 2.5262 | 0.1289 | above |
| ff_p24 | sg13_hv_pmos | ff | 8e-07 | 0.9848 | 1.9315 | 0.5730 | above |
| ff_p25 | sg13_hv_pmos | ff | 1e-05 | 0.4075 | 2.9014 | 0.3297 | below |
| ff_p26 | sg13_hv_pmos | ff | 2.83e-06 | 1.1975 | 1.8858 | 1.1257 | above |
| ff_p27 | sg13_hv_pmos | ff | 6.6e-06 | 0.9374 | 2.1053 | 0.3745 | above |
| ff_p28 | sg13_hv_pmos | ff | 1.65e-06 | 0.4812 | 2.9756 | 0.7010 | below |
| ff_p29 | sg13_hv_pmos | ff | 9.1e-07 | 1.3317 | 1.9364 | 1.1050 | above |
| ff_p30 | sg13_hv_pmos | ff | 7e-07 | 1.1175 | 2.4531 | 1.3875 | above |
