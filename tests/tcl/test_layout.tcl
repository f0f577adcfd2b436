# ============================================================================
# test_layout.tcl               Tests of sharing, placement and routing
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file join $here .. ..]
source [file join $root template sky130_hd.tcl]
source [file join $root loom layout.tcl]

proc rowdev {dev left right gate} {
    dict create dev $dev left $left right $right gate $gate
}

# Two inverters whose order puts a signal between their supplies
set inverterA [dict create n [rowdev n1 A0N VGND A0] p [rowdev p1 A0N VPWR A0]]
set inverterB [dict create n [rowdev n2 VGND B0N B0] p [rowdev p2 VPWR B0N B0]]

# ----------------------------------------------------------------------------
# Sharing
# ----------------------------------------------------------------------------

test sharing-mirror-1 {a network is mirrored to share the supply with the next} -body {
    set orders [list [dict create columns [list $inverterA]] [dict create columns [list $inverterB]]]
    set columns [loom::sharing::concatenate {} $orders {VPWR VGND}]
    list [dict get [lindex $columns 0] n left] [dict get [lindex $columns 0] n right] \
        [dict get [lindex $columns 1] n left]
} -result {A0N VGND VGND}

test sharing-joins-1 {a series node used by two devices only gets no contact} -body {
    set columns [list [dict create n [rowdev n1 Y M A] p {}] [dict create n [rowdev n2 M VGND B] p {}]]
    set usage [dict create Y 1 M 2 VGND 1 A 1 B 1]
    set join [lindex [dict get [loom::sharing::joins $columns $usage {Y}] n] 0]
    list [dict get $join kind] [dict get $join contact]
} -result {shared 0}

test sharing-joins-2 {different facing nets make a break with contacts} -body {
    set columns [list [dict create n [rowdev n1 Y M A] p {}] [dict create n [rowdev n2 Q VGND B] p {}]]
    set usage [dict create Y 1 M 1 Q 1 VGND 1 A 1 B 1]
    set join [lindex [dict get [loom::sharing::joins $columns $usage {}] n] 0]
    list [dict get $join kind] [dict get $join contact]
} -result {break 1}

# ----------------------------------------------------------------------------
# Row heights
# ----------------------------------------------------------------------------

test row-1 {the template's row breaks no rule} -body {
    loom::placement::row_faults $::template
} -result {}

test row-2 {finger limits follow from the row} -body {
    dict get $::template finger_limit
} -result {nfet 0.63 pfet 0.985}

# Each height moved 0.005 um past its rule is caught, naming the rule
proc moved {key delta {index -1}} {
    set template $::template
    set value [dict get $template rows $key]
    if {$index >= 0} {
        lset value $index [expr {[lindex $value $index] + $delta}]
    } else {
        set value [expr {$value + $delta}]
    }
    dict set template rows $key $value
    join [loom::placement::row_faults $template] "; "
}

foreach {name key delta index rule} {
    poly-low-1     poly_low   -0.005 -1 poly.2
    poly-low-2     poly_low    0.005 -1 poly.8
    n-bottom-1     n_bottom   -0.005 -1 poly.8
    n-top-1        n_top       0.005 -1 licon.14
    pad-low-1      pad_poly    0.005  0 licon.8a
    pad-high-1     pad_poly   -0.005  1 licon.8a
    pad-li-low-1   pad_li      0.005  0 li.5
    pad-li-high-1  pad_li     -0.005  1 li.5
    psdm-1         psdm_edge  -0.005 -1 licon.9
    psdm-2         psdm_edge   0.005 -1 psd.5a
    p-bottom-1     p_bottom   -0.005 -1 psd.5a
    p-top-1        p_top       0.005 -1 poly.8
    poly-high-1    poly_high   0.005 -1 poly.2
} {
    test row-$name "$key moved by $delta um breaks $rule" -body {
        moved $key $delta $index
    } -match glob -result "$rule: *"
}

test row-gate-1 {the gate licon moved up by 0.005 um breaks licon.9 and the pfet spacing} -body {
    moved gate_cut 0.005 1
} -match glob -result {*licon.9: psdm edge above the gate licon*}

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

proc strap {row w supply} {
    set options [loom::placement::strap_options [loom::placement::values $::template] $row $w $supply]
    lassign [lindex $options 0] cuts li
    list [llength $cuts] [expr {[lindex $li 2] - [lindex $li 0]}]
}

test strap-1 {a 0.63 um nfet off the rail takes two cuts on a 0.33 um strap} -body {
    strap n 126 0
} -result {2 66}

test strap-2 {a 0.595 um nfet keeps one cut, under the two-cut width of 0.60 um} -body {
    strap n 119 0
} -result {1 66}

test strap-3 {a 0.60 um nfet on VGND takes two cuts} -body {
    lindex [strap n 120 1] 0
} -result 2

# The cut rule asks for two cuts from 0.60 um where 0.06 um of diffusion
# lies beside the cuts and from 0.64 um where 0.04 um does
test cuts-rule-1 {two cuts are asked from 0.60 um with 0.06 um beside and from 0.64 um with 0.04 um} -body {
    lmap w {0.595 0.60 0.635 0.64} {
        list [loom::placement::cuts_asked $::template $w 0.06] [loom::placement::cuts_asked $::template $w 0.04]
    }
} -result {{1 1} {2 1} {2 1} {2 2}}

test strap-4 {a 0.985 um pfet off the rail takes two cuts} -body {
    lindex [strap p 197 0] 0
} -result 2

test strap-5 {every strap keeps li.3 from the rail it does not join} -body {
    set v [loom::placement::values $::template]
    set bad {}
    foreach row {n p} {
        foreach w {84 100 119 120 126 160 197} {
            if {$row eq "n" && $w > 126} continue
            foreach option [loom::placement::strap_options $v $row $w 0] {
                lassign [lindex $option 1] x0 y0 x1 y1
                if {$row eq "n" && $y0 < 17 + 36} {lappend bad "$row $w $y0"}
                if {$row eq "p" && $y1 > 544 - 17 - 36} {lappend bad "$row $w $y1"}
            }
        }
    }
    set bad
} -result {}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

