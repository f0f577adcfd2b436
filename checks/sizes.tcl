# ============================================================================
# sizes.tcl                     Device sizes of schematics and extractions
# ============================================================================

# Run as: tclsh checks/sizes.tcl REPORT SOURCE BUILD CELL ..., from the
# project's root, for cells/ and build/ or a routing case's folders. Reads
# SOURCE/CELL.spice, BUILD/pex/CELL.spice and BUILD/gds/CELL.gds. An
# nfet under areaid.standardc may be 0.36 um wide and elsewhere 0.42 um, a
# pfet 0.42 um, and every device 0.15 um long (template device_limits). A
# cell counts as under areaid.standardc where that layer covers its
# boundary in the GDS. Exits 1 on a device under its limit and on a missing
# or unreadable input.

source [file join [file dirname [info script]] .. template sky130_hd.tcl]

namespace eval sizes {}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# A length in um: a plain number is taken in um, a u suffix too, and a
# value below 1e-3 in metres
proc sizes::microns {text where} {
    if {[regexp -nocase {^([0-9.eE+-]+)u$} $text -> number]} {set text $number}
    if {![string is double -strict $text]} {error "sizes: $where: '$text' is not a length"}
    if {$text < 1e-3} {return [expr {$text * 1e6}]}
    return $text
}

# The transistors of every subcircuit of a SPICE file, as dicts of name,
# model, w and l
proc sizes::devices {path} {
    if {![file exists $path]} {error "sizes: no netlist $path"}
    set chan [open $path]
    set text [read $chan]
    close $chan
    regsub -all {\n\+} $text " " text

    set models [dict values [dict get $::template models]]
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* $}} continue
        if {[string match -nocase .* $line]} continue
        set first [string toupper [string index $line 0]]
        if {$first ni {X M}} {
            if {$first in {C R}} continue
            error "sizes: $path line $number: unparsed line '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        set model ""
        set w ""
        set l ""
        foreach word $words {
            if {$word in $models} {set model $word}
            if {[regexp -nocase {^w=(.+)$} $word -> value]} {set w [microns $value "$path line $number"]}
            if {[regexp -nocase {^l=(.+)$} $word -> value]} {set l [microns $value "$path line $number"]}
        }
        if {$model eq ""} {
            if {$first eq "M"} {error "sizes: $path line $number: a device of no known model"}
            continue
        }
        if {$w eq "" || $l eq ""} {error "sizes: $path line $number: a device with no w or l"}
        set kind [expr {$model eq [dict get $::template models nfet] ? "nfet" : "pfet"}]
        lappend result [dict create name [lindex $words 0] kind $kind w $w l $l]
    }
    if {![llength $result]} {error "sizes: $path holds no transistor"}
    return $result
}

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

# An eight-byte GDS real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc sizes::gds_real {bytes} {
    binary scan $bytes cu sign
    binary scan $bytes Wu mantissa
    set exponent [expr {($sign & 0x7f) - 64}]
    set mantissa [expr {$mantissa & 0x00ffffffffffffff}]
    set value [expr {$mantissa / double(1 << 56) * pow(16, $exponent)}]
    return [expr {$sign & 0x80 ? -$value : $value}]
}

