# ==============================================================================
# natif_clkgen.tcl               Non-overlapping clock generator layout
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]
start_cell natif_clkgen

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

# Rows: vss rail and p-tap, nmos row, routing channel, pmos row, n-tap and
# vdd rail. The phase-1 path runs from its NOR at the left edge towards the
# centre, the phase-2 path is its mirror image about the centre.
set top          18.0
set vssRail      {0.0 2.2}
set vddRail      {15.8 18.0}
set vssMetal1    {0.4 1.6}
set vddMetal1    {16.3 17.5}
set pTap         {0.55 1.05}
set nTap         {16.5 17.0}
set nBottom      2.2
set pTop         16.0
set wellBottom   11.1
set wellTop      17.4

# Channel: metal1 jogs between neighbouring stages, metal3 tracks for the
# longer runs
set jogY         9.85
set tieJogY      7.2
set trackY [dict create \
    feedback2  7.6  feedback1  8.3  clock  9.0 \
    early     10.4  driver    11.1]

# Column spacing: rail stacks in the gap, output riser after the devices
set gap          0.7
set riserGap     0.45
set columnEnd    0.35

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Every x is given for the phase-1 half and reflected about axisX when
# mirror is set
set mirror 0
set axisX  0.0

proc mx {x} {
    global mirror axisX
    if {$mirror} {
        return [expr {2.0 * $axisX - $x}]
    }
    return $x
}

