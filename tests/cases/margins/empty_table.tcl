# ============================================================================
# empty_table.tcl               Template whose spacing table is empty
# ============================================================================

set ::template [dict create]
dict set ::template spacing {}
