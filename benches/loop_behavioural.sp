loop with behavioural blocks, 100 ps reference step after a preset at vdd/2
.include benches/behavioural/bias.spice
.include benches/behavioural/transformer.spice
.include benches/behavioural/vco.spice
.include benches/behavioural/quad_gen.spice
.include benches/behavioural/tspc_div16.spice
.include benches/behavioural/pfd.spice
.include benches/behavioural/cp.spice
.include benches/behavioural/loop_filter.spice
.include blocks/pll_core.spice
.param vdd=1.8 vosc=0.6
.param first=1

* supplies
vvdd vdd 0 {vdd}
vvosc vosc 0 {vosc}

* controls, band 8 is 4 GHz at vdd/2
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 {vdd}
vforce force 0 0
vcp_en cp_en 0 pwl(0 0 {first-3n} 0 {first-2.9n} {vdd})
vbias_en bias_en 0 {vdd}

* reference through 50 ohm
* One early pulse clears the down state that fb edges leave while the reference is idle.
vref_clear ref_clear 0 pulse(0 {vdd} {first-6.05n} 100p 100p 1n 1)
vref ref_source ref_clear pulse(0 {vdd} {first-50p} 100p 100p 3.9n 8n)
rref ref_source ref 50

* lane loads
cload_ph0 ph0 0 50f
cload_ph90 ph90 0 50f
cload_ph180 ph180 0 50f
cload_ph270 ph270 0 50f

xpll vdd 0 vosc ref band0 band1 band2 band3 force cp_en bias_en ph0 ph90 ph180 ph270 fb fb_half clk_ctrl pd_wide pll_core
.ic v(xpll.vcp)=0.9 v(xpll.xfilter.vc1)=0.9 v(xpll.vctrl)=0.9

.control
set num_threads=1
save v(ref) v(fb) v(xpll.vctrl)

* pre-roll with the reference idle and the pump off
tran 5p 74n 0 5p
meas tran edge when v(fb)=0.9 rise=1 td=64n
let start = edge - 100p
let stop = start + 320.2n
alterparam first = $&start
reset

* step run, the reference 100 ps ahead of the feedback edge
tran 5p $&stop 0 5p
let errors = vector(40)
let cycle = 0
while cycle < 40
  let count = cycle + 1
  let rise = cycle + 2
  meas tran reference when v(ref)=0.9 rise=$&rise
  let from = reference - 4n
  meas tran feedback when v(fb)=0.9 rise=1 td=$&from
  let errors[cycle] = (feedback - reference)*1e12
  let error = errors[cycle]
  echo "cycle $&count error $&error ps"
  let cycle = cycle + 1
end
let tail = errors[30,39]
let tail_max_ps = vecmax(abs(tail))
let tail_mean_ps = mean(tail)
echo "tail_max_ps = $&tail_max_ps"
echo "tail_mean_ps = $&tail_mean_ps"
rusage time
.endc
.end
