# ==============================================================================
# natif_array1.tcl               First integrator capacitor array layout
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] natif_array1_grid.tcl]
start_cell natif_array1

# ------------------------------------------------------------------------------
# Drawing helpers (microns in, 5 nm internal units out)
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
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.3
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.42
    square via3 $x $y 0.32
}

proc pin {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make
}

# Horizontal wires are painted once every attachment is known
proc reach {key x} {
    global span
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    } else {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

# Array origin, unit pitch and the offsets inside a unit cell
set array_x      36.5
set pitch_x      14.4
set pitch_y      11.2
set unit_half    2.625
set axis_row     8
set lane_first   7.3
set lane_step    0.8
set track_first  1.5
set track_step   1.0
set column_count $grid_columns
set row_count    $grid_rows
set array_end    [expr {$array_x + $column_count * $pitch_x}]
set array_top    [expr {($row_count - 1 - $axis_row) * $pitch_y + $unit_half}]

# Bank lines above the array (mirrored below), nfet and pfet rows, clocks
set line_first   [expr {$array_top + 1.5}]
set line_step    1.2
set nfet_y       108.6
set pfet_y       119.5
set clock_y      {p1 112.2  p2 113.2  p1b 114.2  p2b 115.2}
set edge_y       125.0
set edge_x       [expr {$array_end + 6.0}]
set exit_x       [expr {$edge_x - 1.6}]

# Left-hand verticals, x centre and width
set vertical {
    vdd   2.5   2.0
    vss   5.3   2.0
    p1    7.1   0.5
    p1b   8.1   0.5
    p2    9.1   0.5
    p2b   10.1  0.5
    p1e   11.1  0.5
    p2e   12.1  0.5
    por   13.1  0.5
    inp   14.1  0.5
    inn   15.1  0.5
    lpp   16.1  0.5
    lpn   17.1  0.5
}
foreach {net x width} $vertical {
    set vertical_x($net) $x
    set vertical_width($net) $width
}

# Collectors of the top-plate tracks
set collector_x(topp) 33.0
set collector_x(topn) 34.5
set collector_x(sump) [expr {$array_end + 1.0}]
set collector_x(sumn) [expr {$array_end + 2.5}]

# ------------------------------------------------------------------------------
# Device helpers
# ------------------------------------------------------------------------------

# Device centred on (x, y)
proc device {name cell x y parameters} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$cell $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[um $x] - ($x1 + $x2) / 2}]
    set dy [expr {[um $y] - ($y1 + $y2) / 2}]
    move to [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    select clear
}

proc stripes {x nf} {
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x + ($k - $nf / 2.0) * 0.48}]
    }
    return $result
}

# Tie the alternating top and bottom gate contacts with a link on one side;
# returns the x of the link
proc gate_bars {x y w nf side} {
    set positions [stripes $x $nf]
    if {$side eq "left"} {
        set link [expr {[lindex $positions 0] - 0.405}]
    } else {
        set link [expr {[lindex $positions end] + 0.405}]
    }
    set first [expr {min($link - 0.085, $x - ($nf - 1) * 0.24 - 0.145)}]
    set last  [expr {max($link + 0.085, $x + ($nf - 1) * 0.24 + 0.145)}]
    set reach [expr {$w / 2.0}]
    rect metal1 $first [expr {$y + $reach + 0.22}] $last [expr {$y + $reach + 0.38}]
    rect metal1 $first [expr {$y - $reach - 0.38}] $last [expr {$y - $reach - 0.22}]
    vwire metal1 $link 0.17 [expr {$y - $reach - 0.38}] [expr {$y + $reach + 0.38}]
    return $link
}

# Source and drain straps on metal2: terminal a (even stripes) on the side
# given by direction, terminal b (odd stripes) on the other; returns their y
proc straps {x y w nf direction} {
    set positions [stripes $x $nf]
    set offset [expr {$direction * ($w / 2.0 - 0.35)}]
    set strap_a [expr {$y + $offset}]
    set strap_b [expr {$y - $offset}]
    set low  [expr {min([lindex $positions 0] - 0.16, $x - 0.75)}]
    set high [expr {max([lindex $positions end] + 0.16, $x + 0.75)}]
    hwire metal2 $low $high $strap_a 0.4
    hwire metal2 $low $high $strap_b 0.4
    for {set k 0} {$k <= $nf} {incr k} {
        via1 [lindex $positions $k] [expr {$k % 2 ? $strap_b : $strap_a}]
    }
    return [list $strap_a $strap_b]
}

# ------------------------------------------------------------------------------
# Unit capacitors
# ------------------------------------------------------------------------------

