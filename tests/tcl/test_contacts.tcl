# ============================================================================
# test_contacts.tcl             Tests of gate contact sites and poly joins
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file join $here .. ..]
source [file join $root template sky130_hd.tcl]
source [file join $root loom layout.tcl]
source [file join $root loom paint.tcl]

# Lengths below are in grid units of 0.005 um

# A fresh 2 um grid with the given fixed shapes, each {layer rect net}
proc grid_with {shapes {width 400}} {
    loom::routing::grid $::template $width {46 138 230 322}
    foreach shape $shapes {
        loom::routing::solid {*}$shape
    }
}

proc licon_at {x y} {
    list $x $y [expr {$x + 34}] [expr {$y + 34}]
}

# One site with only its licon judged
proc licon_clear {shapes licon} {
    grid_with $shapes
    loom::routing::site_clear $licon {} "" "" A
}

# ----------------------------------------------------------------------------
# Derived limits of the template
# ----------------------------------------------------------------------------

test contacts-template-1 {the lowest and highest licons follow from the least finger and their rules} -body {
    set rules [dict get $::template contact_rules]
    list [dict get $rules lowest] [dict get $rules highest] [dict get $rules high_edge]
} -result {0.865 1.81 0.595}

test contacts-template-2 {notch, strip and npc limits are the rules plus their margins} -body {
    set rules [dict get $::template contact_rules]
    lmap key {notch_around notch_least strip notch_pdiff npc_space npc_gate npc_dcon npc_edge} {
        dict get $rules $key
    }
} -result {0.12 0.39 0.39 0.125 0.28 0.1 0.1 0.145}

test contacts-template-3 {a wider least finger raises the lowest licon and lowers the highest} -body {
    # the derived values are computed when the file is sourced, so the
    # file is read again with the finger changed before its apply runs
    set text [string map {"dict set ::template least_finger 0.42" "dict set ::template least_finger 0.5"} \
        [read [set channel [open [file join $::root template sky130_hd.tcl]]]]]
    close $channel
    eval $text
    set rules [dict get $::template contact_rules]
    set result [list [dict get $rules lowest] [dict get $rules highest]]
    source [file join $::root template sky130_hd.tcl]
    set result
} -result {0.945 1.73}

# ----------------------------------------------------------------------------
# Fixed rules of one site, at the limit and 0.005 um past it
# ----------------------------------------------------------------------------

test contacts-licon14-1 {a licon 0.20 um above nfet diffusion stands and 0.195 um does not} -body {
    set diff {ndiff {0 0 200 100} {}}
    list [licon_clear [list $diff] [licon_at 80 140]] [licon_clear [list $diff] [licon_at 80 139]]
} -result {1 0}

test contacts-licon9-1 {a licon 0.245 um below pfet diffusion stands and 0.24 um does not} -body {
    set diff {pdiff {0 400 200 500} {}}
    list [licon_clear [list $diff] [licon_at 80 317]] [licon_clear [list $diff] [licon_at 80 318]]
} -result {1 0}

test contacts-licon2-1 {a gate licon 0.18 um from a diffusion licon stands and 0.175 um does not} -body {
    set cut {ndiffc {0 150 34 184} Y}
    list [licon_clear [list $cut] [licon_at 70 150]] [licon_clear [list $cut] [licon_at 69 150]]
} -result {1 0}

proc poly_clear_at {shapes rect {net A}} {
    grid_with $shapes
    loom::routing::poly_clear $rect $net
}

test contacts-poly4-1 {pad poly 0.085 um from diffusion stands and 0.08 um does not} -body {
    set diff {ndiff {0 0 200 100} {}}
    list [poly_clear_at [list $diff] {80 117 134 183}] [poly_clear_at [list $diff] {80 116 134 182}]
} -result {1 0}

test contacts-poly2-1 {pad poly 0.22 um from another net's gate stands and 0.215 um does not} -body {
    set gate {poly {200 20 230 520} B}
    list [poly_clear_at [list $gate] {100 200 156 266}] [poly_clear_at [list $gate] {100 200 157 266}]
} -result {1 0}

