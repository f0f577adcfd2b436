# ============================================================================
# placement.tcl                 Column compaction and device shapes
# ============================================================================

namespace eval loom::placement {
    namespace import ::loom::geometry::du ::loom::geometry::tval ::loom::geometry::gap
    variable places
}

# ----------------------------------------------------------------------------
# Row values
# ----------------------------------------------------------------------------

# The template's row, spacing and cut values in grid units, read once.
proc loom::placement::values {template} {
    set v [dict create]
    foreach key {poly_low poly_high n_bottom n_top p_bottom p_top pad_half_x
                 contacted series step diff_end broken edge_keep first_gate
                 contact_off corridor} {
        dict set v $key [tval $template rows $key]
    }
    foreach key {gate_cut pad_poly pad_li} {
        dict set v $key [lmap value [dict get $template rows $key] {du $value}]
    }
    foreach {key pair} {poly {poly poly} li {li li} licon {licon licon} diff {diff diff}} {
        lassign [dict get $template spacing $pair] rule value margin
        dict set v space_$key [expr {[du $value] + [du $margin]}]
    }
    dict set v half_gate  [expr {[tval $template widths gate_length] / 2}]
    dict set v licon      [tval $template widths licon]
    dict set v li         [tval $template widths li]
    dict set v li_end     [tval $template enclosures li_licon_end]
    dict set v diff_enc   [tval $template enclosures diff_licon]
    dict set v rail_li    [expr {[tval $template rails li_width] / 2}]
    dict set v height     [tval $template row_height]
    dict set v site       [tval $template site_width]
    dict set v two_fit    [cuts_asked $template 0 [dict get $template cut_rule beside_wide] two]
    dict set v poly_end   [tval $template extensions poly_end]
    dict set v past       [tval $template extensions diff_past_gate]
    dict set v keep_poly  [expr {[dict get $v space_poly] / 2}]
    dict set v keep_li    [expr {[dict get $v space_li] / 2 + 1}]
    return $v
}

# ----------------------------------------------------------------------------
# Diffusion straps
# ----------------------------------------------------------------------------

# Strap choices for one diffusion contact, best first. Each is {cuts li}:
# the licon rectangles and the li1 rectangle, centred on x = 0. An nfet strap
# on VGND and a pfet strap on VPWR run into the rail; any other strap keeps
# li.3 from the rail's li1. Two cuts need the finger width that two_fit
# gives, and a narrow strap needs li.5's end enclosure along the finger, so a
# non-supply strap with two cuts is 0.33 um wide. Straps that stay short come
# first, because they leave li1 tracks free over each row (0.73 um over the
# nfets, and 1.59 and 1.94 um over pfets with one cut).
proc loom::placement::strap_options {v row w supply} {
    dict with v {}
    set half [expr {$licon / 2}]
    set pitch [expr {$licon + $space_licon}]
    set wide [expr {$half + $li_end}]
    set narrow [expr {$li / 2}]
    set railEdge [expr {$rail_li + $space_li}]
    set options {}

    if {$row eq "n"} {
        set floor [expr {$n_bottom + $diff_enc}]
        set ceiling [expr {$n_bottom + $w - $diff_enc}]
        foreach {cuts width} {2 wide 2 narrow 1 wide 1 narrow} {
            if {$cuts == 2 && $w < $two_fit} continue
            set li_half [expr {$width eq "wide" ? $wide : $narrow}]
            set end [expr {$width eq "wide" ? 0 : $li_end}]
            set low $floor
            if {!$supply} {set low [expr {max($low, $railEdge + $end)}]}
            set high [expr {$low + $cuts * $licon + ($cuts - 1) * $space_licon}]
            if {$high > $ceiling} continue
            set rects {}
            for {set k 0} {$k < $cuts} {incr k} {
                set y [expr {$low + $k * $pitch}]
                lappend rects [list [expr {-$half}] $y $half [expr {$y + $licon}]]
            }
            set bottom [expr {$supply ? -$rail_li : $low - $end}]
            lappend options [list $rects [list [expr {-$li_half}] $bottom $li_half [expr {$high + $end}]]]
        }
    } else {
        set ceiling [expr {$p_top - $diff_enc}]
        set floor [expr {$p_top - $w + $diff_enc}]
        foreach {cuts width} {2 wide 2 narrow 1 wide 1 narrow} {
            if {$cuts == 2 && $w < $two_fit} continue
            set li_half [expr {$width eq "wide" ? $wide : $narrow}]
            set end [expr {$width eq "wide" ? 0 : $li_end}]
            set high $ceiling
            if {!$supply} {set high [expr {min($high, $height - $railEdge - $end)}]}
            set low [expr {$high - $cuts * $licon - ($cuts - 1) * $space_licon}]
            if {$low < $floor} continue
            set rects {}
            for {set k 0} {$k < $cuts} {incr k} {
                set y [expr {$high - $k * $pitch}]
                lappend rects [list [expr {-$half}] [expr {$y - $licon}] $half $y]
            }
            set top [expr {$supply ? $height + $rail_li : $high + $end}]
            lappend options [list $rects [list [expr {-$li_half}] [expr {$low - $end}] $li_half $top]]
        }
    }
    return $options
}

