pfd: reset pulse, dead zone, skew, lock sampler and divider
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/pfd.spice

* supplies, the block on its own source for power
vvdd vdd 0 {vdd}
vblock vdd_block 0 {vdd}
vvss vss 0 0

* reference from off the block, 125 MHz with 100 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rref ref_source ref 50

* feedback through a kit inverter chain, as from the divider, moved by alter below
vfb fb_source 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
xfbinv1 fb_source vss vss vdd vdd fb_n sky130_fd_sc_hd__inv_1
xfbinv2 fb_n vss vss vdd vdd fb sky130_fd_sc_hd__inv_2
cw_fb fb vss 4f

xpfd vdd_block vss ref fb up upb dn dnb clk_ctrl pd_wide pfd

* pump inputs: an inv_4 on each of up, upb, dn and dnb, loaded by its pre-driver gates at about 1 fF/um
xloadup up vss vss vdd vdd up_load sky130_fd_sc_hd__inv_4
xloadupb upb vss vss vdd vdd upb_load sky130_fd_sc_hd__inv_4
xloaddn dn vss vss vdd vdd dn_load sky130_fd_sc_hd__inv_4
xloaddnb dnb vss vss vdd vdd dnb_load sky130_fd_sc_hd__inv_4
cload_up up_load vss 15f
cload_upb upb_load vss 19f
cload_dn dn_load vss 17f
cload_dnb dnb_load vss 13f

* controller input flip-flop
xcontrol clk_ctrl pd_wide vss vss vdd vdd control_q sky130_fd_sc_hd__dfxtp_1

.control
* offsets in ps, fb lagging positive
compose offsets values 0 2 (-2) 5 (-5) 10 (-10) 20 (-20)
compose lock_offsets values 0 100 (-100) 2000 (-2000)
let count = length(offsets)
let actual = vector(count)
let net = vector(count)
let wide = vector(length(lock_offsets))
let failures = 0
let missing = -1000
let up_min_ps = 0
let dn_min_ps = 0
let reset_ps = 0
let skew_ps = 0
let complement_skew_ps = 0
let clk_ctrl_mhz = 0
let power_mw = 0
let supply_v = 0
let half = 0
let chain = 0

* Edge runs start the reference at 1 ns and are read on its second edge at 9 ns.
* They need 5 ps steps for sub-picosecond widths, and the lock runs only 20 ps.

* feedback chain delay, so that offset 0 puts both edges at the ports together
tran 1p 11n 0 5p
let supply_v = v(vdd)[0]
let half = 0.5*supply_v
set supply_v = "$&supply_v"
set half = "$&half"
let t_ref = missing
let t_fb = missing
meas tran t_ref when v(ref)=$half rise=1 td=8.5n
meas tran t_fb when v(fb)=$half rise=1 td=8.5n
if t_ref lt -999 or t_fb lt -999
  let failures = failures + 1
end
let chain = t_fb - t_ref
destroy all

* edge runs
let index = 0
while index lt count
  let start = 1e-9 - chain + offsets[index]*1e-12
  alter @vfb[pulse] = [ 0 $supply_v $&start 100p 100p 3.9n 8n ]
  tran 1p 11n 0 5p
  let t_ref = missing
  let t_fb = missing
  let up_rise = missing
  let up_fall = missing
  let dn_rise = missing
  let dn_fall = missing
  meas tran t_ref when v(ref)=$half rise=1 td=8.5n
  meas tran t_fb when v(fb)=$half rise=1 td=8.5n
  meas tran up_rise when v(up)=$half rise=1 td=8.5n
  meas tran up_fall when v(up)=$half fall=1 td=8.5n
  meas tran dn_rise when v(dn)=$half rise=1 td=8.5n
  meas tran dn_fall when v(dn)=$half fall=1 td=8.5n
  if t_ref lt -999 or t_fb lt -999 or up_rise lt -999 or up_fall lt -999 or dn_rise lt -999 or dn_fall lt -999
    let failures = failures + 1
  end
  let actual[index] = t_fb - t_ref
  let net[index] = (up_fall - up_rise) - (dn_fall - dn_rise)

  if index eq 0
    let upb_fall = missing
    let upb_rise = missing
    let dnb_fall = missing
    let dnb_rise = missing
    meas tran upb_fall when v(upb)=$half fall=1 td=8.5n
    meas tran upb_rise when v(upb)=$half rise=1 td=8.5n
    meas tran dnb_fall when v(dnb)=$half fall=1 td=8.5n
    meas tran dnb_rise when v(dnb)=$half rise=1 td=8.5n
    if upb_fall lt -999 or upb_rise lt -999 or dnb_fall lt -999 or dnb_rise lt -999
      let failures = failures + 1
    end
    let up_min_ps = (up_fall - up_rise)*1e12
    let dn_min_ps = (dn_fall - dn_rise)*1e12
    let reset_ps = 0.5*(up_min_ps + dn_min_ps)
    let skew_ps = ((up_rise - t_ref) - (dn_rise - t_fb))*1e12
    let pairs = vector(4)
    let pairs[0] = up_rise - upb_fall
    let pairs[1] = up_fall - upb_rise
    let pairs[2] = dn_rise - dnb_fall
    let pairs[3] = dn_fall - dnb_rise
    let complement_skew_ps = vecmax(abs(pairs))*1e12
  end

  destroy all
  let index = index + 1
