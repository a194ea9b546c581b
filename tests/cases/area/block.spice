.subckt block a b vdd vss
xcap a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xres a b vss sky130_fd_pr__res_high_po w=0.35 l=20
xn a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xinv a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
xhalf a b vdd vss half
cw_a a vss 2f
.ends
.subckt half a b vdd vss
xp a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
.ends
