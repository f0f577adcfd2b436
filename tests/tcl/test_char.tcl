# ============================================================================
# test_char.tcl                 Tests of the characteriser and its models
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file join $here .. ..]
cd $root
source [file join $root char pin.tcl]
source [file join $root char liberty.tcl]
source [file join $root char specify.tcl]
source [file join $root tests tcl char_entry.tcl]

# ----------------------------------------------------------------------------
# Arcs and the slowest state
# ----------------------------------------------------------------------------

test char-arcs-1 {an XOR input has both senses, each with its side state} -body {
    lmap arc [char::arcs {A B} {X "(A&!B) | (!A&B)"} A] {
        list [dict get $arc output] [dict get $arc sense] [dict get $arc states]
    }
} -result {{X positive_unate {{B 0}}} {X negative_unate {{B 1}}}}

test char-arcs-2 {a mux data input is positive where the select passes it} -body {
    lmap arc [char::arcs {A0 A1 S} {X "(A0&!S) | (A1&S)"} A0] {
        list [dict get $arc sense] [dict get $arc states]
    }
} -result {{positive_unate {{A1 0 S 0} {A1 1 S 0}}}}

test char-slowest-1 {the slowest of two unequal delays, in both orders} -body {
    list [char::slowest {s1 0.2 s2 0.3}] [char::slowest {s1 0.3 s2 0.2}]
} -result {s2 s1}

test char-slowest-2 {there is no slowest of nothing} -body {
    char::slowest {}
} -returnCodes error -result {char: no value to pick the slowest from}

test char-max-1 {the pointwise greatest of two tables, in both orders} -body {
    list [char::table_max {{{1 4}} {{2 3}}}] [char::table_max {{{2 3}} {{1 4}}}]
} -result {{{2 4}} {{2 4}}}

# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

test char-parse-1 {a RESULT line with every name is read} -body {
    char::parse {{ngspice 4 -> echo RESULT} {RESULT d_x=1.5E-10 s_x=2e-11}} {d_x s_x} deck.sp
} -result {d_x 1.5E-10 s_x 2e-11}

test char-parse-2 {a garbled value fails with the deck's name} -body {
    char::parse {{RESULT d_x=1.5E-10 s_x=nan?}} {d_x s_x} deck.sp
} -returnCodes error -result {char: deck.sp: unparsed field 's_x=nan?' in RESULT d_x=1.5E-10 s_x=nan?}

test char-parse-3 {a missing measurement fails} -body {
    char::parse {{RESULT d_x=1.5E-10}} {d_x s_x} deck.sp
} -returnCodes error -result {char: deck.sp: no value of s_x}

test char-parse-4 {no RESULT line fails} -body {
    char::parse {{d_x = 1.5e-10}} {d_x} deck.sp
} -returnCodes error -result {char: deck.sp: 0 RESULT lines where one was expected}

# ngspice in pipe mode stands in for by a channel that answers each request
# with the given lines
proc fake_spice {lines} {
    set chan [file tempfile path]
    foreach line $lines {puts $chan $line}
    puts $chan END-OF-REQUEST
    close $chan
    set chan [open $path r+]
    return $chan
}

test char-ask-1 {an error line of ngspice fails the request} -body {
    set chan [fake_spice {{ngspice 3 -> tran 1p 5n} {Error: measure  d_x  :  failed}}]
    set code [catch {char::ask $chan {} deck.sp} message]
    close $chan
    list $code $message
} -result {1 {char: deck.sp: ngspice: Error: measure  d_x  :  failed}}

