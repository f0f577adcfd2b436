# ============================================================================
# prove.tcl                     Decides the width one site past compaction
# ============================================================================

# Run as: tclsh loom/prove.tcl NETLIST FOLDER, from the project's root.
# Places the cell as the synthesiser does and routes every placement of the
# tight compaction with one site added that has the next width, with every
# gate contact site, at the template's rlimit (loom::prove_next). Prints a
# line for every placement tried and a last line with the outcome: proved
# unroutable, routes, or undecided with its reason. Exits 1 when the width
# is undecided, because an undecided proof is never a pass, and 2 when the
# run itself fails.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh loom/prove.tcl NETLIST FOLDER"
    exit 2
}
lassign $argv path folder
source template/sky130_hd.tcl
source loom/layout.tcl

if {[catch {
    set prepared [loom::prepare $::template $path]
    set placer [lindex [dict get $prepared placers] 0]
    set name [dict get $prepared name]
    set first [{*}$placer {}]
    set proof [loom::prove_next $::template $placer [dict get $prepared classes] $folder $name]
} message]} {
    puts stderr "prove: $path: $message"
    exit 2
}
foreach trial [dict get $proof trials] {
    puts [loom::trial_line $trial]
}
set width [expr {[dict get $proof width] / 200.0}]
set compacted [expr {[dict get $first width] / 200.0}]
switch -- [dict get $proof outcome] {
    proved {
        puts [format "prove: %s width %.2f um (tight compacted %.2f um): proved unroutable, every one of its %d placements unsat" \
            $name $width $compacted [llength [dict get $proof trials]]]
    }
    routes {
        puts [format "prove: %s width %.2f um (tight compacted %.2f um): routes" $name $width $compacted]
    }
    default {
        puts [format "prove: %s width %.2f um (tight compacted %.2f um): undecided, %s" \
            $name $width $compacted [dict get $proof reason]]
        exit 1
    }
}
exit 0