# The cuts that the cut rule asks for on a diffusion contact of width w with
# beside um of diffusion beside its cuts, or with "two" the least width
# that takes two. Lengths in um, the result in cuts or grid units.
proc loom::placement::cuts_asked {template w beside {what cuts}} {
    set rule [dict get $template cut_rule]
    set least [expr {[du $beside] >= [du [dict get $rule beside_wide]]
        ? [dict get $rule two_cuts_wide] : [dict get $rule two_cuts_narrow]}]
    if {$what eq "two"} {return [du $least]}
    return [expr {[du $w] >= [du $least] ? 2 : 1}]
}

proc loom::placement::shift {rect dx} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
}

# ----------------------------------------------------------------------------
# Column shapes
# ----------------------------------------------------------------------------

proc loom::placement::row_extent {v row w} {
    dict with v {}
    if {$row eq "n"} {return [list $n_bottom [expr {$n_bottom + $w}]]}
    return [list [expr {$p_top - $w}] $p_top]
}

# Poly of one column: the gate from end cap to end cap. A column with one
# row ends its poly at that row's end cap, and the router extends it to the
# gate contact that it chooses.
proc loom::placement::column_poly {v column widths x} {
    dict with v {}
    set y0 $poly_low
    set y1 $poly_high
    if {[dict get $column p] eq ""} {
        set y1 [expr {$n_bottom + [dict get $widths [dict get $column n dev]] + $poly_end}]
    }
    if {[dict get $column n] eq ""} {
        set y0 [expr {$p_top - [dict get $widths [dict get $column p dev]] - $poly_end}]
    }
    return [list [expr {$x - $half_gate}] $y0 [expr {$x + $half_gate}] $y1]
}

# ----------------------------------------------------------------------------
# Compaction
# ----------------------------------------------------------------------------

# Contacts of each row as {row x net w from to}: row ends, both sides of a
# break and every shared junction that needs a contact. from and to are the
# columns on either side (-1 at a row end).
proc loom::placement::contact_plan {columns joins widths} {
    set plan {}
    foreach row {n p} {
        set members {}
        set index 0
        foreach column $columns {
            if {[dict get $column $row] ne ""} {lappend members $index}
            incr index
        }
        if {$members eq ""} continue
        set first [lindex $members 0]
        set last [lindex $members end]
        set width {{columns widths row index} {
            dict get $widths [dict get [lindex $columns $index] $row dev]
        }}
        lappend plan [dict create row $row side left at $first from -1 to $first \
            net [dict get [lindex $columns $first] $row left] \
            w [apply $width $columns $widths $row $first] end 1]
        foreach join [dict get $joins $row] {
            set from [dict get $join from]
            set to [dict get $join to]
            set wFrom [apply $width $columns $widths $row $from]
            set wTo [apply $width $columns $widths $row $to]
            if {[dict get $join kind] eq "break"} {
                lappend plan [dict create row $row side right at $from from $from to -1 \
                    net [dict get $join net] w $wFrom]
                lappend plan [dict create row $row side left at $to from -1 to $to \
                    net [dict get [lindex $columns $to] $row left] w $wTo]
            } elseif {[dict get $join contact]} {
                lappend plan [dict create row $row side middle at $to from $from to $to \
                    net [dict get $join net] w [expr {min($wFrom, $wTo)}]]
            }
        }
        lappend plan [dict create row $row side right at $last from $last to -1 \
            net [dict get [lindex $columns $last] $row right] \
            w [apply $width $columns $widths $row $last] end 1]
    }
    return $plan
}

# Least distance from column from to column to that the rows ask for.
proc loom::placement::row_pitch {v columns joins widths to} {
    dict with v {}
    set need {}
    foreach row {n p} {
        foreach join [dict get $joins $row] {
            if {[dict get $join to] != $to} continue
            set from [dict get $join from]
            if {[dict get $join kind] eq "break"} {
                set distance $broken
            } else {
                set a [dict get $widths [dict get [lindex $columns $from] $row dev]]
                set b [dict get $widths [dict get [lindex $columns $to] $row dev]]
                set distance [expr {[dict get $join contact] ? $contacted : $series}]
                if {$a != $b} {set distance [expr {max($distance, $step)}]}
            }
            lappend need [list $from $distance]
        }
    }
    return $need
}

