* reader rejects: W = 1e999 um, beyond a double (line 3)
.subckt ex_huge_3 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1e999 l=0.15
.ends
