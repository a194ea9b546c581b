# hand-written plant, not a fit of any corner
# 3.900 GHz target 10 MHz above code 8, 35 MHz steps, 80 MHz/V, weaker pump and larger filter
vdd = 1.71
reference_mhz = 121.875
reset_delay_ps = 150
# the three band points sit this far either side of vdd/2
window_v = 0.45

[filter]
r1_kohm = 17.08
c1_pf = 37.8
c2_pf = 0.945
r3_kohm = 3.245
c3_pf = 1.974

# vcp in V, current in uA; each falls off towards its rail
[pump]
up_ua = [[0.405, 250], [0.855, 250], [1.305, 156.2]]
down_ua = [[0.405, 156.2], [0.855, 250], [1.305, 250]]

# each band's frequency at vdd/2 from code 0 to code 15, in GHz
[bands]
gain_mhz_per_v = 80
ghz = [4.1700, 4.1350, 4.1000, 4.0650, 4.0300, 3.9950, 3.9600, 3.9250, 3.8900, 3.8550, 3.8200, 3.7850, 3.7500, 3.7150, 3.6800, 3.6450]
