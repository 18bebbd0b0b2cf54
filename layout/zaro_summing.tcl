# Zaro summing stage: mirrors P and N with their cascodes, floating current source and its bias
source [file join [file dirname [info script]] lib.tcl]

layout::start zaro_summing {vdd vss px1 px2 nx1 nx2 op on pcasc ncasc ba bb nbias pbias pg ng}
set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8_lvt

namespace import -force layout::columns::*

# Supply strips and pins
layout::supplies 50 166 25
foreach {net x y from} {nx1 0.5 41 metal1  nx2 0.5 44 metal1  ncasc 0.5 50 metal1
        nbias 0.5 53 metal1  pbias 0.5 56 metal1  px1 0.5 84 metal1  px2 0.5 87 metal1
        ba 0.5 23 metal2  bb 0.5 140 metal2  ng 49.5 10 metal1  on 49.5 30 metal2
        pcasc 49.5 100 metal2  op 49.5 110 metal2  pg 49.5 150 metal1} {
    layout::pad $net $x $y $from
}
foreach x {4 13.5 23 30 36} {layout::bar_to_strip $x 1.4 0.5}
foreach x {12.5 25 37.5} {layout::bar_to_strip $x 157.95 165.5}

# Degeneration R1 and R2 as series halves, A B B A, a dummy at each end
layout::ring ptap 2.3 1.3 24.7 13.04
foreach name {dummy_1 R1_1 R2_1 R2_2 R1_2 dummy_2} x {3.45 6.9 10.35 13.8 17.25 20.7} {
    layout::device $name sky130_fd_pr__res_high_po_2p85 $x 2.24 l 5.7 guard 0
}
foreach x {4.875 8.325 11.775 22.125} {layout::stripe metal1 $x 11.02 12.95 0.8}
foreach x {4.875 22.125} {layout::stripe metal1 $x 1.4 3.32 0.8}
layout::path metal1 1.0 11.775 3.32 15.225 3.32
hop m2 8.325 3.32 18.675 3.32

# Mirror N: M9 and M10 in A B B A, a dummy at each end
layout::ring ptap 2.5 27.05 24.5 41.5
foreach name {dummy_3 M9_1 M10_1 M10_2 M9_2 dummy_4} x {3.76 7.14 10.52 13.9 17.28 20.66} {
    set $name [layout::device $name $nfet $x 27.99 w 12 l 2 nf 1 topc 1 botc 0]
}
dummy $dummy_3 0 2.6
dummy $dummy_4 1 24.4
foreach unit [list $M9_1 $M9_2] {straps $unit source 28.99 drain 38.49}
foreach unit [list $M10_1 $M10_2] {straps $unit source 29.99 drain 36.99}
m2 7.285 28.99 18.675 28.99
m2 10.665 29.99 14.045 29.99
m2 12.955 36.99 16.335 36.99
m2 9.575 38.49 19.715 38.49
m1 7.585 40.395 19.415 40.395
foreach x {5.0 22.0} {layout::stripe metal1 $x 12.95 27.15 0.6}

# degen1 straight up, degen2 up the centre gap in metal1 under the degen1 strap
hop m2 18.675 11.02 18.675 28.99
hop m2 15.225 11.02 15.225 20.0 13.5 20.0 13.5 28.3
hop m1 13.5 28.3 13.5 29.99

# nx1 and nx2 from their pins, side by side and of equal length up to the cascodes
route m1 {0.5 41 0.5 42.2 12.9 42.2} m2 {12.9 38.49 12.9 45.94}
route m1 {0.5 44 0.5 43.0 13.9 43.0} m2 {13.9 45.94 13.9 39.29 13.5 39.29}
hop m1 13.5 39.29 13.5 36.99

# N cascodes M7 and M8 side by side
layout::ring ptap 7.9 43.5 19.1 55.95
foreach name {dummy_5 M7 M8 dummy_6} x {9.6 11.28 13.85 16.32} nf {1 2 2 1} {
    set $name [layout::device $name $nfet $x 44.44 w 10 l 0.5 nf $nf topc 1 botc 0]
}
dummy $dummy_5 0 8.0
dummy $dummy_6 1 19.0
straps $M7 source 45.94 drain 49.44
straps $M8 source 45.94 drain 51.94
foreach x {15.5 17.5} {layout::stripe metal1 $x 41.4 43.6 0.6}

