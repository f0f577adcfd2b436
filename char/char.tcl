# ============================================================================
# char.tcl                      Arcs, ngspice runs and side-state search
# ============================================================================

namespace eval char {}

# ----------------------------------------------------------------------------
# Functions and arcs
# ----------------------------------------------------------------------------

# A Liberty function as a Tcl expression over the array v
proc char::tcl_expr {function} {
    set text [string map {& " && " | " || " ! " !"} $function]
    regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $text {$v(\1)} text
    return $text
}

proc char::evaluate {function values} {
    array set v $values
    return [expr [tcl_expr $function] ? 1 : 0]
}

# Every assignment of the pins, as a list of pin value pairs, the first pin
# the most significant
proc char::states {pins} {
    set states {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        set index 0
        foreach pin $pins {
            lappend state $pin [expr {($code >> ($count - 1 - $index)) & 1}]
            incr index
        }
        lappend states $state
    }
    return $states
}

# The arcs of one input pin: for each output and timing sense, the side
# states in which the pin moves the output that way. A sense with no state
# has no arc.
proc char::arcs {inputs functions pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set arcs {}
    dict for {output function} $functions {
        set positive {}
        set negative {}
        foreach side [states $others] {
            set low [evaluate $function [concat $side [list $pin 0]]]
            set high [evaluate $function [concat $side [list $pin 1]]]
            if {!$low && $high} {lappend positive $side}
            if {$low && !$high} {lappend negative $side}
        }
        foreach sense {positive_unate negative_unate} sides [list $positive $negative] {
            if {[llength $sides]} {
                lappend arcs [dict create output $output sense $sense states $sides]
            }
        }
    }
    return $arcs
}

# Side states of the pin's arcs that toggle each output, as a dict from the
# side state to {output sense ...}
proc char::toggled {arcs} {
    set result [dict create]
    foreach arc $arcs {
        foreach side [dict get $arc states] {
            dict lappend result $side [dict get $arc output] [dict get $arc sense]
        }
    }
    return $result
}

# The output edge that an input edge gives under a sense
proc char::output_edge {sense input} {
    if {$sense eq "positive_unate"} {return $input}
    return [expr {$input eq "rise" ? "fall" : "rise"}]
}

# The key with the greatest value, the first among equals
proc char::slowest {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [lindex $best 1]} {set best [list $key $value]}
    }
    if {$best eq ""} {error "char: no value to pick the slowest from"}
    return [lindex $best 0]
}

# Inputs and outputs from the extracted subcircuit and the functions
proc char::ports {netlist cell functions} {
    set chan [open $netlist]
    set text [read $chan]
    close $chan
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "char: $netlist holds no subcircuit $cell"
    }
    set outputs [dict keys $functions]
    set inputs {}
    foreach port $ports {
        if {$port ni {VPWR VGND VPB VNB} && $port ni $outputs} {lappend inputs $port}
    }
    return [list $ports $inputs $outputs]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# The circuit of one cell at one corner: supplies, a source on every input
# whose level or ramp is set by parameters, and a load on every output
proc char::deck {models corner netlist cell ports inputs outputs} {
    lassign [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]] \
        process vdd temp
    set lines [list "* $cell characterisation" \
        ".lib \"$models\" $process" ".include \"$netlist\"" ".option temp=$temp" \
        ".param vdd=$vdd t1=1n t2=2n ramp=0.1n cl=1f" \
        "VPWR vpwr 0 {vdd}" "VGND vgnd 0 0"]
    foreach pin [string tolower $inputs] {
        lappend lines ".param lv_$pin=0 mv_$pin=0"
        lappend lines "v$pin $pin 0 pwl(0 {lv_$pin} {t1} {lv_$pin} {t1+ramp} {mv_$pin} {t2} {mv_$pin} {t2+ramp} {lv_$pin})"
    }
    foreach pin $outputs {
        lappend lines "C$pin [string tolower $pin] 0 {cl}"
    }
    set nodes [lmap port $ports {
        switch -- $port {
            VPWR - VPB {string cat vpwr}
            VGND - VNB {string cat vgnd}
            default {string tolower $port}
        }
    }]
    lappend lines "Xcell $nodes $cell" ".end"
    return [join $lines \n]\n
}

