# Input stage with its n and p pairs, tail mirrors, tail switches and steering mirrors
source [file join [file dirname [info script]] lib.tcl]

namespace import -force layout::rows::*

proc finger {device index} {
    set columns [dict get $device columns]
    return [expr {([lindex $columns $index 0] + [lindex $columns [expr {$index + 1}] 0]) / 2.0}]
}

proc first {device kind} {lindex [layout::terminals $device $kind] 0}

# Gate of a pair unit to its track in the channel between the rows
proc stub {device x y} {
    bar $device
    layout::path metal1 0.26 $x [dict get $device top] $x $y
    layout::via metal1 metal2 $x $y
}

layout::start zaro_input {vdd vss inp inn px1 px2 nx1 nx2 nbias pbias vsw_p vsw_n}
set dummies 0
set n sky130_fd_pr__nfet_01v8_lvt
set p sky130_fd_pr__pfet_01v8_lvt

# p pair as a cross-quad, M4 M5 over M5 M4, in an ntap ring on tail_p inside a ptap ring
layout::ring ptap 38 0.3 67.4 30.24
layout::ring ntap 38.94 1.24 66.46 29.3
row 39.65 1.83 0.2 $p {w 1 l 2 topc 0} {dummy 4 dummy 4}
lassign [row 39.65 3.84 0.2 $p {w 10 l 2 botc 0} {M5_2 4 M4_2 4}] m5_2 m4_2
lassign [row 39.65 15.89 0.2 $p {w 10 l 2 topc 0} {M4_1 4 M5_1 4}] m4_1 m5_1
row 39.65 26.9 0.2 $p {w 1 l 2 botc 0} {dummy 4 dummy 4}

# dummies and sources on tail_p through the ring
foreach {x1 y1 x2 y2} {39.04 1.34 66.36 3.64  39.04 26.9 66.36 29.2
        39.04 3.64 42.59 26.9  62.81 3.64 66.36 26.9} {
    layout::rect metal1 $x1 $y1 $x2 $y2
}
tie [list $m4_2 $m5_2] source 3.64
tie [list $m4_1 $m5_1] source 26.9

# gates in the channel, inp on the lower track and inn on the upper
stub $m4_1 [finger $m4_1 2] 15.57
stub $m4_2 [finger $m4_2 2] 15.57
stub $m5_1 [finger $m5_1 1] 14.97
stub $m5_2 [finger $m5_2 1] 14.97

# drains of the lower row straight to the pins, of the upper row down beside them
foreach {device y} [list $m4_2 9 $m5_2 12 $m4_1 20.1 $m5_1 22.5] {layout::strap $device drain $y}
route [first $m4_2 drain] 9 69.5 9
route [first $m5_2 drain] 12 69.5 12
route [first $m4_1 drain] 20.1 68 20.1 68 9
route [first $m5_1 drain] 22.5 68.6 22.5 68.6 12

# n pair as a cross-quad, M1 M2 over M2 M1, in a ptap ring inside a second one
layout::ring ptap 53.12 29.9 67.4 58.81
layout::ring ptap 53.86 30.64 66.66 58.07
row 54.5 31.28 0.4 $n {w 1 l 2 topc 0} {dummy 1 dummy 1}
lassign [row 54.5 33.15 0.4 $n {w 10 l 2 botc 0} {M2_2 1 M1_2 1}] m2_2 m1_2
lassign [row 54.5 44.99 0.4 $n {w 10 l 2 topc 0} {M1_1 1 M2_1 1}] m1_1 m2_1
row 54.5 55.86 0.4 $n {w 1 l 2 botc 0} {dummy 1 dummy 1}
foreach {x1 y1 x2 y2} {53.96 30.74 66.56 32.85  53.96 55.86 66.56 57.97
        53.96 32.85 57.08 55.86  63.44 32.85 66.56 55.86
        53.2 31.5 53.95 32  66.6 31.5 67.3 32  53.2 57 53.95 57.5  66.6 57 67.3 57.5
        60.2 30 60.6 30.7  60.2 58 60.6 58.7} {
    layout::rect metal1 $x1 $y1 $x2 $y2
}

stub $m1_1 59.22 44.655
stub $m1_2 62.2 44.655
stub $m2_1 61.3 44.055
stub $m2_2 58.32 44.055

foreach {device y} [list $m1_1 52 $m2_1 55 $m1_2 34.9 $m2_2 38.5] {layout::strap $device drain $y}
route [first $m1_1 drain] 52 69.5 52
route [first $m2_1 drain] 55 69.5 55
route [first $m1_2 drain] 34.9 68 34.9 68 52
route [first $m2_2 drain] 38.5 68.6 38.5 68.6 55

# inputs to both pairs
route 0.5 30 36.8 30
route [finger $m5_1 1] 14.97 36.8 14.97 36.8 33.8 51.3 33.8 51.3 44.055 61.3 44.055
route 0.5 33 51.9 33 51.9 44.655 62.2 44.655
route [finger $m4_2 2] 15.57 37.4 15.57 37.4 33

