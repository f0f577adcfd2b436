* ----------------------------------------------------------------------
* nand2.spice  two-input NAND for the break check
* ----------------------------------------------------------------------

.subckt nand2 A B VGND VNB VPB VPWR Y
XM1 Y A M  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM2 M B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
