# ============================================================================
# test_order.tcl                Tests of networks and column ordering
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. loom order.tcl]

proc finger {name type d g s} {
    dict create name $name type $type d $d g $g s $s
}

proc names {fingers} {
    lmap finger $fingers {dict get $finger name}
}

# Row of a column list as {dev left right ...}, "-" for an empty slot
proc row {columns which} {
    set out {}
    foreach column $columns {
        set device [dict get $column $which]
        if {$device eq {}} {
            lappend out -
        } else {
            lappend out [dict get $device dev] [dict get $device left] [dict get $device right]
        }
    }
    return $out
}

# Every finger placed once, in its own row, with its own nets and gate,
# and the break count agrees with the columns as drawn
proc consistent {fingers result} {
    set placed {}
    foreach column [dict get $result columns] {
        if {[dict get $column n] eq {} && [dict get $column p] eq {}} {
            return "empty column"
        }
        foreach which {n p} type {nfet pfet} {
            set device [dict get $column $which]
            if {$device eq {}} {
                continue
            }
            set name [dict get $device dev]
            lappend placed $name
            foreach finger $fingers {
                if {[dict get $finger name] ne $name} {
                    continue
                }
                if {[dict get $finger type] ne $type
                        || [dict get $finger g] ne [dict get $device gate]
                        || [lsort [list [dict get $finger d] [dict get $finger s]]]
                           ne [lsort [list [dict get $device left] [dict get $device right]]]} {
                    return "$name misplaced"
                }
            }
        }
    }
    if {[lsort $placed] ne [lsort [names $fingers]]} {
        return "placed $placed"
    }
    if {[loom::order::breaks_of [dict get $result columns]] != [dict get $result breaks]} {
        return "breaks_of disagrees"
    }
    return ok
}

# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------

set nand2 [list \
    [finger nA nfet Y  A m1] \
    [finger nB nfet m1 B VGND] \
    [finger pA pfet VPWR A Y] \
    [finger pB pfet VPWR B Y]]

set inverters [list \
    [finger n1 nfet Y1 A VGND] \
    [finger p1 pfet Y1 A VPWR] \
    [finger n2 nfet Y2 B VGND] \
    [finger p2 pfet Y2 B VPWR]]

# Static XNOR2, pull-down A.B + AN.BN, pull-up (A|B) in series with (AN|BN)
set xnor2 [list \
    [finger nA  nfet Y  A  m1] \
    [finger nB  nfet m1 B  VGND] \
    [finger nAN nfet Y  AN m2] \
    [finger nBN nfet m2 BN VGND] \
    [finger pA  pfet VPWR A  p1] \
    [finger pB  pfet VPWR B  p1] \
    [finger pAN pfet p1   AN Y] \
    [finger pBN pfet p1   BN Y]]

# Buffered transmission-gate mux, as in ex_mux2t_1
set mux [list \
    [finger XM1  nfet A0N A0 VGND] \
    [finger XM2  pfet A0N A0 VPWR] \
    [finger XM3  nfet A1N A1 VGND] \
    [finger XM4  pfet A1N A1 VPWR] \
    [finger XM5  nfet SN  S  VGND] \
    [finger XM6  pfet SN  S  VPWR] \
    [finger XM7  nfet XN  SN A0N] \
    [finger XM8  pfet XN  S  A0N] \
    [finger XM9  nfet XN  S  A1N] \
    [finger XM10 pfet XN  SN A1N] \
    [finger XM11 nfet X   XN VGND] \
    [finger XM12 pfet X   XN VPWR]]
set muxNetwork {XM1 XM2 XM3 XM4 XM7 XM8 XM9 XM10}

# Gate G has two nfets and one pfet, so the pairing is a choice
set shared [list \
    [finger na nfet X G VGND] \
    [finger nb nfet Y G VGND] \
    [finger nc nfet Z H Y] \
    [finger pa pfet X G VPWR] \
    [finger pc pfet Z H W] \
    [finger pd pfet W K VPWR]]

