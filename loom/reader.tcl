# ============================================================================
# reader.tcl                    SPICE subcircuit reader
# ============================================================================

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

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

# Lengths come back in um as a double. A bare number is in um.
proc loom::reader::Value {where device key text} {
    set pattern {^\+?((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    set scales {"" 1.0 u 1.0 um 1.0 n 0.001 nm 0.001}
    if {![regexp $pattern $text -> number suffix]
            || ![dict exists $scales [string tolower $suffix]]} {
        error "$where: device $device: cannot read $key=$text"
    }
    scan $number %g value
    set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    if {$value > 1.7976931348623157e308} {
        error "$where: device $device: $key=$text is out of range"
    }
    return $value
}

# Grid units of 0.005 um. The bound keeps round() away from bignums.
proc loom::reader::Units {where device key value text} {
    if {$value * 200 > 1e18} {
        error "$where: device $device: $key=$text is out of range"
    }
    return [expr {round($value * 200)}]
}

proc loom::reader::Count {where device key text} {
    if {![regexp {^\+?[0-9]+$} $text] || [scan $text %d value] != 1
            || $value < 1} {
        error "$where: device $device: $key=$text is not a positive integer"
    }
    if {$value > 2147483647} {
        error "$where: device $device: $key=$text is out of range"
    }
    return $value
}

# Prints um with no float residue and at least the given number of decimals
proc loom::reader::Fixed {value decimals} {
    return [loom::geometry::decimals $value $decimals]
}

# Prints grid units as um, keeping one decimal at least so that a caller's
# expr never falls into integer division.
proc loom::reader::Format {units} {
    return [Fixed [expr {$units / 200.0}] 1]
}

# Widths in um for messages, with two decimals (0.70), and in exponent
# form once they are absurd (1e+30)
proc loom::reader::Um {value} {
    if {$value >= 1e12} {
        return [format %.6g $value]
    }
    return [Fixed $value 2]
}

proc loom::reader::Words {count} {
    set words {one two three four five six seven eight nine}
    if {$count >= 1 && $count <= 9} {
        return [lindex $words [expr {$count - 1}]]
    }
    return $count
}

# ----------------------------------------------------------------------------
# Finger messages
# ----------------------------------------------------------------------------

proc loom::reader::Parameters {nf m} {
    set parts {}
    if {$nf > 1} {
        lappend parts "nf = $nf"
    }
    if {$m > 1} {
        lappend parts "m = $m"
    }
    return [join $parts " and "]
}

proc loom::reader::TooWide {where name type w m limit largest} {
    set subject "W = [Um $w] um"
    if {$m > 1} {
        append subject " with m = $m, [Um [expr {$w * $m}]] um in all,"
    }
    set count [expr {ceil($w * $m / $limit - 1e-9)}]
    if {$count < 1e12} {
        set count [format %.0f $count]
    } else {
        set count [format %.3g $count]
    }
    error "$where: device $name: $subject needs $count fingers at the\
           [Um $limit] um $type limit, more than the $largest of the\
           largest device ([Um [expr {$largest * $limit}]] um)"
}

# The same text as folding gives, with widths in grid units
proc loom::reader::Narrow {where name w nf m wanted count limit least} {
    set total [expr {$w * $m}]
    set base  [expr {$total / $count}]
    set widths [Um [expr {$base / 200.0}]]
    if {$total % $count} {
        set widths "[Um [expr {($base + 1) / 200.0}]] and $widths"
    }
    set subject "W = [Um [expr {$w / 200.0}]] um"

    if {$wanted > $nf * $m} {
        if {$m > 1} {
            append subject " with m = $m, [Um [expr {$total / 200.0}]] um in all,"
        }
        set fewer [expr {$count - 1}]
        set exceed [expr {$fewer == 1 ? "finger exceeds" : "fingers exceed"}]
        error "$where: device $name: $subject lies in the hole between\
               [Um [expr {$fewer * $limit}]] and [Um [expr {$count * $least}]] um:\
               [Words $fewer] $exceed the [Um $limit] um limit and\
               [Words $count] fingers would be $widths um, below the least\
               finger of [Um $least] um"
    }
    set parameters [Parameters $nf $m]
    if {$parameters ne ""} {
        append subject " with $parameters"
    }
    set noun [expr {$count == 1 ? "finger" : "fingers"}]
    error "$where: device $name: $subject makes [Words $count] $noun of\
           $widths um, below the least finger of [Um $least] um"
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
    set texts {}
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
            dict set values $key [Value $where $name $key $value]
            dict set texts $key $value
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

    # Body
    if {$body ne [dict get $bodies $type]} {
        error "$where: $type $name has its body on $body, not on\
               [dict get $bodies $type]"
    }

    # Largest device, judged in um before the widths become integers
    set checked [dict exists $options largest]
    if {$checked} {
        set limits [dict get $options limits]
        if {![dict exists $limits $type]} {
            error "$where: device $name: no finger limit for $type"
        }
        set limit [dict get $limits $type]
        set largest [dict get $options largest]
        if {$w * $m > $largest * $limit + 0.0025} {
            TooWide $where $name $type $w $m $limit $largest
        }
    }
    set w [Units $where $name w $w [dict get $texts w]]
    set l [Units $where $name l $l [dict get $texts l]]

    # Least finger and length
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

    # Fingers as folding will draw them, in grid units
    if {$checked} {
        set step   [expr {round($limit * 200)}]
        set total  [expr {$w * $m}]
        set wanted [expr {($total + $step - 1) / $step}]
        set count  [expr {max($nf * $m, $wanted)}]
        if {$count > $largest} {
            if {$wanted >= $nf * $m} {
                TooWide $where $name $type [expr {$w / 200.0}] $m $limit $largest
            }
            error "$where: device $name: the $count fingers of\
                   [Parameters $nf $m] are more than the $largest of the\
                   largest device"
        }
        if {$total / $count / 200.0 < $least - 1e-9} {
            Narrow $where $name $w $nf $m $wanted $count $limit $least
        }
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
        if {$key ni {least lmin limits largest}} {
            error "unknown reader option $key"
        }
    }

    # Finger limits and the largest count come together or not at all
    if {[dict exists $options limits] != [dict exists $options largest]} {
        error "reader options limits and largest must be given together"
    }
    if {[dict exists $options limits]} {
        if {[catch {dict size [dict get $options limits]}]} {
            error "reader option limits is not a dict of finger limits"
        }
        dict for {type limit} [dict get $options limits] {
            if {![string is double -strict $limit] || !($limit > 0 && $limit < 1e6)
                    || abs($limit * 200 - round($limit * 200)) > 1e-6} {
                error "reader option limits: $type limit $limit is not a\
                       positive width on the 0.005 um grid"
            }
        }
        set largest [dict get $options largest]
        if {![string is integer -strict $largest] || $largest < 1} {
            error "reader option largest: $largest is not a positive integer"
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
