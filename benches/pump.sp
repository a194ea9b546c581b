pump: static phase error, pump currents and reference spur
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/pfd.spice
.include blocks/cp.spice
.include blocks/loop_filter.spice
.include blocks/bias.spice

.param vdd=1.8
.param fref=125e6
.param tref={1/fref}
.param offset=0
.param vlow=0.45
.param vhigh={vdd-0.45}
* the oscillator bench's typical gain in Hz/V; the oscillator is not in this bench yet
.param kvco=100e6

* supplies, bias and ties
vsupply vdd 0 {vdd}
* carries kvco into the spur waveform file
vgain gain 0 {kvco}
xbias vdd 0 vdd vb_osc nb_cml nb_buf nb_cp bias
xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1

* reference and feedback, ref ahead of fb by offset
vrefsource refsource 0 pulse(0 {vdd} {2n-offset/2} 40p 40p {tref/2-40p} {tref})
vfbsource fbsource 0 pulse(0 {vdd} {2n+offset/2} 40p 40p {tref/2-40p} {tref})
xrefinv1 refsource 0 0 vdd vdd refn sky130_fd_sc_hd__inv_1
xrefinv2 refn 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xfbinv1 fbsource 0 0 vdd vdd fbn sky130_fd_sc_hd__inv_1
xfbinv2 fbn 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* detector and pump
xpfd vdd 0 ref fb up upb dn dnb clk_ctrl pd_wide pfd
xcp vdd 0 up upb dn dnb tie_high tie_low nb_cp vcp cp

* vcp held at vdd/2, 0.45 V and vdd-0.45 V in turn, four cycles each
vhold hold 0 pwl(0 {vdd/2} {4*tref} {vdd/2} {4*tref+1n} {vlow} {8*tref} {vlow} {8*tref+1n} {vhigh})
rhold hold vcp 1

* filter, switched in for the spur run only
rlink vcp filter 1e12
xfilter 0 filter vctrl loop_filter
* the oscillator's varactors on vctrl, 0.4 pF until its bench reports them
xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ic v(filter)={vdd/2} v(xfilter.vc1)={vdd/2} v(vctrl)={vdd/2}

* second pump with up or dn held on, for the currents
vupcontrol upcontrol 0 {vdd}
vdncontrol dncontrol 0 {vdd}
xupinv upcontrol 0 0 vdd vdd upstatic sky130_fd_sc_hd__inv_1
xupbinv upstatic 0 0 vdd vdd upbstatic sky130_fd_sc_hd__inv_1
xdninv dncontrol 0 0 vdd vdd dnstatic sky130_fd_sc_hd__inv_1
xdnbinv dnstatic 0 0 vdd vdd dnbstatic sky130_fd_sc_hd__inv_1
xcpstatic vdd 0 upstatic upbstatic dnstatic dnbstatic tie_high tie_low nb_cp vcpstatic cp
vstatic vcpstatic 0 {vdd/2}

.control
* pump currents at 0.45 V, vdd/2 and vdd-0.45 V
op
let supply = v(vdd)
let top = v(vdd)-0.45
let step = v(vdd)/2-0.45
set supply = "$&supply"
set top = "$&top"
set step = "$&step"
alter vupcontrol dc = 0
dc vstatic 0.45 $top $step
let current = i(vstatic)*1e6
let point = current[0]
set iup_low = "$&point"
let point = current[1]
set iup_mid = "$&point"
let point = current[2]
set iup_high = "$&point"
alter vupcontrol dc = $supply
alter vdncontrol dc = 0
dc vstatic 0.45 $top $step
let current = -i(vstatic)*1e6
let point = current[0]
set idn_low = "$&point"
let point = current[1]
set idn_mid = "$&point"
let point = current[2]
set idn_high = "$&point"
alter vdncontrol dc = $supply

