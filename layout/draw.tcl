# ==============================================================================
# draw.tcl                       Shared Magic drawing helpers
# ==============================================================================

# A new, empty cell. load reads an older layout of the same name from disk,
# and writeall cannot save Magic's empty start-up cell.
proc start_cell {name} {
    load $name
    catch {cellname delete "(UNNAMED)"}
    units internal
    snap internal
    box -400000 -400000 400000 400000
    select area
    delete
    select clear
}

# Microns to internal units of 5 nm
proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x width y1 y2} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# ==============================================================================
# Capacitor arrays
# ==============================================================================

# Common-centroid MIM grid with its switches, mirrored about y = 0. The
# caller sources its generated grid and passes the per-cell settings to
# capacitor_array::draw. All values in um.
namespace eval capacitor_array {

    # Unit pitch and the offsets inside a unit cell
    variable array_x     36.5
    variable pitch_x     14.4
    variable pitch_y     11.2
    variable unit_half   2.625
    variable lane_first  7.3
    variable lane_step   0.8
    variable track_first 1.5
    variable track_step  1.0
    variable line_step   1.2

    # Feeds of the top-plate switches and the reset, above the axis
    variable feed_y {p1e 9.0 p2e 10.0 por 11.0}
}

# Link the named namespace variables into the calling proc
proc capacitor_array::shared {args} {
    foreach name $args {
        uplevel 1 [list variable $name]
    }
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc capacitor_array::square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc capacitor_array::via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc capacitor_array::via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.3
}

proc capacitor_array::via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.42
    square via3 $x $y 0.32
}

proc capacitor_array::pin {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make
}

# Horizontal wires are painted once every attachment is known
proc capacitor_array::reach {key x} {
    shared span
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    } else {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

# Device centred on (x, y)
proc capacitor_array::device {name cell x y parameters} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$cell $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[um $x] - ($x1 + $x2) / 2}]
    set dy [expr {[um $y] - ($y1 + $y2) / 2}]
    move to [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    select clear
}

proc capacitor_array::stripes {x nf} {
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x + ($k - $nf / 2.0) * 0.48}]
    }
    return $result
}

