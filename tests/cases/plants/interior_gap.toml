# hand-written plant, not a fit of any corner
# codes 7 and 8 45 MHz either side of the 4.000 GHz target, beyond the fine range
vdd = 1.8
reference_mhz = 125.0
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
ghz = [4.6750, 4.5850, 4.4950, 4.4050, 4.3150, 4.2250, 4.1350, 4.0450, 3.9550, 3.8650, 3.7750, 3.6850, 3.5950, 3.5050, 3.4150, 3.3250]
