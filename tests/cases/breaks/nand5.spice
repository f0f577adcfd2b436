* ----------------------------------------------------------------------
* nand5.spice  five-input NAND, one network of ten devices
* ----------------------------------------------------------------------

.subckt nand5 A B C D E VGND VNB VPB VPWR Y
XM1  Y  A M1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM2  M1 B M2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM3  M2 C M3   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM4  M3 D M4   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM5  M4 E VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM6  Y  A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM7  Y  B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM8  Y  C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM9  Y  D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM10 Y  E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
