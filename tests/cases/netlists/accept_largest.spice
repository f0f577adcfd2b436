* reader accepts: the largest device of 16 fingers, 10.08 um nfet and 15.76 um pfet, also through m
.subckt ex_largest_1 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=10.08 l=0.15
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=15.76 l=0.15
XM3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=2
XM4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 nf=16
.ends
