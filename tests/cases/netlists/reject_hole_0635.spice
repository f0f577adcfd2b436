* reader rejects: nfet W = 0.635 um, one grid step past the 0.63 um finger limit (line 4)
.subckt ex_hole_2 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.635 l=0.15
.ends
