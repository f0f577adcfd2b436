* reader rejects: port list without VPB (line 2)
.subckt ex_ports_1 A Y VGND VNB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
