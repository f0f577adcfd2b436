# ============================================================================
# test_fold.tcl                 Tests of device folding
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. loom fold.tcl]

set limits {nfet 0.58 pfet 0.58 least 0.42}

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

test fold-limit-1 {a device exactly at the limit is one finger} -body {
    set fingers [loom::fold::fold [list [device XM1 0.58]] $limits]
    list [llength $fingers] [widths $fingers] [names $fingers]
} -result {1 0.58 XM1}

test fold-limit-2 {one finger keeps the device keys, drops nf and m} -body {
    lindex [loom::fold::fold [list [device XM1 0.58]] $limits] 0
} -result {name XM1 type nfet model sky130_fd_pr__nfet_01v8 d Y g A s VGND b VNB w 0.58 l 0.15 line 3 finger 0 parent XM1}

test fold-limit-3 {0.585 at a 0.58 limit needs 0.295 and 0.29, too narrow} -body {
    loom::fold::fold [list [device XM7 0.585]] $limits
} -returnCodes error -match glob -result {device XM7: W = 0.585 um needs 2 fingers of 0.295 and 0.29 um at the 0.58 um limit*0.42 um}

test fold-limit-4 {0.845 at a 0.84 limit gives 0.425 and 0.42} -body {
    set fingers [loom::fold::fold [list [device XM2 0.845]] {nfet 0.84 least 0.42}]
    list [widths $fingers] [names $fingers] \
        [lmap finger $fingers {dict get $finger finger}] \
        [lmap finger $fingers {dict get $finger parent}]
} -result {{0.425 0.42} {XM2_f0 XM2_f1} {0 1} {XM2 XM2}}

test fold-limit-5 {0.70 at a 0.65 limit stops, naming the device} -body {
    loom::fold::fold [list [device XM3 0.70]] {nfet 0.65 least 0.42}
} -returnCodes error -result {device XM3: W = 0.70 um needs 2 fingers of 0.35 um at the 0.65 um limit, below the least finger of 0.42 um}

test fold-even-1 {1.00 at 0.58 gives two fingers of 0.50} -body {
    widths [loom::fold::fold [list [device XM4 1.00]] $limits]
} -result {0.5 0.5}

test fold-even-2 {1.17 at 0.58 needs three fingers of 0.39 and stops} -body {
    loom::fold::fold [list [device XM5 1.17]] $limits
} -returnCodes error -match glob -result {device XM5: W = 1.17 um needs 3 fingers of 0.39 um*}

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

test fold-nf-1 {nf = 2 of 0.84 um gives two fingers of 0.42} -body {
    widths [loom::fold::fold [list [device XM8 0.84 nf 2]] $limits]
} -result {0.42 0.42}

test fold-nf-2 {nf = 2 of 1.5 um is raised to three fingers of 0.5} -body {
    widths [loom::fold::fold [list [device XM8 1.5 nf 2]] $limits]
} -result {0.5 0.5 0.5}

test fold-nf-3 {nf = 2 and m = 2 of 0.84 um give four fingers of 0.42} -body {
    names [loom::fold::fold [list [device XM8 0.84 nf 2 m 2]] $limits]
} -result {XM8_f0 XM8_f1 XM8_f2 XM8_f3}

test fold-type-1 {the pfet limit applies to pfets} -body {
    set devices [list [device XM1 0.84] [device XM2 0.84 type pfet]]
    names [loom::fold::fold $devices {nfet 0.84 pfet 0.58 least 0.42}]
} -result {XM1 XM2_f0 XM2_f1}

test fold-order-1 {fingers keep the device order} -body {
    set devices [list [device XM1 1.0] [device XM2 0.42] [device XM3 0.9]]
    names [loom::fold::fold $devices $limits]
} -result {XM1_f0 XM1_f1 XM2 XM3_f0 XM3_f1}

# Widths from 0.42 to 4 um at several limits, in grid units
test fold-sum-1 {finger widths add up exactly to the total} -body {
    set wrong {}
    set folded 0
    foreach limit {0.58 0.65 0.84 1.0} {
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