test contacts-poly2-2 {pad poly of one net touches its gate or keeps poly.2, never a gap under it} -body {
    set gate {poly {200 20 230 520} A}
    list [poly_clear_at [list $gate] {150 200 205 266}] [poly_clear_at [list $gate] {100 200 157 266}] \
        [poly_clear_at [list $gate] {100 200 156 266}]
} -result {1 0 1}

test contacts-poly-edge-1 {pad poly 0.11 um from the cell edge stands and 0.105 um does not} -body {
    list [poly_clear_at {} {22 200 76 266}] [poly_clear_at {} {21 200 75 266}]
} -result {1 0}

proc npc_clear {shapes npc} {
    grid_with $shapes
    loom::routing::site_clear [licon_at 200 300] {} $npc "" A
}

test contacts-npc4-1 {npc 0.10 um from a gate stands and 0.095 um does not} -body {
    set gate {pmoshvt {150 360 180 500} {}}
    list [npc_clear [list $gate] {163 269 237 340}] [npc_clear [list $gate] {163 269 237 341}]
} -result {1 0}

test contacts-licon4-1 {npc 0.10 um from a diffusion licon stands and 0.095 um does not} -body {
    set cut {pdiffc {240 380 274 414} Y}
    list [npc_clear [list $cut] {163 269 250 360}] [npc_clear [list $cut] {163 269 250 361}]
} -result {1 0}

test contacts-npc-edge-1 {npc 0.145 um from the cell edge stands and 0.14 um does not} -body {
    list [npc_clear {} {29 269 103 340}] [npc_clear {} {28 269 102 340}]
} -result {1 0}

proc notch_clear {shapes notch} {
    grid_with $shapes
    loom::routing::site_clear [licon_at 200 200] {} "" $notch A
}

# A high contact's notch reaches licon.9 past its licon on each side, so
# a notch 0.39 um from the edge is a licon centre 0.595 um from it (H1)
test contacts-psd1-1 {a notch leaves 0.39 um of psdm to either cell edge and not 0.385 um} -body {
    list [notch_clear {} {78 273 160 330}] [notch_clear {} {77 273 159 330}] \
        [notch_clear {} {240 273 322 330}] [notch_clear {} {241 273 323 330}]
} -result {1 0 1 0}

test contacts-psd5a-1 {pfet diffusion 0.125 um above a notch stands and 0.12 um does not} -body {
    set diff {pdiff {100 355 300 500} {}}
    list [notch_clear [list $diff] {150 273 232 330}] [notch_clear [list $diff] {150 273 232 331}]
} -result {1 0}

# ----------------------------------------------------------------------------
# Rules between two sites
# ----------------------------------------------------------------------------

# Whether two shapes of one layer rule each other out, as the spacing
# clauses judge them: "" where they may stand together
proc pair {layer a b {shapes {}}} {
    grid_with $shapes
    upvar #0 loom::routing::state state
    if {[loom::geometry::gap $a $b] >= $state(space,$layer)} {return ""}
    loom::routing::pair_kind $layer $a $b
}

test contacts-psd2-1 {two notches 0.39 um apart stand, 0.385 um apart do not, overlapping ones merge} -body {
    list [pair notch {100 273 182 330} {260 273 342 330}] [pair notch {100 273 182 330} {259 273 341 330}] \
        [pair notch {100 273 182 330} {150 273 232 300}]
} -result {{} any {}}

test contacts-licon2-2 {two gate licons 0.18 um apart stand and 0.175 um apart do not} -body {
    list [pair polycont {100 200 134 234} {170 200 204 234}] [pair polycont {100 200 134 234} {169 200 203 234}]
} -result {{} any}

test contacts-npc2-1 {npc 0.28 um apart stands; nearer, it stands only where the fill clears the gates} -body {
    set gate {pmoshvt {140 330 160 500} {}}
    list [pair npc {50 269 124 320} {180 269 254 320} [list $gate]] \
        [pair npc {50 269 124 320} {179 269 253 320} [list $gate]] \
        [pair npc {50 269 124 320} {179 269 253 320}]
} -result {{} any {}}

