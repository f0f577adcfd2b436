# ============================================================================
# char_entry.tcl                One Liberty entry against a separate deck
# ============================================================================

# Run as: tclsh tests/tcl/char_entry.tcl DECK LIBERTY, from the project's
# root, with PDK_ROOT set. The deck names its entry on a line
# "* entry: CELL OUTPUT PIN SENSE TABLE ROW COLUMN" and prints "delay = S"
# from a .meas statement. Fails past 2% or on anything missing.

namespace eval entry {
    variable tolerance 0.02
}

# The entry that a deck names
proc entry::named {deck} {
    if {![regexp -line {^\* entry: (\S+) (\S+) (\S+) (\S+) (\S+) (\d+) (\d+)\s*$} $deck -> \
            cell output pin sense table row column]} {
        error "entry: the deck names no entry"
    }
    return [dict create cell $cell output $output pin $pin sense $sense table $table \
        row $row column $column]
}

# The value of a table of one timing group, in ns
proc entry::lookup {liberty entry} {
    dict with entry {}
    set at [string first "cell (\"$cell\")" $liberty]
    if {$at < 0} {error "entry: no cell $cell"}
    set at [string first "pin (\"$output\")" $liberty $at]
    if {$at < 0} {error "entry: no pin $output of $cell"}
    while 1 {
        set at [string first "timing () \{" $liberty $at]
        if {$at < 0} {error "entry: no $sense timing from $pin to $output"}
        set end [group_end $liberty $at]
        set group [string range $liberty $at $end]
        set at [expr {$at + 1}]
        if {[string match "*related_pin : \"$pin\";*timing_sense : \"$sense\";*" $group]} break
    }
    set start [string first "$table (" $group]
    if {$start < 0} {error "entry: no $table in the timing from $pin to $output"}
    set start [string first "values (" $group $start]
    set stop [string first ");" $group $start]
    if {$start < 0 || $stop < 0} {error "entry: no values of $table from $pin to $output"}
    set values [string range $group $start $stop]
    set rows [regexp -all -inline {"[^"]*"} $values]
    set cells [split [string trim [lindex $rows $row] {"}] ,]
    set value [string trim [lindex $cells $column]]
    if {![string is double -strict $value]} {error "entry: no number at $row $column of $table"}
    return $value
}

# Index of the brace that closes the first group opened at or after start
proc entry::group_end {text start} {
    set depth 0
    set length [string length $text]
    for {set index [string first "\{" $text $start]} {$index >= 0 && $index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {if {[incr depth -1] == 0} {return $index}}
        }
    }
    error "entry: a group with no end"
}

# The delay that ngspice printed, in ns
proc entry::measured {output} {
    set found [regexp -all -inline -line {^delay\s*=\s*(\S+)} $output]
    if {[llength $found] != 2} {error "entry: ngspice printed [expr {[llength $found] / 2}] delays"}
    set value [lindex $found 1]
    if {![string is double -strict $value]} {error "entry: delay '$value' is not a number"}
    return [expr {$value * 1e9}]
}

# The relative difference, which must not pass the tolerance
proc entry::compare {table simulated} {
    variable tolerance
    if {$simulated <= 0} {error "entry: a simulated delay of $simulated ns"}
    set difference [expr {abs($table - $simulated) / $simulated}]
    return [list [expr {$difference <= $tolerance}] $difference]
}

if {[info exists argv0] && [file tail $argv0] eq "char_entry.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tests/tcl/char_entry.tcl DECK LIBERTY"
        exit 2
    }
    lassign $argv deckPath libertyPath
    if {[catch {
        set chan [open $deckPath]
        set deck [read $chan]
        close $chan
        set chan [open $libertyPath]
        set liberty [read $chan]
        close $chan
        set entry [entry::named $deck]
        set table [entry::lookup $liberty $entry]
        # ngspice runs in a folder of its own, where the models leave files
        set root [pwd]
        set deck [string map [list PDK_ROOT $::env(PDK_ROOT) "\"build/" "\"$root/build/"] $deck]
        set folder [file join $root build char entry]
        file mkdir $folder
        set chan [open [file join $folder .spiceinit] w]
        puts $chan "set num_threads=1"
        close $chan
        cd $folder
        set output [exec ngspice -b << $deck 2>@1]
        cd $root
        set simulated [entry::measured $output]
        lassign [entry::compare $table $simulated] held difference
    } message]} {
        puts stderr "entry: $deckPath: $message"
        exit 1
    }
    puts [format "entry: %s %s from %s (%s) %s: Liberty %.4f ns, separate deck %.4f ns, %.2f%% apart" \
        [dict get $entry cell] [dict get $entry output] [dict get $entry pin] [dict get $entry sense] \
        [dict get $entry table] $table $simulated [expr {$difference * 100}]]
    if {!$held} {
        puts stderr "entry: more than 2% apart"
        exit 1
    }
}
