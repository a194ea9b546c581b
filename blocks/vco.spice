.subckt vco vdd vss d_p d_n g_p g_n vctrl band0 band1 band2 band3

* cross-coupled pair
* 2.0 mA each at vb_osc about 0.66 V (tt), 10 uA/um as a w=100 device at 1.0 mA
* first cut w=117; doubled for start-up gain 3 at ss_hot in band 15
xpair_p d_p g_p vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xpair_n d_n g_n vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* band bank
* Units are 1.09 times the first cut in area, so that 16 bands span 3.84 to 4.16 GHz at ss_hot and ff_cold.
* An off unit has its switch nodes pulled to vdd, so the gate swing never turns the switch on.
* Bit 0 has its own unit size because its single-finger switch has more junction
* capacitance a unit; bits 2 and 3 are trimmed the same way.
xbank_inv0 band0 vss vss vdd vdd band0_off sky130_fd_sc_hd__inv_1
xbank_cp0_0 g_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xbank_cn0_0 g_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
* 70 ohm on, unit q near 30 at 4 GHz
xbank_sw0 bank0_p band0 bank0_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* long pull resistors keep the bank's loss small
xbank_rp0 bank0_p band0_off vss sky130_fd_pr__res_high_po w=0.35 l=150
xbank_rn0 bank0_n band0_off vss sky130_fd_pr__res_high_po w=0.35 l=150
xbank_inv1 band1 vss vss vdd vdd band1_off sky130_fd_sc_hd__inv_1
xbank_cp1_0 g_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
xbank_cp1_1 g_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
xbank_cn1_0 g_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
xbank_cn1_1 g_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
xbank_sw1 bank1_p band1 bank1_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xbank_rp1 bank1_p band1_off vss sky130_fd_pr__res_high_po w=0.35 l=150
xbank_rn1 bank1_n band1_off vss sky130_fd_pr__res_high_po w=0.35 l=150
xbank_inv2 band2 vss vss vdd vdd band2_off sky130_fd_sc_hd__inv_1
xbank_cp2_0 g_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xbank_cp2_1 g_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xbank_cp2_2 g_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xbank_cp2_3 g_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xbank_cn2_0 g_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xbank_cn2_1 g_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xbank_cn2_2 g_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xbank_cn2_3 g_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xbank_sw2 bank2_p band2 bank2_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xbank_rp2 bank2_p band2_off vss sky130_fd_pr__res_high_po w=0.35 l=150
xbank_rn2 bank2_n band2_off vss sky130_fd_pr__res_high_po w=0.35 l=150
xbank_inv3 band3 vss vss vdd vdd band3_off sky130_fd_sc_hd__inv_1
xbank_cp3_0 g_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cp3_1 g_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cp3_2 g_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cp3_3 g_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cp3_4 g_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cp3_5 g_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cp3_6 g_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cp3_7 g_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cn3_0 g_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cn3_1 g_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cn3_2 g_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cn3_3 g_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cn3_4 g_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cn3_5 g_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cn3_6 g_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_cn3_7 g_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xbank_sw3 bank3_p band3 bank3_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xbank_rp3 bank3_p band3_off vss sky130_fd_pr__res_high_po w=0.35 l=150
xbank_rn3 bank3_n band3_off vss sky130_fd_pr__res_high_po w=0.35 l=150

* fixed gate capacitance, centres the band set between ss_hot and ff_cold
xfix_sp g_p vss sky130_fd_pr__cap_mim_m3_1 w=11.73 l=11.73
xfix_sn g_n vss sky130_fd_pr__cap_mim_m3_1 w=11.73 l=11.73

* fixed drain capacitance
xfix_pp d_p vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
xfix_pn d_n vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1

* varactor bias ladder
* taps at 0.22, 0.55 and 0.86 of vdd, 10 uA
* Each slice's step in capacitance sits about 0.6 V below its tap under the swing, so these taps and the slice
* sizes spread the three steps over the pump window and keep K_VCO within 1.3 times over the window and the corners
* in the band that holds 4.0 GHz. The top tap keeps a varactor's gate within 1.85 V of its well at ff_cold.
xladder0 vdd tap2 vss sky130_fd_pr__res_high_po w=0.35 l=25.4
xladder1 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=56.1
xladder2 tap1 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=59.8
* The ladder stays on with bias_en low, for 10 uA in standby. Switched off, its taps and the varactor gates rose to
* vdd and came back through the feeds over 1.3 to 1.5 us after enable, which read the first search window low.
xladder3 tap0 vss vss sky130_fd_pr__res_high_po w=0.35 l=39.8