test contacts-poly2-3 {poly of two sites of one net touches or keeps 0.22 um} -body {
    list [pair poly {100 200 154 266} {198 200 252 266}] [pair poly {100 200 154 266} {197 200 251 266}] \
        [pair poly {100 200 154 266} {150 200 204 266}]
} -result {{} any net}

# ----------------------------------------------------------------------------
# Sites and joins of a placement
# ----------------------------------------------------------------------------

# Two columns of gate net A at 0.45 um pitch with narrow pfets, so that
# the band reaches above the kit's height
proc two_columns {netB} {
    set columns [list [dict create n [dict create dev n1 left Y right VGND gate A] \
                                   p [dict create dev p1 left Y right VPWR gate A]] \
                      [dict create n [dict create dev n2 left VGND right Z gate $netB] \
                                   p [dict create dev p2 left VPWR right Z gate $netB]]]
    set usage [dict create VGND 3 VPWR 3 Y 2 Z 2 A 2 B 1]
    set joins [loom::sharing::joins $columns $usage {Y Z}]
    set placed [loom::placement::place $::template $columns $joins \
        [dict create n1 84 p1 84 n2 84 p2 84] {VPWR VGND} tight]
    set classes [dict create Y output Z output A input $netB input]
    loom::route_setup $::template $placed $classes [dict get $placed width]
    loom::routing::items
    return $placed
}

proc items_of {kind} {
    upvar #0 loom::routing::state state
    set result {}
    for {set id 1} {$id <= $state(items)} {incr id} {
        if {[lindex $state(item,$id) 0] eq $kind} {lappend result $id}
    }
    return $result
}

test contacts-join-1 {neighbouring columns of one gate net are offered poly joins, of two nets none} -body {
    two_columns A
    set joins [llength [items_of join]]
    two_columns B
    list [expr {$joins > 0}] [llength [items_of join]]
} -result {1 0}

test contacts-sites-1 {narrow devices get sites above and below the kit's height, each high one notched} -body {
    set placed [two_columns B]
    upvar #0 loom::routing::state state
    set low 0
    set high 0
    set unnotched 0
    set nearEdge 0
    foreach id [items_of pcon] {
        set layers [lmap shape [lindex $state(item,$id) 3] {lindex $shape 0}]
        set licon [lindex [lindex $state(item,$id) 3] [lsearch $layers polycont] 1]
        set centre [expr {([lindex $licon 1] + [lindex $licon 3]) / 2}]
        set x [expr {([lindex $licon 0] + [lindex $licon 2]) / 2}]
        if {$centre < 232} {incr low}
        if {$centre > 232} {
            incr high
            if {"notch" ni $layers} {incr unnotched}
            if {$x < 119 || $x > [dict get $placed width] - 119} {incr nearEdge}
        }
    }
    list [expr {$low > 0}] [expr {$high > 0}] $unnotched $nearEdge
} -result {1 1 0 0}

# Two columns at 0.45 um pitch with fingers of the given widths. With
# least fingers the band is tall enough for two licons along the gate; at
# the finger limits the kit's height leaves no room above or below it, and
# the neighbouring gate and the cell edge close both sides.
proc sized_columns {nw pw {extra {}} {gateCuts 2}} {
    set template $::template
    dict set template cut_rule gate_cuts $gateCuts
    set columns [list [dict create n [dict create dev n1 left Y right VGND gate A] \
                                   p [dict create dev p1 left Y right VPWR gate A]] \
                      [dict create n [dict create dev n2 left VGND right Z gate B] \
                                   p [dict create dev p2 left VPWR right Z gate B]]]
    set usage [dict create VGND 3 VPWR 3 Y 2 Z 2 A 1 B 1]
    set joins [loom::sharing::joins $columns $usage {Y Z}]
    set placed [loom::placement::place $template $columns $joins \
        [dict create n1 $nw p1 $pw n2 $nw p2 $pw] {VPWR VGND} tight $extra]
    loom::route_setup $template $placed [dict create Y output Z output A input B input] \
        [dict get $placed width]
    loom::routing::items
    return $placed
}

