# hand-written plant, not a fit of any corner
# code 8 half a count (3.9 MHz) below the 4.000 GHz target, code 7 2.5 counts above it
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
ghz = [4.1836, 4.1602, 4.1367, 4.1133, 4.0898, 4.0664, 4.0430, 4.0195, 3.9961, 3.9727, 3.9492, 3.9258, 3.9023, 3.8789, 3.8555, 3.8320]
