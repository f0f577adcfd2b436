# ============================================================================
# liberty.tcl                   Liberty files from the characterised pins
# ============================================================================

# Run as: tclsh char/liberty.tcl jobs | write, from the project's root.
# "jobs" prints one line "CELL CORNER PIN" for each worker of char/pin.tcl;
# "write" reads their results under build/char and writes
# build/lib/exor_loom__CORNER.lib for every corner, with a line of
# transients and seconds for each cell and corner.

source [file join [file dirname [info script]] config.tcl]
source [file join [file dirname [info script]] char.tcl]

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Pointwise greatest of several tables, each a list of rows
proc char::table_max {tables} {
    if {![llength $tables]} {error "char: no table to take the greatest of"}
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set rows {}
        foreach mine $result theirs $table {
            lappend rows [lmap a $mine b $theirs {expr {max($a, $b)}}]
        }
        set result $rows
    }
    return $result
}

# A table of one measured name over the grid of a side state, in ns
proc char::grid_table {points side name scale} {
    set last [expr {[llength [dict get $::char slews]] - 1}]
    set rows {}
    for {set slew 0} {$slew <= $last} {incr slew} {
        set row {}
        for {set load 0} {$load <= $last} {incr load} {
            set key [list $slew $load]
            if {![dict exists $points $side $key $name]} {
                error "char: no $name at grid point $key of state {$side}"
            }
            lappend row [expr {[dict get $points $side $key $name] * $scale}]
        }
        lappend rows $row
    }
    return $rows
}

