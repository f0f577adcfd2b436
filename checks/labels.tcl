# ============================================================================
# labels.tcl                    Body labels of every drawn cell
# ============================================================================

# Run as: tclsh checks/labels.tcl PENDING MAG_FOLDER CELL ...
# signoff matches an unlabelled well to VPB or VNB, so a cell that lost its
# body label would still pass lvs. Every cell must carry VPB as a port on
# nwell and VNB as a port on pwell.

proc body_labels {path} {
    if {![file exists $path]} {
        return [list "no layout $path"]
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set found [dict create]
    set index 0
    foreach line $lines {
        incr index
        if {[llength $line] < 7 || [lindex $line 0] ni {rlabel flabel}} continue
        set next [lindex $lines $index]
        if {[lindex $next 0] ne "port"} continue
        dict set found [lindex $line end] [lindex $line 1]
    }

    set faults {}
    foreach {port layer} {VPB nwell VNB pwell} {
        if {![dict exists $found $port]} {
            lappend faults "$port has no port label"
        } elseif {[dict get $found $port] ne $layer} {
            lappend faults "$port is labelled on [dict get $found $port], not $layer"
        }
    }
    return $faults
}

# Rows miss:labels:CELL of the pending list name the cells whose failure is
# known; such a cell is reported as a listed miss, and a listed cell that
# passes is a stale row, which fails.
proc listed_misses {path} {
    set handle [open $path]
    set misses {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^miss:labels:(\S+)} $line -> cell]} {lappend misses $cell}
    }
    close $handle
    return $misses
}

if {[info exists argv0] && [file tail $argv0] eq "labels.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh checks/labels.tcl PENDING MAG_FOLDER CELL ..."
        exit 2
    }
    set misses [listed_misses [lindex $argv 0]]
    set failed 0
    foreach cell [lrange $argv 2 end] {
        set faults [body_labels [file join [lindex $argv 1] $cell.mag]]
        set listed [expr {$cell in $misses}]
        if {$faults eq "" && !$listed} {
            puts "labels: $cell: VPB on nwell, VNB on pwell"
        } elseif {$faults eq ""} {
            puts "labels: $cell: passes, so its row miss:labels:$cell must be removed"
            set failed 1
        } elseif {$listed} {
            puts "labels: $cell: listed miss: [join $faults {; }]"
        } else {
            puts "labels: $cell: [join $faults {; }]"
            set failed 1
        }
    }
    exit $failed
}
