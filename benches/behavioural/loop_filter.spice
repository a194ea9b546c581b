.subckt loop_filter vss force vcp vctrl

* the loop's values, ideal elements
r1 vcp vc1 14k
c1 vc1 vss 36p
c2 vcp vss 0.9p
r3 vcp vctrl 2.66k
* the transistor oscillator's capacitance on vctrl is C3 there
c3 vctrl vss 1.875p

* r1 bypass, 200 ohm while force is above 0.9 V
bbypass vcp vc1 i = u(v(force)-0.9)*(v(vcp)-v(vc1))/200
.ends loop_filter
