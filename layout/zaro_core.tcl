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
# Left to right: channel 0, the input stage, channel 1, a column of Boost A,
# the summing stage and Boost B from the bottom, channel 2 and the output stage,
# whose Miller capacitors sit at its right edge. Every leaf has its pins on its
# left edge, so each channel serves the cells on its right. Nets that reach more
# than one channel are joined by metal2 tracks above every cell.
set pitch 140
set track_width 60
set clearance 300
set strap_width 400
set strap_gap 200
set stack_gap 800
set channel_cells {{input} {boost_a summing boost_b} {output}}

proc channel_nets {cells instances} {
    set nets {}
    foreach inst $cells {
        dict for {port net} [dict get $instances $inst map] {
            if {$net ni {vdd vss} && $net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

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

set x 0
set channels {}
set placed [dict create]
foreach cells $channel_cells {
    set nets {}
    foreach net [channel_nets $cells $instances] {
        if {$net in $routed} {lappend nets $net}
    }
    set vss_x [expr {$x + $clearance + $strap_width / 2}]
    set vdd_x [expr {$vss_x + $strap_width + $strap_gap}]
    set track_x [dict create]
    set tx [expr {$vdd_x + $strap_width / 2 + $strap_gap + $track_width / 2}]
    foreach net $nets {
        dict set track_x $net $tx
        incr tx $pitch
    }
    set cell_x [expr {$tx - $pitch + $track_width / 2 + $clearance}]
    set y 0
    set right $cell_x
    foreach inst $cells {
        set cell [dict get $instances $inst cell]
        set bbox [layout::place_cell $cell x$inst $cell_x $y]
        set labels [layout::mag_labels [file join $leaf_dir $cell.mag]]
        dict set placed $inst [dict create bbox $bbox origin [list $cell_x $y] labels $labels]
        set y [expr {[lindex $bbox 3] + $stack_gap}]
        set right [expr {max($right, [lindex $bbox 2])}]
    }
    lappend channels [dict create cells $cells nets $nets track_x $track_x vss_x $vss_x vdd_x $vdd_x]
    set x [expr {$right + $clearance}]
}
set width $x

set cell_top 0
dict for {inst entry} $placed {
    set cell_top [expr {max($cell_top, [lindex [dict get $entry bbox] 3])}]
}

# Pins to channel tracks
set spans [dict create]
set reach [dict create]
foreach channel $channels {
    set track_x [dict get $channel track_x]
    foreach inst [dict get $channel cells] {
        set entry [dict get $placed $inst]
        lassign [dict get $entry origin] ox oy
        dict for {port net} [dict get $instances $inst map] {
            if {![dict exists $track_x $net]} continue
            lassign [dict get $entry labels $port] px py
            set px [expr {$ox + $px}]
            set py [expr {$oy + $py}]
            set tx [dict get $track_x $net]
            layout::wire metal2 $tx $py $px $py $track_width
            layout::via via2 $tx $py
            dict lappend spans [list $net $tx] $py
            if {![dict exists $reach $net] || $tx ni [dict get $reach $net]} {
                dict lappend reach $net $tx
            }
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
set vss_y -1000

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
