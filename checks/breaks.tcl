# ============================================================================
# breaks.tcl                    Drawn diffusion breaks against the least
# ============================================================================

# Run as: tclsh checks/breaks.tcl REPORT SPICE_FOLDER MAG_FOLDER CELL ...
# The breaks drawn in each network must equal the least over every
# common-gate pairing and column order, with the best flips of each order.
# This file shares no code with loom/, so that a fault in the synthesiser's
# ordering cannot hide itself.

source [file join [file dirname [info script]] .. template sky130_hd.tcl]

# Finger limits, in grid units of 0.005 um, and device models come from the
# template
namespace eval breaks {
    variable supplies {VPWR VGND}
    variable largest  8
    variable limits   [dict map {kind limit} [dict get $::template finger_limit] {
        expr {round($limit * 200)}
    }]
    variable models   [dict create \
        [dict get $::template models nfet] nfet [dict get $::template models pfet] pfet]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc breaks::Length {where name key text} {
    set pattern {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    set scales {"" 1.0 u 1.0 um 1.0 n 0.001 nm 0.001}
    if {![regexp $pattern $text -> number suffix]
            || ![dict exists $scales [string tolower $suffix]]} {
        error "$where: device $name: cannot read $key=$text"
    }
    set value [expr {double($number) * [dict get $scales [string tolower $suffix]]}]
    if {$value <= 0 || $value > 1e6} {
        error "$where: device $name: $key=$text is not a usable length"
    }
    return [expr {round($value * 200)}]
}

# Every statement must be read. A line the check cannot place stops it,
# because a device left out would change the networks.
proc breaks::read_netlist {path} {
    if {[catch {open $path r} channel]} {
        error "cannot open the netlist $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    # Statements with continuations joined
    set statements {}
    set number 0
    foreach line $lines {
        incr number
        regsub {[$;].*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path:$number: continuation with nothing to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }

    set state before
    set name {}
    set devices {}
    foreach statement $statements {
        lassign $statement number text
        set where $path:$number
        regsub -all {\s*=\s*} $text = text
        set fields [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $fields 0]]
        switch -glob -- $state,$keyword {
            before,.subckt {
                set name [lindex $fields 1]
                set state inside
            }
            inside,.ends {
                set state after
            }
            after,.end {}
            inside,x* - inside,m* {
                lappend devices [Device $where $fields]
            }
            default {
                error "$where: cannot read '$text'"
            }
        }
    }
    if {$state ne "after"} {
        error "$path: no complete .subckt"
    }
    if {![llength $devices]} {
        error "$path: .subckt $name has no devices"
    }
    return [dict create name $name devices $devices]
}

proc breaks::Device {where fields} {
    variable models
    set name [lindex $fields 0]
    if {[llength $fields] < 6 || [string first = [join [lrange $fields 0 5]]] >= 0} {
        error "$where: device $name: expected four nets and a model"
    }
    lassign $fields name drain gate source body model
    set model [string tolower $model]
    if {![dict exists $models $model]} {
        error "$where: device $name: unknown model $model"
    }
    set device [dict create name $name type [dict get $models $model] \
                    d $drain g $gate s $source nf 1 m 1]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=([^=]+)$} $field -> key value]} {
            error "$where: device $name: cannot read '$field'"
        }
        set key [string tolower $key]
        switch -- $key {
            w - l {
                dict set device $key [Length $where $name $key $value]
            }
            nf - m {
                if {![regexp {^[0-9]+$} $value] || $value < 1 || $value > 1000} {
                    error "$where: device $name: $key=$value is not a positive count"
                }
                dict set device $key [scan $value %d]
            }
            default {
                error "$where: device $name: unknown parameter $key"
            }
        }
    }
    if {![dict exists $device w]} {
        error "$where: device $name: no width"
    }
    return $device
}

# ----------------------------------------------------------------------------
# Fingers and networks
# ----------------------------------------------------------------------------

proc breaks::fingers {devices} {
    variable limits
    set result {}
    foreach device $devices {
        dict with device {}
        set total [expr {$w * $m}]
        set limit [dict get $limits $type]
        set count [expr {max($nf * $m, ($total + $limit - 1) / $limit)}]
        for {set k 0} {$k < $count} {incr k} {
            set width [expr {$total / $count + ($k < $total % $count ? 1 : 0)}]
            lappend result [dict create \
                name [expr {$count > 1 ? "${name}_f$k" : $name}] device $name \
                type $type d $d g $g s $s w $width]
        }
    }
    return $result
}

