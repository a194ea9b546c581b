.subckt quad_gen vdd vss in_p in_n nb_cml nb_buf ph0 ph90 ph180 ph270 fbclk bias_en

* clock common mode
xreference_top vdd reference vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 0.7 vdd, 52 uA
xreference_bottom reference reference_foot vss sky130_fd_pr__res_high_po w=0.35 l=25
xreference_gate reference_foot bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 120 ohm, 0.1% of the divider
xreference_decap reference vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ac coupling from the drains
xcouple_p clk_p in_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against 30 fF of clock gates
xcouple_n clk_n in_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbias_p reference clk_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, corner near 40 MHz
xbias_n reference clk_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* bias decoupling
xdecap_cml nb_cml vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdecap_buf nb_buf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* divider
xdivider vdd vss clk_p clk_n nb_cml i_p i_n q_p q_n cml_div2

* buffers
xbuffer_ph0 vdd vss i_p i_n nb_buf bias_en ph0 fbclk cml2cmos
xbuffer_ph180 vdd vss i_n i_p nb_buf bias_en ph180 tap180 cml2cmos
xbuffer_ph90 vdd vss q_p q_n nb_buf bias_en ph90 tap90 cml2cmos
xbuffer_ph270 vdd vss q_n q_p nb_buf bias_en ph270 tap270 cml2cmos

* tap loads, copies of the feedback divider's clock input
xtap_load90_n tap_load90 tap90 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtap_load90_p tap_load90 tap90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap_load180_n tap_load180 tap180 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtap_load180_p tap_load180 tap180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap_load270_n tap_load270 tap270 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtap_load270_p tap_load270 tap270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
