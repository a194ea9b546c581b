.subckt loop_filter vss force vcp vctrl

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

* r1 bypass while force is high
* The pump's force divider then charges c1 directly, where through r1 the start took 1.3 to 1.8 us. An lvt
* device keeps 0.3 V of overdrive with both ends at vdd/2 (about 0.2 kohm by hand), and off it sees only the ripple
* across r1, so its leakage stays negligible against r1.
xbypass vcp force vc1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* wire loads
cw_vc1 vc1 vss 10f
* vctrl includes its 4 fF route to the oscillator
cw_vctrl vctrl vss 9f
cw_force force vss 2f
.ends
