* ----------------------------------------------------------------------
* folded.spice  inverter folded into two fingers in each row
* ----------------------------------------------------------------------

.subckt folded A VGND VNB VPB VPWR Y
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8     w=1.26 l=0.15
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.97 l=0.15
.ends
