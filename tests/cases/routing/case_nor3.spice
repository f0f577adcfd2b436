* ----------------------------------------------------------------------
* case_nor3.spice  three-input NOR
* ----------------------------------------------------------------------

.subckt case_nor3 A B C VGND VNB VPB VPWR Y

* parallel pull-down at the finger limit
XM1 Y   A  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM2 Y   B  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM3 Y   C  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15

* series pull-up
* The stack stays at the one-finger limit as in the kit's _1 cells, so
* the rise is the slow edge of this cell.
XM4 Y   A  P1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM5 P1  B  P2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM6 P2  C  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
