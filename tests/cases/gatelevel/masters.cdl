* CDL masters of the cells of small.cdl, in the kit's pin order
.SUBCKT sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS
.SUBCKT sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
.ENDS
.SUBCKT sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ENDS
.SUBCKT sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
.ENDS
.SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ENDS
.SUBCKT sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ENDS
