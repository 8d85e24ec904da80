# amp4: pre-layout verdict (no layout yet)

Made by `bash .ci/run` on a clean clone of 633ce7f (2026-12-18, 2 cores with `taskset -c 0,1`, empty HOME; 857 passed, 0 failed, make test 3013 s; the amplifier's benches in CI's short form: the noise bench at tt_typ, ss_wcs and ff_bcs), at commit 633ce7f; gathered by `noble-settle report amp4`.

## verdict.txt

```
row                    view corner figure     value                      limit    verdict  note
gain_error             pre  tt_typ ge_1       0.001557                   absmax 0.01 pass     
gain_error             pre  tt_wcs ge_1       0.001554                   absmax 0.01 pass     
gain_error             pre  tt_bcs ge_1       0.001582                   absmax 0.01 pass     
gain_error             pre  ss_typ ge_1       0.001634                   absmax 0.01 pass     
gain_error             pre  ss_wcs ge_1       0.001645                   absmax 0.01 pass     
gain_error             pre  ss_bcs ge_1       0.001649                   absmax 0.01 pass     
gain_error             pre  ff_typ ge_1       0.001503                   absmax 0.01 pass     
gain_error             pre  ff_wcs ge_1       0.00149                    absmax 0.01 pass     
gain_error             pre  ff_bcs ge_1       0.001536                   absmax 0.01 pass     
gain_error_2v          pre  tt_typ ge_2       0.002138                   absmax 0.01 pass     
gain_error_2v          pre  tt_wcs ge_2       0.002298                   absmax 0.01 pass     
gain_error_2v          pre  tt_bcs ge_2       0.002046                   absmax 0.01 pass     
gain_error_2v          pre  ss_typ ge_2       0.002302                   absmax 0.01 pass     
gain_error_2v          pre  ss_wcs ge_2       0.002505                   absmax 0.01 pass     
gain_error_2v          pre  ss_bcs ge_2       0.002177                   absmax 0.01 pass     
gain_error_2v          pre  ff_typ ge_2       0.002012                   absmax 0.01 pass     
gain_error_2v          pre  ff_wcs ge_2       0.002136                   absmax 0.01 pass     
gain_error_2v          pre  ff_bcs ge_2       0.001948                   absmax 0.01 pass     
vos_nominal            pre  tt_typ vos_out    -5.802e-11                 absmax 2e-3 pass     
vos_nominal            pre  tt_wcs vos_out    1.859e-10                  absmax 2e-3 pass     
vos_nominal            pre  tt_bcs vos_out    -2.058e-11                 absmax 2e-3 pass     
vos_nominal            pre  ss_typ vos_out    -1.367e-09                 absmax 2e-3 pass     
vos_nominal            pre  ss_wcs vos_out    -1.545e-09                 absmax 2e-3 pass     
vos_nominal            pre  ss_bcs vos_out    -1.368e-10                 absmax 2e-3 pass     
vos_nominal            pre  ff_typ vos_out    1.168e-11                  absmax 2e-3 pass     
vos_nominal            pre  ff_wcs vos_out    6.063e-11                  absmax 2e-3 pass     
vos_nominal            pre  ff_bcs vos_out    -3.925e-11                 absmax 2e-3 pass     
pm                     pre  tt_typ pm         92.46                      min 60   pass     
pm                     pre  tt_wcs pm         92.91                      min 60   pass     
pm                     pre  tt_bcs pm         91.98                      min 60   pass     
pm                     pre  ss_typ pm         93.16                      min 60   pass     
pm                     pre  ss_wcs pm         93.68                      min 60   pass     
pm                     pre  ss_bcs pm         92.62                      min 60   pass     
pm                     pre  ff_typ pm         91.88                      min 60   pass     
pm                     pre  ff_wcs pm         92.29                      min 60   pass     
pm                     pre  ff_bcs pm         91.47                      min 60   pass     
idd                    pre  tt_typ idd        0.0001019                  max 500e-6 pass     
idd                    pre  tt_wcs idd        0.0001019                  max 500e-6 pass     
idd                    pre  tt_bcs idd        0.0001019                  max 500e-6 pass     
idd                    pre  ss_typ idd        0.0001013                  max 500e-6 pass     
idd                    pre  ss_wcs idd        0.0001013                  max 500e-6 pass     
idd                    pre  ss_bcs idd        0.0001013                  max 500e-6 pass     
idd                    pre  ff_typ idd        0.0001025                  max 500e-6 pass     
idd                    pre  ff_wcs idd        0.0001025                  max 500e-6 pass     
idd                    pre  ff_bcs idd        0.0001025                  max 500e-6 pass     
cm_error               pre  tt_typ cm_err     0.008105                   absmax 30e-3 pass     
cm_error               pre  tt_wcs cm_err     0.007386                   absmax 30e-3 pass     
cm_error               pre  tt_bcs cm_err     0.008988                   absmax 30e-3 pass     
cm_error               pre  ss_typ cm_err     0.006843                   absmax 30e-3 pass     
cm_error               pre  ss_wcs cm_err     0.006168                   absmax 30e-3 pass     
cm_error               pre  ss_bcs cm_err     0.007664                   absmax 30e-3 pass     
cm_error               pre  ff_typ cm_err     0.009454                   absmax 30e-3 pass     
cm_error               pre  ff_wcs cm_err     0.008684                   absmax 30e-3 pass     
cm_error               pre  ff_bcs cm_err     0.0104                     absmax 30e-3 pass     
gain_error_stretch     pre  tt_typ ge_1       0.001557                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  tt_wcs ge_1       0.001554                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  tt_bcs ge_1       0.001582                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ss_typ ge_1       0.001634                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ss_wcs ge_1       0.001645                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ss_bcs ge_1       0.001649                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ff_typ ge_1       0.001503                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ff_wcs ge_1       0.00149                    absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ff_bcs ge_1       0.001536                   absmax 0.002 pass     stretch row: gates nothing
tau_agree              pre  tt_typ tau_err    -0.04071                   absmax 0.25 pass     
tau_agree              pre  tt_wcs tau_err    -0.04955                   absmax 0.25 pass     
tau_agree              pre  tt_bcs tau_err    -0.03117                   absmax 0.25 pass     
tau_agree              pre  ss_typ tau_err    -0.05335                   absmax 0.25 pass     
tau_agree              pre  ss_wcs tau_err    -0.06308                   absmax 0.25 pass     
tau_agree              pre  ss_bcs tau_err    -0.04281                   absmax 0.25 pass     
tau_agree              pre  ff_typ tau_err    -0.03013                   absmax 0.25 pass     
tau_agree              pre  ff_wcs tau_err    -0.0382                    absmax 0.25 pass     
tau_agree              pre  ff_bcs tau_err    -0.02141                   absmax 0.25 pass     
offset                 pre  tt_mc  offset     0.002668                   max 5e-3 pass     
offset                 pre  ss_mc  offset     0.002645                   max 5e-3 pass     
offset                 pre  ff_mc  offset     0.002691                   max 5e-3 pass     
cm_error_mc            pre  tt_mc  cm_err_mc  0.02015                    absmax 30e-3 pass     
cm_error_mc            pre  ss_mc  cm_err_mc  0.01832                    absmax 30e-3 pass     
cm_error_mc            pre  ff_mc  cm_err_mc  0.02235                    absmax 30e-3 pass     
noise                  pre  tt_typ noise_tr   0.0001034                  max 150e-6 pass     
noise                  pre  tt_wcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  tt_bcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  ss_typ noise_tr                              max 150e-6 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  ss_wcs noise_tr   9.791e-05                  max 150e-6 pass     
noise                  pre  ss_bcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  ff_typ noise_tr                              max 150e-6 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  ff_wcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  ff_bcs noise_tr   0.000111                   max 150e-6 pass     
noise_agree            pre  tt_typ noise_err  0.002048                   absmax 0.20 pass     
noise_agree            pre  tt_wcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  tt_bcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  ss_typ noise_err                             absmax 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  ss_wcs noise_err  0.0008138                  absmax 0.20 pass     
noise_agree            pre  ss_bcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  ff_typ noise_err                             absmax 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  ff_wcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  ff_bcs noise_err  0.003041                   absmax 0.20 pass     
trnoise_check          pre  tt_typ tr_err     0.04241                    absmax 0.20 pass     
trnoise_check          pre  tt_wcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  tt_bcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  ss_typ tr_err                                absmax 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  ss_wcs tr_err     0.04375                    absmax 0.20 pass     
trnoise_check          pre  ss_bcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  ff_typ tr_err                                absmax 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  ff_wcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  ff_bcs tr_err     0.04002                    absmax 0.20 pass     
offset_model           pre  tt_mc  offset_model_err 0.3137                     absmax 0.45 pass     
offset_model           pre  ss_mc  offset_model_err 0.3197                     absmax 0.45 pass     
offset_model           pre  ff_mc  offset_model_err 0.3073                     absmax 0.45 pass     
settling_stretch       pre  tt_typ settle_err 0.0001302                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  tt_wcs settle_err 0.0001761                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  tt_bcs settle_err 9.614e-05                  max 1e-4 pass     stretch row: gates nothing
settling_stretch       pre  ss_typ settle_err 0.0001656                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ss_wcs settle_err 0.0002243                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ss_bcs settle_err 0.0001218                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ff_typ settle_err 0.0001033                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ff_wcs settle_err 0.0001397                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ff_bcs settle_err 7.651e-05                  max 1e-4 pass     stretch row: gates nothing
beta_agree             pre  tt_typ beta_err   -0.01247                   absmax 0.02 pass     
beta_agree             pre  tt_wcs beta_err   -0.0118                    absmax 0.02 pass     
beta_agree             pre  tt_bcs beta_err   -0.01317                   absmax 0.02 pass     
beta_agree             pre  ss_typ beta_err   -0.01259                   absmax 0.02 pass     
beta_agree             pre  ss_wcs beta_err   -0.01191                   absmax 0.02 pass     
beta_agree             pre  ss_bcs beta_err   -0.01332                   absmax 0.02 pass     
beta_agree             pre  ff_typ beta_err   -0.01234                   absmax 0.02 pass     
beta_agree             pre  ff_wcs beta_err   -0.01168                   absmax 0.02 pass     
beta_agree             pre  ff_bcs beta_err   -0.01302                   absmax 0.02 pass     
agree:tau~tau_fu       pre  tt_typ tau        2.475e-08 vs 2.353e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  tt_wcs tau        2.551e-08 vs 2.404e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  tt_bcs tau        2.403e-08 vs 2.308e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ss_typ tau        2.545e-08 vs 2.385e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ss_wcs tau        2.627e-08 vs 2.437e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ss_bcs tau        2.468e-08 vs 2.338e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ff_typ tau        2.411e-08 vs 2.321e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ff_wcs tau        2.483e-08 vs 2.37e-08      rel 0.25 pass     
agree:tau~tau_fu       pre  ff_bcs tau        2.344e-08 vs 2.277e-08     rel 0.25 pass     
agree:pm~pm_alt        pre  tt_typ pm         92.46 vs 92.46             abs 5    pass     
agree:pm~pm_alt        pre  tt_wcs pm         92.91 vs 92.91             abs 5    pass     
agree:pm~pm_alt        pre  tt_bcs pm         91.98 vs 91.98             abs 5    pass     
agree:pm~pm_alt        pre  ss_typ pm         93.16 vs 93.16             abs 5    pass     
agree:pm~pm_alt        pre  ss_wcs pm         93.68 vs 93.68             abs 5    pass     
agree:pm~pm_alt        pre  ss_bcs pm         92.62 vs 92.62             abs 5    pass     
agree:pm~pm_alt        pre  ff_typ pm         91.88 vs 91.89             abs 5    pass     
agree:pm~pm_alt        pre  ff_wcs pm         92.29 vs 92.29             abs 5    pass     
agree:pm~pm_alt        pre  ff_bcs pm         91.47 vs 91.47             abs 5    pass     
agree:idd_op~idd_avg   pre  tt_typ idd_op     0.0001019 vs 0.0001019     rel 0.10 pass     
agree:idd_op~idd_avg   pre  tt_wcs idd_op     0.0001019 vs 0.0001019     rel 0.10 pass     
agree:idd_op~idd_avg   pre  tt_bcs idd_op     0.0001019 vs 0.0001019     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ss_typ idd_op     0.0001013 vs 0.0001013     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ss_wcs idd_op     0.0001013 vs 0.0001013     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ss_bcs idd_op     0.0001013 vs 0.0001013     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ff_typ idd_op     0.0001025 vs 0.0001025     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ff_wcs idd_op     0.0001025 vs 0.0001025     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ff_bcs idd_op     0.0001025 vs 0.0001025     rel 0.10 pass     
agree:idd~pred.idd     pre  tt_typ idd        0.0001019 vs 0.0001018     rel 0.05 pass     
agree:idd~pred.idd     pre  tt_wcs idd        0.0001019 vs 0.0001018     rel 0.05 pass     
agree:idd~pred.idd     pre  tt_bcs idd        0.0001019 vs 0.0001018     rel 0.05 pass     
agree:idd~pred.idd     pre  ss_typ idd        0.0001013 vs 0.0001014     rel 0.05 pass     
agree:idd~pred.idd     pre  ss_wcs idd        0.0001013 vs 0.0001014     rel 0.05 pass     
agree:idd~pred.idd     pre  ss_bcs idd        0.0001013 vs 0.0001014     rel 0.05 pass     
agree:idd~pred.idd     pre  ff_typ idd        0.0001025 vs 0.0001024     rel 0.05 pass     
agree:idd~pred.idd     pre  ff_wcs idd        0.0001025 vs 0.0001024     rel 0.05 pass     
agree:idd~pred.idd     pre  ff_bcs idd        0.0001025 vs 0.0001024     rel 0.05 pass     
agree:t_lf~pred.t_lf   pre  tt_typ t_lf       709.8 vs 904.2             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  tt_wcs t_lf       734.8 vs 919.3             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  tt_bcs t_lf       681.5 vs 886.3             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ss_typ t_lf       689.4 vs 851.7             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ss_wcs t_lf       712.6 vs 865.8             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ss_bcs t_lf       662.9 vs 835.2             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ff_typ t_lf       723.7 vs 946.9             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ff_wcs t_lf       750.1 vs 963               rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ff_bcs t_lf       693.9 vs 927.9             rel 0.35 pass     
agree:cm_err~cm_zero   pre  tt_typ cm_err     0.008105 vs 0.008093       abs 0.005 pass     
agree:cm_err~cm_zero   pre  tt_wcs cm_err     0.007386 vs 0.007372       abs 0.005 pass     
agree:cm_err~cm_zero   pre  tt_bcs cm_err     0.008988 vs 0.008959       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ss_typ cm_err     0.006843 vs 0.006831       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ss_wcs cm_err     0.006168 vs 0.006153       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ss_bcs cm_err     0.007664 vs 0.00765        abs 0.005 pass     
agree:cm_err~cm_zero   pre  ff_typ cm_err     0.009454 vs 0.009462       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ff_wcs cm_err     0.008684 vs 0.008693       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ff_bcs cm_err     0.0104 vs 0.0104           abs 0.005 pass     
agree:cm_pre~cm_pre2   pre  tt_typ cm_pre     0.008079 vs 0.008079       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  tt_wcs cm_pre     0.007368 vs 0.007357       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  tt_bcs cm_pre     0.008957 vs 0.008951       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ss_typ cm_pre     0.00683 vs 0.006827        abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ss_wcs cm_pre     0.006165 vs 0.006158       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ss_bcs cm_pre     0.007632 vs 0.007652       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ff_typ cm_pre     0.009449 vs 0.009458       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ff_wcs cm_pre     0.008695 vs 0.008694       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ff_bcs cm_pre     0.01042 vs 0.01041         abs 0.1e-3 pass     
agree:vos_out~vos_pre  pre  tt_typ vos_out    -5.802e-11 vs 1.45e-11     abs 10e-6 pass     
agree:vos_out~vos_pre  pre  tt_wcs vos_out    1.859e-10 vs 4.172e-11     abs 10e-6 pass     
agree:vos_out~vos_pre  pre  tt_bcs vos_out    -2.058e-11 vs 5.842e-11    abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ss_typ vos_out    -1.367e-09 vs -6.874e-11   abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ss_wcs vos_out    -1.545e-09 vs 6.023e-11    abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ss_bcs vos_out    -1.368e-10 vs -7.929e-11   abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ff_typ vos_out    1.168e-11 vs 1.835e-11     abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ff_wcs vos_out    6.063e-11 vs 8.955e-11     abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ff_bcs vos_out    -3.925e-11 vs 1.34e-11     abs 10e-6 pass     
agree:cm_zero~cm_zero_prev pre  tt_typ cm_zero    0.008093 vs 0.008091       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  tt_wcs cm_zero    0.007372 vs 0.007369       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  tt_bcs cm_zero    0.008959 vs 0.008968       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ss_typ cm_zero    0.006831 vs 0.006838       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ss_wcs cm_zero    0.006153 vs 0.006155       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ss_bcs cm_zero    0.00765 vs 0.007646        abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ff_typ cm_zero    0.009462 vs 0.009466       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ff_wcs cm_zero    0.008693 vs 0.00869        abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ff_bcs cm_zero    0.0104 vs 0.0104           abs 0.1e-3 pass     
agree:noise_tr~noise_ac pre  tt_typ noise_tr   0.0001034 vs 0.0001074     rel 0.40 pass     
agree:noise_tr~noise_ac pre  tt_wcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  tt_bcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  ss_typ noise_tr                              rel 0.40 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  ss_wcs noise_tr   9.791e-05 vs 0.000102      rel 0.40 pass     
agree:noise_tr~noise_ac pre  ss_bcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  ff_typ noise_tr                              rel 0.40 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  ff_wcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  ff_bcs noise_tr   0.000111 vs 0.0001138      rel 0.40 pass     
agree:n1~pred.n1       pre  tt_typ n1         8.889e-05 vs 8.858e-05     rel 0.20 pass     
agree:n1~pred.n1       pre  tt_wcs n1                                    rel 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  tt_bcs n1                                    rel 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  ss_typ n1                                    rel 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  ss_wcs n1         8.311e-05 vs 8.269e-05     rel 0.20 pass     
agree:n1~pred.n1       pre  ss_bcs n1                                    rel 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  ff_typ n1                                    rel 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  ff_wcs n1                                    rel 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  ff_bcs n1         9.556e-05 vs 9.531e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  tt_typ n2         6.036e-05 vs 6.119e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  tt_wcs n2                                    rel 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  tt_bcs n2                                    rel 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  ss_typ n2                                    rel 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  ss_wcs n2         5.911e-05 vs 5.983e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  ss_bcs n2                                    rel 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  ff_typ n2                                    rel 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  ff_wcs n2                                    rel 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  ff_bcs n2         6.176e-05 vs 6.277e-05     rel 0.20 pass     
agree:ge_1~ge_settle   pre  tt_typ ge_1       0.001557 vs 0.001559       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  tt_wcs ge_1       0.001554 vs 0.001556       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  tt_bcs ge_1       0.001582 vs 0.001584       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ss_typ ge_1       0.001634 vs 0.001637       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ss_wcs ge_1       0.001645 vs 0.001648       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ss_bcs ge_1       0.001649 vs 0.001652       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ff_typ ge_1       0.001503 vs 0.001504       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ff_wcs ge_1       0.00149 vs 0.001492        abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ff_bcs ge_1       0.001536 vs 0.001537       abs 5e-5 pass     
agree:offset~offset_pred pre  tt_mc  offset     -0.0006548 vs -0.0005707   abs 0.3e-3 pass     farthest apart of 20 runs (seed 23); 0 outside
agree:offset~offset_pred pre  ss_mc  offset     -0.0006515 vs -0.0005781   abs 0.3e-3 pass     farthest apart of 20 runs (seed 23); 0 outside
agree:offset~offset_pred pre  ff_mc  offset     -0.0006637 vs -0.0005665   abs 0.3e-3 pass     farthest apart of 20 runs (seed 23); 0 outside
agree:offset~vos_prev  pre  tt_mc  offset     0.0003637 vs 0.0003637     abs 10e-6 pass     farthest apart of 20 runs (seed 27); 0 outside
agree:offset~vos_prev  pre  ss_mc  offset     0.0004487 vs 0.0004487     abs 10e-6 pass     farthest apart of 20 runs (seed 18); 0 outside
agree:offset~vos_prev  pre  ff_mc  offset     -0.002472 vs -0.002472     abs 10e-6 pass     farthest apart of 20 runs (seed 15); 0 outside
agree:cm_out~cm_prev   pre  tt_mc  cm_out     -0.008051 vs -0.008037     abs 0.1e-3 pass     farthest apart of 20 runs (seed 24); 0 outside
agree:cm_out~cm_prev   pre  ss_mc  cm_out     0.003122 vs 0.003106       abs 0.1e-3 pass     farthest apart of 20 runs (seed 30); 0 outside
agree:cm_out~cm_prev   pre  ff_mc  cm_out     0.007124 vs 0.007108       abs 0.1e-3 pass     farthest apart of 20 runs (seed 15); 0 outside
switch_phases          pre  S1P    gate       mms1pn nmos gate phi1, mms1pp pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          pre  S2P    gate       mms2pn nmos gate phi1e, mms2pp pmos gate phi1eb phase nmos PHI1E, pmos PHI1EB pass     
switch_phases          pre  S3P    gate       mms3pn nmos gate phi2, mms3pp pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          pre  S1N    gate       mms1nn nmos gate phi1, mms1np pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          pre  S2N    gate       mms2nn nmos gate phi1e, mms2np pmos gate phi1eb phase nmos PHI1E, pmos PHI1EB pass     
switch_phases          pre  S3N    gate       mms3nn nmos gate phi2, mms3np pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          pre  xota/SA1 gate       xota.mmsa1n nmos gate phi1, xota.mmsa1p pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          pre  xota/SB1 gate       xota.mmsb1 nmos gate phi1  phase nmos PHI1 pass     
switch_phases          pre  xota/SC1 gate       xota.mmsc1n nmos gate phi2, xota.mmsc1p pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          pre  xota/SD1 gate       xota.mmsd1 nmos gate phi2  phase nmos PHI2 pass     
switch_phases          pre  xota/SA2 gate       xota.mmsa2n nmos gate phi1, xota.mmsa2p pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          pre  xota/SB2 gate       xota.mmsb2 nmos gate phi1  phase nmos PHI1 pass     
switch_phases          pre  xota/SC2 gate       xota.mmsc2n nmos gate phi2, xota.mmsc2p pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          pre  xota/SD2 gate       xota.mmsd2 nmos gate phi2  phase nmos PHI2 pass     
switch_phases          pre  unlisted gate       none                       phase every clock-gated device in a named switch pass
```

