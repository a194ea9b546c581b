tspc_div16 bench: speed sweep, divide ratio, delay and power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/tspc_div16.spice

.param fclk = 2.05g

* supplies, the divider on its own for power
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* clock source through two kit inverters
vin src 0 pulse(0 {vdd} 100p 40p 40p {0.5/fclk - 40p} {1/fclk})
xdrive1 src 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
xdrive2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xdut vdd_dut 0 clk fb fb_half vdd_dut tspc_div16

* phase detector and controller inputs
xfbload fb 0 vdd 0 0 vdd vdd fbload_q sky130_fd_sc_hd__dfrtp_1
xhalfload fb_half 0 vdd 0 0 vdd vdd halfload_q sky130_fd_sc_hd__dfrtp_1

.control
set noaskquit
let failed = 0

* edge counts over 64 input cycles after 32 cycles of settling, 1.75 to 9 GHz
let fmax_first = 0
let fmax_chain = 0
let first_ok = 1
let chain_ok = 1
let fghz = 1.75
while fghz lt 9.01
  let f = fghz * 1e9
  alterparam fclk = $&f
  reset
  let tstop = 100 / f + 100p
  let tmax = 0.05 / f
  tran 1p $&tstop 0 $&tmax
  let th = v(vdd)[0] / 2
  let t0 = 100p + 32.25 / f
  let t1 = t0 + 64 / f
  let n = length(time)
  let inside = (time[1,n-1] ge t0) * (time[1,n-1] lt t1)
  let hi = v(clk) gt th
  let n_clk = mean(hi[1,n-1] * (1 - hi[0,n-2]) * inside) * (n - 1)
  let hi = v(xdut.ck2) gt th
  let n_first = mean(hi[1,n-1] * (1 - hi[0,n-2]) * inside) * (n - 1)
  let hi = v(fb) gt th
  let n_fb = mean(hi[1,n-1] * (1 - hi[0,n-2]) * inside) * (n - 1)
  let hi = v(fb_half) gt th
  let n_half = mean(hi[1,n-1] * (1 - hi[0,n-2]) * inside) * (n - 1)
  echo "sweep $&fghz GHz: clk $&n_clk first $&n_first fb $&n_fb half $&n_half"
  let ok = (abs(n_clk - 64) lt 0.5) * (abs(n_first - 32) lt 0.5)
  if ok * first_ok gt 0.5
    let fmax_first = f
  else
    let first_ok = 0
  end
  let ok = ok * (abs(n_fb - 4) lt 0.5) * (abs(n_half - 2) lt 0.5)
  if ok * chain_ok gt 0.5
    let fmax_chain = f
  else
    let chain_ok = 0
  end
  destroy all
  if first_ok + chain_ok lt 0.5
    break
  end
  if fghz lt 2.99
    let fghz = fghz + 0.25
  else
    let fghz = fghz + 0.5
  end
end
if fmax_first lt 1
  echo "error: the first stage fails at the lowest sweep point"
  let failed = 1
end
if fmax_chain lt 1
  echo "error: the chain fails at the lowest sweep point"
  let failed = 1
end

* power-up start with every node at 0 V, at the top of the band
alterparam fclk = 2.1g
reset
let f = 2.1e9
let tstop = 100 / f + 100p
let tmax = 0.05 / f
tran 1p $&tstop 0 $&tmax uic
let th = v(vdd)[0] / 2
let t0 = 100p + 32.25 / f
let t1 = t0 + 64 / f
let n = length(time)
let inside = (time[1,n-1] ge t0) * (time[1,n-1] lt t1)
let hi = v(xdut.ck2) gt th
let n_first = mean(hi[1,n-1] * (1 - hi[0,n-2]) * inside) * (n - 1)
let hi = v(fb) gt th
let n_fb = mean(hi[1,n-1] * (1 - hi[0,n-2]) * inside) * (n - 1)
let hi = v(fb_half) gt th
let n_half = mean(hi[1,n-1] * (1 - hi[0,n-2]) * inside) * (n - 1)
echo "power-up at 2.1 GHz: first $&n_first fb $&n_fb half $&n_half"
if (abs(n_first - 32) gt 0.5) + (abs(n_fb - 4) gt 0.5) + (abs(n_half - 2) gt 0.5) gt 0.5
  echo "error: the divider does not start from power-up"
  let failed = 1
end
destroy all

