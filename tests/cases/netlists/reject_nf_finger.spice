* reader rejects: W = 0.83 um in nf = 2 fingers of 0.415 um (line 3)
.subckt ex_fingers_1 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 nf=2
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
