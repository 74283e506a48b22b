# ==============================================================================
# extract.tcl                    Simulation netlists of the drawn integrator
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
load natif_int1
select top cell
expand
flatten natif_int1_flat
write_netlist natif_int1_flat
write_netlist natif_int1_open
quit -noprompt
