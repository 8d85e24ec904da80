# amp4: pre-layout verdict (no layout yet)

Made by `bash .ci/run` on a clean clone of f7db0c7 (2026-12-18, empty HOME, taskset -c 0,1; 42 min 16 s), at commit f7db0c7; gathered by `noble-settle report amp4`.

## verdict.txt

```
row                    view corner figure     value                      limit    verdict  note
gain_error             pre  tt_typ ge_1       0.00156                    absmax 0.01 pass     
gain_error             pre  tt_wcs ge_1       0.001557                   absmax 0.01 pass     
gain_error             pre  tt_bcs ge_1       0.001585                   absmax 0.01 pass     
gain_error             pre  ss_typ ge_1       0.001636                   absmax 0.01 pass     
gain_error             pre  ss_wcs ge_1       0.001647                   absmax 0.01 pass     
gain_error             pre  ss_bcs ge_1       0.001651                   absmax 0.01 pass     
gain_error             pre  ff_typ ge_1       0.001506                   absmax 0.01 pass     
gain_error             pre  ff_wcs ge_1       0.001493                   absmax 0.01 pass     
gain_error             pre  ff_bcs ge_1       0.001539                   absmax 0.01 pass     
gain_error_2v          pre  tt_typ ge_2       0.002141                   absmax 0.01 pass     
gain_error_2v          pre  tt_wcs ge_2       0.002301                   absmax 0.01 pass     
gain_error_2v          pre  tt_bcs ge_2       0.00205                    absmax 0.01 pass     
gain_error_2v          pre  ss_typ ge_2       0.002305                   absmax 0.01 pass     
gain_error_2v          pre  ss_wcs ge_2       0.002508                   absmax 0.01 pass     
gain_error_2v          pre  ss_bcs ge_2       0.00218                    absmax 0.01 pass     
gain_error_2v          pre  ff_typ ge_2       0.002016                   absmax 0.01 pass     
gain_error_2v          pre  ff_wcs ge_2       0.002139                   absmax 0.01 pass     
gain_error_2v          pre  ff_bcs ge_2       0.001952                   absmax 0.01 pass     
vos_nominal            pre  tt_typ vos_out    -1.072e-10                 absmax 2e-3 pass     
vos_nominal            pre  tt_wcs vos_out    1.279e-10                  absmax 2e-3 pass     
vos_nominal            pre  tt_bcs vos_out    2.068e-12                  absmax 2e-3 pass     
vos_nominal            pre  ss_typ vos_out    -1.325e-09                 absmax 2e-3 pass     
vos_nominal            pre  ss_wcs vos_out    -1.551e-09                 absmax 2e-3 pass     
vos_nominal            pre  ss_bcs vos_out    -3.687e-11                 absmax 2e-3 pass     
vos_nominal            pre  ff_typ vos_out    3.441e-11                  absmax 2e-3 pass     
vos_nominal            pre  ff_wcs vos_out    2.556e-11                  absmax 2e-3 pass     
vos_nominal            pre  ff_bcs vos_out    2.344e-12                  absmax 2e-3 pass     
pm                     pre  tt_typ pm         92.46                      min 60   pass     
pm                     pre  tt_wcs pm         92.92                      min 60   pass     
pm                     pre  tt_bcs pm         91.99                      min 60   pass     
pm                     pre  ss_typ pm         93.17                      min 60   pass     
pm                     pre  ss_wcs pm         93.68                      min 60   pass     
pm                     pre  ss_bcs pm         92.62                      min 60   pass     
pm                     pre  ff_typ pm         91.89                      min 60   pass     
pm                     pre  ff_wcs pm         92.29                      min 60   pass     
pm                     pre  ff_bcs pm         91.47                      min 60   pass     
idd                    pre  tt_typ idd        0.000102                   max 500e-6 pass     
idd                    pre  tt_wcs idd        0.000102                   max 500e-6 pass     
idd                    pre  tt_bcs idd        0.000102                   max 500e-6 pass     
idd                    pre  ss_typ idd        0.0001014                  max 500e-6 pass     
idd                    pre  ss_wcs idd        0.0001014                  max 500e-6 pass     
idd                    pre  ss_bcs idd        0.0001014                  max 500e-6 pass     
idd                    pre  ff_typ idd        0.0001026                  max 500e-6 pass     
idd                    pre  ff_wcs idd        0.0001026                  max 500e-6 pass     
idd                    pre  ff_bcs idd        0.0001026                  max 500e-6 pass     
cm_error               pre  tt_typ cm_err     0.008455                   absmax 30e-3 pass     
cm_error               pre  tt_wcs cm_err     0.007738                   absmax 30e-3 pass     
cm_error               pre  tt_bcs cm_err     0.009347                   absmax 30e-3 pass     
cm_error               pre  ss_typ cm_err     0.007128                   absmax 30e-3 pass     
cm_error               pre  ss_wcs cm_err     0.006452                   absmax 30e-3 pass     
cm_error               pre  ss_bcs cm_err     0.007953                   absmax 30e-3 pass     
cm_error               pre  ff_typ cm_err     0.009856                   absmax 30e-3 pass     
cm_error               pre  ff_wcs cm_err     0.009094                   absmax 30e-3 pass     
cm_error               pre  ff_bcs cm_err     0.01081                    absmax 30e-3 pass     
gain_error_stretch     pre  tt_typ ge_1       0.00156                    absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  tt_wcs ge_1       0.001557                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  tt_bcs ge_1       0.001585                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ss_typ ge_1       0.001636                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ss_wcs ge_1       0.001647                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ss_bcs ge_1       0.001651                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ff_typ ge_1       0.001506                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ff_wcs ge_1       0.001493                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ff_bcs ge_1       0.001539                   absmax 0.002 pass     stretch row: gates nothing
tau_agree              pre  tt_typ tau_err    -0.04073                   absmax 0.25 pass     
tau_agree              pre  tt_wcs tau_err    -0.04956                   absmax 0.25 pass     
tau_agree              pre  tt_bcs tau_err    -0.03119                   absmax 0.25 pass     
tau_agree              pre  ss_typ tau_err    -0.05337                   absmax 0.25 pass     
tau_agree              pre  ss_wcs tau_err    -0.06312                   absmax 0.25 pass     
tau_agree              pre  ss_bcs tau_err    -0.04284                   absmax 0.25 pass     
tau_agree              pre  ff_typ tau_err    -0.03013                   absmax 0.25 pass     
tau_agree              pre  ff_wcs tau_err    -0.03821                   absmax 0.25 pass     
tau_agree              pre  ff_bcs tau_err    -0.02143                   absmax 0.25 pass     
offset                 pre  tt_mc  offset     0.002259                   max 5e-3 pass     
offset                 pre  ss_mc  offset     0.002242                   max 5e-3 pass     
offset                 pre  ff_mc  offset     0.002274                   max 5e-3 pass     
cm_error_mc            pre  tt_mc  cm_err_mc  0.02017                    absmax 30e-3 pass     
cm_error_mc            pre  ss_mc  cm_err_mc  0.01828                    absmax 30e-3 pass     
cm_error_mc            pre  ff_mc  cm_err_mc  0.02242                    absmax 30e-3 pass     
noise                  pre  tt_typ noise_tr   0.0001035                  max 150e-6 pass     
noise                  pre  tt_wcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  tt_bcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  ss_typ noise_tr                              max 150e-6 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  ss_wcs noise_tr   9.793e-05                  max 150e-6 pass     
noise                  pre  ss_bcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  ff_typ noise_tr                              max 150e-6 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  ff_wcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise                  pre  ff_bcs noise_tr   0.000111                   max 150e-6 pass     
noise_agree            pre  tt_typ noise_err  0.001759                   absmax 0.20 pass     
noise_agree            pre  tt_wcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  tt_bcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  ss_typ noise_err                             absmax 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  ss_wcs noise_err  0.0005686                  absmax 0.20 pass     
noise_agree            pre  ss_bcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  ff_typ noise_err                             absmax 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  ff_wcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
noise_agree            pre  ff_bcs noise_err  0.002715                   absmax 0.20 pass     
trnoise_check          pre  tt_typ tr_err     0.0424                     absmax 0.20 pass     
trnoise_check          pre  tt_wcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  tt_bcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  ss_typ tr_err                                absmax 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  ss_wcs tr_err     0.04375                    absmax 0.20 pass     
trnoise_check          pre  ss_bcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  ff_typ tr_err                                absmax 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  ff_wcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
trnoise_check          pre  ff_bcs tr_err     0.04002                    absmax 0.20 pass     
offset_model           pre  tt_mc  offset_model_err -0.02332                   absmax 0.45 pass     
offset_model           pre  ss_mc  offset_model_err -0.02219                   absmax 0.45 pass     
offset_model           pre  ff_mc  offset_model_err -0.02451                   absmax 0.45 pass     
settling_stretch       pre  tt_typ settle_err 0.0001303                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  tt_wcs settle_err 0.0001763                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  tt_bcs settle_err 9.614e-05                  max 1e-4 pass     stretch row: gates nothing
settling_stretch       pre  ss_typ settle_err 0.0001655                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ss_wcs settle_err 0.0002242                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ss_bcs settle_err 0.000122                   max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ff_typ settle_err 0.0001034                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ff_wcs settle_err 0.0001397                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ff_bcs settle_err 7.661e-05                  max 1e-4 pass     stretch row: gates nothing
beta_agree             pre  tt_typ beta_err   -0.0125                    absmax 0.02 pass     
beta_agree             pre  tt_wcs beta_err   -0.01182                   absmax 0.02 pass     
beta_agree             pre  tt_bcs beta_err   -0.01321                   absmax 0.02 pass     
beta_agree             pre  ss_typ beta_err   -0.01262                   absmax 0.02 pass     
beta_agree             pre  ss_wcs beta_err   -0.01195                   absmax 0.02 pass     
beta_agree             pre  ss_bcs beta_err   -0.01336                   absmax 0.02 pass     
beta_agree             pre  ff_typ beta_err   -0.01238                   absmax 0.02 pass     
beta_agree             pre  ff_wcs beta_err   -0.01172                   absmax 0.02 pass     
beta_agree             pre  ff_bcs beta_err   -0.01307                   absmax 0.02 pass     
agree:tau~tau_fu       pre  tt_typ tau        2.475e-08 vs 2.353e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  tt_wcs tau        2.551e-08 vs 2.404e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  tt_bcs tau        2.403e-08 vs 2.308e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ss_typ tau        2.545e-08 vs 2.385e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ss_wcs tau        2.627e-08 vs 2.437e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ss_bcs tau        2.468e-08 vs 2.338e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ff_typ tau        2.411e-08 vs 2.32e-08      rel 0.25 pass     
agree:tau~tau_fu       pre  ff_wcs tau        2.483e-08 vs 2.37e-08      rel 0.25 pass     
agree:tau~tau_fu       pre  ff_bcs tau        2.344e-08 vs 2.277e-08     rel 0.25 pass     
agree:pm~pm_alt        pre  tt_typ pm         92.46 vs 92.46             abs 5    pass     
agree:pm~pm_alt        pre  tt_wcs pm         92.92 vs 92.92             abs 5    pass     
agree:pm~pm_alt        pre  tt_bcs pm         91.99 vs 91.99             abs 5    pass     
agree:pm~pm_alt        pre  ss_typ pm         93.17 vs 93.17             abs 5    pass     
agree:pm~pm_alt        pre  ss_wcs pm         93.68 vs 93.69             abs 5    pass     
agree:pm~pm_alt        pre  ss_bcs pm         92.62 vs 92.62             abs 5    pass     
agree:pm~pm_alt        pre  ff_typ pm         91.89 vs 91.89             abs 5    pass     
agree:pm~pm_alt        pre  ff_wcs pm         92.29 vs 92.29             abs 5    pass     
agree:pm~pm_alt        pre  ff_bcs pm         91.47 vs 91.47             abs 5    pass     
agree:idd_op~idd_avg   pre  tt_typ idd_op     0.000102 vs 0.000102       rel 0.10 pass     
agree:idd_op~idd_avg   pre  tt_wcs idd_op     0.000102 vs 0.000102       rel 0.10 pass     
agree:idd_op~idd_avg   pre  tt_bcs idd_op     0.000102 vs 0.000102       rel 0.10 pass     
agree:idd_op~idd_avg   pre  ss_typ idd_op     0.0001014 vs 0.0001014     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ss_wcs idd_op     0.0001014 vs 0.0001014     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ss_bcs idd_op     0.0001014 vs 0.0001014     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ff_typ idd_op     0.0001026 vs 0.0001026     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ff_wcs idd_op     0.0001026 vs 0.0001026     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ff_bcs idd_op     0.0001026 vs 0.0001026     rel 0.10 pass     
agree:idd~pred.idd     pre  tt_typ idd        0.000102 vs 0.0001018      rel 0.05 pass     
agree:idd~pred.idd     pre  tt_wcs idd        0.000102 vs 0.0001018      rel 0.05 pass     
agree:idd~pred.idd     pre  tt_bcs idd        0.000102 vs 0.0001018      rel 0.05 pass     
agree:idd~pred.idd     pre  ss_typ idd        0.0001014 vs 0.0001013     rel 0.05 pass     
agree:idd~pred.idd     pre  ss_wcs idd        0.0001014 vs 0.0001013     rel 0.05 pass     
agree:idd~pred.idd     pre  ss_bcs idd        0.0001014 vs 0.0001013     rel 0.05 pass     
agree:idd~pred.idd     pre  ff_typ idd        0.0001026 vs 0.0001023     rel 0.05 pass     
agree:idd~pred.idd     pre  ff_wcs idd        0.0001026 vs 0.0001023     rel 0.05 pass     
agree:idd~pred.idd     pre  ff_bcs idd        0.0001026 vs 0.0001023     rel 0.05 pass     
agree:t_lf~pred.t_lf   pre  tt_typ t_lf       708.5 vs 905.5             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  tt_wcs t_lf       733.4 vs 920.7             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  tt_bcs t_lf       680.3 vs 887.6             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ss_typ t_lf       688.3 vs 853.1             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ss_wcs t_lf       711.5 vs 867.2             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ss_bcs t_lf       662 vs 836.5               rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ff_typ t_lf       722.3 vs 948.2             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ff_wcs t_lf       748.6 vs 964.3             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ff_bcs t_lf       692.5 vs 929.2             rel 0.35 pass     
agree:cm_err~cm_zero   pre  tt_typ cm_err     0.008455 vs 0.008448       abs 0.005 pass     
agree:cm_err~cm_zero   pre  tt_wcs cm_err     0.007738 vs 0.007729       abs 0.005 pass     
agree:cm_err~cm_zero   pre  tt_bcs cm_err     0.009347 vs 0.009327       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ss_typ cm_err     0.007128 vs 0.007111       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ss_wcs cm_err     0.006452 vs 0.006449       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ss_bcs cm_err     0.007953 vs 0.007936       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ff_typ cm_err     0.009856 vs 0.009868       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ff_wcs cm_err     0.009094 vs 0.009109       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ff_bcs cm_err     0.01081 vs 0.01081         abs 0.005 pass     
agree:cm_pre~cm_pre2   pre  tt_typ cm_pre     0.008446 vs 0.008447       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  tt_wcs cm_pre     0.00772 vs 0.00772         abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  tt_bcs cm_pre     0.009316 vs 0.009323       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ss_typ cm_pre     0.007118 vs 0.007111       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ss_wcs cm_pre     0.006445 vs 0.006443       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ss_bcs cm_pre     0.007941 vs 0.00794        abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ff_typ cm_pre     0.009858 vs 0.009849       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ff_wcs cm_pre     0.009103 vs 0.009101       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   pre  ff_bcs cm_pre     0.01082 vs 0.01082         abs 0.1e-3 pass     
agree:vos_out~vos_pre  pre  tt_typ vos_out    -1.072e-10 vs 5.626e-11    abs 10e-6 pass     
agree:vos_out~vos_pre  pre  tt_wcs vos_out    1.279e-10 vs 2.275e-11     abs 10e-6 pass     
agree:vos_out~vos_pre  pre  tt_bcs vos_out    2.068e-12 vs -2.678e-11    abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ss_typ vos_out    -1.325e-09 vs 1.043e-11    abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ss_wcs vos_out    -1.551e-09 vs -2.384e-11   abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ss_bcs vos_out    -3.687e-11 vs 5.97e-11     abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ff_typ vos_out    3.441e-11 vs 7.368e-11     abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ff_wcs vos_out    2.556e-11 vs -8.927e-11    abs 10e-6 pass     
agree:vos_out~vos_pre  pre  ff_bcs vos_out    2.344e-12 vs 3.845e-11     abs 10e-6 pass     
agree:cm_zero~cm_zero_prev pre  tt_typ cm_zero    0.008448 vs 0.008447       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  tt_wcs cm_zero    0.007729 vs 0.007731       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  tt_bcs cm_zero    0.009327 vs 0.009321       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ss_typ cm_zero    0.007111 vs 0.007121       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ss_wcs cm_zero    0.006449 vs 0.006449       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ss_bcs cm_zero    0.007936 vs 0.007937       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ff_typ cm_zero    0.009868 vs 0.00986        abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ff_wcs cm_zero    0.009109 vs 0.009102       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev pre  ff_bcs cm_zero    0.01081 vs 0.0108          abs 0.1e-3 pass     
agree:noise_tr~noise_ac pre  tt_typ noise_tr   0.0001035 vs 0.0001075     rel 0.40 pass     
agree:noise_tr~noise_ac pre  tt_wcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  tt_bcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  ss_typ noise_tr                              rel 0.40 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  ss_wcs noise_tr   9.793e-05 vs 0.000102      rel 0.40 pass     
agree:noise_tr~noise_ac pre  ss_bcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  ff_typ noise_tr                              rel 0.40 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  ff_wcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:noise_tr~noise_ac pre  ff_bcs noise_tr   0.000111 vs 0.0001138      rel 0.40 pass     
agree:n1~pred.n1       pre  tt_typ n1         8.89e-05 vs 8.858e-05      rel 0.20 pass     
agree:n1~pred.n1       pre  tt_wcs n1                                    rel 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  tt_bcs n1                                    rel 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  ss_typ n1                                    rel 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  ss_wcs n1         8.312e-05 vs 8.269e-05     rel 0.20 pass     
agree:n1~pred.n1       pre  ss_bcs n1                                    rel 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  ff_typ n1                                    rel 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  ff_wcs n1                                    rel 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n1~pred.n1       pre  ff_bcs n1         9.557e-05 vs 9.531e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  tt_typ n2         6.038e-05 vs 6.118e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  tt_wcs n2                                    rel 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  tt_bcs n2                                    rel 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  ss_typ n2                                    rel 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  ss_wcs n2         5.912e-05 vs 5.983e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  ss_bcs n2                                    rel 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  ff_typ n2                                    rel 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  ff_wcs n2                                    rel 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form runs it at tt_typ, ss_wcs, ff_bcs only
agree:n2~pred.n2       pre  ff_bcs n2         6.179e-05 vs 6.276e-05     rel 0.20 pass     
agree:ge_1~ge_settle   pre  tt_typ ge_1       0.00156 vs 0.001561        abs 5e-5 pass     
agree:ge_1~ge_settle   pre  tt_wcs ge_1       0.001557 vs 0.001559       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  tt_bcs ge_1       0.001585 vs 0.001586       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ss_typ ge_1       0.001636 vs 0.001639       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ss_wcs ge_1       0.001647 vs 0.00165        abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ss_bcs ge_1       0.001651 vs 0.001654       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ff_typ ge_1       0.001506 vs 0.001507       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ff_wcs ge_1       0.001493 vs 0.001494       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ff_bcs ge_1       0.001539 vs 0.00154        abs 5e-5 pass     
agree:offset~offset_pred pre  tt_mc  offset     -0.0004414 vs -0.0005304   abs 0.3e-3 pass     farthest apart of 20 runs (seed 23); 0 outside
agree:offset~offset_pred pre  ss_mc  offset     -0.0004608 vs -0.0005364   abs 0.3e-3 pass     farthest apart of 20 runs (seed 23); 0 outside
agree:offset~offset_pred pre  ff_mc  offset     -0.0004213 vs -0.0005269   abs 0.3e-3 pass     farthest apart of 20 runs (seed 23); 0 outside
agree:offset~vos_prev  pre  tt_mc  offset     -0.0001353 vs -0.0001352   abs 10e-6 pass     farthest apart of 20 runs (seed 30); 0 outside
agree:offset~vos_prev  pre  ss_mc  offset     -0.0001603 vs -0.0001604   abs 10e-6 pass     farthest apart of 20 runs (seed 30); 0 outside
agree:offset~vos_prev  pre  ff_mc  offset     0.000379 vs 0.000379       abs 10e-6 pass     farthest apart of 20 runs (seed 21); 0 outside
agree:cm_out~cm_prev   pre  tt_mc  cm_out     0.003916 vs 0.003897       abs 0.1e-3 pass     farthest apart of 20 runs (seed 29); 0 outside
agree:cm_out~cm_prev   pre  ss_mc  cm_out     0.00431 vs 0.004324        abs 0.1e-3 pass     farthest apart of 20 runs (seed 26); 0 outside
agree:cm_out~cm_prev   pre  ff_mc  cm_out     0.006296 vs 0.006314       abs 0.1e-3 pass     farthest apart of 20 runs (seed 29); 0 outside
gain_error             ota  tt_typ ge_1       0.001544                   absmax 0.01 pass     
gain_error             ota  tt_wcs ge_1                                  absmax 0.01 NOT RUN  gain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error             ota  tt_bcs ge_1                                  absmax 0.01 NOT RUN  gain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error             ota  ss_typ ge_1                                  absmax 0.01 NOT RUN  gain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error             ota  ss_wcs ge_1       0.001659                   absmax 0.01 pass     
gain_error             ota  ss_bcs ge_1                                  absmax 0.01 NOT RUN  gain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error             ota  ff_typ ge_1                                  absmax 0.01 NOT RUN  gain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error             ota  ff_wcs ge_1                                  absmax 0.01 NOT RUN  gain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error             ota  ff_bcs ge_1       0.001501                   absmax 0.01 pass     
gain_error_2v          ota  tt_typ ge_2       0.00225                    absmax 0.01 pass     
gain_error_2v          ota  tt_wcs ge_2                                  absmax 0.01 NOT RUN  gain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_2v          ota  tt_bcs ge_2                                  absmax 0.01 NOT RUN  gain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_2v          ota  ss_typ ge_2                                  absmax 0.01 NOT RUN  gain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_2v          ota  ss_wcs ge_2       0.0027                     absmax 0.01 pass     
gain_error_2v          ota  ss_bcs ge_2                                  absmax 0.01 NOT RUN  gain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_2v          ota  ff_typ ge_2                                  absmax 0.01 NOT RUN  gain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_2v          ota  ff_wcs ge_2                                  absmax 0.01 NOT RUN  gain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_2v          ota  ff_bcs ge_2       0.001999                   absmax 0.01 pass     
vos_nominal            ota  tt_typ vos_out    0.0002674                  absmax 2e-3 pass     
vos_nominal            ota  tt_wcs vos_out                               absmax 2e-3 NOT RUN  gain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
vos_nominal            ota  tt_bcs vos_out                               absmax 2e-3 NOT RUN  gain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
vos_nominal            ota  ss_typ vos_out                               absmax 2e-3 NOT RUN  gain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
vos_nominal            ota  ss_wcs vos_out    0.0002435                  absmax 2e-3 pass     
vos_nominal            ota  ss_bcs vos_out                               absmax 2e-3 NOT RUN  gain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
vos_nominal            ota  ff_typ vos_out                               absmax 2e-3 NOT RUN  gain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
vos_nominal            ota  ff_wcs vos_out                               absmax 2e-3 NOT RUN  gain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
vos_nominal            ota  ff_bcs vos_out    0.0002963                  absmax 2e-3 pass     
pm                     ota  tt_typ pm         91.86                      min 60   pass     
pm                     ota  tt_wcs pm                                    min 60   NOT RUN  loopgain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
pm                     ota  tt_bcs pm                                    min 60   NOT RUN  loopgain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
pm                     ota  ss_typ pm                                    min 60   NOT RUN  loopgain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
pm                     ota  ss_wcs pm         93.02                      min 60   pass     
pm                     ota  ss_bcs pm                                    min 60   NOT RUN  loopgain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
pm                     ota  ff_typ pm                                    min 60   NOT RUN  loopgain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
pm                     ota  ff_wcs pm                                    min 60   NOT RUN  loopgain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
pm                     ota  ff_bcs pm         90.92                      min 60   pass     
idd                    ota  tt_typ idd        0.000102                   max 500e-6 pass     
idd                    ota  tt_wcs idd                                   max 500e-6 NOT RUN  loopgain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
idd                    ota  tt_bcs idd                                   max 500e-6 NOT RUN  loopgain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
idd                    ota  ss_typ idd                                   max 500e-6 NOT RUN  loopgain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
idd                    ota  ss_wcs idd        0.0001014                  max 500e-6 pass     
idd                    ota  ss_bcs idd                                   max 500e-6 NOT RUN  loopgain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
idd                    ota  ff_typ idd                                   max 500e-6 NOT RUN  loopgain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
idd                    ota  ff_wcs idd                                   max 500e-6 NOT RUN  loopgain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
idd                    ota  ff_bcs idd        0.0001026                  max 500e-6 pass     
cm_error               ota  tt_typ cm_err     0.01107                    absmax 30e-3 pass     
cm_error               ota  tt_wcs cm_err                                absmax 30e-3 NOT RUN  gain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
cm_error               ota  tt_bcs cm_err                                absmax 30e-3 NOT RUN  gain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
cm_error               ota  ss_typ cm_err                                absmax 30e-3 NOT RUN  gain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
cm_error               ota  ss_wcs cm_err     0.008671                   absmax 30e-3 pass     
cm_error               ota  ss_bcs cm_err                                absmax 30e-3 NOT RUN  gain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
cm_error               ota  ff_typ cm_err                                absmax 30e-3 NOT RUN  gain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
cm_error               ota  ff_wcs cm_err                                absmax 30e-3 NOT RUN  gain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
cm_error               ota  ff_bcs cm_err     0.01393                    absmax 30e-3 pass     
gain_error_stretch     ota  tt_typ ge_1       0.001544                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     ota  tt_wcs ge_1                                  absmax 0.002 NOT RUN  stretch row: gates nothing; gain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_stretch     ota  tt_bcs ge_1                                  absmax 0.002 NOT RUN  stretch row: gates nothing; gain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_stretch     ota  ss_typ ge_1                                  absmax 0.002 NOT RUN  stretch row: gates nothing; gain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_stretch     ota  ss_wcs ge_1       0.001659                   absmax 0.002 pass     stretch row: gates nothing
gain_error_stretch     ota  ss_bcs ge_1                                  absmax 0.002 NOT RUN  stretch row: gates nothing; gain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_stretch     ota  ff_typ ge_1                                  absmax 0.002 NOT RUN  stretch row: gates nothing; gain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_stretch     ota  ff_wcs ge_1                                  absmax 0.002 NOT RUN  stretch row: gates nothing; gain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
gain_error_stretch     ota  ff_bcs ge_1       0.001501                   absmax 0.002 pass     stretch row: gates nothing
tau_agree              ota  tt_typ tau_err    -0.06873                   absmax 0.25 pass     
tau_agree              ota  tt_wcs tau_err                               absmax 0.25 NOT RUN  tau bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
tau_agree              ota  tt_bcs tau_err                               absmax 0.25 NOT RUN  tau bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
tau_agree              ota  ss_typ tau_err                               absmax 0.25 NOT RUN  tau bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
tau_agree              ota  ss_wcs tau_err    -0.08835                   absmax 0.25 pass     
tau_agree              ota  ss_bcs tau_err                               absmax 0.25 NOT RUN  tau bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
tau_agree              ota  ff_typ tau_err                               absmax 0.25 NOT RUN  tau bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
tau_agree              ota  ff_wcs tau_err                               absmax 0.25 NOT RUN  tau bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
tau_agree              ota  ff_bcs tau_err    -0.05235                   absmax 0.25 pass     
offset                 ota  tt_mc  offset                                max 5e-3 NOT RUN  Monte Carlo set tt_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
offset                 ota  ss_mc  offset                                max 5e-3 NOT RUN  Monte Carlo set ss_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
offset                 ota  ff_mc  offset                                max 5e-3 NOT RUN  Monte Carlo set ff_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
cm_error_mc            ota  tt_mc  cm_err_mc                             absmax 30e-3 NOT RUN  Monte Carlo set tt_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
cm_error_mc            ota  ss_mc  cm_err_mc                             absmax 30e-3 NOT RUN  Monte Carlo set ss_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
cm_error_mc            ota  ff_mc  cm_err_mc                             absmax 30e-3 NOT RUN  Monte Carlo set ff_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise                  ota  tt_typ noise_tr                              max 150e-6 NOT RUN  noise bench not run at tt_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise                  ota  tt_wcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at tt_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise                  ota  tt_bcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at tt_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise                  ota  ss_typ noise_tr                              max 150e-6 NOT RUN  noise bench not run at ss_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise                  ota  ss_wcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at ss_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise                  ota  ss_bcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at ss_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise                  ota  ff_typ noise_tr                              max 150e-6 NOT RUN  noise bench not run at ff_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise                  ota  ff_wcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at ff_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise                  ota  ff_bcs noise_tr                              max 150e-6 NOT RUN  noise bench not run at ff_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise_agree            ota  tt_typ noise_err                             absmax 0.20 NOT RUN  noise bench not run at tt_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise_agree            ota  tt_wcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise_agree            ota  tt_bcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise_agree            ota  ss_typ noise_err                             absmax 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise_agree            ota  ss_wcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at ss_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise_agree            ota  ss_bcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise_agree            ota  ff_typ noise_err                             absmax 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise_agree            ota  ff_wcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
noise_agree            ota  ff_bcs noise_err                             absmax 0.20 NOT RUN  noise bench not run at ff_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
trnoise_check          ota  tt_typ tr_err                                absmax 0.20 NOT RUN  noise bench not run at tt_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
trnoise_check          ota  tt_wcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
trnoise_check          ota  tt_bcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
trnoise_check          ota  ss_typ tr_err                                absmax 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
trnoise_check          ota  ss_wcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at ss_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
trnoise_check          ota  ss_bcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
trnoise_check          ota  ff_typ tr_err                                absmax 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
trnoise_check          ota  ff_wcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
trnoise_check          ota  ff_bcs tr_err                                absmax 0.20 NOT RUN  noise bench not run at ff_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
offset_model           ota  tt_mc  offset_model_err                            absmax 0.45 NOT RUN  Monte Carlo set tt_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
offset_model           ota  ss_mc  offset_model_err                            absmax 0.45 NOT RUN  Monte Carlo set ss_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
offset_model           ota  ff_mc  offset_model_err                            absmax 0.45 NOT RUN  Monte Carlo set ff_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
settling_stretch       ota  tt_typ settle_err 0.0001711                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       ota  tt_wcs settle_err                            max 1e-4 NOT RUN  stretch row: gates nothing; settle bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
settling_stretch       ota  tt_bcs settle_err                            max 1e-4 NOT RUN  stretch row: gates nothing; settle bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
settling_stretch       ota  ss_typ settle_err                            max 1e-4 NOT RUN  stretch row: gates nothing; settle bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
settling_stretch       ota  ss_wcs settle_err 0.0002851                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       ota  ss_bcs settle_err                            max 1e-4 NOT RUN  stretch row: gates nothing; settle bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
settling_stretch       ota  ff_typ settle_err                            max 1e-4 NOT RUN  stretch row: gates nothing; settle bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
settling_stretch       ota  ff_wcs settle_err                            max 1e-4 NOT RUN  stretch row: gates nothing; settle bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
settling_stretch       ota  ff_bcs settle_err 0.0001043                  max 1e-4 FAIL     stretch row: gates nothing
beta_agree             ota  tt_typ beta_err   0.00052                    absmax 0.02 pass     
beta_agree             ota  tt_wcs beta_err                              absmax 0.02 NOT RUN  loopgain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
beta_agree             ota  tt_bcs beta_err                              absmax 0.02 NOT RUN  loopgain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
beta_agree             ota  ss_typ beta_err                              absmax 0.02 NOT RUN  loopgain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
beta_agree             ota  ss_wcs beta_err   0.0004739                  absmax 0.02 pass     
beta_agree             ota  ss_bcs beta_err                              absmax 0.02 NOT RUN  loopgain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
beta_agree             ota  ff_typ beta_err                              absmax 0.02 NOT RUN  loopgain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
beta_agree             ota  ff_wcs beta_err                              absmax 0.02 NOT RUN  loopgain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
beta_agree             ota  ff_bcs beta_err   0.00057                    absmax 0.02 pass     
agree:tau~tau_fu       ota  tt_typ tau        2.549e-08 vs 2.451e-08     rel 0.25 pass     
agree:tau~tau_fu       ota  tt_wcs tau                                   rel 0.25 NOT RUN  tau bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:tau~tau_fu       ota  tt_bcs tau                                   rel 0.25 NOT RUN  tau bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:tau~tau_fu       ota  ss_typ tau                                   rel 0.25 NOT RUN  tau bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:tau~tau_fu       ota  ss_wcs tau        2.7e-08 vs 2.536e-08       rel 0.25 pass     
agree:tau~tau_fu       ota  ss_bcs tau                                   rel 0.25 NOT RUN  tau bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:tau~tau_fu       ota  ff_typ tau                                   rel 0.25 NOT RUN  tau bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:tau~tau_fu       ota  ff_wcs tau                                   rel 0.25 NOT RUN  tau bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:tau~tau_fu       ota  ff_bcs tau        2.421e-08 vs 2.372e-08     rel 0.25 pass     
agree:pm~pm_alt        ota  tt_typ pm         91.86 vs 91.86             abs 5    pass     
agree:pm~pm_alt        ota  tt_wcs pm                                    abs 5    NOT RUN  loopgain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:pm~pm_alt        ota  tt_bcs pm                                    abs 5    NOT RUN  loopgain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:pm~pm_alt        ota  ss_typ pm                                    abs 5    NOT RUN  loopgain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:pm~pm_alt        ota  ss_wcs pm         93.02 vs 93.02             abs 5    pass     
agree:pm~pm_alt        ota  ss_bcs pm                                    abs 5    NOT RUN  loopgain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:pm~pm_alt        ota  ff_typ pm                                    abs 5    NOT RUN  loopgain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:pm~pm_alt        ota  ff_wcs pm                                    abs 5    NOT RUN  loopgain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:pm~pm_alt        ota  ff_bcs pm         90.92 vs 90.92             abs 5    pass     
agree:idd_op~idd_avg   ota  tt_typ idd_op     0.000102 vs 0.000102       rel 0.10 pass     
agree:idd_op~idd_avg   ota  tt_wcs idd_op                                rel 0.10 NOT RUN  loopgain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd_op~idd_avg   ota  tt_bcs idd_op                                rel 0.10 NOT RUN  loopgain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd_op~idd_avg   ota  ss_typ idd_op                                rel 0.10 NOT RUN  loopgain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd_op~idd_avg   ota  ss_wcs idd_op     0.0001014 vs 0.0001014     rel 0.10 pass     
agree:idd_op~idd_avg   ota  ss_bcs idd_op                                rel 0.10 NOT RUN  loopgain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd_op~idd_avg   ota  ff_typ idd_op                                rel 0.10 NOT RUN  loopgain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd_op~idd_avg   ota  ff_wcs idd_op                                rel 0.10 NOT RUN  loopgain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd_op~idd_avg   ota  ff_bcs idd_op     0.0001026 vs 0.0001026     rel 0.10 pass     
agree:idd~pred.idd     ota  tt_typ idd        0.000102 vs 0.0001018      rel 0.05 pass     
agree:idd~pred.idd     ota  tt_wcs idd                                   rel 0.05 NOT RUN  loopgain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd~pred.idd     ota  tt_bcs idd                                   rel 0.05 NOT RUN  loopgain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd~pred.idd     ota  ss_typ idd                                   rel 0.05 NOT RUN  loopgain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd~pred.idd     ota  ss_wcs idd        0.0001014 vs 0.0001013     rel 0.05 pass     
agree:idd~pred.idd     ota  ss_bcs idd                                   rel 0.05 NOT RUN  loopgain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd~pred.idd     ota  ff_typ idd                                   rel 0.05 NOT RUN  loopgain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd~pred.idd     ota  ff_wcs idd                                   rel 0.05 NOT RUN  loopgain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:idd~pred.idd     ota  ff_bcs idd        0.0001026 vs 0.0001023     rel 0.05 pass     
agree:t_lf~pred.t_lf   ota  tt_typ t_lf       738.2 vs 905.5             rel 0.35 pass     
agree:t_lf~pred.t_lf   ota  tt_wcs t_lf                                  rel 0.35 NOT RUN  loopgain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:t_lf~pred.t_lf   ota  tt_bcs t_lf                                  rel 0.35 NOT RUN  loopgain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:t_lf~pred.t_lf   ota  ss_typ t_lf                                  rel 0.35 NOT RUN  loopgain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:t_lf~pred.t_lf   ota  ss_wcs t_lf       737.3 vs 867.2             rel 0.35 pass     
agree:t_lf~pred.t_lf   ota  ss_bcs t_lf                                  rel 0.35 NOT RUN  loopgain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:t_lf~pred.t_lf   ota  ff_typ t_lf                                  rel 0.35 NOT RUN  loopgain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:t_lf~pred.t_lf   ota  ff_wcs t_lf                                  rel 0.35 NOT RUN  loopgain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:t_lf~pred.t_lf   ota  ff_bcs t_lf       725.7 vs 929.2             rel 0.35 pass     
agree:cm_err~cm_zero   ota  tt_typ cm_err     0.01107 vs 0.00895         abs 0.005 pass     
agree:cm_err~cm_zero   ota  tt_wcs cm_err                                abs 0.005 NOT RUN  gain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_err~cm_zero   ota  tt_bcs cm_err                                abs 0.005 NOT RUN  gain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_err~cm_zero   ota  ss_typ cm_err                                abs 0.005 NOT RUN  gain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_err~cm_zero   ota  ss_wcs cm_err     0.008671 vs 0.006772       abs 0.005 pass     
agree:cm_err~cm_zero   ota  ss_bcs cm_err                                abs 0.005 NOT RUN  gain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_err~cm_zero   ota  ff_typ cm_err                                abs 0.005 NOT RUN  gain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_err~cm_zero   ota  ff_wcs cm_err                                abs 0.005 NOT RUN  gain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_err~cm_zero   ota  ff_bcs cm_err     0.01393 vs 0.01155         abs 0.005 pass     
agree:cm_pre~cm_pre2   ota  tt_typ cm_pre     0.008946 vs 0.008933       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   ota  tt_wcs cm_pre                                abs 0.1e-3 NOT RUN  gain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_pre~cm_pre2   ota  tt_bcs cm_pre                                abs 0.1e-3 NOT RUN  gain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_pre~cm_pre2   ota  ss_typ cm_pre                                abs 0.1e-3 NOT RUN  gain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_pre~cm_pre2   ota  ss_wcs cm_pre     0.006761 vs 0.006754       abs 0.1e-3 pass     
agree:cm_pre~cm_pre2   ota  ss_bcs cm_pre                                abs 0.1e-3 NOT RUN  gain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_pre~cm_pre2   ota  ff_typ cm_pre                                abs 0.1e-3 NOT RUN  gain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_pre~cm_pre2   ota  ff_wcs cm_pre                                abs 0.1e-3 NOT RUN  gain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_pre~cm_pre2   ota  ff_bcs cm_pre     0.01155 vs 0.01153         abs 0.1e-3 pass     
agree:vos_out~vos_pre  ota  tt_typ vos_out    0.0002674 vs 0.000268      abs 10e-6 pass     
agree:vos_out~vos_pre  ota  tt_wcs vos_out                               abs 10e-6 NOT RUN  gain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:vos_out~vos_pre  ota  tt_bcs vos_out                               abs 10e-6 NOT RUN  gain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:vos_out~vos_pre  ota  ss_typ vos_out                               abs 10e-6 NOT RUN  gain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:vos_out~vos_pre  ota  ss_wcs vos_out    0.0002435 vs 0.0002442     abs 10e-6 pass     
agree:vos_out~vos_pre  ota  ss_bcs vos_out                               abs 10e-6 NOT RUN  gain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:vos_out~vos_pre  ota  ff_typ vos_out                               abs 10e-6 NOT RUN  gain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:vos_out~vos_pre  ota  ff_wcs vos_out                               abs 10e-6 NOT RUN  gain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:vos_out~vos_pre  ota  ff_bcs vos_out    0.0002963 vs 0.0002969     abs 10e-6 pass     
agree:cm_zero~cm_zero_prev ota  tt_typ cm_zero    0.00895 vs 0.00895         abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev ota  tt_wcs cm_zero                               abs 0.1e-3 NOT RUN  supply bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_zero~cm_zero_prev ota  tt_bcs cm_zero                               abs 0.1e-3 NOT RUN  supply bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_zero~cm_zero_prev ota  ss_typ cm_zero                               abs 0.1e-3 NOT RUN  supply bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_zero~cm_zero_prev ota  ss_wcs cm_zero    0.006772 vs 0.006769       abs 0.1e-3 pass     
agree:cm_zero~cm_zero_prev ota  ss_bcs cm_zero                               abs 0.1e-3 NOT RUN  supply bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_zero~cm_zero_prev ota  ff_typ cm_zero                               abs 0.1e-3 NOT RUN  supply bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_zero~cm_zero_prev ota  ff_wcs cm_zero                               abs 0.1e-3 NOT RUN  supply bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:cm_zero~cm_zero_prev ota  ff_bcs cm_zero    0.01155 vs 0.01154         abs 0.1e-3 pass     
agree:noise_tr~noise_ac ota  tt_typ noise_tr                              rel 0.40 NOT RUN  noise bench not run at tt_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:noise_tr~noise_ac ota  tt_wcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at tt_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:noise_tr~noise_ac ota  tt_bcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at tt_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:noise_tr~noise_ac ota  ss_typ noise_tr                              rel 0.40 NOT RUN  noise bench not run at ss_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:noise_tr~noise_ac ota  ss_wcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at ss_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:noise_tr~noise_ac ota  ss_bcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at ss_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:noise_tr~noise_ac ota  ff_typ noise_tr                              rel 0.40 NOT RUN  noise bench not run at ff_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:noise_tr~noise_ac ota  ff_wcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at ff_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:noise_tr~noise_ac ota  ff_bcs noise_tr                              rel 0.40 NOT RUN  noise bench not run at ff_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n1~pred.n1       ota  tt_typ n1                                    rel 0.20 NOT RUN  noise bench not run at tt_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n1~pred.n1       ota  tt_wcs n1                                    rel 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n1~pred.n1       ota  tt_bcs n1                                    rel 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n1~pred.n1       ota  ss_typ n1                                    rel 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n1~pred.n1       ota  ss_wcs n1                                    rel 0.20 NOT RUN  noise bench not run at ss_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n1~pred.n1       ota  ss_bcs n1                                    rel 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n1~pred.n1       ota  ff_typ n1                                    rel 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n1~pred.n1       ota  ff_wcs n1                                    rel 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n1~pred.n1       ota  ff_bcs n1                                    rel 0.20 NOT RUN  noise bench not run at ff_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n2~pred.n2       ota  tt_typ n2                                    rel 0.20 NOT RUN  noise bench not run at tt_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n2~pred.n2       ota  tt_wcs n2                                    rel 0.20 NOT RUN  noise bench not run at tt_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n2~pred.n2       ota  tt_bcs n2                                    rel 0.20 NOT RUN  noise bench not run at tt_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n2~pred.n2       ota  ss_typ n2                                    rel 0.20 NOT RUN  noise bench not run at ss_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n2~pred.n2       ota  ss_wcs n2                                    rel 0.20 NOT RUN  noise bench not run at ss_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n2~pred.n2       ota  ss_bcs n2                                    rel 0.20 NOT RUN  noise bench not run at ss_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n2~pred.n2       ota  ff_typ n2                                    rel 0.20 NOT RUN  noise bench not run at ff_typ: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n2~pred.n2       ota  ff_wcs n2                                    rel 0.20 NOT RUN  noise bench not run at ff_wcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:n2~pred.n2       ota  ff_bcs n2                                    rel 0.20 NOT RUN  noise bench not run at ff_bcs: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:ge_1~ge_settle   ota  tt_typ ge_1       0.001544 vs 0.001545       abs 5e-5 pass     
agree:ge_1~ge_settle   ota  tt_wcs ge_1                                  abs 5e-5 NOT RUN  gain bench not run at tt_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:ge_1~ge_settle   ota  tt_bcs ge_1                                  abs 5e-5 NOT RUN  gain bench not run at tt_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:ge_1~ge_settle   ota  ss_typ ge_1                                  abs 5e-5 NOT RUN  gain bench not run at ss_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:ge_1~ge_settle   ota  ss_wcs ge_1       0.001659 vs 0.001661       abs 5e-5 pass     
agree:ge_1~ge_settle   ota  ss_bcs ge_1                                  abs 5e-5 NOT RUN  gain bench not run at ss_bcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:ge_1~ge_settle   ota  ff_typ ge_1                                  abs 5e-5 NOT RUN  gain bench not run at ff_typ: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:ge_1~ge_settle   ota  ff_wcs ge_1                                  abs 5e-5 NOT RUN  gain bench not run at ff_wcs: CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only
agree:ge_1~ge_settle   ota  ff_bcs ge_1       0.001501 vs 0.001501       abs 5e-5 pass     
agree:offset~offset_pred ota  tt_mc  offset                                abs 0.3e-3 NOT RUN  Monte Carlo set tt_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:offset~offset_pred ota  ss_mc  offset                                abs 0.3e-3 NOT RUN  Monte Carlo set ss_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:offset~offset_pred ota  ff_mc  offset                                abs 0.3e-3 NOT RUN  Monte Carlo set ff_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:offset~vos_prev  ota  tt_mc  offset                                abs 10e-6 NOT RUN  Monte Carlo set tt_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:offset~vos_prev  ota  ss_mc  offset                                abs 10e-6 NOT RUN  Monte Carlo set ss_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:offset~vos_prev  ota  ff_mc  offset                                abs 10e-6 NOT RUN  Monte Carlo set ff_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:cm_out~cm_prev   ota  tt_mc  cm_out                                abs 0.1e-3 NOT RUN  Monte Carlo set tt_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:cm_out~cm_prev   ota  ss_mc  cm_out                                abs 0.1e-3 NOT RUN  Monte Carlo set ss_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
agree:cm_out~cm_prev   ota  ff_mc  cm_out                                abs 0.1e-3 NOT RUN  Monte Carlo set ff_mc not run: CI's short form of view ota leaves it out (`noble-settle bench` without --ci runs it)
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
switch_phases          ota  S1P    gate       mms1pn nmos gate phi1, mms1pp pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          ota  S2P    gate       mms2pn nmos gate phi1e, mms2pp pmos gate phi1eb phase nmos PHI1E, pmos PHI1EB pass     
switch_phases          ota  S3P    gate       mms3pn nmos gate phi2, mms3pp pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          ota  S1N    gate       mms1nn nmos gate phi1, mms1np pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          ota  S2N    gate       mms2nn nmos gate phi1e, mms2np pmos gate phi1eb phase nmos PHI1E, pmos PHI1EB pass     
switch_phases          ota  S3N    gate       mms3nn nmos gate phi2, mms3np pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          ota  xota/SA1 gate       xota.x154 nmos gate phi1, xota.x184 pmos gate phi1b phase nmos PHI1, pmos PHI1B pass     
switch_phases          ota  xota/SB1 gate       xota.x121 nmos gate phi1   phase nmos PHI1 pass     
switch_phases          ota  xota/SC1 gate       xota.x37 nmos gate phi2, xota.x229 pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          ota  xota/SD1 gate       xota.x81 nmos gate phi2    phase nmos PHI2 pass     
switch_phases          ota  xota/SA2 gate       xota.x99 pmos gate phi1b, xota.x212 nmos gate phi1 phase nmos PHI1, pmos PHI1B pass     
switch_phases          ota  xota/SB2 gate       xota.x103 nmos gate phi1   phase nmos PHI1 pass     
switch_phases          ota  xota/SC2 gate       xota.x93 nmos gate phi2, xota.x146 pmos gate phi2b phase nmos PHI2, pmos PHI2B pass     
switch_phases          ota  xota/SD2 gate       xota.x61 nmos gate phi2    phase nmos PHI2 pass     
switch_phases          ota  unlisted gate       none                       phase every clock-gated device in a named switch pass
```

