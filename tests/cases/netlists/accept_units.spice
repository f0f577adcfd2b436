* reader accepts: widths written as 0.42, 0.42u, 420n and 4.2e-1 all read 0.42 um
.SUBCKT ex_units_1 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
XM3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420n l=150n
XM4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=4.2e-1 l=1.5e-1
MM5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15
.ENDS
