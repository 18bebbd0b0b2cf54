# Zaro core: the five leaves abutted, and the wires between them

source [file join [file dirname [info script]] lib.tcl]
layout::start zaro_core {vdd vss inp inn out nbias pbias pcasc pcasc_a ncasc_fixed vref_a
    vsw_p vsw_n ncasc nx1 ba_out ba bb_out bb}
addpath [file join $layout::root build layout]

# Floor plan, 222 x 166 um. The left column holds Boost A, the input stage and
# Boost B from the bottom; the summing stage and the output stage stand to
# their right. Leaf pins sit on the leaves' edges at fixed heights, so most
# joins are straight metal3 runs across the gaps. Metal3 runs horizontally and
# metal4 vertically at this level; the leaves keep both free inside.
layout::place zaro_boost_a boost_a 0 0
layout::place zaro_input input 0 32
layout::place zaro_boost_b boost_b 0 98
layout::place zaro_summing summing 78 0
layout::place zaro_output output 132 0

proc track {y x1 x2} {layout::path metal3 0.4 $x1 $y $x2 $y}
proc trunk {x y1 y2} {layout::path metal4 0.6 $x $y1 $x $y2}

# metal3 from a pin to a metal4 trunk
proc tap {x y trunk_x} {
    track $y $x $trunk_x
    layout::via metal3 metal4 $trunk_x $y
}

# Supplies: rails along the top and bottom edges, and trunks down the right
# side of the left column joining the strips of its three leaves
layout::path metal3 1.0 0 0.5 222 0.5
layout::path metal3 1.0 0 165.5 222 165.5
trunk 66.0 29.5 165.5
trunk 68.0 0.5 98.5
foreach y {29.5 95.5 165.5} {layout::via metal3 metal4 66.0 $y}
foreach y {0.5 32.5 98.5} {layout::via metal3 metal4 68.0 $y}

# Folding nodes: the px pair and the nx pair cross the gap side by side, and
# each pair turns along the gap to its booster. nx1 leaves at the bottom edge
# for the servo. nx2 carries Boost A's input wiring and the longer branches to
# mirror N inside the summing stage, so nx1 gets two dummy fingers beside its
# stub that bring the two within a few percent.
foreach {y net} {41 nx1 44 nx2 84 px1 87 px2} {track $y 69.5 78.5}
foreach {x y1 y2} {71.5 84 102  72.5 87 105} {
    trunk $x $y1 $y2
    layout::via metal3 metal4 $x $y1
    tap 69.5 $y2 $x
}
tap 69.5 26 71.5
trunk 71.5 26 44
trunk 72.5 0.5 41
layout::path metal4 0.6 72.5 1.2 69.3 1.2 69.3 24.0
layout::path metal4 0.6 70.5 1.2 70.5 24.0
foreach {x y} {71.5 44  72.5 41} {layout::via metal3 metal4 $x $y}

# Booster outputs and the cascode gates they drive, as separate pins at the
# ends of the gap
tap 69.5 20 74.5
trunk 74.5 0.5 20
tap 78.5 23 76.0
trunk 76.0 0.5 23
tap 69.5 128 74.5
trunk 74.5 128 165.5
tap 78.5 140 76.0
trunk 76.0 140 165.5

# Summing stage to output stage
foreach y {30 100 110} {track $y 127.5 132.5}

# Bias lines: trunks at the left edge feed the left column's pins, and tracks
# cross it to the summing and output stages
foreach {x y1 y2} {2.0 6 104  3.0 9 107  4.0 15 113} {trunk $x $y1 $y2}
foreach y {6 38 104} {tap 0.5 $y 2.0}
foreach y {9 41 107} {tap 0.5 $y 3.0}
foreach y {15 113} {tap 0.5 $y 4.0}
foreach {x y trunk_x} {78.5 53 2.0  78.5 56 3.0  132.5 70 2.0  132.5 73 3.0} {tap $x $y $trunk_x}
track 50 0.5 78.5

# Ports
foreach {net x y layer} {vdd 111 165.5 metal3 vss 111 0.5 metal3 out 221.5 78.2 metal3
        nbias 0.5 6 metal3 pbias 0.5 9 metal3 pcasc_a 0.5 12 metal3 ncasc_fixed 0.5 15 metal3
        vref_a 0.5 18 metal3 vsw_n 0.5 44 metal3 vsw_p 0.5 47 metal3 ncasc 0.5 50 metal3
        inp 0.5 62 metal3 inn 0.5 65 metal3 pcasc 0.5 110 metal3
        nx1 72.5 0.5 metal4 ba_out 74.5 0.5 metal4 ba 76.0 0.5 metal4
        bb_out 74.5 165.5 metal4 bb 76.0 165.5 metal4} {
    layout::pin $net $layer $x $y 0.8
}

layout::finish 0
quit -noprompt
