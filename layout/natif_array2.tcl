# ==============================================================================
# natif_array2.tcl               Second integrator capacitor array layout
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] natif_array2_grid.tcl]

# CA is non-inverting: phase 1 takes the same-side source, phase 2 the
# opposite one. Each output leaves through its own side's bank alone.
capacitor_array::draw natif_array2 {
    fingers {
        a   {3 6}
    }
    sources {
        p   {a1 bpp  a2 bpn}
        n   {a1 bpn  a2 bpp}
    }
    banks {
        p   {vss outp bottom_ap bpp bpn}
        n   {vss outn bottom_an bpn bpp}
    }
    lanes       {vss outp outn bottom_ap bottom_an}
    both_banks  {}
    inputs      {bpp 20.0  bpn -20.0}
    top_switch  {4 1}
}
quit -noprompt
