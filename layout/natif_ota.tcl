# ==============================================================================
# natif_ota.tcl                  Folded-cascode OTA layout
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]
start_cell natif_ota

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# The metal1 pad is longer in y and the metal2 pad in x, so that each meets
# the 0.085 um end enclosure of via1 along its own wire.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Ports are numbered in the schematic's order
set port_order {inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss}

proc pin {name x1 y1 x2 y2} {
    global port_order
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make [expr {[lsearch $port_order $name] + 1}]
}

# ------------------------------------------------------------------------------
# Device generation
# ------------------------------------------------------------------------------

# Every device keeps the generator's own tap ring. Neighbouring rings are
# placed 0.6 um apart (centre line to centre line) and joined by metal1
# bridges, because overlapped rings put their contact rows too close. Ring
# vias are cut back to 90% of each side, since 100% collides at the corners.
# Ring x and ring y are the half sizes of the ring's centre line.
#        kind      device     w   l    nf  extra     ring x  ring y  pitch
set devices {
         input     pfet_01v8  4   0.5  12  {}        5.31    2.83    0.79
         dummy     pfet_01v8  4   0.5  2   {}        1.36    2.83    0.79
         source    pfet_01v8  6   1    24  {botc 0}  16.05   3.655   1.29
         pcascode  pfet_01v8  6   0.5  24  {botc 0}  10.05   3.655   0.79
         ncascode  nfet_01v8  12  1    12  {botc 0}  8.31    6.63    1.29
         sink      nfet_01v8  8   1    18  {botc 0}  12.18   4.63    1.29
         cmfbsink  nfet_01v8  8   1    6   {botc 0}  4.44    4.63    1.29
}

# Ring metal1 and n-well reach beyond the ring centre line
set ring_metal   0.115
set well_margin  0.265

foreach {kind device w l nf extra half_x half_y step} $devices {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device gen_$kind w $w l $l nf $nf {*}$extra \
        viagl 90 viagr 90 viagt 90 viagb 90
    set cell($kind)    [instance list celldef gen_$kind]
    set fingers($kind) $nf
    set length($kind)  $l
    set pitch($kind)   $step
    set ring_x($kind)  $half_x
    set ring_y($kind)  $half_y
    select cell gen_$kind
    delete
}

