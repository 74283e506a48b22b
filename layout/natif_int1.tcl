# ==============================================================================
# natif_int1.tcl                 First integrator assembly and wiring
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# Port order of spice/natif_int1.spice
set port_order {inp inn lpp lpn outp outn vicm vocm por vbp vbpc vbnc vbn vbref
                p1 p1b p2 p2b p1e p2e vdd vss}

#                    cell        array         inputs           ports        OTA    CMFB   right
integrator::assemble natif_int1  natif_array1  {inp inn lpp lpn} $port_order 252.1  339.9  403.9

quit -noprompt