# The least x of column index that poly.2, the row pitches and the sites
# added at its junction allow, from the columns placed before it.
proc loom::placement::least_x {v columns joins widths xs index extra} {
    set low [dict get $v first_gate]
    if {$index > 0} {
        set low [expr {[lindex $xs end] + [dict get $v space_poly] + 2 * [dict get $v half_gate]}]
    }
    foreach pair [row_pitch $v $columns $joins $widths $index] {
        lassign $pair from distance
        set low [expr {max($low, [lindex $xs $from] + $distance)}]
    }
    if {[dict exists $extra $index]} {
        set low [expr {$low + [dict get $extra $index]}]
    }
    return $low
}

# Contact x from the columns' positions.
proc loom::placement::contact_x {v contact xs x} {
    dict with v {}
    set from [dict get $contact from]
    set to [dict get $contact to]
    switch -- [dict get $contact side] {
        left    {return [expr {$x - $contact_off}]}
        right   {return [expr {$x + $contact_off}]}
        middle  {return [expr {([lindex $xs $from] + $x) / 2}]}
    }
}

# Picks the first strap with the most cuts that keeps li.3 from every li1
# shape placed so far. Where none fits, the column moves instead of the
# contact losing a cut.
proc loom::placement::pick_strap {v contact cx liShapes} {
    set supply [expr {[dict get $contact net] in {VPWR VGND}}]
    set options [strap_options $v [dict get $contact row] [dict get $contact w] $supply]
    set most [llength [lindex $options 0 0]]
    set space [dict get $v space_li]
    foreach option $options {
        if {[llength [lindex $option 0]] < $most} break
        lassign $option cuts li
        set rect [shift $li $cx]
        set clear 1
        foreach other $liShapes {
            if {[gap $rect $other] < $space} {set clear 0; break}
        }
        if {$clear} {return [list [lmap cut $cuts {shift $cut $cx}] $rect]}
    }
    return ""
}

# Tries column index at x against everything placed to its left. Returns
# the column's gate and straps, or "" where a rule fails.
proc loom::placement::try_column {v columns widths plan state index x} {
    dict with v {}
    set column [lindex $columns $index]
    set gate [column_poly $v $column $widths $x]
    foreach other [dict get $state poly] {
        if {[gap $gate $other] < $space_poly} {return ""}
    }

    set placed [column_straps $v $plan [dict get $state xs] $index $x [dict get $state strapli]]
    if {$placed eq "none"} {return ""}
    return [dict create gate $gate straps [lmap entry $placed {lindex $entry 1}]]
}

# Straps of the contacts that column index at x fixes, against the li1
# shapes given, as {number strap} with the contact's index in the plan and
# {contact cx cuts li moved}, or "none" where one finds no strap. A contact at
# a row end can move outward, so it is placed after the contacts of the
# column that cannot, and moves away from their straps.
proc loom::placement::column_straps {v plan xs index x shapes} {
    set diff_end [dict get $v diff_end]
    set edge_keep [dict get $v edge_keep]
    set mine {}
    set number -1
    foreach contact $plan {
        incr number
        if {[dict get $contact at] != $index} continue
        lappend mine [list [dict exists $contact end] $number $contact]
    }
    set result {}
    foreach item [lsort -integer -index 0 $mine] {
        lassign $item - number contact
        set side [dict get $contact side]
        set sign [expr {$side eq "left" ? -1 : 1}]
        set strap ""
        # only a contact at a row end may move outward, because a break
        # keeps difftap.3 at its fixed pitch
        foreach extra [expr {[dict exists $contact end] ? {0 4 8 12 16 20 24 28 32} : {0}}] {
            set cx [expr {[contact_x $v $contact $xs $x] + $sign * $extra}]
            if {$side eq "left" && $x - $diff_end - $extra < $edge_keep} break
            set strap [pick_strap $v $contact $cx $shapes]
            if {$strap ne ""} break
        }
        if {$strap eq ""} {return none}
        lappend result [list $number [list $contact $cx {*}$strap $extra]]
        lappend shapes [lindex $strap 1]
    }
    return $result
}

# The least x of column index at or right of low. Coarse steps of 0.04 um
# find a place, then single grid steps back find the least one.
proc loom::placement::best_place {v columns widths plan state index low} {
    set shapes ""
    for {set x $low} {$x < $low + 400} {incr x 8} {
        set shapes [try_column $v $columns $widths $plan $state $index $x]
        if {$shapes ne ""} break
    }
    if {$shapes eq ""} {return ""}
    for {set back [expr {max($low, $x - 7)}]} {$back < $x} {incr back} {
        set trial [try_column $v $columns $widths $plan $state $index $back]
        if {$trial ne ""} {return [list $back $trial]}
    }
    return [list $x $shapes]
}

