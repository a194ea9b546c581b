# hand-written plant, not a fit of any corner
# code 0 11 MHz above the 4.100 GHz target, code 1 27 MHz below it
vdd = 1.8
reference_mhz = 128.125
reset_delay_ps = 150
# the three band points sit this far either side of vdd/2
window_v = 0.45

[filter]
r1_kohm = 14
c1_pf = 36
c2_pf = 0.9
r3_kohm = 2.66
c3_pf = 1.88

# vcp in V, current in uA; each falls off towards its rail
[pump]
up_ua = [[0.45, 320], [0.9, 320], [1.35, 200]]
down_ua = [[0.45, 200], [0.9, 320], [1.35, 320]]

# each band's frequency at vdd/2 from code 0 to code 15, in GHz
[bands]
gain_mhz_per_v = 100
ghz = [4.1110, 4.0730, 4.0350, 3.9970, 3.9590, 3.9210, 3.8830, 3.8450, 3.8070, 3.7690, 3.7310, 3.6930, 3.6550, 3.6170, 3.5790, 3.5410]