proc place_two {second widths} {
    set columns [list [dict create n [rowdev n1 Y VGND A] p [rowdev p1 Y VPWR A]] $second]
    set usage [dict create VGND 3 VPWR 3 Y 4 Z 4 Q 2 A 2 B 2]
    set joins [loom::sharing::joins $columns $usage {Y Z}]
    loom::placement::place $::template $columns $joins $widths {VPWR VGND} tight
}

# A row-end signal contact with two cuts on the left of a supply contact
# that a break follows: the supply strap is placed first and the end strap
# moves outward from it. With the end strap placed first, the 0.63 um nfet
# (a 0.33 um strap for two cuts) left no place for the VGND strap, and
# column 0 found no place within 2 um (the re-sized ex_xorxnr2_1 stopped so).
test placement-end-1 {a two-cut signal contact at the left row end leaves room for the supply strap} -body {
    set placed [place_two [dict create n [rowdev n2 Z VGND B] p [rowdev p2 Z VPWR B]] \
        [dict create n1 126 p1 197 n2 84 p2 126]]
    set cuts 0
    foreach item [dict get $placed shapes] {
        if {[dict get $item layer] eq "ndiffc" && [dict get $item net] eq "Y"} {incr cuts}
    }
    list [expr {[dict get $placed width] % 92}] $cuts
} -result {0 2}

proc pitch {placed} {
    set xs [dict get $placed xs]
    expr {[lindex $xs 1] - [lindex $xs 0]}
}

# Every pair of poly shapes of two columns keeps poly.2 and its margin
proc poly_clear {placed} {
    set polys {}
    foreach item [dict get $placed shapes] {
        if {[dict get $item layer] eq "poly"} {lappend polys [dict get $item rect]}
    }
    set least 1e9
    foreach a $polys {
        foreach b $polys {
            set g [loom::geometry::gap $a $b]
            if {$g > 0} {set least [expr {min($least, $g)}]}
        }
    }
    return $least
}

