# Comparator core layout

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
        if {$n > $lo && $n < 5} {
            # A landing pad alone would be under the minimum area
            rect metal$n [expr {$x - 0.145}] [expr {$y - 0.26}] [expr {$x + 0.145}] [expr {$y + 0.26}]
        }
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

# Label position of a placed instance's terminal, as {x y}
proc where {instance label} {
    findlabel $instance/$label
    set corners [box values]
    return [list [lindex $corners 0] [lindex $corners 1]]
}

# MOS device (one finger) with its diffusion centred on x, yc; records the
# left and right strips and the gate pad in the array "at"
proc mos {name gencell x yc args} {
    global at
    device $name $gencell $x $yc {*}$args
    set shift [expr {$yc - [lindex [where $name D] 1]}]
    if {abs($shift) > 0.001} {
        select cell $name
        if {$shift > 0} {move n [g $shift]um} else {move s [g [expr {-$shift}]]um}
    }
    set at($name,left) [where $name D]
    set at($name,right) [where $name S]
    set at($name,gate) [where $name G]
    select clear
}

proc x_of {name terminal} {
    global at
    return [lindex $at($name,$terminal) 0]
}
proc y_of {name terminal} {
    global at
    return [lindex $at($name,$terminal) 1]
}

cellname create core
load core

# ---------------------------------------------------------------------------
# Sampling capacitors CP and CN: unit cap_cmim in one row, ABBABAAB, with a
# ring of shorted dummies on a 9.4 um by 13.6 um pitch. The row
# keeps one centroid and ends in one unit of each, so that CP and CN each
# have one dummy beside them.
set unit 7.65
set pitch_x 9.4
set pitch_y 13.6
set array_left 0.0
set array_bottom 45.0
set array_x0 [expr {$array_left + 7.0}]
set array_y0 [expr {$array_bottom + 7.0}]
set pattern {D D D D D D D D D D  D A B B A B A A B D  D D D D D D D D D D}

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

# Buses sit nearer the dummies than the active row, which keeps GP off CN's
# top plates and GN off CP's
set y_upper [expr {[unit_y 2] - 3.625 - 2.65}]
set y_lower [expr {[unit_y 0] + 3.625 + 2.65}]

# Top plates (TopMetal1) on buses in the channels: CP (A) up to GP, CN (B) down to GN
foreach kind {A B} y [list $y_upper $y_lower] {
    set units [lsearch -all [lrange $pattern 10 19] $kind]
    set x1 [unit_x [lindex $units 0]]
    set x2 [unit_x [lindex $units end]]
    hwire metal6 $y [expr {$x1 - 1.0}] [expr {$x2 + 1.0}] 1.64
    hwire metal5 $y [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] 1.0
}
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

# Bring GP and GN out on TopMetal2 and BP and BN on Metal4, below the array.
# GN's and BN's lines start at the upper bus as GP's and BP's do, so that
# each pair of lines crosses the other's bus and lies alike over the units.
set x_gp [unit_x 4]
set x_gn [unit_x 5]
set x_bp [expr {$x_mid - 0.5}]
set x_bn [expr {$x_mid + 0.5}]
via 6 $x_gp $y_upper
via 6 $x_gn $y_lower
via 4 $x_bp $y_upper
via 4 $x_bn $y_lower
set y_exit [expr {$ring_bottom - 3.0}]
vwire metal7 $x_gp $y_upper $y_exit 2.0
vwire metal7 $x_gn $y_upper $y_exit 2.0
vwire metal4 $x_bp $y_upper $y_exit
vwire metal4 $x_bn $y_upper $y_exit

# ---------------------------------------------------------------------------
# Switch strip below the array: transmission-gate columns, PMOS row on top
# (gate pads up), NMOS row below (gate pads down); each column's two strips
# run straight through the gap and meet their nets on Metal3 tracks
set strip_pitch 1.6
set y0 [expr {$array_bottom - 17.3}]
set yPb [expr {$y0 + 3.4}]

# Columns: PMOS name width gate, NMOS name width gate, left net, right net
set columns {
    {sM1  4 AZAB sM2  1   AZA  VTH  BP}
    {sM9  2 AZA  sM10 0.5 AZAB BP   BP}
    {sM3  4 CMPB sM4  1   CMP  VSIG BP}
    {sM11 2 CMP  sM12 0.5 CMPB BP   BP}
    {pM8  4 FIXB pM9  1   FIX  VFIX GP}
    {fM16 2 FB   fM17 0.5 FBB  GP   GP}
    {fM4  4 FBB  fM5  1   FB   ON   GP}
    {fM6  4 FBB  fM7  1   FB   GN   OP}
    {fM18 2 FB   fM19 0.5 FBB  GN   GN}
    {pM10 4 FIXB pM11 1   FIX  GN   VFIX}
    {sM13 2 AZA  sM14 0.5 AZAB BN   BN}
    {sM5  4 AZAB sM6  1   AZA  BN   VSIG}
    {sM15 2 CMP  sM16 0.5 CMPB BN   BN}
    {sM7  4 CMPB sM8  1   CMP  BN   VTH}
}

# Metal3 tracks: gap between the rows, above the PMOS row, below the NMOS row
foreach {net k} {VTH 0 VSIG 1 BP 2 BN 2 GP 3 GN 3 ON 4 OP 4 VFIX 5} {
    set gap_track($net) [expr {$y0 + 0.45 + 0.5 * $k}]
}
foreach {net k} {AZA 0 AZAB 1 CMP 2 CMPB 3 FB 4 FBB 5 FIXB 6} {
    set top_track($net) [expr {$yPb + 8.8 - 0.5 * $k}]
}
foreach {net k} {AZA 0 AZAB 1 CMP 2 CMPB 3 FB 4 FBB 5 FIX 6} {
    set bottom_track($net) [expr {$y0 - 2.2 - 0.5 * $k}]
}

