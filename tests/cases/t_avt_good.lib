* a well-formed mismatch section, with its sigmas in an included file

.LIB mos_tt_mismatch
  .include t_avt_good_params.lib

.subckt sg13_lv_nmos d g s b
+ w=1u l=1u ng=1 m=1 mm_ok=1
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w='w' l='l' nf='ng' mult='m'
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
.ENDL mos_tt_mismatch
