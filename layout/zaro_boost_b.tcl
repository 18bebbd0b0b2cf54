# Booster B: n-input folded cascode with a p-mirror load
source [file join [file dirname [info script]] lib.tcl]

layout::start zaro_boost_b {vdd vss inp inn out nbias pbias pcasc ncasc_fixed}
set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8_lvt

namespace import -force layout::columns::*

# Supply strips and pins; pbias has no device here and is a bare pad
layout::supplies 70 68 20
layout::pin pbias metal3 0.5 9 0.8
foreach {net x y} {nbias 0.5 6  pcasc 0.5 12  ncasc_fixed 0.5 15
        inp 69.5 4  inn 69.5 7  out 69.5 30} {layout::pad $net $x $y}
foreach x {10 35 60} {layout::bar_to_strip $x 66.4 67.5}
foreach x {4.4 7.5 56.0 63.0} {layout::to_strip $x 2.98 0.5}

# M4 (A), M5 (B) and their bias diode M13 (C) in one common centroid of
# two-finger units, a dummy at each row end, gates facing a pbias_b trunk
layout::ring ntap 2.4 22.0 67.9 66.5
set dummies 0
foreach {y top order levels} {
    22.94 1 {A B C C B A} {2.0 8.0 14.0}
    44.75 0 {C A B B A C} {18.81 12.81 6.81}} {
    lassign [lmap level $levels {expr {$y + $level}}] supply fold_p fold_n
    set drains(A) {}
    set drains(B) {}
    foreach {kind unit} [centroid_row $pfet {w 20 l 4} $y $top {4.645 60.415} {2.5 67.8} \
            {8.935 17.515 26.095 34.675 43.255 51.835} $order {A M4 B M5 C M13} $supply 44.25] {
        if {$kind eq "C"} {
            to_gate $unit 1
        } else {
            layout::strap $unit drain [expr {$kind eq "A" ? $fold_p : $fold_n}]
            lappend drains($kind) [col $unit 1]
        }
    }
    hop m2 4.97 $supply 65.03 $supply
    m2 [lindex $drains(A) 0] $fold_p 66.1 $fold_p
    m2 [lindex $drains(B) 0] $fold_n 65.5 $fold_n
    hop m1 65.5 $fold_n 66.9 $fold_n
}
route -via m1 {56.45 44.25 3.6 44.25} m2 {1.3 44.25 1.3 20.1} m1 {50.775 20.1}

# n tap between the rows, joined to the ring in li, to keep every p diffusion
# of the 20 um rows within the latch-up distance of a tap
layout::rect nsd 2.4 44.08 67.9 44.42
layout::rect locali 2.4 44.08 67.9 44.42
layout::rect nsc 3.0 44.08 67.3 44.42

# Channel above the lower rings: fold_p and fold_n in metal1, beside pbias_b
m2 66.1 9.4 66.1 57.56
hop m1 66.1 20.75 14.545 20.75
m2 66.9 8.4 66.9 51.56
hop m1 66.9 21.4 21.755 21.4
foreach x {12.0 30.0} {hop m2 $x 19.48 $x 22.1}

# Mirror M8, M9 under its cascodes M10, M11
layout::ring ptap 2.55 2.9 8.22 13.71
foreach {name x y w} {M8 3.5 3.84 2  M9 5.7 3.84 2  M10 3.5 7.2 5  M11 5.7 7.2 5} {
    gate [layout::device $name $nfet $x $y w $w l 1 nf 1 topc 1 botc 0]
}
m1 3.945 6.245 6.835 6.245
m1 3.945 12.605 6.835 12.605
m1 4.935 7.39 4.935 6.245
foreach x {3.645 5.845} {m1 $x 4.03 $x 2.98}
hop m2 4.935 5.0 4.29 5.0 4.29 8.5 3.645 8.5
hop m2 7.135 5.0 6.49 5.0 6.49 8.5 5.845 8.5
route -via m2 {0.5 15 6.0 15 6.0 12.705}

