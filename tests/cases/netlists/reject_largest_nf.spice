* reader rejects: nf = 17 fingers of 0.42 um, one more than the largest device (line 3)
.subckt ex_largest_5 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 nf=17
.ends