## measured figures, pre

| figure | tt_typ | tt_wcs | tt_bcs | ss_typ | ss_wcs | ss_bcs | ff_typ | ff_wcs | ff_bcs |
|---|---|---|---|---|---|---|---|---|---|
| ge_1 | 0.001557 | 0.001554 | 0.001582 | 0.001634 | 0.001645 | 0.001649 | 0.001503 | 0.00149 | 0.001536 |
| ge_2 | 0.002138 | 0.002298 | 0.002046 | 0.002302 | 0.002505 | 0.002177 | 0.002012 | 0.002136 | 0.001948 |
| vos_out | -5.802e-11 | 1.859e-10 | -2.058e-11 | -1.367e-09 | -1.545e-09 | -1.368e-10 | 1.168e-11 | 6.063e-11 | -3.925e-11 |
| cm_1p | 0.008093 | 0.007375 | 0.008977 | 0.006835 | 0.006162 | 0.007651 | 0.009447 | 0.008682 | 0.0104 |
| cm_1n | 0.008105 | 0.007386 | 0.008988 | 0.006843 | 0.006168 | 0.007664 | 0.009454 | 0.008684 | 0.0104 |
| cm_2p | 0.007978 | 0.007236 | 0.008865 | 0.006716 | 0.00602 | 0.007551 | 0.009313 | 0.008531 | 0.01027 |
| cm_2n | 0.00799 | 0.007245 | 0.008883 | 0.006739 | 0.006034 | 0.007563 | 0.009323 | 0.008542 | 0.01029 |
| vos_pre | 1.45e-11 | 4.172e-11 | 5.842e-11 | -6.874e-11 | 6.023e-11 | -7.929e-11 | 1.835e-11 | 8.955e-11 | 1.34e-11 |
| cm_pre | 0.008079 | 0.007368 | 0.008957 | 0.00683 | 0.006165 | 0.007632 | 0.009449 | 0.008695 | 0.01042 |
| cm_pre2 | 0.008079 | 0.007357 | 0.008951 | 0.006827 | 0.006158 | 0.007652 | 0.009458 | 0.008694 | 0.01041 |
| tau | 2.475e-08 | 2.551e-08 | 2.403e-08 | 2.545e-08 | 2.627e-08 | 2.468e-08 | 2.411e-08 | 2.483e-08 | 2.344e-08 |
| vod_fin | 0.09986 | 0.09986 | 0.09985 | 0.09986 | 0.09986 | 0.09985 | 0.09986 | 0.09987 | 0.09986 |
| idd_op | 0.0001019 | 0.0001019 | 0.0001019 | 0.0001013 | 0.0001013 | 0.0001013 | 0.0001025 | 0.0001025 | 0.0001025 |
| t_lf | 709.8 | 734.8 | 681.5 | 689.4 | 712.6 | 662.9 | 723.7 | 750.1 | 693.9 |
| t_lf_alt | 709.8 | 734.8 | 681.5 | 689.4 | 712.6 | 662.9 | 723.7 | 750.1 | 693.9 |
| fu | 6.763e+06 | 6.62e+06 | 6.895e+06 | 6.674e+06 | 6.531e+06 | 6.806e+06 | 6.858e+06 | 6.716e+06 | 6.99e+06 |
| pm | 92.46 | 92.91 | 91.98 | 93.16 | 93.68 | 92.62 | 91.88 | 92.29 | 91.47 |
| fu_alt | 6.763e+06 | 6.62e+06 | 6.895e+06 | 6.674e+06 | 6.532e+06 | 6.806e+06 | 6.859e+06 | 6.716e+06 | 6.99e+06 |
| pm_alt | 92.46 | 92.91 | 91.98 | 93.16 | 93.68 | 92.62 | 91.89 | 92.29 | 91.47 |
| beta | 0.1656 | 0.1683 | 0.1625 | 0.1662 | 0.1688 | 0.1631 | 0.165 | 0.1677 | 0.1619 |
| idd_avg | 0.0001019 | 0.0001019 | 0.0001019 | 0.0001013 | 0.0001013 | 0.0001013 | 0.0001025 | 0.0001025 | 0.0001025 |
| cm_zero | 0.008093 | 0.007372 | 0.008959 | 0.006831 | 0.006153 | 0.00765 | 0.009462 | 0.008693 | 0.0104 |
| cm_zero_prev | 0.008091 | 0.007369 | 0.008968 | 0.006838 | 0.006155 | 0.007646 | 0.009466 | 0.00869 | 0.0104 |
| c1 | 1.999e-12 | - | - | - | 2.198e-12 | - | - | - | 1.8e-12 |
| c2 | 4.998e-13 | - | - | - | 5.495e-13 | - | - | - | 4.501e-13 |
| n1_s1 | 3.216e-05 | - | - | - | 3.218e-05 | - | - | - | 3.229e-05 |
| n1_s2 | 4.885e-05 | - | - | - | 4.521e-05 | - | - | - | 5.312e-05 |
| n1_ota | 6.665e-05 | - | - | - | 6.16e-05 | - | - | - | 7.226e-05 |
| n1_rest | 6.237e-06 | - | - | - | 5.728e-06 | - | - | - | 6.745e-06 |
| n1 | 8.889e-05 | - | - | - | 8.311e-05 | - | - | - | 9.556e-05 |
| n1_placed | 8.867e-05 | - | - | - | 8.291e-05 | - | - | - | 9.532e-05 |
| n1_other | 1.912e-05 | - | - | - | 1.83e-05 | - | - | - | 2.01e-05 |
| n2_s3 | 2.205e-05 | - | - | - | 2.313e-05 | - | - | - | 2.104e-05 |
| n2_ota | 5.618e-05 | - | - | - | 5.44e-05 | - | - | - | 5.807e-05 |
| n2_rest | 9.468e-09 | - | - | - | 1.027e-08 | - | - | - | 8.609e-09 |
| n2 | 6.036e-05 | - | - | - | 5.911e-05 | - | - | - | 6.176e-05 |
| n2_placed | 6.036e-05 | - | - | - | 5.911e-05 | - | - | - | 6.176e-05 |
| n2_other | 2.165e-05 | - | - | - | 2.166e-05 | - | - | - | 2.166e-05 |
| noise_ac | 0.0001074 | - | - | - | 0.000102 | - | - | - | 0.0001138 |
| tr1 | 9.243e-05 | - | - | - | 8.654e-05 | - | - | - | 9.914e-05 |
| tr2 | 5.916e-05 | - | - | - | 5.779e-05 | - | - | - | 6.066e-05 |
| noise_tr | 0.0001034 | - | - | - | 9.791e-05 | - | - | - | 0.000111 |
| noise_n | 31 | - | - | - | 31 | - | - | - | 31 |
| vos_tr | 4.656e-05 | - | - | - | 4.038e-05 | - | - | - | 5.678e-05 |
| settle_err | 0.0001302 | 0.0001761 | 9.614e-05 | 0.0001656 | 0.0002243 | 0.0001218 | 0.0001033 | 0.0001397 | 7.651e-05 |
| vod_step | 0.9986 | 0.9986 | 0.9985 | 0.9985 | 0.9986 | 0.9985 | 0.9986 | 0.9986 | 0.9985 |
| idd | 0.0001019 | 0.0001019 | 0.0001019 | 0.0001013 | 0.0001013 | 0.0001013 | 0.0001025 | 0.0001025 | 0.0001025 |

