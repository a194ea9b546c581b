.subckt cml2cmos vdd vss in_p in_n nb_buf out

* input pair
xinput_p stage_n in_p common vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4.4 mV offset sigma against 10 mV/ps from the divider
xinput_n stage_p in_n common vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xtail common nb_buf vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ k = 6, 300 uA

* loads
xload_p vdd stage_p vss sky130_fd_pr__res_high_po w=0.69 l=3.1 $ 2 kohm, 0.6 V swing; first cut l=2.8
xload_n vdd stage_n vss sky130_fd_pr__res_high_po w=0.69 l=3.1

* first coupling
* Each inverter is coupled in and biased at its own threshold, so its offset drops out of the edge timing.
xcouple_p sense_p stage_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcouple_n sense_n stage_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* first self-biased inverters
xfirst_p_n mid_n sense_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirst_p_p mid_n sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeedback_p mid_n sense_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm
xfirst_n_n mid_p sense_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirst_n_p mid_p sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeedback_n mid_p sense_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* second coupling
xcouple_second_p second_p mid_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcouple_second_n second_n mid_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* second self-biased inverters
xdrive_n drive second_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive_p drive second_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xfeedback_drive drive second_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xbalance_n balance second_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbalance_p balance second_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xfeedback_balance balance second_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* output inverter
xout_n out drive vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 55 ps into 50 fF from the nfet_01v8 table; lvt w=4 nf=2 fails the ff_cold model check
xout_p out drive vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ w=6 nf=3 falls in a broken pfet bin

* wire loads
cw_stage_p stage_p vss 1f
cw_stage_n stage_n vss 1f
cw_mid_p mid_p vss 1f
cw_mid_n mid_n vss 1f
cw_drive drive vss 1f
cw_balance balance vss 1f
.ends
