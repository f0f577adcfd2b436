* reader accepts: widths at the edges of the nfet hole, pfets across it, and 0.70 um with m = 2
.subckt ex_edges_1 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15
XM4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.99 l=0.15
XM5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15 m=2
.ends
