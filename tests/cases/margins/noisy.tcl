# ============================================================================
# noisy.tcl                     Template that prints while it is sourced
# ============================================================================

puts "template loaded"
set ::template [dict create]
dict set ::template spacing {
    {li li}           {li.3       0.17  0.01}
}
