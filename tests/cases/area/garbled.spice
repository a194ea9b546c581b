.subckt garbled a b
xcap a b sky130_fd_pr__cap_mim_m3_1 w=10
.ends
