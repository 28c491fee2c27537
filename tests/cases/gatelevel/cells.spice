* Kit-style subcircuits of the cells of small.cdl, pins in the kit's order
.subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__and2_1 A B
+ VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
.ends
.SUBCKT SKY130_FD_SC_HD__INV_1 A VGND VNB VPB VPWR Y
.ENDS
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
