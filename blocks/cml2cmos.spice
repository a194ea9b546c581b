.subckt cml2cmos vdd vss in_p in_n nb_buf bias_en out tap

* input pair
xinput_p stage_n in_p common vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4.4 mV offset sigma against 10 mV/ps from the divider
xinput_n stage_p in_n common vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xtail common nb_buf vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ k = 6, 300 uA, off with nb_buf

* loads
xload_p vdd stage_p vss sky130_fd_pr__res_high_po w=0.69 l=3.1 $ 2 kohm, 0.6 V swing; first cut l=2.8
xload_n vdd stage_n vss sky130_fd_pr__res_high_po w=0.69 l=3.1

* first stage
* The inverter is coupled in and biased at its own threshold, so its offset drops out of the edge timing.
* Only stage_n goes on; stage_p carries a matched load, since the I and Q buffers see the same sides anyway.
* Both inverters are twice their schematic-era size: the drawn wiring adds about 10 fF on each of their nodes, and
* their delay spread, not the divider's, set the quadrature of the mismatch run.
xcouple sense stage_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfirst_n mid sense first_foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ w=2 gave 6.1 degrees of quadrature on the extraction
xfirst_p mid sense vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xfeedback sense mid vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm
xdummy stage_p vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ the coupling in series with the inverter's input

* second stage
xcouple_second second mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdrive_n drive second drive_foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ twice the first cut for the drawn wiring
xdrive_p drive second vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xfeedback_drive second drive vss sky130_fd_pr__res_high_po w=0.35 l=20

* enable
* Feet cut the self-biased stages' crowbar current with bias_en low, and the parks hold their outputs at vdd,
* so the output inverters rest with their inputs at a rail. A gate in the feedback instead skews the bias point
* with the swing and costs 2 to 7% of duty cycle. The drive stage's foot is wide because its fall sets the
* output's rise; the first stage's foot is narrow for the duty cycle's balance.
xfirst_foot first_foot bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrive_foot drive_foot bias_en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xfirst_park mid bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_park drive bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
xout_n out drive vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 55 ps into 50 fF from the nfet_01v8 table; lvt w=4 nf=2 fails the ff_cold model check
xout_p out drive vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ w=6 nf=3 falls in a broken pfet bin

* tap
* drives the feedback divider from ph0's buffer, and a matched dummy from the others
xtap_n tap drive vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap_p tap drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
