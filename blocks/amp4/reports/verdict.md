# amp4: pre-layout verdict (no layout yet)

Made by `bash .ci/run` on a clean clone of 2127d28 (2026-12-17, 2 cores with `taskset -c 0,1`, empty HOME; 806 passed, 0 failed, make test 1873 s), at commit 2127d28; gathered by `noble-settle report amp4`.

## verdict.txt

```
row                    view corner figure     value                      limit    verdict  note
gain_error             pre  tt_typ ge_1       0.001557                   max 0.01 pass     
gain_error             pre  tt_wcs ge_1       0.001554                   max 0.01 pass     
gain_error             pre  tt_bcs ge_1       0.001582                   max 0.01 pass     
gain_error             pre  ss_typ ge_1       0.001634                   max 0.01 pass     
gain_error             pre  ss_wcs ge_1       0.001645                   max 0.01 pass     
gain_error             pre  ss_bcs ge_1       0.001649                   max 0.01 pass     
gain_error             pre  ff_typ ge_1       0.001503                   max 0.01 pass     
gain_error             pre  ff_wcs ge_1       0.00149                    max 0.01 pass     
gain_error             pre  ff_bcs ge_1       0.001536                   max 0.01 pass     
gain_error_2v          pre  tt_typ ge_2       0.002138                   max 0.01 pass     
gain_error_2v          pre  tt_wcs ge_2       0.002298                   max 0.01 pass     
gain_error_2v          pre  tt_bcs ge_2       0.002047                   max 0.01 pass     
gain_error_2v          pre  ss_typ ge_2       0.002302                   max 0.01 pass     
gain_error_2v          pre  ss_wcs ge_2       0.002505                   max 0.01 pass     
gain_error_2v          pre  ss_bcs ge_2       0.002177                   max 0.01 pass     
gain_error_2v          pre  ff_typ ge_2       0.002012                   max 0.01 pass     
gain_error_2v          pre  ff_wcs ge_2       0.002136                   max 0.01 pass     
gain_error_2v          pre  ff_bcs ge_2       0.001948                   max 0.01 pass     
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
idd                    pre  ff_typ idd        0.0001026                  max 500e-6 pass     
idd                    pre  ff_wcs idd        0.0001026                  max 500e-6 pass     
idd                    pre  ff_bcs idd        0.0001026                  max 500e-6 pass     
cm_error               pre  tt_typ cm_err     0.008109                   absmax 30e-3 pass     
cm_error               pre  tt_wcs cm_err     0.007382                   absmax 30e-3 pass     
cm_error               pre  tt_bcs cm_err     0.00899                    absmax 30e-3 pass     
cm_error               pre  ss_typ cm_err     0.007668                   absmax 30e-3 pass     
cm_error               pre  ss_wcs cm_err     0.006984                   absmax 30e-3 pass     
cm_error               pre  ss_bcs cm_err     0.008506                   absmax 30e-3 pass     
cm_error               pre  ff_typ cm_err     0.00922                    absmax 30e-3 pass     
cm_error               pre  ff_wcs cm_err     0.008433                   absmax 30e-3 pass     
cm_error               pre  ff_bcs cm_err     0.01017                    absmax 30e-3 pass     
gain_error_stretch     pre  tt_typ ge_1       0.001557                   max 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  tt_wcs ge_1       0.001554                   max 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  tt_bcs ge_1       0.001582                   max 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ss_typ ge_1       0.001634                   max 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ss_wcs ge_1       0.001645                   max 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ss_bcs ge_1       0.001649                   max 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ff_typ ge_1       0.001503                   max 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ff_wcs ge_1       0.00149                    max 0.002 pass     stretch row: gates nothing
gain_error_stretch     pre  ff_bcs ge_1       0.001536                   max 0.002 pass     stretch row: gates nothing
tau_agree              pre  tt_typ tau_err    -0.04073                   absmax 0.25 pass     
tau_agree              pre  tt_wcs tau_err    -0.04955                   absmax 0.25 pass     
tau_agree              pre  tt_bcs tau_err    -0.03117                   absmax 0.25 pass     
tau_agree              pre  ss_typ tau_err    -0.05084                   absmax 0.25 pass     
tau_agree              pre  ss_wcs tau_err    -0.06076                   absmax 0.25 pass     
tau_agree              pre  ss_bcs tau_err    -0.04011                   absmax 0.25 pass     
tau_agree              pre  ff_typ tau_err    -0.03201                   absmax 0.25 pass     
tau_agree              pre  ff_wcs tau_err    -0.0398                    absmax 0.25 pass     
tau_agree              pre  ff_bcs tau_err    -0.02361                   absmax 0.25 pass     
offset                 pre  tt_mc  offset     0.002668                   max 5e-3 pass     
offset                 pre  ss_mc  offset     0.002645                   max 5e-3 pass     
offset                 pre  ff_mc  offset     0.002691                   max 5e-3 pass     
cm_error_mc            pre  tt_mc  cm_err_mc  0.02015                    absmax 30e-3 pass     
cm_error_mc            pre  ss_mc  cm_err_mc  0.01832                    absmax 30e-3 pass     
cm_error_mc            pre  ff_mc  cm_err_mc  0.02235                    absmax 30e-3 pass     
noise                  pre  tt_typ noise_tr   0.0001013                  max 150e-6 pass     
noise                  pre  tt_wcs noise_tr   9.649e-05                  max 150e-6 pass     
noise                  pre  tt_bcs noise_tr   0.0001073                  max 150e-6 pass     
noise                  pre  ss_typ noise_tr   0.0001008                  max 150e-6 pass     
noise                  pre  ss_wcs noise_tr   9.633e-05                  max 150e-6 pass     
noise                  pre  ss_bcs noise_tr   0.0001063                  max 150e-6 pass     
noise                  pre  ff_typ noise_tr   0.0001022                  max 150e-6 pass     
noise                  pre  ff_wcs noise_tr   9.701e-05                  max 150e-6 pass     
noise                  pre  ff_bcs noise_tr   0.0001084                  max 150e-6 pass     
noise_agree            pre  tt_typ noise_err  -0.002021                  absmax 0.20 pass     
noise_agree            pre  tt_wcs noise_err  -0.002679                  absmax 0.20 pass     
noise_agree            pre  tt_bcs noise_err  -0.00132                   absmax 0.20 pass     
noise_agree            pre  ss_typ noise_err  -0.01836                   absmax 0.20 pass     
noise_agree            pre  ss_wcs noise_err  -0.01959                   absmax 0.20 pass     
noise_agree            pre  ss_bcs noise_err  -0.017                     absmax 0.20 pass     
noise_agree            pre  ff_typ noise_err  0.004072                   absmax 0.20 pass     
noise_agree            pre  ff_wcs noise_err  0.003605                   absmax 0.20 pass     
noise_agree            pre  ff_bcs noise_err  0.004551                   absmax 0.20 pass     
trnoise_check          pre  tt_typ tr_err     0.04241                    absmax 0.20 pass     
trnoise_check          pre  tt_wcs tr_err     0.04256                    absmax 0.20 pass     
trnoise_check          pre  tt_bcs tr_err     0.04199                    absmax 0.20 pass     
trnoise_check          pre  ss_typ tr_err     0.04388                    absmax 0.20 pass     
trnoise_check          pre  ss_wcs tr_err     0.04376                    absmax 0.20 pass     
trnoise_check          pre  ss_bcs tr_err     0.04375                    absmax 0.20 pass     
trnoise_check          pre  ff_typ tr_err     0.04068                    absmax 0.20 pass     
trnoise_check          pre  ff_wcs tr_err     0.04105                    absmax 0.20 pass     
trnoise_check          pre  ff_bcs tr_err     0.04002                    absmax 0.20 pass     
offset_model           pre  tt_mc  offset_model_err 0.3137                     absmax 0.45 pass     
offset_model           pre  ss_mc  offset_model_err 0.3197                     absmax 0.45 pass     
offset_model           pre  ff_mc  offset_model_err 0.3073                     absmax 0.45 pass     
settling_stretch       pre  tt_typ settle_err 0.0001302                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  tt_wcs settle_err 0.0001761                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  tt_bcs settle_err 9.614e-05                  max 1e-4 pass     stretch row: gates nothing
settling_stretch       pre  ss_typ settle_err 0.0001836                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ss_wcs settle_err 0.000252                   max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ss_bcs settle_err 0.000133                   max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ff_typ settle_err 9.363e-05                  max 1e-4 pass     stretch row: gates nothing
settling_stretch       pre  ff_wcs settle_err 0.0001244                  max 1e-4 FAIL     stretch row: gates nothing
settling_stretch       pre  ff_bcs settle_err 7.06e-05                   max 1e-4 pass     stretch row: gates nothing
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
agree:tau~tau_fu       pre  ss_typ tau        2.538e-08 vs 2.385e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ss_wcs tau        2.621e-08 vs 2.437e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ss_bcs tau        2.461e-08 vs 2.338e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ff_typ tau        2.416e-08 vs 2.321e-08     rel 0.25 pass     
agree:tau~tau_fu       pre  ff_wcs tau        2.487e-08 vs 2.37e-08      rel 0.25 pass     
agree:tau~tau_fu       pre  ff_bcs tau        2.349e-08 vs 2.277e-08     rel 0.25 pass     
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
agree:idd_op~idd_avg   pre  ff_typ idd_op     0.0001025 vs 0.0001026     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ff_wcs idd_op     0.0001025 vs 0.0001026     rel 0.10 pass     
agree:idd_op~idd_avg   pre  ff_bcs idd_op     0.0001025 vs 0.0001026     rel 0.10 pass     
agree:t_lf~pred.t_lf   pre  tt_typ t_lf       709.8 vs 904.2             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  tt_wcs t_lf       734.8 vs 919.3             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  tt_bcs t_lf       681.5 vs 886.3             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ss_typ t_lf       689.4 vs 851.7             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ss_wcs t_lf       712.6 vs 865.8             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ss_bcs t_lf       662.9 vs 835.2             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ff_typ t_lf       723.7 vs 946.9             rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ff_wcs t_lf       750.1 vs 963               rel 0.35 pass     
agree:t_lf~pred.t_lf   pre  ff_bcs t_lf       693.9 vs 927.9             rel 0.35 pass     
agree:cm_err~cm_zero   pre  tt_typ cm_err     0.008109 vs 0.008097       abs 0.005 pass     
agree:cm_err~cm_zero   pre  tt_wcs cm_err     0.007382 vs 0.007365       abs 0.005 pass     
agree:cm_err~cm_zero   pre  tt_bcs cm_err     0.00899 vs 0.008954        abs 0.005 pass     
agree:cm_err~cm_zero   pre  ss_typ cm_err     0.007668 vs 0.00724        abs 0.005 pass     
agree:cm_err~cm_zero   pre  ss_wcs cm_err     0.006984 vs 0.006571       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ss_bcs cm_err     0.008506 vs 0.008072       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ff_typ cm_err     0.00922 vs 0.009021        abs 0.005 pass     
agree:cm_err~cm_zero   pre  ff_wcs cm_err     0.008433 vs 0.008258       abs 0.005 pass     
agree:cm_err~cm_zero   pre  ff_bcs cm_err     0.01017 vs 0.009959        abs 0.005 pass     
agree:noise_tr~noise_ac pre  tt_typ noise_tr   0.0001013 vs 0.0001079     rel 0.40 pass     
agree:noise_tr~noise_ac pre  tt_wcs noise_tr   9.649e-05 vs 0.000103      rel 0.40 pass     
agree:noise_tr~noise_ac pre  tt_bcs noise_tr   0.0001073 vs 0.0001136     rel 0.40 pass     
agree:noise_tr~noise_ac pre  ss_typ noise_tr   0.0001008 vs 0.000109      rel 0.40 pass     
agree:noise_tr~noise_ac pre  ss_wcs noise_tr   9.633e-05 vs 0.0001041     rel 0.40 pass     
agree:noise_tr~noise_ac pre  ss_bcs noise_tr   0.0001063 vs 0.0001147     rel 0.40 pass     
agree:noise_tr~noise_ac pre  ff_typ noise_tr   0.0001022 vs 0.0001078     rel 0.40 pass     
agree:noise_tr~noise_ac pre  ff_wcs noise_tr   9.701e-05 vs 0.0001029     rel 0.40 pass     
agree:noise_tr~noise_ac pre  ff_bcs noise_tr   0.0001084 vs 0.0001136     rel 0.40 pass     
agree:n1~pred.n1       pre  tt_typ n1         8.889e-05 vs 8.858e-05     rel 0.20 pass     
agree:n1~pred.n1       pre  tt_wcs n1         8.4e-05 vs 8.373e-05       rel 0.20 pass     
agree:n1~pred.n1       pre  tt_bcs n1         9.469e-05 vs 9.435e-05     rel 0.20 pass     
agree:n1~pred.n1       pre  ss_typ n1         8.795e-05 vs 8.75e-05      rel 0.20 pass     
agree:n1~pred.n1       pre  ss_wcs n1         8.311e-05 vs 8.269e-05     rel 0.20 pass     
agree:n1~pred.n1       pre  ss_bcs n1         9.37e-05 vs 9.321e-05      rel 0.20 pass     
agree:n1~pred.n1       pre  ff_typ n1         8.97e-05 vs 8.949e-05      rel 0.20 pass     
agree:n1~pred.n1       pre  ff_wcs n1         8.478e-05 vs 8.459e-05     rel 0.20 pass     
agree:n1~pred.n1       pre  ff_bcs n1         9.556e-05 vs 9.531e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  tt_typ n2         6.114e-05 vs 6.119e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  tt_wcs n2         5.961e-05 vs 5.952e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  tt_bcs n2         6.282e-05 vs 6.306e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  ss_typ n2         6.432e-05 vs 6.152e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  ss_wcs n2         6.27e-05 vs 5.983e-05      rel 0.20 pass     
agree:n2~pred.n2       pre  ss_bcs n2         6.611e-05 vs 6.34e-05      rel 0.20 pass     
agree:n2~pred.n2       pre  ff_typ n2         5.982e-05 vs 6.092e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  ff_wcs n2         5.835e-05 vs 5.926e-05     rel 0.20 pass     
agree:n2~pred.n2       pre  ff_bcs n2         6.145e-05 vs 6.277e-05     rel 0.20 pass     
agree:ge_1~ge_settle   pre  tt_typ ge_1       0.001557 vs 0.001559       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  tt_wcs ge_1       0.001554 vs 0.001556       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  tt_bcs ge_1       0.001582 vs 0.001584       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ss_typ ge_1       0.001634 vs 0.001639       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ss_wcs ge_1       0.001645 vs 0.001655       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ss_bcs ge_1       0.001649 vs 0.001651       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ff_typ ge_1       0.001503 vs 0.001501       abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ff_wcs ge_1       0.00149 vs 0.001484        abs 5e-5 pass     
agree:ge_1~ge_settle   pre  ff_bcs ge_1       0.001536 vs 0.001536       abs 5e-5 pass     
agree:offset~offset_pred pre  tt_mc  offset     -0.0006548 vs -0.0005707   abs 0.3e-3 pass     farthest apart of 20 runs (seed 23); 0 outside
agree:offset~offset_pred pre  ss_mc  offset     -0.0006515 vs -0.0005781   abs 0.3e-3 pass     farthest apart of 20 runs (seed 23); 0 outside
agree:offset~offset_pred pre  ff_mc  offset     -0.0006637 vs -0.0005665   abs 0.3e-3 pass     farthest apart of 20 runs (seed 23); 0 outside
agree:offset~vos_prev  pre  tt_mc  offset     0.0003637 vs 0.0003637     abs 10e-6 pass     farthest apart of 20 runs (seed 27); 0 outside
agree:offset~vos_prev  pre  ss_mc  offset     0.0004487 vs 0.0004487     abs 10e-6 pass     farthest apart of 20 runs (seed 18); 0 outside
agree:offset~vos_prev  pre  ff_mc  offset     -0.002472 vs -0.002472     abs 10e-6 pass     farthest apart of 20 runs (seed 15); 0 outside
agree:cm_out~cm_prev   pre  tt_mc  cm_out     -0.008051 vs -0.008037     abs 0.1e-3 pass     farthest apart of 20 runs (seed 24); 0 outside
agree:cm_out~cm_prev   pre  ss_mc  cm_out     0.003122 vs 0.003106       abs 0.1e-3 pass     farthest apart of 20 runs (seed 30); 0 outside
agree:cm_out~cm_prev   pre  ff_mc  cm_out     0.007124 vs 0.007108       abs 0.1e-3 pass     farthest apart of 20 runs (seed 15); 0 outside
```

