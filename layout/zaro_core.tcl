# Zaro core: the five leaves as subcells and the wires between them
source [file join [file dirname [info script]] lib.tcl]

set root $layout::root
set leaf_dir [file join $root build layout]
set core_path [file join $leaf_dir zaro_core.mag]
file delete -force $core_path
addpath $leaf_dir
load zaro_core -force
snap internal
box values 0 0 0 0

set netlist [layout::read_netlist zaro_core]
set ports [dict get $netlist ports]

# Leaf ports by core net: for each instance its cell and a dict from the leaf's
# port to the core's net
set instances [dict create]
dict for {inst spec} [dict get $netlist devices] {
    set words [dict get $spec nets]
    set cell [lindex $words end]
    set leaf_ports [dict get [layout::read_netlist $cell] ports]
    set map [dict create]
    foreach port $leaf_ports net [lrange $words 0 end-1] {dict set map $port $net}
    dict set instances $inst [dict create cell $cell map $map]
}

# Floorplan
#
# Left to right: the input stage, channel 1, a column of Boost A, the summing
# stage and Boost B from the bottom, channel 2 and the output stage, whose Miller
# capacitors sit at its right edge. A leaf's pins on its left edge join the
# channel on its left, those on its right edge the channel on its right, so the
# input's pins and the summing stage's op, on and pcasc face their neighbours.
# Channel 0 only carries the input's supply straps. Nets that reach more than one
# channel are joined by metal2 tracks above every cell.
set pitch 140
set track_width 60
set clearance 300
set strap_width 400
set strap_gap 200
set stack_gap 800
set stub_clearance 160
set columns {{input} {boost_a summing boost_b} {output}}

# nets that need a wire at this level: every port and every net that reaches
# more than one leaf pin
set pin_count [dict create]
dict for {inst entry} $instances {
    dict for {port net} [dict get $entry map] {dict incr pin_count $net}
}
set routed {}
dict for {net count} $pin_count {
    if {$net in {vdd vss}} continue
    if {$count > 1 || $net in $ports} {lappend routed $net}
}

# Leaves at the origin first, for their extents and pins. The input stage is
# drawn upside down: its p-side folding nodes then face the summing stage's
# from the same half, and so do the n-side ones.
set flipped {input}
set placed [dict create]
foreach column $columns {
    foreach inst $column {
        set cell [dict get $instances $inst cell]
        set bbox [layout::place_cell $cell x$inst 0 0]
        set labels [layout::mag_labels [file join $leaf_dir $cell.mag]]
        if {$inst in $flipped} {
            select cell x$inst
            upsidedown
            select clear
            lassign $bbox x1 y1 x2 y2
            set turned [dict create]
            dict for {text point} $labels {
                dict set turned $text [list [lindex $point 0] [expr {$y1 + $y2 - [lindex $point 1]}]]
            }
            set labels $turned
        }
        dict set placed $inst [dict create local $bbox labels $labels]
    }
}

# Mean height of the pins of an instance on the given core nets
proc pin_height {placed instances inst nets} {
    set sum 0
    set count 0
    dict for {port net} [dict get $instances $inst map] {
        if {$net ni $nets} continue
        set sum [expr {$sum + [lindex [dict get $placed $inst labels $port] 1]}]
        incr count
    }
    return [expr {$sum / $count}]
}

# Heights: the column stacked from the bottom, the input level with the summing
# stage's folding nodes and the output level with its gate nets
set origin_y [dict create]
set y 0
foreach inst [lindex $columns 1] {
    lassign [dict get $placed $inst local] x1 y1 x2 y2
    dict set origin_y $inst [expr {$y - $y1}]
    set y [expr {$y - $y1 + $y2 + $stack_gap}]
}
set summing_y [dict get $origin_y summing]
foreach inst {input output} nets {{px1 px2 nx1 nx2} {op on}} {
    dict set origin_y $inst [expr {$summing_y \
        + [pin_height $placed $instances summing $nets] \
        - [pin_height $placed $instances $inst $nets]}]
}

# Side of every leaf pin, from where its label sits in the leaf
proc pin_side {entry port} {
    lassign [dict get $entry local] x1 y1 x2 y2
    set px [lindex [dict get $entry labels $port] 0]
    return [expr {2 * $px > $x1 + $x2 ? "right" : "left"}]
}

