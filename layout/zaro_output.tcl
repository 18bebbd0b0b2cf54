# Zaro output stage: class-AB control, output pair and the Miller array

source [file join [file dirname [info script]] lib.tcl]
layout::start zaro_output {vdd vss op on out vcp vcn nbias pbias pcasc_sum}
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set mim sky130_fd_pr__cap_mim_m3_1

namespace import -force layout::columns::*

# Outline 90 x 166 um: NMOS row at the bottom, the Miller array in the middle,
# PMOS row at the top. Nets that join the two rows run on metal2 lines in the
# left margin, each ending on a bus of its own below the PMOS row and above the
# NMOS row, ordered so that no bus crosses another net's line.
set line [dict create nbias 0.6 vcn 1.3 pbias 2.0 vcp 2.7 op 3.4 on 4.1 pcasc_sum 4.8]
set top_bus [dict create vcn 136.5 pbias 135.8 vcp 135.1 op 134.4 on 133.7 pcasc_sum 133.0]
set bottom_bus [dict create nbias 18.6 vcn 19.3 vcp 20.0 op 20.7 on 21.4 pcasc_sum 22.1]

# Device with its gates joined in a bar on its left. Keeps the bar, the right edge
# and the y of the drain strap, the given drop below the tops of the columns.
proc place {model name x y w l nf drop} {
    global device bar right drain_y
    set device($name) [layout::device $name $model $x $y w $w l $l nf $nf]
    set drain_y($name) [expr {[lindex [dict get $device($name) columns] 0 2] - $drop}]
    set bar($name) [layout::gates $device($name) left]
    set right($name) [lindex [dict get $device($name) box] 2]
}

proc bus {net bus x} {
    m2 [dict get $::line $net] [dict get $bus $net] $x [dict get $bus $net]
}

# strap over a device, carried to a point beside it
proc side {name kind y x} {
    set xs [layout::strap $::device($name) $kind $y]
    m2 [lindex $xs 0] $y $x $y
    m2 [lindex $xs end] $y $x $y
}

# Source or drain strap carried to x = right edge + offset and up or down to a bus
proc to_bus {net bus name kind offset} {
    set y [expr {$kind eq "drain" ? $::drain_y($name) : $::source_y}]
    set x [expr {$::right($name) + $offset}]
    side $name $kind $y $x
    hop m1 $x $y $x [dict get $bus $net]
    bus $net $bus $x
}

# Gate bar from the row of gate contacts at end (top or bottom) to a bus at y
proc gate_to {name end y} {
    layout::path metal1 0.23 $::bar($name) [dict get $::device($name) $end] $::bar($name) $y
    v1 $::bar($name) $y
}

# PMOS row
foreach {name x w l nf} {M10 2.5 10 2 2  M3 9.6 10 0.5 1  M6 13.2 15 0.5 2  M5 17.0 23 1 4
        M1 24.6 20 1 32  M11 69.0 19 1 4  M12 76.2 20 0.35 17} {
    place $pfet $name $x 137.0 $w $l $nf 0.8
}
set source_y 138.6
# the ring's top side runs along the tops of the fingers, so that no p diffusion
# is more than 15 um from a tap
layout::ring ntap 1.3 132.3 89.7 161.6
foreach x {1.9 89.1} {layout::to_strip $x 161.515 165.5}

# vdd sources up to the strip, beside each device
foreach {name x} [list M10 [expr {$right(M10) + 1.05}] M5 [expr {$right(M5) + 0.45}] \
        M1 24.0 M11 67.85] {
    side $name source $source_y $x
    m2 $x $source_y $x 165.5
    layout::via metal2 metal3 $x 165.5
}

# diodes: drain strap to the gate bar
foreach name {M6 M5 M11 M12} {
    side $name drain $drain_y($name) $bar($name)
    v1 $bar($name) $drain_y($name)
    layout::path metal1 0.23 $bar($name) $drain_y($name) $bar($name) [dict get $device($name) top]
}

# stack_p: M6 source to M5; rep_p: M12 source to M11's drain
side M6 source 140.0 $bar(M5)
v1 $bar(M5) 140.0
set x [expr {$right(M11) + 0.45}]
side M12 source $source_y $x
hop m1 $x $source_y $x $drain_y(M11)
side M11 drain $drain_y(M11) $x

# gates down to the top buses
foreach {net name} {pbias M10 vcp M6 op M1 pcasc_sum M12} {
    gate_to $name bottom [dict get $top_bus $net]
    bus $net $top_bus $bar($name)
}
gate_to M3 bottom [dict get $top_bus vcp]

# M3 source op and drain on, M10 drain vcn
foreach {net name kind offset} {op M3 source 0.45 on M3 drain 1.05 vcn M10 drain 0.45} {
    to_bus $net $top_bus $name $kind $offset
}

# M1 drain (out) up to metal4 and across to the spine in the right margin
set x [expr {$right(M1) + 0.45}]
side M1 drain $drain_y(M1) $x
layout::via metal2 metal4 $x $drain_y(M1)
layout::path metal4 0.6 $x $drain_y(M1) $x 160.0
layout::via metal4 metal5 $x 160.0
layout::path metal5 1.6 $x 160.0 88.2 160.0 88.2 3.0

