* ----------------------------------------------------------------------
* case_ha.spice  half adder from static XOR2 and NAND2
* ----------------------------------------------------------------------

.subckt case_ha A B VGND VNB VPB VPWR COUT SUM

* input inverters
* They drive only two gates inside the cell, so every device takes
* the least finger.
XM1  AN   A    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM2  AN   A    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM3  BN   B    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM4  BN   B    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

* XOR2 pull-down, SUM low when A equals B
* SUM is an output, so its pfets are half as wide again as its nfets.
XM5  SUM  A    N1   VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM6  N1   B    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM7  SUM  AN   N2   VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM8  N2   BN   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15

* XOR2 pull-up, SUM high when A differs from B
XM9  SUM  AN   P1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM10 P1   B    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM11 SUM  A    P2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM12 P2   BN   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15

* carry NAND2
* It drives only the carry inverter, so it takes the least finger.
XM13 CN   A    N3   VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM14 N3   B    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM15 CN   A    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM16 CN   B    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

* carry inverter
XM17 COUT CN   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM18 COUT CN   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15

.ends
