# ============================================================================
# garbled_entry.tcl             Template with a spacing entry short of its margin
# ============================================================================

set ::template [dict create]
dict set ::template spacing {
    {li li}           {li.3       0.17}
    {met1 met1}       {m1.2       0.14  0.01}
}
