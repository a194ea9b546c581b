transformer resonances and coupling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/transformer.spice

* planned tank, 0.86 pF differential on the primary and 0.48 pF on the secondary
* (1.72 and 0.96 pF from each end to ground, devices, bank and varactors included)
.param cprim=1.72p csec=0.96p

* differential drive of the loaded tank
xdm dm_pp dm_pn 0 dm_sp dm_sn 0 transformer
idm dm_pn dm_pp dc 0 ac 1
cdm_pp dm_pp 0 {cprim}
cdm_pn dm_pn 0 {cprim}
cdm_sp dm_sp 0 {csec}
cdm_sn dm_sn 0 {csec}

* common-mode drive of the loaded tank
xcm cm_pp cm_pn 0 cm_sp cm_sn 0 transformer
icm_p 0 cm_pp dc 0 ac 0.5
icm_n 0 cm_pn dc 0 ac 0.5
ccm_pp cm_pp 0 {cprim}
ccm_pn cm_pn 0 {cprim}
ccm_sp cm_sp 0 {csec}
ccm_sn cm_sn 0 {csec}

* unloaded windings for the couplings
xlp lp_pp lp_pn 0 lp_sp lp_sn 0 transformer
ilp lp_pn lp_pp dc 0 ac 1
xls ls_pp ls_pn 0 ls_sp ls_sn 0 transformer
ils ls_sn ls_sp dc 0 ac 1
xlc lc_pp lc_pn 0 lc_sp lc_sn 0 transformer
ilc_p 0 lc_pp dc 0 ac 0.5
ilc_n 0 lc_pn dc 0 ac 0.5

.control
ac lin 4001 2g 6g
let zdm = mag(v(dm_pp)-v(dm_pn))
meas ac f_dm_hz max_at zdm
meas ac z_dm_ohm max zdm
if f_dm_hz < 2.001e9 or f_dm_hz > 5.999e9
  echo "error: no differential resonance between 2 and 6 GHz"
  quit 1
end
let f_dm_ghz = f_dm_hz/1e9
echo "f_dm_ghz = $&f_dm_ghz"

ac lin 4001 4g 16g
let zcm = mag(v(cm_pp))
meas ac f_cm_hz max_at zcm
if f_cm_hz < 4.003e9 or f_cm_hz > 15.997e9
  echo "error: no common-mode resonance between 4 and 16 GHz"
  quit 1
end
let f_cm_ghz = f_cm_hz/1e9
echo "f_cm_ghz = $&f_cm_ghz"

* inductances at 100 MHz, where the oxide and winding capacitances are negligible
ac lin 1 100meg 100meg
let omega = 2*pi*100e6
let l_pd = imag(v(lp_pp)-v(lp_pn))/omega
let m_ps = imag(v(lp_sp)-v(lp_sn))/omega
let l_sd = imag(v(ls_sp)-v(ls_sn))/omega
let l_pc = imag(v(lc_pp))/omega
let k_dm = m_ps/sqrt(l_pd*l_sd)
let ratio = l_pd/(4*l_pc)
let k_cm = (ratio-1)/(ratio+1)
let l_pd_nh = l_pd*1e9
let l_sd_nh = l_sd*1e9
echo "l_pd_nh = $&l_pd_nh"
echo "l_sd_nh = $&l_sd_nh"
echo "k_dm = $&k_dm"
echo "k_cm = $&k_cm"
shell python3 $ROOT/benches/cpu_time.py record ngspice_cpu.txt
.endc
.end