proc unit_x {column} {
    global array_x pitch_x
    return [expr {$array_x + ($column + 1) * $pitch_x}]
}

proc unit_y {row} {
    global pitch_y unit_half axis_row
    return [expr {($row + 1 - $axis_row) * $pitch_y - $unit_half}]
}

# Top-plate track in a row channel, axis side first
proc track_y {channel net} {
    global axis_row pitch_y unit_half track_first track_step
    if {$channel >= $axis_row} {
        set order {sump topp topn sumn}
        set base [expr {($channel - $axis_row) * $pitch_y + $unit_half}]
        return [expr {$base + $track_first + [lsearch $order $net] * $track_step}]
    }
    set order {sumn topn topp sump}
    set base [expr {($channel + 1 - $axis_row) * $pitch_y - $unit_half}]
    return [expr {$base - $track_first - [lsearch $order $net] * $track_step}]
}

# Bank line, array side first
proc bank_line {side net} {
    global line_first line_step
    set order(p) {vss outp outn bottom_bp bottom_dp bottom_inp inp inn lpp lpn}
    set order(n) {vss outn outp bottom_bn bottom_dn bottom_inn inn inp lpn lpp}
    set y [expr {$line_first + [lsearch $order($side) $net] * $line_step}]
    return [expr {$side eq "p" ? $y : -$y}]
}

set lane_order {vss outp outn bottom_bp bottom_dp bottom_inp bottom_bn bottom_dn bottom_inn}
# One generated unit, copied for the rest
set unit_cell ""
foreach unit $grid_units {
    lassign $unit column row name top bottom
    set x [unit_x $column]
    set y [unit_y $row]
    box [um $x] [um $y] [um $x] [um $y]
    if {$unit_cell eq ""} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 4.85 l 4.85
        set unit_cell [instance list celldef $name]
    } else {
        getcell $unit_cell
        identify $name
    }
    select clear
    set index [expr {$row + 1}]
    lappend column_units($column) [list $y $bottom]
    # Dummy top plate onto its own bottom plate
    if {$top eq "vss"} {
        rect metal4 [expr {$x + 4.6}] [expr {$y + 2.0}] [expr {$x + 6.4}] [expr {$y + 3.2}]
        continue
    }

    # Top plate towards the axis; the axis row splits by half
    if {$index > $axis_row || ($index == $axis_row && [string index $top end] eq "n")} {
        set channel [expr {$index - 1}]
        set stub_x [expr {$x + 1.6}]
    } else {
        set channel $index
        set stub_x [expr {$x + 3.4}]
    }
    set track [track_y $channel $top]
    vwire metal4 $stub_x 0.8 [expr {$y + $unit_half}] $track
    via3 $stub_x $track
    lappend track_stubs($channel,$top) $stub_x
}

# Bottom-plate lanes on metal2, one per net in the channel right of a column
foreach column [lsort -integer [array names column_units]] {
    set nets {}
    foreach entry $column_units($column) {
        lappend nets [lindex $entry 1]
    }
    set lanes {}
    foreach net $lane_order {
        if {$net in $nets} {
            lappend lanes $net
        }
    }
    set x [unit_x $column]
    foreach entry $column_units($column) {
        lassign $entry y net
        set lane_x [expr {$x + $lane_first + [lsearch $lanes $net] * $lane_step}]
        set middle [expr {$y + $unit_half}]
        rect metal3 [expr {$x + 6.5}] [expr {$middle - 0.325}] [expr {$lane_x + 0.25}] [expr {$middle + 0.325}]
        via2 $lane_x $middle
        lappend lane_rows($column,$net) $middle
    }
    foreach net $lanes {
        set lane_x [expr {$x + $lane_first + [lsearch $lanes $net] * $lane_step}]
        set rows [lsort -real $lane_rows($column,$net)]
        set side [string index $net end]
        set low  [expr {[lindex $rows 0] - 0.2}]
        set high [expr {[lindex $rows end] + 0.2}]
        if {$side ne "n" || $net eq "outn"} {
            set high [expr {[bank_line p $net] + 0.2}]
            lappend lane_ends([list top $net]) $lane_x
        }
        if {$side ne "p" || $net eq "outp"} {
            set low [expr {[bank_line n $net] - 0.2}]
            lappend lane_ends([list bottom $net]) $lane_x
        }
        vwire metal2 $lane_x 0.4 $low $high
    }
}

# ------------------------------------------------------------------------------
# Top-plate tracks and collectors
# ------------------------------------------------------------------------------

