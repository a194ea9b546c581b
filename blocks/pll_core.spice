.subckt pll_core vdd vss vosc ref band0 band1 band2 band3 force cp_en bias_en ph0 ph90 ph180 ph270 fb fb_half clk_ctrl pd_wide

* bias
xbias vdd vss bias_en vb_osc nb_cml nb_buf nb_cp bias

* tank and oscillator
* The secondary is cross-connected: s_p is in phase with d_p, so it drives the gate of the d_n device.
xtransformer d_p d_n vosc g_n g_p vb_osc transformer
xvco vdd vss d_p d_n g_p g_n vctrl band0 band1 band2 band3 vco

* quadrature divider and buffers
xquad vdd vss d_p d_n nb_cml nb_buf ph0 ph90 ph180 ph270 fbclk bias_en quad_gen

* feedback divider
xdiv vdd vss fbclk fb fb_half bias_en tspc_div16

* phase detector, pump and filter
xpfd vdd vss ref fb up upb dn dnb clk_ctrl pd_wide pfd
xcp vdd vss up upb dn dnb cp_en force nb_cp vcp cp
xfilter vss force vcp vctrl loop_filter

* wire loads
cw_nb_cp nb_cp vss 8f
cw_fb fb vss 5f
cw_fbclk fbclk vss 4f $ from quad_gen's upper edge to the TSPC beside it, 50 um of met3
cw_fb_half fb_half vss 3f
cw_ref ref vss 3f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_vcp vcp vss 3f
cw_clk_ctrl clk_ctrl vss 3f
cw_pd_wide pd_wide vss 3f
.ends pll_core