# Channel-connected groups, in order of first appearance
proc breaks::networks {fingers} {
    variable supplies
    set group {}
    set owner [dict create]
    set index 0
    foreach finger $fingers {
        lappend group $index
        foreach net [list [dict get $finger d] [dict get $finger s]] {
            if {$net in $supplies} continue
            if {![dict exists $owner $net]} {
                dict set owner $net $index
                continue
            }
            set from [lindex $group [dict get $owner $net]]
            set to [lindex $group $index]
            if {$from == $to} continue
            set low [expr {min($from, $to)}]
            set high [expr {max($from, $to)}]
            set group [lmap g $group {expr {$g == $high ? $low : $g}}]
        }
        incr index
    }
    set members [dict create]
    foreach finger $fingers g $group {
        dict lappend members $g [dict get $finger name]
    }
    return [dict values $members]
}

# ----------------------------------------------------------------------------
# Two-state pass
# ----------------------------------------------------------------------------

# A row state is {} before the first device, then {c0 c1 r0 r1}: the least
# breaks so far with the last device drain-left (0) or source-left (1), and
# the net on its right in each case. An empty slot leaves the state as it is.
proc breaks::step {state slot} {
    if {$slot eq {}} {
        return $state
    }
    lassign $slot d s
    if {$state eq {}} {
        return [list 0 0 $s $d]
    }
    lassign $state c0 c1 r0 r1
    return [list \
        [expr {min($c0 + ($r0 ne $d), $c1 + ($r1 ne $d))}] \
        [expr {min($c0 + ($r0 ne $s), $c1 + ($r1 ne $s))}] \
        $s $d]
}

proc breaks::close_row {state} {
    if {$state eq {}} {
        return 0
    }
    return [expr {min([lindex $state 0], [lindex $state 1])}]
}

# The least breaks of a row of slots and one set of flips that reaches it,
# 0 for drain-left, 1 for source-left and {} for an empty slot.
proc breaks::row_pass {slots} {
    set costs {}
    set back {}
    set rights {}
    foreach slot $slots {
        if {$slot eq {}} continue
        lassign $slot d s
        if {![llength $costs]} {
            lappend costs {0 0}
            lappend back {{} {}}
            set rights [list $s $d]
            continue
        }
        set here {}
        set from {}
        foreach left [list $d $s] {
            lassign [lindex $costs end] c0 c1
            set via0 [expr {$c0 + ([lindex $rights 0] ne $left)}]
            set via1 [expr {$c1 + ([lindex $rights 1] ne $left)}]
            if {$via1 < $via0} {
                lappend here $via1
                lappend from 1
            } else {
                lappend here $via0
                lappend from 0
            }
        }
        lappend costs $here
        lappend back $from
        set rights [list $s $d]
    }
    if {![llength $costs]} {
        return [list 0 [lrepeat [llength $slots] {}]]
    }

    # Walk back from the cheaper end
    lassign [lindex $costs end] c0 c1
    set o [expr {$c1 < $c0 ? 1 : 0}]
    set least [lindex $costs end $o]
    set chosen {}
    for {set k [expr {[llength $costs] - 1}]} {$k >= 0} {incr k -1} {
        set chosen [linsert $chosen 0 $o]
        set o [lindex $back $k $o]
    }
    set flips {}
    foreach slot $slots {
        if {$slot eq {}} {
            lappend flips {}
        } else {
            set chosen [lassign $chosen o]
            lappend flips $o
        }
    }
    return [list $least $flips]
}

# Breaks of a row with the flips given
proc breaks::row_breaks {slots flips} {
    set count 0
    set right {}
    set started 0
    foreach slot $slots o $flips {
        if {$slot eq {}} continue
        lassign $slot d s
        if {$o} {
            lassign [list $s $d] d s
        }
        if {$started && $right ne $d} {
            incr count
        }
        set right $s
        set started 1
    }
    return $count
}

# ----------------------------------------------------------------------------
# Pairing and order search
# ----------------------------------------------------------------------------

# Every way to choose k of the items in order
proc breaks::Arrangements {items k} {
    if {$k == 0} {
        return [list {}]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [Arrangements $rest [expr {$k - 1}]] {
            lappend result [linsert $tail 0 $item]
        }
    }
    return $result
}