# Items of a kind on the first column whose first licon stands at the
# kit's height, centred on the gate or anywhere
proc kit_height_items {kind placed {where centred}} {
    upvar #0 loom::routing::state state
    set x [lindex [dict get $placed xs] 0]
    set found {}
    foreach id [items_of $kind] {
        if {[lindex $state(item,$id) 1] ne "p,0"} continue
        foreach shape [lindex $state(item,$id) 3] {
            lassign $shape layer rect
            if {$layer ne "polycont"} continue
            lassign $rect x0 y0 x1 y1
            if {$y0 + $y1 == 464 && ($where eq "any" || $x0 + $x1 == 2 * $x)} {lappend found $id}
        }
    }
    return [lsort -unique $found]
}

test contacts-two-1 {a gate contact with room for a second licon along the gate gets two, never one} -body {
    upvar #0 loom::routing::state state
    set placed [sized_columns 84 84]
    set pairs [kit_height_items pcon $placed]
    set licons [lmap id $pairs {llength [lsearch -all -index 0 [lindex $state(item,$id) 3] polycont]}]
    list [expr {[llength $pairs] > 0}] [lsort -unique $licons] [llength [kit_height_items pcon1 $placed]]
} -result {1 2 0}

# On the gate the left form still fits inside the edge's keep; jogged
# 0.08 um towards the cell edge it does not
test contacts-two-2 {at the finger limits one licon stands only where a fixed shape closes each form} -body {
    upvar #0 loom::routing::state state
    set placed [sized_columns 126 197]
    set singles [kit_height_items pcon1 $placed any]
    set first [lindex $state(forms,[lindex $singles 0]) 1]
    set forms [lindex $state(forms,[lindex $singles 0]) 3]
    list [llength [kit_height_items pcon1 $placed]] [expr {[lindex [dict get $placed xs] 0] - $first}] \
        [lmap form $forms {lindex $form 2}]
} -result {0 16 {{poly gate poly.2} {poly edge poly.2} {licon diffusion licon.14} {licon diffusion licon.14}}}

# With a site added between the two columns, the kit's height at the
# finger limits leaves room for a second licon across the gate towards the
# other column, so the gate's licon there takes two side by side
test contacts-two-3 {a gate contact with room for a second licon across the gate gets two} -body {
    upvar #0 loom::routing::state state
    set placed [sized_columns 126 197 {1 92}]
    set pairs [kit_height_items pcon $placed]
    set across 0
    foreach id $pairs {
        set licons [lmap shape [lindex $state(item,$id) 3] {
            expr {[lindex $shape 0] eq "polycont" ? [lindex $shape 1] : [continue]}
        }]
        if {[llength $licons] == 2 && [lindex $licons 0 1] == [lindex $licons 1 1]} {incr across}
    }
    list [expr {$across > 0}] [llength [kit_height_items pcon1 $placed]]
} -result {1 0}

# Where the cut rule asks one licon of a gate contact, as the template does
# today, every legal site is offered with one and none with two
test contacts-one-1 {with one licon asked every site takes one licon} -body {
    upvar #0 loom::routing::state state
    set placed [sized_columns 84 84 {} 1]
    set licons [lsort -unique [lmap id [items_of pcon] {
        llength [lsearch -all -index 0 [lindex $state(item,$id) 3] polycont]
    }]]
    list [expr {[llength [items_of pcon]] > 0}] $licons [llength [items_of pcon1]]
} -result {1 1 0}

# A form's poly 0.10 um from a gate: another net's gate closes it under
# poly.2, a gate of the contact's own net does not, because the pad merges
# with it
test contacts-two-4 {only another net's gate closes a form under poly.2} -body {
    set both {200 215 304 249}
    set second {270 215 304 249}
    set gate {334 23 364 521}
    grid_with [list [list poly $gate B]]
    set other [loom::routing::licon_closure $second $both A]
    grid_with [list [list poly $gate A]]
    list $other [loom::routing::licon_closure $second $both A]
} -result {{poly gate poly.2} {}}

