# ==============================================================================
# natif_bias.tcl                 Bias, references and power-on reset layout
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]
start_cell natif_bias

namespace eval bias {}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

# From the bottom: vss plane with the MIM capacitors, vdd rail, one row of
# devices with their gates up, and the routing channel with the top pins.
set ::bias::capY        17.0
set ::bias::planeTop    34.5
set ::bias::railBottom  34.9
set ::bias::rowY        36.9
set ::bias::ringGap     0.6
set ::bias::groupGap    2.5
set ::bias::trackPitch  0.7
set ::bias::risers      {}
set ::bias::rowEnd      0.0

set port_order {iref p1 vbp vbpc vbnc vbn vbref vicm vocm por vdd vss}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc bias::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Ring bars are 0.23 um tall, so their pads are long in x
proc bias::bar_via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Source and drain stripes sit 0.44 um apart at L = 0.15, so both pads are
# long in y there
proc bias::stripe_via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc bias::via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc bias::riser {net x y} {
    lappend ::bias::risers [list $net $x $y]
}

proc bias::pin {name layer x1 y1 x2 y2} {
    global port_order
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# One generated cell for each type and size, all with one finger and the
# gate contact on top. Half sizes of the tap ring's centre line follow the
# generator: x = L/2 + 0.715, y = W/2 + 0.63 (nfet) or W/2 + 0.655 (pfet).
proc bias::cell {type w l} {
    return [bias::generate $type w $w l $l nf 1 topc 1 botc 0 \
        viagl 50 viagr 50 viagt 50 viagb 50]
}

proc bias::generate {type args} {
    set key [list $type {*}$args]
    if {![info exists ::bias::cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type generated {*}$args
        set ::bias::cells($key) [instance list celldef generated]
        select cell generated
        delete
    }
    return $::bias::cells($key)
}

proc bias::put {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc bias::half_x {l} { return [expr {$l / 2.0 + 0.715}] }

proc bias::half_y {type w} {
    if {[string match pfet* $type]} {
        return [expr {$w / 2.0 + 0.655}]
    }
    return [expr {$w / 2.0 + 0.63}]
}

# ------------------------------------------------------------------------------
# Device row
# ------------------------------------------------------------------------------

# Places one transistor with its left ring edge at the row cursor. Terminals
# on the device's own bulk are tied to its ring, the others get a via stack
# and a riser to the channel: source at x - 0.7, gate at x, drain at x + 0.7.
proc bias::mos {name type w l drain gate source bulk {dummy 0}} {
    set hx [bias::half_x $l]
    set hy [bias::half_y $type $w]
    set x [expr {$::bias::cursor + $hx}]
    set y [expr {$::bias::rowY + $hy}]
    set ::bias::cursor [expr {$x + $hx + $::bias::ringGap}]
    bias::put [bias::cell $type $w $l] $name $x $y
    lappend ::bias::placed [list $x $hx $hy $bulk]

    if {$dummy} {
        rect metal1 [expr {$x - $hx - 0.115}] [expr {$y - $hy - 0.115}] \
            [expr {$x + $hx + 0.115}] [expr {$y + $hy + 0.115}]
        return
    }

    if {[string match pfet* $type]} {
        set stripeTop [expr {$w / 2.0 - 0.18}]
        set gateY     [expr {$w / 2.0 + 0.14}]
    } else {
        set stripeTop [expr {$w / 2.0 - 0.155}]
        set gateY     [expr {$w / 2.0 + 0.12}]
    }
    set stripeX [expr {$l / 2.0 + 0.145}]
    set sdY [expr {$y + $stripeTop - 0.3}]

    foreach net [list $source $drain] side {-1 1} {
        set sx [expr {$x + $side * $stripeX}]
        if {$net eq $bulk} {
            set ring [expr {$x + $side * $hx}]
            rect metal1 [expr {min($sx, $ring)}] [expr {$y + $stripeTop - $w}] \
                [expr {max($sx, $ring)}] [expr {$y + $stripeTop - 0.3}]
            if {$bulk in {vdd vss}} continue
        }
        set rx [expr {$x + $side * 0.7}]
        bias::stripe_via1 $sx $sdY
        rect metal2 [expr {min($sx, $rx) - 0.13}] [expr {$sdY - 0.13}] \
            [expr {max($sx, $rx) + 0.13}] [expr {$sdY + 0.13}]
        bias::via2 $rx $sdY
        bias::riser $net $rx $sdY
    }

    set gy [expr {$y + $gateY + 0.045}]
    rect metal1 [expr {$x - 0.13}] [expr {$gy - 0.16}] [expr {$x + 0.13}] [expr {$gy + 0.16}]
    bias::via1 $x $gy
    bias::via2 $x $gy
    bias::riser $gate $x $gy
}

# res_high_po_0p35 as an even number of series segments, as in the schematic,
# so that both ends are on top, between one dummy segment at each end. The
# dummies and the vss end of a resistor are tied to the guard ring.
proc bias::resistor {name piece segments plus minus} {
    set count [expr {$segments + 2}]
    set hx [expr {($count - 1) * 0.83 / 2.0 + 0.74}]
    set hy [expr {$piece / 2.0 + 2.6475}]
    set x [expr {$::bias::cursor + $hx}]
    set y [expr {$::bias::rowY + $hy}]
    set ::bias::cursor [expr {$x + $hx + $::bias::ringGap}]
    bias::put [bias::generate res_high_po_0p35 l $piece nx $count \
        viagl 90 viagr 90 viagt 90 viagb 90] $name $x $y
    lappend ::bias::placed [list $x $hx $hy vss]

    set top    [expr {$y + $piece / 2.0 + 1.0}]
    set bottom [expr {$y - $piece / 2.0 - 1.0}]
    for {set k 0} {$k < $count} {incr k} {
        set sx($k) [expr {$x + ($k - ($count - 1) / 2.0) * 0.83}]
    }

    # Series links, alternately at the bottom and the top
    for {set k 1} {$k < $segments} {incr k} {
        set yy [expr {$k % 2 ? $bottom : $top}]
        rect metal1 [expr {$sx($k) - 0.125}] [expr {$yy - 0.3}] \
            [expr {$sx([expr {$k + 1}]) + 0.125}] [expr {$yy + 0.3}]
    }

    # Dummies at both ends
    foreach k [list 0 [expr {$count - 1}]] side {-1 1} {
        set ring [expr {$x + $side * $hx}]
        foreach yy [list $top $bottom] {
            rect metal1 [expr {min($sx($k), $ring) - 0.125}] [expr {$yy - 0.3}] \
                [expr {max($sx($k), $ring) + 0.125}] [expr {$yy + 0.3}]
        }
    }

    foreach k [list 1 $segments] net [list $plus $minus] {
        if {$net eq "vss"} {
            set dummy [expr {$k == 1 ? 0 : $count - 1}]
            rect metal1 [expr {min($sx($k), $sx($dummy)) - 0.125}] [expr {$top + 0.5}] \
                [expr {max($sx($k), $sx($dummy)) + 0.125}] [expr {$top + 0.9}]
            continue
        }
        rect metal1 [expr {$sx($k) - 0.16}] [expr {$top - 0.16}] [expr {$sx($k) + 0.16}] [expr {$top + 0.16}]
        bias::via1 $sx($k) $top
        bias::via2 $sx($k) $top
        bias::riser $net $sx($k) $top
    }
}

# A mirror group: fingers spread over the row by a running share, between
# two shorted dummies of the same size
proc bias::group {type w l bulk fingers} {
    set total 0
    foreach {name count drain gate source} $fingers {
        incr total $count
        set done($name) 0
    }
    bias::mos ${type}_dummy_[incr ::bias::dummies] $type $w $l $bulk $bulk $bulk $bulk 1
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        set lag -1e9
        foreach {name count drain gate source} $fingers {
            if {$done($name) >= $count} continue
            set due [expr {($slot + 1.0) * $count / $total - $done($name)}]
            if {$due > $lag} {
                set lag $due
                set best [list $name $drain $gate $source]
            }
        }
        lassign $best name drain gate source
        incr done($name)
        bias::mos X$name$done($name) $type $w $l $drain $gate $source $bulk
    }
    bias::mos ${type}_dummy_[incr ::bias::dummies] $type $w $l $bulk $bulk $bulk $bulk 1
}

proc bias::gap {} {
    set ::bias::cursor [expr {$::bias::cursor - $::bias::ringGap + $::bias::groupGap}]
}

# ------------------------------------------------------------------------------
# Row contents
# ------------------------------------------------------------------------------

set ::bias::cursor 1.0
set ::bias::dummies 0
set ::bias::placed {}

# Counter, one flip-flop a group: p-channel, then n-channel devices
set previous vdd
foreach stage {1 2 3} {
    set p pfet_01v8
    set n nfet_01v8
    bias::mos XMPTM$stage $p 1 0.15 a$stage ckd $previous vdd
    bias::mos XMPNA$stage $p 1 0.15 m$stage a$stage vdd vdd
    bias::mos XMPNB$stage $p 1 0.15 m$stage good vdd vdd
    bias::mos XMPFA$stage $p 1 0.15 fm${stage}p m$stage vdd vdd
    bias::mos XMPFB$stage $p 1 0.15 a$stage ckb fm${stage}p vdd
    bias::mos XMPTS$stage $p 1 0.15 b$stage ckb m$stage vdd
    bias::mos XMPSA$stage $p 1 0.15 s${stage}x b$stage vdd vdd
    bias::mos XMPSB$stage $p 1 0.15 q$stage rst s${stage}x vdd
    bias::mos XMPHA$stage $p 1 0.15 fs${stage}p q$stage vdd vdd
    bias::mos XMPHB$stage $p 1 0.15 b$stage ckd fs${stage}p vdd
    bias::gap
    bias::mos XMNTM$stage $n 0.5 0.15 a$stage ckb $previous vss
    bias::mos XMNNA$stage $n 0.5 0.15 m$stage a$stage m${stage}x vss
    bias::mos XMNNB$stage $n 0.5 0.15 m${stage}x good vss vss
    bias::mos XMNFB$stage $n 0.5 0.15 a$stage ckd fm${stage}n vss
    bias::mos XMNFA$stage $n 0.5 0.15 fm${stage}n m$stage vss vss
    bias::mos XMNTS$stage $n 0.5 0.15 b$stage ckd m$stage vss
    bias::mos XMNSA$stage $n 0.5 0.15 q$stage b$stage vss vss
    bias::mos XMNSB$stage $n 0.5 0.15 q$stage rst vss vss
    bias::mos XMNHB$stage $n 0.5 0.15 b$stage ckb fs${stage}n vss
    bias::mos XMNHA$stage $n 0.5 0.15 fs${stage}n q$stage vss vss
    bias::gap
    set previous q$stage
}

# Reset logic, bias-good detector and start-up
bias::mos XMPG  pfet_01v8 1   0.15 good h    vdd vdd
bias::mos XMPR  pfet_01v8 1   0.15 rst  good vdd vdd
# p1 leaves on metal3 through a gap beside its own gates, so that the clock
# never runs along the channel past the vocm follower
set p1X [expr {$::bias::cursor + 0.5}]
set ::bias::cursor [expr {$::bias::cursor + 1.6}]
rect nwell [expr {$p1X - 1.2}] [expr {$::bias::rowY - 0.265}] \
    [expr {$p1X + 1.2}] [expr {$::bias::rowY + 2 * [bias::half_y pfet_01v8 1] + 0.265}]
bias::mos XMPK1 pfet_01v8 1   0.15 ckb  p1   vdd vdd
bias::mos XMPK2 pfet_01v8 1   0.15 ckd  ckb  vdd vdd
bias::mos XMPP  pfet_01v8 2.5 0.15 por  q3   vdd vdd
bias::mos XMP7  pfet_01v8 3   1    h    vbp  vdd vdd
bias::mos XMSU  pfet_01v8 2   1    vbnc good vdd vdd
bias::gap
bias::mos XMNG  nfet_01v8 0.5 0.15 good h    vss vss
bias::mos XMNR  nfet_01v8 0.5 0.15 rst  good vss vss
bias::mos XMNK1 nfet_01v8 0.5 0.15 ckb  p1   vss vss
bias::mos XMNK2 nfet_01v8 0.5 0.15 ckd  ckb  vss vss
bias::mos XMNP  nfet_01v8 1   0.15 por  q3   vss vss
bias::mos XMN7  nfet_01v8 1   1    h    vbnc vss vss
bias::mos XMX   nfet_01v8 2   1    iref iref vbnc vss
bias::mos XMS   nfet_01v8 4   1    vocm xv   vss vss
bias::gap

# vbp mirror: every source on vbp, 6 um fingers
bias::group pfet_01v8 6 1 vdd {
    MP1 4 xc   vbp vdd
    MP3 4 vbnc vbp vdd
    MPB 4 xn   vbp vdd
    MPF 3 xv   vbp vdd
    MP4 2 xe   vbp vdd
    MP5 2 xg   vbp vdd
    MP9 1 xw   vbp vdd
}

# vbpc cascodes
bias::group pfet_01v8 6 0.5 vdd {
    MPC1 4 vbp   vbpc xc
    MPCB 4 vbn   vbpc xn
    MPC2 2 vbpc  vbpc xd
    MPC4 2 vbref vbpc xe
    MPC5 2 xr    vbpc xg
}
bias::gap

# vicm replica in its own n-well on xt
set miStart $::bias::cursor
foreach k {1 2 3} {
    bias::mos XMI$k pfet_01v8 4 0.5 vicm vicm xt xt
}
set miEnd [expr {$::bias::cursor - $::bias::ringGap}]
rect nwell [expr {$miStart - 0.265}] [expr {$::bias::rowY - 0.265}] \
    [expr {$miEnd + 0.265}] [expr {$::bias::rowY + 2 * [bias::half_y pfet_01v8 4] + 0.265}]
bias::gap

# iref mirror, 8 um fingers
bias::group nfet_01v8 8 1 vss {
    MN1 3 vbp  iref vss
    MN0 1 xa   iref vss
    MN2 1 vbpc iref vss
}

# vbnc cascodes, 12 um fingers
bias::group nfet_01v8 12 1 vss {
    MNC3 2 vbnc  vbnc xb
    MNC0 1 iref  vbnc xa
    MNC4 1 vbref vbnc xf
}

# vicm sink mirror
bias::group nfet_01v8 8 1 vss {
    MN6 3 vicm xw vss
    MN9 1 xw   xw vss
}

# vbn diode and the vbref sink
bias::group nfet_01v8 8 1 vss {
    MNB 2 vbn vbn  vss
    MN4 1 xf  vbref vss
}

# vocm level shift and follower
bias::group nfet_01v8_lvt 8 1 vss {
    MF  3 xv xr vocm
    MDR 2 xr xr vr
}
bias::gap

# Resistors
bias::resistor XRB 4.21  2 xb  vss
bias::resistor XRD 6.565 4 vdd xd
bias::resistor XRH 9.535 2 vdd xt
bias::resistor XRG 8.79  4 vr  vss
bias::gap

# Corridor through the row: iref, vdd, vss and the capacitor tops
set corridor [dict create]
foreach net {iref vss vdd vicm vocm vbref} {
    dict set corridor $net [expr {$::bias::cursor + 0.5}]
    set ::bias::cursor [expr {$::bias::cursor + 1.0}]
}
set ::bias::rowEnd [expr {$::bias::cursor + 1.0}]

# ------------------------------------------------------------------------------
# Wells, ring bridges and ring ties
# ------------------------------------------------------------------------------

set rowTop 0
set previous {}
foreach device $::bias::placed {
    lassign $device x hx hy bulk
    set rowTop [expr {max($rowTop, $::bias::rowY + 2 * $hy)}]
    if {$previous ne ""} {
        lassign $previous px phx phy pbulk
        set gap [expr {($x - $hx) - ($px + $phx)}]
        if {$bulk eq $pbulk && $gap < 1.0} {
            rect metal1 [expr {$px + $phx}] [expr {$::bias::rowY + 0.3}] \
                [expr {$x - $hx}] [expr {$::bias::rowY + 2 * min($hy, $phy) - 0.3}]
        }
    }
    set previous $device

    # n-wells of the vdd devices overlap into one well per group. Groups are
    # 2.5 um apart, which leaves 1.3 um between the wells.
    if {$bulk eq "vdd"} {
        rect nwell [expr {$x - $hx - 0.6}] [expr {$::bias::rowY - 0.265}] \
            [expr {$x + $hx + 0.6}] [expr {$::bias::rowY + 2 * $hy + 0.265}]
    }

    # vdd rings onto the rail below, vss rings down to the plane
    foreach dx {-0.45 0.45} {
        set xx [expr {$x + $dx * $hx}]
        if {$bulk eq "vdd"} {
            bias::bar_via1 $xx $::bias::rowY
            bias::via2 $xx $::bias::rowY
        } elseif {$bulk eq "vss"} {
            bias::bar_via1 $xx $::bias::rowY
            rect metal2 [expr {$xx - 0.2}] [expr {$::bias::planeTop - 0.8}] \
                [expr {$xx + 0.2}] $::bias::rowY
            bias::via2 $xx [expr {$::bias::planeTop - 0.5}]
        }
    }
}


# ------------------------------------------------------------------------------
# Capacitors, vss plane and vdd rail
# ------------------------------------------------------------------------------

# Top plates are joined on metal4 above the capacitors and brought to the
# corridor; the net with the lowest jog takes the rightmost corridor track.
set capPitch 33.0
set capRight [expr {[dict get $corridor iref] - 2.0}]
set capNets  {vicm vicm vocm vocm vbref}
set capNames {XCVI1 XCVI2 XCVO1 XCVO2 XCVR}
set jogY [dict create vbref [expr {$::bias::capY + 14.6}] vocm [expr {$::bias::capY + 15.6}] \
    vicm [expr {$::bias::capY + 16.6}]]
set capLeft [dict create]
foreach net $capNets name $capNames k {0 1 2 3 4} {
    set x [expr {$capRight - (4 - $k) * $capPitch - 14.53}]
    bias::put [bias::generate cap_mim_m3_1 w 27.2 l 27.2] $name $x $::bias::capY
    set top [dict get $jogY $net]
    vwire metal4 $x 0.6 [expr {$::bias::capY + 12.0}] [expr {$top + 0.3}]
    if {![dict exists $capLeft $net]} {
        dict set capLeft $net [expr {$x - 0.3}]
    }
}
foreach net {vicm vocm vbref} {
    set x [dict get $corridor $net]
    hwire metal4 [dict get $capLeft $net] [expr {$x + 0.3}] [dict get $jogY $net] 0.5
}

set width [expr {$::bias::rowEnd + 12.0}]
rect metal3 0 0 $width $::bias::planeTop

# Bottom plates keep 1.2 um from other metal3 and reach the plane through
# their own metal4 contact strip on the right
foreach k {0 1 2 3 4} {
    set x [expr {$capRight - (4 - $k) * $capPitch - 14.53}]
    box [um [expr {$x - 15.73}]] [um 2.0] [um [expr {$x + 15.73}]] [um [expr {$::bias::capY + 15.0}]]
    erase metal3
    hwire metal4 [expr {$x + 14.1}] [expr {$x + 16.7}] $::bias::capY 1.0
    bias::via3 [expr {$x + 16.4}] $::bias::capY
}
rect metal3 0 $::bias::railBottom $width [expr {$::bias::rowY - 0.1}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

set pinNets {vbp vbpc vbnc vbn vbref vicm vocm por}
set pinRegion [expr {$::bias::rowEnd + 11.0}]

foreach item $::bias::risers {
    lassign $item net x y
    lappend taps($net) $x
}
dict for {net x} $corridor {
    if {[info exists taps($net)] || $net in {iref vbref vocm vicm}} {
        lappend taps($net) $x
    }
}
foreach net $pinNets {
    lappend taps($net) $pinRegion
}
lappend taps(p1) $p1X

# Left-edge packing of the buses
set spans {}
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    lappend spans [list $net [lindex $xs 0] [lindex $xs end]]
}
set spans [lsort -real -index 1 $spans]
set trackEnds {}
foreach span $spans {
    lassign $span net left right
    set chosen -1
    for {set t 0} {$t < [llength $trackEnds]} {incr t} {
        if {[lindex $trackEnds $t] + 0.9 <= $left} {
            set chosen $t
            break
        }
    }
    if {$chosen < 0} {
        set chosen [llength $trackEnds]
        lappend trackEnds $right
    } else {
        lset trackEnds $chosen $right
    }
    set track($net) $chosen
    set extent($net) [list $left $right]
}
set trackBase [expr {$rowTop + 1.0}]
proc track_y {t} {
    global trackBase
    return [expr {$trackBase + $t * $::bias::trackPitch}]
}
set topY [expr {[track_y [llength $trackEnds]] + 2.0}]

# Pin columns: the higher the track, the further left
set order [lsort -integer -decreasing [lmap net $pinNets {set track($net)}]]
set pinX [dict create]
set x [expr {$::bias::rowEnd + 1.0}]
foreach net [lsort -command {apply {{a b} {expr {$::track($b) - $::track($a)}}}} $pinNets] {
    dict set pinX $net $x
    set x [expr {$x + 1.0}]
}
foreach net $pinNets {
    lset extent($net) 1 [dict get $pinX $net]
}

foreach net [array names track] {
    lassign $extent($net) left right
    hwire metal2 [expr {$left - 0.2}] [expr {$right + 0.2}] [track_y $track($net)] 0.4
}

foreach item $::bias::risers {
    lassign $item net x y
    set ty [track_y $track($net)]
    vwire metal3 $x 0.3 $y $ty
    bias::via2 $x $ty
}

# Corridor verticals
set low [expr {$::bias::rowY + 1.5}]
dict for {net x} $corridor {
    if {![info exists track($net)]} continue
    set ty [track_y $track($net)]
    bias::via2 $x $ty
    switch $net {
        iref {
            vwire metal3 $x 0.3 $low $ty
            bias::via2 $x $low
            vwire metal2 $x 0.4 0 $low
            bias::pin iref metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
        }
        vss {
            vwire metal3 $x 0.3 $low $ty
            bias::via2 $x $low
            vwire metal2 $x 0.4 [expr {$::bias::planeTop - 0.7}] $low
            bias::via2 $x [expr {$::bias::planeTop - 0.5}]
        }
        vdd {
            vwire metal3 $x 0.3 [expr {$::bias::rowY - 0.5}] $ty
        }
        default {
            vwire metal4 $x 0.6 [dict get $jogY $net] $ty
            bias::via3 $x $ty
        }
    }
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

foreach net $pinNets {
    set x [dict get $pinX $net]
    vwire metal2 $x 0.4 [track_y $track($net)] $topY
    bias::pin $net metal2 [expr {$x - 0.2}] [expr {$topY - 1.0}] [expr {$x + 0.2}] $topY
}
set ty [track_y $track(p1)]
bias::via2 $p1X $ty
vwire metal3 $p1X 0.3 $ty [expr {$topY - 0.6}]
bias::via2 $p1X [expr {$topY - 0.6}]
bias::pin p1 metal2 [expr {$p1X - 0.2}] [expr {$topY - 1.0}] [expr {$p1X + 0.2}] $topY

bias::pin vdd metal3 0 $::bias::railBottom $width [expr {$::bias::rowY - 0.1}]
bias::pin vss metal3 0 0 $width 2.0

puts "natif_bias: width $width height $topY tracks [llength $trackEnds]"
puts "pin p1 metal2 $p1X top"
foreach net [concat iref $pinNets] {
    if {$net eq "iref"} {
        puts "pin iref metal2 [dict get $corridor iref] bottom"
    } else {
        puts "pin $net metal2 [dict get $pinX $net] top"
    }
}

property FIXED_BBOX "0 0 [um $width] [um $topY]"

save natif_bias
writeall force
quit -noprompt
