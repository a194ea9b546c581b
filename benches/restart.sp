restart bench: the oscillator's return after bias_en low for 100 ns
* Bench fixtures for the whole run: vcp is held at vdd/2 by a source through the loop filter, as the pump's force
* divider holds it during the IP's start, and a current source nudges the drains as the start condition.

* supplies
vsupply vdd 0 {vdd}
vsupply_osc vosc 0 {vosc}
vdrive vdd_drive 0 {vdd}
xtie 0 0 vdd_drive vdd_drive high low sky130_fd_sc_hd__conb_1

* bias_en from a kit inverter, low for 100 ns
.param off_start=5n off_time=100n edge=50p
venable enable_b 0 pwl(0 0 {off_start} 0 {off_start+edge} {vdd} {off_start+off_time} {vdd} {off_start+off_time+edge} 0)
xenable enable_b 0 0 vdd_drive vdd_drive bias_en sky130_fd_sc_hd__inv_1

* oscillator in band 8, the search's first code, with vctrl through the loop filter from a held vcp
* quad_gen and the lane loads are left out to halve the run, since with them the restart reads within 6 ns.
xbias vdd 0 bias_en vb_osc nb_cml nb_buf nb_cp bias
xtransformer d_p d_n vosc g_n g_p vb_osc transformer
xvco vdd 0 d_p d_n g_p g_n vctrl low low low high vco
vcontrol vcp 0 {vdd/2}
xfilter 0 0 vcp vctrl loop_filter

* start condition
* 0.1 fC across the drains every 5 ns is about the tank's kT/C noise, so the restart does not wait on the
* simulator's rounding
inudge d_p d_n pulse(0 10u 1n 5p 5p 5p 5n)

.control
save v(d_p) v(d_n) v(vb_osc) v(bias_en)
tran 10p 605n 0 10p
set wr_singlescale
set wr_vecnames
let swing = v(d_p)-v(d_n)
wrdata restart.dat swing v(vb_osc) v(bias_en)
shell python3 $ROOT/benches/cpu_time.py record ngspice_cpu.txt
quit 0
.endc
.end
