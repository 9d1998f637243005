* a filter whose capacitance is the gates of its pfet array

.subckt lp_filter F IOUT VDD VSS
XMf1 F F VDD VDD sky130_fd_pr__pfet_01v8 w=2.380 l=8.070
XMout IOUT F VDD VDD sky130_fd_pr__pfet_01v8 w=2.380 l=8.070
+ mult=4 m=4
.ends lp_filter
