.subckt bias vdd vss en vb_osc nb_cml nb_buf nb_cp

* enable inverter
xinverterp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvertern en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* constant-gm core
* 12.5 uA a branch, gm/id 11.5 in the diode, wide device 4 times the diode
* lvt mirror because pfet_01v8 needs 1.3 V of vsg and the core stalls at ss, 1.71 V, -40 C
xcorep nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcorediodep pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcorediode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcorewide pbias nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 6 kohm, set by simulation for 50 uA at tt; the first cut's 22.8 left out the body effect
xcoreres source vss vss sky130_fd_pr__res_high_po w=1 l=18.6

* start-up
* 1 uA pull-up, the sense device can sink 6 uA once the core runs
xstartpull start en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstartsense start nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstartkick pbias start nbias vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable switches
xoffpbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffnbias nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffstart start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffcml nb_cml en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffbuf nb_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcp nb_cp en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timer reset: empties the 2 pF within a few ns, so the bypass fires after an off time of one clk_ctrl cycle
* (the replica needs no switch, since it empties through the filter into vb_osc's)
xofftimer timer en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffvb vb_osc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit outputs
* 4 core units into each diode, 3.2 pF of decoupling
xcmlp nb_cml pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcmln nb_cml nb_cml vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmlc nb_cml vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xbufp nb_buf pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xbufn nb_buf nb_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufc nb_buf vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcpp nb_cp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcpn nb_cp nb_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpc nb_cp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* oscillator pair replica
* 50 uA into 1/42 of a pair device (w=200 nf=40) for 2.0 mA a device at tt
* w=4.7 in place of the first cut's 5 puts back the 0.07 V higher vds of the diode
xreplicap replica pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xreplican replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w=4.7 l=0.15 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98

* vb_osc filter
* 240 kohm and 4 pF, pole at 160 kHz
xfilterr replica vb_osc vss sky130_fd_pr__res_high_po w=0.35 l=240
xfilterc vb_osc vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* filter bypass
* The filter alone takes 5 to 9 us to settle within 1%, so it is shorted for about 0.5 us after en rises.
xtimerr en timer vss sky130_fd_pr__res_high_po w=0.35 l=400
xtimerc timer vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfastnor timer en_b vss vss vdd vdd fast sky130_fd_sc_hd__nor2_1
xbypass replica fast vb_osc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_pbias pbias vss 10f
cw_nbias nbias vss 5f
cw_start start vss 2f
cw_en_b en_b vss 3f
cw_replica replica vss 3f
cw_timer timer vss 2f
cw_fast fast vss 2f
* vb_osc, nb_cml and nb_buf include their 5 fF routes to the oscillator and quad_gen
cw_vb_osc vb_osc vss 25f
cw_nb_cml nb_cml vss 25f
cw_nb_buf nb_buf vss 25f
cw_nb_cp nb_cp vss 20f
.ends