## measured figures, pre

| figure | tt_typ | tt_wcs | tt_bcs | ss_typ | ss_wcs | ss_bcs | ff_typ | ff_wcs | ff_bcs |
|---|---|---|---|---|---|---|---|---|---|
| ge_1 | 0.00156 | 0.001557 | 0.001585 | 0.001636 | 0.001647 | 0.001651 | 0.001506 | 0.001493 | 0.001539 |
| ge_2 | 0.002141 | 0.002301 | 0.00205 | 0.002305 | 0.002508 | 0.00218 | 0.002016 | 0.002139 | 0.001952 |
| vos_out | -1.072e-10 | 1.279e-10 | 2.068e-12 | -1.325e-09 | -1.551e-09 | -3.687e-11 | 3.441e-11 | 2.556e-11 | 2.344e-12 |
| cm_1p | 0.008451 | 0.007727 | 0.009334 | 0.007121 | 0.006445 | 0.007946 | 0.009856 | 0.009091 | 0.0108 |
| cm_1n | 0.008455 | 0.007738 | 0.009347 | 0.007128 | 0.006452 | 0.007953 | 0.009856 | 0.009094 | 0.01081 |
| cm_2p | 0.008324 | 0.007589 | 0.009232 | 0.006998 | 0.006303 | 0.007843 | 0.009721 | 0.008939 | 0.01068 |
| cm_2n | 0.008337 | 0.007601 | 0.009243 | 0.007005 | 0.006321 | 0.007858 | 0.00973 | 0.008947 | 0.01069 |
| vos_pre | 5.626e-11 | 2.275e-11 | -2.678e-11 | 1.043e-11 | -2.384e-11 | 5.97e-11 | 7.368e-11 | -8.927e-11 | 3.845e-11 |
| cm_pre | 0.008446 | 0.00772 | 0.009316 | 0.007118 | 0.006445 | 0.007941 | 0.009858 | 0.009103 | 0.01082 |
| cm_pre2 | 0.008447 | 0.00772 | 0.009323 | 0.007111 | 0.006443 | 0.00794 | 0.009849 | 0.009101 | 0.01082 |
| tau | 2.475e-08 | 2.551e-08 | 2.403e-08 | 2.545e-08 | 2.627e-08 | 2.468e-08 | 2.411e-08 | 2.483e-08 | 2.344e-08 |
| vod_fin | 0.09986 | 0.09986 | 0.09985 | 0.09986 | 0.09986 | 0.09985 | 0.09986 | 0.09987 | 0.09986 |
| idd_op | 0.000102 | 0.000102 | 0.000102 | 0.0001014 | 0.0001014 | 0.0001014 | 0.0001026 | 0.0001026 | 0.0001026 |
| t_lf | 708.5 | 733.4 | 680.3 | 688.3 | 711.5 | 662 | 722.3 | 748.6 | 692.5 |
| t_lf_alt | 708.5 | 733.4 | 680.3 | 688.3 | 711.5 | 662 | 722.3 | 748.6 | 692.5 |
| fu | 6.763e+06 | 6.62e+06 | 6.896e+06 | 6.674e+06 | 6.532e+06 | 6.806e+06 | 6.859e+06 | 6.716e+06 | 6.991e+06 |
| pm | 92.46 | 92.92 | 91.99 | 93.17 | 93.68 | 92.62 | 91.89 | 92.29 | 91.47 |
| fu_alt | 6.764e+06 | 6.621e+06 | 6.896e+06 | 6.674e+06 | 6.532e+06 | 6.807e+06 | 6.859e+06 | 6.717e+06 | 6.991e+06 |
| pm_alt | 92.46 | 92.92 | 91.99 | 93.17 | 93.69 | 92.62 | 91.89 | 92.29 | 91.47 |
| beta | 0.1656 | 0.1683 | 0.1625 | 0.1662 | 0.1688 | 0.1631 | 0.1651 | 0.1677 | 0.1619 |
| idd_avg | 0.000102 | 0.000102 | 0.000102 | 0.0001014 | 0.0001014 | 0.0001014 | 0.0001026 | 0.0001026 | 0.0001026 |
| cm_zero | 0.008448 | 0.007729 | 0.009327 | 0.007111 | 0.006449 | 0.007936 | 0.009868 | 0.009109 | 0.01081 |
| cm_zero_prev | 0.008447 | 0.007731 | 0.009321 | 0.007121 | 0.006449 | 0.007937 | 0.00986 | 0.009102 | 0.0108 |
| c1 | 1.999e-12 | - | - | - | 2.198e-12 | - | - | - | 1.8e-12 |
| c2 | 4.998e-13 | - | - | - | 5.495e-13 | - | - | - | 4.501e-13 |
| n1_s1 | 3.216e-05 | - | - | - | 3.218e-05 | - | - | - | 3.229e-05 |
| n1_s2 | 4.884e-05 | - | - | - | 4.521e-05 | - | - | - | 5.312e-05 |
| n1_ota | 6.666e-05 | - | - | - | 6.161e-05 | - | - | - | 7.228e-05 |
| n1_rest | 6.236e-06 | - | - | - | 5.727e-06 | - | - | - | 6.744e-06 |
| n1 | 8.89e-05 | - | - | - | 8.312e-05 | - | - | - | 9.557e-05 |
| n1_placed | 8.868e-05 | - | - | - | 8.292e-05 | - | - | - | 9.534e-05 |
| n1_other | 1.938e-05 | - | - | - | 1.854e-05 | - | - | - | 2.038e-05 |
| n2_s3 | 2.205e-05 | - | - | - | 2.313e-05 | - | - | - | 2.104e-05 |
| n2_ota | 5.62e-05 | - | - | - | 5.441e-05 | - | - | - | 5.809e-05 |
| n2_rest | 9.468e-09 | - | - | - | 1.027e-08 | - | - | - | 8.609e-09 |
| n2 | 6.038e-05 | - | - | - | 5.912e-05 | - | - | - | 6.179e-05 |
| n2_placed | 6.038e-05 | - | - | - | 5.912e-05 | - | - | - | 6.179e-05 |
| n2_other | 2.181e-05 | - | - | - | 2.182e-05 | - | - | - | 2.184e-05 |
| noise_ac | 0.0001075 | - | - | - | 0.000102 | - | - | - | 0.0001138 |
| tr1 | 9.244e-05 | - | - | - | 8.655e-05 | - | - | - | 9.915e-05 |
| tr2 | 5.917e-05 | - | - | - | 5.78e-05 | - | - | - | 6.069e-05 |
| noise_tr | 0.0001035 | - | - | - | 9.793e-05 | - | - | - | 0.000111 |
| noise_n | 31 | - | - | - | 31 | - | - | - | 31 |
| vos_tr | 4.657e-05 | - | - | - | 4.03e-05 | - | - | - | 5.681e-05 |
| settle_err | 0.0001303 | 0.0001763 | 9.614e-05 | 0.0001655 | 0.0002242 | 0.000122 | 0.0001034 | 0.0001397 | 7.661e-05 |
| vod_step | 0.9986 | 0.9986 | 0.9985 | 0.9985 | 0.9986 | 0.9985 | 0.9986 | 0.9986 | 0.9985 |
| idd | 0.000102 | 0.000102 | 0.000102 | 0.0001014 | 0.0001014 | 0.0001014 | 0.0001026 | 0.0001026 | 0.0001026 |

