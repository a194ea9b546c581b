.subckt loop_filter vss vcp vctrl

* the loop's values, ideal elements
r1 vcp vc1 14k
c1 vc1 vss 36p
c2 vcp vss 0.9p
r3 vcp vctrl 5.72k
* the varactors of the transistor oscillator are C3 there
c3 vctrl vss 0.87p
.ends loop_filter
