bias bench: unit currents, vb_osc, start-up, off state and power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/bias.spice

* supply ramp of 10 us with en tied to the supply
vramp vdd_ramp 0 pwl(0 0 10u {vdd})
xramp vdd_ramp 0 vdd_ramp osc_ramp cml_ramp buf_ramp cp_ramp bias

* supply on, en raised at 20 us through a kit inverter
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
venable enable_b 0 pwl(0 {vdd} 20u {vdd} 20.05u 0)
xendrive enable_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xdut vdd_dut 0 en vb_osc nb_cml nb_buf nb_cp bias

* consumer unit mirrors, drains held at vdd/2
vcml_ramp dcml_ramp 0 {vdd/2}
vbuf_ramp dbuf_ramp 0 {vdd/2}
vcp_ramp dcp_ramp 0 {vdd/2}
vcml dcml 0 {vdd/2}
vbuf dbuf 0 {vdd/2}
vcp dcp 0 {vdd/2}
xcml_ramp dcml_ramp cml_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_ramp dbuf_ramp buf_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp_ramp dcp_ramp cp_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcml dcml nb_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf dbuf nb_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp dcp nb_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rest of the consumers: divider tails 47 units, buffer tails 23, pump 2
vtail_ramp tail_ramp 0 {vdd/2}
vtail tail 0 {vdd/2}
xcmlrest_ramp tail_ramp cml_ramp 0 0 sky130_fd_pr__nfet_01v8 w=94 l=0.5 nf=47 ad=13.92 as=13.92 pd=109.9 ps=109.9
xbufrest_ramp tail_ramp buf_ramp 0 0 sky130_fd_pr__nfet_01v8 w=46 l=0.5 nf=23 ad=6.96 as=6.96 pd=54.96 ps=54.96
xcprest_ramp tail_ramp cp_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcmlrest tail nb_cml 0 0 sky130_fd_pr__nfet_01v8 w=94 l=0.5 nf=47 ad=13.92 as=13.92 pd=109.9 ps=109.9
xbufrest tail nb_buf 0 0 sky130_fd_pr__nfet_01v8 w=46 l=0.5 nf=23 ad=6.96 as=6.96 pd=54.96 ps=54.96
xcprest tail nb_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* centre-tap load on vb_osc
xvbload_ramp osc_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xvbload vb_osc 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* one device of the oscillator pair at its quiescent point, drain on vosc
vpair pair 0 {vosc}
xpair pair vb_osc 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

.control
set noaskquit
tran 10n 40u 0 50n

* uniform 10 ns grid: 15 us is 5 us after the ramp, en rises at 20 us, 19 us is the off state
linearize
if length(time) ne 4001
  echo "error: the transient did not reach 40 us"
  quit 1
end
let final = 4000
let ramp_check = 1500
let off = 1900
let en_check = 2500

* start-up: every output within 10% of its final value, and the final value alive
let startup_ok = 1
foreach node i(vcml_ramp) i(vbuf_ramp) i(vcp_ramp)
  let signal = -$node
  let startup_ok = startup_ok * (abs(signal[ramp_check] - signal[final]) le 0.1 * signal[final]) * (signal[final] gt 10u)
end
foreach node i(vcml) i(vbuf) i(vcp)
  let signal = -$node
  let startup_ok = startup_ok * (abs(signal[en_check] - signal[final]) le 0.1 * signal[final]) * (signal[final] gt 10u)
end
let signal = v(osc_ramp)
let startup_ok = startup_ok * (abs(signal[ramp_check] - signal[final]) le 0.1 * signal[final]) * (signal[final] gt 0.1)
let signal = v(vb_osc)
let startup_ok = startup_ok * (abs(signal[en_check] - signal[final]) le 0.1 * signal[final]) * (signal[final] gt 0.1)

* figures from the ramped instance, off state from the other before en
let supply = v(vdd)[final]
let i_cml_ua = -i(vcml_ramp)[final] * 1e6
let i_buf_ua = -i(vbuf_ramp)[final] * 1e6
let i_cp_ua = -i(vcp_ramp)[final] * 1e6
let vb_osc_mv = v(osc_ramp)[final] * 1e3
let i_pair_ua = -i(vpair)[final] * 1e6
let i_off_ua = -(i(vdut)[off] + i(vcml)[off] + i(vbuf)[off] + i(vcp)[off] + i(vtail)[off]) * 1e6
let vb_off_mv = v(vb_osc)[off] * 1e3
let power_mw = -mean(i(vramp)[3800,4000]) * supply * 1e3

* vb_osc settling after en to within 1%
let signal = v(vb_osc)
let late = signal[final]
let outside = abs(signal[2000,4000] - late) gt 0.01 * late
let last = vecmax(outside * vector(2001)) + 2000
* a node still outside at the end has not settled; report the whole window
if last ge final
  let last = final - 1
end
let vb_settle_us = (time[last + 1] - 20u) * 1e6
echo "i_cml_ua = $&i_cml_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_cp_ua = $&i_cp_ua"
echo "vb_osc_mv = $&vb_osc_mv"
echo "i_pair_ua = $&i_pair_ua"
echo "startup_ok = $&startup_ok"
echo "i_off_ua = $&i_off_ua"
echo "vb_off_mv = $&vb_off_mv"
echo "vb_settle_us = $&vb_settle_us"
echo "power_mw = $&power_mw"
shell python3 $ROOT/benches/cpu_time.py record ngspice_cpu.txt
quit 0
.endc
.end
