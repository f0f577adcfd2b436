* reader accepts: buffered transmission-gate mux with plain um values
.subckt ex_mux2t_1 A0 A1 S X VGND VNB VPB VPWR
XM1  A0N A0  VGND VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM2  A0N A0  VPWR VPB  sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XM3  A1N A1  VGND VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM4  A1N A1  VPWR VPB  sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XM5  SN  S   VGND VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM6  SN  S   VPWR VPB  sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XM7  A0N SN  XN   VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM8  A0N S   XN   VPB  sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XM9  A1N S   XN   VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM10 A1N SN  XN   VPB  sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XM11 X   XN  VGND VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM12 X   XN  VPWR VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=2
.ends ex_mux2t_1
