# Zaro summing stage

source [file join [file dirname [info script]] lib.tcl]

layout::start zaro_summing

# pins toward the output stage, on the right edge
set layout::right_pins {op on pcasc bb}

# Floating current source and its bias, n cascodes, n mirror
set floating_n [layout::divide M6]
set bias_n [concat [layout::divide M13] [layout::divide M15] [layout::divide M16]]
set cascode_n [layout::with_dummies [layout::matched_line M7 M8] vss]
set mirror_n [layout::with_dummies [layout::matched_line M9 M10] vss]

# p side, its cascodes last beside the pins on the right edge
set floating_p [layout::divide M5]
set bias_p [concat [layout::divide M11] [layout::divide M12] [layout::divide M14]]
set cascode_p [layout::with_dummies [layout::matched_line M3 M4] vdd]
set mirror_p [layout::with_dummies [layout::matched_line M1 M2] vdd]

set drawn [layout::add_rows [list \
    [list nmos $floating_n $bias_n $cascode_n $mirror_n] \
    [list pmos $floating_p $bias_p $mirror_p $cascode_p]]]

# Degeneration resistors, matched with dummies, and the bias resistor
set degeneration {R1 R2}
set bias {R3}
layout::check_drawn [concat $drawn $degeneration $bias]

set placement [layout::place_rows]
set channels [dict get $placement channels]
lassign [lindex [dict get $placement bands] 0] band_bottom band_top

# The resistors stand next to the n mirror when they fit under the p row's
# channel, else right of both rows. The generator adds about 4.5 um of end
# contacts to the length and the ring 1.6 um.
set n_right 0
dict for {inst record} $layout::units {
    lassign [dict get $record bbox] x1 y1 x2 y2
    if {$y1 >= $band_bottom && $y2 <= $band_top} {set n_right [expr {max($n_right, $x2)}]}
}
set height 0
foreach name [concat $degeneration $bias] {
    set height [expr {max($height, [dict get [layout::device $name] l] + 6.5)}]
}
set x [expr {$n_right + $layout::ring_gap + $layout::ring_width + $layout::group_gap}]
if {$band_bottom + [layout::internal $height] > [dict get [lindex $channels 2] y]} {
    set x [expr {[dict get $placement right] + $layout::group_gap}]
}

# both ends join the channel under the n row, where the mirror's sources run
set connections {}
foreach {names dummies} [list $degeneration 1 $bias 0] {
    set line [layout::resistor_line $names $x $band_bottom vss $dummies down]
    lappend connections {*}[dict get $line connections]
    set right [lindex [dict get $line extent] 2]
    set x [expr {$right + $layout::group_gap}]
}
set placement [layout::join_channel $placement 0 $connections]
dict set placement right [expr {max($right, [dict get $placement right])}]

layout::route $placement
layout::finish
quit -noprompt
