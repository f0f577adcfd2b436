* ----------------------------------------------------------------------
* ex_cmp42_1.spice  4:2 compressor of XOR-XNOR blocks and transmission-gate muxes
* ----------------------------------------------------------------------

* After "Ultra-Low Voltage 4-to-2 Compressors for Near-Vth Computing",
* sections II and III: two simultaneous XOR-XNOR blocks on X1, X2 and X3,
* X4, a third on their restored outputs, and transmission-gate muxes for
* COUT, SUM and CARRY, re-sized for the kit's devices. Every input drives
* gates only and every output is a restoring inverter. 70 transistors.
* The hvt pfet of each inverter is 1.5 times its nfet, as in ex_mux2t_1.

.subckt ex_cmp42_1 CIN X1 X2 X3 X4 VGND VNB VPB VPWR CARRY COUT SUM

* input inverters and buffers
XM1  X1N X1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM2  X1N X1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XM3  X2N X2   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM4  X2N X2   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XM5  X2B X2N  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM6  X2B X2N  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XM7  X3N X3   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM8  X3N X3   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XM9  X4N X4   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM10 X4N X4   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XM11 X4B X4N  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM12 X4B X4N  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XM13 CINN CIN VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM14 CINN CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XM15 CINB CINN VGND VNB sky130_fd_pr__nfet_01v8    w=0.42 l=0.15
XM16 CINB CINN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15

* XOR-XNOR of X1 and X2: ANI = X1 ? X2B : X2N, AOI = X1 ? X2N : X2B
XM17 ANI X1   X2B  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM18 ANI X1N  X2B  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM19 ANI X1N  X2N  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM20 ANI X1   X2N  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM21 AOI X1   X2N  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM22 AOI X1N  X2N  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM23 AOI X1N  X2B  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM24 AOI X1   X2B  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* restored P = X1 ^ X2 and PN
XM25 P   ANI  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM26 P   ANI  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XM27 PN  AOI  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM28 PN  AOI  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15

* XOR-XNOR of X3 and X4: BNI = X3 ? X4B : X4N, BOI = X3 ? X4N : X4B
XM29 BNI X3   X4B  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM30 BNI X3N  X4B  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM31 BNI X3N  X4N  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM32 BNI X3   X4N  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM33 BOI X3   X4N  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM34 BOI X3N  X4N  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM35 BOI X3N  X4B  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM36 BOI X3   X4B  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* restored Q = X3 ^ X4 and QN
XM37 Q   BNI  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM38 Q   BNI  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XM39 QN  BOI  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM40 QN  BOI  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15

* XOR-XNOR of P and Q: TNI = P ? Q : QN, TOI = P ? QN : Q
XM41 TNI P    Q    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM42 TNI PN   Q    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM43 TNI PN   QN   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM44 TNI P    QN   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM45 TOI P    QN   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM46 TOI PN   QN   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM47 TOI PN   Q    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM48 TOI P    Q    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* restored T = X1 ^ X2 ^ X3 ^ X4 and TN
XM49 T   TNI  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM50 T   TNI  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XM51 TN  TOI  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM52 TN  TOI  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15

* COUT = P ? X3 : X1, from CON = P ? X3N : X1N
XM53 CON P    X3N  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM54 CON PN   X3N  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM55 CON PN   X1N  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM56 CON P    X1N  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* SUM = T ^ CIN, from SN = T ? CINB : CINN
XM57 SN  T    CINB VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM58 SN  TN   CINB VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM59 SN  TN   CINN VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM60 SN  T    CINN VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* CARRY = T ? CIN : X4, from CN = T ? CINN : X4N
XM61 CN  T    CINN VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM62 CN  TN   CINN VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM63 CN  TN   X4N  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM64 CN  T    X4N  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverters at the finger limits of the row
XM65 COUT  CON VGND VNB sky130_fd_pr__nfet_01v8     w=0.63 l=0.15
XM66 COUT  CON VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM67 SUM   SN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63 l=0.15
XM68 SUM   SN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM69 CARRY CN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.63 l=0.15
XM70 CARRY CN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
