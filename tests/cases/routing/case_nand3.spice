* ----------------------------------------------------------------------
* case_nand3.spice  three-input NAND
* ----------------------------------------------------------------------

.subckt case_nand3 A B C VGND VNB VPB VPWR Y

* series pull-down
* The stack stays at the one-finger limit as in the kit's _1 cells,
* because tripling it would fold every device into three fingers.
XM1 Y   A  N1   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM2 N1  B  N2   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM3 N2  C  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15

* parallel pull-up at the finger limit
XM4 Y   A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM5 Y   B  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM6 Y   C  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
