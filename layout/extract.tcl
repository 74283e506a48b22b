# ==============================================================================
# extract.tcl                    Simulation netlists of the drawn cells
# ==============================================================================

# The kit's generators draw each finger as its own device. Parallel fingers are
# merged into one instance with M, which simulates alike at a third of the
# CPU time of a netlist with one instance a finger.
proc write_netlist {cell} {
    load $cell
    select top cell
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o $cell.raw.spice
}

# A flat copy is extracted, since the hierarchical extraction leaves out part
# of the wiring's capacitance to the substrate (sump 83 fF against 120 fF).
# The open view is flat already.
foreach cell {natif_int1 natif_int2 natif_filter} {
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    write_netlist ${cell}_flat
}
write_netlist natif_filter_open
quit -noprompt
