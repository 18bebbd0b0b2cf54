# Zaro output stage: class-AB control, output pair and the Miller array

source [file join [file dirname [info script]] lib.tcl]
layout::start zaro_output {vdd vss op on out vcp vcn nbias pbias pcasc_sum}
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set mim sky130_fd_pr__cap_mim_m3_1

# Outline 90 x 166 um: NMOS row at the bottom, the Miller array in the middle,
# PMOS row at the top. Nets that join the two rows run on metal2 lines in the
# left margin, each ending on a bus of its own below the PMOS row and above the
# NMOS row, ordered so that no bus crosses another net's line.
set line [dict create nbias 0.6 vcn 1.3 pbias 2.0 vcp 2.7 op 3.4 on 4.1 pcasc_sum 4.8]
set top_bus [dict create vcn 136.5 pbias 135.8 vcp 135.1 op 134.4 on 133.7 pcasc_sum 133.0]
set bottom_bus [dict create nbias 18.6 vcn 19.3 vcp 20.0 op 20.7 on 21.4 pcasc_sum 22.1]

# metal1 riser from a strap end at (x, from) to a bus
proc riser {x from to} {
    layout::via metal1 metal2 $x $from
    layout::path metal1 0.26 $x $from $x $to
    layout::via metal1 metal2 $x $to
}

proc bus {net bus x} {
    layout::path metal2 0.4 [dict get $::line $net] [dict get $bus $net] $x [dict get $bus $net]
}

# strap over a device, carried to a point beside it
proc side {device kind y x} {
    set xs [layout::strap $device $kind $y]
    layout::path metal2 0.4 [lindex $xs 0] $y $x $y
    layout::path metal2 0.4 [lindex $xs end] $y $x $y
}

# PMOS row
set y 137.0
set m10 [layout::device M10 $pfet 2.5 $y w 10 l 2 nf 2]
set m3 [layout::device M3 $pfet 9.6 $y w 10 l 0.5 nf 1]
set m6 [layout::device M6 $pfet 13.2 $y w 15 l 0.5 nf 2]
set m5 [layout::device M5 $pfet 17.0 $y w 23 l 1 nf 4]
set m1 [layout::device M1 $pfet 24.6 $y w 20 l 1 nf 32]
set m11 [layout::device M11 $pfet 69.0 $y w 19 l 1 nf 4]
set m12 [layout::device M12 $pfet 76.2 $y w 20 l 0.35 nf 17]
set source_y [expr {$y + 1.6}]
foreach device [list $m10 $m3 $m6 $m5 $m1 $m11 $m12] {
    set name [dict get $device name]
    set drain_y($name) [expr {[lindex [dict get $device columns] 0 2] - 0.8}]
    set bar($name) [layout::gates $device left]
    set right($name) [lindex [dict get $device box] 2]
}
# the ring's top side runs along the tops of the fingers, so that no p diffusion
# is more than 15 um from a tap
layout::ring ntap 1.3 132.3 89.7 161.6
foreach x {1.9 89.1} {
    layout::via metal1 metal2 $x 161.515
    layout::path metal2 0.4 $x 161.515 $x 165.5
    layout::via metal2 metal3 $x 165.5
}

# vdd sources up to the strip, beside each device
foreach {device x} [list $m10 [expr {$right(M10) + 1.05}] $m5 [expr {$right(M5) + 0.45}] \
        $m1 24.0 $m11 67.85] {
    side $device source $source_y $x
    layout::path metal2 0.4 $x $source_y $x 165.5
    layout::via metal2 metal3 $x 165.5
}

# diodes: drain strap to the gate bar
foreach device [list $m6 $m5 $m11 $m12] {
    set name [dict get $device name]
    side $device drain $drain_y($name) $bar($name)
    layout::via metal1 metal2 $bar($name) $drain_y($name)
    layout::path metal1 0.23 $bar($name) $drain_y($name) $bar($name) [dict get $device top]
}

# stack_p: M6 source to M5; rep_p: M12 source to M11's drain
side $m6 source 140.0 $bar(M5)
layout::via metal1 metal2 $bar(M5) 140.0
set x [expr {$right(M11) + 0.45}]
side $m12 source $source_y $x
riser $x $source_y $drain_y(M11)
side $m11 drain $drain_y(M11) $x

# gates down to the top buses
foreach {net name} {pbias M10 vcp M6 op M1 pcasc_sum M12} {
    set y [dict get $top_bus $net]
    layout::path metal1 0.23 $bar($name) [dict get [set [string tolower $name]] bottom] $bar($name) $y
    layout::via metal1 metal2 $bar($name) $y
    bus $net $top_bus $bar($name)
}
layout::path metal1 0.23 $bar(M3) [dict get $m3 bottom] $bar(M3) [dict get $top_bus vcp]
layout::via metal1 metal2 $bar(M3) [dict get $top_bus vcp]

