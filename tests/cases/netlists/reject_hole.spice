* reader rejects: nfet W = 0.70 um, in the hole between 0.63 and 0.84 um (line 4)
.subckt ex_hole_1 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
.ends