proc area {layer x1 y1 x2 y2} {
    rect $layer [mx $x1] $y1 [mx $x2] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    area $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The metal1 pad is longer in y and the metal2 pad in x, so that each meets
# the 0.085 um end enclosure of via1 along its own wire.
proc via1 {x y} {
    area metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    area metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    area via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2   $x $y 0.28
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    area $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x width y1 y2} {
    set half [expr {$width / 2.0}]
    area $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------

# Fingers side by side, gates joined by a poly bar on the channel side with
# one contact at padX. Even stripes are sources and odd stripes drains.
# Sources reach the rail unless rail is 0. Returns the stripe centres, the
# diffusion span in y and the centre of the gate pad.
proc fet {type x0 w l nf padX {rail 1}} {
    global nBottom pTop vssMetal1 vddMetal1
    set pitch [expr {$l + 0.33}]
    if {$type eq "n"} {
        set y1 $nBottom
        set y2 [expr {$nBottom + $w}]
        set bar [list [expr {$y2 + 0.25}] [expr {$y2 + 0.58}]]
        set edge $y2
        set railY [lindex $vssMetal1 1]
        set sourceEdge $y1
        set diff ndiff
        set contact ndiffc
    } else {
        set y1 [expr {$pTop - $w}]
        set y2 $pTop
        set bar [list [expr {$y1 - 0.58}] [expr {$y1 - 0.25}]]
        set edge $y1
        set railY [lindex $vddMetal1 0]
        set sourceEdge $y2
        set diff pdiff
        set contact pdiffc
    }
    set x1 $x0
    set x2 [expr {$x0 + 0.29 + $nf * $pitch}]
    area $diff $x1 $y1 $x2 $y2

    # Source and drain stripes
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + 0.145 + $k * $pitch}]
        lappend stripes $x
        area locali   [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
        area metal1   [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
        area $contact [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
        area viali    [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
        if {$rail && $k % 2 == 0} {
            area metal1 [expr {$x - 0.115}] [expr {min($sourceEdge, $railY)}] \
                [expr {$x + 0.115}] [expr {max($sourceEdge, $railY)}]
        }
    }

    # Gates and bar
    set first [expr {$x0 + 0.31}]
    set last  [expr {$first + ($nf - 1) * $pitch + $l}]
    for {set k 0} {$k < $nf} {incr k} {
        set g [expr {$first + $k * $pitch}]
        if {$type eq "n"} {
            area poly $g [expr {$y1 - 0.15}] [expr {$g + $l}] [lindex $bar 1]
        } else {
            area poly $g [lindex $bar 0] [expr {$g + $l}] [expr {$y2 + 0.15}]
        }
    }
    set barLeft  [expr {min($first, $padX - 0.165)}]
    set barRight [expr {max($last, $padX + 0.165)}]
    area poly $barLeft [lindex $bar 0] $barRight [lindex $bar 1]

    # Gate contact up to metal1
    set padY [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    area locali [expr {$padX - 0.165}] [expr {$padY - 0.085}] [expr {$padX + 0.165}] [expr {$padY + 0.085}]
    square metal1   $padX $padY 0.29
    square polycont $padX $padY 0.17
    square viali    $padX $padY 0.17
    return [list $stripes [list $y1 $y2] [list $padX $padY]]
}

# Metal2 strap over the given stripes at height y, out to reach
proc strap {stripes y reach {width 0.26}} {
    set xs [concat $stripes [list $reach]]
    hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y $width
    foreach x $stripes {
        via1 $x $y
    }
}

proc odd {list} {
    set result {}
    foreach {even odd} $list {
        if {$odd ne ""} {
            lappend result $odd
        }
    }
    return $result
}

proc even {list} {
    set result {}
    foreach {even odd} $list {
        lappend result $even
    }
    return $result
}

proc middle {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# Rail stacks from the metal1 rails up to the metal3 rails
proc railStacks {x} {
    global vssMetal1 vddMetal1
    foreach rail [list $vssMetal1 $vddMetal1] {
        set y [middle $rail]
        via1 $x $y
        via2 $x $y
    }
}

# ------------------------------------------------------------------------------
# Inverter column
# ------------------------------------------------------------------------------

# One column: pmos over nmos on a common centre, gates joined through the
# channel, drains joined by a metal2 riser after the devices. Returns the
# centre and the riser x, and the column's right edge.
proc fetWidth {l nf} {
    return [expr {0.29 + $nf * ($l + 0.33)}]
}

set columns [dict create]

proc inverter {name x nDevice pDevice {riserTop ""}} {
    global gap riserGap columnEnd jogY columns
    lassign $nDevice nw nl nnf
    lassign $pDevice pw pl pnf
    set nWidth [fetWidth $nl $nnf]
    set pWidth [fetWidth $pl $pnf]
    set width  [expr {max($nWidth, $pWidth)}]
    set center [expr {$x + $gap + $width / 2.0}]
    set riser  [expr {$x + $gap + $width + $riserGap}]
    railStacks [expr {$x + 0.3}]

    set n [fet n [expr {$center - $nWidth / 2.0}] $nw $nl $nnf $center]
    set p [fet p [expr {$center - $pWidth / 2.0}] $pw $pl $pnf $center]
    strap [odd [lindex $n 0]] [middle [lindex $n 1]] $riser
    strap [odd [lindex $p 0]] [middle [lindex $p 1]] $riser
    vwire metal1 $center 0.23 [lindex $n 2 1] [lindex $p 2 1]

    if {$riserTop eq ""} {
        set riserTop [middle [lindex $p 1]]
    }
    set riserWidth 0.26
    if {$riserTop > 16} {
        set riserWidth 0.4
    }
    vwire metal2 $riser $riserWidth [expr {[middle [lindex $n 1]] - 0.13}] $riserTop
    dict set columns $name [list $center $riser]
    return [expr {$riser + $columnEnd}]
}

proc center {name} {
    global columns
    return [lindex [dict get $columns $name] 0]
}

proc riser {name} {
    global columns
    return [lindex [dict get $columns $name] 1]
}

# Metal1 jog from a riser to the gate lines of later columns
proc jog {from to {y ""}} {
    global jogY
    if {$y eq ""} {
        set y $jogY
    }
    via1 $from $y
    hwire metal1 $from $to $y 0.23
}

# Metal3 track from a riser to a gate line
proc track {name from to} {
    global trackY
    set y [dict get $trackY $name]
    via2 $from $y
    hwire metal3 $from $to $y 0.3
    via2 $to $y
    via1 $to $y
}

# ------------------------------------------------------------------------------
# One phase path, NOR at the outer edge, drivers at the centre
# ------------------------------------------------------------------------------

# Sizes as W, L and fingers (nmos, then pmos)
set sizes [dict create \
    nor       {{1    0.15 1} {2.5  0.15 1}} \
    delay     {{0.42 0.45 1} {0.84 0.45 1}} \
    early     {{1.4  0.15 1} {3.5  0.15 1}} \
    leadA     {{2.5  0.15 1} {1.9  0.35 1}} \
    leadB     {{3    0.15 2} {4    0.15 4}} \
    pre       {{3    0.15 2} {4    0.15 4}} \
    gateTG    {{2.5  0.15 2} {4    0.15 2}} \
    barDrv    {{4    0.15 6} {4.5  0.15 16}} \
    outDrv    {{4    0.15 5} {4    0.15 16}} \
    earlyDrv  {{4    0.15 2} {4    0.15 6}}]

proc size {name side} {
    global sizes
    return [lindex [dict get $sizes $name] [expr {$side eq "n" ? 0 : 1}]]
}

proc phase {} {
    global gap riserGap columnEnd top tieJogY pTap nTap

    set x 0.0

    # NOR: the p-side series pair is bridged in metal1, the n drains are
    # strapped across to the second column's riser
    lassign [size nor n] nw nl nnf
    lassign [size nor p] pw pl pnf
    set width   [fetWidth $pl $pnf]
    set feedX   [expr {$x + $gap + $width / 2.0}]
    set clockX  [expr {$feedX + $width + 0.3}]
    set riserX  [expr {$clockX + $width / 2.0 + $riserGap}]
    railStacks [expr {$x + 0.3}]
    set mnf [fet n [expr {$feedX - $width / 2.0}] $nw $nl $nnf $feedX]
    set mpf [fet p [expr {$feedX - $width / 2.0}] $pw $pl $pnf $feedX]
    set mnc [fet n [expr {$clockX - $width / 2.0}] $nw $nl $nnf $clockX]
    set mpc [fet p [expr {$clockX - $width / 2.0}] $pw $pl $pnf $clockX 0]
    vwire metal1 $feedX 0.23 [lindex $mnf 2 1] [lindex $mpf 2 1]
    vwire metal1 $clockX 0.23 [lindex $mnc 2 1] [lindex $mpc 2 1]
    set bridgeY [middle [lindex $mpf 1]]
    hwire metal1 [lindex $mpf 0 1] [lindex $mpc 0 0] $bridgeY 0.23
    set strapN [middle [lindex $mnf 1]]
    strap [list [lindex $mnf 0 1] [lindex $mnc 0 1]] $strapN $riserX
    strap [list [lindex $mpc 0 1]] [middle [lindex $mpc 1]] $riserX
    vwire metal2 $riserX 0.26 [expr {$strapN - 0.13}] [middle [lindex $mpc 1]]
    dict set ::columns feed  [list $feedX $feedX]
    dict set ::columns clock [list $clockX $riserX]
    set x [expr {$riserX + $columnEnd}]

    # Delay chain, early predriver, lead stages
    foreach name {delayA delayB delayC delayD} {
        set x [inverter $name $x [size delay n] [size delay p]]
    }
    set x [inverter early $x [size early n] [size early p]]
    set x [inverter leadA $x [size leadA n] [size leadA p]]
    set x [inverter leadB $x [size leadB n] [size leadB p]]
    set x [inverter pre   $x [size pre n]   [size pre p]]

    # Transmission gate, always on. Its gates are tied to the rails in li,
    # beside the devices, under the metal2 straps.
    lassign [size gateTG n] nw nl nnf
    lassign [size gateTG p] pw pl pnf
    set width  [fetWidth $pl $pnf]
    set inX    [expr {$x + $gap + 0.2}]
    set tieP   [expr {$inX + 0.6}]
    set left   [expr {$tieP + 0.5}]
    set tieN   [expr {$left + $width + 0.5}]
    set outX   [expr {$tieN + 0.6}]
    railStacks [expr {$x + 0.3}]
    set mnt [fet n $left $nw $nl $nnf $tieN 0]
    set mpt [fet p $left $pw $pl $pnf $tieP 0]
    set nMid [middle [lindex $mnt 1]]
    set pMid [middle [lindex $mpt 1]]
    strap [even [lindex $mnt 0]] [expr {$nMid + 0.4}] $inX
    strap [odd [lindex $mnt 0]]  [expr {$nMid - 0.4}] $outX
    strap [even [lindex $mpt 0]] [expr {$pMid + 0.5}] $inX
    strap [odd [lindex $mpt 0]]  [expr {$pMid - 0.5}] $outX
    vwire metal2 $inX 0.26 [expr {$nMid + 0.27}] [expr {$pMid + 0.63}]
    vwire metal2 $outX 0.26 [expr {$nMid - 0.53}] [expr {$pMid - 0.37}]
    vwire locali $tieP 0.17 [middle $pTap] [lindex $mpt 2 1]
    vwire locali $tieN 0.17 [lindex $mnt 2 1] [middle $nTap]
    dict set ::columns gateTG [list $inX $outX]
    set x [expr {$outX + $columnEnd}]

    # Drivers, outputs rise to the top edge
    set x [inverter barDrv   $x [size barDrv n]   [size barDrv p]   $top]
    set x [inverter outDrv   $x [size outDrv n]   [size outDrv p]   $top]
    set x [inverter earlyDrv $x [size earlyDrv n] [size earlyDrv p] $top]

    # Neighbouring stages
    jog [riser clock]  [center delayA]
    jog [riser delayA] [center delayB]
    jog [riser delayB] [center delayC]
    jog [riser delayC] [center delayD]
    jog [riser delayD] [center leadA]
    jog [riser leadA]  [center leadB]
    jog [riser leadB]  [center gateTG]
    via1 [center gateTG] $::jogY
    jog [riser gateTG] [center barDrv] $tieJogY

    # Longer runs
    track early  [riser early] [center earlyDrv]
    track driver [riser pre]   [center outDrv]
    return $x
}

# ------------------------------------------------------------------------------
# Both phases and the clock input
# ------------------------------------------------------------------------------

set mirror 0
set halfWidth [phase]
set columns1 $columns

# Input inverters on the axis: clk to clkb, clkb to clkd
set nInput {1 0.15 1}
set pInput {2.5 0.15 1}
set inputLeft [expr {$halfWidth + 1.6}]
set x [inverter input0 $inputLeft $nInput $pInput]
set x [inverter input1 $x $nInput $pInput]
railStacks [expr {$x + 0.5}]
set axisX [expr {($x + 1.6 + $halfWidth) / 2.0}]
set inputs $columns

set mirror 1
set columns [dict create]
phase
set columns2 $columns
set mirror 0

proc at {half name which} {
    global columns1 columns2 axisX
    set pair [dict get [set columns$half] $name]
    set x [lindex $pair [expr {$which eq "center" ? 0 : 1}]]
    if {$half == 2} {
        return [expr {2.0 * $axisX - $x}]
    }
    return $x
}

# clk from the bottom edge, in the gap before the input inverters
set columns $inputs
set clkX [expr {$halfWidth + 0.8}]
vwire metal2 $clkX 0.3 0 $jogY
via1 $clkX $jogY
hwire metal1 $clkX [center input0] $jogY 0.23
jog [riser input0] [center input1] $tieJogY

# clkb to the phase-1 NOR, clkd to the phase-2 NOR
set y [dict get $trackY clock]
via2 [riser input0] $y
hwire metal3 [riser input0] [at 1 clock center] $y 0.3
via2 [at 1 clock center] $y
via1 [at 1 clock center] $y
via2 [riser input1] $y
hwire metal3 [riser input1] [at 2 clock center] $y 0.3
via2 [at 2 clock center] $y
via1 [at 2 clock center] $y

# Cross-coupled feedback from the driver outputs
foreach {half other name} {2 1 feedback2 1 2 feedback1} {
    set y [dict get $trackY $name]
    set from [at $half outDrv riser]
    set to   [at $other feed center]
    via2 $from $y
    hwire metal3 $from $to $y 0.3
    via2 $to $y
    via1 $to $y
}

# ------------------------------------------------------------------------------
# Taps, wells and rails
# ------------------------------------------------------------------------------

set width [expr {2.0 * $axisX}]
rect metal1 0 [lindex $vssMetal1 0] $width [lindex $vssMetal1 1]
rect metal1 0 [lindex $vddMetal1 0] $width [lindex $vddMetal1 1]
foreach {span diff cont} [list $pTap psubdiff psubdiffcont $nTap nsubdiff nsubdiffcont] {
    lassign $span y1 y2
    rect $diff 0.2 $y1 [expr {$width - 0.2}] $y2
    rect locali 0.32 [expr {$y1 + 0.085}] [expr {$width - 0.32}] [expr {$y2 - 0.085}]
    rect $cont 0.4 [expr {$y1 + 0.165}] [expr {$width - 0.4}] [expr {$y2 - 0.165}]
    rect viali 0.4 [expr {$y1 + 0.165}] [expr {$width - 0.4}] [expr {$y2 - 0.165}]
}
rect nwell 0 $wellBottom $width $wellTop
rect metal3 0 [lindex $vssRail 0] $width [lindex $vssRail 1]
rect metal3 0 [lindex $vddRail 0] $width [lindex $vddRail 1]

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

set port_order {clk p1 p1b p2 p2b p1e p2e vdd vss}

proc pin {name layer x1 y1 x2 y2} {
    global port_order
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

foreach {half name column} {1 p1 outDrv 1 p1b barDrv 1 p1e earlyDrv 2 p2 outDrv 2 p2b barDrv 2 p2e earlyDrv} {
    set x [at $half $column riser]
    pin $name metal2 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
}
pin clk metal2 [expr {$clkX - 0.15}] 0 [expr {$clkX + 0.15}] 0.5
pin vss metal3 0 [lindex $vssRail 0] $width [lindex $vssRail 1]
pin vdd metal3 0 [lindex $vddRail 0] $width [lindex $vddRail 1]

save natif_clkgen
writeall force
quit -noprompt
