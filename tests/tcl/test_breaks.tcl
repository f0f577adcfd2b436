# ============================================================================
# test_breaks.tcl               Tests of the diffusion break check
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file join $here .. ..]
set cases [file join $root tests cases breaks]
set script [file join $root checks breaks.tcl]
source $script

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc finger {name type d g s} {
    dict create name $name device $name type $type d $d g $g s $s w 84
}

# Breaks of a row under the given flips, counted apart from the check
proc count_breaks {slots flips} {
    set count 0
    set right {}
    foreach slot $slots o $flips {
        if {$slot eq {}} continue
        set nets [lrange $slot 0 1]
        if {$o} {set nets [lreverse $nets]}
        if {$right ne {} && $right ne [lindex $nets 0]} {incr count}
        set right [lindex $nets 1]
    }
    return $count
}

# Least breaks of a row over every flip of its devices
proc every_flip {slots} {
    set devices [llength [lsearch -all -not -exact $slots {}]]
    set least {}
    for {set mask 0} {$mask < (1 << $devices)} {incr mask} {
        set flips {}
        set bit 0
        foreach slot $slots {
            if {$slot eq {}} {
                lappend flips {}
            } else {
                lappend flips [expr {($mask >> $bit) & 1}]
                incr bit
            }
        }
        set count [count_breaks $slots $flips]
        if {$least eq {} || $count < $least} {set least $count}
    }
    return $least
}

proc permutations {items} {
    if {[llength $items] <= 1} {return [list $items]}
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [linsert $rest 0 $item]
        }
    }
    return $result
}

proc slots {fingers type} {
    lmap f $fingers {
        expr {[dict get $f type] eq $type
              ? [list [dict get $f d] [dict get $f s] [dict get $f name] [dict get $f g]]
              : [continue]}
    }
}

# Every pairing and order of a network: the flip pass, the stepped state and
# the flips the pass returns must each give the least of every flip, and the
# search must return the least over all of them. Returns the faults and the
# number of orders judged.
proc judge_flips {fingers} {
    set faults {}
    set orders 0
    set least {}
    foreach columns [breaks::pairings [slots $fingers nfet] [slots $fingers pfet]] {
        foreach order [permutations [lsearch -all $columns *]] {
            incr orders
            set total 0
            foreach row {0 1} {
                set row_slots [lmap index $order {lindex $columns $index $row}]
                set expected [every_flip $row_slots]
                lassign [breaks::row_pass $row_slots] cost flips
                set state {}
                foreach slot $row_slots {set state [breaks::step $state $slot]}
                if {$cost != $expected} {lappend faults "pass $cost, every flip $expected: $row_slots"}
                if {[breaks::close_row $state] != $expected} {lappend faults "step, every flip $expected: $row_slots"}
                if {[count_breaks $row_slots $flips] != $expected} {lappend faults "flips $flips: $row_slots"}
                incr total $expected
            }
            if {$least eq {} || $total < $least} {set least $total}
        }
    }
    set found [dict get [breaks::least $fingers] least]
    if {$found != $least} {lappend faults "search $found, every order $least"}
    return [list [llength $faults] $orders [lrange $faults 0 2]]
}

# Pseudo-random network of a given number of columns, from a linear
# congruential generator so that the fixed seed gives the same network on
# every Tcl
proc random_network {seed columns} {
    set nets {VGND VPWR a b c d}
    set fingers {}
    for {set k 0} {$k < $columns} {incr k} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set kind [lindex {both both nfet pfet} [expr {($seed >> 16) % 4}]]
        foreach type {nfet pfet} {
            if {$kind ne "both" && $kind ne $type} continue
            set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
            set d [lindex $nets [expr {($seed >> 16) % 6}]]
            set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
            set s [lindex $nets [expr {($seed >> 16) % 6}]]
            lappend fingers [finger $type$k $type $d g$k $s]
        }
    }
    return $fingers
}