# Left-to-right compaction on the 0.005 um grid. Each column takes the least
# x that the rows, poly.2 and li.3 between straps allow. Gate contacts are
# left to the router.
proc loom::placement::compact {v columns joins widths extra} {
    dict with v {}
    set plan [contact_plan $columns $joins $widths]

    # A column's place depends only on the columns and the sites added up to
    # it, so the width search, which adds one site at a time, reuses the
    # places of every column before the first junction that changed.
    variable places
    set base [list $v $columns $joins $widths]
    set prefix {}

    set state [dict create poly {} strapli {} xs {}]
    set placed {}
    set count [llength $columns]
    for {set index 0} {$index < $count} {incr index} {
        if {[dict exists $extra $index]} {lappend prefix $index [dict get $extra $index]}
        set key [list $base $index $prefix]
        if {[info exists places($key)]} {
            lassign $places($key) state placed
            continue
        }
        set xs [dict get $state xs]

        set low [least_x $v $columns $joins $widths $xs $index $extra]

        set best [best_place $v $columns $widths $plan $state $index $low]
        if {$best eq ""} {error "column $index finds no place within 2 um of its least position"}
        lassign $best x shapes
        dict lappend state xs $x
        dict lappend state poly [dict get $shapes gate]
        foreach strap [dict get $shapes straps] {
            dict lappend state strapli [lindex $strap 3]
        }
        lappend placed [dict merge $shapes [dict create x $x]]
        set places($key) [list $state $placed]
    }
    return $placed
}

# ----------------------------------------------------------------------------
# Compaction with room for gate contacts
# ----------------------------------------------------------------------------

# Gate and pad poly of a column in the reserving compaction, with the pad
# at the kit's height.
proc loom::placement::pad_poly {v column widths x jog} {
    dict with v {}
    lassign $pad_poly pad0 pad1
    set y0 $pad0
    set y1 $pad1
    if {[dict get $column n] ne ""} {set y0 $poly_low}
    if {[dict get $column p] ne ""} {set y1 $poly_high}
    set q [expr {$x + $jog}]
    set gate [list [expr {$x - $half_gate}] $y0 [expr {$x + $half_gate}] $y1]
    set pad [list [expr {min($q - $pad_half_x, $x - $half_gate)}] $pad0 \
        [expr {max($q + $pad_half_x, $x + $half_gate)}] $pad1]
    return [list $gate $pad]
}

proc loom::placement::pad_li {v x jog} {
    dict with v {}
    set q [expr {$x + $jog}]
    lassign $pad_li y0 y1
    return [list [expr {$q - $li / 2}] $y0 [expr {$q + $li / 2}] $y1]
}

# Junctions whose net is contacted in both rows, as a set of right columns.
proc loom::placement::corridors {joins} {
    set result [dict create]
    foreach join [dict get $joins n] {
        if {[dict get $join kind] ne "shared" || ![dict get $join contact]} continue
        foreach other [dict get $joins p] {
            if {[dict get $other kind] eq "shared" && [dict get $other contact]
                    && [dict get $other net] eq [dict get $join net]
                    && [dict get $other from] == [dict get $join from]
                    && [dict get $other to] == [dict get $join to]} {
                dict set result [dict get $join to] [dict get $join from]
            }
        }
    }
    return $result
}

# A net contacted in both rows must cross the gate band on li1 once. Where
# its two rows meet at one junction the crossing is there; otherwise one of
# its contacts is chosen, the pair of contacts that lie closest together,
# taking the one between two gates so that its neighbours' pads can jog
# away. Returns a set of contact indices into the plan.
proc loom::placement::crossings {plan} {
    set byNet [dict create]
    set index 0
    foreach contact $plan {
        set net [dict get $contact net]
        if {$net ni {VPWR VGND}} {dict lappend byNet $net $index}
        incr index
    }
    set position {{contact} {
        if {[dict get $contact side] eq "middle"} {
            return [expr {([dict get $contact from] + [dict get $contact to]) / 2.0}]
        }
        return [dict get $contact at]
    }}
    set chosen [dict create]
    dict for {net members} $byNet {
        set best ""
        foreach a $members {
            set ca [lindex $plan $a]
            if {[dict get $ca row] ne "n"} continue
            foreach b $members {
                set cb [lindex $plan $b]
                if {[dict get $cb row] ne "p"} continue
                set distance [expr {abs([apply $position $ca] - [apply $position $cb])}]
                if {$best eq "" || $distance < [lindex $best 0]} {
                    set best [list $distance $a $b]
                }
            }
        }
        if {$best eq "" || [lindex $best 0] == 0} continue
        lassign $best - a b
        set pick [expr {[dict get [lindex $plan $b] side] eq "middle" || [dict get [lindex $plan $a] side] ne "middle" ? $b : $a}]
        dict set chosen $pick 1
    }
    return $chosen
}