end

* lock sampler runs, reference edges at 4, 12, 20 and 28 ns, read just before the third
alter @vref[pulse] = [ 0 $supply_v 4n 100p 100p 3.9n 8n ]
let index = 0
while index lt length(lock_offsets)
  let start = 4e-9 - chain + lock_offsets[index]*1e-12
  alter @vfb[pulse] = [ 0 $supply_v $&start 100p 100p 3.9n 8n ]
  if index eq 0
    tran 1p 30n 0 20p
  else
    tran 1p 20n 0 20p
  end
  let pd = missing
  meas tran pd find v(pd_wide) at=19.9n
  if pd lt -999
    let failures = failures + 1
  end
  let wide[index] = pd gt $half

  if index eq 0
    let clk_first = missing
    let clk_second = missing
    let supply = 1
    meas tran clk_first when v(clk_ctrl)=$half rise=1 td=3n
    meas tran clk_second when v(clk_ctrl)=$half rise=2 td=3n
    meas tran supply avg i(vblock) from=12n to=28n
    if clk_first lt -999 or clk_second lt -999 or supply gt 0
      let failures = failures + 1
    end
    let clk_ctrl_mhz = 1e-6/(clk_second - clk_first)
    let power_mw = -supply*supply_v*1e3
  end

  destroy all
  let index = index + 1
end

* dead zone: the largest offset whose net width, taken across +x and -x, misses 2x by over 20%
let deadzone_ps = 0
let gain_error_pct = 0
let index = 1
while index lt count
  let slope = (net[index] - net[index + 1])/(actual[index] - actual[index + 1])
  if abs(slope - 1)*100 gt gain_error_pct
    let gain_error_pct = abs(slope - 1)*100
  end
  if abs(slope - 1) gt 0.2
    let deadzone_ps = abs(offsets[index])
  end
  let index = index + 2
end

let pd_wide_0 = wide[0]
let pd_wide_lag100ps = wide[1]
let pd_wide_lead100ps = wide[2]
let pd_wide_lag2ns = wide[3]
let pd_wide_lead2ns = wide[4]

if failures gt 0
  echo "pfd bench: $&failures measurement groups failed"
  quit 1
end

echo "reset_ps = $&reset_ps"
echo "up_min_ps = $&up_min_ps"
echo "dn_min_ps = $&dn_min_ps"
echo "deadzone_ps = $&deadzone_ps"
echo "gain_error_pct = $&gain_error_pct"
echo "skew_ps = $&skew_ps"
echo "complement_skew_ps = $&complement_skew_ps"
echo "pd_wide_0 = $&pd_wide_0"
echo "pd_wide_lag100ps = $&pd_wide_lag100ps"
echo "pd_wide_lead100ps = $&pd_wide_lead100ps"
echo "pd_wide_lag2ns = $&pd_wide_lag2ns"
echo "pd_wide_lead2ns = $&pd_wide_lead2ns"
echo "clk_ctrl_mhz = $&clk_ctrl_mhz"
echo "power_mw = $&power_mw"
shell python3 $ROOT/benches/cpu_time.py record ngspice_cpu.txt
.endc
.end
