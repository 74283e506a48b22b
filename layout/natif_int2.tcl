# ==============================================================================
# natif_int2.tcl                 Second integrator assembly and wiring
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# Port order of spice/natif_int2.spice
set port_order {bpp bpn outp outn vicm vocm por vbp vbpc vbnc vbn vbref
                p1 p1b p2 p2b p1e p2e vdd vss}

# Same frame and bus as natif_int1, so that the two sit side by side
#                    cell        array         inputs     ports        OTA    CMFB   right
integrator::assemble natif_int2  natif_array2  {bpp bpn}  $port_order  194.5  282.3  346.3
quit -noprompt