# A small sky130A layout of one column list. Each column is
# {gate nleft nright pleft pright}, with {} {} for a row it leaves empty.
# Neighbouring devices of a row share one piece of diffusion where their
# facing nets agree and stand on two pieces otherwise. Every piece is
# contacted and taken on li to a metal1 track of its net, below the cell
# for the nfets and gates and above it for the pfets, and a net with both
# tracks joins them on li beyond the right edge. Nets listed in labels get
# a metal1 label.
proc draw {path columns labels} {
    set shapes [dict create]
    set nets {}
    set taps {}
    set pitch 150
    set rows {n {0 84 ndiff ndiffc nmos down} p {300 384 pdiff pdiffc pmoshvt up}}

    # Diffusion and gates
    foreach {row geometry} $rows {
        lassign $geometry bottom top diff contact gate direction
        set pieces {}
        set k 0
        set previous {}
        foreach column $columns {
            set x [expr {100 + $pitch * $k}]
            incr k
            if {$row eq "n"} {lassign $column - left right} else {lassign $column - - - left right}
            if {$left eq {}} continue
            if {$previous ne {} && [lindex $previous 1] eq $left} {
                lset pieces end 1 $x
            } else {
                if {$previous ne {}} {
                    lset pieces end 1 [expr {[lindex $previous 0] + 80}]
                }
                lappend pieces [list [expr {$x - 50}] $x $left]
            }
            dict lappend shapes $gate [list $x $bottom [expr {$x + 30}] $top]
            lappend pieces [list [expr {$x + 30}] {} $right]
            set previous [list $x $right]
        }
        if {[llength $pieces]} {
            lset pieces end 1 [expr {[lindex $previous 0] + 80}]
        }

        foreach piece $pieces {
            lassign $piece x1 x2 net
            set middle [expr {($x1 + $x2) / 2}]
            set c1 [expr {$middle - 17}]
            set c2 [expr {$middle + 17}]
            set cy1 [expr {$bottom + 25}]
            set cy2 [expr {$bottom + 59}]
            dict lappend shapes $diff [list $x1 $bottom $c1 $top] [list $c2 $bottom $x2 $top] \
                [list $c1 $bottom $c2 $cy1] [list $c1 $cy2 $c2 $top]
            dict lappend shapes $contact [list $c1 $cy1 $c2 $cy2]
            if {$net ni $nets} {lappend nets $net}
            lappend taps [list $net $direction $c1 $c2 [expr {$direction eq "down" ? $cy1 : $cy2}]]
        }
    }

    # Poly with one contact per column
    set k 0
    foreach column $columns {
        lassign $column net nleft - pleft
        set x [expr {100 + $pitch * $k}]
        set x2 [expr {$x + 30}]
        incr k
        if {$nleft ne {}} {dict lappend shapes poly [list $x 84 $x2 150]}
        dict lappend shapes polycont [list $x 150 $x2 184]
        if {$pleft ne {}} {dict lappend shapes poly [list $x 184 $x2 300]}
        if {$net ni $nets} {lappend nets $net}
        lappend taps [list $net down $x $x2 150]
    }

    # Tracks
    set edge [expr {100 + $pitch * [llength $columns] + 50}]
    set vias [dict create]
    foreach tap $taps {
        lassign $tap net direction x1 x2 y
        set index [lsearch -exact $nets $net]
        if {$direction eq "down"} {
            set ty1 [expr {-60 - 40 * $index}]
            dict lappend shapes locali [list $x1 [expr {$ty1 + 20}] $x2 $y]
        } else {
            set ty1 [expr {440 + 40 * $index}]
            dict lappend shapes locali [list $x1 $y $x2 $ty1]
        }
        dict lappend vias [list $net $direction] [list $x1 $ty1 $x2 [expr {$ty1 + 20}]]
    }
    foreach net $nets {
        set index [lsearch -exact $nets $net]
        if {[dict exists $vias [list $net down]] && [dict exists $vias [list $net up]]} {
            set x1 [expr {$edge + 60 * $index}]
            set x2 [expr {$x1 + 34}]
            set low [expr {-60 - 40 * $index}]
            set high [expr {440 + 40 * $index}]
            dict lappend vias [list $net down] [list $x1 $low $x2 [expr {$low + 20}]]
            dict lappend vias [list $net up] [list $x1 $high $x2 [expr {$high + 20}]]
            dict lappend shapes locali [list $x1 [expr {$low + 20}] $x2 $high]
        }
    }
    set texts {}
    set labelled {}
    dict for {key boxes} $vias {
        set boxes [lsort -integer -index 0 $boxes]
        lassign [lindex $boxes 0] start y1 - y2
        set start [expr {$start - 20}]
        set net [lindex $key 0]
        if {$net in $labels && $net ni $labelled} {
            lappend texts "rlabel metal1 $start $y1 [expr {$start + 10}] $y2 0 $net"
            lappend labelled $net
        }
        foreach box $boxes {
            dict lappend shapes viali $box
            dict lappend shapes metal1 [list $start $y1 [lindex $box 0] $y2]
            set start [lindex $box 2]
        }
        dict lappend shapes metal1 [list $start $y1 [expr {$start + 20}] $y2]
    }

    set lines {magic {tech sky130A} {magscale 1 2} {timestamp 0}}
    foreach layer {nmos pmoshvt ndiff pdiff ndiffc pdiffc poly polycont locali viali metal1} {
        if {![dict exists $shapes $layer]} continue
        lappend lines "<< $layer >>"
        foreach box [dict get $shapes $layer] {lappend lines "rect [join $box]"}
    }
    lappend lines "<< labels >>" {*}$texts "<< end >>"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc run {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $status $output]
}