# Tries column index at x with its pad jogged by jog against everything
# placed to its left. Returns the column's shapes, or "" where a rule fails.
proc loom::placement::try_reserved {v columns widths plan crossings xs state index x jog {exits all}} {
    dict with v {}
    set column [lindex $columns $index]
    lassign [pad_poly $v $column $widths $x $jog] gate pad
    set padLi [pad_li $v $x $jog]

    # poly and pad li1 against the columns on the left
    foreach other [dict get $state poly] {
        if {[gap $gate $other] < $space_poly || [gap $pad $other] < $space_poly} {return ""}
    }
    foreach other [dict get $state padli] {
        if {[gap $padLi $other] < $space_li} {return ""}
    }
    foreach other [dict get $state strapli] {
        if {[gap $padLi $other] < $space_li} {return ""}
    }
    set q [expr {$x + $jog}]
    foreach line [dict get $state lines] {
        if {abs($q - $line) < $corridor} {return ""}
    }

    # straps of the contacts that this column fixes
    set li [concat [dict get $state padli] [list $padLi] [dict get $state strapli]]
    set straps {}
    set facing [dict create]
    set placed [column_straps $v $plan $xs $index $x $li]
    if {$placed eq "none"} {return ""}
    foreach entry $placed {
        lassign $entry number strap
        lassign $strap contact cx
        lappend straps $strap
        dict lappend facing [list $cx [dict get $contact net]] [dict get $contact row]
        if {[dict exists $crossings $number] || ([dict get $contact net] ni {VPWR VGND}
                && ($exits eq "all" || [dict get $contact side] eq "middle"))} {
            dict lappend facing [list $cx [dict get $contact net]] n p
        }
    }

    # one net contacted in both rows at one x crosses the band on li1 there,
    # and every signal contact leaves its row on li1 at its x, so every pad
    # keeps clear of those lines. A column whose pad cannot clear the lines
    # of contacts on both its sides keeps the lines of the contacts between
    # two gates only (exits middle), because only those move away from the
    # pads as their junction widens.
    set lines {}
    dict for {key rows} $facing {
        if {[llength $rows] < 2} continue
        set line [lindex $key 0]
        foreach other [concat [dict get $state pads] [list $q]] {
            if {abs($other - $line) < $corridor} {return ""}
        }
        lappend lines $line
    }
    return [dict create gate $gate pad $pad padli $padLi straps $straps lines $lines]
}

# The place of column index at or right of low, for one rule of exits, as
# {score x jog shapes}, or "" where no jog finds one within 2 um. Coarse
# steps of 0.04 um find a place, then single grid steps back find the least
# one. Before a corridor the pad that leaves the next column the least
# distance wins.
proc loom::placement::best_reserved {v columns widths plan crossings corridors xs state index low jogs exits} {
    dict with v {}
    set best ""
    set corridor_next [dict exists $corridors [expr {$index + 1}]]
    foreach jog $jogs {
        # the least score that this jog could reach, with x at low
        set bound [expr {max($low, $low + $jog)}]
        if {$corridor_next} {
            set bound [expr {max($bound, $low + $contacted, $low + 2 * ($jog + $corridor))}]
        }
        if {$best ne "" && $bound >= [lindex $best 0]} continue

        set shapes ""
        for {set x $low} {$x < $low + 400} {incr x 8} {
            set shapes [try_reserved $v $columns $widths $plan $crossings $xs $state $index $x $jog $exits]
            if {$shapes ne ""} break
        }
        if {$shapes eq ""} continue
        for {set back [expr {max($low, $x - 7)}]} {$back < $x} {incr back} {
            set trial [try_reserved $v $columns $widths $plan $crossings $xs $state $index $back $jog $exits]
            if {$trial ne ""} {
                set x $back
                set shapes $trial
                break
            }
        }
        set score $x
        if {[dict exists $corridors [expr {$index + 1}]]} {
            set score [expr {max($x + $contacted, $x + 2 * ($jog + $corridor))}]
        }
        # a pad pushed right costs the next column as much
        set score [expr {max($score, $x + $jog)}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $x $jog $shapes]
        }
    }
    return $best
}