# Track order in a channel. A pin from the left column has its stub run right to
# its track, a pin from the right column left to its own, so where two such pins
# of different nets lie within reach in height, the left pin's net takes the
# earlier track to keep the stubs apart.
proc track_order {pins clearance} {
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set before [dict create]
    foreach net $nets {dict set before $net {}}
    foreach one $pins {
        lassign $one net_a side_a y_a
        if {$side_a ne "left"} continue
        foreach other $pins {
            lassign $other net_b side_b y_b
            if {$side_b ne "right" || $net_b eq $net_a} continue
            if {abs($y_a - $y_b) < $clearance && $net_a ni [dict get $before $net_b]} {
                dict lappend before $net_b $net_a
            }
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set found ""
        foreach net $nets {
            if {$net in $order} continue
            set ready 1
            foreach earlier [dict get $before $net] {
                if {$earlier ni $order} {set ready 0}
            }
            if {$ready} {
                set found $net
                break
            }
        }
        if {$found eq ""} {
            error "pin stubs of [join [dict keys $before] {, }] cannot be kept apart"
        }
        lappend order $found
    }
    return $order
}

# Channels and columns, left to right: each channel's tracks, then its supply
# straps beside the cells it feeds
set x 0
set channels {}
set previous {}
foreach column $columns {
    set pins {}
    foreach {group side} [list $previous right $column left] {
        foreach inst $group {
            set entry [dict get $placed $inst]
            dict for {port net} [dict get $instances $inst map] {
                if {$net ni $routed || [pin_side $entry $port] ne $side} continue
                set local_y [lindex [dict get $entry labels $port] 1]
                lappend pins [list $net [expr {$side eq "right" ? "left" : "right"}] \
                    [expr {[dict get $origin_y $inst] + $local_y}] $inst $port]
            }
        }
    }
    set nets [track_order $pins $stub_clearance]
    set track_x [dict create]
    set tx [expr {$x + $track_width / 2}]
    foreach net $nets {
        dict set track_x $net $tx
        incr tx $pitch
    }
    if {$nets eq ""} {
        set vss_x [expr {$x + $clearance + $strap_width / 2}]
    } else {
        set vss_x [expr {$tx - $pitch + $track_width / 2 + $strap_gap + $strap_width / 2}]
    }
    set vdd_x [expr {$vss_x + $strap_width + $strap_gap}]
    set cell_x [expr {$vdd_x + $strap_width / 2 + $clearance}]
    set right $cell_x
    foreach inst $column {
        set entry [dict get $placed $inst]
        lassign [dict get $entry local] x1 y1 x2 y2
        set ox [expr {$cell_x - $x1}]
        set oy [dict get $origin_y $inst]
        select cell x$inst
        if {$ox > 0} {move e ${ox}i} elseif {$ox < 0} {move w [expr {-$ox}]i}
        if {$oy > 0} {move n ${oy}i} elseif {$oy < 0} {move s [expr {-$oy}]i}
        select clear
        dict set entry origin [list $ox $oy]
        dict set entry bbox [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
        dict set placed $inst $entry
        set right [expr {max($right, $x2 + $ox)}]
    }
    lappend channels [dict create cells $column pins $pins nets $nets track_x $track_x \
        vss_x $vss_x vdd_x $vdd_x]
    set x [expr {$right + $clearance}]
    set previous $column
}
set width $x
foreach inst $previous {
    set entry [dict get $placed $inst]
    dict for {port net} [dict get $instances $inst map] {
        if {$net in $routed && [pin_side $entry $port] eq "right"} {
            error "pin $port of $inst faces no channel"
        }
    }
}

set cell_top 0
set cell_bottom 0
dict for {inst entry} $placed {
    set cell_top [expr {max($cell_top, [lindex [dict get $entry bbox] 3])}]
    set cell_bottom [expr {min($cell_bottom, [lindex [dict get $entry bbox] 1])}]
}

# Pins to channel tracks
set spans [dict create]
set reach [dict create]
foreach channel $channels {
    set track_x [dict get $channel track_x]
    foreach pin [dict get $channel pins] {
        lassign $pin net side py inst port
        set entry [dict get $placed $inst]
        set px [expr {[lindex [dict get $entry origin] 0] + [lindex [dict get $entry labels $port] 0]}]
        set tx [dict get $track_x $net]
        layout::wire metal2 $tx $py $px $py $track_width
        layout::via via2 $tx $py
        dict lappend spans [list $net $tx] $py
        if {![dict exists $reach $net] || $tx ni [dict get $reach $net]} {
            dict lappend reach $net $tx
        }
    }
}

# Tracks above the cells for nets in more than one channel
set ty [expr {$cell_top + 600}]
dict for {net xs} $reach {
    if {[llength $xs] < 2} continue
    layout::wire metal2 [tcl::mathfunc::min {*}$xs] $ty [tcl::mathfunc::max {*}$xs] $ty $track_width
    foreach tx $xs {
        layout::via via2 $tx $ty
        dict lappend spans [list $net $tx] $ty
    }
    incr ty $pitch
}
set vdd_y [expr {$ty + 400}]
set vss_y [expr {$cell_bottom - 1000}]

# A track with a single via is stretched up past the metal3 minimum area.
dict for {key ys} $spans {
    lassign $key net tx
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 400)}]
    layout::wire metal3 $tx $y1 $tx $y2 $track_width
    dict set spans $key [list {*}$ys $y2]
}

