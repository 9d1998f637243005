* a filter with one MIM unit across F and VDD

.subckt lp_filter F IOUT VDD VSS
XMf1 F F VDD VDD sky130_fd_pr__pfet_01v8 w=2.380 l=8.070
XMout IOUT F VDD VDD sky130_fd_pr__pfet_01v8 w=2.380 l=8.070 mult=4 m=4
XC0 F VDD sky130_fd_pr__cap_mim_m3_1 w=20.00 l=20.00
.ends lp_filter
