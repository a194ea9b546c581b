quadrature generator driven as the tank drives it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/bias.spice
.include blocks/cml_div2.spice
.include blocks/cml2cmos.spice
.include blocks/quad_gen.spice

* drive at the top of the lane range, 0.4 V on each drain
.param fin=4.1g a1=0.4 a3=0.1 a2=0.05 rsource=100

* supplies
vsupply vdd 0 {vdd}
vsupply_load vdd_load 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}

* drain waveforms, third harmonic differential and second common mode
vfundamental_p fundamental_p 0 dc {vosc} sin({vosc} {a1} {fin} 0 0 0)
vthird_p third_p fundamental_p sin(0 {a3} {3*fin} 0 0 0)
vsecond_p drive_p third_p sin(0 {a2} {2*fin} 0 0 90)
vfundamental_n fundamental_n 0 dc {vosc} sin({vosc} {a1} {fin} 0 0 180)
vthird_n third_n fundamental_n sin(0 {a3} {3*fin} 0 0 180)
vsecond_n drive_n third_n sin(0 {a2} {2*fin} 0 0 90)

* tank source impedance
rsource_p drive_p in_p {rsource}
rsource_n drive_n in_n {rsource}

* bias and block
xbias vdd_bias 0 vdd_bias vb_osc nb_cml nb_buf nb_cp bias
xdut vdd 0 in_p in_n nb_cml nb_buf ph0 ph90 ph180 ph270 fbclk vdd_bias quad_gen

* lane loads
cload_ph0 ph0 0 50f
cload_ph90 ph90 0 50f
cload_ph180 ph180 0 50f
cload_ph270 ph270 0 50f

* feedback divider clock input, its four clocked gates as one inverter
cw_fbclk fbclk 0 6f
xtspc_input_n tspc_out fbclk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtspc_input_p tspc_out fbclk vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=trap
.control
tran 2p 16n 0 2p

set wr_singlescale
set wr_vecnames
wrdata quad_phases.txt v(ph0) v(ph90) v(ph180) v(ph270) v(fbclk) v(vdd) i(vsupply)
shell python3 $ROOT/benches/cpu_time.py record ngspice_cpu.txt
.endc
.end