# The switches need these four whatever the grid holds
foreach net {sump topp} {
    lappend track_stubs($axis_row,$net) $collector_x($net)
}
foreach net {sumn topn} {
    lappend track_stubs([expr {$axis_row - 1}],$net) $collector_x($net)
}

# Each track runs only from its collector to its farthest unit
foreach key [array names track_stubs] {
    lassign [split $key ,] channel net
    set y [track_y $channel $net]
    set ends [lsort -real [concat $track_stubs($key) $collector_x($net)]]
    set start [expr {[lindex $ends 0] - 0.5}]
    set end [expr {[lindex $ends end] + 0.5}]

    # The two tracks next to the axis also feed the switches and the pins
    if {$channel == $axis_row && $net in {sump topp}
            || $channel == $axis_row - 1 && $net in {sumn topn}} {
        set start 29.3
        if {$net in {sump sumn}} {
            set end [expr {$exit_x + 0.25}]
        }
    }
    hwire metal3 $start $end $y 0.5
    via3 $collector_x($net) $y
    lappend collector_rows($net) $y
}


# ------------------------------------------------------------------------------
# Source-plate transmission gates, P half above and N half below
# ------------------------------------------------------------------------------

#        branch  nfet nf  pfet nf
set gates {
         in      2        4
         d       2        4
         b       6        12
}
foreach {branch n_fingers p_fingers} $gates {
    set fingers($branch,n) $n_fingers
    set fingers($branch,p) $p_fingers
}

# Phase 1 takes the opposite source, phase 2 the same side
set sources {
    p {in1 inn  in2 inp  d1 outn  d2 outp  b1 lpn  b2 lpp}
    n {in1 inp  in2 inn  d1 outp  d2 outn  b1 lpp  b2 lpn}
}

foreach {side connections} $sources {
    set direction [expr {$side eq "p" ? 1 : -1}]
    set column 0
    set n_y [expr {$direction * $nfet_y}]
    set p_y [expr {$direction * $pfet_y}]
    foreach {gate source} $connections {
        set branch [string range $gate 0 end-1]
        set phase [string index $gate end]
        set bottom bottom_$branch$side
        set x [expr {[unit_x $column] + 3.355}]
        set suffix [string toupper $branch]$side$phase
        set n_nf $fingers($branch,n)
        set p_nf $fingers($branch,p)

        device MN$suffix sky130_fd_pr__nfet_01v8_lvt $x $n_y \
            [list w 4 l 0.15 nf $n_nf [expr {$side eq "p" ? "viagb" : "viagt"}] 100]
        device MP$suffix sky130_fd_pr__pfet_01v8 $x $p_y \
            [list w 4 l 0.15 nf $p_nf [expr {$side eq "p" ? "viagt" : "viagb"}] 100]
        lappend pfet_span($side) [expr {$x - $p_nf * 0.24 - 1.2}] [expr {$x + $p_nf * 0.24 + 1.2}]

        # Gates to the clock lines between the rows
        set link [gate_bars $x $n_y 4 $n_nf left]
        set clock_n [dict get $clock_y p$phase]
        set from [expr {$n_y + $direction * 2.3}]
        set to [expr {$direction * $clock_n}]
        vwire metal1 $link 0.17 $from $to
        via1 $link $to
        reach clock_$side,p$phase $link

        set link [gate_bars $x $p_y 4 $p_nf right]
        set clock_p [dict get $clock_y p${phase}b]
        set from [expr {$p_y - $direction * 2.3}]
        set to [expr {$direction * $clock_p}]
        vwire metal1 $link 0.17 $from $to
        via1 $link $to
        reach clock_$side,p${phase}b $link

        # Plates and sources down to the bank lines
        lassign [straps $x $n_y 4 $n_nf $direction] n_a n_b
        lassign [straps $x $p_y 4 $p_nf $direction] p_a p_b
        foreach net [list $bottom $source] riser [list [expr {$x - 0.4}] [expr {$x + 0.4}]] \
                n_strap [list $n_a $n_b] p_strap [list $p_a $p_b] {
            set line [bank_line $side $net]
            via2 $riser $n_strap
            via2 $riser $p_strap
            vwire metal3 $riser 0.4 $line $p_strap
            via3 $riser $line
            reach line_$side,$net $riser
        }
        incr column
    }
}