# Extent of every track, widened as vias land on it
proc reach {table net x} {
    global span
    set key $table,$net
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    } else {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

set strip_left [expr {$x_mid - 6.5 * $strip_pitch}]
set index 0
foreach column $columns {
    lassign $column pname pwidth pgate nname nwidth ngate left right
    set x [expr {$strip_left + $index * $strip_pitch}]
    mos $pname sg13_lv_pmos $x [expr {$yPb + $pwidth / 2.0}] w $pwidth l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0
    # The kit's generator puts the gate via too close to the strips' vias on
    # a 0.5 um device, so that gate gets a Metal1 tail and its own via below
    if {$nwidth < 1} {set gatevia 0} else {set gatevia 100}
    mos $nname sg13_lv_nmos $x [expr {$y0 - $nwidth / 2.0}] w $nwidth l 0.13 nf 1 guard 0 topc 0 botc 1 viagate $gatevia viasrc 0 viadrn 0
    if {!$gatevia} {
        set at($nname,gate) [list [x_of $nname gate] [expr {$y0 - 1.18}]]
        rect metal1 [expr {$x - 0.1}] [expr {$y0 - 1.18}] [expr {$x + 0.1}] [expr {$y0 - 0.72}]
        via 1 $x [expr {$y0 - 1.18}]
    }

    # Strips through the gap on Metal2, from a via at each strip's inner end,
    # each to its net's track
    foreach side {left right} net [list $left $right] {
        set xs [x_of $pname $side]
        via 1 $xs [expr {$yPb + 0.2}]
        via 1 $xs [expr {$y0 - 0.2}]
        vwire metal2 $xs [expr {$y0 - 0.2}] [expr {$yPb + 0.2}]
        via 2 $xs $gap_track($net)
        reach gap $net $xs
    }

    # Gate pads out to the phase tracks
    vwire metal2 [x_of $pname gate] [y_of $pname gate] $top_track($pgate)
    via 2 [x_of $pname gate] $top_track($pgate)
    reach top $pgate [x_of $pname gate]
    vwire metal2 [x_of $nname gate] [y_of $nname gate] $bottom_track($ngate)
    via 2 [x_of $nname gate] $bottom_track($ngate)
    reach bottom $ngate [x_of $nname gate]
    incr index
}
set strip_right [expr {$strip_left + 13 * $strip_pitch}]

# Well and body ties of the strip: ntap (VDDA) above the PMOS row, ptap (VSS) below the NMOS row
proc tap_strip {kind x1 x2 y} {
    # Diffusion 0.36 um tall centred on y, contacts and Metal1 along it
    if {$kind eq "n"} {set diffusion nsd; set contact nsc} else {set diffusion psd; set contact psc}
    rect $diffusion $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}
set strip_ntap [expr {$yPb + 4.98}]
set strip_ptap [expr {$y0 - 1.67}]
tap_strip n [expr {$strip_left - 0.6}] [expr {$strip_right + 0.6}] $strip_ntap
tap_strip p [expr {$strip_left - 0.6}] [expr {$strip_right + 0.6}] $strip_ptap
rect nwell [expr {$strip_left - 0.9}] [expr {$yPb - 0.31}] [expr {$strip_right + 0.9}] [expr {$strip_ntap + 0.42}]

# Tracks, drawn once every via is known
proc draw_tracks {table} {
    global span ${table}_track
    foreach key [array names span $table,*] {
        set net [lindex [split $key ,] 1]
        lassign $span($key) low high
        hwire metal3 [set ${table}_track($net)] $low $high
    }
}

# ---------------------------------------------------------------------------
# Phase drivers, left of the strip on VDDD: per phase two inverters to X,
# an always-on transmission gate and an inverter to XB; PMOS gate pads face
# the NMOS ones, and each inverter's gates share one Metal2 line
set yNd [expr {$y0 + 0.3}]
set yPd [expr {$yNd + 2.4}]
set drivers_left 8.9
set driver_pitch 6.9
set vss_rail_drivers [expr {$yNd - 1.6}]
set vddd_rail [expr {$yPd + 2.6}]

proc inverter {name x pwidth nwidth} {
    global yNd yPd vss_rail_drivers vddd_rail
    mos ${name}p sg13_lv_pmos $x [expr {$yPd + $pwidth / 2.0}] w $pwidth l 0.13 nf 1 guard 0 topc 0 botc 1
    gate_down_nmos ${name}n $x $nwidth

    # Gates, output, sources to the rails
    vwire metal2 $x [y_of ${name}p gate] [y_of ${name}n gate]

    # Output on Metal3, held 0.75 um right of the gate line so that a via
    # can land on that line
    set xr [x_of ${name}p right]
    set xo [expr {$x + 0.75}]
    foreach device [list ${name}p ${name}n] {
        via 2 $xr [y_of $device right]
        hwire metal3 [y_of $device right] $xr $xo
    }
    vwire metal3 $xo [y_of ${name}n right] [y_of ${name}p right]
    set xs [x_of ${name}p left]
    rect metal1 [expr {$xs - 0.13}] [y_of ${name}p left] [expr {$xs + 0.13}] $vddd_rail
    rect metal1 [expr {$xs - 0.13}] $vss_rail_drivers [expr {$xs + 0.13}] [y_of ${name}n left]
}

# NMOS of the drivers, gate pad up; a 0.5 um device gets its gate via above the pad
proc gate_down_nmos {name x width} {
    global at yNd
    if {$width < 1} {set gatevia 0} else {set gatevia 100}
    mos $name sg13_lv_nmos $x [expr {$yNd - $width / 2.0}] w $width l 0.13 nf 1 guard 0 topc 1 botc 0 viagate $gatevia
    if {!$gatevia} {
        rect metal1 [expr {$x - 0.1}] [expr {$yNd + 0.22}] [expr {$x + 0.1}] [expr {$yNd + 0.68}]
        via 1 $x [expr {$yNd + 0.68}]
        set at($name,gate) [list $x [expr {$yNd + 0.68}]]

        # Lengthen the short strips to the minimum Metal2 area
        foreach side {left right} {
            vwire metal2 [x_of $name $side] [expr {$yNd - 0.7}] [expr {$yNd - 0.13}]
        }
    }
}

set phases {FB FIX AZA CMP}
set index 0
foreach phase $phases {
    set x1 [expr {$drivers_left + $index * $driver_pitch}]
    set x2 [expr {$x1 + 1.4}]
    set x3 [expr {$x1 + 3.3}]
    set x4 [expr {$x1 + 5.3}]
    inverter d${phase}1 $x1 1 0.5
    inverter d${phase}2 $x2 2 1
    inverter d${phase}4 $x4 2 1

    # First inverter into the second
    set y [expr {$yNd + 1.2}]
    hwire metal3 $y [expr {$x1 + 0.75}] $x2
    via 2 $x2 $y

    # Always-on transmission gate, its NMOS set 0.8 um right of its PMOS so
    # that each gate line passes beside the other device
    set xn [expr {$x3 + 0.8}]
    mos d${phase}3p sg13_lv_pmos $x3 [expr {$yPd + 0.5}] w 1 l 0.13 nf 1 guard 0 topc 0 botc 1
    gate_down_nmos d${phase}3n $xn 0.5
    vwire metal2 $x3 [y_of d${phase}3p gate] $vss_rail_drivers
    via 1 $x3 $vss_rail_drivers
    vwire metal2 $xn [y_of d${phase}3n gate] $vddd_rail
    via 1 $xn $vddd_rail
    set ya [expr {$yNd + 0.7}]
    set yb [expr {$yNd + 1.95}]
    foreach side {left right} yjog [list $ya $yb] {
        set xp [x_of d${phase}3p $side]
        set xq [x_of d${phase}3n $side]
        via 2 $xp [y_of d${phase}3p $side]
        via 2 $xq [y_of d${phase}3n $side]
        vwire metal3 $xp [y_of d${phase}3p $side] $yjog
        hwire metal3 $yjog $xp $xq
        vwire metal3 $xq $yjog [y_of d${phase}3n $side]
    }

    # Gate's output into the last inverter
    hwire metal3 $ya [x_of d${phase}3n right] $x4
    via 2 $x4 $ya

    # Input on Metal1 from the first inverter's gate line to the gate's left side
    set ym [expr {$yNd + 1.45}]
    set xin [expr {$x3 - 0.55}]
    hwire metal1 $ym $x1 $xin
    via 1 $x1 $ym
    stack 1 3 $xin $ym
    hwire metal3 $ym $xin [x_of d${phase}3p left] 0.29
    set input($phase) [list [expr {($x1 + $xin) / 2.0}] $ym]
    set output($phase) [expr {$x2 + 0.75}]
    set output(${phase}B) [expr {$x4 + 0.75}]
    incr index
}
set drivers_right [expr {$drivers_left + 3 * $driver_pitch + 6.0}]
tap_strip p [expr {$drivers_left - 0.8}] $drivers_right $vss_rail_drivers
tap_strip n [expr {$drivers_left - 0.8}] $drivers_right $vddd_rail
rect nwell [expr {$drivers_left - 1.1}] [expr {$yPd - 0.31}] [expr {$drivers_right + 0.3}] [expr {$vddd_rail + 0.42}]

# Risers from the drivers to the strip's phase tracks; CMP also runs on
# past the loads, where the latch takes it
reach bottom CMP [expr {$strip_right + 6.6}]
set y_out [expr {$yNd + 1.2}]
foreach net {FB FBB FIX FIXB AZA AZAB CMP CMPB} {
    set x $output($net)
    via 3 $x $y_out
    set ends [list $y_out]
    foreach table {top bottom} {
        if {[info exists ${table}_track($net)] && [info exists span($table,$net)]} {
            set y [set ${table}_track($net)]
            via 3 $x $y
            reach $table $net $x
            lappend ends $y
        }
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}

# ---------------------------------------------------------------------------
# Preamp rows below the strip, both with gate pads up and strips down:
# the input pair row (ABBAABBA with dummies, clamps and the replica device)
# and the mirror row of 2/1 um units
# Strips stay on Metal1 down to their tracks: Metal2 over them would double
# the coupling between drain and source
proc hang {name gencell x ytop width length gate left right gates strips} {
    global ${gates}_track ${strips}_track
    if {$width < 1} {set gatevia 0} else {set gatevia 100}
    mos $name $gencell $x [expr {$ytop - $width / 2.0}] w $width l $length nf 1 guard 0 topc 1 botc 0 viagate $gatevia viasrc 0 viadrn 0
    set xg [x_of $name gate]
    set yg [y_of $name gate]
    if {!$gatevia} {
        # Gate via of its own above the pad, as in the drivers
        rect metal1 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] [expr {$yg + 0.46}]
        set yg [expr {$yg + 0.46}]
        via 1 $xg $yg
    }
    set yt [set ${gates}_track($gate)]
    vwire metal2 $xg $yg $yt
    via 2 $xg $yt
    reach $gates $gate $xg
    foreach side {left right} net [list $left $right] {
        set xs [x_of $name $side]
        set ys [set ${strips}_track($net)]
        # Stop the stub at the strip's centre, short of a small device's gate pad
        set yd [y_of $name $side]
        rect metal1 [expr {$xs - 0.13}] [expr {$ys - 0.13}] [expr {$xs + 0.13}] $yd
        stack 1 3 $xs $ys
        reach $strips $net $xs
    }
}

set y_pair [expr {$y0 - 8.9}]
set y_mirror [expr {$y0 - 22.6}]

# GP and GN lie side by side between two VSS lines, the upper one a shield
# from the phase tracks above. GN lies above GP, the order that leaves the
# two gates' extracted loads closest.
foreach {net k} {VSS_UPPER 0 GN 1 GP 2 VSS 3 VFIX 4} {
    set c1_track($net) [expr {$y0 - 5.7 - 0.5 * $k}]
}

# Along the pair, ON and OP lie between TAIL lines, one above, one between
# and one below them; past the pair, VSS lines continue the outer two
foreach {net k} {TAIL 0 ON 1 TAIL_MIDDLE 2 OP 3 TAIL_LOWER 4 VSS 5 VFIX 6 RTAIL 7 VBN 8 IBIAS 9 VDDA 10} {
    set c2_track($net) [expr {$y_pair - 6.5 - 0.5 * $k}]
}
set c2_track(VSS_UPPER) $c2_track(TAIL)
set c2_track(VSS_LOWER) $c2_track(TAIL_LOWER)
foreach {net k} {VSS 0 TAIL 1 RTAIL 2 IBIAS 3 LT 4} {
    set c3_track($net) [expr {$y_mirror - 3.3 - 0.5 * $k}]
}

# Input pair: A is the GP half (drain ON), B the GN half (drain OP). Units
# alternate in direction, so that each drain strip faces the next unit's
# drain and each tail strip the next unit's tail, the same for ON as for OP.
set pair_pitch 1.4
set pair {
    {pM14 clamp        1 0.13 GP  GP  GN}
    {pD1  sg13_lv_nmos 6 0.2  VSS VSS VSS}
    {pM1a sg13_lv_nmos 6 0.2  GP  TAIL ON}
    {pM2a sg13_lv_nmos 6 0.2  GN  OP  TAIL}
    {pM2b sg13_lv_nmos 6 0.2  GN  TAIL OP}
    {pM1b sg13_lv_nmos 6 0.2  GP  ON  TAIL}
    {pM1c sg13_lv_nmos 6 0.2  GP  TAIL ON}
    {pM2c sg13_lv_nmos 6 0.2  GN  OP  TAIL}
    {pM2d sg13_lv_nmos 6 0.2  GN  TAIL OP}
    {pM1d sg13_lv_nmos 6 0.2  GP  ON  TAIL}
    {pD2  sg13_lv_nmos 6 0.2  VSS VSS VSS}
    {pM15 clamp        1 0.13 GN  GP  GN}
    {pM12 sg13_lv_nmos 6 0.2  VFIX VFIX RTAIL}
}
# A clamp's gate pad faces down and is tied to its own drain on Metal1, so
# both its strips go up to the GP and GN tracks and none comes down to C2.
# The two clamps are mirror images, each drain on the outer side.
proc clamp {name x ytop width gate left right} {
    global c1_track
    mos $name sg13_lv_nmos $x [expr {$ytop - $width / 2.0}] w $width l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 0
    if {$left eq $gate} {set xd [x_of $name left]} else {set xd [x_of $name right]}
    rect metal1 [expr {$xd - 0.13}] [expr {[y_of $name gate] - 0.105}] [expr {$xd + 0.13}] [expr {$ytop - $width + 0.1}]
    foreach side {left right} net [list $left $right] {
        set xs [x_of $name $side]
        vwire metal2 $xs [y_of $name $side] $c1_track($net)
        via 2 $xs $c1_track($net)
        reach c1 $net $xs
    }
}

set index -2
foreach device $pair {
    lassign $device name gencell width length gate left right
    set x [expr {$x_mid + ($index - 3.5) * $pair_pitch}]
    if {$gencell eq "clamp"} {
        clamp $name $x $y_pair $width $gate $left $right
    } else {
        hang $name $gencell $x $y_pair $width $length $gate $left $right c1 c2
    }
    incr index
}
set pair_left [expr {$x_mid - 5.5 * $pair_pitch - 0.8}]
set pair_right [expr {$x_mid + 6.5 * $pair_pitch + 0.8}]
tap_strip p $pair_left $pair_right [expr {$y_pair + 0.9}]

# Run ON's strips on past their track as far as OP's, so that both outputs
# have the same length of Metal1 over the substrate
foreach device $pair {
    lassign $device name gencell width length gate left right
    foreach side {left right} net [list $left $right] {
        if {$net eq "ON"} {
            set xs [x_of $name $side]
            rect metal1 [expr {$xs - 0.13}] [expr {$c2_track(OP) - 0.13}] [expr {$xs + 0.13}] $c2_track(ON)
        }
    }
}

# Gate limit beside the clamps, mirrored about the pair's centre so that GP
# and GN get the same wiring. Each PMOS has its middle strip on its own gate
# node and its outer strips on VSS, its gate pads down to VFIX, and a well
# tap of its own below the pads, taken outward to VDDA
proc limit {name x ytop node outward} {
    global c1_track c2_track
    set oy [expr {$ytop - 2.095}]
    device $name sg13_lv_pmos $x $oy w 4 l 0.13 nf 2 guard 0 topc 0 botc 1 viasrc 0 viadrn 0

    # Strips up to the gate node and VSS tracks
    foreach dx {-0.51 0 0.51} {
        set xs [expr {$x + $dx}]
        if {$dx == 0} {set net $node} else {set net VSS}
        via 1 $xs [expr {$oy + 1.88}]
        vwire metal2 $xs [expr {$oy + 1.88}] $c1_track($net)
        via 2 $xs $c1_track($net)
        reach c1 $net $xs
    }

    # The generator leaves one gate pad per finger, 0.08 um apart; join them
    rect metal1 [expr {$x - 0.47}] [expr {$oy - 2.23}] [expr {$x + 0.47}] [expr {$oy - 2.02}]
    rect metal2 [expr {$x - 0.355}] [expr {$oy - 2.27}] [expr {$x + 0.355}] [expr {$oy - 1.98}]
    vwire metal2 $x [expr {$oy - 2.1}] $c2_track(VFIX)
    via 2 $x $c2_track(VFIX)
    reach c2 VFIX $x

    # Well tap
    set y_tap [expr {$ytop - 5.0}]
    tap_strip n [expr {$x - 0.6}] [expr {$x + 0.6}] $y_tap
    rect nwell [expr {$x - 0.97}] [expr {$y_tap - 0.42}] [expr {$x + 0.97}] $oy
    set xv [expr {$x + 0.5 * $outward}]
    via 1 $xv $y_tap
    vwire metal2 $xv $y_tap $c2_track(VDDA)
    via 2 $xv $c2_track(VDDA)
    reach c2 VDDA $xv
}
limit gM1 [expr {$x_mid - 10.9}] $y_pair GP -1
limit gM2 [expr {$x_mid + 10.9}] $y_pair GN 1

# Mirror: bias diode, tail units, replica tail and MOS decaps, all 2/1 um
# units sharing one gate line VBN
set mirror_pitch 2.0
set mirror {
    {mD1  sg13_lv_nmos 2 1 VSS   VSS   VSS}
    {bM1  sg13_lv_nmos 2 1 IBIAS IBIAS VSS}
    {pM3a sg13_lv_nmos 2 1 VBN   TAIL  VSS}
    {pM3b sg13_lv_nmos 2 1 VBN   TAIL  VSS}
    {pM3c sg13_lv_nmos 2 1 VBN   TAIL  VSS}
    {pM3d sg13_lv_nmos 2 1 VBN   TAIL  VSS}
    {pM3e sg13_lv_nmos 2 1 VBN   TAIL  VSS}
    {pM3f sg13_lv_nmos 2 1 VBN   TAIL  VSS}
    {pM3g sg13_lv_nmos 2 1 VBN   TAIL  VSS}
    {pM13 sg13_lv_nmos 2 1 VBN   RTAIL VSS}
    {mD2  sg13_lv_nmos 2 1 VSS   VSS   VSS}
}
set index 0
foreach device $mirror {
    lassign $device name gencell width length gate left right
    hang $name $gencell [expr {$x_mid + ($index - 5) * $mirror_pitch}] $y_mirror $width $length $gate $left $right c2 c3
    incr index
}
set mirror_left [expr {$x_mid - 5 * $mirror_pitch - 1.2}]
set mirror_right [expr {$x_mid + 5 * $mirror_pitch + 1.2}]
tap_strip p $mirror_left $mirror_right [expr {$y_mirror + 1.0}]

# Bias decaps beside the mirror: VBN to VSS, VDDA to VSS
hang bM2 sg13_lv_nmos [expr {$x_mid - 14.4}] $y_mirror 4 4 VBN VSS VSS c2 c3
hang bM3 sg13_lv_nmos [expr {$x_mid - 20.0}] $y_mirror 4 4 VDDA VSS VSS c2 c3

# ---------------------------------------------------------------------------
# Metal4 risers between the array, the strip's gap and the preamp channels
proc riser {x net levels} {
    # levels: list of table names; gap, c1, c2, c3
    set ys {}
    foreach table $levels {
        global ${table}_track
        set y [set ${table}_track($net)]
        via 3 $x $y
        reach $table $net $x
        lappend ys $y
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# GP and GN come down TopMetal2 from the array
foreach net {GP GN} x [list $x_gp $x_gn] {
    stack 4 7 $x $y_exit
    vwire metal4 $x $y_exit $gap_track($net)
    riser $x $net {gap c1}
}
foreach net {BP BN} x [list $x_bp $x_bn] {
    vwire metal4 $x $y_exit $gap_track($net)
    riser $x $net {gap}
}
riser [expr {$x_mid - 2.0}] ON {gap c2}
riser [expr {$x_mid + 2.0}] OP {gap c2}

# Run the phase tracks that end between GP's and GN's risers on past GN's,
# so that both risers cross the same lines
foreach {table net} {top FB top FBB top FIXB bottom FB bottom FBB bottom FIX} {
    reach $table $net [expr {$x_gn + 0.5}]
}

# Take VFIX out of the gap on the axis, where it passes GP and GN alike
riser $x_mid VFIX {gap c2}

# Replica's gate, tail and bias
riser [expr {$x_mid + 6.5}] VFIX {c1 c2}
riser [expr {$x_mid - 3.3}] TAIL {c2 c3}
foreach net {TAIL_MIDDLE TAIL_LOWER} {
    via 3 [expr {$x_mid - 3.3}] $c2_track($net)
    reach c2 $net [expr {$x_mid - 3.3}]
}
riser [expr {$x_mid + 8.4}] RTAIL {c2 c3}
riser [expr {$x_mid - 9.5}] IBIAS {c2 c3}

# ---------------------------------------------------------------------------
# Latch, right of the preamp rows: five rows mirrored about x_latch, with
# PMOS rows A and C (gate pads down, strips up) and NMOS rows B, D and E.
# Rows A and B share the gate channel between them, as do C and D.

# Devices as in the schematic: kind, width, length, fingers, gate, drain, source
set latch_devices {
    M1  pmos 3    0.13 1  RST      RELEASE  VDDA
    M2  nmos 1.5  0.13 1  RST      RELEASE  VSS
    M3  pmos 1    0.13 1  RELEASE  RESET    VDDA
    M4  nmos 2    0.13 1  RELEASE  RESET    VSS
    M5  pmos 1    0.13 1  RESET    RESET_B  VDDA
    M6  nmos 0.5  0.13 1  RESET    RESET_B  VSS
    M7  pmos 2    0.13 1  RELEASE  SENSE_B  VDDA
    M8  nmos 4    0.13 1  RELEASE  SENSE_B  VSS
    M9  pmos 3    0.13 1  RST      ENABLE   VDDA
    M10 nmos 1.5  0.13 1  RST      ENABLE   VSS
    M11 nmos 2    1    1  VBN      TAIL     VSS
    M12 nmos 3    0.13 1  CMP      TAIL     COMPARE
    M13 nmos 12   1    6  VBN      COMPARE  VSS
    M14 nmos 6    0.5  2  OP       X        TAIL
    M15 nmos 6    0.5  2  ON       Y        TAIL
    M16 pmos 3    0.13 2  Y        X        VDDA
    M17 pmos 3    0.13 2  X        Y        VDDA
    M18 nmos 0.5  0.13 1  Y        X        TAIL
    M19 nmos 0.5  0.13 1  X        Y        TAIL
    M20 nmos 2.2  0.13 1  RESET    X        Y
    M21 pmos 1    0.13 1  RESET_B  Y        X
    M22 nmos 6    0.13 1  ENABLE   TAIL     BOOST1
    M23 nmos 6    0.13 1  XB       BOOST1   BOOST2
    M24 nmos 6    0.13 1  YB       BOOST2   BOOST3
    M25 nmos 22   1    11 VBN      BOOST3   VSS
    M26 pmos 8    0.13 1  SENSE_B  HEAD     VDDA
    M27 pmos 6    0.13 1  X        SX       HEAD
    M28 pmos 6    0.13 1  Y        SY       HEAD
    M29 nmos 1    0.13 1  SY       SX       VSS
    M30 nmos 1    0.13 1  SX       SY       VSS
    M31 nmos 0.5  0.13 1  RESET    SX       SY
    M32 pmos 1    0.13 1  SY       XB       VDDA
    M33 nmos 2    0.13 1  SY       XB       FOOT
    M34 pmos 1    0.13 1  SX       YB       VDDA
    M35 nmos 2    0.13 1  SX       YB       FOOT
    M36 nmos 4    0.13 1  ENABLE   FOOT     VSS
    M37 nmos 0.5  0.13 1  VDDA     SX       SXD
    M38 pmos 1    0.13 1  VSS      SXD      SX
    M39 nmos 0.5  0.13 1  VDDA     SY       SYD
    M40 pmos 1    0.13 1  VSS      SYD      SY
    M41 pmos 3    0.13 1  XB       DEC      VDDA
    M42 nmos 1.5  0.13 1  SXD      DEC      VSS
    M43 pmos 3    0.13 1  YB       DECB     VDDA
    M44 nmos 1.5  0.13 1  SYD      DECB     VSS
    M45 pmos 0.3  0.26 1  DECB     DEC      VDDA
    M46 nmos 0.3  0.26 1  DECB     DEC      VSS
    M47 pmos 0.3  0.26 1  DEC      DECB     VDDA
    M48 nmos 0.3  0.26 1  DEC      DECB     VSS
    MD  nmos 6    0.5  2  VSS      VSS      VSS
}
foreach {name kind width length fingers gate drain source} $latch_devices {
    set latch($name) [list $kind $width $length $fingers $gate $drain $source]
}

# Facing rows are packed together in columns, left to right, with a fixed
# space between the outer strips of neighbouring columns. A column holds a
# device of the upper row, of the lower row or of both, centred on one line,
# so that two gates of one net meet on one straight line. A device is given
# by the terminal on its left strip (d or s) and the number of fingers on
# its diffusion. A device drawn more than once splits its width evenly.
# Both rows are centred on the named device.
set x_latch 82.0
set latch_gap 0.7
proc half_width {entry} {
    global latch
    lassign $entry name side count
    return [expr {$count * ([lindex $latch($name) 2] + 0.38) / 2.0}]
}
proc pack_rows {columns axis} {
    global latch_gap
    set placed {}
    set right {}
    foreach column $columns {
        set half 0
        foreach entry $column {
            if {$entry ne "-"} {set half [expr {max($half, [half_width $entry])}]}
        }
        if {$right eq {}} {set x $half} else {set x [expr {$right + $latch_gap + $half}]}
        foreach entry $column {
            if {[lindex $entry 0] eq $axis} {set centre $x}
        }
        lappend placed $x $column
        set right [expr {$x + $half}]
    }
    set upper {}
    set lower {}
    foreach {x column} $placed {
        lassign $column top bottom
        foreach entry [list $top $bottom] row {upper lower} {
            if {$entry ne "-"} {
                lassign $entry name side count
                lappend $row $name [expr {$x - $centre}] $side $count
            }
        }
    }
    return [list $upper $lower]
}

# Rows A and B: the second stage's NMOS, the output stage and the reset
# buffers. SX's drains lie left of the axis and its gates right of it, and
# SY the other way round. XB, SXD and DEC's drivers stay left and their
# partners right, while the keeper's gates cross the axis.
lassign [pack_rows {
    {- {M23 d 3}} {- {M36 s 1}} {{M45 s 1} {M46 s 1}} {{M41 s 2} {M42 d 1}} {- {M33 s 1}}
    {- {M37 s 1}} {{M32 d 1} {M29 s 1}} {- {M31 d 1}} {{M34 s 1} {M30 d 1}} {- {M39 d 1}}
    {- {M35 d 1}} {{M43 s 2} {M44 s 1}} {{M47 d 1} {M48 d 1}} {- {M36 d 1}} {- {M24 s 3}}
    {{M1 s 2} {M2 s 1}} {{M9 s 2} {M10 s 1}} {{M3 s 1} {M4 s 1}} {{M7 s 2} {M8 s 2}}
    {{M5 s 1} {M6 s 1}}
} M31] row_a row_b

# Rows C and D hold the first stage crossed: a device with its drain on X
# sits right of the axis, one with its gate on X left of it, and Y the other
# way round, so that X and Y cross the axis only on their risers
lassign [pack_rows {
    {{M26 s 2} {M22 d 2}} {{M38 d 1} {MD d 1}} {{M27 s 4} {M15 s 2}} {{M17 s 2} {M19 s 1}}
    {{M21 d 1} {M20 s 1}} {{M16 s 2} {M18 d 1}} {{M28 s 4} {M14 s 2}} {{M40 s 1} {MD d 1}}
    {{M26 s 2} {M12 d 1}}
} M21] row_c row_d

# Row E: the tail and boost mirrors, 2/1 um fingers on their own diffusions
set row_e {}
set index 0
foreach name {M25 M25 M25 M25 M25 M13 M13 M13 M11 M13 M13 M13 M25 M25 M25 M25 M25 M25} {
    lappend row_e $name [expr {-1.0 + 1.9 * ($index - 8.5)}] d 1
    incr index
}

# Fingers drawn of each device
foreach row [list $row_a $row_b $row_c $row_d $row_e] {
    foreach {name offset side count} $row {
        if {![info exists latch_drawn($name)]} {set latch_drawn($name) 0}
        incr latch_drawn($name) $count
    }
}

proc finger_width {name} {
    global latch latch_drawn
    return [expr {double([lindex $latch($name) 1]) / $latch_drawn($name)}]
}

# Tallest finger of a row
proc row_height {row} {
    set height 0
    foreach {name offset side count} $row {
        set height [expr {max($height, [finger_width $name])}]
    }
    return $height
}

# Left and right diffusion edges of a row
proc row_extent {row} {
    global x_latch
    set low 1e9
    set high -1e9
    foreach {name offset side count} $row {
        set half [expr {[half_width [list $name $side $count]] + 0.15}]
        set low [expr {min($low, $offset - $half)}]
        set high [expr {max($high, $offset + $half)}]
    }
    return [list [expr {$x_latch + $low}] [expr {$x_latch + $high}]]
}

# Channel tracks from a start line, one step per group; the nets of a group
# share a track because their spans lie apart
proc track_list {table start step groups} {
    global ${table}_track
    set y $start
    foreach group $groups {
        foreach net $group {
            set ${table}_track($net) $y
        }
        set y [expr {$y + $step}]
    }
    return [expr {$y - $step}]
}

# Heights from the top down, each channel sized by its own tracks. In the
# gate channel of rows A and B, the crossing nets nest about XB and YB, so
# that each net has its mirror partner's neighbours, with ENABLE and VDDA
# on the outside as shields from the reset buffers' nets. DEC lies beside
# SY, not SX: SX rises as DEC falls, while SY stays low or rises with DEC.
set ntap_a 42.5
set top_a [track_list l0 [expr {$ntap_a - 0.8}] -0.5 {
    {RELEASE ENABLE RESET SENSE_B RESET_B} {DEC DECB} {XB YB}
}]
set y_row_a [expr {$top_a - 0.7 - [row_height $row_a]}]
set bottom [track_list l1 [expr {$y_row_a - 1.3}] -0.5 {
    RST RELEASE RESET ENABLE DEC SY {XB YB} SX DECB VDDA {SXD SYD}
}]
set y_row_b [expr {$bottom - 1.3}]
set bottom [track_list l2b [expr {$y_row_b - [row_height $row_b] - 0.7}] -0.5 {
    {SXD SX SY SYD RELEASE ENABLE RESET SENSE_B RESET_B} {BOOST1 DEC XB YB DECB BOOST3} FOOT BOOST2
}]
set ptap_b [expr {$bottom - 0.8}]
set ntap_c [expr {$ptap_b - 1.4}]

# X and Y lie on either side of HEAD above row C, and of TAIL below row D,
# in opposite order, so that their risers have the same length
set bottom [track_list l2c [expr {$ntap_c - 0.8}] -0.5 {{SXD SYD} {SX SY} Y HEAD X}]
set y_row_c [expr {$bottom - 0.7 - [row_height $row_c]}]

# Shared gate channel of rows C and D: C's own nets on top, then X and Y
# on one track between SENSE_B and VSS, then D's own nets, so that no gate
# line from one row crosses another net's line from the other row
set bottom [track_list l3 [expr {$y_row_c - 1.3}] -0.5 {
    RESET_B SENSE_B {X Y} VSS RESET CMP ENABLE VSS_UPPER ON OP VSS_LOWER
}]
set y_row_d [expr {$bottom - 1.3}]
set bottom [track_list l4d [expr {$y_row_d - [row_height $row_d] - 0.7}] -0.5 {
    Y TAIL X {BOOST1 COMPARE}
}]
set ptap_d [expr {$bottom - 0.8}]
set y_row_e [expr {$ptap_d - 0.8 - 0.5 * 2 - 0.7 - [row_height $row_e]}]
track_list l4e [expr {$y_row_e + [row_height $row_e] + 0.7}] 0.5 {BOOST3 COMPARE TAIL}
set l5_track(VBN) [expr {$y_row_e - 1.3}]

# One latch device: gate pads toward its gate channel, joined and taken to
# their track on one line, strips to their tracks, supply strips straight
# to the row's tap
proc latch_device {name x edge orient side count gates strips tap} {
    global latch ${gates}_track ${strips}_track
    lassign $latch($name) kind width length fingers gate drain source
    set width [finger_width $name]
    set pitch [expr {$length + 0.38}]
    if {$kind eq "pmos"} {set supply VDDA} else {set supply VSS}
    if {$width < 1} {set gatevia 0} else {set gatevia 100}
    set instance ${name}_[format %.0f [expr {$x * 100}]]

    # The generator's origin lies 0.095 um from the diffusion's centre, away
    # from the gate pads, which sit 0.22 um beyond the diffusion
    if {$orient eq "up"} {
        set yc [expr {$edge - $width / 2.0}]
        set yp [expr {$edge + 0.22}]
        set dy 0.46
        device $instance sg13_lv_$kind $x [expr {$yc + 0.095}] w $width l $length nf $count guard 0 topc 1 botc 0 viagate $gatevia viasrc 0 viadrn 0
    } else {
        set yc [expr {$edge + $width / 2.0}]
        set yp [expr {$edge - 0.22}]
        set dy -0.46
        device $instance sg13_lv_$kind $x [expr {$yc - 0.095}] w $width l $length nf $count guard 0 topc 0 botc 1 viagate $gatevia viasrc 0 viadrn 0
    }

    # The generator leaves one gate pad per finger, 0.08 um apart; join them.
    # The gate line leaves from the middle, in line with the facing device.
    set xg $x
    if {$count > 1} {
        set first [expr {$x - ($count - 1) * $pitch / 2.0}]
        set last [expr {$x + ($count - 1) * $pitch / 2.0}]
        rect metal1 [expr {$first - 0.215}] [expr {$yp - 0.105}] [expr {$last + 0.215}] [expr {$yp + 0.105}]
        rect metal2 [expr {$first - 0.14}] [expr {$yp - 0.145}] [expr {$last + 0.14}] [expr {$yp + 0.145}]
    }

    # Gate line to its track
    set yg $yp
    if {!$gatevia} {
        rect metal1 [expr {$xg - 0.1}] [expr {min($yp, $yp + $dy)}] [expr {$xg + 0.1}] [expr {max($yp, $yp + $dy)}]
        set yg [expr {$yp + $dy}]
        via 1 $xg $yg
    }
    set yt [set ${gates}_track($gate)]
    vwire metal2 $xg $yg $yt
    via 2 $xg $yt
    reach $gates $gate $xg

    # Strips, drain and source in turn from the left
    for {set k 0} {$k <= $count} {incr k} {
        set xs [expr {$x + ($k - $count / 2.0) * $pitch}]
        if {($k % 2 == 0) == ($side eq "d")} {set net $drain} else {set net $source}
        if {$net eq $supply} {
            set yt $tap
        } else {
            set yt [set ${strips}_track($net)]
        }
        rect metal1 [expr {$xs - 0.13}] [expr {min($yc, $yt)}] [expr {$xs + 0.13}] [expr {max($yc, $yt)}]
        if {$net ne $supply} {
            stack 1 3 $xs $yt
            reach $strips $net $xs
        }
    }
}

proc latch_row {row edge orient gates strips tap} {
    global x_latch
    foreach {name offset side count} $row {
        latch_device $name [expr {$x_latch + $offset}] $edge $orient $side $count $gates $strips $tap
    }
}

latch_row $row_a $y_row_a down l1 l0 $ntap_a
latch_row $row_b $y_row_b up l1 l2b $ptap_b
latch_row $row_c $y_row_c down l3 l2c $ntap_c
latch_row $row_d $y_row_d up l3 l4d $ptap_d
latch_row $row_e $y_row_e down l5 l4e $ptap_d

# Taps and wells, 0.45 um past the outer diffusions
foreach row {a b c} {
    lassign [row_extent [set row_$row]] low high
    set ${row}_left [expr {$low - 0.45}]
    set ${row}_right [expr {$high + 0.45}]
}
tap_strip n $a_left $a_right $ntap_a
tap_strip p $b_left $b_right $ptap_b
tap_strip n $c_left $c_right $ntap_c
tap_strip p [expr {$x_latch - 17.8}] [expr {$x_latch + 16.2}] $ptap_d
rect nwell [expr {$a_left - 0.3}] [expr {$y_row_a - 0.31}] [expr {$a_right + 0.3}] [expr {$ntap_a + 0.42}]
rect nwell [expr {$c_left - 0.3}] [expr {$y_row_c - 0.31}] [expr {$c_right + 0.3}] [expr {$ntap_c + 0.42}]

# Risers between the channels, each pair mirrored; the reset buffers'
# outputs go down beside their own columns
foreach {net offset levels} {
    DEC      -5.95 {l0 l1 l2b}
    DECB      5.95 {l0 l1 l2b}
    XB       -2.9  {l0 l1 l2b}
    YB        2.9  {l0 l1 l2b}
    SXD      -4.3  {l1 l2b l2c}
    SYD       4.3  {l1 l2b l2c}
    SX       -0.7  {l1 l2b l2c}
    SY        0.7  {l1 l2b l2c}
    X        -1.0  {l2c l3 l4d}
    Y         1.0  {l2c l3 l4d}
    RELEASE  12.45 {l0 l1 l2b}
    ENABLE   14.175 {l0 l1 l2b l3}
    RESET    15.385 {l0 l1 l2b l3}
    SENSE_B  17.105 {l0 l2b l3}
    RESET_B  18.3  {l0 l2b l3}
    TAIL      0.0  {l4d l4e}
    COMPARE   8.3  {l4d l4e}
    BOOST1   -8.3  {l2b l4d}
    BOOST3   10.6  {l2b l4e}
} {
    riser [expr {$x_latch + $offset}] $net $levels
}

# Mirror the spans of each pair onto each other, and run VDDA and ENABLE
# across the crossing nets of the gate channel
foreach {table nets} {
    l0 {XB YB DEC DECB} l1 {XB YB SX SY DEC DECB SXD SYD}
    l2b {SX SY SXD SYD XB YB DEC DECB} l2c {X Y SX SY SXD SYD} l3 {X Y} l4d {X Y}
} {
    foreach {net partner} $nets {
        foreach {a b} [list $net $partner $partner $net] {
            lassign $span($table,$b) low high
            reach $table $a [expr {2 * $x_latch - $low}]
            reach $table $a [expr {2 * $x_latch - $high}]
        }
    }
}
foreach net {VDDA ENABLE} {
    foreach x [concat $span(l1,DEC) $span(l1,DECB)] {
        reach l1 $net $x
    }
}

# Supplies: latch spines on Metal4 at the left edge
set x_latch_vss [expr {$x_latch - 15.8}]
set x_latch_vdda [expr {$x_latch - 15.2}]
foreach {tap x1 x} [list $ptap_b $b_left $x_latch_vss $ntap_a $a_left $x_latch_vdda \
        $ntap_c $c_left $x_latch_vdda] {
    rect metal1 [expr {$x - 0.2}] [expr {$tap - 0.13}] [expr {$x1 + 0.1}] [expr {$tap + 0.13}]
}

# Row C's tap meets the VDDA spine 0.8 um lower, clear of the CMP track
# that crosses the spine at the tap's height
stack 1 4 $x_latch_vss $ptap_b
stack 1 4 $x_latch_vdda $ntap_a
set y_tie_c [expr {$ntap_c - 0.8}]
stack 1 4 $x_latch_vdda $y_tie_c
vwire metal1 $x_latch_vdda $y_tie_c $ntap_c 0.26
stack 1 4 $x_latch_vss $ptap_d
foreach {table net x} [list l3 VSS $x_latch_vss l1 VDDA $x_latch_vdda] {
    via 3 $x [set ${table}_track($net)]
    reach $table $net $x
}
vwire metal4 $x_latch_vss $ptap_d $ptap_b
vwire metal4 $x_latch_vdda $y_tie_c $ntap_a

# Inputs from the preamp channel, the CMP track and the bias line
set x_op [expr {$x_latch - 14.6}]
set x_on [expr {$x_latch - 14.1}]
set x_vbn [expr {$x_latch - 13.6}]
set x_cmp [expr {$x_latch - 13.1}]
foreach {net x from table y} [list OP $x_op c2 l3 $c2_track(OP) ON $x_on c2 l3 $c2_track(ON) \
        VBN $x_vbn c2 l5 $c2_track(VBN) CMP $x_cmp bottom l3 $bottom_track(CMP)] {
    via 3 $x $y
    reach $from $net $x
    set end [set ${table}_track($net)]
    via 3 $x $end
    reach $table $net $x
    vwire metal4 $x $y $end
}

# Run ON as far as OP at both ends, the pair between two more VSS lines
# that keep it clear of the switching nets above. The lines start right of
# the input risers, away from the preamp's ON track, and meet the channel's
# VSS line on a riser of their own.
lassign $span(l3,OP) low high
reach l3 ON $low
reach l3 ON $high
set x_guard [expr {$x_latch - 12.5}]
foreach net {VSS_UPPER VSS_LOWER VSS} {
    via 3 $x_guard $l3_track($net)
    reach l3 $net $x_guard
    reach l3 $net $high
}
vwire metal4 $x_guard $l3_track(VSS) $l3_track(VSS_LOWER)

# Draw the latch's tracks as wide as the via pads, so that close vias of one
# net leave no notch, and no shorter than the Metal3 minimum area
foreach table {l0 l1 l2b l2c l3 l4d l4e l5} {
    foreach key [array names span $table,*] {
        set net [lindex [split $key ,] 1]
        lassign $span($key) low high
        if {$high - $low < 0.25} {
            set middle [expr {($low + $high) / 2.0}]
            set low [expr {$middle - 0.125}]
            set high [expr {$middle + 0.125}]
        }
        hwire metal3 [set ${table}_track($net)] $low $high 0.29
    }
}
set latch_rst [list [lindex $span(l1,RST) 1] $l1_track(RST)]
set latch_dec [list [lindex $span(l0,DEC) 0] $l0_track(DEC)]

# ---------------------------------------------------------------------------
# Supplies: a VSS spine right of the rows, a VDDA spine left of them
set x_vss [expr {$x_mid + 12.0}]
set x_vdda [expr {$x_mid - 12.0}]
set vss_top [expr {$ring_bottom + 0.84}]
stack 4 6 $x_vss $vss_top
foreach y [list $strip_ptap [expr {$y_pair + 0.9}] [expr {$y_mirror + 1.0}]] {
    rect metal1 [expr {$x_mid + 9.0}] [expr {$y - 0.13}] [expr {$x_vss + 0.2}] [expr {$y + 0.13}]
    stack 1 4 $x_vss $y
}
riser $x_vss VSS {c1 c2 c3}
foreach {table net} {c1 VSS_UPPER c2 VSS_UPPER c2 VSS_LOWER} {
    via 3 $x_vss [set ${table}_track($net)]
    reach $table $net $x_vss
}
vwire metal3 $x_vss [expr {$y_pair + 0.9}] $c1_track(VSS) 0.29
vwire metal4 $x_vss $vss_top $c3_track(VSS)

# Drivers' VSS rail joins the strip's ptap on Metal1
rect metal1 [expr {$drivers_right - 0.5}] [expr {$strip_ptap - 0.13}] [expr {$strip_left - 0.5}] [expr {$vss_rail_drivers + 0.13}]

stack 1 4 $x_vdda $strip_ntap
rect metal1 $x_vdda [expr {$strip_ntap - 0.13}] [expr {$strip_left - 0.3}] [expr {$strip_ntap + 0.13}]
riser $x_vdda VDDA {c2}
vwire metal4 $x_vdda $strip_ntap $c2_track(VDDA)

# Latch spines: VSS on Metal3 from the VSS spine, VDDA from the strip's ntap line
set y_latch_tie 15.0
hwire metal3 $y_latch_tie $x_vss $x_latch_vss
via 3 $x_vss $y_latch_tie
via 3 $x_latch_vss $y_latch_tie
stack 1 4 $x_latch_vdda $strip_ntap
rect metal1 [expr {$strip_right + 0.5}] [expr {$strip_ntap - 0.13}] $x_latch_vdda [expr {$strip_ntap + 0.13}]

# ---------------------------------------------------------------------------
# rppd resistors (bar 0), tops in one row: the replica's 37 kOhm in four
# segments, the bias filter's 19.7 kOhm in two, dummies at both ends.
# Segments are shortened for their extra end contacts: the replica's by
# 0.8% of length (LVS allows 1%), which leaves it 0.4% high.
set res_x0 8.0
set res_pitch 1.5
set y_rtop [expr {$y0 - 6.5}]
set resistors {
    {rD1  20.5   VSS   VSS}
    {bR1a 18.865 IBIAS {}}
    {bR1b 18.865 VBN   {}}
    {pR3d 17.8   VFIX  {}}
    {pR3c 17.8   {}    {}}
    {pR3b 17.8   {}    {}}
    {pR3a 17.8   VDDA  {}}
    {rD2  20.5   VSS   VSS}
}
set index 0
foreach resistor $resistors {
    lassign $resistor name length top bottom
    set x [expr {$res_x0 + $index * $res_pitch}]
    device $name rppd $x [expr {$y_rtop - $length / 2.0 - 0.28}] w 0.5 l $length bar 0 guard 0
    set head($name,top) [where $name R1]
    set head($name,bottom) [where $name R2]
    set head($name,x) $x

    # Heads a little longer than the kit's, for the minimum Metal2 area
    foreach end {top bottom} {
        set y [lindex $head($name,$end) 1]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.23}] [expr {$x + 0.18}] [expr {$y + 0.23}]
    }
    incr index
}

# Chains on Metal2 between neighbouring heads
foreach {first second end} {pR3a pR3b bottom pR3b pR3c top pR3c pR3d bottom bR1a bR1b bottom} {
    hwire metal2 [lindex $head($first,$end) 1] $head($first,x) $head($second,x) 0.3
}

# VDDA rail above the heads, clear of the dummy beside the loads
set y_vdda_rail [expr {$y_rtop + 0.6}]
hwire metal2 $y_vdda_rail $head(pR3a,x) $x_vdda 0.3
vwire metal2 $head(pR3a,x) $y_rtop $y_vdda_rail 0.3
stack 2 4 $x_vdda $y_vdda_rail

# Heads to the preamp channel on Metal4
foreach {name end net} {bR1a top IBIAS bR1b top VBN pR3d top VFIX rD1 top VSS rD2 top VSS} {
    set x $head($name,x)
    set y [lindex $head($name,$end) 1]
    stack 2 4 $x $y
    via 3 $x $c2_track($net)
    reach c2 $net $x
    vwire metal4 $x $y $c2_track($net)
}
foreach name {rD1 rD2} {
    set x $head($name,x)
    stack 2 4 $head($name,x) [lindex $head($name,bottom) 1]
    vwire metal4 $x [lindex $head($name,bottom) 1] [lindex $head($name,top) 1]
}


# Loads R1 and R2 right of the rows: bottom heads on the output tracks,
# top heads up to the strip's ntap line, which carries VDDA
foreach {name net dx} {pR1 ON 14.0 pR2 OP 15.5} {
    set x [expr {$x_mid + $dx}]
    set y $c2_track($net)
    device $name rppd $x [expr {$y + 0.28 + 10.25}] w 0.5 l 20.5 bar 0 guard 0
    lassign [where $name R2] xb yb
    lassign [where $name R1] xt yt
    foreach yh [list $yb $yt] {
        rect metal2 [expr {$x - 0.18}] [expr {$yh - 0.23}] [expr {$x + 0.18}] [expr {$yh + 0.23}]
    }
    via 2 $x $yb
    reach c2 $net $x
    vwire metal2 $x $yt $strip_ntap
    via 1 $x $strip_ntap
}
rect metal1 [expr {$strip_right + 0.5}] [expr {$strip_ntap - 0.13}] [expr {$x_mid + 15.8}] [expr {$strip_ntap + 0.13}]

# ---------------------------------------------------------------------------
# Even out the spans in the preamp's channels: ON and OP equally far, the
# TAIL lines as far as the pair's outer tail strips, the VSS lines beside ON
# and OP on to the latch, and the upper VSS line about GP and GN as far as
# the lower one
lassign $span(c2,ON) on_left on_right
lassign $span(c2,OP) op_left op_right
set x_left [expr {min($on_left, $op_left)}]
set x_right [expr {max($on_right, $op_right)}]
foreach net {ON OP} {
    reach c2 $net $x_left
    reach c2 $net $x_right
}
lassign $span(c2,TAIL) tail_left tail_right
foreach net {TAIL_MIDDLE TAIL_LOWER} {
    reach c2 $net $tail_left
    reach c2 $net $tail_right
}
foreach net {VSS_UPPER VSS_LOWER} {
    reach c2 $net [expr {$tail_right + 0.5}]
    reach c2 $net [expr {$x_right + 0.5}]
}
foreach x $span(c1,VSS) {
    reach c1 VSS_UPPER $x
}

# ---------------------------------------------------------------------------
# Ports, each labelled on a shape of this cell
pin VTH metal3 [lindex $span(gap,VTH) 0] $gap_track(VTH)
pin VSIG metal3 [lindex $span(gap,VSIG) 0] $gap_track(VSIG)
pin IBIAS metal4 [expr {$x_mid - 9.5}] [expr {($c2_track(IBIAS) + $c3_track(IBIAS)) / 2.0}]
foreach phase {FB FIX AZA CMP} {
    pin ${phase}_I metal1 {*}$input($phase)
}
pin RST_I metal3 {*}$latch_rst
pin DEC metal3 {*}$latch_dec
pin VDDA metal4 $x_vdda [expr {$y0 - 3.0}]
pin VDDD metal1 [expr {$drivers_left + 1.0}] $vddd_rail
pin VSS metal4 $x_vss [expr {$y0 - 3.0}]

# ---------------------------------------------------------------------------
# Draw the tracks and write the GDS
foreach table {gap top bottom c1 c2 c3} {
    draw_tracks $table
}
select top cell
puts "core: [box values] um"
drc catchup
puts "core: [drc list count total] errors in Magic's own rule check"
if {[info exists env(CORE_GDS)]} {set gds $env(CORE_GDS)} else {set gds build/gds/core_magic.gds}
gds write $gds
puts "core: wrote $gds"
quit -noprompt