set nand5 {}
set previous VGND
foreach input {A B C D E} {
    set net [expr {$input eq "E" ? "Y" : "s$input"}]
    lappend nand5 [finger n$input nfet $net $input $previous]
    lappend nand5 [finger p$input pfet VPWR $input Y]
    set previous $net
}

# Series chain of ten nfets listed out of order
set chain {}
foreach k {3 7 1 5 0 9 6 2 8 4} {
    lappend chain [finger c$k nfet n$k g$k n[expr {$k + 1}]]
}

# ----------------------------------------------------------------------------
# Full enumeration
# ----------------------------------------------------------------------------

# This shares no code with the synthesiser. Fingers of the two rows are
# paired by a common gate net, and a finger is left alone only when no free
# finger of the other row has its gate net. Every such pairing is tried in
# every column order with every finger in both orientations.

namespace eval enumeration {}

proc enumeration::Pair {nfets pfets columns resultName} {
    upvar 1 $resultName result
    if {![llength $nfets]} {
        foreach column $columns {
            lassign $column nfet pfet
            if {$pfet ne {}} {
                continue
            }
            foreach free $pfets {
                if {[dict get $free g] eq [dict get $nfet g]} {
                    return
                }
            }
        }
        foreach pfet $pfets {
            lappend columns [list {} $pfet]
        }
        lappend result $columns
        return
    }
    set nfet [lindex $nfets 0]
    set rest [lrange $nfets 1 end]
    for {set k 0} {$k < [llength $pfets]} {incr k} {
        set pfet [lindex $pfets $k]
        if {[dict get $pfet g] eq [dict get $nfet g]} {
            Pair $rest [lreplace $pfets $k $k] [linsert $columns end [list $nfet $pfet]] result
        }
    }
    Pair $rest $pfets [linsert $columns end [list $nfet {}]] result
}

proc enumeration::pairings {fingers} {
    set nfets {}
    set pfets {}
    foreach finger $fingers {
        if {[dict get $finger type] eq "nfet"} {
            lappend nfets $finger
        } else {
            lappend pfets $finger
        }
    }
    set result {}
    Pair $nfets $pfets {} result
    return $result
}

proc enumeration::permutations {count} {
    set result {{}}
    for {set k 0} {$k < $count} {incr k} {
        set longer {}
        foreach partial $result {
            for {set at 0} {$at <= [llength $partial]} {incr at} {
                lappend longer [linsert $partial $at $k]
            }
        }
        set result $longer
    }
    return $result
}

# Breaks of a row of {left right} pairs, consecutive devices only
proc enumeration::RowBreaks {row} {
    set count 0
    for {set k 1} {$k < [llength $row]} {incr k} {
        if {[lindex $row $k-1 1] ne [lindex $row $k 0]} {
            incr count
        }
    }
    return $count
}

proc enumeration::search {fingers} {
    set minimum {}
    set configurations 0
    set atMinimum 0
    set pairings [pairings $fingers]
    foreach columns $pairings {
        foreach sequence [permutations [llength $columns]] {
            set devices {}
            foreach index $sequence {
                foreach finger [lindex $columns $index] row {n p} {
                    if {$finger ne {}} {
                        lappend devices [list $row [dict get $finger d] [dict get $finger s]]
                    }
                }
            }
            for {set mask 0} {$mask < (1 << [llength $devices])} {incr mask} {
                set rows [dict create n {} p {}]
                set bit 0
                foreach device $devices {
                    lassign $device row d s
                    if {$mask & (1 << $bit)} {
                        dict lappend rows $row [list $s $d]
                    } else {
                        dict lappend rows $row [list $d $s]
                    }
                    incr bit
                }
                set breaks [expr {[RowBreaks [dict get $rows n]] + [RowBreaks [dict get $rows p]]}]
                incr configurations
                if {$minimum eq {} || $breaks < $minimum} {
                    set minimum $breaks
                    set atMinimum 0
                }
                if {$breaks == $minimum} {
                    incr atMinimum
                }
            }
        }
    }
    dict create minimum $minimum pairings [llength $pairings] \
        configurations $configurations at_minimum $atMinimum
}