# p tail mirror M6 M15 M6 beside M10 and M14, in an ntap ring on vdd
layout::ring ntap 4.4 1.4 35.66 17.24
layout::tap_bar ntap 16.3 1.57 16.47 17.07
set m14 [layout::device M14 $p 4.99 2.04 w 10 l 2 nf 1 botc 0]
set m10 [layout::device M10 $p 8.83 2.04 w 13 l 1 nf 5 botc 0]
lassign [row 16.83 2.04 0.2 $p {w 10 l 1 botc 0} {M6_1 3 M15 3 M6_2 3}] m6_1 m15 m6_2
foreach x1 {16.83 33.13} {layout::rect metal1 $x1 1.5 [expr {$x1 + 1.94}] 2.04}
tie [list $m14 $m6_1 $m15 $m6_2] source 1.5
foreach device [list $m10 $m14] {bar $device}
bar $m6_1 $m6_2
tie [list $m15] drain 12.67
layout::strap $m10 source 7
straps [list $m6_1 $m6_2] drain 7
route 9.155 7 39.02 7
layout::strap $m10 drain 11

# n tail mirror M3 M13 M3 beside M7, and above it the steering mirror
# M12 M11 M12 M11 M12 beside M16, in a ptap ring split in four
layout::ring ptap 4.9 34.4 31.32 52.74
layout::tap_bar ptap 5.07 45.95 31.15 46.12
layout::tap_bar ptap 8.56 34.57 8.73 45.95
layout::tap_bar ptap 8.56 46.12 8.73 52.57
set m7 [layout::device M7 $n 5.39 35 w 10 l 1 nf 2 topc 0]
lassign [row 9.31 35 0.4 $n {w 10 l 2 topc 0} {M3_1 2 M13 2 M3_2 2}] m3_1 m13 m3_2
set m16 [layout::device M16 $n 5.54 46.51 w 5 l 2 nf 1 botc 0]
lassign [row 9.02 46.51 0.4 $n {w 5 l 2 botc 0} {M12_1 1 M11_1 1 M12_2 1 M11_2 1 M12_3 1}] \
    m12_1 m11_1 m12_2 m11_2 m12_3
foreach {x1 x2} {9.31 11.89 28.1 30.68} {layout::rect metal1 $x1 45.57 $x2 46.03}
foreach {x1 x2} {9.02 11.6 26.9 29.48} {layout::rect metal1 $x1 46.03 $x2 46.51}
tie [list $m3_1 $m13 $m3_2] source 46
tie [list $m16 $m12_1 $m11_1 $m12_2 $m11_2 $m12_3] source 46.1
foreach device [list $m7 $m16] {bar $device}
bar $m3_1 $m3_2
bar $m12_1 $m12_3
tie [list $m13] drain 35.165
tie [list $m11_1 $m11_2] drain 51.915

# tail_n from M7, M3 and M12 to both rows of the n pair
straps [list $m7 $m1_2 $m2_2] source 41
straps [list $m1_1 $m2_1] source 49
straps [list $m3_1 $m3_2] drain 41
straps [list $m12_1 $m12_2 $m12_3] drain 49
route 5.535 41 60.605 41
route 14.435 49 60.605 49
route 52.5 41 52.5 49
layout::strap $m7 drain 43
layout::strap $m16 drain 47.5

# p steering mirror M9 M8 M9 M8 M9 in an ntap ring under the vdd strip
layout::ring ntap 4.4 56.57 41.1 63.64
lassign [row 4.99 57.19 0.2 $p {w 5 l 2 topc 0} {M9_1 2 M8_1 2 M9_2 3 M8_2 2 M9_3 2}] \
    m9_1 m8_1 m9_2 m8_2 m9_3
foreach {x1 x2} {4.99 7.93 37.57 40.51} {layout::rect metal1 $x1 63 $x2 63.55}
tie [list $m9_1 $m8_1 $m9_2 $m8_2 $m9_3] source 63.55
bar $m9_1 $m9_3
tie [list $m8_1 $m8_2] drain 57.37
straps [list $m9_1 $m9_2 $m9_3] drain 60

# tail_p, nt_g, steer_p, pt_g and steer_n between the blocks
route [first $m9_1 drain] 60 42 60 42 31.3 metal2 42 29.22
route 7.605 10 metal1 8.11 10 8.11 16.5 metal2 8.11 17.7 8.11 19 18.85 19 18.85 34 \
    metal2 18.85 35.165
route 15.605 11 8.66 11 8.66 16.5 metal2 8.66 17.7 8.66 20 33 20 33 51.915 25.21 51.915
route 25.95 12.67 metal2 25.95 17.7 25.95 21 34 21 34 47.5 7.975 47.5
route 6.825 43 1.6 43 1.6 57.37 9.6 57.37
foreach y {37.5 46.04 50.7} {route 31.23 $y 53.2 $y}

# bias inputs up the left edge
route 0.5 6 3.4 6 3.4 51.915 6.83 51.915
route 0.5 9 1.6 9 1.6 12.67 6.46 12.67
route 0.5 12 2.8 12 2.8 35.165 6.18 35.165
route 0.5 15 2.2 15 2.2 15.67 9.8 15.67

# supplies and pins
layout::rect metal1 3.9 1.4 4.4 63.64
foreach x {40 46 52 58 64} {layout::via metal1 metal3 $x 0.4}
foreach x {6 12 20 28 36} {layout::via metal1 metal3 $x 63.55}
layout::supplies 70 64 35
foreach {net y} {nbias 6 pbias 9 vsw_n 12 vsw_p 15 inp 30 inn 33} {layout::pad $net 0.5 $y}
foreach {net y} {nx1 9 nx2 12 px1 52 px2 55} {layout::pad $net 69.5 $y}

layout::finish
quit -noprompt
