* reader rejects: nf = 0 on a continued line, reported where it starts (line 3)
.subckt ex_nfzero_1 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 nf=0
.ends
