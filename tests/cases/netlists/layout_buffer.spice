* Two inverters in series, the smallest cell with an internal net to route
.subckt ex_buf_1 A VGND VNB VPB VPWR X
XM1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.47 l=0.15
XM3 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4 X AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.47 l=0.15
.ends