test placement-pitch-1 {shared contacted supply diffusion keeps the contacted pitch of 0.45 um or more} -body {
    set placed [place_two [dict create n [rowdev n2 VGND Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 126 n2 84 p2 126]]
    list [expr {[pitch $placed] >= 90}] [expr {[poly_clear $placed] >= 44}]
} -result {1 1}

test placement-pitch-2 {a break costs at least 1.02 um} -body {
    set placed [place_two [dict create n [rowdev n2 Q Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 126 n2 84 p2 126]]
    expr {[pitch $placed] >= 204}
} -result 1

test placement-pitch-3 {unequal widths on shared diffusion take the step pitch of 0.485 um} -body {
    set placed [place_two [dict create n [rowdev n2 VGND Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 126 n2 126 p2 126]]
    expr {[pitch $placed] >= 97}
} -result 1

test placement-corridor-1 {the reserving compaction keeps an li1 corridor for a net contacted in both rows at one junction} -body {
    set columns [list [dict create n [rowdev n1 VGND Y A] p [rowdev p1 VPWR Y A]] \
        [dict create n [rowdev n2 Y VGND B] p [rowdev p2 Y VPWR B]]]
    set usage [dict create VGND 2 VPWR 2 Y 4 A 2 B 2]
    set joins [loom::sharing::joins $columns $usage {Y}]
    set placed [loom::placement::place $::template $columns $joins \
        [dict create n1 84 p1 126 n2 84 p2 126] {VPWR VGND} reserved]
    set xs [dict get $placed xs]
    set middle [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}]
    lmap pad [dict get $placed pads] {expr {abs($pad - $middle) >= 70}}
} -result {1 1}

# The output of a NAND2 leaves the nfet row at its left end and crosses the
# band at its pfet contact between the gates: both lines keep the corridor
# of 0.35 um from every pad
test placement-corridor-2 {NAND2: the reserving compaction keeps the output's exit and crossing clear of both pads} -body {
    set columns [list [dict create n [rowdev n1 Y N1 A] p [rowdev p1 VPWR Y A]] \
        [dict create n [rowdev n2 N1 VGND B] p [rowdev p2 Y VPWR B]]]
    set usage [dict create VGND 1 VPWR 2 Y 3 N1 2 A 2 B 2]
    set joins [loom::sharing::joins $columns $usage {Y}]
    set placed [loom::placement::place $::template $columns $joins \
        [dict create n1 126 p1 197 n2 126 p2 197] {VPWR VGND} reserved]
    set lines {}
    foreach contact [dict get $placed contacts] {
        if {[dict get $contact net] eq "Y"} {lappend lines [dict get $contact x]}
    }
    set clear 1
    foreach line $lines {
        foreach pad [dict get $placed pads] {
            if {abs($pad - $line) < 70} {set clear 0}
        }
    }
    list [llength $lines] $clear
} -result {2 1}

# The middle column of an nfet stack holds no contact in either row, and
# both compactions place it
test placement-series-1 {a column with no diffusion contact is placed by both compactions} -body {
    set columns [list [dict create n [rowdev n1 Y N1 A] p [rowdev p1 VPWR Y A]] \
        [dict create n [rowdev n2 N1 N2 B] p {}] \
        [dict create n [rowdev n3 N2 VGND C] p [rowdev p3 Y VPWR C]]]
    set usage [dict create VGND 1 VPWR 2 Y 3 N1 2 N2 2 A 2 B 1 C 2]
    set joins [loom::sharing::joins $columns $usage {Y}]
    set widths [dict create n1 84 p1 84 n2 84 n3 84 p3 84]
    lmap style {tight reserved} {
        llength [dict get [loom::placement::place $::template $columns $joins $widths {VPWR VGND} $style] xs]
    }
} -result {3 3}

test placement-width-1 {the cell width is whole sites} -body {
    set placed [place_two [dict create n [rowdev n2 VGND Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 126 n2 84 p2 126]]
    expr {[dict get $placed width] % 92}
} -result 0

test placement-grid-1 {every column lies on the 0.005 um grid} -body {
    set placed [place_two [dict create n [rowdev n2 VGND Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 126 n2 84 p2 126]]
    set ok 1
    foreach x [dict get $placed xs] {
        if {![string is integer -strict $x]} {set ok 0}
    }
    set ok
} -result 1

# ----------------------------------------------------------------------------
# Routing and pins
# ----------------------------------------------------------------------------

# Solver runs of the tests go to a scratch folder of their own, outside
# the work tree, so that an interrupted run leaves nothing to commit
set ::run [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] loom-run-[pid]]

# A cell whose rlimits are too small ends every call unknown. Each one moves
# the search on, as an unsat call would, until the sites run out, and no
# line calls a placement unsat
test routing-rlimit-1 {calls that end unknown at a small rlimit move the search on and say unknown} -body {
    set small [dict replace $::template routing [dict merge [dict get $::template routing] \
        {search_rlimit 1000 narrow_rlimit 1000 sites 1}]]
    set stopped [catch {loom::synthesise $small [file join $root tests cases routing case_inv.spice] $::run} message]
    list $stopped [string match "routing: no routing within 1 added sites*" $message] \
        [regexp -all {: unknown at the rlimit of 1000; 1 calls} $message] [regexp -all {unsat} $message] \
        [string match "*(tight, compacted, contact ladder): unknown at the rlimit of 1000; 1 calls*" $message] \
        [string match "*(reserved, sites 0 1, contacts on pads): unknown at the rlimit of 1000; 1 calls*" $message]
} -result {1 1 4 0 1 1}

test routing-buffer-1 {a buffer routes at its placed width with pins on the grid} -body {
    set layout [loom::synthesise $::template [file join $root tests cases netlists layout_buffer.spice] $::run]
    set onGrid 1
    dict for {port pin} [dict get $layout pins] {
        lassign [dict get $pin access] x y
        if {($x - 46) % 92 != 0 || ($y - 34) % 68 != 0} {set onGrid 0}
    }
    list [lsort [dict keys [dict get $layout pins]]] $onGrid [dict get $layout sites]
} -result {{A X} 1 {}}

test notches-fill-1 {facing shapes of one net are joined across their common span} -body {
    loom::gap_fill {0 0 34 100} {50 20 84 60}
} -result {34 20 50 60}

test notches-fill-2 {shapes that meet diagonally get the corner box} -body {
    loom::gap_fill {0 0 34 34} {50 50 84 84}
} -result {34 34 50 50}

test notches-fill-3 {a notch is filled once and a fill opens no second notch} -body {
    set shapes [list {locali {0 0 34 100} N} {locali {50 0 84 100} N}]
    set fills [loom::fill_notches $::template $shapes]
    list [llength $fills] [lindex $fills 0 1]
} -result {1 {34 0 50 100}}

# Two met1 via pads of one net on neighbouring tracks that overlap by
# 0.02 um are joined by a fill 0.14 um wide, m1.1, not by a 0.02 um neck;
# pads that overlap by 0.14 um keep their fill, and so do pads that only
# meet at a corner
test notches-fill-5 {a met1 fill across a common span narrower than m1.1 is widened to it, in both orders} -body {
    list [loom::wide_fill {1492 329 1496 351} {1360 351 1496 397} {1492 283 1628 329} 28] \
        [loom::wide_fill {1492 329 1496 351} {1492 283 1628 329} {1360 351 1496 397} 28] \
        [loom::wide_fill {1468 329 1496 351} {1360 351 1496 397} {1468 283 1604 329} 28] \
        [loom::wide_fill {1496 329 1500 351} {1360 351 1496 397} {1500 283 1636 329} 28]
} -result {{1480 329 1508 351} {1480 329 1508 351} {1468 329 1496 351} {1496 329 1500 351}}

test notches-fill-4 {shapes of two nets are never joined} -body {
    loom::fill_notches $::template [list {locali {0 0 34 100} N} {locali {50 0 84 100} M}]
} -result {}

test routing-via-1 {a via carries two mcons 0.20 um apart along its track} -body {
    loom::routing::grid $::template 920 {200} {0.85}
    lassign [loom::routing::via_cuts 0 [lsearch $loom::routing::state(ys) 170]] a b
    list [expr {[lindex $b 0] - [lindex $a 2]}] [expr {[lindex $a 1] == [lindex $b 1]}]
} -result {40 1}

test routing-via-2 {a stacked via carries two mcons 0.20 um apart across its track} -body {
    loom::routing::grid $::template 920 {200} {0.85}
    lassign [loom::routing::via_cuts 0 [lsearch $loom::routing::state(ys) 170] v] a b
    list [expr {[lindex $b 1] - [lindex $a 3]}] [expr {[lindex $a 0] == [lindex $b 0]}]
} -result {40 1}

test routing-via-3 {the met1 of a stacked via takes m1.5's end enclosure across the track} -body {
    loom::routing::grid $::template 920 {200} {0.85}
    lassign [loom::routing::via_pad 0 [lsearch $loom::routing::state(ys) 170] v] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
} -result {58 120}

# The ladder of node heights: 0.175 um apart from the lowest li1 centre
# that clears the VGND rail's li1 (0.085 + 0.18 + 0.085 = 0.35 um), with
# the pin heights 0.51 and 0.85 um, the track height 0.73 um and the gate
# contact centre (1.16 um) added. A ladder height within 0.05 um of an
# added one is dropped (0.525, 0.70 and 0.875 um here).
test routing-rung-1 {the node heights stand 0.175 um apart with the added heights between} -body {
    loom::routing::grid $::template 920 {200}
    set ys $loom::routing::state(ys)
    list [lrange $ys 0 4] [expr {232 in $ys}] [expr {[lindex $ys end] <= 544 - 70}]
} -result {{70 102 146 170 210} 1 1}

test routing-thin-1 {a line within the merge distance of a kept one is dropped, in both orders of the groups} -body {
    list [loom::thin {{100 200} {109 110 150}} 10] [loom::thin {{109 110 150} {100 200}} 10]
} -result {{100 110 150 200} {109 110 150 200}}

# ----------------------------------------------------------------------------
# Satisfiability problem
# ----------------------------------------------------------------------------

# The item of a via of one kind at a node, found by its shapes
proc via_item {kind x y} {
    upvar #0 loom::routing::state state
    set ix [lsearch $state(xs) $x]
    set iy [lsearch $state(ys) $y]
    for {set id 1} {$id <= $state(items)} {incr id} {
        lassign $state(item,$id) itemKind a
        if {$itemKind eq "via$kind" && $a eq "l,$ix,$iy"} {return $id}
    }
    error "no via$kind item at $x $y"
}

# Whether the problem holds a clause that excludes two items whichever nets
# own them
proc excluded {a b} {
    upvar #0 loom::routing::state state
    set pair [lsort -integer [list [expr {-$state(used,$a)}] [expr {-$state(used,$b)}]]]
    foreach clause $state(clauses) {
        if {[lsort -integer $clause] eq $pair} {return 1}
    }
    return 0
}

# Two nets P and Q with terminals at both ends of a wide cell, so that both
# may own every via of the grid
proc two_nets {xs heights} {
    loom::routing::grid $::template 2760 $xs $heights
    loom::routing::problem [dict create P {{40 150 74 190} {2660 150 2694 190}} \
        Q {{40 300 74 340} {2660 300 2694 340}}] {}
}

# Two vias along neighbouring tracks (y = 0.85 and 1.19 um): the right mcon
# of the lower one ends at x = 1.27 um and y = 0.935 um, the left mcon of the
# upper one starts at y = 1.105 um, 0.17 um higher. 0.06 um apart in x they
# are 0.180 um apart corner to corner, under ct.2 plus its margin (0.20 um);
# 0.105 um apart they are 0.199 um and 0.11 um apart 0.2015 um.
proc mcons_apart {dx} {
    set x2 [expr {254 + 54 + $dx}]
    two_nets [list 200 $x2] {0.85 1.19}
    excluded [via_item h 200 170] [via_item h $x2 238]
}

test routing-mcon-1 {two vias whose mcons are 0.06 um apart in x and 0.17 um in y are excluded} -body {
    mcons_apart 12
} -result 1

test routing-mcon-2 {mcons 0.105 um apart in x are excluded, 0.11 um apart are not} -body {
    list [mcons_apart 21] [mcons_apart 22]
} -result {1 0}

test routing-mcon-3 {two vias of one net on neighbouring tracks at one x are excluded} -body {
    two_nets {200} {0.85 1.19}
    excluded [via_item h 200 170] [via_item h 200 238]
} -result 1

# A node at x = 2.00 um on the lowest track (y = 0.51 um), with the VGND
# rail's met1 below it and straps of net S to its left, right and above.
# A second mcon 0.37 um away on either side or above reaches li1 0.175 um
# from a strap with the gaps given, and one below meets the rail's met1.
# With every form closed the node offers a single mcon to P and Q, where
# the cut rule lets the router offer single mcons at all.
proc single_mcon {left right top {fixed 1}} {
    upvar #0 loom::routing::state state
    set template $::template
    dict set template cut_rule single_mcons 1
    loom::routing::grid $template 2760 {400} {0.51}
    loom::routing::fix metal1 {0 -48 2760 48} VGND rail
    set straps [list [list 200 60 [expr {309 - $left}] 200] [list [expr {491 + $right}] 60 600 200] \
        [list 360 [expr {193 + $top}] 440 300]]
    if {$fixed} {
        foreach strap $straps {loom::routing::fix locali $strap S}
    }
    set terminals [dict create P {{40 150 74 190} {2660 150 2694 190}} \
        Q [concat {{40 400 74 440} {2660 400 2694 440}} [expr {$fixed ? {} : $straps}]]]
    loom::routing::problem $terminals {}
    set iy [lsearch $state(ys) 102]
    for {set id 1} {$id <= $state(items)} {incr id} {
        lassign $state(item,$id) kind a
        if {$kind ne "via1" || $a ne "l,0,$iy"} continue
        if {![info exists state(forms,$id,P)]} {return [list $state(owners,$id) {}]}
        return [list $state(owners,$id) [lmap form [lindex $state(forms,$id,P) 3] {lindex $form 2}]]
    }
    return none
}

test routing-single-1 {a single mcon is offered where fixed straps and the rail close every form} -body {
    single_mcon 35 35 35
} -result {{P Q} {{li1 strap li.3} {li1 strap li.3} {li1 strap li.3} {met1 rail m1.2}}}

test routing-single-2 {a strap 0.005 um past li.3 plus its margin leaves a form open, across or along the track} -body {
    list [single_mcon 36 35 35] [single_mcon 35 36 35] [single_mcon 35 35 36]
} -result {none none none}

test routing-single-3 {shapes of another net that the router places never justify a single mcon} -body {
    single_mcon 35 35 35 0
} -result none

test routing-single-4 {the template's cut rule offers no single mcon, however closed its forms} -body {
    loom::routing::grid $::template 2760 {400} {0.51}
    loom::routing::fix metal1 {0 -48 2760 48} VGND rail
    foreach strap {{200 60 274 200} {526 60 600 200} {360 228 440 300}} {
        loom::routing::fix locali $strap S
    }
    loom::routing::problem [dict create P {{40 150 74 190} {2660 150 2694 190}}] {}
    upvar #0 loom::routing::state state
    set count 0
    for {set id 1} {$id <= $state(items)} {incr id} {
        if {[lindex $state(item,$id) 0] eq "via1"} {incr count}
    }
    list [dict get $::template cut_rule single_mcons] $count
} -result {0 0}

# The answer of the solver
test routing-answer-1 {a garbled answer fails} -body {
    list [catch {loom::routing::read_answer "sta\n(:rlimit-count 10)" 100} message] $message
} -result {1 {routing: the solver's answer cannot be read: sta
(:rlimit-count 10)}}

test routing-answer-2 {an answer without statistics fails} -body {
    list [catch {loom::routing::read_answer "sat\n(model (define-fun v1 () Bool true))" 100} message] $message
} -result {1 {routing: the solver's answer cannot be read (no rlimit count): sat
(model (define-fun v1 () Bool true))}}

test routing-answer-3 {sat without a model fails} -body {
    list [catch {loom::routing::read_answer "sat\n(:rlimit-count 10)" 100} message] $message
} -result {1 {routing: the solver's answer cannot be read (sat without a model)}}

test routing-answer-4 {unknown is its own outcome, never unsat} -body {
    dict get [loom::routing::read_answer "unknown\n(:rlimit-count 101)" 100] outcome
} -result unknown

test routing-answer-5 {sat gives the true variables} -body {
    dict get [loom::routing::read_answer "sat\n(model (define-fun v2 () Bool\n  true) (define-fun v1 () Bool\n  false) (define-fun v7 () Bool\n  true))\n(:rlimit-count 5)" 100] true
} -result {2 7}

test routing-answer-6 {a missing z3 fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    array unset ::auto_execs
} -body {
    two_nets {200} {0.85}
    list [catch {loom::routing::solve $::run missing [dict get $::template routing]} message] $message
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -result {1 {routing: z3 is not installed (Debian's package z3)}}

# ----------------------------------------------------------------------------
# Solver process
# ----------------------------------------------------------------------------

proc started {} {
    expr {[info exists loom::routing::started] ? $loom::routing::started : 0}
}

# A problem set by hand on variables 1 to count
proc hand_problem {count clauses} {
    upvar #0 loom::routing::state state
    array unset state
    set state(vars) $count
    set state(clauses) $clauses
}

# One pigeon more than holes, which z3 takes some 5 s to refute for 9 holes
# and 20 s for 10
proc pigeonhole {holes} {
    set clauses {}
    for {set p 0} {$p <= $holes} {incr p} {
        set clause {}
        for {set h 0} {$h < $holes} {incr h} {lappend clause [expr {$p * $holes + $h + 1}]}
        lappend clauses $clause
    }
    for {set h 0} {$h < $holes} {incr h} {
        for {set a 0} {$a <= $holes} {incr a} {
            for {set b [expr {$a + 1}]} {$b <= $holes} {incr b} {
                lappend clauses [list [expr {-($a * $holes + $h + 1)}] [expr {-($b * $holes + $h + 1)}]]
            }
        }
    }
    hand_problem [expr {($holes + 1) * $holes}] $clauses
}

# Items of the given kinds on variables 1 to n, owned by net N, for the
# improving call
proc hand_items {kinds clauses} {
    upvar #0 loom::routing::state state
    hand_problem [llength $kinds] $clauses
    set id 0
    foreach kind $kinds {
        incr id
        set state(item,$id) [list $kind a b {} {}]
        set state(owners,$id) N
        set state(used,$id) $id
    }
    set state(items) $id
    set state(fixed) {}
    set state(padShapes) {}
    set state(contacts) ladder
}

# route on hand_items in place of the problem of a grid: each answer is
# drawn as one met1 square for each true item, and the clauses of
# ::notches are returned for the answers in turn
proc hand_route {kinds clauses limits calls} {
    rename loom::routing::problem loom::routing::saved_problem
    rename loom::routing::drawing loom::routing::saved_drawing
    proc loom::routing::problem {terminals bars} "[list hand_items $kinds $clauses]; return {}"
    proc loom::routing::drawing {answer terminals fixed} {
        set shapes [lmap v [dict get $answer true] {list metal1 [list 0 0 $v $v] N}]
        set clauses [lindex $::notches 0]
        set ::notches [lrange $::notches 1 end]
        list $shapes {} {} $clauses
    }
    try {
        loom::routing::route {} {} $::run hand $limits $calls
    } finally {
        rename loom::routing::problem {}
        rename loom::routing::drawing {}
        rename loom::routing::saved_problem loom::routing::problem
        rename loom::routing::saved_drawing loom::routing::drawing
    }
}

proc answer_marks {result} {
    lmap answer [dict get $result answers] {list [dict get $answer outcome] [dict get $answer improve]}
}

# The grid and pin bars of the tight compacted buffer, with every contact
# site
proc buffer_grid {} {
    set prepared [loom::prepare $::template [file join $::root tests cases netlists layout_buffer.spice]]
    set placed [{*}[lindex [dict get $prepared placers] 0] {}]
    set width [dict get $placed width]
    lassign [loom::route_setup $::template $placed [dict get $prepared classes] $width all] terminals ports
    set bars [dict create]
    foreach port $ports {
        dict set bars $port [lrange [loom::pins::targets $::template $width $port [dict get $terminals $port]] \
            0 [dict get $::template pins offered]-1]
    }
    list $terminals $bars
}

# Used met1 items of an answer on the current grid
proc metal1_used {answer} {
    upvar #0 loom::routing::state state
    set truth [dict create]
    foreach v [dict get $answer true] {dict set truth $v 1}
    set count 0
    for {set id 1} {$id <= $state(items)} {incr id} {
        if {$state(owners,$id) eq "" || [lindex $state(item,$id) 0] ne "metal1"} continue
        if {[dict exists $truth $state(used,$id)]} {incr count}
    }
    return $count
}

# The buffer routed with a clause against the first true variable of its
# first answer, as a notch fill would add
# The first true variable of a chosen pin bar, which another bar of its
# port can stand in for
proc first_bar {answer} {
    upvar #0 loom::routing::state state
    foreach v [dict get $answer true] {
        if {[string match s,* $state(name,$v)]} {return $v}
    }
    error "no pin bar in the answer"
}

proc buffer_two_calls {} {
    if {[info exists ::bufferTwo]} {return $::bufferTwo}
    lassign [buffer_grid] terminals bars
    set before [started]
    set ::drawn 0
    rename loom::routing::drawing loom::routing::saved_drawing
    proc loom::routing::drawing {answer terminals fixed} {
        set result [saved_drawing $answer $terminals $fixed]
        if {[incr ::drawn] == 1} {lset result 3 [list [list -[first_bar $answer]]]}
        return $result
    }
    try {
        set result [loom::routing::route $terminals $bars $::run buffer \
            [dict replace [dict get $::template routing] improve 0] 4]
    } finally {
        rename loom::routing::drawing {}
        rename loom::routing::saved_drawing loom::routing::drawing
    }
    set ::bufferTwo [list $result [expr {[started] - $before}]]
}

test solver-process-1 {two calls of one placement, a notch clause after the first, are answered by one z3 process} -body {
    lassign [buffer_two_calls] result processes
    lassign [dict get $result answers] first second
    list [dict get $result outcome] [llength [dict get $result answers]] $processes \
        [expr {[first_bar $first] in [dict get $second true]}] \
        [dict get $first build] [dict get $second build]
} -match glob -result {sat 2 1 0 [0-9.]* 0}

test solver-rlimit-1 {the rlimit of the second call is its own count, not the count of the process} -body {
    lassign [dict get [lindex [buffer_two_calls] 0] answers] first second
    list [expr {[dict get $second rlimit] == [dict get $second count] - [dict get $first count]}] \
        [expr {[dict get $first rlimit] == [dict get $first count]}] \
        [expr {[dict get $second rlimit] < [dict get $second count]}] [expr {[dict get $second rlimit] > 0}]
} -result {1 1 1 1}

test solver-process-2 {every call of one placement has its seconds of build, write, solve and read} -body {
    lassign [dict get [lindex [buffer_two_calls] 0] answers] first second
    lmap key {build write solve read} {
        expr {[dict get $first $key] > 0 && [dict get $second $key] >= 0}
    }
} -result {1 1 1 1}

# Watches z3 processes as they start: their process ids and, where kill
# is set, a kill after half a second
proc watch_start {kill} {
    set ::watched {}
    rename loom::routing::start loom::routing::saved_start
    proc loom::routing::start {limits} [string map [list @kill@ $kill] {
        saved_start $limits
        variable state
        lappend ::watched $state(solver,pid)
        if {@kill@} {exec sh -c "sleep 0.5; kill -KILL $state(solver,pid)" &}
    }]
}

proc unwatch_start {} {
    rename loom::routing::start {}
    rename loom::routing::saved_start loom::routing::start
}

test solver-kill-1 {a z3 killed during a call fails with an error that names it} -setup {
    watch_start 1
} -body {
    pigeonhole 10
    set limits [dict replace [dict get $::template routing] rlimit 2000000]
    list [catch {loom::routing::solve $::run killed $limits} message] $message \
        [info exists loom::routing::state(solver)]
} -cleanup {
    unwatch_start
    loom::routing::finish
} -match glob -result {1 {routing: z3 (process *) ended during call killed: child killed: kill signal} 0}

test solver-error-1 {a problem that z3 cannot read fails with z3's error} -body {
    hand_problem 2 {{1 2} {0}}
    list [catch {loom::routing::solve $::run garbled [dict get $::template routing]} message] $message
} -cleanup {
    loom::routing::finish
} -match glob -result {1 {routing: z3 (process *) reported an error in call garbled: (error *unknown constant v0*}}

test solver-error-2 {a z3 that closes the pipe at once fails} -setup {
    set fake [file join $::run fake]
    file mkdir $fake
    set script [open [file join $fake z3] w]
    puts $script "#!/bin/sh\nexit 3"
    close $script
    file attributes [file join $fake z3] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $fake:$path
    array unset ::auto_execs
} -body {
    hand_problem 2 {{1 2}}
    list [catch {loom::routing::solve $::run closed [dict get $::template routing]} message] $message
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
    loom::routing::finish
} -match glob -result {1 {routing: z3 (process *) * during call closed*}}

test solver-unknown-1 {a call that reaches its rlimit stays unknown and its problem stays on disk} -body {
    pigeonhole 9
    set limits [dict replace [dict get $::template routing] rlimit 10000]
    set answer [loom::routing::solve $::run unknown $limits]
    loom::routing::finish
    set path [file join $::run unknown.smt2]
    set text [read [set channel [open $path]]][close $channel]
    list [dict get $answer outcome] [expr {[dict get $answer rlimit] >= 10000}] \
        [regexp -all {declare-const} $text] [regexp -all {\(assert } $text] [string match "*(check-sat)\n(get-model)\n" $text]
} -result {unknown 1 90 415 1}

test solver-unknown-2 {a decided call leaves no problem on disk} -body {
    pigeonhole 3
    set answer [loom::routing::solve $::run decided [dict get $::template routing]]
    loom::routing::finish
    list [dict get $answer outcome] [file exists [file join $::run decided.smt2]]
} -result {unsat 0}

test solver-close-1 {an error after a call leaves no z3 running} -setup {
    watch_start 0
    rename loom::routing::drawing loom::routing::saved_drawing
    proc loom::routing::drawing {args} {error "drawing failed"}
} -body {
    lassign [buffer_grid] terminals bars
    set stopped [catch {loom::routing::route $terminals $bars $::run failed [dict get $::template routing] 4} message]
    list $stopped $message [llength $::watched] [file exists /proc/[lindex $::watched 0]] \
        [info exists loom::routing::state(solver)]
} -cleanup {
    rename loom::routing::drawing {}
    rename loom::routing::saved_drawing loom::routing::drawing
    unwatch_start
} -result {1 {drawing failed} 1 0 0}

# The improving call
test solver-fewer-1 {the bound keeps both counts and lowers either, in both orders of the counts} -body {
    hand_items {via1 pcon1 metal1 metal1 locali viah metal1} {}
    set loom::routing::state(owners,7) {}
    list [loom::routing::fewer {1 3 4 5}] [loom::routing::fewer {1 2 3}]
} -result {{(assert (and ((_ at-most 1) v1 v2) ((_ at-most 2) v3 v4) (or ((_ at-most 0) v1 v2) ((_ at-most 1) v3 v4))))} {(assert (and ((_ at-most 2) v1 v2) ((_ at-most 1) v3 v4) (or ((_ at-most 1) v1 v2) ((_ at-most 0) v3 v4))))}}

test solver-fewer-2 {with met1 items only, or no item used, the bound lowers what can fall} -body {
    hand_items {metal1 metal1 locali} {}
    set one [loom::routing::fewer {2}]
    hand_items {via1 metal1} {}
    list $one [loom::routing::fewer {2}] [loom::routing::fewer {}]
} -result {{(assert (and ((_ at-most 1) v1 v2) ((_ at-most 0) v1 v2)))} {(assert (and ((_ at-most 0) v1) ((_ at-most 1) v2) ((_ at-most 0) v2)))} {}}

test solver-improve-1 {the improving call finds a buffer routing with fewer met1 items and keeps it} -body {
    lassign [buffer_grid] terminals bars
    set limits [dict replace [dict get $::template routing] improve 1]
    set result [loom::routing::route $terminals $bars $::run better $limits 4]
    lassign [dict get $result answers] first second
    set kept [lindex [loom::routing::read_model [dict get $second true] $terminals] 0]
    set missing [lmap shape $kept {
        expr {[lrange $shape 0 2] in [dict get $result shapes] ? [continue] : $shape}
    }]
    list [answer_marks $result] [expr {[metal1_used $second] < [metal1_used $first]}] $missing
} -result {{{sat 0} {sat 1}} 1 {}}

test solver-improve-2 {an improving answer whose notch fills crowd other nets leaves the first kept} -body {
    lassign [buffer_grid] terminals bars
    set limits [dict replace [dict get $::template routing] improve 1]
    set ::drawn 0
    rename loom::routing::drawing loom::routing::saved_drawing
    proc loom::routing::drawing {answer terminals fixed} {
        set result [saved_drawing $answer $terminals $fixed]
        if {[incr ::drawn] == 2} {lset result 3 {{-1}}}
        return $result
    }
    try {
        set result [loom::routing::route $terminals $bars $::run crowded $limits 4]
    } finally {
        rename loom::routing::drawing {}
        rename loom::routing::saved_drawing loom::routing::drawing
    }
    lassign [dict get $result answers] first
    set kept [lindex [loom::routing::read_model [dict get $first true] $terminals] 0]
    set missing [lmap shape $kept {
        expr {[lrange $shape 0 2] in [dict get $result shapes] ? [continue] : $shape}
    }]
    list [answer_marks $result] $missing
} -result {{{sat 0} {sat 1}} {}}

# Item 1 alone or items 2, 3 and 4 together: z3 answers item 1, so no
# routing with fewer met1 items exists
test solver-improve-3 {with no better answer the first is kept} -body {
    set ::notches {}
    set result [hand_route {metal1 metal1 metal1 metal1} {{1 2} {1 3} {1 4}} \
        [dict replace [dict get $::template routing] improve 1] 4]
    list [answer_marks $result] [dict get $result shapes]
} -result {{{sat 0} {unsat 1}} {{metal1 {0 0 1 1} N}}}

test solver-improve-4 {improve 0 makes no improving call, and neither does a last call} -body {
    set ::notches {}
    set off [hand_route {metal1 metal1} {{1 2}} [dict replace [dict get $::template routing] improve 0] 4]
    set last [hand_route {metal1 metal1} {{1 2}} [dict replace [dict get $::template routing] improve 1] 1]
    set missing [hand_route {metal1 metal1} {{1 2}} [dict remove [dict get $::template routing] improve] 4]
    set one [hand_route {metal1 metal1} {{1 2}} [dict replace [dict get $::template routing] improve 1] 2]
    lmap result [list $off $last $missing $one] {answer_marks $result}
} -result {{{sat 0}} {{sat 0}} {{sat 0}} {{sat 0} {unsat 1}}}

test solver-improve-5 {the improving call runs at improve_rlimit} -body {
    set ::notches {}
    set limits [dict replace [dict get $::template routing] improve 1 improve_rlimit 1]
    set result [hand_route {metal1 metal1 metal1 metal1} {{1 2} {1 3} {1 4}} $limits 4]
    answer_marks $result
} -result {{sat 0} {unknown 1}}

test solver-trial-1 {a trial line gives the seconds of each step over its calls} -body {
    set answer [dict create rlimit 10 seconds 1.0 vars 5 clauses 9 build 0.8 write 0.2 solve 1.0 read 0.1]
    set second [dict replace $answer build 0 write 0.1 solve 1.1 read 0.1]
    set trial [dict create width 920 sites {} outcome sat reason "" answers [list $answer $second] proved 0]
    set missing [dict replace $trial answers [list [dict remove $answer read]]]
    list [loom::trial_line $trial] [catch {loom::trial_line $missing}]
} -result {{route: width 4.60 um (compacted): sat; 2 calls, 5 vars, 9 clauses, rlimit 20, 2.0 s; build 0.8 s, write 0.3 s, solve 2.1 s, read 0.2 s} 1}

# ----------------------------------------------------------------------------
# Width search
# ----------------------------------------------------------------------------

test search-site-1 {the next site goes to the highest demand per site held, in both orders} -body {
    list [loom::next_site {1 3 2 5 3 1} {}] [loom::next_site {1 5 2 3 3 1} {}] \
        [loom::next_site {1 3 2 5 3 1} {2 2}] [loom::next_site {1 4 2 4} {}]
} -result {2 1 1 1}

# Columns at x = 100, 200 and 300: P reaches past the first column and
# across junction 1, Q across junction 2 and past the last column, and the
# supplies count nowhere
test search-demand-1 {junctions count the nets across them, the edges only the nets beyond} -body {
    loom::junction_demand [dict create xs {100 200 300} terminals [dict create \
        P {{locali {50 0 80 10}} {locali {160 0 190 10}}} \
        Q {{locali {210 0 240 10}} {locali {310 0 340 10}}} \
        VGND {{locali {0 0 400 10}}}]]
} -result {0 1 1 2 2 2 3 1}

# A hand-made placement 0.92 um wide: nets P and Q must cross between the
# corners of the cell, and a met1 sheet of a third net covers every track,
# so li1 alone cannot route them. The placer widens the cell by every site
# added, except that a site at junction 1 leaves the width as it is when
# absorb is set (another placement of the same width).
proc crossing_placer {absorb extra} {
    set add 0
    dict for {index sites} $extra {
        if {$index != 1 || !$absorb} {incr add $sites}
    }
    set width [expr {184 + $add}]
    set right [expr {$width - 60}]
    set shapes {}
    foreach {layer rect net} [list \
            locali [list 40 80 74 160] P locali [list $right 380 [expr {$right + 34}] 460] P \
            locali [list 40 380 74 460] Q locali [list $right 80 [expr {$right + 34}] 160] Q \
            metal1 [list 0 70 $width 474] B] {
        lappend shapes [dict create layer $layer rect $rect net $net]
    }
    set terminals [dict create \
        P [list [list locali {40 80 74 160}] [list locali [list $right 380 [expr {$right + 34}] 460]]] \
        Q [list [list locali {40 380 74 460}] [list locali [list $right 80 [expr {$right + 34}] 160]]]]
    return [dict create xs [list 57 [expr {$right + 17}]] gates {} pads {} width $width height 544 \
        shapes $shapes terminals $terminals \
        contacts [list [dict create x 57] [dict create x [expr {$right + 17}]]]]
}

proc crossing_search {absorb} {
    set limits [dict merge [dict get $::template routing] {sites 0}]
    set template [dict replace $::template routing $limits]
    set classes {VGND ground VPWR power}
    catch {loom::search $template [list [list crossing_placer $absorb]] $classes $::run crossing} message
    set message
}

test search-proof-1 {a placement too narrow for two crossing nets is unsat as a placement, not as a width} -body {
    set message [crossing_search 1]
    list [string match "*width 0.92 um (compacted, contacts on pads): unsat, this placement only;*" $message] \
        [string match "*proved*" $message]
} -result {1 0}

test search-proof-2 {the search claims no width, even where its placement is the only one of that width} -body {
    set message [crossing_search 0]
    list [string match "*width 0.92 um (compacted, contacts on pads): unsat, this placement only;*" $message] \
        [string match "*proved*" $message]
} -result {1 0}

# Two placers of the crossing nets: the first one alone and growing with
# every contact site, tight_calls times, then the last one growing with
# its contacts on the pads until its sites run out. The crossing never
# routes, so the message lists every placement tried.
proc tight_search {tightCalls} {
    set limits [dict merge [dict get $::template routing] [list sites 3 tight_calls $tightCalls]]
    set template [dict replace $::template routing $limits]
    set classes {VGND ground VPWR power}
    set placer [list crossing_placer 0]
    catch {loom::search $template [list $placer $placer] $classes $::run crossing} message
    list [regexp -all {\(sites [^)]*, contact ladder\): unsat} $message] \
        [regexp -all {\((compacted|sites [^)]*), contacts on pads\): unsat} $message] \
        [string match "routing: no routing within 3 added sites*" $message]
}

test search-tight-1 {the tight placer grows for tight_calls calls, then the last placer grows} -body {
    list [tight_search 1] [tight_search 2]
} -result {{1 4 1} {2 4 1}}

# The crossing placer has two columns
test search-tight-3 {a placement of more than tight_columns columns does not grow tight} -body {
    set saved $::template
    dict set ::template routing tight_columns 2
    set two [tight_search 2]
    dict set ::template routing tight_columns 1
    set one [tight_search 2]
    set ::template $saved
    list $two $one
} -result {{2 4 1} {0 4 1}}

# Growing calls that end unknown at the search rlimit go on growing, the
# tight placer for its tight_calls count and the last placer until its
# sites run out
test search-tight-2 {an unknown growing call moves the search on and is never called unsat} -body {
    set small [dict replace $::template routing \
        [dict merge [dict get $::template routing] {sites 3 tight_calls 4 search_rlimit 1000 narrow_rlimit 1000}]]
    set placer [list crossing_placer 0]
    catch {loom::search $small [list $placer $placer] {VGND ground VPWR power} $::run crossing} message
    list [regexp -all {contact ladder\): unknown at the rlimit of 1000} $message] \
        [regexp -all {contacts on pads\): unknown at the rlimit of 1000} $message] \
        [regexp -all {unsat} $message] [string match "routing: no routing within 3 added sites*" $message]
} -result {4 4 0 1}

# The next width after compaction: the crossing placer is 0.92 um
# compacted and 1.38 um with one site at either edge or at its junction,
# where a site at the left edge and one at the junction give one placement,
# which is routed once. Only P routes on its own.
proc lone_placer {absorb extra} {
    set placed [crossing_placer $absorb $extra]
    dict unset placed terminals Q
    return $placed
}

proc prove {placer {limits {}}} {
    set template [dict replace $::template routing [dict merge [dict get $::template routing] $limits]]
    set proof [loom::prove_next $template $placer {VGND ground VPWR power} $::run crossing]
    list [dict get $proof width] [dict get $proof outcome] [llength [dict get $proof trials]] \
        [dict get $proof reason]
}

test prove-next-1 {the next width is proved when each of its placements is unsat} -body {
    prove {crossing_placer 0}
} -result {276 proved 2 {}}

test prove-next-2 {a width that a placement with two sites also has is left undecided} -body {
    prove {crossing_placer 1}
} -result {276 undecided 0 {the placement with sites at 0 and 1 is 1.38 um wide, no wider than the width}}

test prove-next-3 {a placement that routes ends the proof} -body {
    prove {lone_placer 0}
} -result {276 routes 1 {}}

test prove-next-4 {a placement that ends unknown leaves the width undecided} -body {
    prove {crossing_placer 0} {rlimit 1000}
} -result {276 undecided 2 {the placement with a site at 0 ended unknown}}

test prove-script-1 {the proof script fails on a missing netlist and on a wrong call} -body {
    set missing [catch {exec tclsh [file join loom prove.tcl] [file join tests cases nosuch.spice] $::run 2>@1} one]
    set wrong [catch {exec tclsh [file join loom prove.tcl] 2>@1} two]
    list $missing [string match "prove: *nosuch.spice*" $one] $wrong [string match "usage: *" $two]
} -result {1 1 1 1}

# The access landing is the met1 of the kit's L1M1_PR via, 0.29 by
# 0.23 um. A met1 wire 0.14 um wide on the next track, 0.34 um above, is
# 0.155 um from it, clear of m1.2 plus its margin (0.15 um).
test pins-landing-1 {the access landing blocks its own track and not the next one} -body {
    loom::routing::grid $::template 920 {46}
    set landing [loom::pins::landing {230 170}]
    set next [list 0 [expr {238 - 14}] 920 [expr {238 + 14}]]
    set own [list 0 [expr {170 - 14}] 920 [expr {170 + 14}]]
    list $landing [expr {[loom::geometry::gap $landing $next] >= 30}] \
        [expr {[loom::geometry::gap $landing $own] >= 30}]
} -result {{201 147 259 193} 1 0}

# A bar at x = 2.53 um starts at 2.445 um. A terminal that ends 1.84 um
# (four pin pitches) to its left has it within reach; one 0.005 um further
# does not.
proc bar_in_reach {x1} {
    loom::routing::grid $::template 920 {46 138 230 322 414 506 598}
    set bars [loom::pins::targets $::template 920 P [list [list 40 221 $x1 323]]]
    expr {[lsearch -index 0 -glob $bars {489 *}] >= 0}
}

test pins-reach-1 {a bar at the reach of its port's terminal is offered} -body {
    bar_in_reach 121
} -result 1

test pins-reach-2 {a bar 0.005 um past the reach is not offered} -body {
    bar_in_reach 120
} -result 0

test routing-gap-1 {gap is Euclidean between corners and negative on overlap} -body {
    list [loom::geometry::gap {0 0 10 10} {13 14 20 20}] [loom::geometry::gap {0 0 10 10} {5 5 20 20}]
} -result {5.0 -5}

file delete -force $::run
cleanupTests
if {$::tcltest::numTests(Failed) > 0} {exit 1}
