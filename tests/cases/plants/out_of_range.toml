# hand-written plant, not a fit of any corner
# every band below the 4.100 GHz target by 200 MHz or more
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
ghz = [3.9000, 3.8620, 3.8240, 3.7860, 3.7480, 3.7100, 3.6720, 3.6340, 3.5960, 3.5580, 3.5200, 3.4820, 3.4440, 3.4060, 3.3680, 3.3300]