# Supply rails over the tap rings, n-well across the pfet row
foreach side {p n} {
    set direction [expr {$side eq "p" ? 1 : -1}]
    set spans [lsort -real $pfet_span($side)]
    set right [lindex $spans end]
    set rail_n [expr {$direction * ($nfet_y - 2.785)}]
    set rail_p [expr {$direction * ($pfet_y + 3.06)}]
    hwire metal1 $vertical_x(vss) $right $rail_n 0.48
    hwire metal1 $vertical_x(vdd) $right $rail_p 0.69
    foreach {net rail} [list vss $rail_n vdd $rail_p] {
        via1 $vertical_x($net) $rail
        via2 $vertical_x($net) $rail
    }
    set well_low  [expr {$direction * $pfet_y - 3.095}]
    set well_high [expr {$direction * $pfet_y + 3.095}]
    rect nwell [lindex $spans 0] $well_low $right $well_high
}

# ------------------------------------------------------------------------------
# Top-plate switches and power-on reset, next to the axis
# ------------------------------------------------------------------------------

# The top-plate and summing-node wires reach MTOPSUM from the right, and
# MTOPICM takes its top plate along the axis, so that no p1e or p2e gate
# wire is crossed by either. MRESET sits above the tracks, beside the
# array, because por only switches at power-up.
set feed_y {p1e 9.0 p2e 10.0 por 11.0}

foreach side {p n} {
    set direction [expr {$side eq "p" ? 1 : -1}]
    set tap [expr {$side eq "p" ? "viagb" : "viagt"}]
    set top_track [track_y [expr {$side eq "p" ? $axis_row : $axis_row - 1}] top$side]
    set sum_track [track_y [expr {$side eq "p" ? $axis_row : $axis_row - 1}] sum$side]

    # Top plate to vicm
    set y [expr {$direction * 4.5}]
    device MTOPICM$side sky130_fd_pr__nfet_01v8_lvt 23.5 $y [list w 5 l 0.15 nf 2 $tap 100]
    set link [gate_bars 23.5 $y 5 2 left]
    lassign [straps 23.5 $y 5 2 $direction] top_strap vicm_strap
    hwire metal2 24.0 25.15 $top_strap 0.4
    via2 24.95 $top_strap
    set low [expr {$direction * 0.65}]
    vwire metal3 24.95 0.4 $low $top_strap
    hwire metal3 24.75 [expr {$collector_x(top$side) + 0.2}] $low 0.4
    via3 $collector_x(top$side) $low
    lappend collector_rows(top$side) $low
    vwire metal2 23.5 0.3 0 $vicm_strap
    set gate_riser($side,p1e) $link

    # Top plate to summing node
    device MTOPSUM$side sky130_fd_pr__nfet_01v8_lvt 28.0 $y [list w 5 l 0.15 nf 2 $tap 100]
    set link [gate_bars 28.0 $y 5 2 left]
    lassign [straps 28.0 $y 5 2 $direction] top_strap sum_strap
    foreach strap [list $top_strap $sum_strap] track [list $top_track $sum_track] {
        hwire metal2 28.5 29.7 $strap 0.4
        vwire metal2 29.5 0.3 $strap $track
        via2 29.5 $track
    }
    set gate_riser($side,p2e) $link

    # Power-on reset of the summing node
    set y [expr {$direction * 8.5}]
    device MRESET$side sky130_fd_pr__nfet_01v8_lvt 31.0 $y [list w 1 l 0.15 nf 1 $tap 100]
    lassign [stripes 31.0 1] sum_x vicm_x
    via1 $sum_x $y
    via1 $vicm_x $y
    vwire metal2 $sum_x 0.26 $sum_track $y
    via2 $sum_x $sum_track
    vwire metal2 $vicm_x 0.26 0 $y
    set gate_riser($side,por) 31.0

    # The lone bottom gate contact is too small on its own
    hwire metal1 30.75 31.25 [expr {$y - $direction * 0.775}] 0.23

    # Tap ring down to the switch rail
    set ring [expr {$y - $direction * 1.215}]
    vwire metal1 32.3 0.3 [expr {$direction * 1.215}] $ring
    hwire metal1 31.6 32.45 $ring 0.23

    # Gates up to their feeds
    foreach gate {p1e p2e por} {
        set x $gate_riser($side,$gate)
        set w [expr {$gate eq "por" ? 1 : 5}]
        set centre [expr {$gate eq "por" ? 8.5 : 4.5}]
        set from [expr {$direction * ($centre + $w / 2.0 + 0.3)}]
        set feed [expr {$direction * [dict get $feed_y $gate]}]
        vwire metal1 $x 0.2 $from $feed
        via1 $x $feed
        reach feed_$side,$gate $x
    }

    # Substrate taps of the switches to vss
    set rail [expr {$direction * 1.215}]
    hwire metal1 $vertical_x(vss) 32.45 $rail 0.33
    via1 $vertical_x(vss) $rail
    via2 $vertical_x(vss) $rail
}

