* the subcircuit draws no current-factor mismatch

.LIB mos_tt_mismatch
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005

.subckt sg13_lv_nmos d g s b
+ w=1u l=1u ng=1 m=1 mm_ok=1
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w='w' l='l' nf='ng' mult='m'
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
.ENDL mos_tt_mismatch