# ncasc from the left; ba up the left edge and over the ring
set y [gate $M7]
route -via m1 {0.5 50 7.4 50} m2 [list 8.9 50 8.9 $y 12.215 $y]
set y [gate $M8]
route -via m2 {0.5 23 1.3 23 1.3 56.6} m1 {14.785 56.6} m2 [list 14.785 $y]

# ng: cascode drain, mirror gates, pin and floating source, up a corridor at x = 38.65
route m2 {12.215 49.44 19.6 49.44} m1 {38.65 49.44} m2 {38.65 10} m1 {49.5 10}
v1 18.5 40.495
route -via m2 {18.5 40.495 25.0 40.495} m1 {38.65 40.495}
m2 38.65 49.44 38.65 60.6

# on to its pin down the right edge
route m2 {14.785 51.94 19.6 51.94} m1 {48.7 51.94} m2 {48.7 30 49.5 30}

# Floating-source bias, n side: M15 over M16, M13 over R3
layout::ring ptap 28.5 1.3 37.8 26.11
set M16 [layout::device M16 $nfet 29.4 2.4 w 12 l 2 nf 1 topc 1 botc 0]
set M15 [layout::device M15 $nfet 29.4 15.6 w 4 l 0.5 nf 1 topc 1 botc 0]
set R3 [layout::device R3 sky130_fd_pr__res_high_po_1p41 33.5 2.4 l 11.4 guard 0]
set M13 [layout::device M13 $nfet 33.5 18.6 w 6 l 2 nf 1 topc 1 botc 0]
foreach device [list $M16 $M15] {
    gate $device
    to_gate $device 1
}
lassign [dict get $R3 offset] x y
layout::stripe metal1 $x 1.4 [expr {$y - 6.7}] 0.6
hop m2 $x [expr {$y + 6.7}] 32.6 [expr {$y + 6.7}] 32.6 12.0 29.545 12.0
hop m2 29.545 16.5 31.835 16.5 31.835 13.0
hop m2 33.645 19.5 37.7 19.5

# nbias from its pin over the n cascodes
set y [gate $M13]
route -via m1 {0.5 53 3.0 53} m2 {3.0 57.6} m1 {34.79 57.6} m2 [list 34.79 $y]

# Floating-source bias, p side, and the floating source M5
layout::ring ntap 3.5 59.0 41.19 73.69
set M14 [layout::device M14 $pfet 4.5 59.94 w 12 l 2 nf 1 topc 1 botc 0]
set M11 [layout::device M11 $pfet 8.04 59.94 w 12 l 2 nf 12 topc 1 botc 0]
set M12 [layout::device M12 $pfet 36.77 59.94 w 10 l 0.5 nf 1 topc 1 botc 0]
set M5 [layout::device M5 $pfet 38.81 59.94 w 10 l 0.5 nf 1 topc 1 botc 0]
gate $M11
foreach index {1 3 5 7 9 11} {to_gate $M11 $index}
foreach device [list $M12 $M5] {gate $device}
to_gate $M12 1
m1 37.395 70.57 39.625 70.57
straps $M11 source 67.5 drain 64.5
layout::strap $M12 source 64.5
straps $M5 drain 60.6 source 63.5
hop m2 4.825 67.5 8.365 67.5
m1 4.825 62.0 3.6 62.0
m2 33.555 64.5 37.095 64.5

# pbias from its pin into the gate of M14
set y [gate $M14]
route -via m1 {0.5 56 2.2 56} m2 [list 2.2 $y 5.97 $y]

# vfp down to M13, vfn down to M15 and across to M6
hop m2 37.885 60.6 36.47 60.6 36.47 21.0 35.935 21.0
hop m2 7.115 61.4 31.0 61.4 31.0 17.5 30.335 17.5

# M6 in its own ring beside M5, tied to the vss strip
layout::ring ptap 42.2 58.66 45.9 65.11
set M6 [layout::device M6 $nfet 43.5 59.6 w 4 l 0.5 nf 1 topc 0 botc 1]
hop m1 31.0 58.2 44.04 58.2
hop m2 44.04 58.2 44.04 [gate $M6]
foreach x {43.0 45.0} {
    hop m2 $x 58.83 $x 0.5
    layout::via metal2 metal3 $x 0.5
}
route -via m2 {38.65 60.6 43.645 60.6}
route -via m2 {39.135 63.5 44.435 63.5}

