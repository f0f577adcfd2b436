# ============================================================================
# sky130_hd.tcl                 Cell template for the sky130_fd_sc_hd rows
# ============================================================================

# Every length is in um. Sourcing this file sets ::template and nothing else.
# Derived values are computed inside apply so that no helper variable is left
# behind, and every one moves with the rule or margin that it stands on.

set ::template [dict create]

# ----------------------------------------------------------------------------
# Row, site and rails
# ----------------------------------------------------------------------------

dict set ::template row_height   2.72
dict set ::template site         unithd
dict set ::template site_width   0.46
dict set ::template tap_cell     sky130_fd_sc_hd__tapvpwrvgnd_1
dict set ::template rails {
    layer        metal1
    width        0.48
    li_width     0.17
    mcon_x0      0.23
    mcon_pitch   0.46
    bottom       VGND
    top          VPWR
}
dict set ::template double {
    height       5.44
    site         ex_double
    site_lef     lef/ex_double.lef
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# A pin bar lies within reach pin pitches in x (1.84 um) of its port's own
# terminals, so that a port never runs across the cell to a far bar.
dict set ::template pins {
    layer        li1
    x0           0.23
    dx           0.46
    y0           0.17
    dy           0.34
    points       2
    reach        4
    offered      40
}

# ----------------------------------------------------------------------------
# Spacing table
# ----------------------------------------------------------------------------

# Pair, kit rule, rule value and the margin that exor-loom adds. Values are the
# kit's periphery rules; pcon is a poly licon and dcon a diffusion licon.
dict set ::template spacing {
    {diff diff}       {difftap.3  0.27  0.01}
    {poly poly}       {poly.2     0.21  0.01}
    {poly diff}       {poly.4     0.075 0.01}
    {dcon gate}       {licon.11   0.055 0.01}
    {licon licon}     {licon.2    0.17  0.01}
    {pcon diff}       {licon.14   0.19  0.01}
    {pcon pdiff}      {licon.9    0.235 0.01}
    {pcon psdm}       {licon.9    0.11  0.01}
    {li li}           {li.3       0.17  0.01}
    {mcon mcon}       {ct.2       0.19  0.01}
    {met1 met1}       {m1.2       0.14  0.01}
    {psdm psdm}       {psd.2      0.38  0.01}
    {npc npc}         {npc.2      0.27  0.01}
    {npc gate}        {npc.4      0.09  0.01}
    {npc dcon}        {licon.4    0.09  0.01}
}

# Implant widths that a gate contact's psdm notch leaves, with their margin
dict set ::template implant_widths {
    psdm              {psd.1      0.38  0.01}
}

# Widths, enclosures and extensions are drawn at the rule, with no margin
dict set ::template widths {
    li           0.17
    met1         0.14
    mcon         0.17
    licon        0.17
    gate_length  0.15
    poly         0.15
}
dict set ::template enclosures {
    li_licon_end     0.08
    met1_mcon        0.03
    met1_mcon_end    0.06
    diff_licon       0.04
    diff_licon_end   0.06
    poly_licon       0.05
    poly_licon_end   0.08
    npc_licon        0.10
    psdm_pdiff       0.125
}
dict set ::template extensions {
    poly_end         0.13
    diff_past_gate   0.25
}

# ----------------------------------------------------------------------------
# Devices and folding
# ----------------------------------------------------------------------------

dict set ::template least_finger 0.42

# Routing is solved exactly by z3 with one thread and a fixed seed. rlimit
# is z3's full resource count for one call, which make prove uses;
# search_rlimit is the count of each growing call of the width search, and
# a call that ends unknown there moves the search on without a claim. The
# search count is the full one, because in make cases at f74d2e8 case_fa28
# ended unknown at 200 million on every placement from 14.26 to 22.54 um,
# where it routed at 14.26 um in a call of 434 million before. calls is
# the number of calls for one cell over every placement tried, and sites
# the most sites that the width search adds. A
# routed placement gets improve more calls at improve_rlimit that ask for
# fewer single cuts or less met1; the count is small because such a call
# on ex_mux2t_1 took 128 s to save one met1 step, and one that ends
# unknown keeps the answer.
# The tight placement is tried with every contact site (narrow_contacts),
# first compacted and then growing, for at most tight_calls growing calls
# where it has at most tight_columns columns: in make cells and make cases
# at ca12106 the growing tight placements of the 6-column cells routed
# within ten calls, and those of the 9- to 14-column cells had not. A
# growing placement adds one site a call: two a call for cells of eight
# columns or more left case_fa28 unknown at every placement from 14.26 um
# to beyond 17 um in .ci/run at 76848b1, and one a call reaches the
# 14.26 um placement that routed before.
# The reserving placement then grows with one gate contact on each column,
# at the pad that it keeps room for (growth_contacts). Placements narrower
# than one already routed are tried with contacts on the pads, where there
# are pads, and then with every site, in at most narrow_calls calls; these
# calls have the smaller narrow_rlimit.
dict set ::template routing {
    rlimit           600000000
    search_rlimit    600000000
    improve          1
    improve_rlimit   10000000
    narrow_rlimit    100000000
    narrow_calls     6
    tight_calls      10
    tight_columns    6
    growth_contacts  pads
    narrow_contacts  ladder
    seed             1
    calls            64
    sites            32
    merge            0.05
    window           0.92
}

# Gate contacts are offered on a ladder of licon heights step um apart
# around the kit's height, and beside their column within stub_reach, on
# the grid lines and, where the li1 pad runs across the gate, every jog
# um between them. Poly
# joins two neighbouring columns of one gate net no longer than join_length:
# at about 48 ohm per square a 1.0 um join of 0.15 um poly adds some 320 ohm,
# a few ps against the gate load of a column.
dict set ::template gate_contacts {
    step         0.09
    stub_reach   0.25
    jog          0.04
    join_length  1.0
}

# Between the heights of tracks, terminals, gate contacts and pins the
# router's nodes stand on a ladder of heights this far apart. Two li1 wires
# of different nets two rungs apart keep li.3 plus its margin (0.35 um
# between centres), where a 0.17 um ladder needs three rungs.
dict set ::template routing_rung 0.175
dict set ::template largest_fingers 16
# The combined models have no device bin below 0.42 um, so a pfet stays
# there even under areaid.standardc
dict set ::template device_limits {
    nfet_w_standardc  0.36
    nfet_w            0.42
    pfet_w            0.42
    l                 0.15
}
dict set ::template models {
    nfet         sky130_fd_pr__nfet_01v8
    pfet         sky130_fd_pr__pfet_01v8_hvt
}

# ----------------------------------------------------------------------------
# Row geometry
# ----------------------------------------------------------------------------

# Heights from the bottom edge of the row. Every gate contact sits at the kit's
# one height, with its licon at 1.075 to 1.245 um. The nfet diffusion stands on
# n_bottom and the pfet diffusion hangs from p_top, so a finger's width moves
# only its inner edge. The finger limits are what is left between.
apply {{} {
    upvar #0 ::template template
    set height   [dict get $template row_height]
    set space    [dict get $template spacing]
    set licon    [dict get $template widths licon]
    set gate     [dict get $template widths gate_length]
    set poly_end [dict get $template extensions poly_end]
    set past     [dict get $template extensions diff_past_gate]
    set rule     {{pair} {upvar 1 space space; lindex [dict get $space $pair] 1}}
    set margin   {{pair} {upvar 1 space space; lindex [dict get $space $pair] 2}}
    set gap      {{pair} {upvar 1 space space; expr {[lindex [dict get $space $pair] 1] + [lindex [dict get $space $pair] 2]}}}
    set r        {{value} {expr {round($value * 1000.0) / 1000.0}}}

    # Gate contact band, as in the kit's nand2_1
    set gate_cut {1.075 1.245}
    lassign $gate_cut cut_low cut_high

    # Poly ends keep half of poly.2 plus the margin from each edge, so that a
    # mirrored kit cell (poly ends 0.105 um from its edge) stays clear.
    set poly_low  [apply $r [expr {[apply $rule {poly poly}] / 2 + [apply $margin {poly poly}]}]]
    set poly_high [apply $r [expr {$height - $poly_low}]]

    set n_bottom  [apply $r [expr {$poly_low + $poly_end}]]
    set n_top     [apply $r [expr {$cut_low - [apply $gap {pcon diff}]}]]
    set psdm_edge [apply $r [expr {$cut_high + [apply $gap {pcon psdm}]}]]
    set p_bottom  [apply $r [expr {max($psdm_edge + [dict get $template enclosures psdm_pdiff],
                                       $cut_high + [apply $gap {pcon pdiff}])}]]
    set p_top     [apply $r [expr {$poly_high - $poly_end}]]

    # Gate pads take licon.8a's end enclosure along the gate, so the pad is
    # narrow across it; the li1 over a pad runs along the gate for li.5.
    set pad_half_x [apply $r [expr {$licon / 2 + [dict get $template enclosures poly_licon]}]]
    set pad_low    [apply $r [expr {$cut_low - [dict get $template enclosures poly_licon_end]}]]
    set pad_high   [apply $r [expr {$cut_high + [dict get $template enclosures poly_licon_end]}]]
    set pad_li     [list [apply $r [expr {$cut_low - [dict get $template enclosures li_licon_end]}]] \
                         [apply $r [expr {$cut_high + [dict get $template enclosures li_licon_end]}]]]
    set npc        [list [apply $r [expr {$cut_low - [dict get $template enclosures npc_licon]}]] \
                         [apply $r [expr {$cut_high + [dict get $template enclosures npc_licon]}]]]

    # Column pitches between gate centres
    set contact_gap [apply $gap {dcon gate}]
    set contacted   [apply $r [expr {$gate + 2 * $contact_gap + $licon}]]
    set series      [apply $r [expr {$gate + max($past, [apply $gap {poly poly}])}]]
    set step        [apply $r [expr {$gate + $past + [apply $gap {poly diff}]}]]
    set diff_end    [apply $r [expr {$gate / 2 + $contact_gap + $licon + [dict get $template enclosures diff_licon_end]}]]
    set broken      [apply $r [expr {2 * $diff_end + [apply $gap {diff diff}]}]]
    set edge_keep   [apply $r [expr {[apply $rule {diff diff}] / 2 + [apply $margin {diff diff}]}]]

    dict set template rows [dict create \
        poly_low     $poly_low \
        poly_high    $poly_high \
        n_bottom     $n_bottom \
        n_top        $n_top \
        gate_cut     $gate_cut \
        pad_half_x   $pad_half_x \
        pad_poly     [list $pad_low $pad_high] \
        pad_li       $pad_li \
        psdm_edge    $psdm_edge \
        p_bottom     $p_bottom \
        p_top        $p_top \
        contacted    $contacted \
        series       $series \
        step         $step \
        diff_end     $diff_end \
        broken       $broken \
        edge_keep    $edge_keep \
        first_gate   [apply $r [expr {$edge_keep + $diff_end}]] \
        contact_off  [apply $r [expr {$gate / 2 + $contact_gap + $licon / 2}]] \
        corridor     [apply $r [expr {[dict get $template widths li] + [apply $gap {li li}]}]] \
        tracks       [list [apply $r [expr {[lindex $pad_li 0] - [apply $gap {li li}] - [dict get $template widths li] / 2}]] \
                           [apply $r [expr {[lindex $pad_li 1] + [apply $gap {li li}] + [dict get $template widths li] / 2}]] \
                           [apply $r [expr {[lindex $pad_li 1] + 2 * [apply $gap {li li}] + 1.5 * [dict get $template widths li]}]]] \
    ]

    # Gate contact sites. A licon keeps licon.14 from every diffusion and
    # licon.9 from pfet diffusion. Above the kit's height psdm is notched
    # around the licon by licon.9; the notch is psd.2 wide at least, pfet
    # diffusion keeps psd.5a inside psdm beside it, and psdm keeps psd.1 to
    # the cell edge, so no notch stands nearer the edge than strip. npc
    # encloses the licon and keeps npc.4 from gates, licon.4 from diffusion
    # licons and half of npc.2 from the cell edge. The lowest and highest
    # licons are those that a least finger allows.
    set least [dict get $template least_finger]
    lassign [dict get $template implant_widths psdm] - strip_rule strip_margin
    set notch_around [apply $gap {pcon psdm}]
    set lowest  [apply $r [expr {$n_bottom + $least + [apply $gap {pcon diff}]}]]
    set highest [apply $r [expr {$p_top - $least - [dict get $template enclosures psdm_pdiff] - $notch_around}]]
    dict set template contact_rules [dict create \
        keep_diff     [apply $r [apply $gap {pcon diff}]] \
        keep_pdiff    [apply $r [apply $gap {pcon pdiff}]] \
        notch_around  $notch_around \
        notch_least   [apply $r [apply $gap {psdm psdm}]] \
        strip         [apply $r [expr {$strip_rule + $strip_margin}]] \
        notch_pdiff   [dict get $template enclosures psdm_pdiff] \
        high_edge     [apply $r [expr {$strip_rule + $strip_margin + $notch_around + $licon / 2}]] \
        npc_around    [dict get $template enclosures npc_licon] \
        npc_space     [apply $r [apply $gap {npc npc}]] \
        npc_gate      [apply $r [apply $gap {npc gate}]] \
        npc_dcon      [apply $r [apply $gap {npc dcon}]] \
        npc_edge      [apply $r [expr {[apply $rule {npc npc}] / 2 + [apply $margin {npc npc}]}]] \
        poly_diff     [apply $r [apply $gap {poly diff}]] \
        poly_space    [apply $r [apply $gap {poly poly}]] \
        licon_space   [apply $r [apply $gap {licon licon}]] \
        lowest        $lowest \
        highest       $highest \
    ]

    dict set template finger_limit [dict create \
        nfet [apply $r [expr {$n_top - $n_bottom}]] \
        pfet [apply $r [expr {$p_top - $p_bottom}]]]

    # Two licons stacked along W need two end enclosures, two cuts and
    # licon.2 with its margin. Where 0.06 um of diffusion lies beside the
    # cuts, licon.5a's 0.04 um serves along W (0.60 um); where only 0.04 um
    # lies beside them, licon.5c asks 0.06 um along W (0.64 um). Every
    # diffusion contact of the row has 0.06 um or more beside its cuts: a
    # row end keeps diff_licon_end and a shared contact runs under its gates.
    # A via takes two mcons, and one only where every form of the second
    # breaks a rule against a fixed shape of the placement or the cell edge
    # (loom::routing::forms). The router offers no single mcon
    # (single_mcons 0): with them offered, the placement of case_fa28 that
    # routes at 14.26 um without them ended unknown at the full rlimit, and
    # so did every wider one up to 15.18 um (probe runs at fc07fd3). A gate
    # contact takes one licon: with two wherever a second fits (gate_cuts 2, which the router and the cut
    # check also serve) the width search did not route ex_xorxnr2_1 within
    # its 64 calls, up to 21.62 um, and drew case_xor2 at 11.04 um against
    # 9.20 um (make cells at eeeed7c and make cases at 0814b76).
    set pair [expr {2 * $licon + [apply $gap {licon licon}]}]
    dict set template cut_rule [dict create \
        beside_wide       [dict get $template enclosures diff_licon_end] \
        two_cuts_wide     [apply $r [expr {2 * [dict get $template enclosures diff_licon] + $pair}]] \
        two_cuts_narrow   [apply $r [expr {2 * [dict get $template enclosures diff_licon_end] + $pair}]] \
        gate_cuts         1 \
        single_mcons      0 \
        mcon_cuts         2 \
        via_cuts          2 \
    ]

    # Edge layers run to the cell edges as in the kit's inv_1 so that they
    # merge with any neighbour. They are written as MASKHINTS, because Magic
    # otherwise grows implants around diffusion and leaves notches. psdm
    # starts 0.01 um above the kit's 1.355 um for licon.9's margin.
    dict set template edge [dict create \
        nwell        {1.305 2.91} \
        nwell_side   0.19 \
        pwell        {0.105 1.015} \
        nsdm         {-0.19 1.015} \
        psdm         [list $psdm_edge 2.91] \
        hvtp         {1.25 2.72} \
        npc          $npc \
        stdcell      {0.0 2.72} \
    ]
}}
