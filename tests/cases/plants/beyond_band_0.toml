# hand-written plant, not a fit of any corner
# code 0 40 MHz below the 4.100 GHz target, beyond the fine range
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
ghz = [4.0600, 4.0220, 3.9840, 3.9460, 3.9080, 3.8700, 3.8320, 3.7940, 3.7560, 3.7180, 3.6800, 3.6420, 3.6040, 3.5660, 3.5280, 3.4900]
