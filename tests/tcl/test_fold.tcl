# ============================================================================
# test_fold.tcl                 Tests of device folding
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. loom fold.tcl]

set limits {nfet 0.63 pfet 0.985 least 0.42}

proc device {name w args} {
    dict merge [dict create name $name type nfet model sky130_fd_pr__nfet_01v8 \
        d Y g A s VGND b VNB w $w l 0.15 nf 1 m 1 line 3] $args
}

proc widths {fingers} {
    lmap finger $fingers {dict get $finger w}
}

proc names {fingers} {
    lmap finger $fingers {dict get $finger name}
}

# ----------------------------------------------------------------------------
# Finger counts and widths
# ----------------------------------------------------------------------------

test fold-limit-1 {an nfet exactly at the 0.63 limit is one finger} -body {
    set fingers [loom::fold::fold [list [device XM1 0.63]] $limits]
    list [llength $fingers] [widths $fingers] [names $fingers]
} -result {1 0.63 XM1}

test fold-limit-2 {one finger keeps the device keys, drops nf and m} -body {
    lindex [loom::fold::fold [list [device XM1 0.63]] $limits] 0
} -result {name XM1 type nfet model sky130_fd_pr__nfet_01v8 d Y g A s VGND b VNB w 0.63 l 0.15 line 3 finger 0 parent XM1}

test fold-limit-3 {0.635 nfet needs 0.32 and 0.315, in the hole} -body {
    loom::fold::fold [list [device XM7 0.635]] $limits
} -returnCodes error -result {device XM7: W = 0.635 um lies in the hole between 0.63 and 0.84 um: one finger exceeds the 0.63 um limit and two fingers would be 0.32 and 0.315 um, below the least finger of 0.42 um}

test fold-limit-4 {0.845 nfet gives 0.425 and 0.42} -body {
    set fingers [loom::fold::fold [list [device XM2 0.845]] $limits]
    list [widths $fingers] [names $fingers] \
        [lmap finger $fingers {dict get $finger finger}] \
        [lmap finger $fingers {dict get $finger parent}]
} -result {{0.425 0.42} {XM2_f0 XM2_f1} {0 1} {XM2 XM2}}

test fold-limit-5 {0.70 nfet stops, naming the device and the hole} -body {
    loom::fold::fold [list [device XM3 0.70]] $limits
} -returnCodes error -result {device XM3: W = 0.70 um lies in the hole between 0.63 and 0.84 um: one finger exceeds the 0.63 um limit and two fingers would be 0.35 um, below the least finger of 0.42 um}

test fold-limit-6 {0.84 nfet gives two fingers of 0.42} -body {
    set fingers [loom::fold::fold [list [device XM2 0.84]] $limits]
    list [widths $fingers] [names $fingers]
} -result {{0.42 0.42} {XM2_f0 XM2_f1}}

test fold-limit-7 {0.835 nfet, the top of the hole, stops} -body {
    loom::fold::fold [list [device XM2 0.835]] $limits
} -returnCodes error -match glob -result {device XM2: W = 0.835 um lies in the hole between 0.63 and 0.84 um:*two fingers would be 0.42 and 0.415 um*}

test fold-pfet-1 {a pfet exactly at the 0.985 limit is one finger} -body {
    widths [loom::fold::fold [list [device XM4 0.985 type pfet]] $limits]
} -result {0.985}

test fold-pfet-2 {0.99 pfet gives two fingers of 0.495} -body {
    set fingers [loom::fold::fold [list [device XM4 0.99 type pfet]] $limits]
    list [widths $fingers] [names $fingers]
} -result {{0.495 0.495} {XM4_f0 XM4_f1}}

test fold-pfet-3 {0.70 pfet, in the nfet hole, is one finger} -body {
    widths [loom::fold::fold [list [device XM4 0.70 type pfet]] $limits]
} -result {0.7}

test fold-pfet-4 {1.97 pfet is two fingers, 1.975 three} -body {
    list [widths [loom::fold::fold [list [device XM4 1.97 type pfet]] $limits]] \
        [widths [loom::fold::fold [list [device XM4 1.975 type pfet]] $limits]]
} -result {{0.985 0.985} {0.66 0.66 0.655}}

test fold-even-1 {1.00 at 0.58 gives two fingers of 0.50} -body {
    widths [loom::fold::fold [list [device XM4 1.00]] $limits]
} -result {0.5 0.5}

test fold-even-2 {1.17 at a 0.58 limit needs three fingers of 0.39 and stops} -body {
    loom::fold::fold [list [device XM5 1.17]] {nfet 0.58 least 0.42}
} -returnCodes error -result {device XM5: W = 1.17 um lies in the hole between 1.16 and 1.26 um: two fingers exceed the 0.58 um limit and three fingers would be 0.39 um, below the least finger of 0.42 um}

test fold-m-1 {m = 2 of 0.5 um gives two fingers of 0.5} -body {
    set fingers [loom::fold::fold [list [device XM6 0.5 m 2]] $limits]
    list [widths $fingers] [names $fingers] [dict exists [lindex $fingers 0] m]
} -result {{0.5 0.5} {XM6_f0 XM6_f1} 0}

test fold-m-2 {m = 2 of 0.84 um gives three fingers of 0.56} -body {
    widths [loom::fold::fold [list [device XM6 0.84 m 2]] $limits]
} -result {0.56 0.56 0.56}

test fold-m-3 {m = 3 of 0.42 um is three fingers even under a wide limit} -body {
    widths [loom::fold::fold [list [device XM6 0.42 m 3]] {nfet 2.0 least 0.42}]
} -result {0.42 0.42 0.42}