# Every common-gate pairing of the slots {d s name gate} of both rows, as a
# list of column lists {nslot pslot}. On each gate net as many columns are
# paired as the smaller row has devices of that gate, and the rest stand
# alone.
proc breaks::pairings {nslots pslots} {
    set gates [lsort -unique [lmap slot [concat $nslots $pslots] {lindex $slot 3}]]
    set pairings [list {}]
    foreach gate $gates {
        set ns [lsearch -all -inline -exact -index 3 $nslots $gate]
        set ps [lsearch -all -inline -exact -index 3 $pslots $gate]
        set options {}
        if {[llength $ns] <= [llength $ps]} {
            foreach chosen [Arrangements $ps [llength $ns]] {
                set columns {}
                foreach n $ns p $chosen {
                    lappend columns [list $n $p]
                }
                foreach p $ps {
                    if {$p ni $chosen} {lappend columns [list {} $p]}
                }
                lappend options $columns
            }
        } else {
            foreach chosen [Arrangements $ns [llength $ps]] {
                set columns {}
                foreach p $ps n $chosen {
                    lappend columns [list $n $p]
                }
                foreach n $ns {
                    if {$n ni $chosen} {lappend columns [list $n {}]}
                }
                lappend options $columns
            }
        }
        set grown {}
        foreach pairing $pairings {
            foreach option $options {
                lappend grown [concat $pairing $option]
            }
        }
        set pairings $grown
    }
    return $pairings
}

# Depth first over every order of the columns. Each order is completed and
# none is cut, because the check must not share the search's own pruning.
proc breaks::Orders {columns free sequence nstate pstate bestName countName} {
    upvar 1 $bestName best $countName count
    if {![llength $free]} {
        incr count
        set cost [expr {[close_row $nstate] + [close_row $pstate]}]
        if {$best eq {} || $cost < [lindex $best 0]} {
            set best [list $cost $sequence]
        }
        return
    }
    foreach index $free {
        lassign [lindex $columns $index] nslot pslot
        Orders $columns [lsearch -all -inline -not -exact $free $index] \
            [linsert $sequence end $index] [step $nstate $nslot] \
            [step $pstate $pslot] best count
    }
}

# Least breaks of one network of fingers. Returns a dict with the least,
# one arrangement that reaches it as columns of {nslot nflip pslot pflip},
# and the number of pairings and orders tried.
proc breaks::least {fingers} {
    set nslots {}
    set pslots {}
    foreach finger $fingers {
        set slot [list [dict get $finger d] [dict get $finger s] \
                       [dict get $finger name] [dict get $finger g]]
        if {[dict get $finger type] eq "nfet"} {
            lappend nslots $slot
        } else {
            lappend pslots $slot
        }
    }

    set best {}
    set orders 0
    set pairings [pairings $nslots $pslots]
    foreach columns $pairings {
        set found {}
        Orders $columns [lsearch -all $columns *] {} {} {} found orders
        if {$best eq {} || [lindex $found 0] < [lindex $best 0]} {
            set best [list [lindex $found 0] $columns [lindex $found 1]]
        }
    }

    lassign $best cost columns sequence
    set nrow [lmap index $sequence {lindex $columns $index 0}]
    set prow [lmap index $sequence {lindex $columns $index 1}]
    lassign [row_pass $nrow] ncost nflips
    lassign [row_pass $prow] pcost pflips
    if {$ncost + $pcost != $cost} {
        error "the flip pass of the least order gives [expr {$ncost + $pcost}], not $cost"
    }
    set arrangement {}
    foreach nslot $nrow nflip $nflips pslot $prow pflip $pflips {
        lappend arrangement [list $nslot $nflip $pslot $pflip]
    }
    return [dict create least $cost arrangement $arrangement \
                pairings [llength $pairings] orders $orders]
}

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Planes in which each layer conducts. Two shapes are one net where they
# share a plane and overlap or abut along an edge. nmos and pmoshvt stand
# for the gate, so they conduct with the poly and never with the diffusion.
namespace eval breaks {
    variable planes {
        poly      {poly}
        nmos      {poly gate}
        pmoshvt   {poly gate}
        polycont  {poly li}
        ndiff     {ndiff}
        ndiffc    {ndiff li}
        pdiff     {pdiff}
        pdiffc    {pdiff li}
        locali    {li}
        viali     {li m1}
        metal1    {m1}
    }
    variable inert {checkpaint nwell pwell}
    variable rows  {nmos {nfet ndiff} pmoshvt {pfet pdiff}}
}

