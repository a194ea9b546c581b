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
xdut vdd 0 in_p in_n nb_cml nb_buf ph0 ph90 ph180 ph270 fbclk quad_gen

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

let vhalf = v(vdd)[0] / 2
let tsettle = 11n
let cycles = 8
let failures = 0
let sum_0_90 = 0
let sum_90_180 = 0
let sum_180_270 = 0
let sum_270_0 = 0
let worst_duty = 0

let t0 = -1
meas tran t0 when v(ph0)=$&vhalf rise=1 td=$&tsettle
if t0 < 0
  let failures = failures + 1
end
let tfirst = t0

* successive rising crossings, then each phase's fall after its rise
let k = 0
while k < cycles
  let t90 = -1
  let t180 = -1
  let t270 = -1
  let tnext = -1
  meas tran t90 when v(ph90)=$&vhalf rise=1 td=$&t0
  meas tran t180 when v(ph180)=$&vhalf rise=1 td=$&t90
  meas tran t270 when v(ph270)=$&vhalf rise=1 td=$&t180
  meas tran tnext when v(ph0)=$&vhalf rise=1 td=$&t270
  if t90 < 0 | t180 < 0 | t270 < 0 | tnext < 0
    let failures = failures + 1
  end
  let sum_0_90 = sum_0_90 + t90 - t0
  let sum_90_180 = sum_90_180 + t180 - t90
  let sum_180_270 = sum_180_270 + t270 - t180
  let sum_270_0 = sum_270_0 + tnext - t270

  let f0 = -1
  let f90 = -1
  let f180 = -1
  let f270 = -1
  let rfb = -1
  let ffb = -1
  let rfbnext = -1
  meas tran f0 when v(ph0)=$&vhalf fall=1 td=$&t0
  meas tran f90 when v(ph90)=$&vhalf fall=1 td=$&t90
  meas tran f180 when v(ph180)=$&vhalf fall=1 td=$&t180
  meas tran f270 when v(ph270)=$&vhalf fall=1 td=$&t270
  meas tran rfb when v(fbclk)=$&vhalf rise=1 td=$&t0
  meas tran ffb when v(fbclk)=$&vhalf fall=1 td=$&rfb
  meas tran rfbnext when v(fbclk)=$&vhalf rise=1 td=$&ffb
  if f0 < 0 | f90 < 0 | f180 < 0 | f270 < 0 | rfb < 0 | ffb < 0 | rfbnext < 0
    let failures = failures + 1
  end
  let period = tnext - t0
  let duty = vector(5)
  let duty[0] = (f0 - t0) / period
  let duty[1] = (f90 - t90) / period
  let duty[2] = (f180 - t180) / period
  let duty[3] = (f270 - t270) / period
  let duty[4] = (ffb - rfb) / (rfbnext - rfb)
  let duty = 100 * vecmax(abs(duty - 0.5))
  if duty > worst_duty
    let worst_duty = duty
  end
  let t0 = tnext
  let k = k + 1
end

let total = t0 - tfirst
let supply_current = 0
meas tran supply_current avg i(vsupply) from=$&tfirst to=$&t0
if supply_current = 0
  let failures = failures + 1
end

let spacing_0_90 = 360 * sum_0_90 / total
let spacing_90_180 = 360 * sum_90_180 / total
let spacing_180_270 = 360 * sum_180_270 / total
let spacing_270_0 = 360 * sum_270_0 / total
let spacing = vector(4)
let spacing[0] = spacing_0_90
let spacing[1] = spacing_90_180
let spacing[2] = spacing_180_270
let spacing[3] = spacing_270_0
let spacing_error = vecmax(abs(spacing - 90))
let fout = cycles / total / 1e9
let power = -1000 * supply_current * v(vdd)[0]

if failures > 0
  echo "error: $&failures measurements failed, no figures printed"
else
  echo "spacing_0_90_deg = $&spacing_0_90"
  echo "spacing_90_180_deg = $&spacing_90_180"
  echo "spacing_180_270_deg = $&spacing_180_270"
  echo "spacing_270_0_deg = $&spacing_270_0"
  echo "spacing_error_deg = $&spacing_error"
  echo "duty_error_pct = $&worst_duty"
  echo "fout_ghz = $&fout"
  echo "power_mw = $&power"
end
shell python3 $ROOT/benches/cpu_time.py record ngspice_cpu.txt
.endc
.end
