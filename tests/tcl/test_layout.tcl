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
    loom::placement::place $::template $columns $joins $widths {VPWR VGND}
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

test placement-corridor-1 {a net contacted in both rows at one junction gets an li1 corridor} -body {
    set columns [list [dict create n [rowdev n1 VGND Y A] p [rowdev p1 VPWR Y A]] \
        [dict create n [rowdev n2 Y VGND B] p [rowdev p2 Y VPWR B]]]
    set usage [dict create VGND 2 VPWR 2 Y 4 A 2 B 2]
    set joins [loom::sharing::joins $columns $usage {Y}]
    set placed [loom::placement::place $::template $columns $joins \
        [dict create n1 84 p1 126 n2 84 p2 126] {VPWR VGND}]
    set xs [dict get $placed xs]
    set middle [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}]
    lmap pad [dict get $placed pads] {expr {abs($pad - $middle) >= 70}}
} -result {1 1}

# The output of a NAND2 leaves the nfet row at its left end and crosses the
# band at its pfet contact between the gates: both lines keep the corridor
# of 0.35 um from every pad
test placement-corridor-2 {NAND2: the output's exit and crossing keep clear of both pads} -body {
    set columns [list [dict create n [rowdev n1 Y N1 A] p [rowdev p1 VPWR Y A]] \
        [dict create n [rowdev n2 N1 VGND B] p [rowdev p2 Y VPWR B]]]
    set usage [dict create VGND 1 VPWR 2 Y 3 N1 2 A 2 B 2]
    set joins [loom::sharing::joins $columns $usage {Y}]
    set placed [loom::placement::place $::template $columns $joins \
        [dict create n1 126 p1 197 n2 126 p2 197] {VPWR VGND}]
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

test placement-width-1 {the cell width is whole sites} -body {
    set placed [place_two [dict create n [rowdev n2 VGND Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 126 n2 84 p2 126]]
    expr {[dict get $placed width] % 92}
} -result 0

test placement-grid-1 {every column and pad lies on the 0.005 um grid} -body {
    set placed [place_two [dict create n [rowdev n2 VGND Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 126 n2 84 p2 126]]
    set ok 1
    foreach x [concat [dict get $placed xs] [dict get $placed pads]] {
        if {![string is integer -strict $x]} {set ok 0}
    }
    set ok
} -result 1

# ----------------------------------------------------------------------------
# Routing and pins
# ----------------------------------------------------------------------------

# A port that finds no pin bar grows the cell at its right edge by whole
# sites. The NAND2 case finds bars for every port at its placed width, so
# the test replaces loom::pins::targets for its own run with one that finds
# none for port Y below two added sites; the product code is not changed.
test pins-growth-1 {a port with no pin bar grows the cell by whole sites} -setup {
    rename loom::pins::targets loom::pins::targets_kept
    proc loom::pins::targets {template width net rects} {
        if {$net eq "Y" && $width < $::nand2Width + 2 * 92} {return {}}
        loom::pins::targets_kept $template $width $net $rects
    }
    set ::nand2Width 460
} -body {
    set layout [loom::synthesise $::template [file join $root tests cases routing case_nand2.spice]]
    list [dict get $layout growth] \
        [expr {[dict get $layout width] - [dict get $layout growth] * 92 - [dict get $layout widened]}] \
        [lsort [dict keys [dict get $layout pins]]]
} -cleanup {
    rename loom::pins::targets {}
    rename loom::pins::targets_kept loom::pins::targets
} -result {2 460 {A B Y}}

test pins-growth-2 {a port with a pin bar at the placed width adds no site} -body {
    set layout [loom::synthesise $::template [file join $root tests cases routing case_nand2.spice]]
    list [dict get $layout growth] [dict get $layout width]
} -result {0 460}

# The router's effort limit: the inverter case spends a count of node
# expansions; a limit of exactly that count routes it, one less stops it
test routing-effort-1 {a cell routes at its own effort count and stops one expansion short} -body {
    set inverter [file join $root tests cases routing case_inv.spice]
    loom::synthesise $::template $inverter
    set spent $loom::routing::effort
    set at [dict replace $::template routing_effort $spent]
    set short [dict replace $::template routing_effort [expr {$spent - 1}]]
    set routed [dict get [loom::synthesise $at $inverter] name]
    set stopped [catch {loom::synthesise $short $inverter} message]
    list [expr {$spent > 0}] $routed $stopped [string match "routing effort spent: * node expansions, last conflict: *" $message]
} -result {1 case_inv 1 1}

test routing-buffer-1 {a buffer routes at its placed width with pins on the grid} -body {
    set layout [loom::synthesise $::template [file join $root tests cases netlists layout_buffer.spice]]
    set onGrid 1
    dict for {port pin} [dict get $layout pins] {
        lassign [dict get $pin access] x y
        if {($x - 46) % 92 != 0 || ($y - 34) % 68 != 0} {set onGrid 0}
    }
    list [lsort [dict keys [dict get $layout pins]]] $onGrid
} -result {{A X} 1}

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

test notches-fill-4 {shapes of two nets are never joined} -body {
    loom::fill_notches $::template [list {locali {0 0 34 100} N} {locali {50 0 84 100} M}]
} -result {}

test widening-1 {the junction with most conflicts is widened} -body {
    loom::worst_junction {100 200 300 400} {250 260 350 150}
} -result 2

test widening-2 {of two junctions with as many conflicts the one widened less wins, in both orders} -body {
    list [loom::worst_junction {100 200 300 400} {150 350} {1 92}] \
        [loom::worst_junction {100 200 300 400} {150 350} {3 92}]
} -result {3 1}

test routing-reserve-1 {a reserved landing blocks other nets and not its own} -body {
    loom::routing::grid $::template 920 {46 138 230 322 414 460 506 598 690 782 874}
    loom::routing::reserve metal1 {437 215 483 261} P
    set ix [lsearch $loom::routing::state(xs) 460]
    set iy [lsearch $loom::routing::state(ys) 238]
    list [loom::routing::open_for metal1 $ix $iy P] [loom::routing::open_for metal1 $ix $iy Q] \
        [llength [loom::routing::shapes {}]]
} -result {1 0 0}

# Two vias of one net whose nearest mcons are 0.06 um apart in x and
# 0.18 um in y are 0.19 um apart corner to corner, under ct.2 plus its margin
proc second_via {x y} {
    loom::routing::grid $::template 920 [list 200 $x] [list 0.85 [expr {$y / 200.0}]]
    set ys $loom::routing::state(ys)
    set loom::routing::state(vias,N) [loom::routing::via_cuts 0 [lsearch $ys 170]]
    loom::routing::via_open 1 [lsearch $ys $y] N
}

test routing-corner-1 {a via 0.06 um by 0.18 um from another of its net is refused} -body {
    second_via 320 240
} -result 0

test routing-corner-2 {the same via 0.06 um by 0.195 um away is drawn} -body {
    second_via 320 243
} -result 1

# A stacked via at x = 1.16, y = 1.30 um has its lower mcon at x = 1.075 to
# 1.245 and y = 1.03 to 1.20 um. An mcon of its net 0.06 um to the left and
# 0.18 um below that corner is 0.19 um away; 0.195 um below it is 0.20 um.
proc stacked_via {y1} {
    loom::routing::grid $::template 920 {232} {1.30}
    set loom::routing::state(vias,N) [list [list 169 [expr {$y1 - 34}] 203 $y1]]
    loom::routing::via_open 0 [lsearch $loom::routing::state(ys) 260] N v
}

test routing-corner-3 {a stacked via 0.06 um by 0.18 um from an mcon of its net is refused} -body {
    stacked_via 170
} -result 0

test routing-corner-4 {the same stacked via 0.06 um by 0.195 um away is drawn} -body {
    stacked_via 167
} -result 1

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

# The ladder of node heights: 0.17 um apart from the lowest li1 centre that
# clears the VGND rail's li1 (0.085 + 0.18 + 0.085 = 0.35 um), with the pin
# height 0.51 um, the gate contact centre (1.16 um) and the others added
test routing-rung-1 {the node heights stand 0.17 um apart with the added heights between} -body {
    loom::routing::grid $::template 920 {200}
    set ys $loom::routing::state(ys)
    list [lrange $ys 0 3] [expr {232 in $ys}] [expr {[lindex $ys end] <= 544 - 70}]
} -result {{70 102 104 138} 1 1}

# A via's met1 pad (x 134 to 266 at node x = 200) and another net's met1
# with no grid node between them: m1.2 plus its margin is 0.15 um (30
# units), so a gap of 29 units crowds and one of 30 does not.
proc pad_crowd {gap} {
    loom::routing::grid $::template 920 {200 600} {0.85}
    set iy [lsearch $loom::routing::state(ys) 170]
    lassign [loom::routing::via_pad 0 $iy h] x0 y0 x1 y1
    loom::routing::rip Q
    loom::routing::lay metal1 [list [expr {$x1 + $gap}] $y0 [expr {$x1 + $gap + 28}] $y1] Q
    list [expr {$x1 - $x0}] [loom::routing::via_crowd 0 $iy P h]
}

test routing-crowd-1 {a via pad 0.145 um from another net's met1 crowds it} -body {
    pad_crowd 29
} -result {132 4}

test routing-crowd-2 {a via pad 0.15 um from another net's met1 does not} -body {
    pad_crowd 30
} -result {132 0}

# Two nets' met1 rectangles are judged as rectangles once no node lies
# between them: 0.145 um apart is a conflict, 0.15 um is not.
proc rect_conflict {gap} {
    loom::routing::grid $::template 920 {200 600} {0.85}
    foreach net {P Q} {loom::routing::rip $net}
    loom::routing::lay metal1 {134 147 266 193} P
    loom::routing::lay metal1 [list [expr {266 + $gap}] 147 [expr {294 + $gap}] 193] Q
    set involved {}
    set places {}
    list [loom::routing::rect_conflicts {P Q} involved places] [lsort -unique $involved]
}

test routing-crowd-3 {met1 of two nets 0.145 um apart is one conflict} -body {
    rect_conflict 29
} -result {1 {P Q}}

test routing-crowd-4 {met1 of two nets 0.15 um apart is none} -body {
    rect_conflict 30
} -result {0 {}}

# The price of a pin bar counts the other nets' nodes that it crowds, in
# both orders of two bars
test pins-price-1 {a bar over another net's wire costs more than a clear one, in both orders} -body {
    loom::routing::grid $::template 920 {46 138 230 322 414} {0.85 1.19 1.53}
    loom::routing::lay locali {129 160 147 320} Q
    set ys $loom::routing::state(ys)
    set crowded [list {129 221 147 323} {138 238} {126 226 150 250}]
    set clear [list {405 221 423 323} {414 238} {402 226 426 250}]
    set a [loom::routing::bar_price P $crowded]
    set b [loom::routing::bar_price P $clear]
    list [expr {$a > $b}] [expr {[loom::routing::bar_price P $clear] < [loom::routing::bar_price P $crowded]}] $b
} -result {1 1 0.0}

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

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {exit 1}
