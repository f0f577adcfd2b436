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

if {[catch {loom::synthesise $::template $source/$cell.spice} layout]} {
    puts stderr "loom: $cell: $layout"
    exit 1
}
loom::paint::cell $::template $cell [dict get $layout ports] [dict get $layout classes] \
    [dict get $layout shapes] [dict get $layout pins] [dict get $layout width] \
    [dict get $layout height]
loom::views::write $cell $build

puts [format "loom: %-14s width %.2f um, %d fingers, %d breaks, %d routing passes, %d widenings (%.2f um), %d added sites" \
    $cell [expr {[dict get $layout width] / 200.0}] [llength [dict get $layout fingers]] \
    [dict get $layout breaks] [dict get $layout passes] [dict get $layout widenings] \
    [expr {[dict get $layout widened] / 200.0}] [dict get $layout growth]]
exit 0
