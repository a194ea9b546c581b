# hand-written plant, not a fit of any corner
# code 15 11 MHz above the 3.900 GHz target, so every band reads fast
vdd = 1.8
reference_mhz = 121.875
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
ghz = [4.4810, 4.4430, 4.4050, 4.3670, 4.3290, 4.2910, 4.2530, 4.2150, 4.1770, 4.1390, 4.1010, 4.0630, 4.0250, 3.9870, 3.9490, 3.9110]
