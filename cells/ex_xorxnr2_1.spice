* ----------------------------------------------------------------------
* ex_xorxnr2_1.spice  simultaneous XOR and XNOR with restoring outputs
* ----------------------------------------------------------------------

* The transmission-gate pairs follow the simultaneous XOR-XNOR generation
* of section III of "Ultra-Low Voltage 4-to-2 Compressors for Near-Vth
* Computing", with buffered inputs and outputs. The hvt pfet of each
* inverter is about 1.5 times its nfet for a balanced edge, as in ex_mux2t_1.

.subckt ex_xorxnr2_1 A B VGND VNB VPB VPWR X Y

* AN drives only the gates of four transmission-gate devices, so its
* inverter takes the least nfet
XM1  AN  A   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM2  AN  A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* BN drives the BB inverter and, through one transmission gate at a time,
* the input of an output inverter, so its inverter is 1.3 times the AN and
* BB inverters
XM3  BN  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
XM4  BN  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
* BB drives, through one transmission gate at a time, the input of an
* output inverter
XM5  BB  BN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM6  BB  BN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15

* XNOR node, XNI = A ? BB : BN; the transmission gates drive only the gate
* of an output inverter, so they take the least finger
XM7  XNI A   BB   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM8  XNI AN  BB   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM9  XNI AN  BN   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM10 XNI A   BN   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* XOR node, XOI = A ? BN : BB
XM11 XOI A   BN   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM12 XOI AN  BN   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM13 XOI AN  BB   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XM14 XOI A   BB   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverters at the finger limits of the row, because they drive the
* cell's load
XM15 X   XNI VGND VNB sky130_fd_pr__nfet_01v8     w=0.63 l=0.15
XM16 X   XNI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XM17 Y   XOI VGND VNB sky130_fd_pr__nfet_01v8     w=0.63 l=0.15
XM18 Y   XOI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15

.ends
