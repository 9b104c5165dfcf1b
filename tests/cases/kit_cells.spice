* port lines of two sky130_fd_sc_hd cells, the flip-flop's continued on a second line
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND
+ VNB VPB VPWR Q
.ends
