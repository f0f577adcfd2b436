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
# Placement
# ----------------------------------------------------------------------------

proc place_two {second widths} {
    set columns [list [dict create n [rowdev n1 Y VGND A] p [rowdev p1 Y VPWR A]] $second]
    set usage [dict create VGND 3 VPWR 3 Y 4 Z 4 Q 2 A 2 B 2]
    set joins [loom::sharing::joins $columns $usage {Y Z}]
    loom::placement::place $::template $columns $joins $widths {VPWR VGND}
}

test placement-pitch-1 {shared supply diffusion at equal widths keeps the one-site pitch} -body {
    set placed [place_two [dict create n [rowdev n2 VGND Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 94 n2 84 p2 94]]
    set xs [dict get $placed xs]
    expr {[lindex $xs 1] - [lindex $xs 0]}
} -result 92

test placement-pitch-4 {a net contacted in both rows at one junction gets two sites} -body {
    set columns [list [dict create n [rowdev n1 VGND Y A] p [rowdev p1 VPWR Y A]] \
        [dict create n [rowdev n2 Y VGND B] p [rowdev p2 Y VPWR B]]]
    set usage [dict create VGND 2 VPWR 2 Y 4 A 2 B 2]
    set joins [loom::sharing::joins $columns $usage {Y}]
    set placed [loom::placement::place $::template $columns $joins \
        [dict create n1 84 p1 94 n2 84 p2 94] {VPWR VGND}]
    set xs [dict get $placed xs]
    expr {[lindex $xs 1] - [lindex $xs 0]}
} -result 184

test placement-pitch-2 {a break costs the break pitch of 1.15 um} -body {
    set placed [place_two [dict create n [rowdev n2 Q Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 94 n2 84 p2 94]]
    set xs [dict get $placed xs]
    expr {[lindex $xs 1] - [lindex $xs 0]}
} -result 230

test placement-pitch-3 {unequal widths on shared diffusion take 0.69 um} -body {
    set placed [place_two [dict create n [rowdev n2 VGND Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 94 n2 90 p2 94]]
    set xs [dict get $placed xs]
    expr {[lindex $xs 1] - [lindex $xs 0]}
} -result 138

test placement-width-1 {the cell width is whole sites} -body {
    set placed [place_two [dict create n [rowdev n2 VGND Z B] p [rowdev p2 VPWR Z B]] \
        [dict create n1 84 p1 94 n2 84 p2 94]]
    expr {[dict get $placed width] % 92}
} -result 0

# ----------------------------------------------------------------------------
# Routing and pins
# ----------------------------------------------------------------------------

test routing-buffer-1 {a buffer routes at its placed width with pins on the grid} -body {
    set layout [loom::synthesise $::template [file join $root tests cases netlists layout_buffer.spice]]
    set onGrid 1
    dict for {port pin} [dict get $layout pins] {
        lassign [dict get $pin access] x y
        if {($x - 46) % 92 != 0 || ($y - 34) % 68 != 0} {set onGrid 0}
    }
    list [dict get $layout growth] [lsort [dict keys [dict get $layout pins]]] $onGrid
} -result {0 {A X} 1}

test placement-jumper-1 {split columns whose gates swap get a poly jumper} -body {
    set columns [list [dict create n [rowdev n1 P Q SN] p [rowdev p1 P Q S]] \
        [dict create n [rowdev n2 Q R S] p [rowdev p2 Q R SN]]]
    set pads [loom::placement::pads $columns]
    set jumpers [loom::placement::jumpers $columns pads]
    list $jumpers $pads
} -result {{{0 1 SN}} {{{a SN n} {b S p}} {{a S n}}}}

test placement-jumper-2 {split columns without a swap keep both pads} -body {
    set columns [list [dict create n [rowdev n1 P Q SN] p [rowdev p1 P Q S]] \
        [dict create n [rowdev n2 Q R SN] p [rowdev p2 Q R S]]]
    set pads [loom::placement::pads $columns]
    list [loom::placement::jumpers $columns pads] [llength [lindex $pads 1]]
} -result {{} 2}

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

test routing-reserve-1 {a reserved landing blocks other nets and not its own} -body {
    loom::routing::grid $::template 920
    loom::routing::reserve metal1 {437 215 483 261} P
    set ix [lsearch $loom::routing::state(xs) 460]
    set iy [lsearch $loom::routing::state(ys) 238]
    list [loom::routing::open_for metal1 $ix $iy P] [loom::routing::open_for metal1 $ix $iy Q] \
        [llength [loom::routing::shapes {}]]
} -result {1 0 0}

test routing-gap-1 {gap is Euclidean between corners and negative on overlap} -body {
    list [loom::geometry::gap {0 0 10 10} {13 14 20 20}] [loom::geometry::gap {0 0 10 10} {5 5 20 20}]
} -result {5.0 -5}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {exit 1}