* varactor slices
* vm is the varactor model's own count of parallel devices.
* The coupling mim is 11 Cmax, so a step of vctrl reaches the varactors at over 0.9 of its final value at once.
* It costs 5300 um2 of mim over 5.3 Cmax and under 0.5% of the swing.
* The xhigh_po feeds put the rest of the step more than a decade below the loop's crossover, and their noise
* above that corner falls with their value.
xcc0p d_p var0_p sky130_fd_pr__cap_mim_m3_1 w=42.9 l=42.9
xrv0p var0_p tap0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34.2
xvar0p0 var0_p vwell vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=60
xcc0n d_n var0_n sky130_fd_pr__cap_mim_m3_1 w=42.9 l=42.9
xrv0n var0_n tap0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34.2
xvar0n0 var0_n vwell vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=60

xcc1p d_p var1_p sky130_fd_pr__cap_mim_m3_1 w=35.1 l=35.1
xrv1p var1_p tap1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=51.3
xvar1p0 var1_p vwell vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=40
xcc1n d_n var1_n sky130_fd_pr__cap_mim_m3_1 w=35.1 l=35.1
xrv1n var1_n tap1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=51.3
xvar1n0 var1_n vwell vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=40

xcc2p d_p var2_p sky130_fd_pr__cap_mim_m3_1 w=45.7 l=45.7
xrv2p var2_p tap2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30.4
xvar2p0 var2_p vwell vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=68
xcc2n d_n var2_n sky130_fd_pr__cap_mim_m3_1 w=45.7 l=45.7
xrv2n var2_n tap2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30.4
xvar2n0 var2_n vwell vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=68

* wells
* The wells meet on their own node, decoupled by 1 pF and fed from vctrl through 1 kohm, so the tank's common mode
* at 2f stays off vctrl (under 10 mV) and the wells' pole sits near 65 MHz. Decoupling vctrl itself to 20 mV would
* take about 20 pF, which the loop cannot carry. The 1 pF halves the drift from -40 to 125 C against wells left
* to float, since the common mode across the varactors then falls as the die warms.
xrwell vctrl vwell vss sky130_fd_pr__res_high_po w=1 l=2
xwellcap vwell vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
* nwell to substrate of the six varactors, which the kit's varactor model leaves out
* estimated from 4.6 um2 of nwell a device and a square well a slice
xnwell vss vwell sky130_fd_pr__model__parasitic__diode_pd2nw area=1546 perim=383

* wire loads
* the drains and gates carry their routes to the transformer and quad_gen as well, 4 fF and 3 fF,
* so that every bench and pll_core load the tank alike; quad_gen's drawn in_p and in_n sit 1.9 um apart on its
* lower edge, and 4 fF is 50 um of met4 pair at about 75 aF/um each
cw_d_p d_p vss 14f
cw_d_n d_n vss 14f
cw_g_p g_p vss 13f
cw_g_n g_n vss 13f
cw_vctrl vctrl vss 5f
cw_vwell vwell vss 3f
cw_band0_off band0_off vss 2f
cw_band1_off band1_off vss 2f
cw_band2_off band2_off vss 2f
cw_band3_off band3_off vss 2f
cw_bank0_p bank0_p vss 1f
cw_bank0_n bank0_n vss 1f
cw_bank1_p bank1_p vss 1f
cw_bank1_n bank1_n vss 1f
cw_bank2_p bank2_p vss 1f
cw_bank2_n bank2_n vss 1f
cw_bank3_p bank3_p vss 1f
cw_bank3_n bank3_n vss 1f
cw_tap0 tap0 vss 2f
cw_tap1 tap1 vss 2f
cw_tap2 tap2 vss 2f
cw_var0_p var0_p vss 1f
cw_var0_n var0_n vss 1f
cw_var1_p var1_p vss 1f
cw_var1_n var1_n vss 1f
cw_var2_p var2_p vss 1f
cw_var2_n var2_n vss 1f
.ends
