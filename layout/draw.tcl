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
