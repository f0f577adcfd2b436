* reader rejects: W = 1e30 um on a continued line, reported where it starts (line 3)
.subckt ex_huge_2 A Y VGND VNB VPB VPWR
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e30 l=0.15
.ends
