# ==============================================================================
# natif_filter.tcl               Biquad macro: placement and top-level wiring
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]
start_cell natif_filter

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

# metal2 up to metal4 at one point
proc stack {x y} {
    via2 $x $y
    via3 $x $y
}

# Pin rectangles of a drawn block on any metal: {name {x1 y1 x2 y2} ...}
proc block_pins {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^rlabel metal\d (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x1 y1 x2 y2 name]} {
            dict lappend found $name [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                                           [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return $found
}

# Centre of an instance's pin in the macro, the rightmost where there are two
proc at {instance name} {
    global placed
    lassign $placed($instance) cell x0 y0 table
    set chosen [lindex [dict get $table $name] 0]
    foreach candidate [dict get $table $name] {
        if {[lindex $candidate 0] > [lindex $chosen 0]} {
            set chosen $candidate
        }
    }
    lassign $chosen x1 y1 x2 y2
    return [list [expr {$x0 + ($x1 + $x2) / 2.0}] [expr {$y0 + ($y1 + $y2) / 2.0}]]
}


# Port order of spice/natif_filter.spice
set integrator::port_order {inp inn outp outn clk iref vdd vss}
interp alias {} terminal {} integrator::terminal

# Internal net name, so that the flat extraction keeps it for the benches
proc name_net {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The two integrators share one frame (axis at y = 0, clock bus under them,
# vdd rail over them) and sit side by side. The bias and the clock generator
# hang under a channel of bias and early-phase tracks, with their tops at
# block_top, placed so that their pins rise where the integrators' bus has no
# wiring of its own. The signal loops x1 and x2 leave each integrator between
# its OTA and CMFB, far from the summing nodes, and run in a channel over the
# integrators.
set block_top -153.0

#      instance  cell          x        y
set blocks {
       xint1     natif_int1    0.0      0.0
       xint2     natif_int2    415.9    0.0
       xbias     natif_bias    10.0     top
       xclock    natif_clkgen  460.0    top
}
foreach {instance cell x y} $blocks {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] 0
    identify $instance
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    if {$y eq "top"} {
        set y [expr {$block_top - $y2 / 200.0}]
        move down [um [expr {-$y}]]
        set y1 [expr {$y1 + [um $y]}]
    }
    select clear
    set placed($instance) [list $cell $x $y [block_pins $cell] \
                               [expr {($x2 - $x1) / 200.0}] [expr {$y1 / 200.0}] [expr {$y1 / 200.0 + ($y2 - $y1) / 200.0}]]
}

proc edge {instance side} {
    global placed
    lassign $placed($instance) cell x0 y0 table width low high
    switch $side {
        left   { return $x0 }
        right  { return [expr {$x0 + $width}] }
        bottom { return $low }
        top    { return $high }
    }
}

# A pin rectangle of an instance in the macro
proc pin_box {instance name} {
    global placed
    lassign $placed($instance) cell x0 y0 table
    lassign [lindex [dict get $table $name] 0] x1 y1 x2 y2
    return [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
}

set left     -14.0
set top      137.0
set bottom   [expr {min([edge xbias bottom], [edge xclock bottom]) - 7.0}]
set signal   0.5

# ------------------------------------------------------------------------------
# Clock bus and vdd rail, bridged from one integrator to the other
# ------------------------------------------------------------------------------

foreach {net y width} $integrator::tracks {
    set bus_y($net) $y
    hwire metal3 401.0 [expr {[edge xint2 left] + 3.0}] $y $width
}
hwire metal3 402.0 [expr {[edge xint2 left] + 2.0}] 128.0 2.0

# ------------------------------------------------------------------------------
# Channel of bias and early-phase tracks under the integrators (metal3)
# ------------------------------------------------------------------------------

#      net    y
set channel {
       p1e    -140.0
       p2e    -141.2
       vbp    -142.4
       vbpc   -143.6
       vbnc   -144.8
       vbn    -146.0
       vbref  -147.2
       vocm   -148.4
       vicm   -149.6
}
foreach {net y} $channel {
    set channel_y($net) $y
    set reach($net) {}
}

# A block pin dropped or raised on metal2 to its channel track
proc to_channel {instance net} {
    global channel_y reach
    lassign [at $instance $net] x y
    vwire metal2 $x 0.5 $y $channel_y($net)
    via2 $x $channel_y($net)
    lappend reach($net) $x
}

foreach instance {xint1 xint2} {
    foreach net {p1e p2e vbp vbpc vbnc vbn vbref vocm} {
        to_channel $instance $net
    }
}
foreach net {p1e p2e} {
    to_channel xclock $net
}
foreach net {vbp vbpc vbnc vbn vbref vocm vicm} {
    to_channel xbias $net
}

# vicm rises on metal4 beside each integrator's left edge
foreach instance {xint1 xint2} {
    set x [expr {[edge $instance left] - ($instance eq "xint1" ? 3.0 : 5.9)}]
    lappend reach(vicm) $x
    via3 $x $channel_y(vicm)
    vwire metal4 $x 0.5 $channel_y(vicm) 0.0
    stack $x 0.0
    hwire metal2 [expr {$x - 0.25}] [expr {[edge $instance left] + 0.6}] 0.0 $signal
}

foreach {net y} $channel {
    set xs [lsort -real $reach($net)]
    hwire metal3 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $y $signal
}

# ------------------------------------------------------------------------------
# Clocks, reset and the bias's clock input, up to the bus (metal2)
# ------------------------------------------------------------------------------

foreach {instance net} {xclock p1 xclock p1b xclock p2 xclock p2b xbias por xbias p1} {
    lassign [at $instance $net] x y
    vwire metal2 $x 0.5 $y $bus_y($net)
    via2 $x $bus_y($net)
}

# ------------------------------------------------------------------------------
# Signal loops in the channel over the integrators
# ------------------------------------------------------------------------------

#      net   y
set loops {
       x1p   131.0
       x1n   132.4
       x2p   133.8
       x2n   135.2
}
foreach {net y} $loops {
    set loop_y($net) $y
}

# Taps between each OTA and its CMFB: the positive output on the OTA's side
# of the jog, the negative one on the CMFB's side
proc tap {instance ota_x cmfb_x net y} {
    global loop_y
    set x0 [edge $instance left]
    if {[string index $net end] eq "p"} {
        set x [expr {$x0 + $ota_x + 83.1}]
        set from 17.2
    } else {
        set x [expr {$x0 + $cmfb_x - 1.5}]
        set from -12.45
    }
    stack $x $from
    vwire metal4 $x 0.5 $from $loop_y($net)
    via3 $x $loop_y($net)
    return $x
}

set x1p_from [tap xint1 252.1 339.9 x1p 17.2]
set x1n_from [tap xint1 252.1 339.9 x1n -12.45]
set x2p_from [tap xint2 194.5 282.3 x2p 17.2]
set x2n_from [tap xint2 194.5 282.3 x2n -12.45]

# x1 drops to the second integrator's inputs, x2 to the first's lowpass inputs
#      net   from        to                                  drop to
set drops [list \
       x1p   $x1p_from   [expr {[edge xint2 left] - 9.9}]   20.0 \
       x1n   $x1n_from   [expr {[edge xint2 left] - 8.4}]  -20.0 \
       x2p   $x2p_from   [expr {$left + 8.0}]               23.0 \
       x2n   $x2n_from   [expr {$left + 6.5}]              -23.0 \
]
foreach {net from to level} $drops {
    hwire metal3 [expr {min($from, $to) - 0.25}] [expr {max($from, $to) + 0.25}] $loop_y($net) $signal
    via3 $to $loop_y($net)
    vwire metal4 $to 0.5 $level $loop_y($net)
    stack $to $level
    if {$to < 0} {
        hwire metal2 [expr {$to - 0.25}] 0.6 $level $signal
    } else {
        hwire metal2 [expr {$to - 0.25}] [expr {[edge xint2 left] + 0.6}] $level $signal
    }
}
name_net lpp metal3 [expr {$left + 20.0}] $loop_y(x2p)
name_net lpn metal3 [expr {$left + 20.0}] $loop_y(x2n)

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# vdd comes down the left edge on metal4 from the integrators' rail to the
# bias's rail, and vss from the bus to a strap under the bias and the clock
# generator. The clock generator's rails join the bias's in the gap between
# them.
set vdd_x  [expr {$left + 4.0}]
set vss_x  [expr {$left + 1.5}]
lassign [pin_box xbias vdd] - bias_vdd_low - bias_vdd_high
lassign [pin_box xclock vdd] - clock_vdd_low - clock_vdd_high
lassign [pin_box xclock vss] - clock_vss_low - clock_vss_high
set bias_vdd  [expr {($bias_vdd_low + $bias_vdd_high) / 2.0}]
set clock_vdd [expr {($clock_vdd_low + $clock_vdd_high) / 2.0}]
set vss_low   [expr {$bottom + 4.0}]

hwire metal3 [expr {$vdd_x - 1.0}] 2.0 128.0 2.0
hwire metal3 [expr {$vdd_x - 1.0}] [expr {[edge xbias left] + 2.0}] $bias_vdd 1.6
vwire metal4 $vdd_x 2.0 $bias_vdd 128.0
foreach y [list 128.0 $bias_vdd] {
    via3 [expr {$vdd_x - 0.5}] $y
    via3 [expr {$vdd_x + 0.5}] $y
}
set gap [expr {([edge xbias right] + [edge xclock left]) / 2.0}]
hwire metal3 [expr {[edge xbias right] - 2.0}] [expr {$gap + 0.8}] $bias_vdd 1.6
vwire metal3 $gap 1.6 $bias_vdd $clock_vdd
hwire metal3 [expr {$gap - 0.8}] [expr {[edge xclock left] + 2.0}] $clock_vdd 1.6

hwire metal3 [expr {$vss_x - 1.0}] 3.0 -128.0 2.0
hwire metal3 [expr {$vss_x - 1.0}] [edge xclock right] $vss_low 3.5
vwire metal4 $vss_x 2.0 $vss_low -128.0
foreach y [list -128.0 $vss_low] {
    via3 [expr {$vss_x - 0.5}] $y
    via3 [expr {$vss_x + 0.5}] $y
}
foreach instance {xbias xclock} {
    lassign [pin_box $instance vss] - low - high
    rect metal3 [edge $instance left] $vss_low [expr {[edge $instance left] + 2.0}] $high
}

# Substrate taps under the vss strap, tied to it every 25 um
set tap_y [expr {$bottom + 1.2}]
set tap_end [edge xclock right]
foreach layer {psd locali metal1} {
    rect $layer [expr {$left + 0.5}] [expr {$tap_y - 0.6}] $tap_end [expr {$tap_y + 0.6}]
}
rect psc  [expr {$left + 0.7}] [expr {$tap_y - 0.4}] [expr {$tap_end - 0.2}] [expr {$tap_y + 0.4}]
rect mcon [expr {$left + 0.8}] [expr {$tap_y - 0.3}] [expr {$tap_end - 0.3}] [expr {$tap_y + 0.3}]
for {set x [expr {$left + 3.0}]} {$x < $tap_end - 2.0} {set x [expr {$x + 25.0}]} {
    via1 $x $tap_y
    vwire metal2 $x 0.5 $tap_y [expr {$vss_low - 1.0}]
    via2 $x [expr {$vss_low - 1.0}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach {net level} {inp 20.0 inn -20.0} {
    hwire metal2 $left 0.6 $level $signal
    terminal $net metal2 $left [expr {$level - 0.25}] [expr {$left + 0.6}] [expr {$level + 0.25}]
}
foreach {net track from} [list outp x1p $x1p_from outn x1n $x1n_from] {
    set x [expr {$from + 20.0}]
    via3 $x $loop_y($track)
    vwire metal4 $x 0.5 $loop_y($track) $top
    terminal $net metal4 [expr {$x - 0.25}] [expr {$top - 0.6}] [expr {$x + 0.25}] $top
}
foreach {instance net} {xclock clk xbias iref} {
    lassign [at $instance $net] x y
    vwire metal2 $x 0.5 $bottom $y
    terminal $net metal2 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.6}]
}
terminal vdd metal4 [expr {$vdd_x - 1.0}] 100.0 [expr {$vdd_x + 1.0}] 102.0
terminal vss metal4 [expr {$vss_x - 1.0}] -170.0 [expr {$vss_x + 1.0}] -168.0

# Names of inner nets that the benches probe
foreach net {p1 p2 por} {
    name_net $net metal3 405.0 $bus_y($net)
}
foreach net {p1e p2e vicm vocm} {
    name_net $net metal3 405.0 $channel_y($net)
}

save natif_filter
gds write natif_filter.gds
lef write -hide

# ------------------------------------------------------------------------------
# Open view for the loop and noise benches
# ------------------------------------------------------------------------------

# A flat copy with each summing node cut 1 um before its OTA input, each
# cmfb cut just outside its OTA's pin, and por cut above the bias, so that
# a bench can hold the reset low. Each side of a cut is a port.
lappend integrator::port_order lpp lpn sump1 sumn1 cmfb1 ota1_inn ota1_inp ota1_cmfb \
                   sump2 sumn2 cmfb2 ota2_inn ota2_inp ota2_cmfb por bias_por
select top cell
flatten natif_filter_open
load natif_filter_open

proc cut {x y vertical} {
    set half 0.25
    if {$vertical} {
        box [um [expr {$x - 0.4}]] [um [expr {$y - $half}]] [um [expr {$x + 0.4}]] [um [expr {$y + $half}]]
    } else {
        box [um [expr {$x - $half}]] [um [expr {$y - 0.4}]] [um [expr {$x + $half}]] [um [expr {$y + 0.4}]]
    }
    erase metal2
}

#      number instance  OTA x
foreach {number instance ota_x} {1 xint1 252.1 2 xint2 194.5} {
    set origin [expr {[edge $instance left] + $ota_x}]
    set gap [expr {$origin - 1.0}]
    foreach {net input y} [list sump$number ota${number}_inn 2.37 sumn$number ota${number}_inp -2.37] {
        cut $gap $y 0
        terminal $net metal2 [expr {$gap - 1.4}] [expr {$y - 0.25}] [expr {$gap - 0.6}] [expr {$y + 0.25}]
        terminal $input metal2 [expr {$gap + 0.4}] [expr {$y - 0.25}] [expr {$gap + 0.9}] [expr {$y + 0.25}]
    }
    set ota_edge [expr {$origin + 81.8}]
    set gap [expr {$ota_edge + 0.6}]
    cut $gap 0.0 0
    terminal ota${number}_cmfb metal2 [expr {$ota_edge - 0.5}] -0.25 [expr {$gap - 0.35}] 0.25
    terminal cmfb$number metal2 [expr {$gap + 0.4}] -0.25 [expr {$gap + 1.2}] 0.25
}

lassign [at xbias por] x y
set gap [expr {$block_top + 1.5}]
cut $x $gap 1
terminal bias_por metal2 [expr {$x - 0.25}] [expr {$gap - 1.2}] [expr {$x + 0.25}] [expr {$gap - 0.4}]
terminal por metal2 [expr {$x - 0.25}] [expr {$gap + 0.4}] [expr {$x + 0.25}] [expr {$gap + 1.2}]

# away from the inner-net labels of the same name, which port make would take
foreach {net track} {lpp x2p lpn x2n} {
    set x [expr {$left + 40.0}]
    terminal $net metal3 [expr {$x - 0.5}] [expr {$loop_y($track) - 0.25}] [expr {$x + 0.5}] [expr {$loop_y($track) + 0.25}]
}

save natif_filter_open
quit -noprompt
