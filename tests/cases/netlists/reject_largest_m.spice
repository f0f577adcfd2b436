* reader rejects: nfet W = 5.045 um with m = 2, 10.09 um in all (line 4)
.subckt ex_largest_4 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=2
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5.045 l=0.15 m=2
.ends
