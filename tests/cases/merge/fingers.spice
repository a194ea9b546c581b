* two fingers of one transistor, drain and source swapped, a third with another gate, and a wire capacitor
.subckt pair d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5 as=0.7 ps=4.7 w=2 l=0.15
X2 d s g b sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X3 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X4 d b sky130_fd_pr__res_high_po_0p35 l=20
C0 d b 1.5f
.ends