# Internal energy of one output edge from one input edge, in pJ: supply
# energy of that half less leakage and, for each rising output, the energy
# that charges its load, shared among the outputs that the edge toggles
proc char::energy_table {points side toggled input vdd settle} {
    set last [expr {[llength [dict get $::char slews]] - 1}]
    set rows {}
    for {set slew 0} {$slew <= $last} {incr slew} {
        set row {}
        for {set load 0} {$load <= $last} {incr load} {
            set point [dict get $points $side [list $slew $load]]
            set time [times $settle [dict get $point slew] [dict get $point load]]
            if {$input eq "rise"} {
                set charge [dict get $point q_rise]
                set span [expr {([dict get $time t2] - [dict get $time t1]) * 1e-9}]
            } else {
                set charge [dict get $point q_fall]
                set span [expr {([dict get $time stop] - [dict get $time t2]) * 1e-9}]
            }
            set energy [expr {(-$charge + [dict get $point i_leak] * $span) * $vdd}]
            foreach {other sense} $toggled {
                if {[output_edge $sense $input] eq "rise"} {
                    set energy [expr {$energy - [dict get $point load] * 1e-12 * $vdd * $vdd}]
                }
            }
            lappend row [expr {$energy / ([llength $toggled] / 2) * 1e12}]
        }
        lappend rows $row
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

proc char::number {value} {
    return [format %.6g $value]
}

proc char::index {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc char::table_text {name template slews loads rows indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{" \
        "$pad    index_1 ([index $slews]);" "$pad    index_2 ([index $loads]);"]
    set quoted [lmap row $rows {string cat "\"" [join [lmap value $row {number $value}] {, }] "\""}]
    lappend lines "$pad    values ([join $quoted ", \\\n$pad        "]);" "$pad\}"
    return [join $lines \n]
}

# A state as a Liberty condition
proc char::when {state} {
    return [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &]
}

# Area from the cell's LEF
proc char::area {cell} {
    set lef [file join build lef $cell.lef]
    set chan [open $lef]
    set text [read $chan]
    close $chan
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "char: $lef holds no SIZE"
    }
    return [expr {$width * $height}]
}

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

proc char::read_result {corner cell pin} {
    set path [file join build char $corner $cell $pin.result]
    if {![file exists $path]} {error "char: no result $path"}
    set chan [open $path]
    set result [read $chan]
    close $chan
    if {[catch {dict size $result}] || ![dict exists $result pin]} {
        error "char: $path is not a result"
    }
    return $result
}

# The message of a library count past its limit, or ""
proc char::library_over {total limit} {
    if {$total > $limit} {return "char: the library's $total transients pass its limit of $limit"}
    return ""
}

proc char::inputs_of {cell} {
    set functions [dict get $::char cells $cell functions]
    set netlist [file join build extracted $cell.spice]
    if {![file exists $netlist]} {error "char: no extracted netlist $netlist"}
    return [lindex [ports $netlist $cell $functions] 1]
}

proc char::cell_text {corner cell} {
    set conditions [dict get $::char corners $corner]
    set vdd [dict get $conditions vdd]
    set settle [dict get $::char settle]
    set config [dict get $::char cells $cell]
    set functions [dict get $config functions]
    set drive [dict get $config drive]
    set slews [dict get $::char slews]
    set loads [lmap load [dict get $::char loads] {expr {$load * $drive}}]
    set inputs [inputs_of $cell]

    set leakage [dict get [read_result $corner $cell leakage] leakage]
    set lines [list "    cell (\"$cell\") \{" "        area : [number [area $cell]];"]
    set sum 0.0
    dict for {state value} $leakage {
        set sum [expr {$sum + $value}]
        lappend lines "        leakage_power () \{" "            value : [number [expr {$value * 1e9}]];" \
            "            when : \"[when $state]\";" "        \}"
    }
    lappend lines "        cell_leakage_power : [number [expr {$sum / [dict size $leakage] * 1e9}]];"
    lappend lines {*}[pg_pins]

    set timing [dict create]
    set power [dict create]
    set transients 0
    set seconds 0.0
    foreach pin $inputs {
        set result [read_result $corner $cell $pin]
        incr transients [dict get $result transients]
        set seconds [expr {$seconds + [dict get $result seconds]}]
        set points [dict get $result points values]
        set full [dict get $result points full]

        set rises {}
        set falls {}
        foreach key [dict keys $points] {
            foreach point [dict values [dict get $points $key]] {
                lappend rises [expr {-[dict get $point c_rise] / $vdd}]
                lappend falls [expr {[dict get $point c_fall] / $vdd}]
            }
        }
        set rise [expr {[tcl::mathop::+ {*}$rises] / [llength $rises] * 1e12}]
        set fall [expr {[tcl::mathop::+ {*}$falls] / [llength $falls] * 1e12}]
        lappend lines "        pin (\"$pin\") \{" "            direction : \"input\";" \
            "            capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [number $rise];" "            fall_capacitance : [number $fall];" \
            "            max_transition : [number [lindex $slews end]];" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
            "        \}"

        set arcs [arcs $inputs $functions $pin]
        set toggledBy [toggled $arcs]
        foreach arc $arcs {
            set output [dict get $arc output]
            set sense [dict get $arc sense]
            set sides [lmap side [dict get $arc states] {expr {$side in $full ? $side : [continue]}}]
            if {![llength $sides]} {error "char: $cell $corner: no full table for $pin to $output ($sense)"}
            set tables [dict create]
            foreach input {rise fall} {
                set edge [output_edge $sense $input]
                set tag [string tolower ${output}_$input]
                dict set tables cell_$edge [table_max [lmap side $sides {grid_table $points $side d_$tag 1e9}]]
                dict set tables ${edge}_transition [table_max [lmap side $sides {grid_table $points $side s_$tag 1e9}]]
            }
            set text [list "            timing () \{" "                related_pin : \"$pin\";" \
                "                timing_sense : \"$sense\";" "                timing_type : \"combinational\";"]
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                lappend text [table_text $name delay_template $slews $loads [dict get $tables $name] 16]
            }
            lappend text "            \}"
            dict lappend timing $output [join $text \n]

            # internal energy of the output's edges from this pin, the mean
            # over the states with full tables
            foreach input {rise fall} {
                set edge [output_edge $sense $input]
                foreach side $sides {
                    dict lappend power [list $output $pin $edge] \
                        [energy_table $points $side [dict get $toggledBy $side] $input $vdd $settle]
                }
            }
        }
    }

    dict for {output function} $functions {
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\";" \
            "            function : \"$function\";" \
            "            max_capacitance : [number [lindex $loads end]];" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        foreach pin $inputs {
            if {![dict exists $power [list $output $pin rise]]} continue
            lappend lines "            internal_power () \{" "                related_pin : \"$pin\";"
            foreach edge {rise fall} {
                set mean [table_mean [dict get $power [list $output $pin $edge]]]
                lappend lines [table_text ${edge}_power energy_template $slews $loads $mean 16]
            }
            lappend lines "            \}"
        }
        if {[dict exists $timing $output]} {lappend lines {*}[dict get $timing $output]}
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [list [join $lines \n] $transients $seconds]
}

proc char::table_mean {tables} {
    set count [llength $tables]
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set rows {}
        foreach mine $result theirs $table {
            lappend rows [lmap a $mine b $theirs {expr {$a + $b}}]
        }
        set result $rows
    }
    return [lmap row $result {lmap value $row {expr {$value / $count}}}]
}

proc char::pg_pins {} {
    set lines {}
    foreach {name type extra} {
        VGND primary_ground {related_bias_pin : "VNB";}
        VNB  pwell          {physical_connection : "device_layer";}
        VPB  nwell          {physical_connection : "device_layer";}
        VPWR primary_power  {related_bias_pin : "VPB";}
    } {
        lappend lines "        pg_pin (\"$name\") \{" "            pg_type : \"$type\";" \
            "            $extra" "            voltage_name : \"$name\";" "        \}"
    }
    return $lines
}

proc char::header {corner} {
    set conditions [dict get $::char corners $corner]
    set vdd [number [dict get $conditions vdd]]
    set temp [number [dict get $conditions temp]]
    set slews [dict get $::char slews]
    set loads [dict get $::char loads]
    set lines [list "/* exor_loom__$corner: generated by char/liberty.tcl from the ngspice runs of char/pin.tcl */" \
        "library (\"exor_loom__$corner\") \{" \
        "    technology (\"cmos\");" "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1.0, \"pf\");" \
        "    input_threshold_pct_rise : 50.0;" "    input_threshold_pct_fall : 50.0;" \
        "    output_threshold_pct_rise : 50.0;" "    output_threshold_pct_fall : 50.0;" \
        "    slew_lower_threshold_pct_rise : 20.0;" "    slew_lower_threshold_pct_fall : 20.0;" \
        "    slew_upper_threshold_pct_rise : 80.0;" "    slew_upper_threshold_pct_fall : 80.0;" \
        "    slew_derate_from_library : 1.0;" \
        "    default_max_transition : [number [lindex $slews end]];" \
        "    nom_process : 1.0;" "    nom_voltage : $vdd;" "    nom_temperature : $temp;" \
        "    operating_conditions (\"$corner\") \{" "        process : 1.0;" \
        "        voltage : $vdd;" "        temperature : $temp;" "    \}" \
        "    default_operating_conditions : \"$corner\";" \
        "    voltage_map (\"VPWR\", $vdd);" "    voltage_map (\"VPB\", $vdd);" \
        "    voltage_map (\"VGND\", 0.0);" "    voltage_map (\"VNB\", 0.0);"]
    foreach {group name variable} {
        lu_table_template delay_template input_net_transition
        power_lut_template energy_template input_transition_time
    } {
        lappend lines "    $group (\"$name\") \{" "        variable_1 : \"$variable\";" \
            "        variable_2 : \"total_output_net_capacitance\";" \
            "        index_1 ([index $slews]);" "        index_2 ([index $loads]);" "    \}"
    }
    return $lines
}

proc char::write_library {corner} {
    set lines [header $corner]
    set total 0
    set spent 0.0
    foreach cell [dict keys [dict get $::char cells]] {
        lassign [cell_text $corner $cell] text transients seconds
        lappend lines $text
        incr total $transients
        set spent [expr {$spent + $seconds}]
        puts [format "char: %-14s %s: %d transients, %.1f s of ngspice" $cell $corner $transients $seconds]
    }
    lappend lines "\}"
    file mkdir [file join build lib]
    set path [file join build lib exor_loom__$corner.lib]
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
    return [list $total $spent]
}

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    switch -- [lindex $argv 0] {
        jobs {
            foreach corner [dict keys [dict get $::char corners]] {
                foreach cell [dict keys [dict get $::char cells]] {
                    if {[catch {char::inputs_of $cell} inputs]} {
                        puts stderr $inputs
                        exit 1
                    }
                    foreach pin [concat $inputs leakage] {puts "$cell $corner $pin"}
                }
            }
        }
        write {
            set total 0
            set seconds 0.0
            foreach corner [dict keys [dict get $::char corners]] {
                if {[catch {char::write_library $corner} written]} {
                    puts stderr $written
                    exit 1
                }
                lassign $written count spent
                incr total $count
                set seconds [expr {$seconds + $spent}]
            }
            set limit [dict get $::char limits library]
            set budget [dict get $::char budget]
            puts [format "char: library: %d transients and %.0f s of ngspice at every corner (limit %d transients; CI budget of ten cells %d transients and %d min on two cores)" \
                $total $seconds $limit [dict get $budget transients] [dict get $budget minutes]]
            set over [char::library_over $total $limit]
            if {$over ne ""} {
                puts stderr $over
                exit 1
            }
        }
        default {
            puts stderr "usage: tclsh char/liberty.tcl jobs | write"
            exit 2
        }
    }
}
