* cut off before the end of its subcircuit

.subckt lp_filter F IOUT VDD VSS
XMf1 F F VDD VDD sky130_fd_pr__pfet_01v8 w=2.380 l=8.070
XC0 F VDD sky130_fd_pr__cap_mim_m3_1 w=20.00 l=
