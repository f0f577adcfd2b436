# ============================================================================
# test_reader.tcl               Tests of the SPICE subcircuit reader
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. loom reader.tcl]
set cases [file join $here .. cases netlists]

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