# Ramp of full swing for a 20% to 80% slew
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# Times of one transient: the input rises at t1 and falls at t2, and each
# edge has the settle time of the grid point
proc char::times {settle slew load} {
    set ramp [ramp $slew]
    set half [expr {[dict get $settle base] + [dict get $settle ramp] * $ramp \
        + [dict get $settle load] * $load}]
    set t1 0.5
    set t2 [expr {$t1 + $half}]
    return [dict create ramp $ramp t1 $t1 t2 $t2 stop [expr {$t2 + $half}]]
}

# The commands of one transient of pin at a side state and grid point, and
# the names of what it prints. Each toggled output gets its delay and slew
# for both input edges, the supply charge of each half and the input
# charge of each edge.
proc char::transient {vdd settle pin side toggled slew load} {
    set time [times $settle $slew $load]
    dict with time {}
    set node [string tolower $pin]
    set commands [list "alterparam ramp=${ramp}n" "alterparam cl=${load}p" \
        "alterparam t1=${t1}n" "alterparam t2=${t2}n" \
        "alterparam lv_$node=0" "alterparam mv_$node=$vdd"]
    foreach {other level} $side {
        set volts [expr {$level ? $vdd : 0}]
        set other [string tolower $other]
        lappend commands "alterparam lv_$other=$volts" "alterparam mv_$other=$volts"
    }
    set step [expr {min(0.01, max(0.002, $ramp / 10.0))}]
    lappend commands "reset" "tran ${step}n ${stop}n"

    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set names {}
    foreach {output sense} $toggled {
        set out [string tolower $output]
        foreach input {rise fall} {
            set edge [output_edge $sense $input]
            set tag [string tolower ${output}_$input]
            lappend commands "meas tran d_$tag trig v($node) val=$half $input=1 targ v($out) val=$half $edge=1"
            if {$edge eq "rise"} {
                lappend commands "meas tran s_$tag trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
            } else {
                lappend commands "meas tran s_$tag trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
            }
            lappend names d_$tag s_$tag
        }
    }
    set before [expr {$t1 - 0.2}]
    lappend commands "meas tran i_leak avg i(vpwr) from=${before}n to=${t1}n" \
        "meas tran q_rise integ i(vpwr) from=${t1}n to=${t2}n" \
        "meas tran q_fall integ i(vpwr) from=${t2}n to=${stop}n" \
        "meas tran c_rise integ i(v$node) from=${t1}n to=${t2}n" \
        "meas tran c_fall integ i(v$node) from=${t2}n to=${stop}n"
    lappend names i_leak q_rise q_fall c_rise c_fall
    lappend commands "echo RESULT [join [lmap name $names {string cat $name = \$&$name}] { }]"
    return [list $commands $names $time]
}

# The values of a RESULT line, which must hold every name once with a
# number
proc char::parse {lines names deck} {
    set found [lsearch -all -inline -regexp $lines {^RESULT\M}]
    if {[llength $found] != 1} {
        error "char: $deck: [llength $found] RESULT lines where one was expected"
    }
    set values [dict create]
    foreach field [lrange [lindex $found 0] 1 end] {
        if {![regexp {^([a-z0-9_]+)=(\S+)$} $field -> name value] || ![string is double -strict $value]} {
            error "char: $deck: unparsed field '$field' in [lindex $found 0]"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {error "char: $deck: no value of $name"}
    }
    return $values
}

# ----------------------------------------------------------------------------
# ngspice in pipe mode
# ----------------------------------------------------------------------------

# One ngspice process loads the deck once and runs every transient of the
# pin that the Tcl side asks for
proc char::open_spice {deck} {
    set chan [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $chan -buffering line
    return $chan
}

# Sends commands, reads to the end marker and fails on any error line
proc char::ask {chan commands deck} {
    foreach command $commands {puts $chan $command}
    puts $chan "echo END-OF-REQUEST"
    set lines {}
    while 1 {
        if {[gets $chan line] < 0} {
            error "char: $deck: ngspice ended before the request was answered"
        }
        set line [regsub -all {\x1b\[[0-9;]*[A-Za-z]} $line ""]
        if {[regexp {^(ngspice [0-9]+ -> )?END-OF-REQUEST$} [string trim $line]]} break
        if {[regexp -nocase {error|failed|not found|warning: can't} $line]} {
            error "char: $deck: ngspice: [string trim $line]"
        }
        regsub {^ngspice [0-9]+ -> } $line "" line
        lappend lines $line
    }
    return $lines
}

proc char::close_spice {chan} {
    puts $chan quit
    catch {close $chan}
}
