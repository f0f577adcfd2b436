* ----------------------------------------------------------------------
* case_xnor2.spice  static complementary XNOR2
* ----------------------------------------------------------------------

.subckt case_xnor2 A B VGND VNB VPB VPWR Y

* input inverters
* Each drives only two gates inside the cell, so the nfet takes the
* least finger and the pfet half as much again.
XM1  AN  A   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM2  AN  A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM3  BN  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM4  BN  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15

* pull-down, Y low when A differs from B
* The output stage drives the load through two devices in series, so
* both of its stacks sit at the one-finger limit.
XM5  Y   A   N1   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM6  N1  BN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM7  Y   AN  N2   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM8  N2  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15

* pull-up, Y high when A equals B, at the finger limit
XM9  Y   AN  P1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM10 P1  BN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM11 Y   A   P2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM12 P2  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