# Cascodes M6 and M7 mirrored about x = 18.15, the clamp M12 and the resistor M15
layout::ring ntap 10.6 2.9 32.48 19.59
set M6 [layout::device M6 $pfet 11.54 3.84 w 14 l 1.05 nf 4 topc 0 botc 1]
set M7 [layout::device M7 $pfet 18.75 3.84 w 14 l 1.05 nf 4 topc 0 botc 1]
set M12 [layout::device M12 $pfet 25.46 8.6 w 2 l 0.5 nf 1 topc 1 botc 0]
set M15 [layout::device M15 $pfet 27.6 3.84 w 3 l 3 nf 1 topc 1 botc 0]
straps $M6 source 16.5 drain 12.0
straps $M7 source 17.5 drain 10.0
straps $M12 source 10.0
straps $M15 drain 5.0
foreach device [list $M6 $M7 $M12 $M15] {gate $device}
m1 16.925 4.02 19.375 4.02
m1 27.925 4.21 27.925 2.98

# pcasc and nbias along the bottom edge
route -via m2 {0.5 12 2.0 12 2.0 2.35} m1 {18.15 2.35} m2 {18.15 3.92}
route -via m2 {0.5 6 1.3 6 1.3 1.7} m1 {51.2 1.7} m2 {51.2 3.905}

# mirror, out, the folds, pbias_b to M12 and vss to M12 and M15
route -via m2 {13.205 12.0 4.935 12.0}
route -via m2 {33.4 10.0 7.135 10.0}
m2 14.545 20.75 14.545 16.5
m2 21.755 21.4 21.755 17.5
hop m2 26.18 20.1 26.18 11.33
layout::to_strip 26.575 9.3 0.5
route -via m2 {26.575 7.57 29.57 7.57}

# C6 beside M15: top plate out, bottom plate comp
layout::device C6 sky130_fd_pr__cap_mim_m3_1 35.0 3.0 w 10 l 10
layout::rect metal4 33.2 9.6 35.6 10.4
layout::via metal2 metal4 33.4 10.0
layout::rect metal3 33.2 4.6 35.2 5.4
layout::via metal2 metal3 33.4 5.0
m2 31.215 5.0 33.4 5.0

# out to its pin over the pair's ring
route m2 {33.4 10.0 33.4 15.0} m1 {68.7 15.0} m2 {68.7 30 69.5 30}

# Input pair M3, M2 side by side between dummies, with the tail M1 and the sink M14
layout::ring ptap 47.4 2.9 64.56 11.35
foreach {name x w l} {M14 48.34 5 2  M1 51.52 5 2  dummy_5 54.9 6 1  M3 57.28 6 1  M2 59.66 6 1
        dummy_6 62.04 6 1} {
    set $name [layout::device $name $nfet $x 3.84 w $w l $l nf 1 topc 0 botc 1]
}
foreach device [list $M14 $M1 $M3 $M2] {gate $device}
dummy $dummy_5 0 55.045
m1 55.69 10.22 55.69 11.25
dummy $dummy_6 1 64.46
m1 48.785 4.005 53.655 4.005
foreach x {48.485 51.665} {m1 $x 9.22 $x 11.25}
straps $M1 drain 5.0
straps $M3 source 5.0 drain 8.4
straps $M2 source 5.0 drain 9.4
straps $M14 drain 8.0
m2 53.955 5.0 59.805 5.0
m2 58.715 8.4 66.9 8.4
m2 61.095 9.4 66.1 9.4
m2 50.775 8.0 50.775 20.1

# inp straight in, inn over M2 and down the gap in metal1
route -via m2 {69.5 4 60.45 4 60.45 3.905}
route m2 {69.5 7 59.26 7} m1 {59.26 4.005 58.415 4.005}

layout::finish
quit -noprompt