# Left-to-right compaction that reserves room for a gate pad at the kit's
# height on every column, jogged by up to 0.2 um either way, and for an li1
# exit at every signal contact and a corridor for every net that crosses
# the band. The pads are not drawn: the router chooses the contacts, and
# the room serves it where the tight compaction leaves too little. Before a
# corridor the pad that leaves the next column the least distance wins.
proc loom::placement::compact_reserved {v columns joins widths extra} {
    dict with v {}
    set plan [contact_plan $columns $joins $widths]
    set corridors [corridors $joins]
    set crossings [crossings $plan]
    dict for {number -} $crossings {
        set contact [lindex $plan $number]
        if {[dict get $contact side] eq "middle"} {
            dict set corridors [dict get $contact to] [dict get $contact from]
        }
    }
    set jogs {0}
    for {set step 4} {$step <= 40} {incr step 4} {lappend jogs $step -$step}

    # A column's place depends only on the columns and the sites added up to
    # it, so the width search, which adds one site at a time, reuses the
    # places of every column before the first junction that changed.
    variable places
    set base [list reserved $v $columns $joins $widths]
    set prefix {}

    set state [dict create poly {} padli {} strapli {} pads {} lines {}]
    set xs {}
    set placed {}
    set count [llength $columns]
    for {set index 0} {$index < $count} {incr index} {
        if {[dict exists $extra $index]} {lappend prefix $index [dict get $extra $index]}
        set key [list $base $index $prefix]
        if {[info exists places($key)]} {
            lassign $places($key) xs state placed
            continue
        }

        set low [least_x $v $columns $joins $widths $xs $index $extra]

        # every signal contact keeps its exit where the column allows it
        set best [best_reserved $v $columns $widths $plan $crossings $corridors \
            $xs $state $index $low $jogs all]
        if {$best eq ""} {
            set best [best_reserved $v $columns $widths $plan $crossings $corridors \
                $xs $state $index $low $jogs middle]
        }
        if {$best eq ""} {error "column $index finds no place within 2 um of its least position"}
        lassign $best - x jog shapes
        lappend xs $x
        dict lappend state pads [expr {$x + $jog}]
        dict lappend state poly [dict get $shapes gate] [dict get $shapes pad]
        dict lappend state padli [dict get $shapes padli]
        foreach strap [dict get $shapes straps] {
            dict lappend state strapli [lindex $strap 3]
        }
        foreach line [dict get $shapes lines] {
            dict lappend state lines $line
        }
        lappend placed [dict merge $shapes [dict create x $x jog $jog]]
        set places($key) [list $xs $state $placed]
    }
    return $placed
}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc loom::placement::shape {layer rect {net ""}} {
    return [dict create layer $layer rect $rect net $net]
}

# Builds every drawn shape but the routing. In the tight compaction the
# room that the rounding to whole sites leaves is spread over the
# junctions, half a share at each cell edge, so that gate contacts find
# room between the columns at no cost in width. A site added at a junction
# stays at that junction, because the room left by rounding is the same
# with it. The reserving compaction keeps that room at the right edge,
# because spread there it left ex_xorxnr2_1 unsat at a placement that
# routes unspread.
proc loom::placement::place {template columns joins widths supplies style {extra {}}} {
    set packed [build $template $columns $joins $widths $supplies $style $extra]
    if {$style eq "reserved"} {return $packed}
    set count [llength $columns]
    set slack [expr {[dict get $packed width] - [dict get $packed extent]}]
    if {$slack < 2 * $count} {return $packed}
    set spread $extra
    set share [expr {$slack / $count}]
    dict incr spread 0 [expr {$share / 2}]
    for {set index 1} {$index < $count} {incr index} {dict incr spread $index $share}
    set spaced [build $template $columns $joins $widths $supplies $style $spread]
    if {[dict get $spaced width] != [dict get $packed width]} {return $packed}
    return $spaced
}