## measured figures, pre

| figure | tt_typ | tt_wcs | tt_bcs | ss_typ | ss_wcs | ss_bcs | ff_typ | ff_wcs | ff_bcs |
|---|---|---|---|---|---|---|---|---|---|
| ge_1 | 0.001557 | 0.001554 | 0.001582 | 0.001634 | 0.001645 | 0.001649 | 0.001503 | 0.00149 | 0.001536 |
| ge_2 | 0.002138 | 0.002298 | 0.002047 | 0.002302 | 0.002505 | 0.002177 | 0.002012 | 0.002136 | 0.001948 |
| vos_out | -9.558e-11 | 2.033e-10 | 9.966e-12 | -1.315e-09 | -1.482e-09 | -9.752e-11 | 7.068e-12 | 2.259e-12 | -2.24e-11 |
| cm_1p | 0.0081 | 0.007368 | 0.008983 | 0.007668 | 0.006984 | 0.008506 | 0.008559 | 0.00779 | 0.009482 |
| cm_1n | 0.008109 | 0.007382 | 0.00899 | 0.007257 | 0.006576 | 0.008089 | 0.009011 | 0.008242 | 0.009944 |
| cm_2p | 0.00798 | 0.007229 | 0.008866 | 0.006922 | 0.006223 | 0.007758 | 0.009094 | 0.008311 | 0.01005 |
| cm_2n | 0.007984 | 0.007237 | 0.008883 | 0.006832 | 0.006133 | 0.007665 | 0.00922 | 0.008433 | 0.01017 |
| tau | 2.475e-08 | 2.551e-08 | 2.403e-08 | 2.538e-08 | 2.621e-08 | 2.461e-08 | 2.416e-08 | 2.487e-08 | 2.349e-08 |
| vod_fin | 0.09986 | 0.09986 | 0.09985 | 0.09985 | 0.09986 | 0.09985 | 0.09986 | 0.09987 | 0.09986 |
| idd_op | 0.0001019 | 0.0001019 | 0.0001019 | 0.0001013 | 0.0001013 | 0.0001013 | 0.0001025 | 0.0001025 | 0.0001025 |
| t_lf | 709.8 | 734.8 | 681.5 | 689.4 | 712.6 | 662.9 | 723.7 | 750.1 | 693.9 |
| t_lf_alt | 709.8 | 734.8 | 681.5 | 689.4 | 712.6 | 662.9 | 723.7 | 750.1 | 693.9 |
| fu | 6.763e+06 | 6.62e+06 | 6.895e+06 | 6.674e+06 | 6.531e+06 | 6.806e+06 | 6.858e+06 | 6.716e+06 | 6.99e+06 |
| pm | 92.46 | 92.91 | 91.98 | 93.16 | 93.68 | 92.62 | 91.88 | 92.29 | 91.47 |
| fu_alt | 6.763e+06 | 6.62e+06 | 6.895e+06 | 6.674e+06 | 6.532e+06 | 6.806e+06 | 6.859e+06 | 6.716e+06 | 6.99e+06 |
| pm_alt | 92.46 | 92.91 | 91.98 | 93.16 | 93.68 | 92.62 | 91.89 | 92.29 | 91.47 |
| beta | 0.1656 | 0.1683 | 0.1625 | 0.1662 | 0.1688 | 0.1631 | 0.165 | 0.1677 | 0.1619 |
| idd_avg | 0.0001019 | 0.0001019 | 0.0001019 | 0.0001013 | 0.0001013 | 0.0001013 | 0.0001026 | 0.0001026 | 0.0001026 |
| cm_zero | 0.008097 | 0.007365 | 0.008954 | 0.00724 | 0.006571 | 0.008072 | 0.009021 | 0.008258 | 0.009959 |
| c1 | 1.999e-12 | 2.198e-12 | 1.8e-12 | 1.999e-12 | 2.198e-12 | 1.8e-12 | 1.999e-12 | 2.198e-12 | 1.8e-12 |
| c2 | 4.998e-13 | 5.495e-13 | 4.501e-13 | 4.998e-13 | 5.495e-13 | 4.501e-13 | 4.998e-13 | 5.495e-13 | 4.501e-13 |
| n1_s1 | 3.216e-05 | 3.089e-05 | 3.36e-05 | 3.351e-05 | 3.218e-05 | 3.502e-05 | 3.092e-05 | 2.97e-05 | 3.229e-05 |
| n1_s2 | 4.885e-05 | 4.572e-05 | 5.262e-05 | 4.831e-05 | 4.521e-05 | 5.204e-05 | 4.931e-05 | 4.615e-05 | 5.312e-05 |
| n1_ota | 6.665e-05 | 6.306e-05 | 7.09e-05 | 6.514e-05 | 6.16e-05 | 6.932e-05 | 6.795e-05 | 6.431e-05 | 7.226e-05 |
| n1_rest | 6.237e-06 | 6.017e-06 | 6.483e-06 | 5.944e-06 | 5.728e-06 | 6.186e-06 | 6.497e-06 | 6.274e-06 | 6.745e-06 |
| n1 | 8.889e-05 | 8.4e-05 | 9.469e-05 | 8.795e-05 | 8.311e-05 | 9.37e-05 | 8.97e-05 | 8.478e-05 | 9.556e-05 |
| n1_placed | 8.867e-05 | 8.379e-05 | 9.447e-05 | 8.775e-05 | 8.291e-05 | 9.349e-05 | 8.947e-05 | 8.454e-05 | 9.532e-05 |
| n1_other | 1.912e-05 | 1.828e-05 | 2.014e-05 | 1.913e-05 | 1.83e-05 | 2.014e-05 | 1.907e-05 | 1.821e-05 | 2.01e-05 |
| n2_s3 | 2.175e-05 | 2.155e-05 | 2.193e-05 | 2.178e-05 | 2.157e-05 | 2.197e-05 | 2.099e-05 | 2.082e-05 | 2.115e-05 |
| n2_ota | 5.714e-05 | 5.558e-05 | 5.886e-05 | 6.052e-05 | 5.887e-05 | 6.236e-05 | 5.602e-05 | 5.451e-05 | 5.77e-05 |
| n2_rest | 9.468e-09 | 9.295e-09 | 9.648e-09 | 1.046e-08 | 1.027e-08 | 1.066e-08 | 8.449e-09 | 8.295e-09 | 8.609e-09 |
| n2 | 6.114e-05 | 5.961e-05 | 6.282e-05 | 6.432e-05 | 6.27e-05 | 6.611e-05 | 5.982e-05 | 5.835e-05 | 6.145e-05 |
| n2_placed | 6.114e-05 | 5.961e-05 | 6.282e-05 | 6.432e-05 | 6.27e-05 | 6.611e-05 | 5.982e-05 | 5.835e-05 | 6.145e-05 |
| n2_other | 2.288e-05 | 2.244e-05 | 2.339e-05 | 2.553e-05 | 2.504e-05 | 2.61e-05 | 2.167e-05 | 2.126e-05 | 2.215e-05 |
| noise_ac | 0.0001079 | 0.000103 | 0.0001136 | 0.000109 | 0.0001041 | 0.0001147 | 0.0001078 | 0.0001029 | 0.0001136 |
| tr1 | 9.243e-05 | 8.735e-05 | 9.844e-05 | 9.16e-05 | 8.654e-05 | 9.758e-05 | 9.311e-05 | 8.802e-05 | 9.914e-05 |
| tr2 | 6.007e-05 | 5.853e-05 | 6.178e-05 | 6.408e-05 | 6.244e-05 | 6.593e-05 | 5.864e-05 | 5.715e-05 | 6.033e-05 |
| noise_tr | 0.0001013 | 9.649e-05 | 0.0001073 | 0.0001008 | 9.633e-05 | 0.0001063 | 0.0001022 | 9.701e-05 | 0.0001084 |
| noise_n | 31 | 31 | 31 | 31 | 31 | 31 | 31 | 31 | 31 |
| vos_tr | 4.233e-05 | 3.964e-05 | 4.642e-05 | 3.909e-05 | 3.729e-05 | 4.217e-05 | 4.616e-05 | 4.272e-05 | 5.116e-05 |
| settle_err | 0.0001302 | 0.0001761 | 9.614e-05 | 0.0001836 | 0.000252 | 0.000133 | 9.363e-05 | 0.0001244 | 7.06e-05 |
| vod_step | 0.9986 | 0.9986 | 0.9985 | 0.9985 | 0.9986 | 0.9985 | 0.9986 | 0.9986 | 0.9985 |
| idd | 0.0001019 | 0.0001019 | 0.0001019 | 0.0001013 | 0.0001013 | 0.0001013 | 0.0001026 | 0.0001026 | 0.0001026 |

