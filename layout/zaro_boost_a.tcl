# Booster A: p-input folded cascode with an n-mirror load
source [file join [file dirname [info script]] lib.tcl]
layout::start zaro_boost_a

# n mirror, n cascodes and the output follower
set mirror [layout::with_dummies [layout::interdigitate M4 M5] vss]
set cascode [layout::with_dummies [layout::interdigitate M6 M7] vss]
set follower [layout::divide M12]
layout::add_row [list \
    [layout::group nmos $mirror] \
    [layout::group nmos $cascode] \
    [layout::group nmos $follower]]

# input pair and its tail
set pair [layout::with_dummies [layout::common_centroid M2 M3] vdd]
layout::add_row [list \
    [layout::group pmos $pair] \
    [layout::group pmos [layout::divide M1]]]

# p current sources and p cascodes
set sources [layout::with_dummies [layout::interdigitate M8 M9] vdd]
set cascodes [layout::with_dummies [layout::common_centroid M10 M11] vdd]
layout::add_row [list \
    [layout::group pmos $sources] \
    [layout::group pmos $cascodes]]

set placement [layout::place_rows]
layout::route $placement {{C6 0}}
layout::finish
quit -noprompt