# Every drawn shape but the routing: diffusion, gates, diffusion contacts,
# rails and the terminals of each net.
proc loom::placement::build {template columns joins widths supplies style extra} {
    set v [values $template]
    dict with v {}
    set pads {}
    if {$style eq "reserved"} {
        set placed {}
        foreach item [compact_reserved $v $columns $joins $widths $extra] column $columns {
            lappend placed [dict replace $item gate [column_poly $v $column $widths [dict get $item x]]]
            lappend pads [expr {[dict get $item x] + [dict get $item jog]}]
        }
    } else {
        set placed [compact $v $columns $joins $widths $extra]
    }
    set xs [lmap item $placed {dict get $item x}]

    # an end contact moved outward takes its diffusion with it
    set reach [dict create]
    foreach item $placed {
        foreach strap [dict get $item straps] {
            lassign $strap contact cx cuts li moved
            set side [dict get $contact side]
            if {$side eq "middle"} continue
            set column [expr {$side eq "left" ? [dict get $contact to] : [dict get $contact from]}]
            dict set reach [list [dict get $contact row] $column $side] $moved
        }
    }
    set shapes {}
    set terminals [dict create]
    set contacts {}

    # diffusion and transistors of each row
    foreach row {n p} diffLayer {ndiff pdiff} fetLayer {nmos pmoshvt} {
        set left [dict create]
        set right [dict create]
        foreach join [dict get $joins $row] {
            dict set right [dict get $join from] $join
            dict set left [dict get $join to] $join
        }
        set index 0
        foreach column $columns {
            set rowdev [dict get $column $row]
            if {$rowdev eq ""} {incr index; continue}
            set x [lindex $xs $index]
            set w [dict get $widths [dict get $rowdev dev]]
            lassign [row_extent $v $row $w] y0 y1
            set x0 [expr {$x - $diff_end}]
            set x1 [expr {$x + $diff_end}]
            if {[dict exists $reach [list $row $index left]]} {
                set x0 [expr {$x0 - [dict get $reach [list $row $index left]]}]
            }
            if {[dict exists $reach [list $row $index right]]} {
                set x1 [expr {$x1 + [dict get $reach [list $row $index right]]}]
            }
            foreach side {left right} sign {-1 1} {
                set joinAt [set $side]
                if {![dict exists $joinAt $index]} continue
                set join [dict get $joinAt $index]
                if {[dict get $join kind] eq "break"} continue
                set other [dict get $join [expr {$side eq "left" ? "from" : "to"}]]
                set otherX [lindex $xs $other]
                set otherW [dict get $widths [dict get [lindex $columns $other] $row dev]]
                # a wider finger steps down poly.7's extension past its gate
                set end [expr {$w > $otherW ? $x + $sign * ($half_gate + $past) : $otherX}]
                if {$side eq "left"} {set x0 $end} else {set x1 $end}
            }
            lappend shapes [shape $diffLayer [list $x0 $y0 $x1 $y1]]
            lappend shapes [shape $fetLayer [list [expr {$x - $half_gate}] $y0 [expr {$x + $half_gate}] $y1]]
            incr index
        }
    }

    # gates and the diffusion contacts with their straps
    set gates {}
    set index 0
    foreach column $columns item $placed {
        set net [expr {[dict get $column n] ne "" ? [dict get $column n gate] : [dict get $column p gate]}]
        set x [dict get $item x]
        set gate [dict get $item gate]
        lappend shapes [shape poly $gate $net]
        lappend gates [dict create x $x net $net poly $gate]
        # A gate is reached through the band, where the router contacts it.
        # Where the reserving compaction kept room for a pad, the gate's
        # terminal spans that pad's li1, so that pin bars, windows and the
        # demand of the junctions are judged from the pad.
        if {$style eq "reserved"} {
            set q [lindex $pads $index]
            set half [expr {[dict get $v li] / 2}]
            lassign [dict get $v pad_li] l0 l1
            set area [list [expr {$q - $half}] $l0 [expr {$q + $half}] $l1]
        } else {
            set area [list [expr {$x - $half_gate}] $n_top [expr {$x + $half_gate}] $p_bottom]
        }
        dict lappend terminals $net [list poly [list {*}$area $index]]

        foreach strap [dict get $item straps] {
            lassign $strap contact cx cuts li moved
            set net [dict get $contact net]
            set row [dict get $contact row]
            foreach cut $cuts {
                lappend shapes [shape [expr {$row eq "n" ? "ndiffc" : "pdiffc"}] $cut $net]
            }
            lappend shapes [shape locali $li $net]
            dict lappend terminals $net [list locali $li]
            lappend contacts [dict create row $row x $cx net $net w [dict get $contact w] cuts [llength $cuts]]
        }
        incr index
    }

    # cell width in whole sites
    set extent 0
    set keeps [dict create ndiff $edge_keep pdiff $edge_keep poly $keep_poly locali $keep_li]
    foreach item $shapes {
        set layer [dict get $item layer]
        if {![dict exists $keeps $layer]} continue
        set extent [expr {max($extent, [lindex [dict get $item rect] 2] + [dict get $keeps $layer])}]
    }
    set width [expr {(($extent + $site - 1) / $site) * $site}]

    # rails on li1 and met1 with mcons every site
    set railHalf [expr {[tval $template rails width] / 2}]
    set cutHalf [expr {[tval $template widths mcon] / 2}]
    foreach net $supplies y [list $height 0] {
        set railLi [list 0 [expr {$y - $rail_li}] $width [expr {$y + $rail_li}]]
        lappend shapes [shape locali $railLi $net]
        lappend shapes [shape metal1 [list 0 [expr {$y - $railHalf}] $width [expr {$y + $railHalf}]] $net]
        dict lappend terminals $net [list locali $railLi]
        for {set x [tval $template rails mcon_x0]} {$x < $width} {incr x [tval $template rails mcon_pitch]} {
            lappend shapes [shape viali [list [expr {$x - $cutHalf}] [expr {$y - $cutHalf}] \
                [expr {$x + $cutHalf}] [expr {$y + $cutHalf}]] $net]
        }
    }

    return [dict create xs $xs gates $gates pads $pads width $width extent $extent height $height shapes $shapes \
        terminals $terminals contacts $contacts]
}

