# ============================================================================
# pin.tcl                       Characterisation of one input pin
# ============================================================================

# Run as: tclsh char/pin.tcl CELL CORNER PIN, from the project's root,
# with PDK_ROOT set. PIN "leakage" runs the operating point of every input
# state instead. Writes build/char/CORNER/CELL/PIN.result (a Tcl dict) and
# PIN.sp beside it, and exits 1 with the deck's name when a run fails.

source [file join [file dirname [info script]] config.tcl]
source [file join [file dirname [info script]] char.tcl]

# One worker: the side-state search of design-review finding R11, then the
# full tables of the states that it keeps
proc char::characterise_pin {cell corner pin folder} {
    set config [dict get $::char cells $cell]
    set functions [dict get $config functions]
    set corners [dict get $::char corners]
    if {![dict exists $corners $corner]} {error "char: no corner $corner"}
    set conditions [dict get $corners $corner]
    set vdd [dict get $conditions vdd]
    set netlist [file normalize [file join build extracted $cell.spice]]
    if {![file exists $netlist]} {error "char: no extracted netlist $netlist"}
    lassign [ports $netlist $cell $functions] ports inputs outputs
    if {$pin ne "leakage" && $pin ni $inputs} {error "char: $cell has no input $pin"}

    set models [file join $::env(PDK_ROOT) sky130A [dict get $::char models]]
    set deck [file join $folder $pin.sp]
    file mkdir $folder
    set chan [open $deck w]
    puts -nonewline $chan [deck $models $conditions $netlist $cell $ports $inputs $outputs]
    close $chan

    # ngspice runs in the pin's folder, where the models leave files, and
    # its .spiceinit there keeps it to one thread; more OpenMP threads in
    # each of several workers slowed them tenfold
    set chan [open [file join $folder .spiceinit] w]
    puts $chan "set num_threads=1"
    close $chan
    set root [pwd]
    set deck [file normalize $deck]
    cd $folder
    set spice [open_spice $deck]
    cd $root
    set result [dict create cell $cell corner $corner pin $pin transients 0]
    set started [clock milliseconds]
    if {$pin eq "leakage"} {
        dict set result leakage [leakage $spice $deck $inputs $vdd]
    } else {
        dict set result points [search $spice $deck $cell $inputs $functions $pin $vdd \
            [dict get $config drive] count]
        dict set result transients $count
    }
    close_spice $spice
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $result
}

# Supply current of every input state at its operating point
proc char::leakage {spice deck inputs vdd} {
    set values [dict create]
    foreach state [states $inputs] {
        set commands {}
        foreach {pin level} $state {
            set volts [expr {$level ? $vdd : 0}]
            set pin [string tolower $pin]
            lappend commands "alterparam lv_$pin=$volts" "alterparam mv_$pin=$volts"
        }
        lappend commands reset op "let i_leak = -i(vpwr)" {echo RESULT i_leak=$&i_leak}
        set values_of_state [parse [ask $spice $commands $deck] {i_leak} $deck]
        dict set values $state [expr {[dict get $values_of_state i_leak] * $vdd}]
    }
    return $values
}

# Runs the transients that the search asks for and returns every point run,
# keyed by side state and grid indices
proc char::search {spice deck cell inputs functions pin vdd drive countName} {
    upvar 1 $countName count
    set count 0
    set arcs [arcs $inputs $functions $pin]
    if {![llength $arcs]} {error "char: $cell: pin $pin moves no output"}
    set toggled [toggled $arcs]
    set last [expr {[llength [dict get $::char slews]] - 1}]
    set middle [expr {$last / 2}]
    set corners [list [list 0 0] [list $last $last]]
    set points [dict create]

    # the middle point and the two extreme ones of every state that a
    # search must choose from
    set searched {}
    foreach arc $arcs {
        if {[llength [dict get $arc states]] > 1} {
            foreach side [dict get $arc states] {
                if {$side ni $searched} {lappend searched $side}
            }
        }
    }
    foreach side $searched {
        foreach point [concat [list [list $middle $middle]] $corners] {
            run_point $spice $deck $pin $side [dict get $toggled $side] $point $vdd $drive points count
        }
    }

    # full tables of the slowest state at the middle point, and of each
    # other state that is slower at an extreme point
    set full {}
    foreach arc $arcs {
        set sides [dict get $arc states]
        if {[llength $sides] == 1} {
            set kept $sides
        } else {
            set kept {}
            foreach input {rise fall} {
                set tag [string tolower [dict get $arc output]_$input]
                set atMiddle [dict create]
                foreach side $sides {
                    dict set atMiddle $side [dict get $points $side [list $middle $middle] d_$tag]
                }
                set first [slowest $atMiddle]
                lappend kept $first
                foreach side $sides {
                    if {$side eq $first} continue
                    foreach point $corners {
                        if {[dict get $points $side $point d_$tag] > [dict get $points $first $point d_$tag]} {
                            lappend kept $side
                            break
                        }
                    }
                }
            }
        }
        foreach side $kept {
            if {$side ni $full} {lappend full $side}
        }
    }
    foreach side $full {
        for {set slew 0} {$slew <= $last} {incr slew} {
            for {set load 0} {$load <= $last} {incr load} {
                run_point $spice $deck $pin $side [dict get $toggled $side] [list $slew $load] \
                    $vdd $drive points count
            }
        }
    }
    return [dict create full $full values $points]
}

# One transient at a grid point, unless it was run already
proc char::run_point {spice deck pin side toggled point vdd drive pointsName countName} {
    upvar 1 $pointsName points $countName count
    if {[dict exists $points $side $point]} return
    set limit [dict get $::char limits pin]
    if {$count >= $limit} {
        error "char: $deck: the count of $limit transients for one pin is reached"
    }
    lassign $point slewIndex loadIndex
    set slew [lindex [dict get $::char slews] $slewIndex]
    set load [expr {[lindex [dict get $::char loads] $loadIndex] * $drive}]
    lassign [transient $vdd [dict get $::char settle] $pin $side $toggled $slew $load] \
        commands names time
    set values [parse [ask $spice $commands $deck] $names $deck]
    incr count
    dict set points $side $point [dict merge $values [dict create slew $slew load $load]]
}

if {[info exists argv0] && [file tail $argv0] eq "pin.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/pin.tcl CELL CORNER PIN"
        exit 2
    }
    lassign $argv cell corner pin
    set folder [file join build char $corner $cell]
    if {[catch {char::characterise_pin $cell $corner $pin $folder} result]} {
        puts stderr $result
        exit 1
    }
    set chan [open [file join $folder $pin.result] w]
    puts $chan $result
    close $chan
    puts [format "char: %s %s %s: %d transients, %.1f s" $cell $corner $pin \
        [dict get $result transients] [dict get $result seconds]]
}