proc report_rows {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [lmap line [split $text \n] {
        expr {[regexp {^\s+[0-9]+\s} $line] ? [regexp -all -inline {\S+} $line] : [continue]}
    }]
}

set work [makeDirectory breaks]
set report [file join $work report.txt]

# Column lists as drawn
set nand2_ab {
    {A Y M VPWR Y}
    {B M VGND Y VPWR}
}
set nand2_ba_old {
    {B M VGND Y VPWR}
    {A Y M VPWR Y}
}
set mux_drawn {
    {A0 A0N VGND A0N VPWR}
    {A1 VGND A1N VPWR A1N}
    {SN A0N XN A1N XN}
    {S XN A1N XN A0N}
    {S SN VGND SN VPWR}
    {XN VGND X VPWR X}
}

# ----------------------------------------------------------------------------
# Flip pass
# ----------------------------------------------------------------------------

set nand2 [list \
    [finger na nfet Y A M] [finger nb nfet M B VGND] \
    [finger pa pfet Y A VPWR] [finger pb pfet Y B VPWR]]
set aoi21 [list \
    [finger na1 nfet Y A1 N1] [finger na2 nfet N1 A2 VGND] [finger nb1 nfet Y B1 VGND] \
    [finger pa1 pfet P1 A1 VPWR] [finger pa2 pfet P1 A2 VPWR] [finger pb1 pfet Y B1 P1]]
set aoi221 [list \
    [finger na1 nfet Y A1 N1] [finger na2 nfet N1 A2 VGND] \
    [finger nb1 nfet Y B1 N2] [finger nb2 nfet N2 B2 VGND] [finger nc1 nfet Y C1 VGND] \
    [finger pa1 pfet P1 A1 VPWR] [finger pa2 pfet P1 A2 VPWR] \
    [finger pb1 pfet P2 B1 P1] [finger pb2 pfet P2 B2 P1] [finger pc1 pfet Y C1 P2]]
set mux [list \
    [finger m1 nfet A0N A0 VGND] [finger m2 pfet A0N A0 VPWR] \
    [finger m3 nfet A1N A1 VGND] [finger m4 pfet A1N A1 VPWR] \
    [finger m7 nfet XN SN A0N] [finger m8 pfet XN S A0N] \
    [finger m9 nfet XN S A1N] [finger m10 pfet XN SN A1N]]
set shared [list \
    [finger n1 nfet a G b] [finger n2 nfet b G c] [finger n3 nfet c H d] \
    [finger p1 pfet e G f] [finger p2 pfet f G VPWR] [finger p3 pfet e H VPWR]]