# M3 source op and drain on, M10 drain vcn
set x [expr {$right(M3) + 0.45}]
side $m3 source $source_y $x
riser $x $source_y [dict get $top_bus op]
set x [expr {$right(M3) + 1.05}]
side $m3 drain $drain_y(M3) $x
riser $x $drain_y(M3) [dict get $top_bus on]
bus on $top_bus $x
set x [expr {$right(M10) + 0.45}]
side $m10 drain $drain_y(M10) $x
riser $x $drain_y(M10) [dict get $top_bus vcn]
bus vcn $top_bus $x

# M1 drain (out) up to metal4 and across to the spine in the right margin
set x [expr {$right(M1) + 0.45}]
side $m1 drain $drain_y(M1) $x
layout::via metal2 metal4 $x $drain_y(M1)
layout::path metal4 0.6 $x $drain_y(M1) $x 160.0
layout::via metal4 metal5 $x 160.0
layout::path metal5 1.6 $x 160.0 88.2 160.0 88.2 3.0

# NMOS row
set y 4.0
set m2 [layout::device M2 $nfet 7.0 $y w 5 l 0.25 nf 12]
set m4 [layout::device M4 $nfet 16.0 $y w 4 l 0.5 nf 1]
set m7 [layout::device M7 $nfet 19.5 $y w 10 l 2 nf 1]
set m8 [layout::device M8 $nfet 24.5 $y w 8.2 l 0.25 nf 1]
set m9 [layout::device M9 $nfet 27.7 $y w 11.5 l 0.5 nf 1]
set m13 [layout::device M13 $nfet 31.0 $y w 3 l 2 nf 1]
set source_y [expr {$y + 0.9}]
foreach device [list $m2 $m4 $m7 $m8 $m9 $m13] {
    set name [dict get $device name]
    set drain_y($name) [expr {[lindex [dict get $device columns] 0 2] - 0.5}]
    set bar($name) [layout::gates $device left]
    set right($name) [lindex [dict get $device box] 2]
}
layout::ring ptap 5.5 0.3 35.5 23.0
for {set x 7} {$x < 35} {incr x 4} {
    layout::via metal1 metal3 $x 0.39
}

# vss sources down to the ring
foreach device [list $m2 $m7 $m8 $m13] {
    set x [expr {$right([dict get $device name]) + 0.4}]
    side $device source $source_y $x
    layout::via metal1 metal2 $x $source_y
    layout::path metal1 0.26 $x $source_y $x 0.39
}

# diodes and stack_n
foreach device [list $m8 $m9] {
    set name [dict get $device name]
    side $device drain $drain_y($name) $bar($name)
    layout::via metal1 metal2 $bar($name) $drain_y($name)
}
side $m9 source 6.0 [expr {$right(M8) + 0.9}]
riser [expr {$right(M8) + 0.9}] 6.0 $drain_y(M8)
side $m8 drain $drain_y(M8) [expr {$right(M8) + 0.9}]

# gates up to the bottom buses
foreach {net name} {on M2 vcn M4 nbias M7 vcn M9 nbias M13} {
    set y [dict get $bottom_bus $net]
    layout::path metal1 0.23 $bar($name) [dict get [set [string tolower $name]] top] $bar($name) $y
    layout::via metal1 metal2 $bar($name) $y
}
foreach net {nbias vcn on} {
    bus $net $bottom_bus $bar(M13)
}

# drains and M4's source up to the bottom buses
foreach {net name kind offset} {op M4 drain 0.9 on M4 source 1.4 vcp M7 drain 0.9 pcasc_sum M13 drain 0.9} {
    set device [set [string tolower $name]]
    set y [expr {$kind eq "drain" ? $drain_y($name) : $source_y}]
    set x [expr {$right($name) + $offset}]
    side $device $kind $y $x
    riser $x $y [dict get $bottom_bus $net]
    bus $net $bottom_bus $x
}

# M2 drain (out) to the spine on metal4 below the bypass units
set x [expr {$right(M2) + 0.4}]
side $m2 drain $drain_y(M2) $x
layout::via metal2 metal4 $x $drain_y(M2)
layout::via metal4 metal5 [expr {$x + 1.2}] $drain_y(M2)
layout::path metal4 0.6 $x $drain_y(M2) [expr {$x + 1.2}] $drain_y(M2)
layout::path metal5 1.6 [expr {$x + 1.2}] $drain_y(M2) [expr {$x + 1.2}] 3.0 88.2 3.0

