* ----------------------------------------------------------------------
* case_xor2.spice  static complementary XOR2
* ----------------------------------------------------------------------

.subckt case_xor2 A B VGND VNB VPB VPWR X

* input inverters
* Each drives only two gates inside the cell, so the nfet takes the
* least finger and the pfet half as much again.
XM1  AN  A   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM2  AN  A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM3  BN  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM4  BN  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15

* pull-down, X low when A equals B
* The output stage drives the load through two devices in series, so
* both of its stacks sit at the one-finger limit.
XM5  X   A   N1   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM6  N1  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM7  X   AN  N2   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM8  N2  BN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15

* pull-up, X high when A differs from B, at the finger limit
XM9  X   AN  P1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM10 P1  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM11 X   A   P2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM12 P2  BN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
