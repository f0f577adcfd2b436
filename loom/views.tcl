# ============================================================================
# views.tcl                     Writes LEF, GDS and extracted netlist
# ============================================================================

namespace eval loom::views {}

proc loom::views::write {name build} {
    foreach folder {mag lef gds pex} {
        file mkdir [file join $build $folder]
    }
    # save from inside the folder, because a path given to save renames the cell
    set here [pwd]
    cd [file join $build mag]
    select clear
    select top cell
    save $name
    cd $here

    select clear
    select top cell
    lef write [file join $build lef $name.lef]

    gds write [file join $build gds $name.gds]

    # parasitic capacitance on every node, in a scratch folder of the cell's own
    set scratch [file join $build pex $name.work]
    file mkdir $scratch
    cd $scratch
    extract path .
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o [file join $here $build pex $name.spice]
    cd $here
    file delete -force $scratch
}
