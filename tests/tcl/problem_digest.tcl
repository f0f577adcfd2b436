# ============================================================================
# problem_digest.tcl            Digest of one placement's routing problem
# ============================================================================

# Run as: tclsh tests/tcl/problem_digest.tcl NETLIST SITES ?CONTACTS?
#     or: tclsh tests/tcl/problem_digest.tcl -test
# Builds the routing problem of one placement as loom::attempt does and
# prints a digest of its clauses and items, then the Tcl time of each part
# of the build. With CONTACTS ladder (the default) the placement is the
# tight one with every gate contact site; with pads it is the reserving one
# with contacts fixed on its pads. A clause is digested with every variable
# replaced by its name and its literals sorted, so two builds that number
# their variables apart give one digest. The last digest line is taken over
# the clauses as numbered and in order, and matches only where the written
# problem is the same file. Exits 1 when the problem cannot be built or
# read.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]

namespace eval digest {}

# ----------------------------------------------------------------------------
# Canonical forms
# ----------------------------------------------------------------------------

# Clauses as sorted text, each literal named through names (a dict of
# variable number to key) and negated by a leading "!".
proc digest::canonical_clauses {clauses names} {
    set lines {}
    foreach literals $clauses {
        if {![llength $literals]} {error "digest: an empty clause"}
        set named {}
        foreach literal $literals {
            if {![string is integer -strict $literal] || $literal == 0} {
                error "digest: a clause holds the literal \"$literal\""
            }
            set v [expr {abs($literal)}]
            if {![dict exists $names $v]} {error "digest: variable $v has no name"}
            lappend named [expr {$literal < 0 ? "!" : ""}][dict get $names $v]
        }
        lappend lines [join [lsort $named] " "]
    }
    return [lsort $lines]
}

# Size, crc32 and Adler-32 of a list of lines.
proc digest::checksum {lines} {
    set text [encoding convertto utf-8 [join $lines \n]]
    format "%d bytes crc %08x adler %08x" [string length $text] [zlib crc32 $text] [zlib adler32 $text]
}

