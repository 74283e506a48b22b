# ==============================================================================
# natif_int1.tcl                 First integrator assembly and wiring
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]
start_cell natif_int1

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Pin rectangles of a block, read from its labels: {x1 y1 x2 y2} in um
proc pins {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x1 y1 x2 y2 name]} {
            dict lappend found $name [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                                           [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return $found
}

# Centre of a block's pin in the assembly; with two pins, the one on `side`
proc pin {block name {side left}} {
    global pin_table origin
    set rects [dict get $pin_table($block) $name]
    set chosen [lindex $rects 0]
    foreach candidate $rects {
        if {($side eq "right" && [lindex $candidate 0] > [lindex $chosen 0]) ||
            ($side eq "left" && [lindex $candidate 0] < [lindex $chosen 0])} {
            set chosen $candidate
        }
    }
    lassign $chosen x1 y1 x2 y2
    return [list [expr {$origin($block) + ($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Port order of spice/natif_int1.spice
set port_order {inp inn lpp lpn outp outn vicm vocm por vbp vbpc vbnc vbn vbref
                p1 p1b p2 p2b p1e p2e vdd vss}

proc terminal {name layer x1 y1 x2 y2} {
    global port_order
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# ------------------------------------------------------------------------------
# Floorplan: array, OTA and CMFB on one symmetry axis at y = 0
# ------------------------------------------------------------------------------

# The OTA sits beside the array's summing-node pins, and the CMFB beside the
# OTA's outputs. The gaps hold the jogs between their pins.
# Instance names follow spice/natif_int1.spice, so that extracted nets keep
# the names that the benches probe
#      block         x origin  instance
set blocks {
       natif_array1  0         xarray
       natif_ota     252.1     xota
       natif_cmfb    339.9     xcmfb
}

foreach {block x instance} $blocks {
    set origin($block) $x
    set pin_table($block) [pins $block]
    box 0 0 0 0
    getcell $block child 0 0 parent [um $x] 0
    identify $instance
}

# Wire widths and the routing frame
set signal   0.5
set supply   2.0
set bottom   -138.5
set top      129.0
set right    403.9

# ------------------------------------------------------------------------------
# Summing nodes: array to OTA inputs, on metal2
# ------------------------------------------------------------------------------

# sump drives the OTA's inverting input, so outp follows the charge on CF1
foreach {sum input jog} {sump inn 248.0 sumn inp 248.0} {
    lassign [pin natif_array1 $sum] x1 y1
    lassign [pin natif_ota $input] x2 y2
    hwire metal2 [expr {$x1 - 0.5}] $jog $y1 $signal
    vwire metal2 $jog $signal $y1 $y2
    hwire metal2 $jog [expr {$x2 + 0.5}] $y2 $signal
    box [um [expr {($x1 + $jog) / 2.0}]] [um $y1] [um [expr {($x1 + $jog) / 2.0}]] [um $y1]
    label $sum c metal2
}

# ------------------------------------------------------------------------------
# Outputs: CF1 bottom plates, OTA and CMFB
# ------------------------------------------------------------------------------

foreach output {outp outn} {
    lassign [pin natif_array1 $output] x1 y1
    lassign [pin natif_ota $output left] x2 y2
    hwire metal2 [expr {$x1 - 0.5}] 246.0 $y1 $signal
    vwire metal2 246.0 $signal $y1 $y2
    hwire metal2 246.0 [expr {$x2 + 0.5}] $y2 $signal

    lassign [pin natif_ota $output right] x3 y3
    lassign [pin natif_cmfb $output] x4 y4
    hwire metal2 [expr {$x3 - 0.5}] 336.9 $y3 $signal
    vwire metal2 336.9 $signal $y3 $y4
    hwire metal2 336.9 [expr {$x4 + 0.5}] $y4 $signal
}

lassign [pin natif_ota cmfb right] x1 y1
lassign [pin natif_cmfb cmfb] x2 y2
hwire metal2 [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] $y1 $signal

# ------------------------------------------------------------------------------
# Clock and supply bus under the blocks, on metal3
# ------------------------------------------------------------------------------

# Tracks run under all three blocks, each met by metal2 drops from the pins
#      net   y       width
set tracks {
       vss   -128.0  2.0
       p1    -130.5  0.6
       p1b   -132.0  0.6
       p2    -133.5  0.6
       p2b   -135.0  0.6
       por   -136.5  0.6
}
set bus_left  2.0
set bus_right 402.0

foreach {net y width} $tracks {
    set track($net) $y
    hwire metal3 $bus_left $bus_right $y $width
}
terminal vss metal3 $bus_left -129.0 [expr {$bus_left + 2.0}] -127.0
foreach net {p1 p1b p2 p2b por} {
    terminal $net metal3 $bus_left [expr {$track($net) - 0.3}] [expr {$bus_left + 0.6}] [expr {$track($net) + 0.3}]
}

proc drop {block net width} {
    global track
    lassign [pin $block $net] x y
    vwire metal2 $x $width $y $track($net)
    if {$width > 1.0} {
        via2 [expr {$x - 0.5}] $track($net)
        via2 [expr {$x + 0.5}] $track($net)
    } else {
        via2 $x $track($net)
    }
}

foreach net {p1 p1b p2 p2b por} {
    drop natif_array1 $net 0.6
    drop natif_cmfb $net 0.5
}
drop natif_array1 vss 2.0
drop natif_ota vss 2.0
drop natif_cmfb vss 2.0

# Early phases reach the array alone, so they leave on metal2 under the bus
foreach net {p1e p2e} {
    lassign [pin natif_array1 $net] x y
    vwire metal2 $x 0.6 $y $bottom
    terminal $net metal2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.6}]
}

# ------------------------------------------------------------------------------
# Bias and references, straight down to the bottom edge on metal2
# ------------------------------------------------------------------------------

foreach {block net} {natif_ota vbp natif_ota vbpc natif_ota vbnc natif_ota vbn
                     natif_cmfb vocm natif_cmfb vbref} {
    lassign [pin $block $net] x y
    vwire metal2 $x 0.5 $y $bottom
    terminal $net metal2 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.6}]
}

# ------------------------------------------------------------------------------
# Supply rail over the blocks, on metal3
# ------------------------------------------------------------------------------

set rail 128.0
hwire metal3 1.0 $right $rail $supply
foreach block {natif_array1 natif_ota natif_cmfb} {
    lassign [pin $block vdd] x y
    vwire metal2 $x $supply $y $rail
    via2 [expr {$x - 0.5}] $rail
    via2 [expr {$x + 0.5}] $rail
}
terminal vdd metal3 1.0 127.0 3.0 129.0

# ------------------------------------------------------------------------------
# Inputs, references and outputs on the blocks' own pins
# ------------------------------------------------------------------------------

foreach net {inp inn lpp lpn vicm} {
    lassign [lindex [dict get $pin_table(natif_array1) $net] 0] x1 y1 x2 y2
    terminal $net metal2 $x1 $y1 [expr {$x1 + 0.6}] $y2
}
foreach net {outp outn} {
    lassign [pin natif_ota $net left] x y
    terminal $net metal2 247.0 [expr {$y - 0.25}] 248.0 [expr {$y + 0.25}]
}

# Only the top cell is saved. Written back from this session, the generated
# device cells lose the properties that their extraction needs.
save natif_int1
gds write natif_int1.gds

# ------------------------------------------------------------------------------
# Open view for the loop and noise benches
# ------------------------------------------------------------------------------

# A flat copy with each summing node cut 1 um before its OTA input, and cmfb
# cut just outside the OTA's pin. Each side of a cut is a port, so that the
# benches open the OTA's loops with the drawn wiring on the network's side.
lappend port_order sump sumn cmfb ota_inn ota_inp ota_cmfb
select top cell
flatten natif_int1_open
load natif_int1_open

set cut 0.5
foreach {net input ota_side} {sump inn ota_inn sumn inp ota_inp} {
    lassign [pin natif_ota $input] x y
    set gap [expr {$origin(natif_ota) - 1.0}]
    box [um [expr {$gap - $cut / 2}]] [um [expr {$y - 0.4}]] [um [expr {$gap + $cut / 2}]] [um [expr {$y + 0.4}]]
    erase metal2
    terminal $net metal2 [expr {$gap - 1.4}] [expr {$y - 0.25}] [expr {$gap - 0.6}] [expr {$y + 0.25}]
    terminal $ota_side metal2 [expr {$gap + 0.4}] [expr {$y - 0.25}] [expr {$gap + 0.9}] [expr {$y + 0.25}]
}

lassign [pin natif_ota cmfb right] x y
set ota_edge [expr {$x + 1.0}]
set gap [expr {$ota_edge + 0.6}]
box [um [expr {$gap - $cut / 2}]] [um [expr {$y - 0.4}]] [um [expr {$gap + $cut / 2}]] [um [expr {$y + 0.4}]]
erase metal2
terminal ota_cmfb metal2 [expr {$ota_edge - 0.5}] [expr {$y - 0.25}] [expr {$gap - 0.35}] [expr {$y + 0.25}]
terminal cmfb metal2 [expr {$gap + 0.4}] [expr {$y - 0.25}] [expr {$gap + 1.2}] [expr {$y + 0.25}]

save natif_int1_open
quit -noprompt