proc breaks::read_mag {path} {
    variable planes
    variable inert
    if {[catch {open $path r} channel]} {
        error "cannot open the layout $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set rects {}
    set labels {}
    set layer {}
    set scale {1 1}
    set tech {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            "" - magic - timestamp - port - string {}
            tech {
                set tech [lindex $fields 1]
            }
            magscale {
                set scale [lrange $fields 1 2]
            }
            << {
                set layer [lindex $fields 1]
                if {$layer ni {labels properties end} && ![dict exists $planes $layer]
                        && $layer ni $inert} {
                    error "$path:$number: layer $layer is not known to the check"
                }
            }
            rect {
                if {[llength $fields] != 5 || ![Integers [lrange $fields 1 4]]} {
                    error "$path:$number: cannot read '$line'"
                }
                if {[dict exists $planes $layer]} {
                    lappend rects [list $layer {*}[lrange $fields 1 4]]
                }
            }
            rlabel - flabel {
                set at [expr {[string is integer -strict [lindex $fields 2]] ? 2 : 3}]
                set box [lrange $fields $at [expr {$at + 3}]]
                if {[llength $fields] < $at + 5 || ![Integers $box]} {
                    error "$path:$number: cannot read '$line'"
                }
                lappend labels [list [lindex $fields 1] {*}$box [lindex $fields end]]
            }
            use {
                error "$path:$number: subcells are not read by the check"
            }
            default {
                error "$path:$number: cannot read '$line'"
            }
        }
    }
    if {$tech ne "sky130A"} {
        error "$path: technology '$tech' is not sky130A"
    }
    if {![llength $rects]} {
        error "$path: no shapes"
    }

    # sky130A has a lambda of 0.01 um
    lassign $scale numerator denominator
    set unit [expr {0.01 * $numerator / $denominator}]
    return [dict create rects $rects labels $labels unit $unit]
}

proc breaks::Integers {values} {
    foreach value $values {
        if {![string is integer -strict $value]} {return 0}
    }
    return 1
}

proc breaks::Touch {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    return [expr {($ax1 < $bx2 && $bx1 < $ax2 && $ay1 <= $by2 && $by1 <= $ay2)
               || ($ay1 < $by2 && $by1 < $ay2 && $ax1 <= $bx2 && $bx1 <= $ax2)}]
}