# Tie the alternating top and bottom gate contacts with a link on one side;
# returns the x of the link
proc capacitor_array::gate_bars {x y w nf side} {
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
proc capacitor_array::straps {x y w nf direction} {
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
# Grid coordinates
# ------------------------------------------------------------------------------

proc capacitor_array::unit_x {column} {
    shared array_x pitch_x
    return [expr {$array_x + ($column + 1) * $pitch_x}]
}

proc capacitor_array::unit_y {row} {
    shared pitch_y unit_half axis_row
    return [expr {($row + 1 - $axis_row) * $pitch_y - $unit_half}]
}

# Top-plate track in a row channel, axis side first
proc capacitor_array::track_y {channel net} {
    shared axis_row pitch_y unit_half track_first track_step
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
proc capacitor_array::bank_line {side net} {
    shared line_first line_step banks
    set y [expr {$line_first + [lsearch [dict get $banks $side] $net] * $line_step}]
    return [expr {$side eq "p" ? $y : -$y}]
}

# ------------------------------------------------------------------------------
# Whole array
# ------------------------------------------------------------------------------

# settings is a dict:
#   fingers     branch {nfet nf  pfet nf}, 4 um a finger
#   sources     side {gate source ...}, gate = branch and phase
#   banks       side {bank lines, array side first}
#   lanes       bottom-plate nets in lane order
#   both_banks  lane nets that reach the bank lines of both sides
#   inputs      net y of the left-hand input pins
#   top_switch  {w nf} of MTOPICM and MTOPSUM
proc capacitor_array::draw {cell settings} {
    shared array_x pitch_x pitch_y unit_half line_step axis_row array_top line_first \
        banks nfet_y pfet_y clock_y edge_y edge_x exit_x vertical vertical_x \
        vertical_width collector_x bottom_edge span
    global grid_columns grid_rows grid_units

    foreach key {fingers sources banks lanes both_banks inputs top_switch} {
        set $key [dict get $settings $key]
    }
    array unset span
    start_cell $cell

    # Floorplan
    set axis_row     [expr {($grid_rows - 1) / 2}]
    set array_end    [expr {$array_x + $grid_columns * $pitch_x}]
    set array_top    [expr {($grid_rows - 1 - $axis_row) * $pitch_y + $unit_half}]
    set line_first   [expr {$array_top + 1.5}]
    set line_last    [expr {$line_first + ([llength [dict get $banks p]] - 1) * $line_step}]
    set nfet_y       [expr {$line_last + 4.075}]
    set pfet_y       [expr {$nfet_y + 10.9}]
    set clock_y      {}
    foreach net {p1 p2 p1b p2b} offset {3.6 4.6 5.6 6.6} {
        lappend clock_y $net [expr {$nfet_y + $offset}]
    }
    set edge_y       [expr {$pfet_y + 5.5}]
    set edge_x       [expr {$array_end + 6.0}]
    set exit_x       [expr {$edge_x - 1.6}]
    set bottom_edge  [expr {-$edge_y}]

    # Left-hand verticals, x centre and width, inputs last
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
    }
    set x 14.1
    foreach {net y} $inputs {
        lappend vertical $net $x 0.5
        set x [expr {$x + 1.0}]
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

    units $lanes $both_banks
    tracks
    gates $fingers $sources
    top_switches {*}$top_switch
    wiring $inputs $both_banks
    pins $inputs

    save $cell
    writeall force
}

# ------------------------------------------------------------------------------
# Unit capacitors and their bottom-plate lanes
# ------------------------------------------------------------------------------

proc capacitor_array::units {lane_order both_banks} {
    shared unit_half axis_row lane_first lane_step track_stubs lane_ends
    global grid_units
    array unset track_stubs
    array unset lane_ends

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
            if {$side ne "n" || $net in $both_banks} {
                set high [expr {[bank_line p $net] + 0.2}]
                lappend lane_ends([list top $net]) $lane_x
            }
            if {$side ne "p" || $net in $both_banks} {
                set low [expr {[bank_line n $net] - 0.2}]
                lappend lane_ends([list bottom $net]) $lane_x
            }
            vwire metal2 $lane_x 0.4 $low $high
        }
    }
}

# ------------------------------------------------------------------------------
# Top-plate tracks and collectors
# ------------------------------------------------------------------------------

proc capacitor_array::tracks {} {
    shared axis_row exit_x collector_x track_stubs collector_rows
    array unset collector_rows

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
}

# ------------------------------------------------------------------------------
# Source-plate transmission gates, P half above and N half below
# ------------------------------------------------------------------------------

# Phase 1 and phase 2 gates of each branch take one column each, from the
# left-hand edge of the grid
proc capacitor_array::gates {fingers sources} {
    shared nfet_y pfet_y clock_y vertical_x pfet_span
    array unset pfet_span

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
            lassign [dict get $fingers $branch] n_nf p_nf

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
}

# ------------------------------------------------------------------------------
# Top-plate switches and power-on reset, next to the axis
# ------------------------------------------------------------------------------

# The top-plate and summing-node wires reach MTOPSUM from the right, and
# MTOPICM takes its top plate along the axis, so that no p1e or p2e gate
# wire is crossed by either. MRESET sits above the tracks, beside the
# array, because por only switches at power-up.
proc capacitor_array::top_switches {w nf} {
    shared axis_row feed_y vertical_x collector_x collector_rows
    set centre 4.5

    foreach side {p n} {
        set direction [expr {$side eq "p" ? 1 : -1}]
        set tap [expr {$side eq "p" ? "viagb" : "viagt"}]
        set top_track [track_y [expr {$side eq "p" ? $axis_row : $axis_row - 1}] top$side]
        set sum_track [track_y [expr {$side eq "p" ? $axis_row : $axis_row - 1}] sum$side]

        # Top plate to vicm
        set y [expr {$direction * $centre}]
        device MTOPICM$side sky130_fd_pr__nfet_01v8_lvt 23.5 $y [list w $w l 0.15 nf $nf $tap 100]
        set link [gate_bars 23.5 $y $w $nf left]
        lassign [straps 23.5 $y $w $nf $direction] top_strap vicm_strap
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
        device MTOPSUM$side sky130_fd_pr__nfet_01v8_lvt 28.0 $y [list w $w l 0.15 nf $nf $tap 100]
        set link [gate_bars 28.0 $y $w $nf left]
        lassign [straps 28.0 $y $w $nf $direction] top_strap sum_strap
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
            set gate_w [expr {$gate eq "por" ? 1 : $w}]
            set gate_y [expr {$gate eq "por" ? 8.5 : $centre}]
            set from [expr {$direction * ($gate_y + $gate_w / 2.0 + 0.3)}]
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
}

# ------------------------------------------------------------------------------
# Bank lines and the left-hand verticals
# ------------------------------------------------------------------------------

proc capacitor_array::wiring {inputs both_banks} {
    shared span lane_ends exit_x clock_y feed_y vertical vertical_x edge_y \
        bottom_edge nfet_y pfet_y

    foreach side {p n} {
        foreach net [concat vss [dict keys $inputs]] {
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

    foreach {net x width} $vertical {
        if {[dict exists $inputs $net]} {
            set low [bank_line n $net]
            set high [bank_line p $net]
        } else {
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
                default {
                    set low [expr {$bottom_edge + 1.2}]
                    set high [expr {[dict get $clock_y $net] + 0.2}]
                }
            }
        }
        vwire metal3 $x $width $low $high
    }
}

# ------------------------------------------------------------------------------
# Pins, in the schematic's port order
# ------------------------------------------------------------------------------

proc capacitor_array::left_pin {net y} {
    shared vertical_x
    via2 $vertical_x($net) $y
    pin $net 0 [expr {$y - 0.3}] [expr {$vertical_x($net) + 0.2}] [expr {$y + 0.3}]
}

proc capacitor_array::bottom_pin {net} {
    shared vertical_x vertical_width bottom_edge
    set half [expr {max($vertical_width($net), 0.6) / 2.0}]
    set x $vertical_x($net)
    via2 $x [expr {$bottom_edge + 1.5}]
    pin $net [expr {$x - $half}] $bottom_edge [expr {$x + $half}] [expr {$bottom_edge + 1.7}]
}

proc capacitor_array::pins {inputs} {
    shared axis_row exit_x edge_x edge_y pfet_y vertical_x
    foreach {net y} $inputs {
        left_pin $net $y
    }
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
}

# ==============================================================================
# Integrators
# ==============================================================================

# Array, OTA and CMFB on one symmetry axis at y = 0, with the clock and
# supply bus under the blocks and the vdd rail over them. All values in um.
namespace eval integrator {
    variable signal 0.5
    variable supply 2.0
    variable bottom -138.5
    variable top    129.0
    variable rail   128.0

    # Bus tracks under all three blocks
    #        net   y       width
    variable tracks {
             vss   -128.0  2.0
             p1    -130.5  0.6
             p1b   -132.0  0.6
             p2    -133.5  0.6
             p2b   -135.0  0.6
             por   -136.5  0.6
    }
}

proc integrator::via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Pin rectangles of a block, read from its labels: {x1 y1 x2 y2}
proc integrator::pins {cell} {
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
proc integrator::pin {block name {side left}} {
    variable pin_table
    variable origin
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

proc integrator::terminal {name layer x1 y1 x2 y2} {
    variable port_order
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

proc integrator::drop {block net width} {
    variable track
    lassign [pin $block $net] x y
    vwire metal2 $x $width $y $track($net)
    if {$width > 1.0} {
        via2 [expr {$x - 0.5}] $track($net)
        via2 [expr {$x + 0.5}] $track($net)
    } else {
        via2 $x $track($net)
    }
}

# The OTA sits beside the array's summing-node pins, and the CMFB beside the
# OTA's outputs; the gaps hold the jogs between their pins. Instance names
# follow the cell's SPICE netlist, so that extracted nets keep the names that
# the benches probe. inputs are the array's left-hand input pins.
proc integrator::assemble {cell array inputs ports ota_x cmfb_x right} {
    variable signal
    variable supply
    variable bottom
    variable rail
    variable tracks
    variable track
    variable pin_table
    variable origin
    variable port_order $ports
    start_cell $cell

    #      block         x origin  instance
    set blocks [list \
           $array        0         xarray \
           natif_ota     $ota_x    xota \
           natif_cmfb    $cmfb_x   xcmfb]
    foreach {block x instance} $blocks {
        set origin($block) $x
        set pin_table($block) [pins $block]
        box 0 0 0 0
        getcell $block child 0 0 parent [um $x] 0
        identify $instance
    }

    # Summing nodes on metal2. sump drives the OTA's inverting input, so
    # outp follows the charge on the feedback capacitor.
    set jog [expr {$ota_x - 4.1}]
    foreach {sum input} {sump inn sumn inp} {
        lassign [pin $array $sum] x1 y1
        lassign [pin natif_ota $input] x2 y2
        hwire metal2 [expr {$x1 - 0.5}] $jog $y1 $signal
        vwire metal2 $jog $signal $y1 $y2
        hwire metal2 $jog [expr {$x2 + 0.5}] $y2 $signal
        box [um [expr {($x1 + $jog) / 2.0}]] [um $y1] [um [expr {($x1 + $jog) / 2.0}]] [um $y1]
        label $sum c metal2
    }

    # Outputs: feedback bottom plates, OTA and CMFB
    set array_jog [expr {$ota_x - 6.1}]
    set cmfb_jog  [expr {$cmfb_x - 3.0}]
    foreach output {outp outn} {
        lassign [pin $array $output] x1 y1
        lassign [pin natif_ota $output left] x2 y2
        hwire metal2 [expr {$x1 - 0.5}] $array_jog $y1 $signal
        vwire metal2 $array_jog $signal $y1 $y2
        hwire metal2 $array_jog [expr {$x2 + 0.5}] $y2 $signal

        lassign [pin natif_ota $output right] x3 y3
        lassign [pin natif_cmfb $output] x4 y4
        hwire metal2 [expr {$x3 - 0.5}] $cmfb_jog $y3 $signal
        vwire metal2 $cmfb_jog $signal $y3 $y4
        hwire metal2 $cmfb_jog [expr {$x4 + 0.5}] $y4 $signal
    }

    lassign [pin natif_ota cmfb right] x1 y1
    lassign [pin natif_cmfb cmfb] x2 y2
    hwire metal2 [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] $y1 $signal

    # Clock and supply bus on metal3, met by metal2 drops from the pins
    set bus_left  2.0
    set bus_right [expr {$right - 1.9}]
    foreach {net y width} $tracks {
        set track($net) $y
        hwire metal3 $bus_left $bus_right $y $width
    }
    terminal vss metal3 $bus_left -129.0 [expr {$bus_left + 2.0}] -127.0
    foreach net {p1 p1b p2 p2b por} {
        terminal $net metal3 $bus_left [expr {$track($net) - 0.3}] [expr {$bus_left + 0.6}] [expr {$track($net) + 0.3}]
    }
    foreach net {p1 p1b p2 p2b por} {
        drop $array $net 0.6
        drop natif_cmfb $net 0.5
    }
    drop $array vss 2.0
    drop natif_ota vss 2.0
    drop natif_cmfb vss 2.0

    # Early phases reach the array alone, so they leave on metal2 under the bus
    foreach net {p1e p2e} {
        lassign [pin $array $net] x y
        vwire metal2 $x 0.6 $y $bottom
        terminal $net metal2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.6}]
    }

    # Bias and references, straight down to the bottom edge on metal2
    foreach {block net} {natif_ota vbp natif_ota vbpc natif_ota vbnc natif_ota vbn
                         natif_cmfb vocm natif_cmfb vbref} {
        lassign [pin $block $net] x y
        vwire metal2 $x 0.5 $y $bottom
        terminal $net metal2 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.6}]
    }

    # Supply rail over the blocks, on metal3
    hwire metal3 1.0 $right $rail $supply
    foreach block [list $array natif_ota natif_cmfb] {
        lassign [pin $block vdd] x y
        vwire metal2 $x $supply $y $rail
        via2 [expr {$x - 0.5}] $rail
        via2 [expr {$x + 0.5}] $rail
    }
    terminal vdd metal3 1.0 127.0 3.0 129.0

    # Inputs, references and outputs on the blocks' own pins
    foreach net [concat $inputs vicm] {
        lassign [lindex [dict get $pin_table($array) $net] 0] x1 y1 x2 y2
        terminal $net metal2 $x1 $y1 [expr {$x1 + 0.6}] $y2
    }
    foreach net {outp outn} {
        lassign [pin natif_ota $net left] x y
        terminal $net metal2 [expr {$ota_x - 5.1}] [expr {$y - 0.25}] [expr {$ota_x - 4.1}] [expr {$y + 0.25}]
    }

    # Only the top cell is saved. Written back from this session, the
    # generated device cells lose the properties that their extraction needs.
    save $cell
    gds write $cell.gds
}
