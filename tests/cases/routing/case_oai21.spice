* ----------------------------------------------------------------------
* case_oai21.spice  two-one OR-AND-invert
* ----------------------------------------------------------------------

.subckt case_oai21 A1 A2 B1 VGND VNB VPB VPWR Y

* pull-down, parallel pair under B1, at the finger limit
XM1 Y   B1 N1   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM2 N1  A1 VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM3 N1  A2 VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15

* pull-up, A1 and A2 in series beside B1
* The stack stays at the one-finger limit as in the kit's _1 cells,
* so B1 alone pulls up faster than the stack.
XM4 Y   A1 P1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM5 P1  A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM6 Y   B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
