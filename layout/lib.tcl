# Shared procedures of the Zaro layouts

# Coordinates are Magic internal units of 5 nm (200 per um). The finished cell is
# flattened, so that each leaf is one .mag with no generated subcells to carry.
namespace eval layout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable scale 200
    variable cell ""
    variable draft ""
    variable netlist {}
    variable units {}
    variable rows {}
    variable pins {}
    variable right_pins {}
    variable extent {0 0 0 0}
    variable dummy_count 0
    variable scratch ""

    # Wiring geometry
    variable track_width 60
    variable track_pitch 140
    variable stub_width 52
    variable channel_clearance 80
    variable ring_width 34
    variable ring_gap 60
    variable unit_gap 100
    variable group_gap 400
    variable well_margin 40
    variable rail_height 400
    variable pin_size 120
    variable left_margin 480
}

proc layout::internal {microns} {
    variable scale
    return [expr {int(round($microns * $scale))}]
}

proc layout::microns {value} {
    variable scale
    return [expr {double($value) / $scale}]
}

# Netlist

# Reads the LVS netlist of a cell: a dict with its ports and devices. Every device
# holds model, nets (in netlist order), w (total), l, nf and m, in um.
proc layout::read_netlist {cell} {
    variable root
    set path [file join $root build lvs $cell.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set ports {}
    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} continue

        set name [string range [lindex $words 0] 1 end]
        set nets {}
        set model ""
        set params [dict create w 0 l 0 nf 1 m 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[string match sky130_* $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        dict set devices $name [dict merge $params [dict create model $model nets $nets]]
    }
    if {$ports eq ""} {
        error "no subcircuit $cell in $path"
    }
    return [dict create ports $ports devices $devices]
}

proc layout::device {name} {
    variable netlist
    if {![dict exists $netlist devices $name]} {
        error "no device $name in the netlist"
    }
    return [dict get $netlist devices $name]
}

# Nets of a MOS device by terminal: drain, gate, source, bulk
proc layout::device_nets {name} {
    set nets [dict get [device $name] nets]
    return [dict create drain [lindex $nets 0] gate [lindex $nets 1] \
        source [lindex $nets 2] bulk [lindex $nets 3]]
}

# Units: the pieces a device is drawn as

# Splits a MOS device into parts of equal size. With nf divisible by parts each
# part takes nf/parts fingers of the schematic's finger width, otherwise every
# part keeps all nf fingers at 1/parts of the width.
proc layout::divide {name {parts 1}} {
    set spec [device $name]
    set total [dict get $spec w]
    set nf [dict get $spec nf]
    set m [dict get $spec m]
    set fingers [expr {$nf * $m}]
    if {$fingers % $parts == 0} {
        set unit_nf [expr {$fingers / $parts}]
        set finger [expr {double($total) / $nf}]
    } else {
        set unit_nf $fingers
        set finger [expr {double($total) * $m / ($nf * $m * $parts)}]
    }
    set result {}
    for {set index 0} {$index < $parts} {incr index} {
        set suffix [expr {$parts > 1 ? "_$index" : ""}]
        lappend result [dict create inst $name$suffix model [dict get $spec model] \
            w $finger l [dict get $spec l] nf $unit_nf nets [device_nets $name]]
    }
    return $result
}

# Draws a device as fingers of a given width when its width is a whole multiple
# of it (within 1%), which keeps a ratioed mirror made of identical fingers.
# Returns the units, or an empty list when the ratio does not allow it.
proc layout::split_fingers {name finger {parts 1}} {
    set spec [device $name]
    set count [expr {double([dict get $spec w]) * [dict get $spec m] / $finger}]
    set whole [expr {int(round($count))}]
    if {$whole < 1 || abs($count - $whole) > 0.01 * $count || $whole % $parts != 0} {
        return {}
    }
    set result {}
    for {set index 0} {$index < $parts} {incr index} {
        set suffix [expr {$parts > 1 ? "_$index" : ""}]
        lappend result [dict create inst $name$suffix model [dict get $spec model] \
            w $finger l [dict get $spec l] nf [expr {$whole / $parts}] nets [device_nets $name]]
    }
    return $result
}

# A dummy the size of a unit, with every terminal on one net
proc layout::dummy {inst like net {nf 1}} {
    set nets [dict create drain $net gate $net source $net bulk $net]
    return [dict create inst $inst model [dict get $like model] w [dict get $like w] \
        l [dict get $like l] nf $nf nets $nets dummy 1]
}

# The units with a dummy at each end, on one net. Every dummy takes one finger
# of the size of its neighbour.
proc layout::with_dummies {units net} {
    variable dummy_count
    set left [dummy dummy_$dummy_count [lindex $units 0] $net]
    incr dummy_count
    set right [dummy dummy_$dummy_count [lindex $units end] $net]
    incr dummy_count
    return [list $left {*}$units $right]
}

# Units of two matched devices in a common-centroid line: A B B A, repeated
# when each device is drawn as more than two units
proc layout::common_centroid {a b {parts 2}} {
    if {$parts % 2 != 0} {
        error "a common-centroid line needs an even number of units per device"
    }
    set first [divide $a $parts]
    set second [divide $b $parts]
    set result {}
    for {set index 0} {$index < $parts} {incr index 2} {
        lappend result [lindex $first $index] [lindex $second $index] \
            [lindex $second [expr {$index + 1}]] [lindex $first [expr {$index + 1}]]
    }
    return $result
}

# Units of two devices alternating A B A B
proc layout::interdigitate {a b {parts 1}} {
    set first [divide $a $parts]
    set second [divide $b $parts]
    set result {}
    for {set index 0} {$index < $parts} {incr index} {
        lappend result [lindex $first $index] [lindex $second $index]
    }
    return $result
}

# Cell

proc layout::start {cell} {
    variable root
    variable netlist
    variable units
    variable rows
    variable pins
    variable draft
    set layout::cell $cell
    file mkdir [file join $root build layout]
    file delete -force [file join $root build layout $cell.mag]
    set netlist [read_netlist $cell]
    set units [dict create]
    set rows {}
    set pins {}
    set layout::right_pins {}
    set layout::dummy_count 0
    set draft ${cell}_draft
    set layout::scratch [file join $root build layout cells $cell]
    file delete -force $layout::scratch
    file mkdir $layout::scratch
    load $draft -force
    snap internal
    box values 0 0 0 0
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Straight wire along its centre line, horizontal or vertical
proc layout::wire {layer x1 y1 x2 y2 {width 60}} {
    set half [expr {$width / 2}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire from ($x1,$y1) to ($x2,$y2) is not straight"
    }
}

# A via centred at a point, with both metals padded past the via rules
proc layout::via {kind x y} {
    switch $kind {
        via1 {set size 52; set lower metal1; set upper metal2}
        via2 {set size 56; set lower metal2; set upper metal3}
        via3 {set size 64; set lower metal3; set upper metal4}
        default {error "unknown via $kind"}
    }
    set half [expr {$size / 2}]
    set pad [expr {$half + 12}]
    if {$kind eq "via1"} {
        # metal1 runs vertically and metal2 horizontally, so each pad only grows
        # along its own wire and fits between stubs at the tightest finger pitch
        rect $lower [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
        rect $upper [expr {$x - $pad}] [expr {$y - $half}] [expr {$x + $pad}] [expr {$y + $half}]
    } else {
        rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Devices

proc layout::read_mag {path} {
    set handle [open $path]
    set layers [dict create]
    set layer ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $layers
}

proc layout::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc layout::union {a b} {
    if {$a eq ""} {return $b}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc layout::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Places one unit from the kit's generator with its lower left corner at (x, y)
# and records its bounding box and the metal1 of its terminals. Gate contacts are
# asked for on top only (see expand for short fingers). Extra generator
# parameters may follow.
proc layout::place {unit x y args} {
    variable root
    variable units
    variable draft
    set inst [dict get $unit inst]
    set model [dict get $unit model]
    if {[string match *cap_mim* $model]} {
        set parameters [list w [dict get $unit w] l [dict get $unit l] {*}$args]
    } else {
        set parameters [list w [dict get $unit w] l [dict get $unit l] nf [dict get $unit nf] \
            guard 0 topc 1 botc 0 {*}$args]
    }
    box values $x $y $x $y
    magic::gencell sky130::$model $inst {*}$parameters
    select cell $inst
    set placed [box values]
    select clear

    # Read the generated cell back for its terminals
    variable scratch
    set def [instance list celldef $inst]
    set path [file join $scratch $def.mag]
    if {![file exists $path]} {
        load $def
        save $path
        load $draft
        snap internal
    }
    set layers [read_mag $path]
    set extent ""
    dict for {layer boxes} $layers {
        if {$layer in {checkpaint properties}} continue
        foreach item $boxes {set extent [union $extent $item]}
    }
    set dx [expr {[lindex $placed 0] - [lindex $extent 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $extent 1]}]

    set record [dict merge $unit [dict create bbox $placed layers $layers offset [list $dx $dy]]]
    if {![string match *cap_mim* $model]} {
        set gates {}
        set columns {}
        set polycont [expr {[dict exists $layers polycont] ? [dict get $layers polycont] : {}}]
        foreach contact [dict get $layers viali] {
            set metal ""
            foreach item [dict get $layers metal1] {
                if {[overlaps $item $contact]} {set metal [union $metal $item]}
            }
            set metal [shift $metal $dx $dy]
            set gate 0
            foreach item $polycont {
                if {[overlaps $item $contact]} {set gate 1}
            }
            if {$gate} {lappend gates $metal} else {lappend columns $metal}
        }
        set gates [lsort -integer -index 0 $gates]
        set columns [lsort -integer -index 0 $columns]
        set drains {}
        set sources {}
        set index 0
        foreach column $columns {
            if {$index % 2 == 0} {lappend drains $column} else {lappend sources $column}
            incr index
        }
        dict set record gate $gates
        dict set record drain $drains
        dict set record source $sources
    }
    dict set units $inst $record
    return $record
}

# Moves a placed unit and its recorded terminals
proc layout::move_unit {inst dx dy} {
    variable units
    set record [dict get $units $inst]
    select cell $inst
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
    select clear
    dict set record bbox [shift [dict get $record bbox] $dx $dy]
    lassign [dict get $record offset] ox oy
    dict set record offset [list [expr {$ox + $dx}] [expr {$oy + $dy}]]
    foreach kind {gate drain source} {
        if {![dict exists $record $kind]} continue
        set moved {}
        foreach item [dict get $record $kind] {lappend moved [shift $item $dx $dy]}
        dict set record $kind $moved
    }
    dict set units $inst $record
    return $record
}

proc layout::unit {inst} {
    variable units
    return [dict get $units $inst]
}

# Metal1 rectangles of a placed unit's gate, source or drain contacts
proc layout::terminals {inst kind} {
    return [dict get [unit $inst] $kind]
}

proc layout::bbox {inst} {
    return [dict get [unit $inst] bbox]
}

# Guard rings

# Tap ring whose outer edge is the given box: p+ taps (kind ptap) or n+ taps in an
# n-well (kind ntap). The left and right sides carry metal1, the top and bottom
# sides stay on li so that metal1 can cross them.
proc layout::guard_ring {kind x1 y1 x2 y2} {
    variable ring_width
    variable well_margin
    if {$kind eq "ptap"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set half [expr {$ring_width / 2}]
    set inset 60
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $ring_width}] h] \
        [list $x1 [expr {$y2 - $ring_width}] $x2 $y2 h] \
        [list $x1 $y1 [expr {$x1 + $ring_width}] $y2 v] \
        [list [expr {$x2 - $ring_width}] $y1 $x2 $y2 v]]
    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2 direction
        rect $diffusion $sx1 $sy1 $sx2 $sy2
        rect locali $sx1 $sy1 $sx2 $sy2
        if {$direction eq "h"} {
            rect $contact [expr {$sx1 + $inset}] $sy1 [expr {$sx2 - $inset}] $sy2
        } else {
            rect $contact $sx1 [expr {$sy1 + $inset}] $sx2 [expr {$sy2 - $inset}]
            rect viali $sx1 [expr {$sy1 + $inset}] $sx2 [expr {$sy2 - $inset}]
            rect metal1 [expr {$sx1 - 6}] [expr {$sy1 + $inset - 12}] \
                [expr {$sx2 + 6}] [expr {$sy2 - $inset + 12}]
        }
    }
    if {$kind eq "ntap"} {
        rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
            [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    }
    # metal1 of the right side, for the connection to the ring's net
    return [list [expr {$x2 - $ring_width - 6}] [expr {$y1 + $inset - 12}] \
        [expr {$x2 + 6}] [expr {$y2 - $inset + 12}]]
}

# Rows
#
# A row is a list of groups placed side by side, each group a list of units in a
# guard ring of its own. A group is a dict: units, kind (nmos or pmos) and ring
# (the net of its taps). Rows are stacked from the vss rail upwards. Below each
# row runs a channel of metal2 tracks for its sources and drains, above it one
# for its gates and rings. Tracks of a net in different channels are joined by a
# vertical metal1 spine to the right of the rows.

proc layout::group {kind units {ring ""}} {
    if {$ring eq ""} {
        set ring [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    }
    return [dict create kind $kind units $units ring $ring]
}

proc layout::add_row {groups} {
    variable rows
    lappend rows $groups
}

# Below L = 0.26 um the generator alternates the gate contacts of a multi-finger
# device between top and bottom, where they would block the source and drain
# stubs, so such a unit is drawn as single fingers instead.
proc layout::expand {units} {
    set result {}
    foreach unit $units {
        set nf [dict get $unit nf]
        if {$nf > 1 && [dict get $unit l] < 0.26} {
            for {set index 0} {$index < $nf} {incr index} {
                lappend result [dict merge $unit [dict create inst [dict get $unit inst]_f$index nf 1]]
            }
        } else {
            lappend result $unit
        }
    }
    return $result
}

proc layout::channel_nets {connections} {
    set nets {}
    foreach connection $connections {
        set net [lindex $connection 0]
        if {$net ni $nets} {lappend nets $net}
    }
    return $nets
}

# Places every row, draws the rings and returns the channels: each a dict of
# connections (net, x, y of the terminal end) and the y of its lower edge.
proc layout::place_rows {} {
    variable rows
    variable rail_height
    variable channel_clearance
    variable track_pitch
    variable ring_width
    variable ring_gap
    variable unit_gap
    variable group_gap
    variable left_margin
    variable well_margin

    set channels {}
    set y $rail_height
    set right 0
    set row_bands {}
    foreach groups $rows {
        # Units go in first, bottom aligned, as if the channel below were empty;
        # once its nets are known they move up by its height.
        set unit_y [expr {$y + $ring_width + $ring_gap}]
        set x $left_margin
        set top $unit_y
        set placed_groups {}
        foreach group $groups {
            set group_left $x
            set ux [expr {$x + $ring_width + $ring_gap}]
            set names {}
            foreach unit [expand [dict get $group units]] {
                set record [place $unit $ux $unit_y]
                lappend names [dict get $unit inst]
                set ux [expr {[lindex [dict get $record bbox] 2] + $unit_gap}]
                set top [expr {max($top, [lindex [dict get $record bbox] 3])}]
            }
            set group_right [expr {$ux - $unit_gap + $ring_gap + $ring_width}]
            lappend placed_groups [list $group $group_left $group_right $names]
            set x [expr {$group_right + $group_gap}]
        }

        # sources, drains and any gate contacts under the diffusion go down,
        # the other gate contacts and the rings go up
        set below {}
        set above {}
        foreach entry $placed_groups {
            foreach name [lindex $entry 3] {
                set record [unit $name]
                lassign [dict get $record bbox] bx1 by1 bx2 by2
                foreach kind {drain source} {
                    foreach item [dict get $record $kind] {
                        lappend below [list [dict get $record nets $kind] \
                            [expr {([lindex $item 0] + [lindex $item 2]) / 2}] [lindex $item 1]]
                    }
                }
                foreach item [dict get $record gate] {
                    set x_gate [expr {([lindex $item 0] + [lindex $item 2]) / 2}]
                    if {[lindex $item 1] + [lindex $item 3] < $by1 + $by2} {
                        lappend below [list [dict get $record nets gate] $x_gate [lindex $item 1]]
                    } else {
                        lappend above [list [dict get $record nets gate] $x_gate [lindex $item 3]]
                    }
                }
            }
        }
        set below_nets [channel_nets $below]
        set below_height [expr {2 * $channel_clearance + [llength $below_nets] * $track_pitch}]
        set moved {}
        foreach connection $below {
            lassign $connection net cx cy
            lappend moved [list $net $cx [expr {$cy + $below_height}]]
        }
        set below $moved
        set moved {}
        foreach connection $above {
            lassign $connection net cx cy
            lappend moved [list $net $cx [expr {$cy + $below_height}]]
        }
        set above $moved
        foreach entry $placed_groups {
            foreach name [lindex $entry 3] {move_unit $name 0 $below_height}
        }
        set below_y $y
        set ring_bottom [expr {$y + $below_height}]
        set ring_top [expr {$top + $below_height + $ring_gap + $ring_width}]

        foreach entry $placed_groups {
            lassign $entry group group_left group_right names
            set kind [expr {[dict get $group kind] eq "nmos" ? "ptap" : "ntap"}]
            set side [guard_ring $kind $group_left $ring_bottom $group_right $ring_top]
            lappend above [list [dict get $group ring] \
                [expr {([lindex $side 0] + [lindex $side 2]) / 2}] [lindex $side 3]]
            set right [expr {max($right, $group_right + $well_margin)}]
        }
        lappend row_bands [list $ring_bottom $ring_top]
        lappend channels [dict create y $below_y side below connections $below nets $below_nets]
        set y $ring_top
        set nets [channel_nets $above]
        set above_height [expr {2 * $channel_clearance + [llength $nets] * $track_pitch}]
        lappend channels [dict create y $y side above connections $above nets $nets]
        set y [expr {$y + $above_height}]
    }
    return [dict create channels $channels top $y right $right bands $row_bands]
}

# MIM capacitor

# Draws a MIM unit with its left edge at x and its centre at y, and brings both
# plates out to metal2 pads on its left: the top plate at y, the bottom plate
# 1 um lower. Returns the unit's record, whose pads are {net x y} for each plate.
proc layout::capacitor {name x y} {
    set spec [device $name]
    set unit [dict create inst $name model [dict get $spec model] \
        w [dict get $spec w] l [dict get $spec l]]
    set record [place $unit $x $y]
    lassign [dict get $record bbox] bx1 by1 bx2 by2
    set shift_y [expr {$y - ($by1 + $by2) / 2}]
    if {$shift_y != 0} {
        set record [move_unit $name 0 $shift_y]
    }
    lassign [dict get $record offset] dx dy
    set layers [dict get $record layers]
    set plate ""
    foreach item [dict get $layers metal3] {set plate [union $plate [shift $item $dx $dy]]}
    set top ""
    foreach item [dict get $layers mimcapcontact] {set top [union $top [shift $item $dx $dy]]}
    lassign $plate px1 py1 px2 py2
    lassign $top tx1 ty1 tx2 ty2
    set y_top [expr {($ty1 + $ty2) / 2}]
    set y_bottom [expr {$y_top - 200}]

    # bottom plate: metal3 tongue to a via2
    set bottom_x [expr {$px1 - 160}]
    rect metal3 [expr {$bottom_x - 50}] [expr {$y_bottom - 50}] [expr {$px1 + 10}] [expr {$y_bottom + 50}]
    via via2 $bottom_x $y_bottom

    # top plate: metal4 out past the bottom plate, then via3 and via2 on a metal3 island
    set island_x [expr {$px1 - 320}]
    rect metal4 [expr {$island_x - 50}] [expr {$y_top - 50}] [expr {$tx1 + 40}] [expr {$y_top + 50}]
    via via3 $island_x $y_top
    set pad_x [expr {$island_x - 130}]
    rect metal3 [expr {$pad_x - 50}] [expr {$y_top - 50}] [expr {$island_x + 50}] [expr {$y_top + 50}]
    via via2 $pad_x $y_top

    set nets [dict get $spec nets]
    dict set record pads [list [lindex $nets 0] $pad_x $y_top [lindex $nets 1] $bottom_x $y_bottom]
    return $record
}

# Routing

# Draws the channels' tracks, the stubs from the terminals, the spines, the rails
# and the pins. Capacitors are {device row} pairs: each MIM unit is placed to the
# right of the spines beside that row, and its plates join their nets' spines on
# metal2 within the row's band, where no track runs. Pins go on the left edge,
# except those of the ports listed in right_pins, whose tracks run on past the
# spines to the right edge.
proc layout::route {placement {capacitors {}}} {
    variable netlist
    variable track_pitch
    variable track_width
    variable stub_width
    variable channel_clearance
    variable rail_height
    variable pins
    variable right_pins
    variable extent

    set channels [dict get $placement channels]
    set bands [dict get $placement bands]
    set top [dict get $placement top]
    set right [dict get $placement right]
    set ports [dict get $netlist ports]

    # nets that need a spine
    set seen [dict create]
    foreach channel $channels {
        foreach net [dict get $channel nets] {dict incr seen $net}
    }
    set spine_nets {}
    foreach net [lsort [dict keys $seen]] {
        if {[dict get $seen $net] > 1 || $net in {vdd vss}} {lappend spine_nets $net}
    }
    foreach item $capacitors {
        foreach net [dict get [device [lindex $item 0]] nets] {
            if {$net ni $spine_nets} {lappend spine_nets $net}
        }
    }
    set spine_x0 [expr {$right + 200}]
    set spine_x [dict create]
    set index 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {$spine_x0 + $index * $track_pitch}]
        incr index
    }
    set spine_right [expr {$spine_x0 + $index * $track_pitch}]
    set spine_span [dict create]
    set width [expr {$spine_right + 200}]
    if {$right_pins ne ""} {
        if {$capacitors ne ""} {
            error "pins on the right edge would cross the capacitors"
        }
        set width [expr {$spine_right + 360}]
    }

    # tracks and stubs
    set pin_done {}
    set pin_column 0
    set right_column 0
    foreach channel $channels {
        set nets [dict get $channel nets]
        set base [dict get $channel y]
        set track_y [dict create]
        set index 0
        foreach net $nets {
            dict set track_y $net [expr {$base + $channel_clearance + $track_pitch / 2 + $index * $track_pitch}]
            incr index
        }
        set xs [dict create]
        foreach connection [dict get $channel connections] {
            lassign $connection net x y
            set ty [dict get $track_y $net]
            if {[dict get $channel side] eq "below"} {
                rect metal1 [expr {$x - $stub_width / 2}] [expr {$ty - 38}] \
                    [expr {$x + $stub_width / 2}] [expr {$y + 10}]
            } else {
                rect metal1 [expr {$x - $stub_width / 2}] [expr {$y - 10}] \
                    [expr {$x + $stub_width / 2}] [expr {$ty + 38}]
            }
            via via1 $x $ty
            dict lappend xs $net $x
        }
        foreach net $nets {
            set ty [dict get $track_y $net]
            set list [dict get $xs $net]
            set x1 [tcl::mathfunc::min {*}$list]
            set x2 [tcl::mathfunc::max {*}$list]
            if {[dict exists $spine_x $net]} {
                set sx [dict get $spine_x $net]
                set x2 [expr {max($x2, $sx)}]
                via via1 $sx $ty
                dict lappend spine_span $net $ty
            }
            if {$net in $ports && $net ni {vdd vss} && $net ni $pin_done} {
                if {$net in $right_pins} {
                    set px [expr {$width - ($right_column % 2 == 0 ? 100 : 260)}]
                    incr right_column
                    set x2 [expr {max($x2, $px)}]
                } else {
                    set px [expr {$pin_column % 2 == 0 ? 100 : 260}]
                    incr pin_column
                    set x1 [expr {min($x1, $px)}]
                }
                lappend pins [list $net $px $ty]
                lappend pin_done $net
            }
            wire metal2 $x1 $ty $x2 $ty $track_width
        }
    }

    # ports that no device uses still get a pin, beside a row band
    set band_index 0
    foreach net $ports {
        if {$net in $pin_done || $net in {vdd vss}} continue
        lassign [lindex $bands [expr {$band_index % [llength $bands]}]] y1 y2
        lappend pins [list $net 100 [expr {($y1 + $y2) / 2 + ($band_index / [llength $bands]) * 200}]]
        incr band_index
    }

    # capacitors
    set cap_x [expr {$spine_right + 500}]
    foreach item $capacitors {
        lassign $item name row
        lassign [lindex $bands $row] y1 y2
        set middle [expr {($y1 + $y2) / 2}]
        set record [capacitor $name $cap_x $middle]
        foreach {net x y} [dict get $record pads] {
            set sx [dict get $spine_x $net]
            wire metal2 $sx $y $x $y $track_width
            via via1 $sx $y
            dict lappend spine_span $net $y
        }
        set cap_right [lindex [dict get $record bbox] 2]
        set width [expr {max($width, $cap_right + 300)}]
        set cap_x [expr {$cap_right + 800}]
    }

    # rails and spines
    set vdd_y $top
    rails $width $vdd_y
    dict for {net ys} $spine_span {
        set sx [dict get $spine_x $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$net eq "vss"} {set y1 [expr {$rail_height / 2}]}
        if {$net eq "vdd"} {set y2 [expr {$vdd_y + $rail_height / 2}]}
        wire metal1 $sx $y1 $sx $y2 $track_width
    }
    lappend pins [list vss 100 [expr {$rail_height / 2}]]
    lappend pins [list vdd 100 [expr {$vdd_y + $rail_height / 2}]]
    set extent [list 0 0 $width [expr {$vdd_y + $rail_height}]]
    return $extent
}

# Power rails on metal1 and metal2, stitched with via1
proc layout::rails {width vdd_y} {
    variable rail_height
    foreach y [list 0 $vdd_y] {
        set y2 [expr {$y + $rail_height}]
        rect metal1 0 $y $width $y2
        rect metal2 0 $y $width $y2
        rect via1 240 [expr {$y + 80}] [expr {$width - 240}] [expr {$y2 - 80}]
    }
}

# Pins

# Labelled metal2 square at a point, declared as a port in the order of the
# subcircuit's ports
proc layout::pin {net x y} {
    variable netlist
    variable pin_size
    set half [expr {$pin_size / 2}]
    rect metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $net c metal2
    set number [expr {[lsearch -exact [dict get $netlist ports] $net] + 1}]
    port make $number
}

# Flattens the draft into the cell, adds the pins and saves build/layout/CELL.mag
# (and a GDS when asked).
proc layout::finish {{gds 0}} {
    variable root
    variable cell
    variable draft
    variable pins
    load $draft
    select top cell
    flatten $cell
    load $cell
    snap internal
    foreach item $pins {
        lassign $item net x y
        pin $net $x $y
    }
    select top cell
    set path [file join $root build layout $cell.mag]
    save $path
    if {$gds} {
        gds write [file join $root build layout $cell.gds]
    }
    puts "wrote $path"
}

# Subcells

# Labels of a saved cell: a dict from each label's text to the centre of its
# rectangle, in the cell's own internal units
proc layout::mag_labels {path} {
    set handle [open $path]
    set labels [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^[rf]label \S+ (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> x1 y1 x2 y2 text]} {
            dict set labels $text [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    close $handle
    return $labels
}

# Places a saved cell as a subcell with its origin at (x, y) and returns its
# bounding box in the parent
proc layout::place_cell {cell inst x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $inst
    select cell $inst
    set placed [box values]
    select clear
    return $placed
}

# Matched lines, resistors and capacitor arrays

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
