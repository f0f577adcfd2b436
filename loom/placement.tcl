# ============================================================================
# placement.tcl                 Column positions and device shapes
# ============================================================================

namespace eval loom::placement {
    namespace import ::loom::geometry::du ::loom::geometry::tval
}

# ----------------------------------------------------------------------------
# Gate pads
# ----------------------------------------------------------------------------

# A column with one gate net gets one pad; a transmission-gate column with
# split poly gets the nfet's pad low (a) and the pfet's pad high (b).
proc loom::placement::pads {columns} {
    set result {}
    set before {}
    foreach column $columns {
        set n [dict get $column n]
        set p [dict get $column p]
        if {$n ne "" && $p ne "" && [dict get $n gate] ne [dict get $p gate]} {
            set pads [list [list a [dict get $n gate] n] [list b [dict get $p gate] p]]
        } else {
            set net [expr {$n ne "" ? [dict get $n gate] : [dict get $p gate]}]
            set rows {}
            if {$n ne ""} {lappend rows n}
            if {$p ne ""} {lappend rows p}
            set used {}
            foreach pad $before {lappend used [lindex $pad 0]}
            set height [expr {"a" in $used && "b" ni $used ? "b" : "a"}]
            set pads [list [list $height $net $rows]]
        }
        lappend result $pads
        set before $pads
    }
    return $result
}

# Two split columns side by side whose gate nets swap (the nfet gate on the
# left drives the pfet on the right) would force both nets across the shared
# node. The left nfet gate is joined to the right pfet gate by a poly jumper
# instead, and the right column drops that pad.
proc loom::placement::jumpers {columns padsName} {
    upvar 1 $padsName pads
    set split $pads
    set result {}
    for {set index 1} {$index < [llength $columns]} {incr index} {
        set left [lindex $split $index-1]
        set right [lindex $split $index]
        if {[llength $left] != 2 || [llength $right] != 2} continue
        set net [lindex $left 0 1]
        if {[lindex $right 1 1] ne $net} continue

        # the jumper runs at pad height a out of the left column and at b
        # into the right one, so jumpers can chain along split columns
        set kept {}
        foreach pad [lindex $pads $index] {
            if {[lindex $pad 0] ne "b"} {lappend kept $pad}
        }
        lset pads $index $kept
        lappend result [list [expr {$index - 1}] $index $net]
    }
    return $result
}

proc loom::placement::pads_clash {left right} {
    foreach a $left {
        foreach b $right {
            if {[lindex $a 0] eq [lindex $b 0]} {return 1}
        }
    }
    return 0
}

# ----------------------------------------------------------------------------
# Column positions
# ----------------------------------------------------------------------------

proc loom::placement::positions {template columns joins widths pads extra} {
    set pitch      [tval $template rows pitch]
    set pitchPads  [tval $template rows pitch_pads]
    set pitchStep  [tval $template rows pitch_step]
    set pitchBreak [tval $template rows pitch_break]

    set need [dict create]
    foreach row {n p} {
        foreach join [dict get $joins $row] {
            set from [dict get $join from]
            set to [dict get $join to]
            if {[dict get $join kind] eq "break"} {
                set distance $pitchBreak
            } else {
                set left [dict get [lindex $columns $from] $row dev]
                set right [dict get [lindex $columns $to] $row dev]
                set distance [expr {[dict get $widths $left] == [dict get $widths $right] \
                    ? $pitch : $pitchStep}]
            }
            dict lappend need $to [list $from $distance]
        }
    }

    # a net contacted in both rows at one junction crosses the band there on
    # li1, which needs a full site of clearance to the pads on either side
    set crossing [dict create]
    foreach join [dict get $joins n] {
        if {[dict get $join kind] ne "shared" || ![dict get $join contact]} continue
        foreach other [dict get $joins p] {
            if {[dict get $other kind] eq "shared" && [dict get $other contact] && \
                    [dict get $other net] eq [dict get $join net] && \
                    [dict get $other from] == [dict get $join from] && \
                    [dict get $other to] == [dict get $join to]} {
                dict set crossing [dict get $join to] [dict get $join from]
            }
        }
    }

    set xs {}
    set count [llength $columns]
    for {set index 0} {$index < $count} {incr index} {
        if {$index == 0} {
            lappend xs [tval $template rows first_gate]
            continue
        }
        set x [expr {[lindex $xs end] + \
            ([pads_clash [lindex $pads $index-1] [lindex $pads $index]] ? $pitchPads : $pitch)}]

        # between two split columns the shared node must cross the band on li1
        if {[llength [lindex $pads $index-1]] == 2 && [llength [lindex $pads $index]] == 2} {
            set x [expr {max($x, [lindex $xs end] + 2 * $pitch)}]
        }
        if {[dict exists $need $index]} {
            foreach pair [dict get $need $index] {
                lassign $pair from distance
                set x [expr {max($x, [lindex $xs $from] + $distance)}]
            }
        }
        if {[dict exists $crossing $index]} {
            set x [expr {max($x, [lindex $xs [dict get $crossing $index]] + 2 * $pitch)}]
        }
        if {[dict exists $extra $index]} {
            set x [expr {$x + [dict get $extra $index]}]
        }
        lappend xs $x
    }
    return $xs
}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