# NMOS row
foreach {name x w l nf} {M2 7.0 5 0.25 12  M4 16.0 4 0.5 1  M7 19.5 10 2 1  M8 24.5 8.2 0.25 1
        M9 27.7 11.5 0.5 1  M13 31.0 3 2 1} {
    place $nfet $name $x 4.0 $w $l $nf 0.5
}
set source_y 4.9
layout::ring ptap 5.5 0.3 35.5 23.0
for {set x 7} {$x < 35} {incr x 4} {layout::via metal1 metal3 $x 0.39}

# vss sources down to the ring
foreach name {M2 M7 M8 M13} {
    set x [expr {$right($name) + 0.4}]
    side $name source $source_y $x
    v1 $x $source_y
    layout::path metal1 0.26 $x $source_y $x 0.39
}

# diodes and stack_n
foreach name {M8 M9} {
    side $name drain $drain_y($name) $bar($name)
    v1 $bar($name) $drain_y($name)
}
set x [expr {$right(M8) + 0.9}]
side M9 source 6.0 $x
hop m1 $x 6.0 $x $drain_y(M8)
side M8 drain $drain_y(M8) $x

# gates up to the bottom buses
foreach {net name} {on M2 vcn M4 nbias M7 vcn M9 nbias M13} {
    gate_to $name top [dict get $bottom_bus $net]
}
foreach net {nbias vcn on} {bus $net $bottom_bus $bar(M13)}

# drains and M4's source up to the bottom buses
foreach {net name kind offset} {op M4 drain 0.9 on M4 source 1.4 vcp M7 drain 0.9
        pcasc_sum M13 drain 0.9} {
    to_bus $net $bottom_bus $name $kind $offset
}

# M2 drain (out) to the spine on metal4 below the bypass units
set x [expr {$right(M2) + 0.4}]
side M2 drain $drain_y(M2) $x
layout::via metal2 metal4 $x $drain_y(M2)
layout::via metal4 metal5 [expr {$x + 1.2}] $drain_y(M2)
layout::path metal4 0.6 $x $drain_y(M2) [expr {$x + 1.2}] $drain_y(M2)
layout::path metal5 1.6 [expr {$x + 1.2}] $drain_y(M2) [expr {$x + 1.2}] 3.0 88.2 3.0

# left margin lines, each from its bottom bus to its top bus, and pins
foreach {net low high} {nbias 18.6 70  vcn 19.3 136.5  pbias 73 135.8  vcp 20.0 135.1
        op 20.7 134.4  on 21.4 133.7  pcasc_sum 22.1 133.0} {
    layout::path metal2 0.3 [dict get $line $net] $low [dict get $line $net] $high
}
foreach {net y} {op 110 on 30 pcasc_sum 100 nbias 70 pbias 73} {
    layout::path metal3 0.4 0.5 $y [dict get $line $net] $y
    layout::via metal2 metal3 [dict get $line $net] $y
    layout::pin $net metal3 0.5 $y 0.8
}
foreach {net y} {vcp 90 vcn 85} {layout::pad $net [dict get $line $net] $y}

# Miller array: four columns of six units, the outer ring dummies. A units
# (C1, out to op_z) and B units (C2, out to on_z) alternate in both directions,
# so both sides share one centroid. Geometry follows the unit's side; the
# pitch stays 20 by 18.4 um.
set unit 16
set column_x {6.5 26.5 46.5 66.5}
set row_y {24.0 42.4 60.8 79.2 97.6 116.0}
set names [dict create A {C1a C1b C1c C1d} B {C2a C2b C2c C2d}]
set dummies 0
set strip [expr {$unit + 1.6}]
foreach x $column_x kinds {DDDDDD DABABD DBABAD DDDDDD} {
    foreach y $row_y kind [split $kinds ""] {
        set centre [expr {$y + $unit / 2.0 + 0.2}]
        if {$kind eq "D"} {
            layout::device dummy_c[incr dummies] $mim $x $y w $unit l $unit
            layout::path metal4 1.0 [expr {$x + $unit - 0.5}] $centre [expr {$x + $strip}] $centre
            continue
        }
        set rest [lassign [dict get $names $kind] name]
        dict set names $kind $rest
        layout::device $name $mim $x $y w $unit l $unit
        # bottom plate down to the op_z or on_z line of its column
        set drop [expr {$x + $unit + (($kind eq "A") == ($x < 40) ? 0.6 : 1.2)}]
        layout::via metal2 metal3 $drop $centre
    }
}
lassign $column_x - col1 col2
lassign $row_y row0 row1 - - row4 row5

