* reader rejects: a resistor inside the subcircuit (line 4)
.subckt ex_stray_1 A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R1 Y A 1k
.ends
