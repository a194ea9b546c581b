# hand-written plant, not a fit of any corner
# 4.100 GHz target 10 MHz below code 9's middle, 40 MHz steps, 140 MHz/V, stronger pump and smaller filter
vdd = 1.89
reference_mhz = 128.125
reset_delay_ps = 150
# the three band points sit this far either side of vdd/2
window_v = 0.45

[filter]
r1_kohm = 11.76
c1_pf = 34.2
c2_pf = 0.855
r3_kohm = 2.234
c3_pf = 1.786

# vcp in V, current in uA; each falls off towards its rail
[pump]
up_ua = [[0.495, 400], [0.945, 400], [1.395, 250]]
down_ua = [[0.495, 250], [0.945, 400], [1.395, 400]]

# each band's frequency at vdd/2 from code 0 to code 15, in GHz
[bands]
gain_mhz_per_v = 140
ghz = [4.4500, 4.4100, 4.3700, 4.3300, 4.2900, 4.2500, 4.2100, 4.1700, 4.1300, 4.0900, 4.0500, 4.0100, 3.9700, 3.9300, 3.8900, 3.8500]
