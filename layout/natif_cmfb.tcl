# ==============================================================================
# natif_cmfb.tcl                 Switched-capacitor CMFB layout
# ==============================================================================

units microns
snap internal
load natif_cmfb
cellname delete "(UNNAMED)"

# Clear what an older natif_cmfb.mag brought in, since load reads it from disk
box -100 -100 100 100
select area
delete

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

# Capacitor columns: CC1 CC2 CS1 CS2 CS3 CS4 above the axis, mirrored below
set capLeft     3.0
set capPitch    8.06
set capY        3.3

# Rows and buses of the P half, mirrored for the N half. The cmfb bus runs
# between vocm and vbref, so its only long neighbours are quiet references.
set stackY      7.45
set rowN        10.1
set rowP        18.1
set busY [dict create \
    p2     8.15  p1     8.75 \
    vss   11.65  outp  12.45  vocm  13.15  cmfb  13.75 \
    vbref 14.35  por   14.95  porb  15.55  vdd   16.25 \
    p1b   20.05  p2b   20.65]
set busHalfWidth [dict create vss 0.25 outp 0.25 vdd 0.25]
set top         22.0

# Output reset, cmfb riser, and the column of the cmfb reset and porb inverter
set resetX      10.46
set riserX      18.52
set sideX       51.6

# Spines from the bottom pins, and the vdd spine from the top pin
set spineX [dict create \
    vocm 53.6  vbref 54.4  por 55.2  porb 56.0 \
    p1   56.8  p1b   57.6  p2  58.4  p2b  59.2]
set vssSpine    {60.3 61.3}
set vddSpine    {62.0 64.0}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Every y is given for the P half and flipped by side
set side 1

