* Small netlist for the LEF and SPICE error cases

.subckt sky130_fd_sc_hd__buf_1 A VGND VPWR Z
X0 VGND A Z VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__clkinv_1 A Y
X0 Y A Y Y sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__clkbuf_1 A X
X0 X A X X sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
