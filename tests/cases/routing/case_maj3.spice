* ----------------------------------------------------------------------
* case_maj3.spice  mirror majority gate with output inverter
* ----------------------------------------------------------------------

.subckt case_maj3 A B C VGND VNB VPB VPWR X

* mirror pull-down, XN low on A.B + C.(A + B)
* The mirror drives only the output inverter, so its nfets take the
* least finger and its pfets half as much again.
XM1  XN  A   N1   VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM2  N1  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM3  XN  C   N2   VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM4  N2  A   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM5  N2  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15

* mirror pull-up, the same network on pfets
XM6  XN  A   P1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM7  P1  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM8  XN  C   P2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM9  P2  A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM10 P2  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15

* output inverter at the finger limit
XM11 X   XN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM12 X   XN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
