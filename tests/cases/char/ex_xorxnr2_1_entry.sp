* ex_xorxnr2_1: A rising to X rising with B low, slew 0.15 ns, load 8 fF
* entry: ex_xorxnr2_1 X A positive_unate cell_rise 2 2

* Written apart from the characteriser's decks, with a PULSE source and batch
* .meas statements. The 20% to 80% slew of 0.15 ns is a full ramp of
* 0.25 ns. PDK_ROOT is filled in by tests/tcl/char_entry.tcl.

.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/ex_xorxnr2_1.spice"
.option temp=25

* supplies and inputs
vdd  vdd 0 1.8
vb   b   0 0
va   a   0 pulse(0 1.8 1n 0.25n 0.25n 4n 10n)

* cell and loads
xdut a b 0 0 vdd vdd x y ex_xorxnr2_1
cx   x   0 8f
cy   y   0 8f

.tran 2p 6n
.meas tran delay trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
.end
