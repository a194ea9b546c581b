.subckt tspc_div16 vdd vss clk fb fb_half bias_en

* stage 1, clk/2
* 1 um, the first cut: toggles at 4.5 GHz or more at ss_hot; 2 um gains only 5%
* d nfet at half width: alone, it matches the two stacked pfets that pull x up
xm1dp xs1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm1cp x1 clk xs1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm1dn x1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm1yp y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm1yn y1 x1 ys1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm1cn ys1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm1qp q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm1qc q1 clk qs1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm1qn qs1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* buffer to stage 2
xm1bn ck2 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm1bp ck2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* stage 2, clk/4
xm2dp xs2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2cp x2 ck2 xs2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2dn x2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm2yp y2 ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2yn y2 x2 ys2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2cn ys2 ck2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2qp q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2qc q2 ck2 qs2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2qn qs2 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2bn ck3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm2bp ck3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* stage 3, clk/8
* minimum widths: 1.05 GHz and below
xm3dp xs3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm3cp x3 ck3 xs3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm3dn x3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm3yp y3 ck3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm3yn y3 x3 ys3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm3cn ys3 ck3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm3qp q3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm3qc q3 ck3 qs3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm3qn qs3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm3bn ck4 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm3bp ck4 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* stage 4, clk/16
xm4dp xs4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm4cp x4 ck4 xs4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm4dn x4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm4yp y4 ck4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm4yn y4 x4 ys4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm4cn ys4 ck4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm4qp q4 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm4qc q4 ck4 qs4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm4qn qs4 y4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* parks
* With the clock stopped low every q node floats, and at ff_cold one drifted to mid-rail and its buffer drew
* 44 uA. bias_en low holds each q high, so every stage rests static and the count restarts from one state.
xm1park q1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm2park q2 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm3park q3 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm4park q4 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output buffers
* q4 is held dynamically while ck4 is low, so it drives one small gate
xfbb q4 vss vss vdd vdd fbb sky130_fd_sc_hd__inv_1
xfb fbb vss vss vdd vdd fb sky130_fd_sc_hd__inv_2

* counting tap, static so that fb_half needs no clock to hold
xhalf fbb half_d vss vss vdd vdd fb_half half_d sky130_fd_sc_hd__dfxbp_1

* wire loads
* the clock input carries its 6 fF route from the tap of quad_gen's ph0 buffer
cw_clk clk vss 8f
cw_q1 q1 vss 1f
cw_ck2 ck2 vss 2f
cw_q2 q2 vss 1f
cw_ck3 ck3 vss 2f
cw_q3 q3 vss 1f
cw_ck4 ck4 vss 2f
cw_q4 q4 vss 1f
cw_fbb fbb vss 2f
cw_half_d half_d vss 1f
* fb and fb_half run to the phase detector and the controller
cw_fb fb vss 10f
cw_fb_half fb_half vss 10f
.ends