# Items of the current problem, one line each: id, kind, nodes, shapes,
# blockers, owners and the forms of its single cuts.
proc digest::item_lines {} {
    upvar #0 loom::routing::state state
    set lines {}
    for {set id 1} {$id <= $state(items)} {incr id} {
        set owners [lsort $state(owners,$id)]
        set forms {}
        foreach net $owners {
            if {[info exists state(forms,$id,$net)]} {lappend forms $net $state(forms,$id,$net)}
        }
        if {[info exists state(forms,$id)]} {lappend forms "" $state(forms,$id)}
        set only [expr {[info exists state(only,$id)] ? $state(only,$id) : ""}]
        lappend lines [list $id {*}$state(item,$id) $owners $only $forms]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Timing of the parts
# ----------------------------------------------------------------------------

# Each part is wrapped so that every call adds its microseconds.
proc digest::time_parts {parts} {
    variable micro
    foreach part $parts {
        set micro($part) 0
        rename ::loom::routing::$part ::loom::routing::timed_$part
        proc ::loom::routing::$part {args} [string map [list PART $part] {
            set spent [time {set result [timed_PART {*}$args]}]
            incr ::digest::micro(PART) [lindex $spent 0]
            return $result
        }]
    }
}

# ----------------------------------------------------------------------------
# Problem of a placement
# ----------------------------------------------------------------------------

# SITES is the placer's dict of junction index to added width in units of
# 5 nm, each a whole number of sites, as {4 92 3 92} for one site at
# junctions 4 and 3. A dict given as one quoted word is unwrapped. Returns
# the count of sites at each junction.
proc digest::site_counts {sites site} {
    if {[llength $sites] == 1} {set sites [lindex $sites 0]}
    if {[catch {dict size $sites}]} {error "digest: sites \"$sites\" is not a dict"}
    set counts [dict create]
    dict for {index width} $sites {
        if {![string is integer -strict $index] || $index < 0
                || ![string is integer -strict $width] || $width < $site || $width % $site != 0} {
            error "digest: sites \"$sites\" holds $index $width, not a junction and a whole number of $site unit sites"
        }
        dict set counts $index [expr {$width / $site}]
    }
    return $counts
}

# Builds the problem of one placement and returns its digest lines and the
# times of its parts.
proc digest::run {path sites contacts} {
    variable micro
    if {![file readable $path]} {error "digest: no netlist $path"}
    set site [tval $::template site_width]
    set counts [site_counts $sites $site]
    switch -- $contacts {
        ladder {set style 0}
        pads {set style end}
        default {error "digest: contacts \"$contacts\" is neither ladder nor pads"}
    }
    set template $::template
    set prepared [loom::prepare $template $path]
    set placer [lindex [dict get $prepared placers] $style]
    set first [{*}$placer {}]
    set last [llength [dict get $first xs]]
    dict for {index count} $counts {
        if {$index > $last} {error "digest: site index $index is past the last junction $last"}
    }
    lassign [loom::place_with $placer $counts $site $last] placed width

    lassign [loom::route_setup $template $placed [dict get $prepared classes] $width \
        [expr {$contacts eq "pads" ? "thin" : "all"}]] terminals ports
    if {$contacts eq "pads"} {
        set terminals [loom::routing::fix_pads $terminals]
    }
    set bars [dict create]
    foreach port $ports {
        dict set bars $port [lrange [loom::pins::targets $template $width $port \
            [dict get $terminals $port]] 0 [dict get $template pins offered]-1]
    }

    foreach part [array names micro] {set micro($part) 0}
    set whole [lindex [time {set reason [loom::routing::problem $terminals $bars]}] 0]
    if {$reason ne ""} {error "digest: no problem is built: $reason"}

    upvar #0 loom::routing::state state
    set names [dict create]
    for {set v 1} {$v <= $state(vars)} {incr v} {dict set names $v $state(name,$v)}
    set canonical [canonical_clauses $state(clauses) $names]
    set distinct [lsort -unique $canonical]
    set name [file rootname [file tail $path]]
    set lines {}
    if {[info exists state(padReason)] && $state(padReason) ne ""} {
        # the problem is built before route gives up on such pads
        lappend lines "digest: pads: $state(padReason)"
    }
    set given [dict map {index count} $counts {expr {$count * $site}}]
    lappend lines \
        [format "digest: %s sites {%s} %s width %.2f um: %d vars, %d clauses, %d distinct, %d items" \
            $name $given $contacts [expr {$width / 200.0}] $state(vars) [llength $canonical] \
            [llength $distinct] $state(items)] \
        "digest: clauses [checksum $canonical]" \
        "digest: distinct clauses [checksum $distinct]" \
        "digest: items [checksum [item_lines]]" \
        "digest: numbered clauses [checksum $state(clauses)] names [checksum [dict values $names]]"
    set times [list [format "time: whole problem %.2f s" [expr {$whole / 1e6}]]]
    foreach part {items spacing_clauses bar_clauses connect} {
        lappend times [format "time: %s %.2f s" $part [expr {$micro($part) / 1e6}]]
    }
    return [list $lines $times]
}

# ----------------------------------------------------------------------------
# Tests of the digest
# ----------------------------------------------------------------------------

proc digest::tests {} {
    # tcltest reads its own options from argv
    set ::argv {}
    package require tcltest
    namespace import ::tcltest::*
    set names [dict create 1 x,1,A 2 x,2,B 3 amo,1]

    test digest-canonical-1 {renumbered variables and reordered literals and clauses give one form} -body {
        set renamed [dict create 7 x,2,B 8 amo,1 9 x,1,A]
        expr {[digest::canonical_clauses {{1 -2} {-3 2 1}} $names]
            eq [digest::canonical_clauses {{9 7 -8} {-7 9}} $renamed]}
    } -result 1

    test digest-canonical-2 {a negated literal changes the form, in either clause} -body {
        set base [digest::canonical_clauses {{1 -2} {3}} $names]
        list [expr {$base eq [digest::canonical_clauses {{1 2} {3}} $names]}] \
            [expr {$base eq [digest::canonical_clauses {{1 -2} {-3}} $names]}]
    } -result {0 0}

    test digest-canonical-3 {a variable with no name fails} -body {
        digest::canonical_clauses {{1 4}} $names
    } -returnCodes error -result {digest: variable 4 has no name}

    test digest-canonical-4 {a garbled literal and an empty clause fail} -body {
        list [catch {digest::canonical_clauses {{1 x}} $names} a] $a \
            [catch {digest::canonical_clauses {{1} {}} $names} b] $b
    } -result {1 {digest: a clause holds the literal "x"} 1 {digest: an empty clause}}

    test digest-checksum-1 {one changed line changes the checksum} -body {
        expr {[digest::checksum {{a b} c}] eq [digest::checksum {{a c} c}]}
    } -result 0

    test digest-sites-1 {one and two sites are counted, a quoted dict is unwrapped} -body {
        list [digest::site_counts {4 92 3 184} 92] [digest::site_counts {{4 92}} 92] \
            [digest::site_counts {} 92] [digest::site_counts {{}} 92]
    } -result {{4 1 3 2} {4 1} {} {}}

    test digest-sites-2 {a width under a site or off the site pitch, an odd list or a negative index fail} -body {
        lmap sites {{4 91} {4 0} {4 93} {4 92 3} {-1 92} {x 92}} {catch {digest::site_counts $sites 92}}
    } -result {1 1 1 1 1 1}

    test digest-run-1 {a missing netlist fails} -body {
        digest::run [file join $::root tests cases routing case_none.spice] {} ladder
    } -returnCodes error -match glob -result {digest: no netlist *case_none.spice}

    test digest-run-2 {contacts other than ladder or pads fail} -body {
        digest::run [file join $::root tests cases routing case_inv.spice] {} all
    } -returnCodes error -result {digest: contacts "all" is neither ladder nor pads}

    test digest-run-3 {a garbled netlist fails} -body {
        digest::run [file join $::root tests cases netlists reject_garbled.spice] {} ladder
    } -returnCodes error -match glob -result {*reject_garbled.spice:5: device XM2:*}

    test digest-run-4 {a site past the last junction fails, one at it is built} -body {
        set path [file join $::root tests cases routing case_inv.spice]
        list [catch {digest::run $path {2 92} ladder} message] $message \
            [lindex [split [lindex [digest::run $path {1 92} ladder] 0 0] :] 0]
    } -result {1 {digest: site index 2 is past the last junction 1} digest}

    test digest-run-5 {one placement gives one digest twice, a wider one another} -body {
        set path [file join $::root tests cases routing case_inv.spice]
        set first [lrange [lindex [digest::run $path {} ladder] 0] 1 end]
        list [expr {$first eq [lrange [lindex [digest::run $path {} ladder] 0] 1 end]}] \
            [expr {$first eq [lrange [lindex [digest::run $path {1 92} ladder] 0] 1 end]}]
    } -result {1 0}

    test digest-run-6 {contacts on pads build the reserving placement} -body {
        set path [file join $::root tests cases routing case_inv.spice]
        string match "digest: case_inv sites {} pads *" [lindex [digest::run $path {} pads] 0 0]
    } -result 1

    # cleanupTests clears the counts, so the failures are read first
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    return $failed
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

source [file join $root template sky130_hd.tcl]
source [file join $root loom layout.tcl]
namespace eval digest {namespace import ::loom::geometry::tval}
digest::time_parts {items spacing_clauses bar_clauses connect}

if {$argv eq "-test"} {
    exit [expr {[digest::tests] == 0 ? 0 : 1}]
}
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh tests/tcl/problem_digest.tcl NETLIST SITES ?ladder|pads?"
    exit 1
}
lassign $argv path sites contacts
if {$contacts eq ""} {set contacts ladder}
if {[catch {digest::run $path $sites $contacts} result]} {
    puts stderr $result
    exit 1
}
lassign $result lines times
puts [join $lines \n]
puts [join $times \n]
exit 0
