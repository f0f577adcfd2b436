# ============================================================================
# broken.tcl                    Template that fails while it is sourced
# ============================================================================

set ::template [dict create]
dict set ::template spacing [dict get $::template rules]
