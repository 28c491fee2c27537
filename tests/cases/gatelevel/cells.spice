* Port orders for the converter tests, deliberately unlike the PDK's
.subckt sky130_fd_sc_hd__clkbuf_16 X VPWR VGND A VNB VPB
.ends
.subckt sky130_fd_sc_hd__and2_1 B A
+ VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 Q RESET_B D CLK VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__nor2_1 Y B A VPWR VPB VNB VGND
.ends
.SUBCKT SKY130_FD_SC_HD__INV_1 A VGND VNB VPB VPWR Y
.ENDS
