* sigmas of the good case, one with a unit suffix
.param sg13g2_lv_nmos_delvto_mm  = 4m
.param sg13g2_lv_nmos_factuo_mm  = 0.002
