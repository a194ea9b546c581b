.subckt vco vdd vss d_p d_n g_p g_n vctrl band0 band1 band2 band3

* band code, 25 MHz a step, code 8 at 4 GHz
bcode code vss v = u(v(band0)-0.5*v(vdd)) + 2*u(v(band1)-0.5*v(vdd)) + 4*u(v(band2)-0.5*v(vdd)) + 8*u(v(band3)-0.5*v(vdd))

* excess phase in cycles against 4 GHz, 100 MHz/V around vdd/2
* The integrator starts at the first time step, so that the operating point has a solution.
bexcess vss excess i = u(time-1e-15)*1e-9*(100e6*(v(vctrl)-0.5*v(vdd)) - 25e6*(v(code)-8))
cexcess excess vss 1n
rexcess excess vss 1g

* drains
bd_p d_p_source vss v = 0.6 + 0.3*sin(2*pi*(4e9*time + v(excess) + 0.1))
bd_n d_n_source vss v = 0.6 - 0.3*sin(2*pi*(4e9*time + v(excess) + 0.1))
rd_p d_p_source d_p 50
rd_n d_n_source d_n 50
rg_p g_p vss 1meg
rg_n g_n vss 1meg
.ends vco