Monte Carlo tt_mc (20 runs, short form; mos_tt_mismatch with cap_typ_mismatch, nominal tt_typ): offset mean -0.3896 mV, sigma 0.6232 mV (95 % interval 0.4739 mV .. 0.9102 mV), 3 sigma 1.87 mV, |mean| + 3 sigma 2.259 mV; worst cm 20.17 mV at seed 12 (run tt_mc-12); offset against offset_pred: largest miss 0.08903 mV at seed 23

Monte Carlo ss_mc (20 runs, short form; mos_ss_mismatch with cap_wcs_mismatch, nominal ss_wcs): offset mean -0.3884 mV, sigma 0.618 mV (95 % interval 0.47 mV .. 0.9026 mV), 3 sigma 1.854 mV, |mean| + 3 sigma 2.242 mV; worst cm 18.28 mV at seed 12 (run ss_mc-12); offset against offset_pred: largest miss 0.07563 mV at seed 23

Monte Carlo ff_mc (20 runs, short form; mos_ff_mismatch with cap_bcs_mismatch, nominal ff_bcs): offset mean -0.3909 mV, sigma 0.6277 mV (95 % interval 0.4773 mV .. 0.9167 mV), 3 sigma 1.883 mV, |mean| + 3 sigma 2.274 mV; worst cm 22.42 mV at seed 12 (run ff_mc-12); offset against offset_pred: largest miss 0.1055 mV at seed 23

