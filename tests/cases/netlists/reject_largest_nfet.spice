* reader rejects: nfet W = 10.085 um, one grid step past 16 fingers of 0.63 um (line 4)
.subckt ex_largest_2 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=10.08 l=0.15
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=10.085 l=0.15
.ends
