# ============================================================================
# reader.tcl                    SPICE subcircuit reader
# ============================================================================

namespace eval loom::reader {
    namespace export read_subckt
}

# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

# Returns {statements last}, each statement {line text}, with comments
# dropped and continuation lines joined to the statement they continue.
proc loom::reader::Statements {path} {
    if {[catch {open $path r} channel]} {
        error "$path:0: cannot open the netlist ($channel)"
    }
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    set statements {}
    set number 0
    foreach line $lines {
        incr number
        regsub {[$;].*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            set joined "[lindex $statements end 1] [string range $line 1 end]"
            lset statements end 1 $joined
            continue
        }
        lappend statements [list $number $line]
    }
    return [list $statements $number]
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

# Lengths come back in units of the 0.005 um grid. A bare number is in um.
proc loom::reader::Grid {where device key text} {
    set pattern {^\+?((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    set scales {"" 1.0 u 1.0 um 1.0 n 0.001 nm 0.001}
    if {![regexp $pattern $text -> number suffix]
            || ![dict exists $scales [string tolower $suffix]]} {
        error "$where: device $device: cannot read $key=$text"
    }
    scan $number %g value
    return [expr {round($value * [dict get $scales [string tolower $suffix]] * 200)}]
}

proc loom::reader::Count {where device key text} {
    if {![regexp {^\+?[0-9]+$} $text] || [scan $text %d value] != 1
            || $value < 1} {
        error "$where: device $device: $key=$text is not a positive integer"
    }
    return $value
}

# Prints grid units as um with no float residue, keeping one decimal at
# least so that a caller's expr never falls into integer division.
proc loom::reader::Format {units} {
    set text [format %.3f [expr {$units / 200.0}]]
    regsub {0+$} $text {} text
    if {[string index $text end] eq "."} {
        append text 0
    }
    return $text
}

# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

proc loom::reader::Header {where fields} {
    if {[llength $fields] < 2} {
        error "$where: .subckt without a name"
    }
    set ports [lrange $fields 2 end]
    foreach port $ports {
        if {[string first = $port] >= 0} {
            error "$where: parameter $port on the .subckt line is not supported"
        }
        if {[llength [lsearch -all -exact $ports $port]] > 1} {
            error "$where: port $port is listed twice"
        }
    }
    set missing {}
    foreach supply {VPWR VGND VPB VNB} {
        if {$supply ni $ports} {
            lappend missing $supply
        }
    }
    if {[llength $missing]} {
        error "$where: the port list lacks [join $missing {, }]"
    }
    return [list [lindex $fields 1] $ports]
}

proc loom::reader::Device {where text line options} {
    set models {
        sky130_fd_pr__nfet_01v8      nfet
        sky130_fd_pr__pfet_01v8_hvt  pfet
    }
    set bodies {nfet VNB pfet VPB}

    regsub -all {\s*=\s*} $text = text
    set fields [regexp -all -inline {\S+} $text]
    set name [lindex $fields 0]

    # Positional fields
    set split [lsearch -glob $fields *=*]
    if {$split < 0} {
        set split [llength $fields]
    }
    if {$split != 6} {
        error "$where: device $name: expected 5 fields (4 nets and a model)\
               before the parameters, found [expr {$split - 1}]"
    }
    lassign $fields name drain gate source body model
    set model [string tolower $model]
    if {![dict exists $models $model]} {
        error "$where: device $name: unknown model $model"
    }
    set type [dict get $models $model]

    # Parameters
    set values [dict create nf 1 m 1]
    set given {}
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=([^=]+)$} $field -> key value]} {
            error "$where: device $name: cannot read parameter '$field'"
        }
        set key [string tolower $key]
        if {$key ni {w l nf m}} {
            error "$where: device $name: unknown parameter $key"
        }
        if {$key in $given} {
            error "$where: device $name: parameter $key is given twice"
        }
        lappend given $key
        if {$key in {w l}} {
            dict set values $key [Grid $where $name $key $value]
        } else {
            dict set values $key [Count $where $name $key $value]
        }
    }
    foreach key {w l} {
        if {$key ni $given} {
            error "$where: device $name: parameter $key is missing"
        }
    }
    dict with values {}

    # Limits
    if {$body ne [dict get $bodies $type]} {
        error "$where: $type $name has its body on $body, not on\
               [dict get $bodies $type]"
    }
    set least [dict get $options least]
    if {$w / 200.0 / $nf < $least - 1e-9} {
        error "$where: device $name: finger width W/nf =\
               [format %.4g [expr {$w / 200.0 / $nf}]] um is below the\
               least finger of $least um"
    }
    set lmin [dict get $options lmin]
    if {$l / 200.0 < $lmin - 1e-9} {
        error "$where: device $name: L = [Format $l] um is below the\
               least length of $lmin um"
    }

    return [dict create name $name type $type model $model \
                d $drain g $gate s $source b $body \
                w [Format $w] l [Format $l] nf $nf m $m line $line]
}

# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------

proc loom::reader::read_subckt {path {options {least 0.42 lmin 0.15}}} {
    set options [dict merge {least 0.42 lmin 0.15} $options]
    foreach key [dict keys $options] {
        if {$key ni {least lmin}} {
            error "unknown reader option $key"
        }
    }
    lassign [Statements $path] statements last

    set state before
    set name {}
    set ports {}
    set devices {}
    set seen [dict create]
    foreach statement $statements {
        lassign $statement line text
        set where $path:$line
        set fields [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $fields 0]]

        # Outside the subcircuit only a second .subckt matters
        if {$state ne "inside"} {
            if {$keyword eq ".subckt"} {
                if {$state eq "after"} {
                    error "$where: second .subckt in the file"
                }
                lassign [Header $where $fields] name ports
                set start $line
                set state inside
            }
            continue
        }

        switch -glob -- $keyword {
            .subckt {
                error "$where: second .subckt inside .subckt $name"
            }
            .ends {
                if {[llength $fields] > 2
                        || ([llength $fields] == 2 && [lindex $fields 1] ne $name)} {
                    error "$where: '$text' does not close .subckt $name"
                }
                if {![llength $devices]} {
                    error "$where: .subckt $name has no devices"
                }
                set state after
            }
            x* - m* {
                set device [Device $where $text $line $options]
                set key [string tolower [dict get $device name]]
                if {[dict exists $seen $key]} {
                    error "$where: device [dict get $device name] repeats the\
                           name used on line [dict get $seen $key]"
                }
                dict set seen $key $line
                lappend devices $device
            }
            default {
                error "$where: '[lindex $fields 0]' is not a device\
                       (only X and M lines may stand in a subcircuit)"
            }
        }
    }

    if {$state eq "before"} {
        error "$path:$last: no .subckt in the file"
    }
    if {$state eq "inside"} {
        error "$path:$last: .subckt $name (line $start) has no .ends"
    }
    return [dict create name $name ports $ports file $path devices $devices]
}
