* ----------------------------------------------------------------------
* garbled.spice  NAND2 with a net missing on line 9
* ----------------------------------------------------------------------

.subckt garbled A B VGND VNB VPB VPWR Y
XM1 Y A M  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM2 M B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM4 Y B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
