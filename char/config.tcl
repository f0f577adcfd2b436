# ============================================================================
# config.tcl                    Grid, corners and cells of the characteriser
# ============================================================================

# Every time is in ns, every capacitance in pF. Sourcing this file sets
# ::char and nothing else.

set ::char [dict create]

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Input slews are 20% to 80% times of a straight ramp. Loads are those of a
# drive of one and scale with the cell's drive.
dict set ::char slews {0.01 0.04 0.15 0.5 1.5}
dict set ::char loads {0.0005 0.002 0.008 0.025 0.08}

# Each edge gets this long to settle, and more for a slow input or a large
# load (ns, ns per ns of ramp, ns per pF).
dict set ::char settle {base 2.0 ramp 3.0 load 120.0}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# Transient analyses of one input pin at one corner, and of the library at
# every corner. The CI stage of ten cells at two corners is budgeted at
# 3,000 transients and 15 minutes on two cores, which is printed beside
# the counts.
dict set ::char limits {pin 400 library 3000}
dict set ::char budget {transients 3000 minutes 15}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

dict set ::char models libs.tech/combined/sky130.lib.spice
dict set ::char corners {
    tt_025C_1v80 {process tt vdd 1.80 temp 25}
    ss_100C_1v60 {process ss vdd 1.60 temp 100}
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

dict set ::char cells {
    ex_xorxnr2_1 {drive 1 functions {X "(A&!B) | (!A&B)" Y "(A&B) | (!A&!B)"}}
    ex_mux2t_1   {drive 1 functions {X "(A0&!S) | (A1&S)"}}
}
