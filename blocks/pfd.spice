.subckt pfd vdd vss ref fb up upb dn dnb clk_ctrl pd_wide

* tie cell
xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1

* input receivers, the same on ref and fb
* The first stage is wide against its load, so it switches near its threshold even on slow edges, and that
* threshold sits 91 to 98 mV under vdd/2 to cancel the overdrive its load still needs. An lvt pfet at l=0.35
* with an nfet at l=0.25 holds it there over the corners, where pfet_01v8 with nfet_01v8 at l=0.15 moved 90 mV.
xmrefrxp1 ref_n ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrefrxn1 ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmrefrxp2 ref_rx2 ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrefrxn2 ref_rx2 ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmrefrxp3 ref_rx3 ref_rx2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrefrxn3 ref_rx3 ref_rx2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrefrxp4 ref_buf ref_rx3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrefrxn4 ref_buf ref_rx3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfbrxp1 fb_n fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfbrxn1 fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmfbrxp2 fb_rx2 fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmfbrxn2 fb_rx2 fb_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmfbrxp3 fb_rx3 fb_rx2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfbrxn3 fb_rx3 fb_rx2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfbrxp4 fb_buf fb_rx3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfbrxn4 fb_buf fb_rx3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ref_n ref_n vss 1f
cw_ref_rx2 ref_rx2 vss 1f
cw_ref_rx3 ref_rx3 vss 1f
cw_ref_buf ref_buf vss 4f
cw_fb_n fb_n vss 1f
cw_fb_rx2 fb_rx2 vss 1f
cw_fb_rx3 fb_rx3 vss 1f
cw_fb_buf fb_buf vss 4f

* up flip-flop
* D is tied high, so a flop is an armed node and a set node. arm falls on reset and rises again
* once both reset and ref_buf are low; setb falls on the clock edge while armed. Devices in the
* clock and reset paths are 2 to 4 um against the kit flip-flop's 0.42 um, for up-dn matching.
xmuparmp1 up_armp ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuparmp2 up_arm reset up_armp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuparmn up_arm reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmupsetp up_setb up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmupsetn1 up_setb ref_buf up_setn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmupsetn2 up_setn up_arm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmupqp q_up up_setb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmupqn q_up up_setb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak keepers, l=1, and l=2 on arm's pull-down
* At ss, -40 C and 1.71 V an l=1 pull-down on arm matched the arming pfets at 0.72 V, below armb's
* threshold, so arm never rose again after the first reset.
* The low keeper holds only while ref_buf is high, so the flop has a single DC state (cleared). A
* start in the set state kept the pump on for a whole reference cycle and left the dump node at vss.
xmupkeepp up_setb q_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmupkeepc up_keep ref_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmupkeepn up_setb q_up up_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuparmbp up_armb up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuparmbn up_armb up_arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuparmkp up_arm up_armb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuparmkn up_arm up_armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_up_arm up_arm vss 1f
cw_up_setb up_setb vss 1f
cw_q_up q_up vss 2f

* dn flip-flop
xmdnarmp1 dn_armp fb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdnarmp2 dn_arm reset dn_armp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdnarmn dn_arm reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdnsetp dn_setb dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdnsetn1 dn_setb fb_buf dn_setn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdnsetn2 dn_setn dn_arm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdnqp q_dn dn_setb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdnqn q_dn dn_setb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak keepers, l=1
xmdnkeepp dn_setb q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnkeepc dn_keep fb_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnkeepn dn_setb q_dn dn_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnarmbp dn_armb dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnarmbn dn_armb dn_arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnarmkp dn_arm dn_armb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnarmkn dn_arm dn_armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_dn_arm dn_arm vss 1f
cw_dn_setb dn_setb vss 1f
cw_q_dn q_dn vss 2f

* reset through a delay
* The and2 and the flip-flops' own reset path give about 340 ps at tt, and the buf_2 that
* drives the four reset gates adds about 30 ps. Pulses are 300 to 490 ps over the corners.
xreset q_up q_dn vss vss vdd vdd reset_early sky130_fd_sc_hd__and2_1
xresetdelay reset_early vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
cw_reset_early reset_early vss 1f
cw_reset reset vss 3f

* up complement pair
xupbuffer q_up vss vss vdd vdd up_n sky130_fd_sc_hd__inv_4
xupinv up_n vss vss vdd vdd up_p sky130_fd_sc_hd__inv_8
* pass gate in step with the inv_8 beside it within 9 ps at every corner
xuppassn up_n vdd up_t vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 as=0.812 ad=0.812 ps=6.18 pd=6.18
xuppassp up_n vss up_t vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xupdrv up_t vss vss vdd vdd up sky130_fd_sc_hd__inv_8
xupbdrv up_p vss vss vdd vdd upb sky130_fd_sc_hd__inv_8
cw_up_n up_n vss 1f
cw_up_p up_p vss 1f
cw_up_t up_t vss 1f
cw_up up vss 4f
cw_upb upb vss 4f

