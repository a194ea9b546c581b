.subckt pfd vdd vss ref fb up upb dn dnb clk_ctrl pd_wide

* clocks on a 1 V scale
bref_clock ref_clock vss v = 0.5*(1 + tanh((v(ref)-0.5*v(vdd))/0.3))
bfb_clock fb_clock vss v = 0.5*(1 + tanh((v(fb)-0.5*v(vdd))/0.6))

* flip-flops with data high and a reset, 40 ps tracking
* Every node tracks a sharpened next state that includes its own state, so that it holds by
* regeneration and a reset either flips it or leaves it. 100 Mohm to vss sets the operating point.
bup_master vss up_master i = 0.25m*(0.5*(1 + tanh(((1 - v(reset))*(1 - v(ref_clock) + v(ref_clock)*v(up_master_high)) - 0.5)/0.15)) - v(up_master))
bup_slave vss up_state i = 0.25m*(0.5*(1 + tanh(((1 - v(reset))*(v(ref_clock)*v(up_master_high) + (1 - v(ref_clock))*v(up_high)) - 0.5)/0.15)) - v(up_state))
bdn_master vss dn_master i = 0.25m*(0.5*(1 + tanh(((1 - v(reset))*(1 - v(fb_clock) + v(fb_clock)*v(dn_master_high)) - 0.5)/0.15)) - v(dn_master))
bdn_slave vss dn_state i = 0.25m*(0.5*(1 + tanh(((1 - v(reset))*(v(fb_clock)*v(dn_master_high) + (1 - v(fb_clock))*v(dn_high)) - 0.5)/0.15)) - v(dn_state))
cup_master up_master vss 10f
cup_slave up_state vss 10f
cdn_master dn_master vss 10f
cdn_slave dn_state vss 10f
rup_master up_master vss 100meg
rup_slave up_state vss 100meg
rdn_master dn_master vss 100meg
rdn_slave dn_state vss 100meg
bup_master_high up_master_high vss v = 0.5*(1 + tanh((v(up_master)-0.5)/0.15))
bup_high up_high vss v = 0.5*(1 + tanh((v(up_state)-0.5)/0.15))
bdn_master_high dn_master_high vss v = 0.5*(1 + tanh((v(dn_master)-0.5)/0.15))
bdn_high dn_high vss v = 0.5*(1 + tanh((v(dn_state)-0.5)/0.15))

* reset after both are high, charged in 290 ps for a 200 ps overlap
* Once fired, the reset holds until both states are low.
bdelay vss delay i = 1m*(v(up_high)*v(dn_high) + (1 - v(up_high)*v(dn_high))*v(reset)*(1 - (1 - v(up_high))*(1 - v(dn_high))) - v(delay))/0.29
cdelay delay vss 1p
rdelay delay vss 100meg
breset reset vss v = 0.5*(1 + tanh((v(delay)-0.5)/0.15))

* outputs
bup up_source vss v = v(vdd)*v(up_high)
bupb upb_source vss v = v(vdd)*(1 - v(up_high))
bdn dn_source vss v = v(vdd)*v(dn_high)
bdnb dnb_source vss v = v(vdd)*(1 - v(dn_high))
rup up_source up 100
rupb upb_source upb 100
rdn dn_source dn 100
rdnb dnb_source dnb 100

* controller clock and lock sampler are not modelled
rclk_ctrl clk_ctrl vss 1meg
rpd_wide pd_wide vss 1meg
.ends pfd