Monte Carlo tt_mc (20 runs, short form; mos_tt_mismatch with cap_typ_mismatch, nominal tt_typ): offset mean -0.4507 mV, sigma 0.739 mV (95 % interval 0.562 mV .. 1.079 mV), 3 sigma 2.217 mV, |mean| + 3 sigma 2.668 mV; worst cm 20.15 mV at seed 12 (run tt_mc-12); offset against offset_pred: largest miss 0.08408 mV at seed 23

Monte Carlo ss_mc (20 runs, short form; mos_ss_mismatch with cap_wcs_mismatch, nominal ss_wcs): offset mean -0.4484 mV, sigma 0.7323 mV (95 % interval 0.5569 mV .. 1.07 mV), 3 sigma 2.197 mV, |mean| + 3 sigma 2.645 mV; worst cm 18.32 mV at seed 12 (run ss_mc-12); offset against offset_pred: largest miss 0.0734 mV at seed 23

Monte Carlo ff_mc (20 runs, short form; mos_ff_mismatch with cap_bcs_mismatch, nominal ff_bcs): offset mean -0.4536 mV, sigma 0.7459 mV (95 % interval 0.5673 mV .. 1.089 mV), 3 sigma 2.238 mV, |mean| + 3 sigma 2.691 mV; worst cm 22.35 mV at seed 12 (run ff_mc-12); offset against offset_pred: largest miss 0.09721 mV at seed 23