test breaks-flips-nand2 {the pass equals every flip on every order of the NAND2} -body {
    judge_flips $nand2
} -result {0 2 {}}

test breaks-flips-aoi21 {the pass equals every flip on every order of an AOI21} -body {
    judge_flips $aoi21
} -result {0 6 {}}

test breaks-flips-aoi221 {the pass equals every flip on every order of five columns} -body {
    judge_flips $aoi221
} -result {0 120 {}}

test breaks-flips-mux {the pass equals every flip on every order of the mux network} -body {
    judge_flips $mux
} -result {0 24 {}}

test breaks-flips-shared {the pass equals every flip with two pairings of one gate} -body {
    judge_flips $shared
} -result {0 12 {}}

foreach seed {7 11 13 17} {
    test breaks-flips-random-$seed "the pass equals every flip on a random network, seed $seed" -body {
        set network [random_network $seed 5]
        set result [judge_flips $network]
        list [lindex $result 0] [lindex $result 1] [llength $network]
    } -match glob -result {0 120 *}
}

# Each pair of rows has one best flip per device, and the other choice
# costs a break, so every comparison of the pass is met with the lesser
# value on either side.
foreach {name slots flips} {
    00 {{a b} {b c}} {0 0}
    10 {{b a} {b c}} {1 0}
    01 {{a b} {c b}} {0 1}
    11 {{b a} {c b}} {1 1}
} {
    test breaks-pass-$name "the pass turns each device to meet its neighbour ($flips)" -body {
        set state {}
        foreach slot $slots {set state [breaks::step $state $slot]}
        list [breaks::row_pass $slots] [breaks::close_row $state]
    } -result [list [list 0 $flips] 0]
}

test breaks-pass-empty {an empty slot is no break and keeps its neighbours consecutive} -body {
    breaks::row_pass {{a b} {} {c b}}
} -result {0 {0 {} 1}}

test breaks-pass-close-0 {the row ends in the cheaper of two unequal states, drain-left} -body {
    breaks::close_row [breaks::step [breaks::step {} {a b}] {b c}]
} -result 0

test breaks-pass-close-1 {the row ends in the cheaper of two unequal states, source-left} -body {
    list [breaks::step [breaks::step {} {a b}] {c b}] [breaks::close_row [breaks::step [breaks::step {} {a b}] {c b}]]
} -result {{1 0 b c} 0}

# ----------------------------------------------------------------------------
# Hand-counted networks
# ----------------------------------------------------------------------------

# The NAND2 pull-down in order (B, A) with the flips of (A, B) drawn
# m|B|VGND Y|A|M has VGND facing Y, one break. Best flips give
# VGND|B|M|A|Y, no break.
test breaks-nand2-old-flips {the NAND2 of (B, A) with old flips has one break} -body {
    list [count_breaks {{Y M} {M VGND}} {1 0}] \
         [lindex [breaks::row_pass {{M VGND} {Y M}}] 0] \
         [dict get [breaks::least $nand2] least]
} -result {1 0 0}

# AOI21: VGND|A2|N1|A1|Y|B1|VGND and P1|A2|VPWR|A1|P1|B1|Y, no break
test breaks-aoi21-hand {the AOI21 has no break at best} -body {
    dict get [breaks::least $aoi21] least
} -result 0

# Three nfets on node a: a meets only two of them, so one break is left
test breaks-star-hand {three devices on one node leave one break} -body {
    dict get [breaks::least [list [finger x nfet a X b] [finger y nfet a Y c] [finger z nfet a Z d]]] least
} -result 1

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

test breaks-mux-pairing {common-gate pairing of the mux network leaves one break} -body {
    set netlist [breaks::read_netlist [file join $root cells ex_mux2t_1.spice]]
    set fingers [breaks::fingers [dict get $netlist devices]]
    set members [lindex [breaks::networks $fingers] 0]
    set chosen [lmap f $fingers {expr {[dict get $f name] in $members ? $f : [continue]}}]
    set found [breaks::least $chosen]
    set columns [lmap column [dict get $found arrangement] {
        lassign $column n - p
        expr {[lindex $n 3] eq [lindex $p 3] ? [lindex $n 3] : "split"}
    }]
    list $members [dict get $found least] [dict get $found pairings] [lsort $columns]
} -result {{XM1 XM2 XM3 XM4 XM7 XM8 XM9 XM10} 1 1 {A0 A1 S SN}}