proc um {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    global side
    set ya [expr {$side * $y1}]
    set yb [expr {$side * $y2}]
    if {$ya > $yb} {
        set swap $ya
        set ya $yb
        set yb $swap
    }
    box [um $x1] [um $ya] [um $x2] [um $yb]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc bus {name} {
    global busY
    return [dict get $busY $name]
}

proc busHalfWidth {name} {
    global busHalfWidth
    if {[dict exists $busHalfWidth $name]} {
        return [dict get $busHalfWidth $name]
    }
    return 0.15
}

# Horizontal metal2 bus between x1 and x2
proc busRun {name x1 x2} {
    set y [bus $name]
    set half [busHalfWidth $name]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Vertical metal1 line, 0.3 um wide
proc line {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Contact stack between two metals, centred on (x, y)
proc stack {x y from to} {
    set pads  {0 0.4 0.4 0.5 0.5}
    set cuts  {0 via1 via2 via3}
    set sizes {0 0.26 0.28 0.32}
    for {set level $from} {$level <= $to} {incr level} {
        square metal$level $x $y [lindex $pads $level]
        if {$level < $to} {
            square [lindex $cuts $level] $x $y [lindex $sizes $level]
        }
    }
}

# Metal1 tap from a guard-ring bar at barY to the rail at railY
proc tap {x barY railY} {
    square mcon $x $barY 0.17
    rect metal1 [expr {$x - 0.15}] [expr {$barY - 0.145}] \
        [expr {$x + 0.15}] [expr {$barY + 0.145}]
    rect metal1 [expr {$x - 0.15}] $barY [expr {$x + 0.15}] $railY
    stack $x $railY 1 2
}

# Metal1 line from a device terminal at y1 to a bus, with the via
proc drop {x y1 name} {
    line $x $y1 [bus $name]
    stack $x [bus $name] 1 2
}

# Unused gate contacts, grown to the metal1 minimum area
proc spareGate {x y1 y2} {
    rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

proc spareEnd {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# One generated device: cell definition only, placed later by getcell
proc device {type args} {
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$type generated $args
    select cell generated
    set cell [lindex [instance list celldef generated] 0]
    delete
    return $cell
}

proc place {cell name x y {orient 0}} {
    global side
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um [expr {$side * $y}]]
    identify $name
}

proc pin {name x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint metal2
    label $name c metal2
    port make
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set nSwitch [device nfet_01v8_lvt w 0.42 l 0.15 nf 1]
set pSwitch [device pfet_01v8     w 0.84 l 0.15 nf 1]
set nReset  [device nfet_01v8_lvt w 8    l 0.15 nf 1]
set pReset  [device pfet_01v8     w 4    l 0.15 nf 1]
set nCmfb   [device nfet_01v8_lvt w 1    l 0.15 nf 1]
set pCmfb   [device pfet_01v8     w 2    l 0.15 nf 1]
set nPorb   [device nfet_01v8     w 0.5  l 0.15 nf 1]
set pPorb   [device pfet_01v8     w 1    l 0.15 nf 1]
set capUnit [device cap_mim_m3_1  w 5    l 5]

# ------------------------------------------------------------------------------
# One half: capacitors, switches and output reset
# ------------------------------------------------------------------------------

proc capCenter {column} {
    global capLeft capPitch
    return [expr {$capLeft + 3.43 + $column * $capPitch}]
}

# Transmission-gate pair over one refresh capacitor. Each gate is given as
# {nfet pfet nClock pClock sourceNet}, left gate first.
proc switchColumn {column plate gates} {
    global nSwitch pSwitch rowN rowP stackY capY
    set center [capCenter $column]

    # Capacitor-side line and its plate connection
    line $center $stackY [expr {$rowP + 0.42}]
    rect metal1 [expr {$center - 1.195}] [expr {$rowN - 0.21}] \
        [expr {$center + 1.195}] [expr {$rowN + 0.21}]
    rect metal1 [expr {$center - 1.195}] [expr {$rowP - 0.42}] \
        [expr {$center + 1.195}] [expr {$rowP + 0.42}]
    if {$plate eq "bottom"} {
        rect metal3 [expr {$center - 0.3}] [expr {$capY + 2.6}] \
            [expr {$center + 0.3}] [expr {$stackY + 0.25}]
        stack $center $stackY 1 3
    } else {
        stack $center $stackY 1 4
    }

    foreach direction {-1 1} gate $gates {
        lassign $gate nName pName nClock pClock sourceNet
        set x [expr {$center + $direction * 1.3}]
        set sourceX [expr {$center + $direction * 2.4}]
        place $nSwitch $nName $x $rowN
        place $pSwitch $pName $x $rowP

        # Source-side line to its bus
        line $sourceX [expr {$rowN - 0.21}] [expr {$rowP + 0.42}]
        set inner [expr {$center + $direction * 1.405}]
        set outer [expr {$sourceX + $direction * 0.15}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$rowN - 0.21}] \
            [expr {max($inner, $outer)}] [expr {$rowN + 0.21}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$rowP - 0.42}] \
            [expr {max($inner, $outer)}] [expr {$rowP + 0.42}]
        stack $sourceX [bus $sourceNet] 1 2

        # Gates to the clock buses
        drop $x [expr {$rowN - 0.45}] $nClock
        drop $x [expr {$rowP + 0.7}] $pClock
        spareGate $x [expr {$rowN + 0.37}] [expr {$rowN + 0.66}]
        spareGate $x [expr {$rowP - 0.915}] [expr {$rowP - 0.625}]

        # Body ties
        tap [expr {$x + 0.5}] [expr {$rowN + 0.995}] [bus vss]
        tap [expr {$x + 0.5}] [expr {$rowP - 1.25}] [bus vdd]
    }

    # Join the two n-wells
    rect nwell [expr {$center - 2.355}] [expr {$rowP - 1.515}] \
        [expr {$center + 2.355}] [expr {$rowP + 1.515}]
}

proc half {names} {
    global capUnit nReset pReset capY stackY rowN rowP resetX
    set centers [lmap column {0 1 2 3 4 5} {capCenter $column}]

    # Capacitor units
    foreach column {0 1 2 3 4 5} name [dict get $names caps] {
        place $capUnit $name [lindex $centers $column] $capY
    }

    # Bottom plates joined in pairs through the gaps
    foreach column {0 2 4} {
        set left [expr {[lindex $centers $column] + 3.43}]
        rect metal3 $left [expr {$capY - 2.7}] [expr {$left + 1.2}] [expr {$capY + 2.7}]
    }

    # Sense tops down to the cmfb strap on the axis
    foreach column {0 1} {
        set x [lindex $centers $column]
        rect metal4 [expr {$x - 2.0}] 0 [expr {$x - 1.0}] [expr {$capY - 2.2}]
    }

    # Refresh tops joined above the capacitor row
    foreach column {2 3 4 5} {
        set x [lindex $centers $column]
        rect metal4 [expr {$x - 2.0}] [expr {$capY + 2.2}] \
            [expr {$x - 1.4}] [expr {$stackY + 0.25}]
    }
    foreach column {2 4} {
        set left [expr {[lindex $centers $column] - 2.0}]
        set right [expr {[lindex $centers [expr {$column + 1}]] + 0.25}]
        rect metal4 $left [expr {$stackY - 0.25}] $right [expr {$stackY + 0.25}]
    }

    # Switches over the refresh capacitors
    set gates [dict get $names gates]
    switchColumn 2 bottom [lrange $gates 0 1]
    switchColumn 3 top    [lrange $gates 2 3]
    switchColumn 4 bottom [lrange $gates 4 5]
    switchColumn 5 top    [lrange $gates 6 7]

    # Output reset, rotated so the long devices fit the rows
    lassign [dict get $names reset] nName pName
    place $nReset $nName $resetX $rowN 90
    place $pReset $pName $resetX $rowP 90

    # nfet: bottom plate below, vocm above, por at the right end
    rect metal3 [expr {$resetX - 0.3}] [expr {$capY + 2.6}] \
        [expr {$resetX + 0.3}] [expr {$stackY + 0.25}]
    stack $resetX $stackY 1 3
    line $resetX $stackY [expr {$rowN - 0.15}]
    foreach dx {-2.0 2.0} {
        drop [expr {$resetX + $dx}] [expr {$rowN + 0.15}] vocm
    }
    foreach dx {-3.3 0 3.3} {
        tap [expr {$resetX + $dx}] [expr {$rowN + 0.79}] [bus vss]
    }
    drop [expr {$resetX + 4.3}] $rowN por
    spareEnd [expr {$resetX - 4.45}] [expr {$resetX - 4.16}] $rowN

    # pfet: outp below, vocm above routed round the left end, porb at the right end
    foreach dx {-0.8 0.8} {
        drop [expr {$resetX + $dx}] [expr {$rowP - 0.15}] outp
    }
    foreach dx {-1.7 1.7} {
        tap [expr {$resetX + $dx}] [expr {$rowP - 0.79}] [bus vdd]
    }
    drop [expr {$resetX + 2.32}] $rowP porb
    spareEnd [expr {$resetX - 2.495}] [expr {$resetX - 2.205}] $rowP
    set around [expr {$resetX - 1.7}]
    line $around [expr {$rowP + 0.15}] [expr {$rowP + 1.5}]
    rect metal1 3.65 [expr {$rowP + 1.2}] [expr {$around + 0.15}] [expr {$rowP + 1.5}]
    drop 3.8 [expr {$rowP + 1.5}] vocm

    # Output line from the left pin down to the sense bottom plates
    line 1.5 [expr {$stackY - 0.25}] [bus outp]
    stack 1.5 [bus outp] 1 2
    rect metal1 1.35 [expr {$stackY - 0.25}] [expr {$resetX + 0.3}] [expr {$stackY + 0.25}]
}

# ------------------------------------------------------------------------------
# Both halves
# ------------------------------------------------------------------------------

set side 1
half {
    caps  {XCC1 XCC2 XCS1 XCS2 XCS3 XCS4}
    gates {
        {XMN1 XMP1 p1 p1b vocm}  {XMN2 XMP2 p2 p2b outp}
        {XMN3 XMP3 p1 p1b vbref} {XMN4 XMP4 p2 p2b cmfb}
        {XMN5 XMP5 p2 p2b vocm}  {XMN6 XMP6 p1 p1b outp}
        {XMN7 XMP7 p2 p2b vbref} {XMN8 XMP8 p1 p1b cmfb}
    }
    reset {XMNRSTP XMPRSTP}
}

set side -1
half {
    caps  {XCC3 XCC4 XCS5 XCS6 XCS7 XCS8}
    gates {
        {XMN9  XMP9  p1 p1b vocm}  {XMN10 XMP10 p2 p2b outp}
        {XMN11 XMP11 p1 p1b vbref} {XMN12 XMP12 p2 p2b cmfb}
        {XMN13 XMP13 p2 p2b vocm}  {XMN14 XMP14 p1 p1b outp}
        {XMN15 XMP15 p2 p2b vbref} {XMN16 XMP16 p1 p1b cmfb}
    }
    reset {XMNRSTN XMPRSTN}
}

# ------------------------------------------------------------------------------
# cmfb reset (P half) and porb inverter (N half)
# ------------------------------------------------------------------------------

proc sideColumn {nCell pCell nName pName nWidth pWidth} {
    global sideX rowN rowP
    place $nCell $nName $sideX $rowN
    place $pCell $pName $sideX $rowP
    foreach direction {-1 1} {
        set x [expr {$sideX + $direction * 1.1}]
        set inner [expr {$sideX + $direction * 0.105}]
        set outer [expr {$x + $direction * 0.15}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$rowN - 0.21}] \
            [expr {max($inner, $outer)}] [expr {$rowN + 0.21}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$rowP - 0.42}] \
            [expr {max($inner, $outer)}] [expr {$rowP + 0.42}]
    }
    tap [expr {$sideX + 0.5}] [expr {$rowN + $nWidth / 2.0 + 0.785}] [bus vss]
    tap [expr {$sideX + 0.5}] [expr {$rowP - $pWidth / 2.0 - 0.83}] [bus vdd]
}

set side 1
sideColumn $nCmfb $pCmfb XMNRSTC XMPRSTC 1 2
line [expr {$sideX - 1.1}] [expr {$rowN - 0.21}] [expr {$rowP + 0.42}]
line [expr {$sideX + 1.1}] [expr {$rowN - 0.21}] [expr {$rowP + 0.42}]
stack [expr {$sideX - 1.1}] [bus cmfb] 1 2
stack [expr {$sideX + 1.1}] [bus vbref] 1 2
drop $sideX [expr {$rowN + 0.7}] por
drop $sideX [expr {$rowP - 1.3}] porb
spareGate $sideX [expr {$rowN - 0.95}] [expr {$rowN - 0.66}]
spareGate $sideX [expr {$rowP + 1.205}] [expr {$rowP + 1.495}]

set side -1
sideColumn $nPorb $pPorb XMPORB_N XMPORB_P 0.5 1
drop [expr {$sideX - 1.1}] [expr {$rowN - 0.21}] vss
drop [expr {$sideX - 1.1}] [expr {$rowP + 0.42}] vdd
line [expr {$sideX + 1.1}] [expr {$rowN - 0.21}] [expr {$rowP + 0.42}]
stack [expr {$sideX + 1.1}] [bus porb] 1 2
line $sideX [expr {$rowN + 0.45}] [expr {$rowP - 0.75}]
stack $sideX [bus por] 1 2
spareGate $sideX [expr {$rowN - 0.70}] [expr {$rowN - 0.41}]
spareGate $sideX [expr {$rowP + 0.705}] [expr {$rowP + 0.995}]

# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

set firstGate    [expr {[capCenter 2] - 1.5}]
set firstVbref   [expr {[capCenter 3] - 2.6}]
set lastOutput   [expr {[capCenter 4] + 2.6}]
set lastCmfb     [expr {[capCenter 5] + 2.6}]

foreach side {1 -1} {
    busRun vss   6.9 [lindex $vssSpine 1]
    busRun vocm  3.6 [expr {[dict get $spineX vocm] + 0.2}]
    busRun vbref $firstVbref [expr {[dict get $spineX vbref] + 0.2}]
    busRun por   [expr {$resetX + 4.1}] [expr {[dict get $spineX por] + 0.2}]
    busRun porb  [expr {$resetX + 2.12}] [expr {[dict get $spineX porb] + 0.2}]
    busRun vdd   8.4 [expr {[lindex $vddSpine 0] + 0.9}]
    foreach clock {p1 p2 p1b p2b} {
        busRun $clock $firstGate [expr {[dict get $spineX $clock] + 0.2}]
    }
}

# Output buses run out to the left edge as the pins
foreach side {1 -1} {
    busRun outp 0 $lastOutput
}

# cmfb: P half reaches the reset column, N half ends at the last switch
set side 1
busRun cmfb [expr {$riserX - 0.2}] [expr {$sideX - 0.9}]
set side -1
busRun cmfb [expr {$riserX - 0.2}] $lastCmfb

# ------------------------------------------------------------------------------
# cmfb strap on the axis and riser to both halves
# ------------------------------------------------------------------------------

set side 1
rect metal4 1.3 -0.3 [expr {$riserX + 0.2}] 0.3
rect metal4 [expr {$riserX - 0.2}] [expr {-[bus cmfb] - 0.25}] \
    [expr {$riserX + 0.2}] [expr {[bus cmfb] + 0.25}]
foreach side {1 -1} {
    stack $riserX [bus cmfb] 2 4
}
set side 1
stack 1.55 0 2 4

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

set side 1
set bottom [expr {-$top}]
set spineTop [dict create \
    vocm  [bus vocm] vbref [bus vbref] por [bus por] porb [bus porb] \
    p1    [bus p1]   p1b   [bus p1b]   p2  [bus p2]  p2b  [bus p2b]]

dict for {name x} $spineX {
    set upper [dict get $spineTop $name]
    if {$name eq "porb"} {
        line $x [expr {-$upper - 0.2}] [expr {$upper + 0.2}]
    } else {
        line $x [expr {$bottom + 0.3}] [expr {$upper + 0.2}]
    }
    foreach side {1 -1} {
        stack $x [bus $name] 1 2
    }
    set side 1
}

lassign $vssSpine left right
rect metal1 $left [expr {$bottom + 0.3}] $right [expr {[bus vss] + 0.25}]
lassign $vddSpine left right
rect metal1 $left [expr {-[bus vdd] - 0.25}] $right [expr {$top - 0.3}]
foreach side {1 -1} {
    foreach dx {0.25 0.65} {
        stack [expr {[lindex $vssSpine 0] + $dx}] [bus vss] 1 2
        stack [expr {[lindex $vddSpine 0] + $dx}] [bus vdd] 1 2
    }
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

set side 1
pin outp 0 [expr {[bus outp] - 0.25}] 1.0 [expr {[bus outp] + 0.25}]
pin outn 0 [expr {-[bus outp] - 0.25}] 1.0 [expr {-[bus outp] + 0.25}]
pin cmfb 0 -0.3 1.8 0.3

foreach name {vocm vbref por p1 p1b p2 p2b} {
    set x [dict get $spineX $name]
    pin $name [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 1.0}]
    stack $x [expr {$bottom + 0.6}] 1 2
}

set x [expr {([lindex $vssSpine 0] + [lindex $vssSpine 1]) / 2.0}]
pin vss [expr {$x - 1.0}] $bottom [expr {$x + 1.0}] [expr {$bottom + 1.0}]
foreach dx {-0.25 0.25} {
    stack [expr {$x + $dx}] [expr {$bottom + 0.6}] 1 2
}

lassign $vddSpine left right
pin vdd $left [expr {$top - 1.0}] $right $top
foreach dx {0.5 1.0 1.5} {
    stack [expr {$left + $dx}] [expr {$top - 0.6}] 1 2
}

save natif_cmfb
writeall force
quit -noprompt
