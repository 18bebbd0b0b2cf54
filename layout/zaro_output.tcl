# Zaro output stage

source [file join [file dirname [info script]] lib.tcl]

layout::start zaro_output

# Matched pair in one line
#
# Units take two fingers where the count allows it, one otherwise, or the given
# finger width when the device's width is a whole multiple of it. An even number
# of units per device goes A B B A, an odd one A B A B.
proc layout::matched_line {a b {finger ""}} {
    set first {}
    set second {}
    if {$finger ne ""} {
        set whole [layout::split_fingers $a $finger]
        if {$whole ne ""} {
            set count [dict get [lindex $whole 0] nf]
            set first [layout::split_fingers $a $finger $count]
            set second [layout::split_fingers $b $finger $count]
        }
    }
    if {$first eq "" || $second eq ""} {
        set spec [layout::device $a]
        set fingers [expr {[dict get $spec nf] * [dict get $spec m]}]
        set parts [expr {$fingers % 4 == 0 ? $fingers / 2 : $fingers}]
        set first [layout::divide $a $parts]
        set second [layout::divide $b $parts]
    }
    set count [llength $first]
    set result {}
    if {$count % 2 == 0} {
        for {set index 0} {$index < $count} {incr index 2} {
            set next [expr {$index + 1}]
            lappend result [lindex $first $index] [lindex $second $index] \
                [lindex $second $next] [lindex $first $next]
        }
    } else {
        foreach one $first other $second {lappend result $one $other}
    }
    return $result
}

# Rows of groups, each row a kind and lists of units; returns the devices drawn
proc layout::add_rows {rows} {
    set drawn {}
    foreach row $rows {
        set groups {}
        foreach units [lrange $row 1 end] {
            lappend groups [layout::group [lindex $row 0] $units]
            foreach unit $units {
                if {[dict exists $unit dummy]} continue
                regsub {_[0-9]+$} [dict get $unit inst] "" name
                if {$name ni $drawn} {lappend drawn $name}
            }
        }
        layout::add_row $groups
    }
    return $drawn
}

# A device that the script does not place stops it, so that a device added to
# the schematic never goes missing from the layout.
proc layout::check_drawn {names} {
    foreach name [dict keys [dict get $layout::netlist devices]] {
        if {$name ni $names} {
            error "device $name of the schematic has no place in the layout"
        }
    }
}

# Resistor line
#
# High-resistance poly resistors side by side in a p-tap ring, its lower left
# corner at (x, y). The first net of a resistor is its lower end. With direction
# down both ends are joined from below, and the upper end comes down through the
# gap on the right of its resistor; with direction up it is the other way round.
# A dummy, with both ends on the ring's net, stands at each end when asked.
proc layout::resistor_line {names x y ring_net dummies direction} {
    variable ring_width
    variable stub_width
    variable well_margin

    set gap [layout::internal 1.2]
    set clearance [layout::internal 0.6]
    set half [expr {$stub_width / 2}]
    set entries {}
    set first [lindex $names 0]
    set final [lindex $names end]
    if {$dummies} {lappend entries [list dummy_$first $ring_net $ring_net $first]}
    foreach name $names {
        set nets [dict get [layout::device $name] nets]
        lappend entries [list $name [lindex $nets 0] [lindex $nets 1] $name]
    }
    if {$dummies} {lappend entries [list dummy_$final $ring_net $ring_net $final]}

    set left $x
    set x [expr {$left + $ring_width + $clearance}]
    set unit_y [expr {$y + $ring_width + $clearance}]
    set top $unit_y
    set connections {}
    foreach entry $entries {
        lassign $entry inst low high like
        set spec [layout::device $like]
        set width [dict get $spec w]
        set size [string map {. p} [format "%.2f" $width]]
        set unit [dict create inst $inst model sky130_fd_pr__res_high_po_$size \
            w $width l [dict get $spec l] nf 1 nets {}]
        set record [layout::place $unit $x $unit_y]
        lassign [dict get $record bbox] bx1 by1 bx2 by2
        lassign [dict get $record offset] dx dy
        set top [expr {max($top, $by2)}]

        # end contacts
        set pads {}
        foreach item [dict get $record layers metal1] {
            lappend pads [layout::shift $item $dx $dy]
        }
        set pads [lsort -integer -index 1 $pads]
        lassign [lindex $pads 0] lx1 ly1 lx2 ly2
        lassign [lindex $pads end] hx1 hy1 hx2 hy2
        set middle [expr {($lx1 + $lx2) / 2}]
        set run_x [expr {$bx2 + $gap / 2}]

        if {$high eq $low} {
            layout::rect metal1 [expr {$middle - $half}] $ly1 [expr {$middle + $half}] $hy2
            set end [expr {$direction eq "up" ? $hy2 : $ly1}]
            lappend connections [list $low $middle $end]
        } elseif {$direction eq "up"} {
            lappend connections [list $high $middle $hy2]
            layout::rect metal1 $lx1 [expr {$ly2 - $stub_width}] [expr {$run_x + $half}] $ly2
            layout::rect metal1 [expr {$run_x - $half}] [expr {$ly2 - $stub_width}] \
                [expr {$run_x + $half}] $hy2
            lappend connections [list $low $run_x $hy2]
        } else {
            lappend connections [list $low $middle $ly1]
            layout::rect metal1 $hx1 $hy1 [expr {$run_x + $half}] [expr {$hy1 + $stub_width}]
            layout::rect metal1 [expr {$run_x - $half}] $ly1 \
                [expr {$run_x + $half}] [expr {$hy1 + $stub_width}]
            lappend connections [list $high $run_x $ly1]
        }
        set x [expr {$bx2 + $gap}]
    }

    # ring
    set right [expr {$x + $clearance + $ring_width}]
    set ring_top [expr {$top + $clearance + $ring_width}]
    set side [layout::guard_ring ptap $left $y $right $ring_top]
    set side_x [expr {([lindex $side 0] + [lindex $side 2]) / 2}]
    set side_y [lindex $side [expr {$direction eq "up" ? 3 : 1}]]
    lappend connections [list $ring_net $side_x $side_y]
    return [dict create connections $connections \
        extent [list $left $y [expr {$right + $well_margin}] $ring_top]]
}

