# Booster B: n-input folded cascode with a p-mirror load
source [file join [file dirname [info script]] lib.tcl]
layout::start zaro_boost_b

# n mirror and n cascodes
set mirror [layout::with_dummies [layout::interdigitate M8 M9] vss]
set cascode [layout::with_dummies [layout::interdigitate M10 M11] vss]
layout::add_row [list \
    [layout::group nmos $mirror] \
    [layout::group nmos $cascode]]

# input pair, its tail and the sink of the pbias_b diode
set pair [layout::with_dummies [layout::common_centroid M2 M3] vss]
layout::add_row [list \
    [layout::group nmos $pair] \
    [layout::group nmos [concat [layout::divide M1] [layout::divide M14]]]]

# p current sources interdigitated with their diode M13, p cascodes, the
# output follower and the compensation resistor M15
set halves {}
foreach name {M4 M13 M5} {lappend halves [layout::divide $name 2]}
set sources {}
foreach index {0 1} {
    foreach part $halves {lappend sources [lindex $part $index]}
}
set sources [layout::with_dummies $sources vdd]
set cascodes [layout::with_dummies [layout::common_centroid M6 M7] vdd]
layout::add_row [list \
    [layout::group pmos $sources] \
    [layout::group pmos $cascodes] \
    [layout::group pmos [concat [layout::divide M12] [layout::divide M15]]]]

set placement [layout::place_rows]
layout::route $placement {{C6 2}}
layout::finish
quit -noprompt
