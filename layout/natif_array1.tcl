# ==============================================================================
# natif_array1.tcl               First integrator capacitor array layout
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] natif_array1_grid.tcl]

# Every branch takes the opposite source in phase 1 and the same side in
# phase 2. The outputs reach both banks, since CD's gates take them too.
capacitor_array::draw natif_array1 {
    fingers {
        in  {2 4}
        d   {2 4}
        b   {6 12}
    }
    sources {
        p   {in1 inn  in2 inp  d1 outn  d2 outp  b1 lpn  b2 lpp}
        n   {in1 inp  in2 inn  d1 outp  d2 outn  b1 lpp  b2 lpn}
    }
    banks {
        p   {vss outp outn bottom_bp bottom_dp bottom_inp inp inn lpp lpn}
        n   {vss outn outp bottom_bn bottom_dn bottom_inn inn inp lpn lpp}
    }
    lanes       {vss outp outn bottom_bp bottom_dp bottom_inp bottom_bn bottom_dn bottom_inn}
    both_banks  {outp outn}
    inputs      {inp 20.0  inn -20.0  lpp 23.0  lpn -23.0}
    top_switch  {5 2}
}
quit -noprompt