test fold-m-4 {m = 2 of 0.70 um folds 1.40 um, clear of the hole} -body {
    widths [loom::fold::fold [list [device XM6 0.70 m 2]] $limits]
} -result {0.47 0.465 0.465}

test fold-m-5 {m = 2 of 0.61 um at a 0.58 limit, 1.22 um in all, stops} -body {
    loom::fold::fold [list [device XM6 0.61 m 2]] {nfet 0.58 least 0.42}
} -returnCodes error -result {device XM6: W = 0.61 um with m = 2, 1.22 um in all, lies in the hole between 1.16 and 1.26 um: two fingers exceed the 0.58 um limit and three fingers would be 0.41 and 0.405 um, below the least finger of 0.42 um}

test fold-nf-1 {nf = 2 of 0.84 um gives two fingers of 0.42} -body {
    widths [loom::fold::fold [list [device XM8 0.84 nf 2]] $limits]
} -result {0.42 0.42}

test fold-nf-2 {nf = 2 of 1.5 um is raised to three fingers of 0.5} -body {
    widths [loom::fold::fold [list [device XM8 1.5 nf 2]] $limits]
} -result {0.5 0.5 0.5}

test fold-nf-3 {nf = 2 and m = 2 of 0.84 um give four fingers of 0.42} -body {
    names [loom::fold::fold [list [device XM8 0.84 nf 2 m 2]] $limits]
} -result {XM8_f0 XM8_f1 XM8_f2 XM8_f3}

test fold-nf-4 {nf = 2 of 0.83 um is narrow by itself} -body {
    loom::fold::fold [list [device XM8 0.83 nf 2]] $limits
} -returnCodes error -result {device XM8: W = 0.83 um with nf = 2 makes two fingers of 0.415 um, below the least finger of 0.42 um}

test fold-nf-5 {nf = 2 and m = 2 of 0.83 um} -body {
    loom::fold::fold [list [device XM8 0.83 nf 2 m 2]] $limits
} -returnCodes error -result {device XM8: W = 0.83 um with nf = 2 and m = 2 makes four fingers of 0.415 um, below the least finger of 0.42 um}

test fold-nf-6 {one finger below the least finger} -body {
    loom::fold::fold [list [device XM8 0.415]] $limits
} -returnCodes error -result {device XM8: W = 0.415 um makes one finger of 0.415 um, below the least finger of 0.42 um}

test fold-type-1 {the pfet limit applies to pfets} -body {
    set devices [list [device XM1 0.84] [device XM2 0.84 type pfet]]
    names [loom::fold::fold $devices {nfet 0.84 pfet 0.58 least 0.42}]
} -result {XM1 XM2_f0 XM2_f1}

test fold-type-2 {the nfet limit applies to nfets} -body {
    set devices [list [device XM1 0.84] [device XM2 0.84 type pfet]]
    names [loom::fold::fold $devices $limits]
} -result {XM1_f0 XM1_f1 XM2}

test fold-order-1 {fingers keep the device order} -body {
    set devices [list [device XM1 1.0] [device XM2 0.42] [device XM3 0.9]]
    names [loom::fold::fold $devices $limits]
} -result {XM1_f0 XM1_f1 XM2 XM3_f0 XM3_f1}

# Widths from 0.42 to 4 um at several limits, in grid units
test fold-sum-1 {finger widths add up exactly to the total} -body {
    set wrong {}
    set folded 0
    foreach limit {0.58 0.63 0.65 0.84 0.985 1.0} {
        for {set units 84} {$units <= 800} {incr units 7} {
            set w [expr {$units / 200.0}]
            foreach m {1 2} {
                if {[catch {loom::fold::fold [list [device X $w m $m]] \
                                [list nfet $limit least 0.42]} fingers]} {
                    continue
                }
                incr folded
                set sum 0
                foreach width [widths $fingers] {
                    incr sum [expr {round($width * 200)}]
                    if {$width > $limit + 1e-9 || $width < 0.42 - 1e-9} {
                        lappend wrong "$w m=$m limit $limit finger $width"
                    }
                }
                if {$sum != $units * $m} {
                    lappend wrong "$w m=$m limit $limit sum $sum"
                }
            }
        }
    }
    list [expr {$folded >= 800}] $wrong
} -result {1 {}}

# Every nfet from 0.42 to 10.08 um folds except the hole, every pfet to 15.76
test fold-hole-1 {the hole is 0.635 to 0.835 um for nfet and absent for pfet} -body {
    set stopped {}
    foreach {type largest} {nfet 2016 pfet 3152} {
        set widths {}
        for {set units 84} {$units <= $largest} {incr units} {
            set w [expr {$units / 200.0}]
            if {[catch {loom::fold::fold [list [device X $w type $type]] $limits} fingers]} {
                lappend widths $w
            } elseif {[llength $fingers] > 16} {
                lappend widths "$w in [llength $fingers] fingers"
            }
        }
        lappend stopped $type [llength $widths] [lindex $widths 0] [lindex $widths end]
    }
    set stopped
} -result {nfet 41 0.635 0.835 pfet 0 {} {}}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test fold-bad-1 {no limit for the type} -body {
    loom::fold::fold [list [device XM1 0.42 type pfet]] {nfet 0.58 least 0.42}
} -returnCodes error -match glob -result {device XM1: no finger limit*pfet*}

test fold-bad-2 {a width that is not a number} -body {
    loom::fold::fold [list [device XM1 0.4x2]] $limits
} -returnCodes error -match glob -result {device XM1: W = 0.4x2*}

test fold-bad-3 {nf of zero} -body {
    loom::fold::fold [list [device XM1 0.84 nf 0]] $limits
} -returnCodes error -match glob -result {device XM1: nf = 0*}

# ----------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
