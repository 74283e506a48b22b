# ==============================================================================
# extract.tcl                    Simulation netlist of the drawn integrator
# ==============================================================================

# The kit's generators draw each finger as its own device. Parallel fingers are
# merged into one instance with M, which simulates alike at a third of the
# CPU time of a netlist with one instance a finger.

# A flat copy is extracted, since the hierarchical extraction leaves out part
# of the wiring's capacitance to the substrate (sump 83 fF against 120 fF)
load natif_int1
select top cell
expand
flatten natif_int1_flat
load natif_int1_flat
select top cell

extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o natif_int1.raw.spice
quit -noprompt