# A pair of heights of the row template, in grid units.
proc loom::placement::span {template key} {
    return [lmap value [dict get $template rows $key] {du $value}]
}

proc loom::placement::shape {layer x0 y0 x1 y1 {net ""}} {
    return [dict create layer $layer rect [list $x0 $y0 $x1 $y1] net $net]
}

# Builds every drawn shape but the routing: diffusion, gates, contacts, pads,
# rails and the li1 terminals of each net.
proc loom::placement::place {template columns joins widths supplies {extra {}}} {
    set grid        [tval $template rows grid]
    set half        [expr {[tval $template rows gate_length] / 2}]
    set polyEnd     [tval $template rows poly_end]
    set contactEnd  [tval $template rows contact_end]
    set stepFromGate [tval $template rows step_from_gate]
    set padX        [tval $template rows pad_x]
    set padY        [tval $template rows pad_y]
    set cutHalf     [expr {[tval $template widths licon] / 2}]
    set height      [tval $template row_height]
    set siteWidth   [tval $template site_width]
    set liHalf      [expr {[tval $template rails li_width] / 2}]
    set railHalf    [expr {[tval $template rails width] / 2}]
    set nTop        [tval $template rows n_top]
    set pBottom     [tval $template rows p_bottom]
    set nCut        [span $template n_cut]
    set pCut        [span $template p_cut]
    set nStrip      [span $template n_strip]
    set pStrip      [span $template p_strip]
    set cutA        [span $template gate_cut_a]
    set cutB        [span $template gate_cut_b]

    set pads [pads $columns]
    set splitPads $pads
    set jumpers [jumpers $columns pads]
    set xs [positions $template $columns $joins $widths $splitPads $extra]
    set shapes {}
    set contacts {}

    # diffusion, gates and contacts of each row
    foreach row {n p} diffLayer {ndiff pdiff} fetLayer {nmos pmoshvt} {
        set members {}
        set index 0
        foreach column $columns {
            if {[dict get $column $row] ne ""} {lappend members $index}
            incr index
        }
        if {$members eq ""} continue
        set joinAt [dict create]
        foreach join [dict get $joins $row] {
            dict set joinAt [dict get $join from] $join
        }

        set first [lindex $members 0]
        lappend contacts [list $row [expr {[lindex $xs $first] - $grid}] \
            [dict get [lindex $columns $first] $row left]]
        foreach index $members {
            set rowdev [dict get [lindex $columns $index] $row]
            set x [lindex $xs $index]
            set w [dict get $widths [dict get $rowdev dev]]
            if {$row eq "n"} {
                set y0 [expr {$nTop - $w}]
                set y1 $nTop
            } else {
                set y0 $pBottom
                set y1 [expr {$pBottom + $w}]
            }
            lappend shapes [shape $fetLayer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
            lappend shapes [shape poly [expr {$x - $half}] [expr {$y0 - $polyEnd}] \
                [expr {$x + $half}] [expr {$y1 + $polyEnd}]]

            # left side of the device
            set leftJoin ""
            foreach join [dict get $joins $row] {
                if {[dict get $join to] == $index} {set leftJoin $join}
            }
            if {$leftJoin eq "" || [dict get $leftJoin kind] eq "break"} {
                set left [expr {$x - $grid - $contactEnd}]
            } else {
                set other [lindex $xs [dict get $leftJoin from]]
                set otherW [dict get $widths [dict get [lindex $columns [dict get $leftJoin from]] $row dev]]
                set left [expr {$w > $otherW ? $x - $stepFromGate : $other}]
            }

            # right side of the device
            if {[dict exists $joinAt $index]} {
                set join [dict get $joinAt $index]
                set to [dict get $join to]
                set otherX [lindex $xs $to]
                set otherW [dict get $widths [dict get [lindex $columns $to] $row dev]]
                if {[dict get $join kind] eq "break"} {
                    set right [expr {$x + $grid + $contactEnd}]
                    lappend contacts [list $row [expr {$x + $grid}] [dict get $join net]]
                    lappend contacts [list $row [expr {$otherX - $grid}] \
                        [dict get [lindex $columns $to] $row left]]
                } else {
                    set right [expr {$w > $otherW ? $x + $stepFromGate : $otherX}]
                    # the contact sits midway, so that its net can cross the
                    # band on li1 where the gates are far enough apart
                    if {[dict get $join contact]} {
                        set middle [expr {$x + (($otherX - $x) / (2 * $grid)) * $grid}]
                        lappend contacts [list $row $middle [dict get $join net]]
                    }
                }
            } else {
                set right [expr {$x + $grid + $contactEnd}]
                lappend contacts [list $row [expr {$x + $grid}] [dict get $rowdev right]]
            }
            lappend shapes [shape $diffLayer $left $y0 $right $y1]
        }
    }

    # contacts on diffusion and their li1 strips
    set terminals [dict create]
    foreach contact $contacts {
        lassign $contact row x net
        set cut [expr {$row eq "n" ? $nCut : $pCut}]
        set strip [expr {$row eq "n" ? $nStrip : $pStrip}]
        set layer [expr {$row eq "n" ? "ndiffc" : "pdiffc"}]
        lassign $cut c0 c1
        lassign $strip s0 s1
        lappend shapes [shape $layer [expr {$x - $cutHalf}] $c0 [expr {$x + $cutHalf}] $c1 $net]
        if {$row eq "n" && $net eq [lindex $supplies 1]} {set s0 [expr {-$liHalf}]}
        if {$row eq "p" && $net eq [lindex $supplies 0]} {set s1 [expr {$height + $liHalf}]}
        set rect [list [expr {$x - $cutHalf}] $s0 [expr {$x + $cutHalf}] $s1]
        lappend shapes [dict create layer locali rect $rect net $net]
        dict lappend terminals $net [list locali $rect]
    }

    # gate pads and the poly between pad and gate
    set index 0
    foreach column $columns columnPads $pads {
        set x [lindex $xs $index]
        incr index
        foreach pad $columnPads {
            lassign $pad level net rows
            set cut [expr {$level eq "a" ? $cutA : $cutB}]
            lassign $cut c0 c1
            lappend shapes [shape poly [expr {$x - $padX}] [expr {$c0 - $padY}] \
                [expr {$x + $padX}] [expr {$c1 + $padY}]]
            lappend shapes [shape polycont [expr {$x - $cutHalf}] $c0 [expr {$x + $cutHalf}] $c1 $net]
            set rect [list [expr {$x - $padX}] $c0 [expr {$x + $padX}] $c1]
            lappend shapes [dict create layer locali rect $rect net $net]
            dict lappend terminals $net [list locali $rect]
            foreach row $rows {
                set rowdev [dict get $column $row]
                set w [dict get $widths [dict get $rowdev dev]]
                if {$row eq "n"} {
                    lappend shapes [shape poly [expr {$x - $half}] [expr {$nTop - $w}] \
                        [expr {$x + $half}] [expr {$c1 + $padY}]]
                } else {
                    lappend shapes [shape poly [expr {$x - $half}] [expr {$c0 - $padY}] \
                        [expr {$x + $half}] [expr {$pBottom + $w}]]
                }
            }
        }
    }

    # poly jumpers: along pad height a, up the middle, along pad height b
    lassign $cutA a0 a1
    lassign $cutB b0 b1
    set aMid [expr {($a0 + $a1) / 2}]
    set bMid [expr {($b0 + $b1) / 2}]
    foreach jumper $jumpers {
        lassign $jumper from to net
        set left [lindex $xs $from]
        set right [lindex $xs $to]
        set middle [expr {($left + $right) / 2}]
        set w [dict get $widths [dict get [lindex $columns $to] p dev]]
        lappend shapes [shape poly $left [expr {$aMid - $half}] [expr {$middle + $half}] [expr {$aMid + $half}]]
        lappend shapes [shape poly [expr {$middle - $half}] [expr {$aMid - $half}] \
            [expr {$middle + $half}] [expr {$bMid + $half}]]
        lappend shapes [shape poly [expr {$middle - $half}] [expr {$bMid - $half}] $right [expr {$bMid + $half}]]
        lappend shapes [shape poly [expr {$right - $half}] [expr {$bMid - $half}] \
            [expr {$right + $half}] [expr {$pBottom + $w}]]
    }

    # cell width in whole sites
    set extent 0
    foreach item $shapes {
        set extent [expr {max($extent, [lindex [dict get $item rect] 2])}]
    }
    lassign [dict get $template spacing {diff diff}] rule value margin
    set keep [expr {[du $value] / 2 + [du $margin]}]
    set width [expr {(($extent + $keep + $siteWidth - 1) / $siteWidth) * $siteWidth}]

    # rails on li1 and met1 with mcons every site
    foreach net $supplies y [list $height 0] {
        lappend shapes [shape locali 0 [expr {$y - $liHalf}] $width [expr {$y + $liHalf}] $net]
        lappend shapes [shape metal1 0 [expr {$y - $railHalf}] $width [expr {$y + $railHalf}] $net]
        dict lappend terminals $net [list locali [list 0 [expr {$y - $liHalf}] $width [expr {$y + $liHalf}]]]
        for {set x [tval $template rails mcon_x0]} {$x < $width} {incr x [tval $template rails mcon_pitch]} {
            lappend shapes [shape viali [expr {$x - $cutHalf}] [expr {$y - $cutHalf}] \
                [expr {$x + $cutHalf}] [expr {$y + $cutHalf}] $net]
        }
    }

    return [dict create xs $xs width $width height $height shapes $shapes \
        terminals $terminals pads $pads jumpers $jumpers]
}
