* ----------------------------------------------------------------------
* case_nand2.spice  two-input NAND
* ----------------------------------------------------------------------

.subckt case_nand2 A B VGND VNB VPB VPWR Y

* series pull-down
* The stack stays at the one-finger limit as in the kit's _1 cells,
* because doubling it would fold every device into two fingers.
XM1 Y   A  N1   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM2 N1  B  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15

* parallel pull-up at the finger limit
XM3 Y   A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM4 Y   B  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