## measured figures, ota

| figure | tt_typ | tt_wcs | tt_bcs | ss_typ | ss_wcs | ss_bcs | ff_typ | ff_wcs | ff_bcs |
|---|---|---|---|---|---|---|---|---|---|
| ge_1 | 0.001544 | - | - | - | 0.001659 | - | - | - | 0.001501 |
| ge_2 | 0.00225 | - | - | - | 0.0027 | - | - | - | 0.001999 |
| vos_out | 0.0002674 | - | - | - | 0.0002435 | - | - | - | 0.0002963 |
| cm_1p | 0.007712 | - | - | - | 0.005625 | - | - | - | 0.01018 |
| cm_1n | 0.01009 | - | - | - | 0.007804 | - | - | - | 0.01282 |
| cm_2p | 0.006335 | - | - | - | 0.004329 | - | - | - | 0.008706 |
| cm_2n | 0.01107 | - | - | - | 0.008671 | - | - | - | 0.01393 |
| vos_pre | 0.000268 | - | - | - | 0.0002442 | - | - | - | 0.0002969 |
| cm_pre | 0.008946 | - | - | - | 0.006761 | - | - | - | 0.01155 |
| cm_pre2 | 0.008933 | - | - | - | 0.006754 | - | - | - | 0.01153 |
| tau | 2.549e-08 | - | - | - | 2.7e-08 | - | - | - | 2.421e-08 |
| vod_fin | 0.1001 | - | - | - | 0.1001 | - | - | - | 0.1002 |
| idd_op | 0.000102 | - | - | - | 0.0001014 | - | - | - | 0.0001026 |
| t_lf | 738.2 | - | - | - | 737.3 | - | - | - | 725.7 |
| t_lf_alt | 738.2 | - | - | - | 737.3 | - | - | - | 725.7 |
| fu | 6.493e+06 | - | - | - | 6.275e+06 | - | - | - | 6.711e+06 |
| pm | 91.86 | - | - | - | 93.02 | - | - | - | 90.92 |
| fu_alt | 6.494e+06 | - | - | - | 6.275e+06 | - | - | - | 6.711e+06 |
| pm_alt | 91.86 | - | - | - | 93.02 | - | - | - | 90.92 |
| beta | 0.1635 | - | - | - | 0.1667 | - | - | - | 0.1597 |
| idd_avg | 0.000102 | - | - | - | 0.0001014 | - | - | - | 0.0001026 |
| cm_zero | 0.00895 | - | - | - | 0.006772 | - | - | - | 0.01155 |
| cm_zero_prev | 0.00895 | - | - | - | 0.006769 | - | - | - | 0.01154 |
| settle_err | 0.0001711 | - | - | - | 0.0002851 | - | - | - | 0.0001043 |
| vod_step | 0.9989 | - | - | - | 0.9989 | - | - | - | 0.9989 |
| idd | 0.000102 | - | - | - | 0.0001014 | - | - | - | 0.0001026 |

Monte Carlo tt_mc: no figures (noble: no values to pick from)

Monte Carlo ss_mc: no figures (noble: no values to pick from)

Monte Carlo ff_mc: no figures (noble: no values to pick from)

