# Comparator core layout
#
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# The GDS goes to $env(CORE_GDS) (default build/gds/core_magic.gds).

# Snap to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Horizontal and vertical wires, centred on the given line
proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# One via between metal n and n+1, with end caps on both metals
proc via {n x y} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    if {$n == 5} {
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    if {$n == 6} {
        rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        return
    }
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal lo up to metal hi at one point
proc stack {lo hi x y} {
    for {set n $lo} {$n < $hi} {incr n} {
        via $n $x $y
    }
}

# Port label on a shape of the top cell
proc pin {name layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Place a kit device with its origin at x, y
proc device {name gencell x y args} {
    set cell [magic::gencell_makecell sg13g2::$gencell {*}$args]
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    identify $name
    return $cell
}

cellname create core
load core

# ---------------------------------------------------------------------------
# Sampling capacitors CP and CN: unit cap_cmim in one row, ABBAABBA, with a
# ring of shorted dummies on the kit's 9.4 um by 12.6 um pitch
set unit 7.65
set pitch_x 9.4
set pitch_y 12.6
set array_x0 [expr {$array_left + 7.0}]
set array_y0 [expr {$array_bottom + 7.0}]
set pattern {D D D D D D D D D D  D A B B A A B B A D  D D D D D D D D D D}

proc unit_x {column} {
    global array_x0 pitch_x
    return [expr {$array_x0 + $column * $pitch_x}]
}
proc unit_y {row} {
    global array_y0 pitch_y
    return [expr {$array_y0 + $row * $pitch_y}]
}

# Place the units
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        set kind [lindex $pattern [expr {$row * 10 + $column}]]
        device C${kind}_${row}_$column cap_cmim [unit_x $column] [unit_y $row] w $unit l $unit
    }
}

set x_mid [expr {([unit_x 4] + [unit_x 5]) / 2.0}]
set y_upper [expr {[unit_y 1] + $pitch_y / 2.0}]
set y_lower [expr {[unit_y 1] - $pitch_y / 2.0}]

# Top plates (TopMetal1) on buses in the channels: CP (A) up to GP, CN (B) down to GN
hwire metal6 $y_upper [expr {[unit_x 1] - 1.0}] [expr {[unit_x 8] + 1.0}] 1.8
hwire metal6 $y_lower [expr {[unit_x 2] - 1.0}] [expr {[unit_x 7] + 1.0}] 1.8
hwire metal5 $y_upper [expr {[unit_x 1] - 0.5}] [expr {[unit_x 8] + 0.5}] 1.0
hwire metal5 $y_lower [expr {[unit_x 2] - 0.5}] [expr {[unit_x 7] + 0.5}] 1.0
for {set column 1} {$column < 9} {incr column} {
    set x [unit_x $column]
    set y [unit_y 1]
    if {[lindex $pattern [expr {10 + $column}]] eq "A"} {
        rect metal6 [expr {$x - 1.0}] [expr {$y + 3.5}] [expr {$x + 1.0}] $y_upper
        rect metal5 [expr {$x - 0.5}] [expr {$y + 4.3}] [expr {$x + 0.5}] $y_upper
    } else {
        rect metal6 [expr {$x - 1.0}] $y_lower [expr {$x + 1.0}] [expr {$y - 3.5}]
        rect metal5 [expr {$x - 0.5}] $y_lower [expr {$x + 0.5}] [expr {$y - 4.3}]
    }
}

# Dummies: each top plate tied to its own bottom plate through a TopVia1
# beside the cap, all top plates on a TopMetal1 ring that goes to VSS
proc dummy_tie {x y dx dy} {
    # dx, dy: unit vector pointing away from the array
    set reach [expr {3.625 + 1.17 + 0.31}]
    set vx [expr {$x + $dx * $reach}]
    set vy [expr {$y + $dy * $reach}]
    if {$dx == 0} {
        rect metal5 [expr {$x - 0.6}] [expr {$y + $dy * 4.3}] [expr {$x + 0.6}] [expr {$vy + $dy * 0.5}]
        rect metal6 [expr {$x - 1.0}] [expr {$y + $dy * 3.5}] [expr {$x + 1.0}] [expr {$y + $dy * 7.0}]
    } else {
        rect metal5 [expr {$x + $dx * 4.3}] [expr {$y - 0.6}] [expr {$vx + $dx * 0.5}] [expr {$y + 0.6}]
        rect metal6 [expr {$x + $dx * 3.5}] [expr {$y - 1.0}] [expr {$x + $dx * 7.0}] [expr {$y + 1.0}]
    }
    via 5 $vx $vy
}
for {set column 0} {$column < 10} {incr column} {
    dummy_tie [unit_x $column] [unit_y 0] 0 -1
    dummy_tie [unit_x $column] [unit_y 2] 0 1
}
dummy_tie [unit_x 0] [unit_y 1] -1 0
dummy_tie [unit_x 9] [unit_y 1] 1 0

set ring_left [expr {[unit_x 0] - 7.0}]
set ring_right [expr {[unit_x 9] + 7.0}]
set ring_bottom [expr {[unit_y 0] - 7.0}]
set ring_top [expr {[unit_y 2] + 7.0}]
set ring_width 1.675
rect metal6 $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]
rect metal6 $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top
rect metal6 $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top
rect metal6 [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top

# Bring GP and GN out on TopMetal2 and BP and BN on Metal4, below the array
set x_gp [unit_x 4]
set x_gn [unit_x 5]
set x_bp [expr {$x_mid - 0.5}]
set x_bn [expr {$x_mid + 0.5}]
via 6 $x_gp $y_upper
via 6 $x_gn $y_lower
via 4 $x_bp $y_upper
via 4 $x_bn $y_lower
set y_exit [expr {$ring_bottom - 2.0}]
vwire metal7 $x_gp $y_upper $y_exit 2.0
vwire metal7 $x_gn $y_lower $y_exit 2.0
vwire metal4 $x_bp $y_upper $y_exit
vwire metal4 $x_bn $y_lower $y_exit
