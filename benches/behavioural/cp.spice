.subckt cp vdd vss up upb dn dnb en force nb_cp vcp

* 320 uA pump, gated by en
bpump vss vcp i = 320u*u(v(en)-0.5*v(vdd))*0.5*(tanh((v(up)-0.5*v(vdd))/0.3) - tanh((v(dn)-0.5*v(vdd))/0.3))

* force to vdd/2 through 1 kohm
bforce vss vcp i = 1m*u(v(force)-0.5*v(vdd))*(0.5*v(vdd) - v(vcp))
rnb_cp nb_cp vss 1meg
.ends cp
