.subckt quad_gen vdd vss in_p in_n nb_cml nb_buf ph0 ph90 ph180 ph270 fbclk bias_en

* divide by two, master and slave on a 1 V scale, 40 ps tracking
* Each node tracks a sharpened next state that includes its own state, so that it holds by
* regeneration. 100 Mohm to vss sets the operating point.
bclock clock vss v = 0.5*(1 + tanh((v(in_p)-v(in_n))/0.3))
bmaster vss master i = 0.25m*(0.5*(1 + tanh(((1 - v(clock))*(1 - v(slave_high)) + v(clock)*v(master_high) - 0.5)/0.15)) - v(master))
bslave vss slave i = 0.25m*(0.5*(1 + tanh((v(clock)*v(master_high) + (1 - v(clock))*v(slave_high) - 0.5)/0.15)) - v(slave))
cmaster master vss 10f
cslave slave vss 10f
rmaster master vss 100meg
rslave slave vss 100meg
bmaster_high master_high vss v = 0.5*(1 + tanh((v(master) - 0.5)/0.15))
bslave_high slave_high vss v = 0.5*(1 + tanh((v(slave) - 0.5)/0.15))

* buffers to the lanes and the feedback
bph0 ph0_source vss v = v(vdd)*v(slave_high)
bph90 ph90_source vss v = v(vdd)*v(master_high)
bph180 ph180_source vss v = v(vdd)*(1 - v(slave_high))
bph270 ph270_source vss v = v(vdd)*(1 - v(master_high))
bfbclk fbclk_source vss v = v(vdd)*v(slave_high)
rph0 ph0_source ph0 100
rph90 ph90_source ph90 100
rph180 ph180_source ph180 100
rph270 ph270_source ph270 100
rfbclk fbclk_source fbclk 100
rnb_cml nb_cml vss 1meg
rnb_buf nb_buf vss 1meg
.ends quad_gen
