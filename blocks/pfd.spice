.subckt pfd vdd vss ref fb up upb dn dnb clk_ctrl pd_wide

* tie cell
xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1

* input buffers
xrefbuf ref vss vss vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_2
xfbbuf fb vss vss vdd vdd fb_buf sky130_fd_sc_hd__clkbuf_2
cw_ref_buf ref_buf vss 4f
cw_fb_buf fb_buf vss 4f

* tri-state flip-flops
xupflop ref_buf high reset_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xdnflop fb_buf high reset_b vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1
cw_q_up q_up vss 2f
cw_q_dn q_dn vss 2f

* reset through a delay
* The buf_1 lets both flip-flops settle before reset. Without it the flip-flop set
* last resets sooner, and near zero the net up-minus-dn width grows up to 1.3 times the offset.
xreset q_up q_dn vss vss vdd vdd reset_n sky130_fd_sc_hd__nand2_1
xresetdelay reset_n vss vss vdd vdd reset_b sky130_fd_sc_hd__buf_1
cw_reset_n reset_n vss 1f
cw_reset_b reset_b vss 3f

* up complement pair
xupbuffer q_up vss vss vdd vdd up_n sky130_fd_sc_hd__inv_2
xupinv up_n vss vss vdd vdd up_p sky130_fd_sc_hd__inv_2
* pass gate matched to the inv_2 beside it within 1 ps on both edges, widened from the first cut of 0.65 and 1.0 um
xuppassn up_n vdd up_t vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
xuppassp up_n vss up_t vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
xupdrv up_t vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xupbdrv up_p vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
cw_up_n up_n vss 1f
cw_up_p up_p vss 1f
cw_up_t up_t vss 1f
cw_up up vss 4f
cw_upb upb vss 4f

* dn complement pair
xdnbuffer q_dn vss vss vdd vdd dn_n sky130_fd_sc_hd__inv_2
xdninv dn_n vss vss vdd vdd dn_p sky130_fd_sc_hd__inv_2
* pass gate matched to the inv_2 beside it within 1 ps on both edges, widened from the first cut of 0.65 and 1.0 um
xdnpassn dn_n vdd dn_t vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
xdnpassp dn_n vss dn_t vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
xdndrv dn_t vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xdnbdrv dn_p vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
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