# Columns a-b, c-d and b-c of one row: the first order tried, as listed, has
# a break and a later one has none, and the last one tried has a break again.
test breaks-order-later {the least order is found after a worse first order} -body {
    dict get [breaks::least [list [finger x nfet a X b] [finger y nfet c Y d] [finger z nfet b Z c]]] least
} -result 0

test breaks-order-first {the least order is kept when the first order is least} -body {
    dict get [breaks::least [list [finger x nfet a X b] [finger z nfet b Z c] [finger y nfet c Y d]]] least
} -result 0

# Gate G has two nfets and two pfets. The nfet chain a-b-c-d fixes the
# order, so only one pairing puts the pfet chain in order too.
proc gate_pair {first second} {
    list [finger n1 nfet a G b] [finger n2 nfet b G c] [finger nh nfet c H d] \
         [finger p1 pfet {*}$first] [finger p2 pfet {*}$second] [finger ph pfet g H h]
}

test breaks-pairing-later {the least pairing comes after a worse first pairing} -body {
    set found [breaks::least [gate_pair {f G g} {e G f}]]
    set pairs [lmap column [dict get $found arrangement] {
        lassign $column n - p
        list [lindex $n 2] [lindex $p 2]
    }]
    list [dict get $found least] [dict get $found pairings] [lsort $pairs]
} -result {0 2 {{n1 p2} {n2 p1} {nh ph}}}

test breaks-pairing-first {the first pairing is kept when it is least} -body {
    set found [breaks::least [gate_pair {e G f} {f G g}]]
    set pairs [lmap column [dict get $found arrangement] {
        lassign $column n - p
        list [lindex $n 2] [lindex $p 2]
    }]
    list [dict get $found least] [lsort $pairs]
} -result {0 {{n1 p1} {n2 p2} {nh ph}}}

test breaks-pairing-alone {a device without a partner of its gate stands alone} -body {
    breaks::pairings {{a b n1 G} {b c n2 G}} {{e f p1 G}}
} -result {{{{a b n1 G} {e f p1 G}} {{b c n2 G} {}}} {{{b c n2 G} {e f p1 G}} {{a b n1 G} {}}}}

# ----------------------------------------------------------------------------
# Networks and fingers
# ----------------------------------------------------------------------------

test breaks-networks-join {a device joining two earlier groups merges them under the first} -body {
    breaks::networks [list [finger x nfet a X b] [finger y nfet c Y d] [finger z nfet b Z c] [finger w nfet e W VGND]]
} -result {{x y z} w}

test breaks-networks-later {a later device joins the group of an earlier net} -body {
    breaks::networks [list [finger x nfet a X b] [finger y nfet c Y d] [finger z nfet c Z b] [finger w nfet VGND W VPWR]]
} -result {{x y z} w}

test breaks-networks-supplies {supplies do not join networks} -body {
    breaks::networks [list [finger x nfet Y X VGND] [finger y nfet Z Y VGND]]
} -result {x y}

test breaks-fingers {a device past its finger limit counts as one device per finger} -body {
    set netlist [breaks::read_netlist [file join $cases folded.spice]]
    lmap f [breaks::fingers [dict get $netlist devices]] {list [dict get $f name] [dict get $f w]}
} -result {{XM1_f0 126} {XM1_f1 126} {XM2_f0 197} {XM2_f1 197}}

test breaks-fingers-nf {nf above the count the limit asks for sets the fingers} -body {
    set device [dict create name XM1 type nfet d Y g A s VGND w 252 nf 3 m 1]
    lmap f [breaks::fingers [list $device]] {list [dict get $f name] [dict get $f w]}
} -result {{XM1_f0 84} {XM1_f1 84} {XM1_f2 84}}

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

