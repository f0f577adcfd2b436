* reader rejects: pfet W = 15.765 um, one grid step past 16 fingers of 0.985 um (line 4)
.subckt ex_largest_3 A Y VGND VNB VPB VPWR
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=15.76 l=0.15
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=15.765 l=0.15
.ends
