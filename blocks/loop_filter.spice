.subckt loop_filter vss vcp vctrl

* r1 11.5 kohm
xr1 vcp vc1 vss sky130_fd_pr__res_high_po w=1 l=34.24

* c1 45 pF in 25 units of 1.8 pF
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
xc1_21 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_22 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_23 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_24 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc1_25 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* c2 1.15 pF
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=23.83 l=23.83

* r3 2.25 kohm
* C3 is the oscillator's own capacitance on vctrl, 2.28 pF at tt (varactors and their well decoupling), more than
* the planned 0.6 pF, so R3 is scaled to keep R3 C3 near 5 ns.
xr3 vcp vctrl vss sky130_fd_pr__res_high_po w=1 l=5.77

* wire loads
cw_vc1 vc1 vss 10f
* vctrl includes its 4 fF route to the oscillator
cw_vctrl vctrl vss 9f
.ends