proc one_transistor {rects} {
    set layout [dict create unit 0.005 labels {} rects $rects]
    lmap t [breaks::extract $layout] {list [dict get $t box] [dict get $t w]}
}

test breaks-gate-split-up {a gate drawn as two rectangles, lower one first} -body {
    one_transistor {{nmos 100 0 130 40} {nmos 100 40 130 84} {ndiff 50 0 100 84} {ndiff 130 0 180 84}}
} -result {{{100 0 130 84} 84}}

test breaks-gate-split-down {a gate drawn as two rectangles, upper one first} -body {
    one_transistor {{nmos 100 40 130 84} {nmos 100 0 130 40} {ndiff 50 0 100 84} {ndiff 130 0 180 84}}
} -result {{{100 0 130 84} 84}}

test breaks-gate-uncut {diffusion that runs past the gate fails} -body {
    one_transistor {{nmos 100 0 130 84} {ndiff 50 0 100 84} {ndiff 130 0 180 84} {ndiff 100 84 130 90}}
} -returnCodes error -match glob -result {*is not cut by the gate}

test breaks-map-width {parallel fingers of one net map by their width, in either order} -body {
    set fingers [list [dict create name w1 device w1 type nfet d Y g A s VGND w 84] \
                      [dict create name w2 device w2 type nfet d Y g A s VGND w 126]]
    set narrow [dict create type nfet box {0 0 30 84} where a w 84 gate A left Y right VGND]
    set wide [dict create type nfet box {200 0 230 126} where b w 126 gate A left VGND right Y]
    list [breaks::map [list $narrow $wide] $fingers] [breaks::map [list $wide $narrow] $fingers] \
         [breaks::map [list $narrow $wide] [lreverse $fingers]]
} -result {{w1 w2} {w2 w1} {w1 w2}}

test breaks-drawn-nand2 {the NAND2 drawn in order (A, B) has no break} -body {
    set transistors [breaks::extract [breaks::read_mag [draw [file join $work nand2.mag] $nand2_ab {A B Y VGND VPWR}]]]
    set fingers [breaks::fingers [dict get [breaks::read_netlist [file join $cases nand2.spice]] devices]]
    set names [breaks::map $transistors $fingers]
    list $names [breaks::drawn $transistors $names {XM1 XM2 XM3 XM4}]
} -result {{XM1 XM3 XM2 XM4} 0}

test breaks-drawn-nand2-old {the NAND2 drawn in order (B, A) with old flips has one break} -body {
    set transistors [breaks::extract [breaks::read_mag [draw [file join $work nand2.mag] $nand2_ba_old {A B Y VGND VPWR}]]]
    set fingers [breaks::fingers [dict get [breaks::read_netlist [file join $cases nand2.spice]] devices]]
    set names [breaks::map $transistors $fingers]
    list $names [breaks::drawn $transistors $names {XM1 XM2 XM3 XM4}]
} -result {{XM2 XM4 XM1 XM3} 1}

test breaks-drawn-internal {an internal net without a label is matched through its devices} -body {
    set transistors [breaks::extract [breaks::read_mag [draw [file join $work nand2.mag] $nand2_ab {A B Y VGND VPWR}]]]
    lsort -unique [lmap t $transistors {expr {[string index [dict get $t right] 0] eq "#" ? "unlabelled" : [continue]}}]
} -result unlabelled

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

test breaks-run-nand2 {the NAND2 at its least passes} -body {
    draw [file join $work nand2.mag] $nand2_ab {A B Y VGND VPWR}
    list [lindex [run $report $cases $work nand2] 0] [report_rows $report]
} -result {0 {{1 XM1 XM2 XM3 XM4 0 0 equal (1 pairing, 2 orders)}}}

test breaks-run-nand2-old {the NAND2 with old flips, above its least, fails} -body {
    draw [file join $work nand2.mag] $nand2_ba_old {A B Y VGND VPWR}
    set result [run $report $cases $work nand2]
    list [lindex $result 0] [report_rows $report] [string match "*nand2: fail*" [lindex $result 1]]
} -result {1 {{1 XM1 XM2 XM3 XM4 1 0 differs (1 pairing, 2 orders)}} 1}

