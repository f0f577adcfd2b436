* ----------------------------------------------------------------------
* case_xorxnr2.spice  simultaneous XOR-XNOR block at least fingers
* ----------------------------------------------------------------------

.subckt case_xorxnr2 A B VGND VNB VPB VPWR X Y

* input inverters and BB buffer
* Every device takes the least finger, because the case exercises
* the routing of the transmission-gate block and not its drive.
XM1  AN  A   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM2  AN  A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM3  BN  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM4  BN  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM5  BB  BN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM6  BB  BN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

* XNOR node, XNI = A ? BB : BN
XM7  XNI A   BB   VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM8  XNI AN  BB   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM9  XNI AN  BN   VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM10 XNI A   BN   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

* XOR node, XOI = A ? BN : BB
XM11 XOI A   BN   VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM12 XOI AN  BN   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM13 XOI AN  BB   VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM14 XOI A   BB   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

* output inverters
XM15 X   XNI VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM16 X   XNI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM17 Y   XOI VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM18 Y   XOI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

.ends
