# ============================================================================
# test_reader.tcl               Tests of the SPICE subcircuit reader
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. loom reader.tcl]
set cases [file join $here .. cases netlists]
set limited [dict create least 0.42 lmin 0.15 limits {nfet 0.63 pfet 0.985} largest 16]

proc netlist {name} {
    return [file join $::cases $name.spice]
}

proc device {subckt name} {
    foreach device [dict get $subckt devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

proc field {subckt key} {
    lmap device [dict get $subckt devices] {dict get $device $key}
}

# ----------------------------------------------------------------------------
# Accepted netlists
# ----------------------------------------------------------------------------

test reader-mux-1 {name, ports and file of the mux} -body {
    set subckt [loom::reader::read_subckt [netlist accept_mux2t]]
    list [dict get $subckt name] [dict get $subckt ports] \
        [expr {[dict get $subckt file] eq [netlist accept_mux2t]}] \
        [llength [dict get $subckt devices]]
} -result {ex_mux2t_1 {A0 A1 S X VGND VNB VPB VPWR} 1 12}

test reader-mux-2 {one device dict in full} -body {
    device [loom::reader::read_subckt [netlist accept_mux2t]] XM11
} -result {name XM11 type nfet model sky130_fd_pr__nfet_01v8 d X g XN s VGND b VNB w 0.42 l 0.15 nf 1 m 1 line 13}

test reader-mux-3 {pfet type and nf} -body {
    set xm12 [device [loom::reader::read_subckt [netlist accept_mux2t]] XM12]
    dict with xm12 {list $type $model $b $w $nf $m}
} -result {pfet sky130_fd_pr__pfet_01v8_hvt VPB 0.84 2 1}

test reader-units-1 {0.42, 0.42u, 420n and 4.2e-1 all read 0.42 um} -body {
    set subckt [loom::reader::read_subckt [netlist accept_units]]
    list [field $subckt w] [field $subckt l] [field $subckt name]
} -result {{0.42 0.42 0.42 0.42 0.42} {0.15 0.15 0.15 0.15 0.15} {XM1 XM2 XM3 XM4 MM5}}

test reader-units-2 {keywords in upper case, spaces around =} -body {
    set subckt [loom::reader::read_subckt [netlist accept_units]]
    list [dict get $subckt name] [dict get [device $subckt MM5] type]
} -result {ex_units_1 pfet}

test reader-continuation-1 {continued port list and device lines} -body {
    set subckt [loom::reader::read_subckt [netlist accept_continuation]]
    list [dict get $subckt ports] [field $subckt line] [field $subckt w] \
        [field $subckt l] [field $subckt model]
} -result {{A Y VGND VNB VPB VPWR} {6 11} {0.42 0.58} {0.15 0.15} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}}

test reader-nf-m-1 {nf and m are read, defaults are 1} -body {
    set subckt [loom::reader::read_subckt [netlist accept_nf_m]]
    list [field $subckt w] [field $subckt nf] [field $subckt m]
} -result {{0.84 0.58 0.425} {2 1 1} {1 3 2}}

test reader-least-1 {W = 0.42 um and L = 0.15 um exactly} -body {
    set subckt [loom::reader::read_subckt [netlist accept_least]]
    list [field $subckt w] [field $subckt l]
} -result {{0.42 0.42} {0.15 0.15}}

test reader-least-2 {W = 0.425 um} -body {
    field [loom::reader::read_subckt [netlist accept_w_0425]] w
} -result {0.425 0.425}

test reader-options-1 {a lower least finger admits W = 0.415 um} -body {
    set subckt [loom::reader::read_subckt [netlist reject_w_0415] {least 0.36}]
    field $subckt w
} -result {0.42 0.415}

test reader-options-2 {a larger least length rejects L = 0.15 um} -body {
    loom::reader::read_subckt [netlist accept_least] {lmin 0.18}
} -returnCodes error -match glob -result "*accept_least.spice:3: *0.15*"

test reader-options-3 {an unknown option} -body {
    loom::reader::read_subckt [netlist accept_least] {wmin 0.42}
} -returnCodes error -match glob -result "*unknown reader option wmin*"

test reader-options-4 {limits without largest} -body {
    loom::reader::read_subckt [netlist accept_least] {limits {nfet 0.63 pfet 0.985}}
} -returnCodes error -match glob -result "*limits and largest*together*"

test reader-options-5 {a finger limit off the 0.005 um grid} -body {
    loom::reader::read_subckt [netlist accept_least] \
        {limits {nfet 0.631 pfet 0.985} largest 16}
} -returnCodes error -match glob -result "*nfet limit 0.631*0.005 um grid*"

test reader-options-6 {a largest count that is not a number} -body {
    loom::reader::read_subckt [netlist accept_least] \
        {limits {nfet 0.63 pfet 0.985} largest 1x6}
} -returnCodes error -match glob -result "*largest: 1x6 is not a positive integer*"

test reader-options-7 {no finger limit for the device type} -body {
    loom::reader::read_subckt [netlist accept_least] {limits {pfet 0.985} largest 16}
} -returnCodes error -match glob -result "*accept_least.spice:3: device XM1: no finger limit for nfet"

# ----------------------------------------------------------------------------
# Largest device and the nfet hole
# ----------------------------------------------------------------------------

test reader-largest-1 {16 fingers: 10.08 um nfet, 15.76 um pfet, 5.04 um with m = 2} -body {
    set subckt [loom::reader::read_subckt [netlist accept_largest] $limited]
    list [field $subckt w] [field $subckt nf] [field $subckt m]
} -result {{10.08 15.76 5.04 7.14} {1 1 1 16} {1 1 2 1}}

test reader-largest-2 {without limits and largest no width is too large} -body {
    set subckt [loom::reader::read_subckt [netlist reject_largest_nfet]]
    field $subckt w
} -result {10.08 10.085}

test reader-largest-3 {the kit's units read as um without limits} -body {
    set subckt [loom::reader::read_subckt [netlist reject_kit_units]]
    list [field $subckt w] [field $subckt l]
} -result {{1.0 650000.0} {0.15 150000.0}}

test reader-largest-4 {1e30 um without limits is out of range, not a Tcl error} -body {
    loom::reader::read_subckt [netlist reject_w_1e30]
} -returnCodes error -result "[netlist reject_w_1e30]:3: device XM1: w=1e30 is out of range"

test reader-hole-1 {the edges of the nfet hole, pfets across it, 0.70 um with m = 2} -body {
    set subckt [loom::reader::read_subckt [netlist accept_hole_edges] $limited]
    list [field $subckt w] [field $subckt type] [field $subckt m]
} -result {{0.63 0.84 0.7 0.99 0.7} {nfet nfet pfet pfet nfet} {1 1 1 1 2}}

test reader-hole-2 {0.70 um nfet without limits is read} -body {
    field [loom::reader::read_subckt [netlist reject_hole]] w
} -result {0.84 0.7}

# Messages in full for the cases that the limits stop
foreach {case message} {
    reject_largest_nfet
    {4: device XM2: W = 10.085 um needs 17 fingers at the 0.63 um nfet limit, more than the 16 of the largest device (10.08 um)}
    reject_largest_pfet
    {4: device XM2: W = 15.765 um needs 17 fingers at the 0.985 um pfet limit, more than the 16 of the largest device (15.76 um)}
    reject_largest_m
    {4: device XM2: W = 5.045 um with m = 2, 10.09 um in all, needs 17 fingers at the 0.63 um nfet limit, more than the 16 of the largest device (10.08 um)}
    reject_largest_nf
    {3: device XM1: the 17 fingers of nf = 17 are more than the 16 of the largest device}
    reject_kit_units
    {4: device XM2: W = 650000.00 um needs 1031747 fingers at the 0.63 um nfet limit, more than the 16 of the largest device (10.08 um)}
    reject_w_1e9
    {3: device XM1: W = 1000000000.00 um needs 1587301588 fingers at the 0.63 um nfet limit, more than the 16 of the largest device (10.08 um)}
    reject_w_1e30
    {3: device XM1: W = 1e+30 um needs 1.02e+30 fingers at the 0.985 um pfet limit, more than the 16 of the largest device (15.76 um)}
    reject_w_1e999
    {3: device XM1: w=1e999 is out of range}
    reject_hole
    {4: device XM3: W = 0.70 um lies in the hole between 0.63 and 0.84 um: one finger exceeds the 0.63 um limit and two fingers would be 0.35 um, below the least finger of 0.42 um}
    reject_hole_0635
    {4: device XM2: W = 0.635 um lies in the hole between 0.63 and 0.84 um: one finger exceeds the 0.63 um limit and two fingers would be 0.32 and 0.315 um, below the least finger of 0.42 um}
} {
    test reader-limits-$case "$case stops with the file and line" -body {
        loom::reader::read_subckt [netlist $case] $limited
    } -returnCodes error -result "[netlist $case]:$message"
}

# The checks that stood before the limits still come first
test reader-limits-least {W/nf below the least finger under limits} -body {
    loom::reader::read_subckt [netlist reject_nf_finger] $limited
} -returnCodes error -match glob -result "[netlist reject_nf_finger]:3: *XM1*0.415*0.42*"

# ----------------------------------------------------------------------------
# Rejected netlists
# ----------------------------------------------------------------------------

# Each case gives the file and the line where the offending statement starts.
foreach {case line pattern} {
    reject_garbled        5  {*XM2*4 nets*}
    reject_value          4  {*XM2*w=0.4x2*}
    reject_parameter      3  {*XM1*unknown parameter ad*}
    reject_model          4  {*XM2*unknown model sky130_fd_pr__pfet_01v8*}
    reject_no_ends        5  {*no .ends*}
    reject_w_0415         4  {*XM2*0.415*0.42*}
    reject_nf_finger      3  {*XM1*0.415*0.42*}
    reject_l_014          4  {*XM2*0.14*0.15*}
    reject_repeated       5  {*xm1*line 3*}
    reject_nfet_body      3  {*nfet XM1*VPB*VNB*}
    reject_pfet_body      4  {*pfet XM2*VPWR*VPB*}
    reject_supplies       2  {*VPB*}
    reject_second_subckt  6  {*second .subckt*}
    reject_statement      4  {*R1*}
    reject_nf_zero        3  {*nf=0*positive integer*}
    reject_empty          2  {*no .subckt*}
} {
    test reader-$case "$case stops at line $line" -body {
        loom::reader::read_subckt [netlist $case]
    } -returnCodes error -match glob \
      -result "[netlist $case]:$line: $pattern"
}

test reader-missing-1 {a missing file} -body {
    loom::reader::read_subckt [netlist no_such_netlist]
} -returnCodes error -match glob -result "*no_such_netlist.spice:0: cannot open*"

# ----------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
