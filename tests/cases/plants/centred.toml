# hand-written plant, not a fit of any corner
# code 8 exactly on 4.000 GHz at vdd/2, 38 MHz steps, 100 MHz/V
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
ghz = [4.3040, 4.2660, 4.2280, 4.1900, 4.1520, 4.1140, 4.0760, 4.0380, 4.0000, 3.9620, 3.9240, 3.8860, 3.8480, 3.8100, 3.7720, 3.7340]
