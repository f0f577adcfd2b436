* ----------------------------------------------------------------------
* case_aoi22.spice  two-by-two AND-OR-invert
* ----------------------------------------------------------------------

.subckt case_aoi22 A1 A2 B1 B2 VGND VNB VPB VPWR Y

* pull-down, two series pairs
* Both stacks stay at the one-finger limit as in the kit's _1 cells,
* because a doubled nfet would need two fingers each.
XM1 Y   A1 N1   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM2 N1  A2 VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM3 Y   B1 N2   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM4 N2  B2 VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15

* pull-up, two parallel pairs in series, at the finger limit
XM5 P1  A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM6 P1  A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM7 Y   B1 P1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM8 Y   B2 P1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
