.subckt tspc_div16 vdd vss clk fb fb_half bias_en

* five toggle stages as in the quadrature divider
bclock0 clock0 vss v = 0.5*(1 + tanh((v(clk)-0.5*v(vdd))/0.6))
bmaster1 vss master1 i = 0.25m*(0.5*(1 + tanh(((1 - v(clock0))*(1 - v(stage1_high)) + v(clock0)*v(master1_high) - 0.5)/0.15)) - v(master1))
bstage1 vss stage1 i = 0.25m*(0.5*(1 + tanh((v(clock0)*v(master1_high) + (1 - v(clock0))*v(stage1_high) - 0.5)/0.15)) - v(stage1))
cmaster1 master1 vss 10f
cstage1 stage1 vss 10f
rmaster1 master1 vss 100meg
rstage1 stage1 vss 100meg
bmaster1_high master1_high vss v = 0.5*(1 + tanh((v(master1) - 0.5)/0.15))
bstage1_high stage1_high vss v = 0.5*(1 + tanh((v(stage1) - 0.5)/0.15))
bclock1 clock1 vss v = v(stage1_high)
bmaster2 vss master2 i = 0.25m*(0.5*(1 + tanh(((1 - v(clock1))*(1 - v(stage2_high)) + v(clock1)*v(master2_high) - 0.5)/0.15)) - v(master2))
bstage2 vss stage2 i = 0.25m*(0.5*(1 + tanh((v(clock1)*v(master2_high) + (1 - v(clock1))*v(stage2_high) - 0.5)/0.15)) - v(stage2))
cmaster2 master2 vss 10f
cstage2 stage2 vss 10f
rmaster2 master2 vss 100meg
rstage2 stage2 vss 100meg
bmaster2_high master2_high vss v = 0.5*(1 + tanh((v(master2) - 0.5)/0.15))
bstage2_high stage2_high vss v = 0.5*(1 + tanh((v(stage2) - 0.5)/0.15))
bclock2 clock2 vss v = v(stage2_high)
bmaster3 vss master3 i = 0.25m*(0.5*(1 + tanh(((1 - v(clock2))*(1 - v(stage3_high)) + v(clock2)*v(master3_high) - 0.5)/0.15)) - v(master3))
bstage3 vss stage3 i = 0.25m*(0.5*(1 + tanh((v(clock2)*v(master3_high) + (1 - v(clock2))*v(stage3_high) - 0.5)/0.15)) - v(stage3))
cmaster3 master3 vss 10f
cstage3 stage3 vss 10f
rmaster3 master3 vss 100meg
rstage3 stage3 vss 100meg
bmaster3_high master3_high vss v = 0.5*(1 + tanh((v(master3) - 0.5)/0.15))
bstage3_high stage3_high vss v = 0.5*(1 + tanh((v(stage3) - 0.5)/0.15))
bclock3 clock3 vss v = v(stage3_high)
bmaster4 vss master4 i = 0.25m*(0.5*(1 + tanh(((1 - v(clock3))*(1 - v(stage4_high)) + v(clock3)*v(master4_high) - 0.5)/0.15)) - v(master4))
bstage4 vss stage4 i = 0.25m*(0.5*(1 + tanh((v(clock3)*v(master4_high) + (1 - v(clock3))*v(stage4_high) - 0.5)/0.15)) - v(stage4))
cmaster4 master4 vss 10f
cstage4 stage4 vss 10f
rmaster4 master4 vss 100meg
rstage4 stage4 vss 100meg
bmaster4_high master4_high vss v = 0.5*(1 + tanh((v(master4) - 0.5)/0.15))
bstage4_high stage4_high vss v = 0.5*(1 + tanh((v(stage4) - 0.5)/0.15))
bclock4 clock4 vss v = v(stage4_high)
bmaster5 vss master5 i = 0.25m*(0.5*(1 + tanh(((1 - v(clock4))*(1 - v(stage5_high)) + v(clock4)*v(master5_high) - 0.5)/0.15)) - v(master5))
bstage5 vss stage5 i = 0.25m*(0.5*(1 + tanh((v(clock4)*v(master5_high) + (1 - v(clock4))*v(stage5_high) - 0.5)/0.15)) - v(stage5))
cmaster5 master5 vss 10f
cstage5 stage5 vss 10f
rmaster5 master5 vss 100meg
rstage5 stage5 vss 100meg
bmaster5_high master5_high vss v = 0.5*(1 + tanh((v(master5) - 0.5)/0.15))
bstage5_high stage5_high vss v = 0.5*(1 + tanh((v(stage5) - 0.5)/0.15))

* outputs
bfb fb_source vss v = v(vdd)*v(stage4_high)
bfb_half fb_half_source vss v = v(vdd)*v(stage5_high)
rfb fb_source fb 100
rfb_half fb_half_source fb_half 100
.ends tspc_div16
