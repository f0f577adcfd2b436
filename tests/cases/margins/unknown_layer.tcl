# ============================================================================
# unknown_layer.tcl             Template with a pair of an unknown layer
# ============================================================================

set ::template [dict create]
dict set ::template spacing {
    {li li}           {li.3       0.17  0.01}
    {met2 met2}       {m2.2       0.14  0.01}
}
