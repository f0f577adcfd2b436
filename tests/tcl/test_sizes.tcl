# ============================================================================
# test_sizes.tcl                Tests of the device size check
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. checks sizes.tcl]

# fixtures go to a folder of their own, not the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] test-sizes-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc device {kind w l} {
    dict create name X1 kind $kind w $w l $l
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test sizes-nfet-1 {an nfet under areaid.standardc holds 0.36 um and not 0.355 um} -body {
    list [sizes::faults [list [device nfet 0.36 0.15]] 1 cell] \
        [sizes::faults [list [device nfet 0.355 0.15]] 1 cell]
} -result {{} {{cell X1 nfet: w 0.355 um under 0.36 um}}}

test sizes-nfet-2 {an nfet elsewhere holds 0.42 um and not 0.415 um} -body {
    list [sizes::faults [list [device nfet 0.42 0.15]] 0 cell] \
        [sizes::faults [list [device nfet 0.415 0.15]] 0 cell]
} -result {{} {{cell X1 nfet: w 0.415 um under 0.42 um}}}

test sizes-pfet-1 {a pfet keeps 0.42 um under areaid.standardc too} -body {
    list [sizes::faults [list [device pfet 0.42 0.15]] 1 cell] \
        [sizes::faults [list [device pfet 0.415 0.15]] 1 cell]
} -result {{} {{cell X1 pfet: w 0.415 um under 0.42 um}}}

test sizes-length-1 {a device holds 0.15 um long and not 0.145 um} -body {
    list [sizes::faults [list [device pfet 0.5 0.15]] 0 cell] \
        [sizes::faults [list [device nfet 0.5 0.145]] 0 cell]
} -result {{} {{cell X1 nfet: l 0.145 um under 0.15 um}}}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

proc netlist {text} {
    set path [makeFile $text sizes-[incr ::count].spice]
    return $path
}

test sizes-read-1 {devices are read in um, with a u suffix or in metres, across continuation lines} -body {
    set path [netlist ".subckt c A Y VGND VPWR\nX1 Y A VGND VGND sky130_fd_pr__nfet_01v8\n+ w=0.42u l=0.15\nM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=6.3e-07 l=1.5e-07\nC1 Y 0 1f\n.ends\n"]
    lmap device [sizes::devices $path] {
        list [dict get $device kind] [format %.3f [dict get $device w]] [format %.3f [dict get $device l]]
    }
} -result {{nfet 0.420 0.150} {pfet 0.630 0.150}}

test sizes-read-2 {a garbled line fails} -body {
    sizes::devices [netlist ".subckt c A Y\nQ1 Y A B npn\n.ends\n"]
} -returnCodes error -match glob -result {sizes: *line 2: unparsed line 'Q1 Y A B npn'}

test sizes-read-3 {a transistor with no width fails} -body {
    sizes::devices [netlist ".subckt c A Y\nX1 Y A 0 0 sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n"]
} -returnCodes error -match glob -result {sizes: *line 2: a device with no w or l}

test sizes-read-4 {a missing netlist fails} -body {
    sizes::devices [file join [temporaryDirectory] nosuch.spice]
} -returnCodes error -match glob -result {sizes: no netlist *nosuch.spice}

test sizes-read-5 {a netlist with no transistor fails} -body {
    sizes::devices [netlist ".subckt c A Y\nC1 A Y 1f\n.ends\n"]
} -returnCodes error -match glob -result {sizes: * holds no transistor}

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

# A GDS of one structure with the given boxes, as {layer datatype x0 y0 x1
# y1} in nm, with a database unit of 1 nm
proc gds {boxes} {
    set record {{type kind body} {
        binary format Sucuca* [expr {4 + [string length $body]}] $type $kind $body
    }}
    set data [apply $record 0 2 [binary format S 600]]
    append data [apply $record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [apply $record 2 6 "LIB\0"]
    append data [apply $record 3 5 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A53]]
    append data [apply $record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [apply $record 6 6 "TOP\0"]
    foreach box $boxes {
        lassign $box layer datatype x0 y0 x1 y1
        append data [apply $record 8 0 ""]
        append data [apply $record 13 2 [binary format S $layer]]
        append data [apply $record 14 2 [binary format S $datatype]]
        append data [apply $record 16 3 [binary format I10 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]]
        append data [apply $record 17 0 ""]
    }
    append data [apply $record 7 0 ""] [apply $record 4 0 ""]
    set path [file join [temporaryDirectory] sizes-[incr ::count].gds]
    set chan [open $path wb]
    puts -nonewline $chan $data
    close $chan
    return $path
}

test sizes-gds-1 {areaid.standardc over the whole boundary counts, in um} -body {
    set path [gds {{235 4 0 0 1380 2720} {81 4 0 0 1380 2720}}]
    set box [lindex [dict get [sizes::gds_boxes $path] {235 4}] 0]
    list [sizes::standard_cell $path] [lmap value $box {format %.3f $value}]
} -result {1 {0.000 0.000 1.380 2.720}}

test sizes-gds-2 {areaid.standardc short of the boundary, or none, does not count} -body {
    list [sizes::standard_cell [gds {{235 4 0 0 1380 2720} {81 4 0 0 1380 2700}}]] \
        [sizes::standard_cell [gds {{235 4 0 0 1380 2720}}]]
} -result {0 0}

test sizes-gds-3 {a GDS with no boundary fails} -body {
    sizes::standard_cell [gds {{81 4 0 0 1380 2720}}]
} -returnCodes error -match glob -result {sizes: * has no cell boundary}

test sizes-gds-4 {a truncated GDS fails} -body {
    set path [gds {{235 4 0 0 1380 2720}}]
    set chan [open $path rb]
    set data [read $chan]
    close $chan
    set chan [open $path wb]
    puts -nonewline $chan [string range $data 0 end-30]
    close $chan
    sizes::gds_boxes $path
} -returnCodes error -match glob -result {sizes: *: a broken record at byte *}

test sizes-gds-5 {a missing GDS fails} -body {
    sizes::gds_boxes [file join [temporaryDirectory] nosuch.gds]
} -returnCodes error -match glob -result {sizes: no GDS *nosuch.gds}

foreach path [glob -nocomplain [file join $scratch *.gds]] {file delete $path}
cleanupTests
file delete -force $scratch