# Breaks of the columns as drawn, counted from the result itself
proc enumeration::drawn {columns} {
    set count 0
    foreach row {n p} {
        set pairs {}
        foreach column $columns {
            set device [dict get $column $row]
            if {$device ne {}} {
                lappend pairs [list [dict get $device left] [dict get $device right]]
            }
        }
        incr count [RowBreaks $pairs]
    }
    return $count
}

proc select {fingers network} {
    lmap finger $fingers {
        if {[dict get $finger name] ni $network} continue
        set finger
    }
}

# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------

test networks-1 {a NAND2 is one network} -body {
    loom::order::networks $nand2
} -result {{nA nB pA pB}}

test networks-2 {two inverters share only supplies} -body {
    loom::order::networks $inverters
} -result {{n1 p1} {n2 p2}}

test networks-3 {the mux has the gates and data inverters in one network} -body {
    loom::order::networks $mux
} -result {{XM1 XM2 XM3 XM4 XM7 XM8 XM9 XM10} {XM5 XM6} {XM11 XM12}}

test networks-4 {order of first appearance, gates do not join} -body {
    loom::order::networks [list \
        [finger a nfet X  P VGND] \
        [finger b nfet Z  X VGND] \
        [finger c pfet X  P VPWR] \
        [finger d nfet Z  Q W] \
        [finger e pfet W  R VPWR]]
} -result {{a c} {b d e}}

# ----------------------------------------------------------------------------
# Ordering
# ----------------------------------------------------------------------------

test order-nand2-1 {NAND2 has no break} -body {
    set result [loom::order::order $nand2 [names $nand2]]
    list [dict get $result breaks] [llength [dict get $result columns]] \
        [consistent $nand2 $result]
} -result {0 2 ok}

test order-nand2-2 {NAND2 pull-up ends on VPWR at both sides} -body {
    set result [loom::order::order $nand2 [names $nand2]]
    set p [row [dict get $result columns] p]
    list [lindex $p 1] [lindex $p end]
} -result {VPWR VPWR}

test order-inverters-1 {two inverters abut on a shared supply} -body {
    set result [loom::order::order $inverters [names $inverters]]
    set columns [dict get $result columns]
    list [dict get $result breaks] [llength $columns] \
        [lindex [row $columns n] 2] [lindex [row $columns n] 4] \
        [lindex [row $columns p] 2] [lindex [row $columns p] 4] \
        [consistent $inverters $result]
} -result {0 2 VGND VGND VPWR VPWR ok}

test order-inverters-2 {one inverter alone is one column} -body {
    set result [loom::order::order $inverters {n1 p1}]
    set columns [dict get $result columns]
    list [dict get $result breaks] [llength $columns] [dict get [lindex $columns 0] n dev] \
        [dict get [lindex $columns 0] p dev]
} -result {0 1 n1 p1}

test order-xnor-1 {static XNOR2 has no break} -body {
    set result [loom::order::order $xnor2 [names $xnor2]]
    list [dict get $result breaks] [llength [dict get $result columns]] \
        [consistent $xnor2 $result]
} -result {0 4 ok}

test order-xnor-2 {every XNOR2 column carries one gate net} -body {
    set result [loom::order::order $xnor2 [names $xnor2]]
    lmap column [dict get $result columns] {
        expr {[dict get $column n gate] eq [dict get $column p gate]}
    }
} -result {1 1 1 1}

test order-mux-1 {the mux network has one break} -body {
    set result [loom::order::order $mux $muxNetwork]
    list [dict get $result breaks] [llength [dict get $result columns]] \
        [consistent [select $mux $muxNetwork] $result]
} -result {1 4 ok}

test order-mux-2 {full enumeration finds one break as the least} -body {
    set result [loom::order::order $mux $muxNetwork]
    set search [enumeration::search [select $mux $muxNetwork]]
    list [dict get $search minimum] [dict get $search pairings] \
        [dict get $search configurations] [enumeration::drawn [dict get $result columns]]
} -result {1 1 6144 1}