* net charge per cycle with ref and fb aligned; the windows assume 8 ns cycles
* A failed measure leaves no vector, so the lines that use it stop the run with an error.
alterparam offset = 0
reset
tran 10p 96n
meas tran qmid0 integ i(vhold) from=16n to=32n
meas tran qlow0 integ i(vhold) from=48n to=64n
meas tran qhigh0 integ i(vhold) from=80n to=96n
let icp = ($iup_mid + $idn_mid)*0.5e-6
set icp = "$&icp"
let guess = -qmid0/2/icp
if abs(guess) < 5e-12
  let guess = guess + 10e-12
end
set qmid0 = "$&qmid0"
set qlow0 = "$&qlow0"
set qhigh0 = "$&qhigh0"
set guess = "$&guess"

* again at the offset that the pump current predicts, then the zero of each pair
alterparam offset = $guess
reset
tran 10p 96n
meas tran qmid1 integ i(vhold) from=16n to=32n
meas tran qlow1 integ i(vhold) from=48n to=64n
meas tran qhigh1 integ i(vhold) from=80n to=96n
let guess = $guess
let error_mid = -($qmid0)*guess/(qmid1-($qmid0))
let error_low = -($qlow0)*guess/(qlow1-($qlow0))
let error_high = -($qhigh0)*guess/(qhigh1-($qhigh0))
let slope = (qmid1-($qmid0))/2/guess
if slope < 0.5*$icp
  echo "Error: net charge does not follow the offset"
end
let worst = error_mid
if abs(error_low) > abs(worst)
  let worst = error_low
end
if abs(error_high) > abs(worst)
  let worst = error_high
end
set error_mid = "$&error_mid"
set error_low = "$&error_low"
set error_high = "$&error_high"
set worst = "$&worst"

* locked at the vdd/2 offset, filter in place of the holding source
* ngspice stalls on source corners a picosecond or two apart, so an offset under 3 ps is taken as 0
let lock_offset = $error_mid
if abs(lock_offset) < 3e-12
  let lock_offset = 0
end
set lock_offset = "$&lock_offset"
alterparam offset = $lock_offset
reset
alter rhold 1e12
alter rlink 1
tran 10p 80n
set wr_singlescale
set wr_vecnames
wrdata pump_spur.txt v(vctrl) v(gain) v(ref)

* figures
let phase_error_ps = abs($worst)*1e12
let phase_error_signed_ps = $worst*1e12
let phase_error_mid_ps = $error_mid*1e12
let phase_error_low_ps = $error_low*1e12
let phase_error_high_ps = $error_high*1e12
let iup_mid_ua = $iup_mid
let iup_low_ua = $iup_low
let iup_high_ua = $iup_high
let idn_mid_ua = $idn_mid
let idn_low_ua = $idn_low
let idn_high_ua = $idn_high
let mismatch = vector(3)
let mismatch[0] = abs($iup_low - $idn_low)/($iup_low + $idn_low)
let mismatch[1] = abs($iup_mid - $idn_mid)/($iup_mid + $idn_mid)
let mismatch[2] = abs($iup_high - $idn_high)/($iup_high + $idn_high)
let mismatch_pct = 200*vecmax(mismatch)
echo "phase_error_ps = $&phase_error_ps"
echo "phase_error_signed_ps = $&phase_error_signed_ps"
echo "phase_error_mid_ps = $&phase_error_mid_ps"
echo "phase_error_low_ps = $&phase_error_low_ps"
echo "phase_error_high_ps = $&phase_error_high_ps"
echo "iup_low_ua = $&iup_low_ua"
echo "iup_mid_ua = $&iup_mid_ua"
echo "iup_high_ua = $&iup_high_ua"
echo "idn_low_ua = $&idn_low_ua"
echo "idn_mid_ua = $&idn_mid_ua"
echo "idn_high_ua = $&idn_high_ua"
echo "mismatch_pct = $&mismatch_pct"
shell python3 $ROOT/benches/cpu_time.py record ngspice_cpu.txt
.endc

.end
