* the section includes a file that is not there

.LIB mos_tt_mismatch
  .include t_avt_nowhere.lib
.ENDL mos_tt_mismatch
