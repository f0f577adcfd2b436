# ============================================================================
# sky130_hd.tcl                 Cell template for the sky130_fd_sc_hd rows
# ============================================================================

# Every length is in um. Sourcing this file sets ::template and nothing else.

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

dict set ::template pins {
    layer        li1
    x0           0.23
    dx           0.46
    y0           0.17
    dy           0.34
    points       2
}

# ----------------------------------------------------------------------------
# Edge layers
# ----------------------------------------------------------------------------

# Implants, wells and markers run to the cell edges as in the kit's inv_1, so
# that they merge with any neighbour. They are written as MASKHINTS, because
# Magic otherwise grows implants around diffusion and leaves notches.
dict set ::template edge {
    nwell        {1.305 2.91}
    nwell_side   0.19
    pwell        {0.105 1.015}
    nsdm         {-0.19 1.015}
    psdm         {1.355 2.91}
    hvtp         {1.25 2.72}
    npc          {0.79 1.86}
    stdcell      {0.0 2.72}
}

# ----------------------------------------------------------------------------
# Devices and folding
# ----------------------------------------------------------------------------

dict set ::template finger_limit {
    nfet         0.45
    pfet         0.47
}
dict set ::template least_finger 0.42
dict set ::template device_limits {
    nfet_w_standardc  0.36
    nfet_w            0.42
    l                 0.15
}
dict set ::template models {
    nfet         sky130_fd_pr__nfet_01v8
    pfet         sky130_fd_pr__pfet_01v8_hvt
}

# ----------------------------------------------------------------------------
# Row geometry
# ----------------------------------------------------------------------------

# The nfet diffusion hangs from n_top and the pfet diffusion stands on p_bottom,
# so every diffusion cut of a row sits at one height. Gate contacts take two
# heights, a and b, with one free li1 track between them, because a pad at
# one-site pitch blocks any li1 that would cross the band beside it. The finger
# limits follow from the band and keep every diffusion contact at one cut.
dict set ::template rows {
    n_top        0.69
    p_bottom     2.005
    n_cut        {0.46 0.63}
    p_cut        {2.065 2.235}
    n_strip      {0.38 0.71}
    p_strip      {1.985 2.315}
    gate_cut_a   {0.89 1.06}
    gate_cut_b   {1.59 1.76}
    track        1.325
    pad_x        0.165
    pad_y        0.05
    gate_length  0.15
    poly_end     0.13
    grid         0.23
    first_gate   0.69
    contact_end  0.15
    pitch        0.46
    pitch_pads   0.69
    pitch_step   0.69
    pitch_break  1.15
    step_from_gate 0.325
}

# ----------------------------------------------------------------------------
# Cut rule
# ----------------------------------------------------------------------------

dict set ::template cut_rule {
    diff_two_cuts     0.59
    diff_two_cuts_end 0.63
    gate_cuts         1
    gate_reason       "poly.2 at one-site pitch"
    mcon_cuts         2
    via_cuts          2
}

# ----------------------------------------------------------------------------
# Spacing table
# ----------------------------------------------------------------------------

# Pair, kit rule, rule value and the margin that exor-loom adds. Values are the
# kit's periphery rules.
dict set ::template spacing {
    {diff diff}       {difftap.3  0.27  0.01}
    {poly poly}       {poly.2     0.21  0.01}
    {poly diff}       {poly.4     0.075 0.01}
    {licon poly}      {licon.11   0.055 0.01}
    {licon licon}     {licon.2    0.17  0.01}
    {pcon diff}       {licon.14   0.19  0.01}
    {pcon pdiff}      {licon.9    0.235 0.01}
    {li li}           {li.3       0.17  0.01}
    {mcon mcon}       {ct.2       0.19  0.01}
    {met1 met1}       {m1.2       0.14  0.01}
}
dict set ::template widths {
    li           0.17
    met1         0.14
    mcon         0.17
    licon        0.17
}
dict set ::template enclosures {
    li_licon_end 0.08
    met1_mcon    0.03
    met1_mcon_end 0.06
    diff_licon   0.04
}