proc breaks::Find {parentName i} {
    upvar 1 $parentName parent
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# Union of the shapes over the planes given; returns the root of each shape
proc breaks::Connect {rects within} {
    variable planes
    set parent [lsearch -all $rects *]
    foreach plane $within {
        set members {}
        set index 0
        foreach rect $rects {
            if {$plane in [dict get $planes [lindex $rect 0]]} {
                lappend members $index
            }
            incr index
        }
        foreach i $members {
            set a [lindex $rects $i]
            foreach j $members {
                if {$j <= $i} continue
                if {![Touch $a [lindex $rects $j]]} continue
                set ri [Find parent $i]
                set rj [Find parent $j]
                if {$ri != $rj} {
                    lset parent [expr {max($ri, $rj)}] [expr {min($ri, $rj)}]
                }
            }
        }
    }
    return [lmap i [lsearch -all $rects *] {Find parent $i}]
}

proc breaks::Um {unit value} {
    return [format %.3f [expr {$value * $unit}]]
}

# The drawn transistors, each a dict of its type, box, gate net, the nets on
# its left and right, and the diffusion pieces on its left and right. Nets
# are shape roots, or the label name where the net carries one.
proc breaks::extract {layout} {
    variable planes
    variable rows
    set rects [dict get $layout rects]
    set unit [dict get $layout unit]
    set nets [Connect $rects {poly ndiff pdiff li m1}]
    set pieces [Connect $rects {ndiff pdiff}]

    # Label names
    set names [dict create]
    foreach label [dict get $layout labels] {
        lassign $label layer x1 y1 x2 y2 text
        if {![dict exists $planes $layer]} continue
        set plane [lindex [dict get $planes $layer] 0]
        set hits {}
        set index 0
        foreach rect $rects {
            if {$plane in [dict get $planes [lindex $rect 0]]
                    && [lindex $rect 1] <= $x2 && $x1 <= [lindex $rect 3]
                    && [lindex $rect 2] <= $y2 && $y1 <= [lindex $rect 4]} {
                lappend hits [lindex $nets $index]
            }
            incr index
        }
        set hits [lsort -unique $hits]
        if {![llength $hits]} {
            error "label $text on $layer at ([Um $unit $x1], [Um $unit $y1]) um lies on no shape"
        }
        if {[llength $hits] > 1} {
            error "label $text on $layer at ([Um $unit $x1], [Um $unit $y1]) um touches [llength $hits] nets"
        }
        set root [lindex $hits 0]
        if {[dict exists $names $root] && [dict get $names $root] ne $text} {
            error "labels [dict get $names $root] and $text name one net"
        }
        dict set names $root $text
    }
    set named [lmap root $nets {expr {[dict exists $names $root] ? [dict get $names $root] : "#$root"}}]

    # Gate shapes grouped into transistors
    set gates [Connect $rects {gate}]
    set groups [dict create]
    set index 0
    foreach rect $rects {
        set layer [lindex $rect 0]
        if {[dict exists $rows $layer]} {
            dict lappend groups [list $layer [lindex $gates $index]] $index
        }
        incr index
    }

    set transistors {}
    dict for {key members} $groups {
        set layer [lindex $key 0]
        lassign [dict get $rows $layer] type diffusion
        set box [lrange [lindex $rects [lindex $members 0]] 1 4]
        set area 0
        foreach member $members {
            lassign [lindex $rects $member] - x1 y1 x2 y2
            set box [list [expr {min($x1, [lindex $box 0])}] [expr {min($y1, [lindex $box 1])}] \
                          [expr {max($x2, [lindex $box 2])}] [expr {max($y2, [lindex $box 3])}]]
            incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
        lassign $box bx1 by1 bx2 by2
        set where "$layer at ([Um $unit $bx1], [Um $unit $by1]) um"
        if {$area != ($bx2 - $bx1) * ($by2 - $by1)} {
            error "$where: the gate is not one rectangle"
        }

        # Diffusion beside the gate
        set sides [dict create left {} right {}]
        set spans [dict create left 0 right 0]
        set index 0
        foreach rect $rects {
            if {$diffusion in [dict get $planes [lindex $rect 0]] && [Touch $rect [list - {*}$box]]} {
                lassign $rect - x1 y1 x2 y2
                set overlap [expr {min($y2, $by2) - max($y1, $by1)}]
                if {$x2 == $bx1 && $overlap > 0} {
                    dict lappend sides left $index
                    dict incr spans left $overlap
                } elseif {$x1 == $bx2 && $overlap > 0} {
                    dict lappend sides right $index
                    dict incr spans right $overlap
                } else {
                    error "$where: the diffusion is not cut by the gate"
                }
            }
            incr index
        }
        set transistor [dict create type $type box $box where $where \
            w [expr {round(($by2 - $by1) * $unit * 200)}] gate [lindex $named [lindex $members 0]]]
        foreach side {left right} {
            set shapes [dict get $sides $side]
            set found [lsort -unique [lmap i $shapes {lindex $pieces $i}]]
            if {[llength $found] != 1} {
                error "$where: [llength $found] diffusion pieces on its $side"
            }
            if {[dict get $spans $side] != $by2 - $by1} {
                error "$where: the diffusion on its $side does not span the gate"
            }
            dict set transistor $side [lindex $named [lindex $shapes 0]]
            dict set transistor ${side}piece [lindex $found 0]
        }
        lappend transistors $transistor
    }
    return [lsort -command breaks::ByPlace $transistors]
}

proc breaks::ByPlace {a b} {
    lassign [dict get $a box] ax ay
    lassign [dict get $b box] bx by
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    return [expr {$ay < $by ? -1 : ($ay > $by ? 1 : 0)}]
}

# ----------------------------------------------------------------------------
# Drawn to schematic
# ----------------------------------------------------------------------------

# Drawn nets are matched to schematic nets one to one, with labelled nets
# fixed to their names, and every drawn transistor to one finger of its type
# whose gate and both terminals agree under that matching. The search is
# depth first, each transistor taken next to nets already matched, and
# fingers of the drawn width are tried first. The result is the finger name
# of each transistor, in the order of the transistor list.
proc breaks::map {transistors fingers} {
    foreach type {nfet pfet} {
        set drawn [llength [lmap t $transistors {expr {[dict get $t type] eq $type ? 1 : [continue]}}]]
        set wanted [llength [lmap f $fingers {expr {[dict get $f type] eq $type ? 1 : [continue]}}]]
        if {$drawn != $wanted} {
            error "$drawn drawn ${type}s, but the netlist folds into $wanted $type fingers"
        }
    }

    # Seed with the labels
    set forward [dict create]
    set backward [dict create]
    foreach transistor $transistors {
        foreach key {gate left right} {
            set net [dict get $transistor $key]
            if {[string index $net 0] ne "#"} {
                dict set forward $net $net
                dict set backward $net $net
            }
        }
    }

    # Visiting order
    set known [dict keys $forward]
    set left [lsearch -all $transistors *]
    set sequence {}
    while {[llength $left]} {
        set pick {}
        foreach index $left {
            set transistor [lindex $transistors $index]
            set score 0
            foreach key {gate left right} {
                if {[dict get $transistor $key] in $known} {incr score}
            }
            if {$pick eq {} || $score > [lindex $pick 0]} {
                set pick [list $score $index]
            }
        }
        set index [lindex $pick 1]
        lappend sequence $index
        set left [lsearch -all -inline -not -exact $left $index]
        foreach key {gate left right} {
            lappend known [dict get [lindex $transistors $index] $key]
        }
    }

    set deepest [list -1 {}]
    set budget 200000
    set result [Assign $transistors $fingers $sequence 0 $forward $backward \
                    [lrepeat [llength $fingers] 0] deepest budget]
    if {$result eq {}} {
        if {$budget <= 0} {
            error "matching drawn transistors to the netlist gave up"
        }
        set transistor [lindex $transistors [lindex $sequence [lindex $deepest 0]]]
        error "drawn [dict get $transistor where] (gate [Net [dict get $transistor gate]],\
               diffusion [Net [dict get $transistor left]] and\
               [Net [dict get $transistor right]]) maps to no device"
    }
    set names {}
    foreach index [lsort -integer -index 0 $result] {
        lappend names [dict get [lindex $fingers [lindex $index 1]] name]
    }
    return $names
}

proc breaks::Net {net} {
    return [expr {[string index $net 0] eq "#" ? "unlabelled" : $net}]
}

proc breaks::Bind {forward backward drawn net} {
    if {[dict exists $forward $drawn]} {
        if {[dict get $forward $drawn] ne $net} {return {}}
    } elseif {[dict exists $backward $net]} {
        return {}
    }
    dict set forward $drawn $net
    dict set backward $net $drawn
    return [list $forward $backward]
}

proc breaks::Assign {transistors fingers sequence depth forward backward used deepestName budgetName} {
    upvar 1 $deepestName deepest $budgetName budget
    if {$depth == [llength $sequence]} {
        return {}
    }
    if {[incr budget -1] <= 0} {
        return {}
    }
    if {$depth > [lindex $deepest 0]} {
        set deepest [list $depth]
    }
    set index [lindex $sequence $depth]
    set transistor [lindex $transistors $index]
    dict with transistor {}

    # Candidates, one finger per device and width
    set candidates {}
    set tried {}
    set k 0
    foreach finger $fingers {
        if {![lindex $used $k] && [dict get $finger type] eq $type} {
            set key [list [dict get $finger device] [dict get $finger w]]
            if {$key ni $tried} {
                lappend tried $key
                lappend candidates [list [expr {[dict get $finger w] != $w}] $k]
            }
        }
        incr k
    }
    foreach candidate [lsort -integer -index 0 $candidates] {
        set k [lindex $candidate 1]
        set finger [lindex $fingers $k]
        set bound [Bind $forward $backward $gate [dict get $finger g]]
        if {$bound eq {}} continue
        foreach pair [list [list [dict get $finger d] [dict get $finger s]] \
                           [list [dict get $finger s] [dict get $finger d]]] {
            set state [Bind {*}$bound $left [lindex $pair 0]]
            if {$state eq {}} continue
            set state [Bind {*}$state $right [lindex $pair 1]]
            if {$state eq {}} continue
            if {$depth + 1 == [llength $sequence]} {
                return [list [list $index $k]]
            }
            set rest [Assign $transistors $fingers $sequence [expr {$depth + 1}] \
                          {*}$state [lreplace $used $k $k 1] deepest budget]
            if {$rest ne {}} {
                return [linsert $rest 0 [list $index $k]]
            }
        }
    }
    return {}
}

# Breaks drawn in one network: in each row, the consecutive devices of the
# network that do not stand on one piece of diffusion.
proc breaks::drawn {transistors names members} {
    set count 0
    foreach type {nfet pfet} {
        set previous {}
        foreach transistor $transistors name $names {
            if {[dict get $transistor type] ne $type || $name ni $members} continue
            if {$previous ne {} && [dict get $previous rightpiece] != [dict get $transistor leftpiece]} {
                incr count
            }
            set previous $transistor
        }
    }
    return $count
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# One row per network {members drawn least note}, least {} where the network
# is too large to search
proc breaks::judge {spice mag} {
    variable largest
    set netlist [read_netlist $spice]
    set fingers [fingers [dict get $netlist devices]]
    set transistors [extract [read_mag $mag]]
    set names [map $transistors $fingers]

    set rows {}
    foreach members [networks $fingers] {
        set count [drawn $transistors $names $members]
        if {[llength $members] > $largest} {
            lappend rows [list $members $count {} \
                "not searched, [llength $members] devices is more than $largest"]
            continue
        }
        set chosen [lmap finger $fingers {
            expr {[dict get $finger name] in $members ? $finger : [continue]}
        }]
        set found [least $chosen]
        lappend rows [list $members $count [dict get $found least] \
            "[Count [dict get $found pairings] pairing], [Count [dict get $found orders] order]"]
    }
    return $rows
}

proc breaks::Count {count noun} {
    return "$count $noun[expr {$count == 1 ? "" : "s"}]"
}

proc breaks::Table {rows} {
    set widths {}
    foreach row $rows {
        set k 0
        foreach field $row {
            set width [string length $field]
            if {$k >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $k]} {
                lset widths $k $width
            }
            incr k
        }
    }
    set lines {}
    foreach row $rows {
        set line ""
        foreach field $row width $widths {
            append line [format "%-*s  " $width $field]
        }
        lappend lines "  [string trimright $line]"
    }
    return [join $lines \n]
}

proc breaks::run {arguments} {
    lassign $arguments report spiceFolder magFolder
    set cells [lrange $arguments 3 end]
    set text {}
    lappend text "# [string repeat = 76]"
    lappend text [format "# %-30s%s" breaks.txt "Drawn diffusion breaks against the least"]
    lappend text "# [string repeat = 76]"
    lappend text ""
    lappend text "Generated by checks/breaks.tcl, as"
    lappend text "tclsh checks/breaks.tcl [join $arguments]"
    lappend text ""
    lappend text "Each network is searched over every common-gate pairing and every column"
    lappend text "order, with the best flips of each order, where it has eight devices or"
    lappend text "fewer. The drawn breaks are read from the diffusion in the layout, and the"
    lappend text "drawn transistors are matched to the netlist by their gate and diffusion"
    lappend text "nets, with labelled nets held to their names."

    set failed 0
    foreach cell $cells {
        lappend text ""
        lappend text $cell
        set spice [file join $spiceFolder $cell.spice]
        set mag [file join $magFolder $cell.mag]
        if {[catch {judge $spice $mag} rows]} {
            set verdict "$cell: error: $rows"
            lappend text "  $verdict"
            puts stderr "breaks: $verdict"
            set failed 1
            continue
        }

        set table [list {network devices drawn least result}]
        set number 0
        set differ 0
        set skipped 0
        set total 0
        foreach row $rows {
            lassign $row members count least note
            incr number
            incr total $count
            if {$least eq {}} {
                set result $note
                set least -
                incr skipped
            } elseif {$count == $least} {
                set result "equal ($note)"
            } else {
                set result "differs ($note)"
                incr differ
            }
            lappend table [list $number [join $members] $count $least $result]
        }
        lappend text [Table $table]

        set summary "[Count $total {drawn break}] in [Count [llength $rows] network]"
        if {$skipped} {
            append summary ", $skipped not searched"
        }
        if {$differ} {
            set verdict "$cell: fail, [Count $differ network] drawn above or below the least, $summary"
            set failed 1
        } else {
            set verdict "$cell: pass, $summary"
        }
        lappend text "  verdict: $verdict"
        puts "breaks: $verdict"
    }

    set channel [open $report w]
    puts $channel [join $text \n]
    close $channel
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq "breaks.tcl"} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh checks/breaks.tcl REPORT SPICE_FOLDER MAG_FOLDER CELL ..."
        exit 2
    }
    if {[catch {breaks::run $argv} failed]} {
        puts stderr "breaks: error: $failed"
        exit 1
    }
    exit $failed
}
