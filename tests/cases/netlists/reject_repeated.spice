* reader rejects: device name XM1 used twice (line 5)
.subckt ex_repeat_1 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xm1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
