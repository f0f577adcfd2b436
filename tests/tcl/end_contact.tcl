# ============================================================================
# end_contact.tcl               End gate contact above the kit's height
# ============================================================================

# Run as: tclsh tests/tcl/end_contact.tcl CELL.mag
# Passes when the leftmost or rightmost gate licon of the layout lies above
# the kit's licon (top at 1.245 um), so that it needs a psdm notch, and
# prints its place and its distance from the nearer cell edge.

namespace eval end_contact {}

# Gate licons of a .mag as {x0 y0 x1 y1} in its internal units, and its
# width from FIXED_BBOX
proc end_contact::read_mag {path} {
    if {![file readable $path]} {error "end_contact: no layout $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[lindex [split $text \n] 0] ne "magic" || ![regexp {magscale 1 2} $text]} {
        error "end_contact: $path is not a Magic layout at magscale 1 2"
    }
    if {![regexp {string FIXED_BBOX 0 0 (\d+) (\d+)} $text -> width height]} {
        error "end_contact: $path has no FIXED_BBOX"
    }
    set licons {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer ne "polycont" || ![string match rect* $line]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            error "end_contact: unparsed line in $path: $line"
        }
        lappend licons [list $x0 $y0 $x1 $y1]
    }
    if {$licons eq ""} {error "end_contact: $path has no gate licon"}
    return [list $width $licons]
}

# The end licon that stands above kitTop (internal units), as {x0 y0 x1 y1
# edge}, or an error naming both end licons
proc end_contact::high_end {width licons kitTop} {
    set sorted [lsort -integer -index 0 $licons]
    set ends [list [lindex $sorted 0] [lindex $sorted end]]
    foreach licon $ends {
        lassign $licon x0 y0 x1 y1
        if {$y1 > $kitTop} {
            return [list {*}$licon [expr {min($x0 + $x1, 2 * $width - $x0 - $x1) / 2}]]
        }
    }
    error "end_contact: neither end licon ([join $ends {, }]) stands above the kit's licon top"
}

if {[info exists argv0] && [file tail $argv0] eq "end_contact.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tests/tcl/end_contact.tcl CELL.mag"
        exit 2
    }
    if {[catch {
        lassign [end_contact::read_mag [lindex $argv 0]] width licons
        lassign [end_contact::high_end $width $licons 249] x0 y0 x1 y1 edge
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "end_contact: licon centred at x = %.3f um, y = %.3f um, %.3f um from the cell edge" \
        [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}] [expr {$edge / 200.0}]]
}
