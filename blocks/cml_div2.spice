.subckt cml_div2 vdd vss clk_p clk_n nb_cml i_p i_n q_p q_n

* master tail
xtail_master tail_master nb_cml vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ k = 24, 1.2 mA a latch within 5.5 mW

* master clock pair
* lvt keeps the tail above 0.3 V at ss_hot with the clock centred near 0.7 vdd
xtrack_master track_master clk_p tail_master vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xhold_master hold_master clk_n tail_master vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* master input pair
xinput_master_p i_p q_p track_master vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ gm/id 7 at the crossing; w=8 left 0.25 V of swing at ss_hot
xinput_master_n i_n q_n track_master vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* master cross-coupled pair
xlatch_master_p i_p i_n hold_master vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xlatch_master_n i_n i_p hold_master vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* master loads
xload_master_p vdd i_p vss sky130_fd_pr__res_high_po w=2.85 l=2.6 $ 440 ohm; first cut l=2.4, lengthened for swing at ss_hot
xload_master_n vdd i_n vss sky130_fd_pr__res_high_po w=2.85 l=2.6

* slave tail
xtail_slave tail_slave nb_cml vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ k = 24

* slave clock pair
xtrack_slave track_slave clk_n tail_slave vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xhold_slave hold_slave clk_p tail_slave vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* slave input pair
xinput_slave_p q_p i_n track_slave vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xinput_slave_n q_n i_p track_slave vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* slave cross-coupled pair
xlatch_slave_p q_p q_n hold_slave vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xlatch_slave_n q_n q_p hold_slave vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* slave loads
xload_slave_p vdd q_p vss sky130_fd_pr__res_high_po w=2.85 l=2.6
xload_slave_n vdd q_n vss sky130_fd_pr__res_high_po w=2.85 l=2.6

.ends
