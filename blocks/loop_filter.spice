.subckt loop_filter vss vcp vctrl

* r1 10.5 kohm
xr1 vcp vc1 vss sky130_fd_pr__res_high_po w=1 l=31.26

* c1 65 pF in 25 units of 2.6 pF
xc1_1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_4 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_5 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_6 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_7 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_8 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_9 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_10 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_11 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_12 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_13 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_14 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_15 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_16 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_17 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_18 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_19 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_20 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_21 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_22 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_23 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_24 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xc1_25 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9

* c2 0.4 pF
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* r3 1 kohm
xr3 vcp vctrl vss sky130_fd_pr__res_high_po w=1 l=2

* c3 0.5 pF
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* wire loads
cw_vc1 vc1 vss 10f
* vctrl includes its 4 fF route to the oscillator
cw_vctrl vctrl vss 9f
.ends