proc place {name kind x y {flip 0}} {
    global cell
    box 0 0 0 0
    if {$flip} {
        getcell $cell($kind) v child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell($kind) child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# Source and drain stripe centres, k = 0 .. nf (even k are sources)
proc stripe {kind x k} {
    global fingers pitch
    return [expr {$x - $fingers($kind) * $pitch($kind) / 2.0 + $k * $pitch($kind)}]
}

proc stripe_vias {kind x y parity} {
    global fingers
    for {set k $parity} {$k <= $fingers($kind)} {incr k 2} {
        via1 [stripe $kind $x $k] $y
    }
}

# Gate bar over one row of poly contacts: inner is the pad edge facing the
# channel, side is +1 or -1 for the direction away from it.
proc gate_bar {kind x inner side} {
    global fingers length pitch
    set half  [expr {($length($kind) - 0.04) / 2.0}]
    set first [expr {[stripe $kind $x 0] + $pitch($kind) / 2.0}]
    set last  [expr {[stripe $kind $x $fingers($kind)] - $pitch($kind) / 2.0}]
    set outer [expr {$inner + $side * 0.32}]
    set mid   [expr {$inner + $side * 0.16}]
    rect metal1 [expr {$first - $half}] $inner [expr {$last + $half}] $outer
    for {set k 0} {$k < $fingers($kind)} {incr k 2} {
        via1 [expr {$first + $k * $pitch($kind)}] $mid
    }
    return [list [expr {$first - $half}] [expr {$last + $half}] $mid]
}

# ------------------------------------------------------------------------------
# Floorplan (P half above y = 0, N half mirrored below)
# ------------------------------------------------------------------------------

set width        81.8
set half_height  36.6

# Input row on the axis (M1 M2 M2 M1), dummies at both ends
set dummy_x      {3.80 54.46}
set m1_x         {12.30 45.96}
set m2_x         {23.52 34.74}
set pair_x       [lsort -real [concat $m1_x $m2_x]]

# Row 1: tail half and PMOS source, row 2: PMOS cascode
set tail_x       18.49
set source_x     51.19
set pcascode_x   51.19
set row1_y       8.285
set row2_y       16.195

# Row 3: NMOS cascode, main sink, CMFB sink
set ncascode_x   24.49
set sink_x       45.58
set cmfb_sink_x  62.80
set ncascode_y   27.83
set sink_y       25.83

# Straps in row 3
set fold_y       23.1
set vss_y        26.4
set drain_y      31.4

# Vertical metal3 tracks
set tail_tracks  {8 14 20 26 32}
set top_tracks   {42 45 48 56 59}
set out_tracks   {20 25 30}
set fold_track   52.0
set vbp_track    68.1
set vbpc_track   69.3
set vbnc_track   70.5
set vbn_track    71.7
set cmfb_track   72.9
set vss_track    {73.9 76.4}
set vdd_track    {77.1 79.6}

# ------------------------------------------------------------------------------
# Input pair row
# ------------------------------------------------------------------------------

place MDL  dummy  [lindex $dummy_x 0]  0
place M1A  input  [lindex $m1_x 0]     0
place M2A  input  [lindex $m2_x 0]     0
place M2B  input  [lindex $m2_x 1]     0
place M1B  input  [lindex $m1_x 1]     0
place MDR  dummy  [lindex $dummy_x 1]  0

# The pair's bodies are on tail, so it gets an n-well of its own, 1.3 um
# clear of the vdd wells that hold the dummies and rows 1 and 2.
set pair_left  [expr {[lindex $pair_x 0] - $ring_x(input)}]
set pair_right [expr {[lindex $pair_x end] + $ring_x(input)}]
set pair_top   [expr {$ring_y(input) + $well_margin}]
rect nwell [expr {$pair_left - $well_margin}] -$pair_top [expr {$pair_right + $well_margin}] $pair_top
foreach s {1 -1} {
    rect nwell [expr {$tail_x - $ring_x(source) - $well_margin}] \
        [expr {$s * ($row1_y - $ring_y(source) - $well_margin)}] \
        [expr {$source_x + $ring_x(source) + $well_margin}] \
        [expr {$s * ($row2_y + $ring_y(pcascode) + $well_margin)}]
}
foreach x $dummy_x {
    set half [expr {$ring_x(dummy) + $well_margin}]
    rect nwell [expr {$x - $half}] -$row1_y [expr {$x + $half}] $row1_y
}

# Ring bridges within the pair
foreach x [lrange $pair_x 0 end-1] {
    set left [expr {$x + $ring_x(input) + $ring_metal}]
    rect metal1 $left -2.26 [expr {$left + 0.6 - 2 * $ring_metal}] 2.26
}

# Dummies: gate, source, drain and ring on one sheet of metal1, up to row 1
foreach x $dummy_x {
    set half_x [expr {$ring_x(dummy) + $ring_metal}]
    set half_y [expr {$ring_y(dummy) + $ring_metal}]
    rect metal1 [expr {$x - $half_x}] -$half_y [expr {$x + $half_x}] $half_y
    set reach [expr {$row1_y - $ring_y(source) - $ring_metal}]
    rect metal1 [expr {$x - 0.8 * $ring_x(dummy)}] -$reach [expr {$x + 0.8 * $ring_x(dummy)}] $reach
}

# Tail strap on all input sources and the pair's rings
hwire metal2 [expr {$pair_left - 0.16}] [expr {$pair_right + 0.16}] 0 0.4
foreach x $pair_x {
    stripe_vias input $x 0 0
}
via1 $pair_left 0
via1 $pair_right 0
foreach x [lrange $pair_x 0 end-1] {
    via1 [expr {$x + $ring_x(input) + 0.3}] 0
}

# Tail to the drains of both tail halves
foreach x $tail_tracks {
    vwire metal3 $x 0.6 [expr {-$row1_y - 1.3}] [expr {$row1_y + 1.3}]
    foreach y [list [expr {-$row1_y - 1.0}] 0 [expr {$row1_y + 1.0}]] {
        via2 $x $y
    }
}

# Named for the start-up bench's probe of the tail voltage
box [um [lindex $tail_tracks 0]] 0 [um [lindex $tail_tracks 0]] 0
label tail c metal3

# ------------------------------------------------------------------------------
# Halves (s = 1 draws the P half, s = -1 its mirror image)
# ------------------------------------------------------------------------------

proc draw_half {s} {
    global width ring_x ring_y ring_metal m1_x m2_x tail_x source_x \
        pcascode_x ncascode_x sink_x cmfb_sink_x row1_y row2_y ncascode_y \
        sink_y fold_y vss_y drain_y top_tracks out_tracks fold_track \
        vbp_track vbpc_track vbnc_track vbn_track cmfb_track vss_track vdd_track

    set flip [expr {$s < 0}]
    if {$s > 0} {
        set side P
        set input_x $m2_x
        set gate inn
        set out outp
    } else {
        set side N
        set input_x $m1_x
        set gate inp
        set out outn
    }

    place MT$side   source    $tail_x       [expr {$s * $row1_y}]     $flip
    place MPS$side  source    $source_x     [expr {$s * $row1_y}]     $flip
    place MPC$side  pcascode  $pcascode_x   [expr {$s * $row2_y}]     $flip
    place MNC$side  ncascode  $ncascode_x   [expr {$s * $ncascode_y}] $flip
    place MS$side   sink      $sink_x       [expr {$s * $sink_y}]     $flip
    place MC$side   cmfbsink  $cmfb_sink_x  [expr {$s * $sink_y}]     [expr {!$flip}]

    # Ring bridges: row 1 to row 2, within rows 1 and 3
    rect metal1 [expr {$tail_x + $ring_x(source) + $ring_metal}] [expr {$s * ($row1_y - 2.9)}] \
        [expr {$source_x - $ring_x(source) - $ring_metal}] [expr {$s * ($row1_y + 2.9)}]
    rect metal1 [expr {$pcascode_x - 0.8 * $ring_x(pcascode)}] [expr {$s * ($row1_y + $ring_y(source) + $ring_metal)}] \
        [expr {$pcascode_x + 0.8 * $ring_x(pcascode)}] [expr {$s * ($row2_y - $ring_y(pcascode) - $ring_metal)}]
    set y1 [expr {$s * ($sink_y - 0.8 * $ring_y(sink))}]
    set y2 [expr {$s * ($sink_y + 0.8 * $ring_y(sink))}]
    rect metal1 [expr {$ncascode_x + $ring_x(ncascode) + $ring_metal}] $y1 \
        [expr {$sink_x - $ring_x(sink) - $ring_metal}] $y2
    rect metal1 [expr {$sink_x + $ring_x(sink) + $ring_metal}] $y1 \
        [expr {$cmfb_sink_x - $ring_x(cmfbsink) - $ring_metal}] $y2

    # Input gates straight to the left edge. Both bars run to the far end of
    # the row, so that inp and inn see the same length of wire.
    foreach x $input_x {
        set bar [gate_bar input $x [expr {$s * 2.205}] $s]
    }
    set far_end [expr {[stripe input [lindex $m1_x 1] 12] - 0.37}]
    hwire metal2 0 $far_end [lindex $bar 2] 0.32
    pin $gate 0 [expr {$s * 2.115}] 2.0 [expr {$s * 2.615}]

    # Input drains to the fold track
    set y [expr {$s * 1.2}]
    hwire metal2 [expr {[stripe input [lindex $input_x 0] 1] - 0.2}] [expr {$fold_track + 0.3}] $y 0.4
    foreach x $input_x {
        stripe_vias input $x $y 1
    }

    # Row 1 sources, body ties and vdd
    set y [expr {$s * ($row1_y - 1.6)}]
    hwire metal2 [expr {$tail_x - $ring_x(source) - 0.16}] [lindex $vdd_track 1] $y 0.6
    stripe_vias source $tail_x $y 0
    stripe_vias source $source_x $y 0
    foreach x [list [expr {$tail_x - $ring_x(source)}] [expr {$tail_x + $ring_x(source) + 0.3}] \
                    [expr {$source_x + $ring_x(source)}]] {
        via1 $x $y
    }
    for {set x [expr {[lindex $vdd_track 0] + 0.3}]} {$x < [lindex $vdd_track 1]} {set x [expr {$x + 0.6}]} {
        via2 $x $y
    }

    # Row 1 drains: tail on the left, top node on the right
    set y [expr {$s * ($row1_y + 1.0)}]
    foreach x [list $tail_x $source_x] {
        hwire metal2 [expr {[stripe source $x 1] - 0.2}] [expr {[stripe source $x 23] + 0.2}] $y 0.4
        stripe_vias source $x $y 1
    }

    # Row 1 gates on vbp
    set inner [expr {$s * ($row1_y + 3.025)}]
    set bar [gate_bar source $tail_x $inner $s]
    gate_bar source $source_x $inner $s
    hwire metal2 [lindex $bar 0] [expr {$vbp_track + 0.3}] [lindex $bar 2] 0.32
    via2 $vbp_track [lindex $bar 2]

    # Row 2 sources on the top node
    set y [expr {$s * ($row2_y - 1.5)}]
    hwire metal2 [expr {[stripe pcascode $pcascode_x 0] - 0.2}] [expr {[stripe pcascode $pcascode_x 24] + 0.2}] $y 0.4
    stripe_vias pcascode $pcascode_x $y 0
    foreach x $top_tracks {
        vwire metal3 $x 0.6 [expr {$s * ($row1_y + 0.7)}] [expr {$s * ($row2_y - 1.2)}]
        via2 $x [expr {$s * ($row1_y + 1.0)}]
        via2 $x $y
    }

    # Output line across the whole cell, pinned at both edges
    set y [expr {$s * ($row2_y + 1.0)}]
    hwire metal2 0 $width $y 0.5
    stripe_vias pcascode $pcascode_x $y 1
    pin $out 0 [expr {$y - 0.25}] 2.0 [expr {$y + 0.25}]
    pin $out [expr {$width - 2.0}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    set out_y $y

    # Row 2 gates on vbpc
    set bar [gate_bar pcascode $pcascode_x [expr {$s * ($row2_y + 3.025)}] $s]
    hwire metal2 [lindex $bar 0] [expr {$vbpc_track + 0.3}] [lindex $bar 2] 0.32
    via2 $vbpc_track [lindex $bar 2]

    # Row 3 fold node: cascode sources, sink drains
    set y [expr {$s * $fold_y}]
    hwire metal2 [expr {[stripe ncascode $ncascode_x 0] - 0.2}] [expr {[stripe cmfbsink $cmfb_sink_x 6] + 0.2}] $y 0.4
    stripe_vias ncascode $ncascode_x $y 0
    stripe_vias sink $sink_x $y 1
    stripe_vias cmfbsink $cmfb_sink_x $y 1
    vwire metal3 $fold_track 0.6 [expr {$s * 0.9}] [expr {$y + $s * 0.3}]
    via2 $fold_track [expr {$s * 1.2}]
    via2 $fold_track $y

    # Row 3 sink sources, body ties and vss
    set y [expr {$s * $vss_y}]
    hwire metal2 [expr {$sink_x - $ring_x(sink) - 0.46}] [lindex $vss_track 1] $y 0.6
    stripe_vias sink $sink_x $y 0
    stripe_vias cmfbsink $cmfb_sink_x $y 0
    foreach x [list [expr {$sink_x - $ring_x(sink) - 0.3}] [expr {$sink_x + $ring_x(sink) + 0.3}] \
                    [expr {$cmfb_sink_x + $ring_x(cmfbsink)}]] {
        via1 $x $y
    }
    for {set x [expr {[lindex $vss_track 0] + 0.35}]} {$x < [lindex $vss_track 1]} {set x [expr {$x + 0.6}]} {
        via2 $x $y
    }

    # Row 3 cascode drains down to the output line
    set y [expr {$s * $drain_y}]
    hwire metal2 [expr {[stripe ncascode $ncascode_x 1] - 0.2}] [expr {[stripe ncascode $ncascode_x 11] + 0.2}] $y 0.4
    stripe_vias ncascode $ncascode_x $y 1
    foreach x $out_tracks {
        vwire metal3 $x 0.6 [expr {$out_y - $s * 0.3}] [expr {$y + $s * 0.3}]
        via2 $x $out_y
        via2 $x $y
    }

    # Row 3 gates: vbn, cmfb (contacts facing the axis) and vbnc
    set bar [gate_bar sink $sink_x [expr {$s * ($sink_y + 4.005)}] $s]
    hwire metal2 [lindex $bar 0] [expr {$vbn_track + 0.3}] [lindex $bar 2] 0.32
    via2 $vbn_track [lindex $bar 2]
    set bar [gate_bar cmfbsink $cmfb_sink_x [expr {$s * ($sink_y - 4.005)}] [expr {-$s}]]
    hwire metal2 [lindex $bar 0] [expr {$cmfb_track + 0.3}] [lindex $bar 2] 0.32
    via2 $cmfb_track [lindex $bar 2]
    set bar [gate_bar ncascode $ncascode_x [expr {$s * ($ncascode_y + 6.005)}] $s]
    hwire metal2 [lindex $bar 0] [expr {$vbnc_track + 0.3}] [lindex $bar 2] 0.32
    via2 $vbnc_track [lindex $bar 2]
}

draw_half 1
draw_half -1

# ------------------------------------------------------------------------------
# Guard ring (vss)
# ------------------------------------------------------------------------------

# Tap 1.2 um wide, 0.3 um in from the cell edge
set x1 0.3
set x2 [expr {$width - 0.3}]
set y2 [expr {$half_height - 0.3}]
foreach {left bottom right top} [list \
        $x1 -$y2 [expr {$x1 + 1.2}] $y2      [expr {$x2 - 1.2}] -$y2 $x2 $y2 \
        $x1 [expr {$y2 - 1.2}] $x2 $y2       $x1 -$y2 $x2 [expr {-$y2 + 1.2}]] {
    foreach layer {psd locali metal1} {
        rect $layer $left $bottom $right $top
    }
    rect psc  [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
    rect mcon [expr {$left + 0.3}] [expr {$bottom + 0.3}] [expr {$right - 0.3}] [expr {$top - 0.3}]
}

# ------------------------------------------------------------------------------
# Bias, supply and cmfb tracks
# ------------------------------------------------------------------------------

set bottom [expr {-$half_height + 1.0}]
vwire metal3 $vbp_track   0.5  $bottom                      [expr {$row1_y + 3.485}]
vwire metal3 $vbpc_track  0.5  $bottom                      [expr {$row2_y + 3.485}]
vwire metal3 $vbnc_track  0.5  $bottom                      [expr {$ncascode_y + 6.465}]
vwire metal3 $vbn_track   0.5  $bottom                      [expr {$sink_y + 4.465}]
vwire metal3 $cmfb_track  0.5  [expr {-$sink_y + 3.865}]    [expr {$sink_y - 3.865}]
rect metal3 [lindex $vss_track 0] $bottom [lindex $vss_track 1] [expr {-$bottom}]
rect metal3 [lindex $vdd_track 0] [expr {-$row1_y + 0.9}] [lindex $vdd_track 1] [expr {-$bottom}]

# vss ties to the guard ring, clear of the 1 um edge keep-out
set y [expr {$half_height - 1.3}]
foreach s {1 -1} {
    rect metal2 [lindex $vss_track 0] [expr {$s * ($y - 0.2)}] [lindex $vss_track 1] [expr {$s * ($y + 0.2)}]
    foreach dx {0.3 1.5} {
        via1 [expr {[lindex $vss_track 0] + $dx}] [expr {$s * $y}]
        via2 [expr {[lindex $vss_track 0] + $dx + 0.6}] [expr {$s * $y}]
    }
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

set edge [expr {-$half_height + 1.6}]
foreach {name x} [list vbp $vbp_track vbpc $vbpc_track vbnc $vbnc_track vbn $vbn_track] {
    pin $name [expr {$x - 0.25}] -$half_height [expr {$x + 0.25}] $edge
    via2 $x [expr {$edge - 0.3}]
}

rect metal2 [expr {$cmfb_track - 0.3}] -0.25 $width 0.25
via2 $cmfb_track 0
pin cmfb [expr {$width - 2.0}] -0.25 $width 0.25

pin vdd [lindex $vdd_track 0] [expr {-$edge}] [lindex $vdd_track 1] $half_height
for {set x [expr {[lindex $vdd_track 0] + 0.3}]} {$x < [lindex $vdd_track 1]} {set x [expr {$x + 0.6}]} {
    via2 $x [expr {-$edge + 0.3}]
}

pin vss [lindex $vss_track 0] -$half_height [lindex $vss_track 1] $edge

property FIXED_BBOX "0 [um -$half_height] [um $width] [um $half_height]"

save natif_ota
writeall force
quit -noprompt