# Dummies tied to vss by a metal4 chain round the outer rows and beside the
# outer columns, each dummy's plates joined by its own strip. Metal3 would have
# to keep 1.34 um from every plate.
set low_gap [expr {$row1 - 1.0}]
set high_gap [expr {$row5 - 1.0}]
foreach y [list $low_gap $high_gap] {layout::path metal4 0.8 [expr {6.5 + $strip}] $y 85.6 $y}
foreach x [lmap column $column_x {expr {$column + $strip}}] {
    layout::path metal4 0.8 $x [expr {$row0 + $unit}] $x $low_gap
    layout::path metal4 0.8 $x $high_gap $x [expr {$row5 + 0.5}]
}
foreach y $row_y {
    set centre [expr {$y + $unit / 2.0 + 0.2}]
    layout::path metal4 0.8 [expr {6.5 + $strip - 0.4}] $centre 25.4 $centre
    layout::path metal4 0.8 [expr {66.5 + $strip - 0.4}] $centre 85.6 $centre
}
layout::path metal4 0.8 25.4 $low_gap 25.4 [expr {$row5 + 8.2}]
layout::path metal4 0.8 85.6 0.5 85.6 [expr {$row5 + 8.2}]
layout::via metal3 metal4 85.6 0.5

# top plates of the active units (out): a spine up each active column, joined
# in the inner row gaps, and over to the out spine on metal5
set spine1 [expr {$col1 + $unit / 2.0}]
set spine2 [expr {$col2 + $unit / 2.0}]
foreach x [list $spine1 $spine2] {
    layout::path metal4 2.0 $x [expr {$row1 + $unit / 2.0}] $x [expr {$row4 + $unit / 2.0}]
}
foreach y [lrange $row_y 2 4] {
    layout::path metal4 0.6 $spine1 [expr {$y - 1.0}] $spine2 [expr {$y - 1.0}]
}
set exit_y [expr {[lindex $row_y 3] - 1.0}]
layout::via metal4 metal5 $spine2 $exit_y
layout::path metal5 1.6 $spine2 $exit_y 88.2 $exit_y
layout::via metal3 metal5 88.2 $exit_y
layout::path metal3 0.6 88.2 $exit_y 89.5 $exit_y
layout::pin out metal3 89.5 $exit_y 0.8

# op_z lines (metal2) stop above the on_z bus and drop to a metal1 bus; on_z
# lines reach their own metal2 bus
set op_z [list [expr {$col1 + $unit + 0.6}] [expr {$col2 + $unit + 1.2}]]
set on_z [list [expr {$col1 + $unit + 1.2}] [expr {$col2 + $unit + 0.6}]]
foreach x $op_z {
    layout::path metal2 0.3 $x 23.2 $x [expr {$row4 + 8.2}]
    hop m1 $x 23.2 $x 21.8
}
foreach x $on_z {layout::path metal2 0.3 $x 22.4 $x [expr {$row4 + 8.2}]}
m2 {*}[lindex $on_z 0] 22.4 {*}[lindex $on_z 1] 22.4

# Nulling resistors and their bypass units: R1 and C3a on the op side, R2 and C4a on the on side
lassign [dict get [layout::device R1 sky130_fd_pr__res_high_po_1p41 37.0 2.7 l 10.6] offset] x1 y1
layout::device C3a $mim 40.5 3.5 w 14 l 14
lassign [dict get [layout::device R2 sky130_fd_pr__res_high_po_1p41 57.5 2.7 l 10.6] offset] x2 y2
layout::device C4a $mim 61.0 3.5 w 14 l 14

# op: from M4's drain strap to R1's lower end and C3a's bottom plate
set y $drain_y(M4)
m2 [expr {$right(M4) + 0.9}] $y [expr {40.5 + 14.8}] $y
m2 $x1 $y $x1 [expr {$y1 - 6.3}]
v1 $x1 [expr {$y1 - 6.3}]
layout::via metal2 metal3 [expr {40.5 + 14.8}] $y

# on: from M4's source along y = 8.5 to R2's lower end and C4a's bottom plate
v1 [expr {$right(M4) + 1.4}] 8.5
m2 [expr {$right(M4) + 1.4}] 8.5 [expr {61.0 + 14.8}] 8.5
m2 $x2 8.5 $x2 [expr {$y2 - 6.3}]
v1 $x2 [expr {$y2 - 6.3}]
layout::via metal2 metal3 [expr {61.0 + 14.8}] 8.5

# op_z: R1's upper end and C3a's top plate to the metal1 bus at y = 21.8
layout::path metal1 0.3 $x1 [expr {$y1 + 6.3}] $x1 21.8 [lindex $op_z 1] 21.8
layout::path metal4 1.0 42.0 15.0 42.0 21.8
layout::via metal1 metal4 42.0 21.8

# on_z: R2's upper end and C4a's top plate to the on_z bus at y = 22.4
v1 $x2 [expr {$y2 + 6.3}]
m2 $x2 [expr {$y2 + 6.3}] $x2 22.4 [lindex $on_z 0] 22.4
layout::path metal4 0.6 62.0 15.0 62.0 22.4 [lindex $on_z 1] 22.4
layout::via metal2 metal4 [lindex $on_z 1] 22.4

layout::supplies 90 166 45 {vdd vss}

layout::finish
quit -noprompt
