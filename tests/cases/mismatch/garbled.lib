* made-up mismatch parameters in the kit's form (a test case, not the kit's values)
.param sg13g2_hv_nmos_delvto_mm  = 0.010
.param sg13g2_hv_nmos_factuo_mm  = 0.002
.param sg13g2_hv_nmos_dw_mm      = 4e-9
.param sg13g2_hv_nmos_dl_mm      = 5e-9

.param sg13g2_hv_pmos_delvto_mm  = 0.006
.param sg13g2_hv_pmos_factuo_mm  = 0.0O1
.param sg13g2_hv_pmos_dw_mm      = 2e-9
.param sg13g2_hv_pmos_dl_mm      = 1e-9