Monte Carlo tt_mc (20 runs, short form; mos_tt_mismatch with cap_typ_mismatch, nominal tt_typ): offset mean -0.4507 mV, sigma 0.739 mV (95 % interval 0.562 mV .. 1.079 mV), 3 sigma 2.217 mV, |mean| + 3 sigma 2.668 mV; worst cm 20.15 mV at seed 12 (run tt_mc-12); offset against offset_pred: largest miss 0.08408 mV at seed 23

Monte Carlo ss_mc (20 runs, short form; mos_ss_mismatch with cap_wcs_mismatch, nominal ss_wcs): offset mean -0.4484 mV, sigma 0.7323 mV (95 % interval 0.5569 mV .. 1.07 mV), 3 sigma 2.197 mV, |mean| + 3 sigma 2.645 mV; worst cm 18.32 mV at seed 12 (run ss_mc-12); offset against offset_pred: largest miss 0.0734 mV at seed 23

Monte Carlo ff_mc (20 runs, short form; mos_ff_mismatch with cap_bcs_mismatch, nominal ff_bcs): offset mean -0.4536 mV, sigma 0.7459 mV (95 % interval 0.5673 mV .. 1.089 mV), 3 sigma 2.238 mV, |mean| + 3 sigma 2.691 mV; worst cm 22.35 mV at seed 12 (run ff_mc-12); offset against offset_pred: largest miss 0.09721 mV at seed 23

