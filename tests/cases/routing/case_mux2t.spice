* ----------------------------------------------------------------------
* case_mux2t.spice  buffered transmission-gate 2:1 mux
* ----------------------------------------------------------------------

.subckt case_mux2t A0 A1 S VGND VNB VPB VPWR X

* input and select inverters
* The hvt pfet is 1.5 times the nfet for a balanced edge.
XM1  A0N A0  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM2  A0N A0  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM3  A1N A1  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM4  A1N A1  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM5  SN  S   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM6  SN  S   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15

* transmission gates onto XN
* They drive only the gate of the output inverter, so both types take
* the least finger.
XM7  XN  SN  A0N  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM8  XN  S   A0N  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM9  XN  S   A1N  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM10 XN  SN  A1N  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

* output inverter at the finger limit
XM11 X   XN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM12 X   XN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
