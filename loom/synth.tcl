# ============================================================================
# synth.tcl                     Magic batch run for one cell
# ============================================================================

# Run as: CELL=name magic -dnull -noconsole -T <sky130A.tech> loom/synth.tcl
# from the project's root, with SOURCE and BUILD naming other folders than
# cells/ and build/. Nothing is written when synthesis stops.

set cell $::env(CELL)
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
set source [expr {[info exists ::env(SOURCE)] ? $::env(SOURCE) : "cells"}]
source template/sky130_hd.tcl
source loom/layout.tcl
source loom/paint.tcl
source loom/views.tcl

if {[catch {loom::synthesise $::template $source/$cell.spice [file join $build run $cell]} layout]} {
    puts stderr "loom: $cell: $layout"
    exit 1
}
foreach trial [dict get $layout trials] {
    puts [loom::trial_line $trial]
}
foreach site [dict get $layout single] {
    puts [format "cuts: one cut on the %s row at x = %.3f um (%s): %s" \
        [dict get $site row] [expr {[dict get $site x] / 200.0}] [dict get $site net] [dict get $site reason]]
}
foreach single [dict get $layout singles] {
    puts [loom::single_line $single]
}
file mkdir [file join $build cuts]
set channel [open [file join $build cuts $cell.cuts] w]
puts $channel [loom::single_list $cell [dict get $layout singles]]
close $channel

# Magic's interpreter has no clock command, so the steps are timed by time
set paint [lindex [time {
    loom::paint::cell $::template $cell [dict get $layout ports] [dict get $layout classes] \
        [dict get $layout shapes] [dict get $layout pins] [dict get $layout width] \
        [dict get $layout height]
}] 0]
set views [lindex [time {loom::views::write $cell $build}] 0]

set calls 0
set rlimit 0
set seconds 0.0
set steps [dict create build 0.0 write 0.0 solve 0.0 read 0.0]
foreach trial [dict get $layout trials] {
    foreach answer [dict get $trial answers] {
        incr calls
        incr rlimit [dict get $answer rlimit]
        set seconds [expr {$seconds + [dict get $answer seconds]}]
        dict for {step spent} $steps {
            dict set steps $step [expr {$spent + [dict get $answer $step]}]
        }
    }
}
set sites [dict values [dict get $layout sites]]
puts [format "loom: %-14s width %.2f um (compacted %.2f um, %d sites added), %d fingers, %d breaks, %d single-cut contacts, %d single gate contacts and vias, %d solver calls, rlimit %d, solver %.1f s, build %.1f s, write %.1f s, solve %.1f s, read %.1f s, paint %.1f s, views %.1f s" \
    $cell [expr {[dict get $layout width] / 200.0}] [expr {[dict get $layout compacted] / 200.0}] \
    [expr {[llength $sites] ? [tcl::mathop::+ {*}$sites] : 0}] [llength [dict get $layout fingers]] \
    [dict get $layout breaks] [llength [dict get $layout single]] [llength [dict get $layout singles]] \
    $calls $rlimit $seconds {*}[dict values $steps] [expr {$paint / 1e6}] [expr {$views / 1e6}]]
exit 0
