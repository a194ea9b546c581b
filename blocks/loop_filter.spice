.subckt loop_filter vss vcp vctrl

* r1 14 kohm
xr1 vcp vc1 vss sky130_fd_pr__res_high_po w=1 l=41.93

* c1 36 pF in 20 units of 1.8 pF
xc1_1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_4 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_5 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_6 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_7 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_8 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_9 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_10 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_11 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_12 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_13 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_14 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_15 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_16 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_17 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_18 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_19 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_20 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* c2 0.9 pF
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

* r3 2.66 kohm
* C3 is the oscillator's own capacitance on vctrl, 1.88 pF at tt (varactors and their well decoupling), more than
* the planned 0.6 pF, so R3 is scaled to keep R3 C3 at 5 ns.
xr3 vcp vctrl vss sky130_fd_pr__res_high_po w=1 l=7.02

* wire loads
cw_vc1 vc1 vss 10f
cw_vctrl vctrl vss 5f
.ends