test breaks-run-mux {the mux as drawn has its one break and passes} -body {
    draw [file join $work ex_mux2t_1.mag] $mux_drawn {A0 A1 S X VGND VPWR}
    list [lindex [run $report [file join $root cells] $work ex_mux2t_1] 0] \
         [lmap row [report_rows $report] {lrange $row end-6 end-5}]
} -result {0 {{1 1} {0 0} {0 0}}}

test breaks-run-folded {folded fingers are devices of their network} -body {
    draw [file join $work folded.mag] {{A VGND Y VPWR Y} {A Y VGND Y VPWR}} {A Y VGND VPWR}
    list [lindex [run $report $cases $work folded] 0] [report_rows $report]
} -result {0 {{1 XM1_f0 XM1_f1 XM2_f0 XM2_f1 0 0 equal (2 pairings, 4 orders)}}}

test breaks-run-large {a network of more than eight devices is listed as not searched} -body {
    draw [file join $work nand5.mag] {
        {A Y M1 VPWR Y} {B M1 M2 Y VPWR} {C M2 M3 VPWR Y} {D M3 M4 Y VPWR} {E M4 VGND VPWR Y}
    } {A B C D E Y VGND VPWR}
    set result [run $report $cases $work nand5]
    list [lindex $result 0] [lrange [lindex [report_rows $report] 0] 11 end] \
         [string match "*1 not searched*" [lindex $result 1]]
} -result {0 {0 - not searched, 10 devices is more than 8} 1}

test breaks-run-unmapped {a drawn transistor that maps to no device fails} -body {
    set wrong [lreplace $mux_drawn 2 2 {SN A0N X A1N XN}]
    draw [file join $work ex_mux2t_1.mag] $wrong {A0 A1 S X VGND VPWR}
    set result [run $report [file join $root cells] $work ex_mux2t_1]
    list [lindex $result 0] [string match "*maps to no device*" [lindex $result 1]]
} -result {1 1}

test breaks-run-no-netlist {a missing netlist fails} -body {
    draw [file join $work nand2.mag] $nand2_ab {A B Y VGND VPWR}
    set result [run $report [file join $cases none] $work nand2]
    list [lindex $result 0] [string match "*cannot open the netlist*" [lindex $result 1]]
} -result {1 1}

test breaks-run-garbled {a garbled netlist line fails} -body {
    draw [file join $work garbled.mag] $nand2_ab {A B Y VGND VPWR}
    set result [run $report $cases $work garbled]
    list [lindex $result 0] [string match "*garbled.spice:9: device XM4: expected four nets*" [lindex $result 1]]
} -result {1 1}

test breaks-run-statement {a statement the check cannot read fails} -body {
    draw [file join $work statement.mag] $nand2_ab {A B Y VGND VPWR}
    set result [run $report $cases $work statement]
    list [lindex $result 0] [string match "*statement.spice:8: cannot read 'R1*" [lindex $result 1]]
} -result {1 1}

test breaks-run-no-layout {a missing layout fails} -body {
    set result [run $report $cases [file join $work none] nand2]
    list [lindex $result 0] [string match "*cannot open the layout*" [lindex $result 1]]
} -result {1 1}

test breaks-run-kit {a layout of another technology fails} -body {
    set path [draw [file join $work kit.mag] $nand2_ab {A B Y VGND VPWR}]
    set channel [open $path]
    set text [string map {sky130A nokit} [read $channel]]
    close $channel
    file copy -force [file join $cases nand2.spice] [file join $work kit.spice]
    set channel [open [file join $work kit.mag] w]
    puts -nonewline $channel $text
    close $channel
    set result [run $report $work $work kit]
    list [lindex $result 0] [string match "*technology 'nokit' is not sky130A*" [lindex $result 1]]
} -result {1 1}

test breaks-run-usage {too few arguments fail} -body {
    lindex [run $report $cases] 0
} -result 1

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {exit 1}