# Connections joined to a channel
#
# Only the last channel, under the vdd rail, can take a new net: it grows by a
# track. With anchor set, each net also gets a via just right of the rows, since
# a track only reaches right as far as its spine and would otherwise stop short
# of connections that lie beyond the spines.
proc layout::join_channel {placement index connections {anchor 0}} {
    variable track_pitch
    variable channel_clearance
    set channels [dict get $placement channels]
    set last [expr {[llength $channels] - 1}]
    set channel [lindex $channels $index]
    foreach connection $connections {
        set net [lindex $connection 0]
        if {$net ni [dict get $channel nets]} {
            if {$index != $last} {
                error "net $net has no track in channel $index"
            }
            dict lappend channel nets $net
            dict set placement top [expr {[dict get $placement top] + $track_pitch}]
        }
        dict lappend channel connections $connection
    }
    if {$anchor} {
        set x [expr {[dict get $placement right] + 100}]
        foreach net [layout::channel_nets $connections] {
            set position [lsearch -exact [dict get $channel nets] $net]
            set track [expr {[dict get $channel y] + $channel_clearance \
                + $track_pitch / 2 + $position * $track_pitch}]
            dict lappend channel connections [list $net $x $track]
        }
    }
    lset channels $index $channel
    dict set placement channels $channels
    return $placement
}

# Capacitor array
#
# MIM units with the array's lower left corner at (x, y), in as many rows as fit
# below the ceiling. Both plates of a unit come down to metal1 on its left and
# are joined from above. Each row sits 2.5 um right of the one below, which keeps
# the plate stubs of a column clear of the units above them.
proc layout::capacitor_array {names x y ceiling} {
    set spec [layout::device [lindex $names 0]]
    set pitch_x [layout::internal [expr {[dict get $spec w] + 8}]]
    set pitch_y [layout::internal [expr {[dict get $spec l] + 3}]]
    set stagger [layout::internal 2.5]
    set rows [expr {max(1, ($ceiling - $y) / $pitch_y)}]

    set connections {}
    set extent [list $x $y $x $y]
    set index 0
    foreach name $names {
        set column [expr {$index / $rows}]
        set row [expr {$index % $rows}]
        set unit_x [expr {$x + $column * $pitch_x + $row * $stagger}]
        set unit_y [expr {$y + $row * $pitch_y + $pitch_y / 2}]
        set record [layout::capacitor $name $unit_x $unit_y]
        foreach {net px py} [dict get $record pads] {
            layout::via via1 $px $py
            lappend connections [list $net $px $py]
        }
        set extent [layout::union $extent [dict get $record bbox]]
        incr index
    }
    return [dict create connections $connections extent $extent]
}

# First x clear of the spines, which route draws right of the rows, one for
# each net at most
proc layout::beyond_spines {placement} {
    variable track_pitch
    set nets {}
    dict for {name spec} [dict get $layout::netlist devices] {
        foreach net [dict get $spec nets] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return [expr {[dict get $placement right] + 200 + ([llength $nets] + 2) * $track_pitch \
        + [layout::internal 3]}]
}

# Rails carried on over what stands beyond the spines
proc layout::extend_rails {extent right} {
    variable rail_height
    lassign $extent x1 y1 x2 y2
    set right [expr {$right + [layout::internal 1]}]
    if {$right <= $x2} {return $extent}
    foreach y [list $y1 [expr {$y2 - $rail_height}]] {
        set top [expr {$y + $rail_height}]
        layout::rect metal1 [expr {$x2 - 400}] $y $right $top
        layout::rect metal2 [expr {$x2 - 400}] $y $right $top
        layout::rect via1 [expr {$x2 - 300}] [expr {$y + 80}] \
            [expr {$right - 240}] [expr {$top - 80}]
    }
    return [list $x1 $y1 $right $y2]
}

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
