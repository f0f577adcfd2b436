* ----------------------------------------------------------------------
* case_nand2hc.spice  two-input NAND with least pfets
* ----------------------------------------------------------------------

* The pfets at the least finger leave the band tall enough for a gate
* contact above the kit's height, and the router takes one on the end
* column, beside the cell edge (design-review finding H1).

.subckt case_nand2hc A B VGND VNB VPB VPWR Y

* series pull-down at the one-finger limit
XM1 Y   A  N1   VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM2 N1  B  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15

* parallel pull-up at the least finger
XM3 Y   A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM4 Y   B  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

.ends