# left margin lines and pins
foreach {net low high} [list nbias [dict get $bottom_bus nbias] 70 \
        vcn [dict get $bottom_bus vcn] [dict get $top_bus vcn] \
        pbias 73 [dict get $top_bus pbias] \
        vcp [dict get $bottom_bus vcp] [dict get $top_bus vcp] \
        op [dict get $bottom_bus op] [dict get $top_bus op] \
        on [dict get $bottom_bus on] [dict get $top_bus on] \
        pcasc_sum [dict get $bottom_bus pcasc_sum] [dict get $top_bus pcasc_sum]] {
    layout::path metal2 0.3 [dict get $line $net] $low [dict get $line $net] $high
}
foreach {net y} {op 110 on 30 pcasc_sum 100 nbias 70 pbias 73} {
    layout::path metal3 0.4 0.5 $y [dict get $line $net] $y
    layout::via metal2 metal3 [dict get $line $net] $y
    layout::pin $net metal3 0.5 $y 0.8
}
foreach {net y} {vcp 90 vcn 85} {
    layout::via metal2 metal3 [dict get $line $net] $y
    layout::pin $net metal3 [dict get $line $net] $y 0.8
}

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
foreach y [list $low_gap $high_gap] {
    layout::path metal4 0.8 [expr {6.5 + $strip}] $y 85.6 $y
}
foreach x $column_x {
    layout::path metal4 0.8 [expr {$x + $strip}] [expr {$row0 + $unit}] [expr {$x + $strip}] $low_gap
    layout::path metal4 0.8 [expr {$x + $strip}] $high_gap [expr {$x + $strip}] [expr {$row5 + 0.5}]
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
foreach x [list $col1 $col2] {
    layout::path metal4 2.0 [expr {$x + $unit / 2.0}] [expr {$row1 + $unit / 2.0}] \
        [expr {$x + $unit / 2.0}] [expr {$row4 + $unit / 2.0}]
}
set spine1 [expr {$col1 + $unit / 2.0}]
set spine2 [expr {$col2 + $unit / 2.0}]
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
    riser $x 23.2 21.8
}
foreach x $on_z {
    layout::path metal2 0.3 $x 22.4 $x [expr {$row4 + 8.2}]
}
layout::path metal2 0.4 {*}[lindex $on_z 0] 22.4 {*}[lindex $on_z 1] 22.4

# Nulling resistors and their bypass units: R1 and C3a on the op side, R2 and C4a on the on side
set r1 [layout::device R1 sky130_fd_pr__res_high_po_1p41 37.0 2.7 l 10.6]
set c3 [layout::device C3a $mim 40.5 3.5 w 14 l 14]
set r2 [layout::device R2 sky130_fd_pr__res_high_po_1p41 57.5 2.7 l 10.6]
set c4 [layout::device C4a $mim 61.0 3.5 w 14 l 14]
foreach {name device} [list R1 $r1 R2 $r2] {
    lassign [dict get $device offset] rx ry
    set lower($name) [list $rx [expr {$ry - 6.3}]]
    set upper($name) [list $rx [expr {$ry + 6.3}]]
}

# op: from M4's drain strap to R1's lower end and C3a's bottom plate
lassign $lower(R1) rx ry
set y $drain_y(M4)
layout::path metal2 0.4 [expr {$right(M4) + 0.9}] $y [expr {40.5 + 14.8}] $y
layout::path metal2 0.4 $rx $y $rx $ry
layout::via metal1 metal2 $rx $ry
layout::via metal2 metal3 [expr {40.5 + 14.8}] $y

# on: from M4's source along y = 8.5 to R2's lower end and C4a's bottom plate
lassign $lower(R2) rx ry
layout::via metal1 metal2 [expr {$right(M4) + 1.4}] 8.5
layout::path metal2 0.4 [expr {$right(M4) + 1.4}] 8.5 [expr {61.0 + 14.8}] 8.5
layout::path metal2 0.4 $rx 8.5 $rx $ry
layout::via metal1 metal2 $rx $ry
layout::via metal2 metal3 [expr {61.0 + 14.8}] 8.5

# op_z: R1's upper end and C3a's top plate to the metal1 bus at y = 21.8
lassign $upper(R1) rx ry
layout::path metal1 0.3 $rx $ry $rx 21.8 [lindex $op_z 1] 21.8
layout::path metal4 1.0 42.0 15.0 42.0 21.8
layout::via metal1 metal4 42.0 21.8

# on_z: R2's upper end and C4a's top plate to the on_z bus at y = 22.4
lassign $upper(R2) rx ry
layout::via metal1 metal2 $rx $ry
layout::path metal2 0.4 $rx $ry $rx 22.4 [lindex $on_z 0] 22.4
layout::path metal4 0.6 62.0 15.0 62.0 22.4 [lindex $on_z 1] 22.4
layout::via metal2 metal4 [lindex $on_z 1] 22.4

# supply strips and pins
layout::rect metal3 0 165 90 166
layout::rect metal3 0 0 90 1
layout::pin vdd metal3 45 165.5 0.8
layout::pin vss metal3 45 0.5 0.8

layout::finish
quit -noprompt
