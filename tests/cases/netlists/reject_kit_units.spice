* reader rejects: a width in the kit's units, w=650000u, reads as 650000 um (line 4)
.subckt ex_kit_units_1 A Y VGND VNB VPB VPWR
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