foreach net {topp topn sump sumn} {
    set rows [lsort -real $collector_rows($net)]
    vwire metal4 $collector_x($net) 0.8 [expr {[lindex $rows 0] - 0.25}] [expr {[lindex $rows end] + 0.25}]
}

# ------------------------------------------------------------------------------
# Bank lines and the left-hand verticals
# ------------------------------------------------------------------------------

foreach side {p n} {
    foreach net {vss inp inn lpp lpn} {
        set y [bank_line $side $net]
        via3 $vertical_x($net) $y
        reach line_$side,$net $vertical_x($net)
    }
}
foreach key [array names lane_ends] {
    lassign $key end net
    set side [expr {$end eq "top" ? "p" : "n"}]
    set y [bank_line $side $net]
    foreach x $lane_ends($key) {
        via2 $x $y
        via3 $x $y
        reach line_$side,$net $x
    }
}

# Outputs leave on the right edge through the bank lines
foreach {side net} {p outp n outn} {
    set y [bank_line $side $net]
    via3 $exit_x $y
    via2 $exit_x $y
    reach line_$side,$net $exit_x
}

foreach key [array names span] {
    lassign [split $key ,] kind net
    lassign [split $kind _] kind side
    set direction [expr {$side eq "p" ? 1 : -1}]
    lassign $span($key) low high
    switch $kind {
        line {
            hwire metal4 [expr {$low - 0.3}] [expr {$high + 0.3}] [bank_line $side $net] 0.6
        }
        clock {
            set y [expr {$direction * [dict get $clock_y $net]}]
            hwire metal2 $vertical_x($net) [expr {$high + 0.2}] $y 0.4
            via2 $vertical_x($net) $y
        }
        feed {
            set y [expr {$direction * [dict get $feed_y $net]}]
            hwire metal2 $vertical_x($net) [expr {$high + 0.2}] $y 0.4
            via2 $vertical_x($net) $y
        }
    }
}

set bottom_edge [expr {-$edge_y}]
foreach {net x width} $vertical {
    switch $net {
        vdd {
            set low [expr {-$pfet_y - 3.6}]
            set high [expr {$edge_y - 1.2}]
        }
        vss {
            set low [expr {$bottom_edge + 1.2}]
            set high [expr {$nfet_y - 2.5}]
        }
        p1e - p2e - por {
            set low [expr {$bottom_edge + 1.2}]
            set high [expr {[dict get $feed_y $net] + 0.2}]
        }
        inp - inn - lpp - lpn {
            set low [bank_line n $net]
            set high [bank_line p $net]
        }
        default {
            set low [expr {$bottom_edge + 1.2}]
            set high [expr {[dict get $clock_y $net] + 0.2}]
        }
    }
    vwire metal3 $x $width $low $high
}

# ------------------------------------------------------------------------------
# Pins, in the schematic's port order
# ------------------------------------------------------------------------------

proc left_pin {net y} {
    global vertical_x
    via2 $vertical_x($net) $y
    pin $net 0 [expr {$y - 0.3}] [expr {$vertical_x($net) + 0.2}] [expr {$y + 0.3}]
}

proc bottom_pin {net} {
    global vertical_x vertical_width bottom_edge
    set half [expr {max($vertical_width($net), 0.6) / 2.0}]
    set x $vertical_x($net)
    via2 $x [expr {$bottom_edge + 1.5}]
    pin $net [expr {$x - $half}] $bottom_edge [expr {$x + $half}] [expr {$bottom_edge + 1.7}]
}

left_pin inp 20.0
left_pin inn -20.0
left_pin lpp 23.0
left_pin lpn -23.0
foreach {net y} [list outp [bank_line p outp] outn [bank_line n outn]] {
    pin $net [expr {$exit_x - 0.2}] [expr {$y - 0.3}] $edge_x [expr {$y + 0.3}]
}
foreach {net channel} [list sump $axis_row sumn [expr {$axis_row - 1}]] {
    set y [track_y $channel $net]
    via2 $exit_x $y
    pin $net [expr {$exit_x - 0.2}] [expr {$y - 0.3}] $edge_x [expr {$y + 0.3}]
}
pin vicm 0 -0.3 31.37 0.3
foreach net {por p1 p1b p2 p2b p1e p2e} {
    bottom_pin $net
}
set rail_p [expr {$pfet_y + 3.06}]
via2 $vertical_x(vdd) [expr {$edge_y - 1.5}]
pin vdd 1.5 $rail_p 3.5 $edge_y
bottom_pin vss

save natif_array1
writeall force
quit -noprompt