test order-mux-3 {every mux column carries one gate net} -body {
    set result [loom::order::order $mux $muxNetwork]
    set gates {}
    foreach column [dict get $result columns] {
        set n [dict get $column n]
        set p [dict get $column p]
        if {$n eq {} || $p eq {}} {
            lappend gates alone
        } elseif {[dict get $n gate] eq [dict get $p gate]} {
            lappend gates "[dict get $n dev]/[dict get $p dev] [dict get $n gate]"
        } else {
            lappend gates "[dict get $n dev]/[dict get $p dev] split"
        }
    }
    lsort $gates
} -result {{XM1/XM2 A0} {XM3/XM4 A1} {XM7/XM10 SN} {XM9/XM8 S}}

test order-mux-4 {the result does not depend on the run} -body {
    expr {[loom::order::order $mux $muxNetwork] eq [loom::order::order $mux $muxNetwork]}
} -result 1

test order-mux-5 {select and output inverters have no break} -body {
    lmap network {{XM5 XM6} {XM11 XM12}} {
        dict get [loom::order::order $mux $network] breaks
    }
} -result {0 0}

test order-shared-1 {a lone finger has no free partner of its gate net} -body {
    set result [loom::order::order $shared [names $shared]]
    set alone {}
    set wrong {}
    foreach column [dict get $result columns] {
        set n [dict get $column n]
        set p [dict get $column p]
        if {$n ne {} && $p ne {}} {
            if {[dict get $n gate] ne [dict get $p gate]} {
                lappend wrong [dict get $n dev]/[dict get $p dev]
            }
        } elseif {$n ne {}} {
            lappend alone n [dict get $n gate]
        } else {
            lappend alone p [dict get $p gate]
        }
    }
    foreach {row gate} $alone {
        foreach {other otherGate} $alone {
            if {$other ne $row && $otherGate eq $gate} {
                lappend wrong "lone $row and $other on $gate"
            }
        }
    }
    list [lsort -stride 2 $alone] $wrong [consistent $shared $result]
} -result {{n G p K} {} ok}

test order-enumeration-1 {the search agrees with full enumeration} -body {
    set wrong {}
    foreach name {nand2 inverters xnor2 shared nand5} {
        set fingers [set $name]
        set result [loom::order::order $fingers [names $fingers]]
        set search [enumeration::search $fingers]
        set drawn [enumeration::drawn [dict get $result columns]]
        if {[dict get $result breaks] != [dict get $search minimum] || $drawn != [dict get $search minimum]} {
            lappend wrong "$name: search [dict get $result breaks], drawn $drawn,\
                           enumeration [dict get $search minimum]"
        }
    }
    set wrong
} -result {}

test order-nand5-1 {NAND5 pairs greedily and has no break} -body {
    set result [loom::order::order $nand5 [names $nand5]]
    list [dict get $result breaks] [llength [dict get $result columns]] \
        [consistent $nand5 $result]
} -result {0 5 ok}

test order-chain-1 {ten-column chain is laid out by the heuristic without a break} -body {
    set result [loom::order::order $chain [names $chain]]
    list [dict get $result breaks] [llength [dict get $result columns]] \
        [consistent $chain $result]
} -result {0 10 ok}

test order-empty-1 {an empty network} -body {
    loom::order::order $nand2 {}
} -result {breaks 0 columns {}}

