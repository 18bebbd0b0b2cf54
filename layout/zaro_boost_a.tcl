# Boost A, a p-input folded cascode with an n mirror load and an output clamp
source [file join [file dirname [info script]] lib.tcl]

namespace import -force layout::rows::*

layout::start zaro_boost_a {vdd vss inp inn out nbias pbias pcasc ncasc_fixed}
set dummies 0
set n sky130_fd_pr__nfet_01v8_lvt
set p sky130_fd_pr__pfet_01v8_lvt

# p devices under the vdd strip, each group in its own ntap ring, gates at the
# bottom and sources up to the ring
layout::ring ntap 5 21.8 18.3 29.64
lassign [row 5.47 22.36 0.2 $p {w 6 l 2 topc 0} {M8 1 M9 1}] m8 m9
layout::ring ntap 18.9 17.8 32.48 29.64
lassign [row 19.37 18.36 0.2 $p {w 10 l 1 topc 0} {M10_1 1 M11_1 1 M11_2 1 M10_2 1}] \
    m10_1 m11_1 m11_2 m10_2
layout::ring ntap 33.1 23.7 42.4 29.64
lassign [row 33.57 24.36 0.2 $p {w 4 l 1 topc 0} {M2 1 M3 1}] m2 m3
layout::ring ntap 43 17.8 46.88 29.64
set m1 [layout::device M1 $p 43.47 18.36 w 10 l 2 nf 1 topc 0]
layout::rect nwell 4.8 17.6 47.08 29.84
foreach {x1 x2} {5.47 8.41 14.89 17.83 19.37 21.31 30.07 32.01 33.57 35.51 39.99 41.93} {
    layout::rect metal1 $x1 29 $x2 29.55
}
tie [list $m8 $m9 $m1] source 29.55
bar $m8 $m9
bar $m10_1 $m10_2
foreach device [list $m2 $m3 $m1] {bar $device}

# top_p and top_n, mirror and out, tail
straps [list $m10_1 $m10_2] source 25.5
straps [list $m11_1 $m11_2] source 26.5
route 11.225 25.5 28.255 25.5
route 14.365 26.5 26.115 26.5
straps [list $m10_1 $m10_2] drain 22
straps [list $m11_1 $m11_2] drain 21
route 23.125 22 29.545 22
route 25.265 21 27.405 21
straps [list $m2 $m3] source 27.5
route 36.035 27.5 46.085 27.5

# n devices over the vss strip: cascodes M6 M7, fold sources M4 M5, clamp M12
layout::ring ptap 19.4 0.3 27.86 6.84
lassign [row 19.87 0.8 0.4 $n {w 5 l 1 topc 0} {M6 1 M7 1}] m6 m7
layout::ring ptap 40.3 0.3 48.76 4.9
lassign [row 40.77 0.8 0.4 $n {w 2.5 l 1 botc 0} {M4 1 M5 1}] m4 m5
layout::ring ptap 50 0.3 52.3 3.2
set m12 [layout::device M12 $n 50.71 0.8 w 1 l 0.5 nf 1 botc 0]
foreach x1 {19.87 25.81 40.77 46.71} {layout::rect metal1 $x1 0.4 [expr {$x1 + 1.58}] 0.8}
tie [list $m4 $m5] source 0.4
bar $m6 $m7
bar $m4 $m5
bar $m12

# fold_p, fold_n and mirror between the two n groups and up to M2, M3, M10
foreach {device kind y} [list $m6 source 3 $m7 source 2 $m4 drain 3 $m5 drain 2 $m6 drain 4.2] {
    layout::strap $device $kind $y
}
route 21.995 3 44.185 3
route 23.975 2 46.165 2
route 37.325 26 metal2 37.325 23.3 37.325 3
route 39.465 26 metal2 39.465 23.3 39.465 2
route 23.285 4.2 43.54 4.2
layout::path metal1 0.3 43.54 4.2 43.54 3.705
route 29.545 22 metal2 29.545 17.4 29.545 4.2
route 25.265 21 metal2 25.265 17.4 25.265 7.4 metal2 25.265 5.2

# out to the clamp, C6 and the pin
# C6 stands on the vss strip with its bottom plate joining the strip, so the
# metal3 and metal4 it brings stay within 6.3 um of the bottom edge.
layout::device C6 sky130_fd_pr__cap_mim_m3_1 56 0 w 4 l 4
layout::path metal4 0.5 58.2 3.5 58.2 6
layout::via metal2 metal4 58.2 6
layout::path metal2 0.3 58.2 6 58.2 7.4
route 25.265 7.4 67 7.4 67 20 69.5 20
route 50.855 1.43 49.6 1.43 49.6 7.4

# tail to the clamp gate, vdd to its drain
route 46.085 27.5 metal2 46.085 17.4 46.085 6 51.25 6 metal2 51.25 2.5
layout::path metal1 0.26 51.25 2.205 51.25 2.5
route 51.645 1.43 53.2 1.43 53.2 18.5 46.8 18.5

# inputs and bias
route 0.5 18 6 18 6 16.5 36.68 16.5 36.68 23.3 metal2 36.68 24.54
route 38.82 24.54 metal2 38.82 23.3 38.82 16 66 16 66 26 69.5 26
route 0.5 9 44.94 9 44.94 17.4 metal2 44.94 18.54
route 10.08 9 10.08 21.4 metal2 10.08 22.54
route 0.5 12 28.9 12 28.9 17.4 metal2 28.9 18.54
route 0.5 15 1.6 15 1.6 0.965 22.64 0.965

# supplies and pins
foreach x {21 24 27 42 47 50.6 51.7} {layout::via metal1 metal3 $x 0.385}
foreach x {7 12 16 21 25 30 35 40 44.6 46.2} {layout::via metal1 metal3 $x 29.555}
layout::supplies 70 30 35

# nbias reaches no device in this cell, so its pin stands alone
foreach {net x y} {nbias 0.5 6 pbias 0.5 9 pcasc 0.5 12 ncasc_fixed 0.5 15 inp 0.5 18
        out 69.5 20 inn 69.5 26} {
    layout::pad $net $x $y
}

layout::finish
quit -noprompt