# Bounding boxes in um of the boundaries on each layer and datatype
proc sizes::gds_boxes {path} {
    if {![file exists $path]} {error "sizes: no GDS $path"}
    set chan [open $path rb]
    set data [read $chan]
    close $chan
    set boxes [dict create]
    set unit ""
    set at 0
    set size [string length $data]
    set element ""
    while {$at + 4 <= $size} {
        binary scan $data @${at}Sucucu length type kind
        if {$length < 4 || $at + $length > $size} {error "sizes: $path: a broken record at byte $at"}
        set body [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
        switch -- $type {
            3 {set unit [expr {[gds_real [string range $body 8 15]] * 1e6}]}
            8 {set element [dict create layer "" datatype ""]}
            13 {if {$element ne ""} {binary scan $body S layer; dict set element layer $layer}}
            14 {if {$element ne ""} {binary scan $body S datatype; dict set element datatype $datatype}}
            16 {
                if {$element ne ""} {
                    binary scan $body I* points
                    dict set element points $points
                }
            }
            17 {
                if {$element ne "" && [dict exists $element points]} {
                    set xs {}
                    set ys {}
                    foreach {x y} [dict get $element points] {
                        lappend xs $x
                        lappend ys $y
                    }
                    dict lappend boxes [list [dict get $element layer] [dict get $element datatype]] \
                        [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                }
                set element ""
            }
            4 break
        }
        incr at $length
    }
    if {$unit eq ""} {error "sizes: $path has no UNITS record"}
    dict for {key list} $boxes {
        dict set boxes $key [lmap box $list {lmap value $box {expr {$value * $unit}}}]
    }
    return $boxes
}

# Whether areaid.standardc (81/4) covers the cell boundary (235/4)
proc sizes::standard_cell {path} {
    set boxes [gds_boxes $path]
    if {![dict exists $boxes {235 4}]} {error "sizes: $path has no cell boundary"}
    if {![dict exists $boxes {81 4}]} {return 0}
    foreach {name list} [list boundary [dict get $boxes {235 4}] area [dict get $boxes {81 4}]] {
        set $name [list [tcl::mathfunc::min {*}[lmap box $list {lindex $box 0}]] \
            [tcl::mathfunc::min {*}[lmap box $list {lindex $box 1}]] \
            [tcl::mathfunc::max {*}[lmap box $list {lindex $box 2}]] \
            [tcl::mathfunc::max {*}[lmap box $list {lindex $box 3}]]]
    }
    lassign $boundary x0 y0 x1 y1
    lassign $area a0 b0 a1 b1
    return [expr {$a0 <= $x0 + 1e-6 && $b0 <= $y0 + 1e-6 && $a1 >= $x1 - 1e-6 && $b1 >= $y1 - 1e-6}]
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# Every device under its limit, as lines of the report
proc sizes::faults {devices standard source} {
    set limits [dict get $::template device_limits]
    set wide [dict get $limits [expr {$standard ? "nfet_w_standardc" : "nfet_w"}]]
    set faults {}
    foreach device $devices {
        dict with device {}
        set least [expr {$kind eq "nfet" ? $wide : [dict get $limits pfet_w]}]
        if {$w < $least - 1e-9} {
            lappend faults [format "%s %s %s: w %.3f um under %.2f um" $source $name $kind $w $least]
        }
        if {$l < [dict get $limits l] - 1e-9} {
            lappend faults [format "%s %s %s: l %.3f um under %.2f um" $source $name $kind $l [dict get $limits l]]
        }
    }
    return $faults
}

proc sizes::check {sourceFolder build cell} {
    set standard [standard_cell [file join $build gds $cell.gds]]
    set lines {}
    set faults {}
    foreach {source path} [list schematic [file join $sourceFolder $cell.spice] \
            extracted [file join $build pex $cell.spice]] {
        set devices [devices $path]
        set least [tcl::mathfunc::min {*}[lmap device $devices {dict get $device w}]]
        set shortest [tcl::mathfunc::min {*}[lmap device $devices {dict get $device l}]]
        lappend lines [format "%-14s %-10s %2d devices, least w %.3f um, least l %.3f um" \
            $cell $source [llength $devices] $least $shortest]
        lappend faults {*}[faults $devices $standard "$cell $source"]
    }
    return [list $standard $lines $faults]
}

if {[info exists argv0] && [file tail $argv0] eq "sizes.tcl"} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh checks/sizes.tcl REPORT SOURCE BUILD CELL ..."
        exit 2
    }
    lassign $argv report sourceFolder build
    set lines [list "# Device sizes, generated by checks/sizes.tcl (make check)" ""]
    set faults {}
    foreach cell [lrange $argv 3 end] {
        if {[catch {sizes::check $sourceFolder $build $cell} result]} {
            puts stderr $result
            exit 1
        }
        lassign $result standard cellLines cellFaults
        lappend lines "$cell: [expr {$standard ? "under areaid.standardc" : "not under areaid.standardc"}]" \
            {*}$cellLines
        lappend faults {*}$cellFaults
    }
    lappend lines "" {*}$faults [expr {[llength $faults] ? "sizes: [llength $faults] devices under their limits" : "sizes: every device within its limits"}]
    set chan [open $report w]
    puts $chan [join $lines \n]
    close $chan
    puts [lindex $lines end]
    if {[llength $faults]} {exit 1}
}