test order-bad-1 {a third argument is refused} -body {
    loom::order::order $nand2 [names $nand2] gate
} -returnCodes error -match glob -result {wrong # args*}

test order-bad-2 {a name that is not a finger} -body {
    loom::order::order $nand2 {nA nQ}
} -returnCodes error -match glob -result {finger nQ *}

test order-bad-3 {a finger of unknown type} -body {
    loom::order::order [list [finger nA nfet Y A VGND] [finger xA resistor Y A VPWR]] {nA xA}
} -returnCodes error -match glob -result {finger xA: unknown type resistor}

# ----------------------------------------------------------------------------
# Break counting
# ----------------------------------------------------------------------------

proc slot {dev left right} {
    dict create dev $dev left $left right $right gate G
}

test breaks-1 {breaks as drawn, empty slots are skipped} -body {
    loom::order::breaks_of [list \
        [dict create n [slot a VGND x] p [slot b VPWR y]] \
        [dict create n {}              p [slot c z y]] \
        [dict create n [slot d x VGND] p {}] \
        [dict create n [slot e w q]    p [slot f y VPWR]]]
} -result 2

test breaks-2 {no re-flipping in breaks_of} -body {
    loom::order::breaks_of [list \
        [dict create n [slot a VGND x] p {}] \
        [dict create n [slot b VGND x] p {}]]
} -result 1

test breaks-3 {flip turns fingers to the fewest breaks} -body {
    set columns [loom::order::flip [list \
        [dict create n [slot a VGND x] p {}] \
        [dict create n [slot b VGND x] p {}]]]
    list [loom::order::breaks_of $columns] [row $columns n]
} -result {0 {a VGND x b x VGND}}

# Flip enumeration against the two-state pass on random columns
test breaks-4 {two-state pass equals full flip enumeration} -body {
    expr {srand(20240611)}
    set nets {VPWR VGND a b c d}
    set wrong {}
    for {set trial 0} {$trial < 300} {incr trial} {
        set columns {}
        set count [expr {1 + int(rand() * 5)}]
        for {set c 0} {$c < $count} {incr c} {
            set kind [expr {int(rand() * 3)}]
            set column [dict create n {} p {}]
            foreach which {n p} skip {2 1} {
                if {$kind != $skip} {
                    dict set column $which [slot $which$c \
                        [lindex $nets [expr {int(rand() * 6)}]] \
                        [lindex $nets [expr {int(rand() * 6)}]]]
                }
            }
            lappend columns $column
        }

        # Every flip of every finger
        set places {}
        for {set c 0} {$c < $count} {incr c} {
            foreach which {n p} {
                if {[dict get [lindex $columns $c] $which] ne {}} {
                    lappend places [list $c $which]
                }
            }
        }
        set least {}
        for {set mask 0} {$mask < (1 << [llength $places])} {incr mask} {
            set trialColumns $columns
            set bit 0
            foreach place $places {
                if {$mask & (1 << $bit)} {
                    lassign $place c which
                    set column [lindex $trialColumns $c]
                    set device [dict get $column $which]
                    set device [dict merge $device [dict create \
                        left [dict get $device right] right [dict get $device left]]]
                    dict set column $which $device
                    lset trialColumns $c $column
                }
                incr bit
            }
            set breaks [loom::order::breaks_of $trialColumns]
            if {$least eq {} || $breaks < $least} {
                set least $breaks
            }
        }

        set pass [loom::order::breaks_of [loom::order::flip $columns]]
        if {$pass != $least} {
            lappend wrong "$columns: pass $pass, enumeration $least"
        }
    }
    set wrong
} -result {}

# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Density of signal nets at the junctions
# ----------------------------------------------------------------------------

# Three columns, slots {d s name g}: X touches columns 0 and 2, Y columns 0
# and 1. Read left to right the densest junction is the first (X and Y);
# read right to left it is the last, so the greatest is found in both orders.
set densityColumns [list \
    [list {X Y n0 G0} {}] \
    [list {Y VGND n1 G1} {}] \
    [list {X VGND n2 G2} {}]]

test density-1 {the densest junction is found when it comes first} -body {
    loom::order::Density $densityColumns {0 1 2}
} -result 2

test density-2 {the densest junction is found when it comes last} -body {
    loom::order::Density $densityColumns {2 1 0}
} -result 2

test density-3 {supplies do not count, and a net in one column passes no junction} -body {
    loom::order::Density [list [list {VGND A n0 G} {}] [list {VPWR B n1 H} {}]] {0 1}
} -result 0

test density-4 {an order that keeps a net's columns together has the lower density} -body {
    # P touches columns 0 and 2, Q columns 1 and 3; gates are on supplies
    set columns [list [list {P VGND n0 VGND} {}] [list {Q VGND n1 VGND} {}] \
        [list {P VGND n2 VGND} {}] [list {Q VGND n3 VGND} {}]]
    list [loom::order::Density $columns {0 1 2 3}] [loom::order::Density $columns {0 2 1 3}]
} -result {2 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
