# 4.000 GHz target 12 MHz above code 8's middle, 38 MHz steps, 100 MHz/V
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
ghz = [4.3160, 4.2780, 4.2400, 4.2020, 4.1640, 4.1260, 4.0880, 4.0500, 4.0120, 3.9740, 3.9360, 3.8980, 3.8600, 3.8220, 3.7840, 3.7460]
