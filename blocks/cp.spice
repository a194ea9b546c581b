.subckt cp vdd vss up upb dn dnb en force nb_cp vcp

* vdd/4 divider, 22 uA
xrdiv1 vdd divider2 vss sky130_fd_pr__res_high_po w=1 l=60
xrdiv2 divider2 divider1 vss sky130_fd_pr__res_high_po w=1 l=60
xrdiv3 divider1 vref vss sky130_fd_pr__res_high_po w=1 l=60
xrdiv4 vref vss vss sky130_fd_pr__res_high_po w=1 l=60

* reference current, vdd/4 over r_ref
* r_ref has the width of the filter's r1, so icp*r1 holds over corners. Its length of 41.2 um
* takes up the amplifier's 10 mV offset, for 320 uA at tt.
xrref sense vss vss sky130_fd_pr__res_high_po w=1 l=41.2
* 32 uA, one tenth of the pump; the mirror on pbias is at l=1 for matching
xmpref pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xmprefc sense pcascode pref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* reference amplifier, pmos input
xmat atail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt pair for headroom at vdd/4
xma1 amirror sense atail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xma2 pbias vref atail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xma3 amirror amirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 pbias amirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos copies
* the nmos reference copy at 64 uA, one fifth of the sink, halves its share of the up-dn mismatch
xmpcopy pcopy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
xmpcopyc nbias pcascode pcopy vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xmpcas ncopy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xmpcasc ncascode pcascode ncopy vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* nmos reference branch
* l=1 like the sink, 64 uA
xmnref nref nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=32.58 ps=48.87
xmnrefc nbias ncascode nref vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* cascode and tail bias
* pcascode near 0.5 V leaves the pump source 0.2 V at 1.26 V and ss_hot (first cut w=10 left
* the cascode in triode there)
xmncd ncascode ncascode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcd pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpcdsink pcascode nb_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmptd ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmptdsink ptail nb_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source pump
* 320 uA, vsd 0.2 V; the first cut's w=304 at l=0.5, rounded to 20 fingers for the 10:1 ratio,
* then doubled in width and length, which halves the mirror mismatch
xmps psource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=1 nf=40 ad=92.8 as=97.44 pd=651.6 ps=684.2
xmpc pswitch pcascode psource vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.4
* lvt switches, since pfet_01v8 and nfet_01v8 barely conduct 320 uA at the window ends
xmpup vcp upgate pswitch vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpdump dump updump pswitch vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* sink pump
* 320 uA, vds 0.18 V; first cut w=80 l=0.5, doubled in width and length with the reference for matching
xmns nsource nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xmnc nswitch ncascode nsource vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* w=12 by simulation for equal up and dn charge across the window (first cut 8)
xmndn vcp dngate nswitch vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmndump dump dndump nswitch vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* switch drive
* A pulse lasts from the dump switch's turn-off to the vcp switch's turn-off, so up runs
* from up to upb and dn from dnb to dn. Each output inverter has a second series device
* (the enable or a dummy) and a keeper, so en steers both currents to dump without adding
* a gate to the timing path.
* Widths by simulation at tt: each vcp switch turns on and off within 5 to 30 ps of its dump
* switch, and up and dn carry equal charge. The inv_4 inputs keep the edges matched under mismatch.
xenable en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xupgatein upb vss vss vdd vdd upgaten sky130_fd_sc_hd__inv_4
xupdumpin up vss vss vdd vdd updumpn sky130_fd_sc_hd__inv_4
xdngatein dn vss vss vdd vdd dngaten sky130_fd_sc_hd__inv_4
xdndumpin dnb vss vss vdd vdd dndumpn sky130_fd_sc_hd__inv_4
xmupgatep1 upgatepu upgaten vdd vdd sky130_fd_pr__pfet_01v8 w=11.7 l=0.15 nf=1 ad=3.393 as=3.393 pd=23.98 ps=23.98
xmupgatep2 upgate vss upgatepu vdd sky130_fd_pr__pfet_01v8 w=11.7 l=0.15 nf=1 ad=3.393 as=3.393 pd=23.98 ps=23.98
xmupgaten2 upgate en upgatepd vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmupgaten1 upgatepd upgaten vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmupgatekeep upgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmupdumpp1 updumppu updumpn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmupdumpp2 updump enb updumppu vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmupdumpn2 updump vdd updumppd vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
xmupdumpn1 updumppd updumpn vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
xmupdumpkeep updump enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdngatep1 dngatepu dngaten vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
xmdngatep2 dngate enb dngatepu vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
xmdngaten2 dngate vdd dngatepd vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18
xmdngaten1 dngatepd dngaten vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18
xmdngatekeep dngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdndumpp1 dndumppu dndumpn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdndumpp2 dndump vss dndumppu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdndumpn2 dndump en dndumppd vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmdndumpn1 dndumppd dndumpn vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmdndumpkeep dndump en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump buffer, nmos pair
* one pair for each half of the window, l=1 for gain, dump within 20 mV of vcp
* pairs w=20 against the first cut's 16.6
xmbnt btail nb_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn1 bnmirror vcp btail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmbn2 dump dump btail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmbn3 bnmirror bnmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn4 dump bnmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dump buffer, pmos pair
xmbpt bptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp1 bpmirror vcp bptail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmbp2 dump dump bptail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmbp3 bpmirror bpmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp4 dump bpmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.45 pF holds dump through the pulses
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* force to vdd/2
* The divider's midpoint is vcp itself and both legs are switched by force, so it draws nothing outside the
* start and needs no series switch. 6 kohm legs charge c1 from 0 V through the filter's r1 bypass with a time
* constant of 0.16 to 0.29 us over the corners, for 145 uA while force is high. Both legs drop about 20 mV,
* which holds the midpoint within 4 mV of vdd/2 at every corner.
* The pfet is hvt because a pfet_01v8 of 24 um leaked 0.94 uA into vcp at ff, 125 C and 1.71 V with vcp at
* 0.45 V, which the pump made up with 26 ps of static error. The hvt pfet leaks 1.6 nA there.
xrforce1 forcetop vcp vss sky130_fd_pr__res_high_po w=1 l=18
xrforce2 vcp forcefoot vss sky130_fd_pr__res_high_po w=1 l=18
xforceb force vss vss vdd vdd forceb sky130_fd_sc_hd__inv_1
xmfn forcefoot force vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfp forcetop forceb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* wire loads
cw_pbias pbias vss 10f
cw_nbias nbias vss 5f
cw_pcascode pcascode vss 10f
cw_ncascode ncascode vss 5f
cw_upgate upgate vss 3f
cw_updump updump vss 3f
cw_dngate dngate vss 3f
cw_dndump dndump vss 3f
cw_upgaten upgaten vss 2f
cw_updumpn updumpn vss 2f
cw_dngaten dngaten vss 2f
cw_dndumpn dndumpn vss 2f
cw_pswitch pswitch vss 5f
cw_nswitch nswitch vss 5f
cw_dump dump vss 5f
cw_enb enb vss 2f
cw_forceb forceb vss 2f
cw_forcetop forcetop vss 1f
cw_forcefoot forcefoot vss 1f
.ends
