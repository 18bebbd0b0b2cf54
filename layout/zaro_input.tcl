# Input stage: complementary pairs with tail switches and steering mirrors
source [file join [file dirname [info script]] lib.tcl]
layout::start zaro_input

# every signal pin faces the summing stage
set layout::right_pins [dict get $layout::netlist ports]

# The larger device of a mirror is drawn as fingers of the smaller one's finger
# where the width ratio is whole, otherwise as the schematic's device.
proc mirror_units {small large} {
    set spec [layout::device $small]
    set finger [expr {double([dict get $spec w]) / [dict get $spec nf]}]
    set units [layout::split_fingers $large $finger]
    if {$units eq ""} {
        set units [layout::divide $large]
    }
    return [concat [layout::divide $small] $units]
}

# n pair and its tail
set pair_n [layout::with_dummies [layout::common_centroid M1 M2] vss]
layout::add_row [list \
    [layout::group nmos $pair_n] \
    [layout::group nmos [layout::divide M3]]]

# n switch and the mirror that steers the n tail
set mirror_n [layout::with_dummies [mirror_units M11 M12] vss]
layout::add_row [list \
    [layout::group nmos [layout::divide M7]] \
    [layout::group nmos $mirror_n]]

# p pair in a well of its own, tied to tail_p
set pair_p [layout::with_dummies [layout::common_centroid M4 M5] tail_p]
layout::add_row [list [layout::group pmos $pair_p tail_p]]

# p tail, p switch and the mirror that steers the p tail
set mirror_p [layout::with_dummies [mirror_units M8 M9] vdd]
layout::add_row [list \
    [layout::group pmos [layout::divide M6]] \
    [layout::group pmos [layout::divide M10]] \
    [layout::group pmos $mirror_p]]

set placement [layout::place_rows]
layout::route $placement
layout::finish
quit -noprompt
