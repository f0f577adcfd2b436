* ----------------------------------------------------------------------
* case_inv.spice  inverter
* ----------------------------------------------------------------------

.subckt case_inv A VGND VNB VPB VPWR Y

* output stage at the finger limit
XM1 Y   A  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63  l=0.15
XM2 Y   A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
