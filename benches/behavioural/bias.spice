.subckt bias vdd vss en vb_osc nb_cml nb_buf nb_cp

* fixed levels through 10 kohm
bvb_osc vb_osc_source vss v = 0.45*u(v(en)-0.5*v(vdd))
bnb nb_source vss v = 0.6*u(v(en)-0.5*v(vdd))
rvb_osc vb_osc_source vb_osc 10k
rnb_cml nb_source nb_cml 10k
rnb_buf nb_source nb_buf 10k
rnb_cp nb_source nb_cp 10k
.ends bias