* dn complement pair
xdnbuffer q_dn vss vss vdd vdd dn_n sky130_fd_sc_hd__inv_4
xdninv dn_n vss vss vdd vdd dn_p sky130_fd_sc_hd__inv_8
* pass gate in step with the inv_8 beside it within 9 ps at every corner
xdnpassn dn_n vdd dn_t vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 as=0.812 ad=0.812 ps=6.18 pd=6.18
xdnpassp dn_n vss dn_t vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xdndrv dn_t vss vss vdd vdd dn sky130_fd_sc_hd__inv_8
xdnbdrv dn_p vss vss vdd vdd dnb sky130_fd_sc_hd__inv_8
cw_dn_n dn_n vss 1f
cw_dn_p dn_p vss 1f
cw_dn_t dn_t vss 1f
cw_dn dn vss 4f
cw_dnb dnb vss 4f

* reference divide-by-2
xdivider ref_buf divider_d vss vss vdd vdd divider_q divider_d sky130_fd_sc_hd__dfxbp_1
xclkbuf divider_q vss vss vdd vdd clk_ctrl sky130_fd_sc_hd__clkbuf_2
cw_divider_d divider_d vss 1f
cw_divider_q divider_q vss 1f
cw_clk_ctrl clk_ctrl vss 8f

* fb-side copy of the divider clock load
xdummy fb_buf low vss vss vdd vdd dummy_q dummy_qn sky130_fd_sc_hd__dfxbp_1

* sampling clock delays
* about 1 ns at tt, so that a phase error over 200 to 400 ps reads as wide at every corner
xrefdelay1 ref_buf vss vss vdd vdd ref_late1 sky130_fd_sc_hd__dlygate4sd3_1
cw_ref_late1 ref_late1 vss 1f
xrefdelay2 ref_late1 vss vss vdd vdd ref_late2 sky130_fd_sc_hd__dlygate4sd1_1
cw_ref_late2 ref_late2 vss 1f
xrefdelay3 ref_late2 vss vss vdd vdd ref_late3 sky130_fd_sc_hd__dlygate4sd1_1
cw_ref_late3 ref_late3 vss 1f
xrefdelay4 ref_late3 vss vss vdd vdd ref_late4 sky130_fd_sc_hd__dlygate4sd1_1
cw_ref_late4 ref_late4 vss 1f
xrefdelay5 ref_late4 vss vss vdd vdd ref_late5 sky130_fd_sc_hd__dlygate4sd1_1
cw_ref_late5 ref_late5 vss 1f
xrefdelay6 ref_late5 vss vss vdd vdd ref_late sky130_fd_sc_hd__dlygate4sd1_1
cw_ref_late ref_late vss 1f
xfbdelay1 fb_buf vss vss vdd vdd fb_late1 sky130_fd_sc_hd__dlygate4sd3_1
cw_fb_late1 fb_late1 vss 1f
xfbdelay2 fb_late1 vss vss vdd vdd fb_late2 sky130_fd_sc_hd__dlygate4sd1_1
cw_fb_late2 fb_late2 vss 1f
xfbdelay3 fb_late2 vss vss vdd vdd fb_late3 sky130_fd_sc_hd__dlygate4sd1_1
cw_fb_late3 fb_late3 vss 1f
xfbdelay4 fb_late3 vss vss vdd vdd fb_late4 sky130_fd_sc_hd__dlygate4sd1_1
cw_fb_late4 fb_late4 vss 1f
xfbdelay5 fb_late4 vss vss vdd vdd fb_late5 sky130_fd_sc_hd__dlygate4sd1_1
cw_fb_late5 fb_late5 vss 1f
xfbdelay6 fb_late5 vss vss vdd vdd fb_late sky130_fd_sc_hd__dlygate4sd1_1
cw_fb_late fb_late vss 1f

* lock sampler
xsampleup ref_late q_up vss vss vdd vdd wide_up sky130_fd_sc_hd__dfxtp_1
xsampledn fb_late q_dn vss vss vdd vdd wide_dn sky130_fd_sc_hd__dfxtp_1
xwide wide_up wide_dn vss vss vdd vdd pd_wide sky130_fd_sc_hd__or2_2
cw_wide_up wide_up vss 1f
cw_wide_dn wide_dn vss 1f
cw_pd_wide pd_wide vss 8f

.ends
