* reader accepts: nf and m, and a finger of 0.425 um
.subckt ex_nfm_1 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 m=3
XM3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.425 l=0.15 nf=1 m=2
.ends
