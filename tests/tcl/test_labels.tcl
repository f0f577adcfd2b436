# ============================================================================
# test_labels.tcl               Tests of the body label check
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases labels]
source [file join $here .. .. checks labels.tcl]

test labels-good {both body labels as ports on their wells pass} -body {
    body_labels [file join $cases good.mag]
} -result {}

test labels-no-vpb {a missing VPB label fails} -body {
    body_labels [file join $cases no_vpb.mag]
} -result {{VPB has no port label}}

test labels-wrong-layer {VNB on metal1 fails} -body {
    body_labels [file join $cases vnb_on_metal1.mag]
} -result {{VNB is labelled on metal1, not pwell}}

test labels-not-port {a label that is not a port fails} -body {
    body_labels [file join $cases vpb_not_port.mag]
} -result {{VPB has no port label}}

test labels-missing-file {a missing layout fails} -body {
    llength [body_labels [file join $cases none.mag]]
} -result 1

proc run {args} {
    set script [file join $::here .. .. checks labels.tcl]
    set status [catch {exec tclsh $script {*}$args} output]
    return [list $status [lindex [split $output \n] 0]]
}

set pending [file join [makeDirectory labels] pending]
set handle [open $pending w]
puts $handle "miss:labels:no_vpb           fixture without its VPB label"
puts $handle "miss:labels:good             stale row of a cell that passes"
close $handle

test labels-run-1 {a listed cell that fails is a listed miss} -body {
    run $pending $cases no_vpb
} -result {0 {labels: no_vpb: listed miss: VPB has no port label}}

test labels-run-2 {a listed cell that passes is a stale row and fails} -body {
    lindex [run $pending $cases good] 0
} -result 1

test labels-run-3 {an unlisted failing cell fails} -body {
    lindex [run $pending $cases vnb_on_metal1] 0
} -result 1

test labels-run-4 {a missing pending list fails} -body {
    lindex [run [file join $cases none] $cases good] 0
} -result 1

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {exit 1}