# Supply straps
#
# A vertical metal3 strap for each supply in every channel, bridged on metal2 to
# the rails at the left end of each cell, and joined to the other channels by a
# wide metal2 strap below the cells (vss) or above the tracks (vdd).
set half [expr {$strap_width / 2}]
proc via2_area {x1 y1 x2 y2} {
    layout::rect metal2 $x1 $y1 $x2 $y2
    layout::rect metal3 $x1 $y1 $x2 $y2
    layout::rect via2 [expr {$x1 + 40}] [expr {$y1 + 40}] [expr {$x2 - 40}] [expr {$y2 - 40}]
}
layout::rect metal2 0 [expr {$vss_y - $half}] $width [expr {$vss_y + $half}]
layout::rect metal2 0 [expr {$vdd_y - $half}] $width [expr {$vdd_y + $half}]
foreach channel $channels {
    set vss_x [dict get $channel vss_x]
    set vdd_x [dict get $channel vdd_x]
    set vss_top $vss_y
    set vdd_bottom $vdd_y
    foreach inst [dict get $channel cells] {
        set entry [dict get $placed $inst]
        lassign [dict get $entry origin] ox oy
        set edge [expr {[lindex [dict get $entry bbox] 0] + 100}]
        foreach net {vss vdd} strap_x [list $vss_x $vdd_x] {
            set rail_y [expr {$oy + [lindex [dict get $entry labels $net] 1]}]
            set y1 [expr {$rail_y - 160}]
            set y2 [expr {$rail_y + 160}]
            layout::rect metal2 [expr {$strap_x - $half}] $y1 $edge $y2
            via2_area [expr {$strap_x - $half}] $y1 [expr {$strap_x + $half}] $y2
            if {$net eq "vss"} {
                set vss_top [expr {max($vss_top, $y2)}]
            } else {
                set vdd_bottom [expr {min($vdd_bottom, $y1)}]
            }
        }
    }
    layout::rect metal3 [expr {$vss_x - $half}] [expr {$vss_y - $half}] [expr {$vss_x + $half}] $vss_top
    via2_area [expr {$vss_x - $half}] [expr {$vss_y - $half}] [expr {$vss_x + $half}] [expr {$vss_y + $half}]
    layout::rect metal3 [expr {$vdd_x - $half}] $vdd_bottom [expr {$vdd_x + $half}] [expr {$vdd_y + $half}]
    via2_area [expr {$vdd_x - $half}] [expr {$vdd_y - $half}] [expr {$vdd_x + $half}] [expr {$vdd_y + $half}]
}

# Ports, labelled on the top of their metal3 track in the first channel that
# carries them, and the supplies on their straps
foreach net $ports {
    set number [expr {[lsearch -exact $ports $net] + 1}]
    if {$net eq "vss"} {
        box values 0 [expr {$vss_y - $half}] 400 [expr {$vss_y + $half}]
        label $net c metal2
    } elseif {$net eq "vdd"} {
        box values 0 [expr {$vdd_y - $half}] 400 [expr {$vdd_y + $half}]
        label $net c metal2
    } else {
        set tx [lindex [dict get $reach $net] 0]
        set top [tcl::mathfunc::max {*}[dict get $spans [list $net $tx]]]
        box values [expr {$tx - 30}] [expr {$top - 30}] [expr {$tx + 30}] [expr {$top + 30}]
        label $net c metal3
    }
    port make $number
}

select top cell
save $core_path
gds write [file join $leaf_dir zaro_core.gds]
puts "wrote $core_path"
quit -noprompt