# pg up past the cascode and both mirror trunks to its pin
route m2 {39.135 63.5 39.135 150} m1 {49.5 150}

# vdd between the p rings
foreach x {30.0 32.0} {layout::stripe metal1 $x 73.6 86.1 0.6}
layout::rect metal1 17.1 100.6 17.9 102.6

# Cascodes M4 (left) and M3 (right), mirrored about x = 25
layout::ring ntap 16.9 86.0 32.7 100.69
set M4 [layout::device M4 $pfet 17.92 86.94 w 12 l 0.5 nf 7 topc 0 botc 1]
set M3 [layout::device M3 $pfet 25.9 86.94 w 10 l 0.35 nf 8 topc 0 botc 1]
straps $M4 source 91.94 drain 95.94
straps $M3 source 91.94 drain 88.94
m2 12.9 91.94 24.6 91.94
m2 25.4 91.94 37.1 91.94

# px1 and px2 from their pins, side by side and of equal length
route m1 {0.5 84 25.4 84} m2 {25.4 91.94}
route m1 {0.5 87 0.5 85.1 24.6 85.1} m2 {24.6 91.94}

# bb from the left edge, pcasc from the right edge
set y [gate $M4]
route -via m2 [list 0.5 140 1.3 140 1.3 $y 19.0 $y]
set y [gate $M3]
route -via m2 {49.5 100 48.7 100 48.7 87.12} m1 {33.3 87.12} m2 [list 30.7 87.12 30.7 $y]

# bb clamp M17 beside mirror P, near the bb pin: source on bb, gate and drain on
# pcasc, which comes up the right edge and over the top of mirror P
layout::ring ntap 2.6 133.6 8.6 141.6
set M17 [layout::device M17 $pfet 4.0 135.0 w 4 l 0.5 nf 1 topc 1 botc 0]
set gate_y [dict get $M17 top]
m1 [col $M17 0] $gate_y 6.4 $gate_y
m2 48.7 100 47.8 100 47.8 159.6 6.4 159.6 6.4 137.0
v1 6.4 $gate_y
hop m2 [col $M17 0] 136.0 1.3 136.0
hop m2 [col $M17 1] 137.0 6.4 137.0
m1 4.0 141.5 4.0 165.5
layout::via metal1 metal3 4.0 165.5

# op over the ring to its pin, pg to the shared vertical
route m2 {23.775 95.94 23.775 101.5} m1 {48.7 101.5} m2 {48.7 110 49.5 110}
m2 30.705 88.94 39.135 88.94

# Mirror P: four rows of two-finger units, M1 (A) and M2 (B) in a common centroid,
# gates facing a pg trunk between rows 1 and 2 and between rows 3 and 4
layout::ring ntap 11.36 102.5 38.64 158.02
set dummies 6
foreach {y top trunk order levels} {
    103.44 1 116.75 {A B A B A B} {1.2 5.0 8.8}
    117.25 0 116.75 {B A B A B A} {11.6 7.8 4.0}
    130.46 1 143.77 {B A B A B A} {1.2 5.0 8.8}
    144.27 0 143.77 {A B A B A B} {11.6 7.8 4.0}} {
    lassign [lmap level $levels {expr {$y + $level}}] supply px2 px1
    set drains(A) {}
    set drains(B) {}
    foreach {kind unit} [centroid_row $pfet {w 12 l 1.25} $y $top {13.9 33.92} {11.46 38.54} \
            {15.44 18.52 21.6 24.68 27.76 30.84} $order {A M1 B M2} $supply $trunk] {
        layout::strap $unit drain [expr {$kind eq "A" ? $px1 : $px2}]
        lappend drains($kind) [col $unit 1]
    }
    hop m2 14.225 $supply 35.785 $supply
    m2 12.9 $px2 [lindex $drains(B) end] $px2
    m2 [lindex $drains(A) 0] $px1 37.1 $px1
}
m2 12.9 91.94 12.9 152.07
m2 37.1 91.94 37.1 148.27
foreach trunk {116.75 143.77} {
    m1 17.305 $trunk 37.8 $trunk
    v1 37.8 $trunk
    m2 37.8 $trunk 39.135 $trunk
}

layout::finish
quit -noprompt
