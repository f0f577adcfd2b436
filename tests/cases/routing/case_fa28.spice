* ----------------------------------------------------------------------
* case_fa28.spice  28-transistor mirror full adder
* ----------------------------------------------------------------------

.subckt case_fa28 A B CIN VGND VNB VPB VPWR COUT SUM

* carry pull-down, COUTN low on A.B + CIN.(A + B)
* The mirror stages drive only gates inside the cell, so every device
* takes the least finger.
XM1  COUTN A     N1    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM2  N1    B     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM3  COUTN CIN   N2    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM4  N2    A     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM5  N2    B     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15

* carry pull-up, the same network on pfets
XM6  COUTN A     P1    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM7  P1    B     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM8  COUTN CIN   P2    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM9  P2    A     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM10 P2    B     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

* sum pull-down, SUMN low on A.B.CIN + COUTN.(A + B + CIN)
XM11 SUMN  COUTN N3    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM12 N3    A     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM13 N3    B     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM14 N3    CIN   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM15 SUMN  CIN   N4    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM16 N4    B     N5    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM17 N5    A     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15

* sum pull-up, the same network on pfets
XM18 SUMN  COUTN P3    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM19 P3    A     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM20 P3    B     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM21 P3    CIN   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM22 SUMN  CIN   P4    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM23 P4    B     P5    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XM24 P5    A     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

* output inverters
XM25 COUT  COUTN VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM26 COUT  COUTN VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15
XM27 SUM   SUMN  VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XM28 SUM   SUMN  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.63  l=0.15

.ends