# ----------------------------------------------------------------------------
# Row check
# ----------------------------------------------------------------------------

# Judges the heights of the template's row against the rules they stand on.
# Returns one line for each rule that a height breaks, or an empty list.
proc loom::placement::row_faults {template} {
    set rows [dict get $template rows]
    set spacing [dict get $template spacing]
    set gap {{spacing pair} {
        lassign [dict get $spacing $pair] rule value margin
        list $rule [::loom::geometry::du [expr {$value + $margin}]]
    }}
    set half {{spacing pair} {
        lassign [dict get $spacing $pair] rule value margin
        list $rule [::loom::geometry::du [expr {$value / 2 + $margin}]]
    }}
    set h {{rows key {index -1}} {
        set value [dict get $rows $key]
        if {$index >= 0} {set value [lindex $value $index]}
        ::loom::geometry::du $value
    }}
    set height [tval $template row_height]
    set polyEnd [tval $template extensions poly_end]
    set enclose [dict get $template enclosures]

    set checks [list \
        [list {*}[apply $half $spacing {poly poly}] "poly end above the bottom edge" \
            [apply $h $rows poly_low]] \
        [list poly.8 $polyEnd "nfet poly end cap" \
            [expr {[apply $h $rows n_bottom] - [apply $h $rows poly_low]}]] \
        [list {*}[apply $gap $spacing {pcon diff}] "gate licon above the nfet diffusion" \
            [expr {[apply $h $rows gate_cut 0] - [apply $h $rows n_top]}]] \
        [list {*}[apply $gap $spacing {poly diff}] "gate pad above the nfet diffusion" \
            [expr {[apply $h $rows pad_poly 0] - [apply $h $rows n_top]}]] \
        [list licon.8a [du [dict get $enclose poly_licon_end]] "pad poly below the gate licon" \
            [expr {[apply $h $rows gate_cut 0] - [apply $h $rows pad_poly 0]}]] \
        [list licon.8a [du [dict get $enclose poly_licon_end]] "pad poly above the gate licon" \
            [expr {[apply $h $rows pad_poly 1] - [apply $h $rows gate_cut 1]}]] \
        [list li.5 [du [dict get $enclose li_licon_end]] "pad li1 below the gate licon" \
            [expr {[apply $h $rows gate_cut 0] - [apply $h $rows pad_li 0]}]] \
        [list li.5 [du [dict get $enclose li_licon_end]] "pad li1 above the gate licon" \
            [expr {[apply $h $rows pad_li 1] - [apply $h $rows gate_cut 1]}]] \
        [list {*}[apply $gap $spacing {pcon psdm}] "psdm edge above the gate licon" \
            [expr {[apply $h $rows psdm_edge] - [apply $h $rows gate_cut 1]}]] \
        [list psd.5a [du [dict get $enclose psdm_pdiff]] "pfet diffusion inside psdm" \
            [expr {[apply $h $rows p_bottom] - [apply $h $rows psdm_edge]}]] \
        [list {*}[apply $gap $spacing {pcon pdiff}] "pfet diffusion above the gate licon" \
            [expr {[apply $h $rows p_bottom] - [apply $h $rows gate_cut 1]}]] \
        [list {*}[apply $gap $spacing {poly diff}] "gate pad below the pfet diffusion" \
            [expr {[apply $h $rows p_bottom] - [apply $h $rows pad_poly 1]}]] \
        [list poly.8 $polyEnd "pfet poly end cap" \
            [expr {[apply $h $rows poly_high] - [apply $h $rows p_top]}]] \
        [list {*}[apply $half $spacing {poly poly}] "poly end below the top edge" \
            [expr {$height - [apply $h $rows poly_high]}]] \
    ]

    set faults {}
    foreach check $checks {
        lassign $check rule need what have
        if {$have < $need} {
            lappend faults [format "%s: %s is %.3f um, under %.3f um" $rule $what \
                [expr {$have / 200.0}] [expr {$need / 200.0}]]
        }
    }
    return $faults
}
