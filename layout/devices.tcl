# Device cells of the quadrature generator, drawn by the kit's own Magic procedures (sky130A.tcl).
# Run from the folder that receives the GDS files: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc devices.tcl
# w is a finger's width; the netlist's w is w times nf.
drc off
proc make {name device args} {
    load $name
    set p [sky130::${device}_defaults]
    foreach {k v} $args {
        if {![dict exists $p $k]} { puts stderr "devices.tcl: $device has no parameter $k"; exit 1 }
        dict set p $k $v
    }
    box values 0 0 0 0
    sky130::${device}_draw $p
    save $name
    gds write $name.gds
}

# divider: latch transistors, w = 12 in six fingers; tails w = 48 in 24 fingers at l = 0.5
make nlvt_2_6 sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 6
make ntail_2_24 sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 24
make rload_2p85 sky130_fd_pr__res_high_po_2p85 w 2.85 l 2.6

# buffers
make nlvt_2_4 sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 4
make ntail_2_6 sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 6
make rload_0p69 sky130_fd_pr__res_high_po_0p69 w 0.69 l 3.1
make nlvt_2_1 sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1
make nlvt_1p5_2 sky130_fd_pr__nfet_01v8_lvt w 1.5 l 0.15 nf 2
make nlvt_1_1 sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1
make n_2_1 sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1
make n_4_2 sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 2
make p_4_1 sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1
make p_3_2 sky130_fd_pr__pfet_01v8 w 3 l 0.15 nf 2
make p_2_1 sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1
make p_0p42_1 sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1
make nlvt_2_2 sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 2
make p_4_2 sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 2
make n_4_4 sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 4
make rfb_20 sky130_fd_pr__res_high_po_0p35 w 0.35 l 20
make cap_7 sky130_fd_pr__cap_mim_m3_1 w 7 l 7
make cap_5 sky130_fd_pr__cap_mim_m3_1 w 5 l 5
make cap_2p5 sky130_fd_pr__cap_mim_m3_1 w 2.5 l 2.5

# top: clock common mode, coupling, decoupling, tap loads
make n_2_2 sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 2
make rref_10 sky130_fd_pr__res_high_po_0p35 w 0.35 l 10
make rref_25 sky130_fd_pr__res_high_po_0p35 w 0.35 l 25
make cap_20 sky130_fd_pr__cap_mim_m3_1 w 20 l 20
make cap_10 sky130_fd_pr__cap_mim_m3_1 w 10 l 10
quit -noprompt