* ratio, delay and power at 2.05 GHz
alterparam fclk = 2.05g
reset
let f = 2.05e9
let tstop = 100p + 200 / f
let tmax = 0.02 / f
tran 1p $&tstop 0 $&tmax
let th = v(vdd)[0] / 2
let tskip = 100p + 40 / f
let fb_a = -1
let fb_b = -1
let half_a = -1
let half_b = -1
let ck4_t = -1
let ck3_t = -1
let ck2_t = -1
let clk_t = -1
let idd = 1
let fb_rise = -1
let fb_fall = -1
let clk_rise = -1
let clk_fall = -1
meas tran fb_a when v(fb)=th rise=1 td=tskip > /dev/null
meas tran fb_b when v(fb)=th rise=9 td=tskip > /dev/null
meas tran half_a when v(fb_half)=th rise=1 td=tskip > /dev/null
meas tran half_b when v(fb_half)=th rise=4 td=tskip > /dev/null
* each stage's edge is traced back to the last rising edge of its own clock
meas tran ck4_t when v(xdut.ck4)=th rise=last to=fb_b > /dev/null
meas tran ck3_t when v(xdut.ck3)=th rise=last to=ck4_t > /dev/null
meas tran ck2_t when v(xdut.ck2)=th rise=last to=ck3_t > /dev/null
meas tran clk_t when v(clk)=th rise=last to=ck2_t > /dev/null
meas tran idd avg i(vdut) from=fb_a to=fb_b > /dev/null
let vlow = 0.2 * v(vdd)[0]
let vhigh = 0.8 * v(vdd)[0]
* from inside a high phase of fb, so that both crossings belong to one edge
let tmid = fb_a + 4 / f
meas tran fb_rise trig v(fb) val=vlow td=tmid rise=1 targ v(fb) val=vhigh td=tmid rise=1 > /dev/null
meas tran fb_fall trig v(fb) val=vhigh td=tmid fall=1 targ v(fb) val=vlow td=tmid fall=1 > /dev/null
let tmid = clk_t + 0.25 / f
meas tran clk_rise trig v(clk) val=vlow td=tmid rise=1 targ v(clk) val=vhigh td=tmid rise=1 > /dev/null
meas tran clk_fall trig v(clk) val=vhigh td=tmid fall=1 targ v(clk) val=vlow td=tmid fall=1 > /dev/null
if (fb_a lt 0) + (fb_b le fb_a) + (half_a lt 0) + (half_b le half_a) gt 0.5
  echo "error: fb or fb_half edges missing"
  let failed = 1
end
if (ck4_t lt 0) + (ck3_t lt 0) + (ck2_t lt 0) + (clk_t lt 0) + (idd ge 0) + (fb_rise lt 0) + (fb_fall lt 0) + (clk_rise lt 0) + (clk_fall lt 0) gt 0.5
  echo "error: delay, edge or supply measure failed"
  let failed = 1
end
let ratio_fb = (fb_b - fb_a) / 8 * f
let ratio_half = (half_b - half_a) / 3 * f
let delay = fb_b - clk_t
let power = -idd * v(vdd)[0]
if abs(ratio_fb - 16) gt 0.01
  echo "error: fb does not divide by 16"
  let failed = 1
end
if abs(ratio_half - 32) gt 0.01
  echo "error: fb_half does not divide by 32"
  let failed = 1
end

if failed gt 0.5
  echo "error: a measure failed or a check missed"
  quit 1
end
let fmax_first_ghz = fmax_first / 1e9
let fmax_chain_ghz = fmax_chain / 1e9
let delay_ps = delay * 1e12
let power_mw = power * 1e3
let fb_rise_ps = fb_rise * 1e12
let fb_fall_ps = fb_fall * 1e12
let clk_rise_ps = clk_rise * 1e12
let clk_fall_ps = clk_fall * 1e12
echo "fmax_first_ghz = $&fmax_first_ghz"
echo "fmax_chain_ghz = $&fmax_chain_ghz"
echo "ratio_fb = $&ratio_fb"
echo "ratio_half = $&ratio_half"
echo "delay_ps = $&delay_ps"
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_fall_ps = $&clk_fall_ps"
echo "fb_rise_ps = $&fb_rise_ps"
echo "fb_fall_ps = $&fb_fall_ps"
echo "power_mw = $&power_mw"
shell python3 $ROOT/benches/cpu_time.py record ngspice_cpu.txt
quit 0
.endc
.end
