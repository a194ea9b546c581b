# hand-written plant, not a fit of any corner
# code 0 28 MHz below the 4.100 GHz target, inside the fine range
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
ghz = [4.0720, 4.0340, 3.9960, 3.9580, 3.9200, 3.8820, 3.8440, 3.8060, 3.7680, 3.7300, 3.6920, 3.6540, 3.6160, 3.5780, 3.5400, 3.5020]
