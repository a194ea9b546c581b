supply current of the IP with bias_en low and the oscillator stopped
.include blocks/pll_core.spice

* supplies of the IP
vsupply vdd 0 {vdd}
vsupply_osc vosc 0 {vosc}

* controls held low or high by kit tie cells on a supply of their own
vdrive vdd_drive 0 {vdd}
xtie 0 0 vdd_drive vdd_drive high low sky130_fd_sc_hd__conb_1

* reference stopped low, band code 8 as after reset
xref low 0 0 vdd_drive vdd_drive ref_b sky130_fd_sc_hd__inv_1
xref_drive ref_b 0 0 vdd_drive vdd_drive ref sky130_fd_sc_hd__inv_1
xpll vdd 0 vosc ref low low low high low low low ph0 ph90 ph180 ph270 fb fb_half clk_ctrl pd_wide pll_core

* The control line and the pump's switch nodes float with the pump off, and the varactor gates sit on the ladder's
* taps, which stay on. A 1 Tohm shunt on every node gives the floating ones a DC path, which adds under 5 nA, and
* Newton starts the others where they settle. Without both the varactor model's expressions leave their range.
.options rshunt=1e12
.nodeset v(xpll.vcp)={vdd/2} v(xpll.vctrl)={vdd/2} v(xpll.xvco.vwell)={vdd/2}
.nodeset v(xpll.xvco.tap0)={0.22*vdd} v(xpll.xvco.tap1)={0.55*vdd} v(xpll.xvco.tap2)={0.86*vdd}
.nodeset v(xpll.xvco.var0_p)={0.22*vdd} v(xpll.xvco.var0_n)={0.22*vdd} v(xpll.xvco.var1_p)={0.55*vdd}
.nodeset v(xpll.xvco.var1_n)={0.55*vdd} v(xpll.xvco.var2_p)={0.86*vdd} v(xpll.xvco.var2_n)={0.86*vdd}

* lane loads
cload_ph0 ph0 0 50f
cload_ph90 ph90 0 50f
cload_ph180 ph180 0 50f
cload_ph270 ph270 0 50f

.control
op
let vdd_ua = -i(vsupply) * 1e6
let vosc_ua = -i(vsupply_osc) * 1e6
let current_ua = vdd_ua + vosc_ua
echo "vdd_ua = $&vdd_ua"
echo "vosc_ua = $&vosc_ua"
echo "current_ua = $&current_ua"
shell python3 $ROOT/benches/cpu_time.py record ngspice_cpu.txt
quit 0
.endc
.end