# A pad fixed after the bars were offered, 0.175 um below a bar of another
# port, rules that bar out; 0.18 um below it does not
proc bar_ruled_out {gapUnits} {
    loom::routing::grid $::template 552 {46 138 230 322 414 506}
    loom::routing::fix locali [list 213 [expr {289 - $gapUnits - 66}] 247 [expr {289 - $gapUnits}]] B
    set bar [list {213 289 247 391} {230 306} [loom::pins::landing {230 306}]]
    loom::routing::problem [dict create A [list {29 57 63 161}]] [dict create A [list $bar]]
    upvar #0 loom::routing::state state
    expr {[list -[loom::routing::var s,A,0]] in $state(clauses)}
}

test contacts-bar-1 {a pad fixed after the offer rules out a bar of another port 0.175 um away, not 0.18 um} -body {
    list [bar_ruled_out 35] [bar_ruled_out 36]
} -result {1 0}

# ----------------------------------------------------------------------------
# Mask hints
# ----------------------------------------------------------------------------

proc area {boxes} {
    set sum 0
    foreach {x0 y0 x1 y1} $boxes {incr sum [expr {($x1 - $x0) * ($y1 - $y0)}]}
    return $sum
}

test contacts-psdm-1 {the psdm strip less two notches keeps every other point} -body {
    set boxes [loom::paint::notched {0 273 400 582} {{100 273 182 330} {150 273 232 300}}]
    set overlap 0
    foreach {x0 y0 x1 y1} $boxes {
        foreach notch {{100 273 182 330} {150 273 232 300}} {
            lassign $notch n0 m0 n1 m1
            if {max($x0, $n0) < min($x1, $n1) && max($y0, $m0) < min($y1, $m1)} {set overlap 1}
        }
    }
    list [area $boxes] $overlap
} -result [list [expr {400 * 309 - 82 * 57 - 50 * 27}] 0]

# ----------------------------------------------------------------------------
# End contact check
# ----------------------------------------------------------------------------

source [file join $here end_contact.tcl]

proc mag_file {body} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] end-contact-[pid].mag]
    set channel [open $path w]
    puts -nonewline $channel $body
    close $channel
    return $path
}

proc mag_with {rects} {
    set body "magic\ntech sky130A\nmagscale 1 2\n<< polycont >>\n"
    foreach rect $rects {append body "rect $rect\n"}
    append body "<< properties >>\nstring FIXED_BBOX 0 0 368 544\n<< end >>\n"
    mag_file $body
}

proc end_of {rects} {
    lassign [end_contact::read_mag [mag_with $rects]] width licons
    end_contact::high_end $width $licons 249
}

test end-contact-1 {a right end licon 0.005 um above the kit's top passes in either order, at the kit's top it fails} -body {
    list [end_of {{41 215 75 249} {221 216 255 250}}] [end_of {{221 216 255 250} {41 215 75 249}}] \
        [catch {end_of {{41 215 75 249} {221 215 255 249}}}]
} -result {{221 216 255 250 130} {221 216 255 250 130} 1}

test end-contact-2 {a left end licon above the kit's passes, a high licon inside the row does not count} -body {
    list [lindex [end_of {{41 300 75 334} {130 215 164 249} {221 215 255 249}}] 4] \
        [catch {end_of {{41 215 75 249} {130 300 164 334} {221 215 255 249}}}]
} -result {58 1}

test end-contact-3 {a missing layout, a garbled rect and a layout with no licon fail} -body {
    set garbled [mag_file "magic\ntech sky130A\nmagscale 1 2\n<< polycont >>\nrect 41 215 75\n<< properties >>\nstring FIXED_BBOX 0 0 368 544\n"]
    list [catch {end_contact::read_mag /nonexistent/cell.mag}] [catch {end_contact::read_mag $garbled}] \
        [catch {end_contact::read_mag [mag_with {}]}]
} -result {1 1 1}

cleanupTests