test char-ask-2 {ngspice that ends early fails the request} -body {
    set chan [file tempfile path]
    puts $chan "Circuit: * deck"
    close $chan
    set chan [open $path r+]
    set code [catch {char::ask $chan {} deck.sp} message]
    close $chan
    list $code $message
} -result {1 {char: deck.sp: ngspice ended before the request was answered}}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# ask answers a transient from the side state and grid point that its
# commands set up: the delay of ::fake_delay for the state of A1, slower by
# the grid indices
proc fake_transient {commands} {
    regexp {alterparam lv_a1=([0-9.]+)} $commands -> level
    regexp {alterparam ramp=(\S+)n} $commands -> ramp
    regexp {alterparam cl=(\S+)p} $commands -> load
    set slew [lsearch -real [dict get $::char slews] [format %.4g [expr {$ramp * 0.6}]]]
    set load [lsearch -real [dict get $::char loads] $load]
    set state [expr {$level > 0 ? 1 : 0}]
    set delay [expr {[dict get $::fake_delay $state [list $slew $load]] * 1e-9}]
    set names {d_x_rise s_x_rise d_x_fall s_x_fall i_leak q_rise q_fall c_rise c_fall}
    return [list "RESULT [join [lmap name $names {expr {[string match d_* $name] ? "$name=$delay" : "$name=1e-12"}}] { }]"]
}

proc run_search {delays} {
    set ::fake_delay $delays
    rename char::ask char::ask_real
    proc char::ask {chan commands deck} {fake_transient $commands}
    set code [catch {char::search {} deck.sp ex_mux2t_1 {A0 A1 S} {X "(A0&!S) | (A1&S)"} A0 1.8 1 count} result]
    rename char::ask {}
    rename char::ask_real char::ask
    if {$code} {return -code error $result}
    list [dict get $result full] $count
}

# Delays of state 0 and 1 of A1 at the middle point {2 2} and the extreme
# points {0 0} and {4 4}, and 0.1 ns elsewhere
proc delays {middle0 middle1 low0 low1 high0 high1} {
    set table [dict create]
    foreach state {0 1} {
        for {set slew 0} {$slew < 5} {incr slew} {
            for {set load 0} {$load < 5} {incr load} {dict set table $state [list $slew $load] 0.1}
        }
    }
    foreach {state point value} [list 0 {2 2} $middle0 1 {2 2} $middle1 0 {0 0} $low0 1 {0 0} $low1 \
            0 {4 4} $high0 1 {4 4} $high1] {
        dict set table $state $point $value
    }
    return $table
}

test char-search-1 {the slower state at the middle point gets the full table, in both orders} -body {
    list [run_search [delays 0.3 0.2 0.1 0.05 0.9 0.8]] [run_search [delays 0.2 0.3 0.05 0.1 0.8 0.9]]
} -result {{{{A1 0 S 0}} 28} {{{A1 1 S 0}} 28}}

test char-search-2 {a state slower at an extreme point gets its own full table} -body {
    run_search [delays 0.3 0.2 0.1 0.05 0.9 0.95]
} -result {{{A1 0 S 0} {A1 1 S 0}} 50}

test char-limit-1 {the count of transients for one pin stops the run just past it} -body {
    set saved $::char
    dict set ::char limits pin 27
    set code [catch {run_search [delays 0.3 0.2 0.1 0.05 0.9 0.8]} message]
    dict set ::char limits pin 28
    set passed [run_search [delays 0.3 0.2 0.1 0.05 0.9 0.8]]
    set ::char $saved
    list $code $message $passed
} -result {1 {char: deck.sp: the count of 27 transients for one pin is reached} {{{A1 0 S 0}} 28}}

