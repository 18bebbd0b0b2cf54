# Zaro output stage

source [file join [file dirname [info script]] lib.tcl]

layout::start zaro_output

# Class-AB control, bias stacks and replica; the output pair comes last in each
# row, next to the Miller capacitors
set sink_n [concat [layout::divide M7] [layout::divide M13]]
set stack_n [concat [layout::divide M8] [layout::divide M9]]

# M11 copies M5, at the output PMOS finger width where their width allows it
set finger [dict get [lindex [layout::divide M1] 0] w]
set matched_p [layout::with_dummies [layout::matched_line M5 M11 $finger] vdd]
set stack_p [concat [layout::divide M6] [layout::divide M12]]

set drawn [layout::add_rows [list \
    [list nmos $sink_n $stack_n [layout::divide M4] [layout::divide M2]] \
    [list pmos $matched_p $stack_p [layout::divide M10] [layout::divide M3] \
        [layout::divide M1]]]]

# Miller capacitors and their resistors
set capacitors {}
set resistors {}
foreach name [lsort [dict keys [dict get $layout::netlist devices]]] {
    set model [dict get [layout::device $name] model]
    if {[string match *cap_mim* $model]} {lappend capacitors $name}
    if {[string match *res_high_po* $model]} {lappend resistors $name}
}
layout::check_drawn [concat $drawn $capacitors $resistors]

set placement [layout::place_rows]

# Beyond the spines only the last channel's tracks run, so the resistors and the
# capacitor array stand there and join that channel from below.
set channels [dict get $placement channels]
set last [expr {[llength $channels] - 1}]
set x [layout::beyond_spines $placement]
set y [expr {$layout::rail_height + [layout::internal 1]}]
set connections {}
set right $x
if {$resistors ne ""} {
    set line [layout::resistor_line $resistors $x $y vss 0 up]
    lappend connections {*}[dict get $line connections]
    set right [lindex [dict get $line extent] 2]
    set x [expr {$right + [layout::internal 3]}]
}
set ceiling [expr {[dict get [lindex $channels $last] y] - [layout::internal 1]}]
set array [layout::capacitor_array $capacitors $x $y $ceiling]
lappend connections {*}[dict get $array connections]
set right [expr {max($right, [lindex [dict get $array extent] 2])}]
set placement [layout::join_channel $placement $last $connections 1]

set extent [layout::route $placement]
layout::extend_rails $extent $right
layout::finish
quit -noprompt
