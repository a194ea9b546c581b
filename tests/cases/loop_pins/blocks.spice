* Written for tests/test_loop_pins.py: the nodes that the loop deck pins, in cut-down blocks.
.subckt vco vdd vss d_p d_n g_p g_n vctrl band0 band1 band2 band3
xbank_sw0 bank0_p band0 bank0_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
xbank_sw1 bank1_p band1 bank1_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
xbank_sw2 bank2_p band2 bank2_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15
xbank_sw3 bank3_p band3 bank3_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15
.ends vco
.subckt tspc_div16 vdd vss clk fb fb_half
xm1qc q1 clk qs1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2qc q2 ck2 qs2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm3qc q3 ck3 qs3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm4qc q4 ck4 qs4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends tspc_div16
.subckt pfd vdd vss ref fb up upb dn dnb clk_ctrl pd_wide
xmupqn q_up up_setb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xmdnqn q_dn dn_setb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends pfd