test char-limit-2 {the library passes at its count of 3,000 transients and fails just past it} -body {
    set limit [dict get $::char limits library]
    list $limit [char::library_over 3000 $limit] [char::library_over 3001 $limit]
} -result {3000 {} {char: the library's 3001 transients pass its limit of 3000}}

test char-pin-1 {a missing extracted netlist fails the pin} -body {
    set saved $::char
    dict set ::char cells nosuch {drive 1 functions {X "A"}}
    set code [catch {char::characterise_pin nosuch tt_025C_1v80 A [file join [temporaryDirectory] nosuch]} message]
    set ::char $saved
    list $code [string match "char: no extracted netlist *nosuch.spice" $message]
} -result {1 1}

# ----------------------------------------------------------------------------
# Liberty header
# ----------------------------------------------------------------------------

test char-header-1 {the header's thresholds and units read back as written} -body {
    set text [join [char::header tt_025C_1v80] \n]
    set read {}
    foreach name {input_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
            slew_upper_threshold_pct_fall time_unit leakage_power_unit nom_voltage nom_temperature} {
        regexp "$name : (\[^;\]+);" $text -> value
        lappend read $name [string trim $value \"]
    }
    regexp {capacitive_load_unit \(([^)]*)\)} $text -> unit
    lappend read capacitive_load_unit $unit
} -result {input_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_fall 80.0 time_unit 1ns leakage_power_unit 1nW nom_voltage 1.8 nom_temperature 25 capacitive_load_unit {1.0, "pf"}}

test char-when-1 {a state reads as a Liberty condition} -body {
    char::when {A0 1 A1 0 S 1}
} -result {A0&!A1&S}

# ----------------------------------------------------------------------------
# Specify
# ----------------------------------------------------------------------------

set liberty {cell ("ex_c") {
    pin ("X") {
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            cell_rise ("delay_template") {
                index_1 ("0.01, 0.1, 1");
                index_2 ("0.001, 0.01, 0.1");
                values ("0.1, 0.2, 0.3", \
                    "0.4, 0.5, 0.6", \
                    "0.7, 0.8, 0.9");
            }
            cell_fall ("delay_template") {
                index_1 ("0.01, 0.1, 1");
                index_2 ("0.001, 0.01, 0.1");
                values ("0.1, 0.2, 0.3", "0.4, 0.25, 0.6", "0.7, 0.8, 0.9");
            }
        }
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            cell_rise ("delay_template") {
                values ("0.1, 0.2, 0.3", "0.4, 0.45, 0.6", "0.7, 0.8, 0.9");
            }
            cell_fall ("delay_template") {
                values ("0.1, 0.2, 0.3", "0.4, 0.35, 0.6", "0.7, 0.8, 0.9");
            }
        }
    }
}
}

test specify-middles-1 {the middle entries, the slower of two senses} -body {
    specify::middles $liberty
} -result {{ex_c A X} {cell_rise 0.5 cell_fall 0.35}}

test specify-model-1 {the specify block stands before endmodule} -body {
    specify::model "module ex_c (A, X);\n  assign X = A;\nendmodule\n" ex_c [specify::middles $liberty]
} -result "// Generated by char/specify.tcl from cells/ex_c.v and the typical Liberty file\nmodule ex_c (A, X);\n  assign X = A;\n  specify\n    (A => X) = (0.500, 0.350);\n  endspecify\nendmodule\n"

test specify-model-2 {a model with no endmodule fails} -body {
    specify::model "module ex_c (A, X);\n" ex_c [specify::middles $liberty]
} -returnCodes error -result {specify: ex_c has no endmodule}

test specify-middles-2 {a table with no related pin fails} -body {
    specify::middles {cell ("ex_c") {
    pin ("X") {
        timing () {
            cell_rise ("delay_template") {
                values ("0.1");
            }
        }
    }
}}
} -returnCodes error -result {specify: ex_c X: a cell_rise table with no related pin or values}

# ----------------------------------------------------------------------------
# Separate deck
# ----------------------------------------------------------------------------

test entry-compare-1 {2% apart passes and just past it fails} -body {
    list [lindex [entry::compare 0.1019 0.1] 0] [lindex [entry::compare 0.1021 0.1] 0] \
        [lindex [entry::compare 0.0979 0.1] 0]
} -result {1 0 0}

test entry-named-1 {a deck that names no entry fails} -body {
    entry::named "* title\n.end\n"
} -returnCodes error -result {entry: the deck names no entry}

test entry-measured-1 {a missing or garbled delay fails} -body {
    list [catch {entry::measured "no measurement"} one] $one \
        [catch {entry::measured "delay = failed"} two] $two
} -result {1 {entry: ngspice printed 0 delays} 1 {entry: delay 'failed' is not a number}}

test entry-lookup-1 {the entry of one sense of a pin} -body {
    entry::lookup "cell (\"ex_c\") \{\n$liberty" {cell ex_c output X pin A sense negative_unate table cell_fall row 1 column 1}
} -result 0.35

cleanupTests
