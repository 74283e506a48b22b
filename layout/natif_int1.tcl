# ==============================================================================
# natif_int1.tcl                 First integrator assembly and wiring
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# Port order of spice/natif_int1.spice
set port_order {inp inn lpp lpn outp outn vicm vocm por vbp vbpc vbnc vbn vbref
                p1 p1b p2 p2b p1e p2e vdd vss}

#                    cell        array         inputs           ports        OTA    CMFB   right
integrator::assemble natif_int1  natif_array1  {inp inn lpp lpn} $port_order 252.1  339.9  403.9

# ------------------------------------------------------------------------------
# Open view for the loop and noise benches
# ------------------------------------------------------------------------------

# A flat copy with each summing node cut 1 um before its OTA input, and cmfb
# cut just outside the OTA's pin. Each side of a cut is a port, so that the
# benches open the OTA's loops with the drawn wiring on the network's side.
lappend integrator::port_order sump sumn cmfb ota_inn ota_inp ota_cmfb
select top cell
flatten natif_int1_open
load natif_int1_open

set cut 0.5
foreach {net input ota_side} {sump inn ota_inn sumn inp ota_inp} {
    lassign [integrator::pin natif_ota $input] x y
    set gap [expr {$integrator::origin(natif_ota) - 1.0}]
    box [um [expr {$gap - $cut / 2}]] [um [expr {$y - 0.4}]] [um [expr {$gap + $cut / 2}]] [um [expr {$y + 0.4}]]
    erase metal2
    integrator::terminal $net metal2 [expr {$gap - 1.4}] [expr {$y - 0.25}] [expr {$gap - 0.6}] [expr {$y + 0.25}]
    integrator::terminal $ota_side metal2 [expr {$gap + 0.4}] [expr {$y - 0.25}] [expr {$gap + 0.9}] [expr {$y + 0.25}]
}

lassign [integrator::pin natif_ota cmfb right] x y
set ota_edge [expr {$x + 1.0}]
set gap [expr {$ota_edge + 0.6}]
box [um [expr {$gap - $cut / 2}]] [um [expr {$y - 0.4}]] [um [expr {$gap + $cut / 2}]] [um [expr {$y + 0.4}]]
erase metal2
integrator::terminal ota_cmfb metal2 [expr {$ota_edge - 0.5}] [expr {$y - 0.25}] [expr {$gap - 0.35}] [expr {$y + 0.25}]
integrator::terminal cmfb metal2 [expr {$gap + 0.4}] [expr {$y - 0.25}] [expr {$gap + 1.2}] [expr {$y + 0.25}]

save natif_int1_open
quit -noprompt
