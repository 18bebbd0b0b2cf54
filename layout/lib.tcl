# Zaro layout procedures: kit devices with their terminals, vias, rings, paths, pins
#
# Scripts give coordinates in um. Magic works in internal units of 5 nm, so every
# coordinate is rounded to that grid.

namespace eval layout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable devices {}
    variable labels {}
}

proc layout::internal {um} {expr {int(round($um * 200.0))}}
proc layout::um {internal} {expr {$internal / 200.0}}

# New cell; ports in the order of the schematic's subcircuit
proc layout::start {cell ports} {
    variable root
    variable scratch [file join $root build layout cells $cell]
    set ::layout::cell $cell
    set ::layout::ports $ports
    file delete -force [file join $root build layout $cell.mag] $scratch
    file mkdir $scratch
    load ${cell}_draft -force
    snap internal
    box values 0 0 0 0
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc layout::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Upright bar of the given width centred on x
proc layout::stripe {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Manhattan path of the given width through x y pairs, each segment horizontal or vertical
proc layout::path {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {error "path segment ($x1 $y1) to ($x2 $y2) is not straight"}
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack centred at a point, from one metal (or li) to another. Magic draws a
# contact at its full size, cut and enclosure together.
proc layout::via {from to x y} {
    set order {locali metal1 metal2 metal3 metal4 metal5}
    set cuts {viali via1 via2 via3 via4}
    set sizes {0.17 0.26 0.28 0.32 1.18}
    set pads {0.29 0.38 0.5 0.5 1.6}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    if {$first < 0 || $last < 0 || $first >= $last} {error "via from $from to $to"}
    for {set index $first} {$index < $last} {incr index} {
        set pad [expr {[lindex $pads $index] / 2.0}]
        square [lindex $order $index] $x $y $pad
        square [lindex $order $index+1] $x $y $pad
        square [lindex $cuts $index] $x $y [expr {[lindex $sizes $index] / 2.0}]
    }
}

# Metal1 to metal2 at (x, y), and a metal2 run to a metal3 strip at y = strip
proc layout::to_strip {x y strip} {
    via metal1 metal2 $x $y
    path metal2 0.4 $x $y $x $strip
    via metal2 metal3 $x $strip
}

# Metal1 bar 0.4 um wide at x from y to a via stack on a metal3 strip at y = strip
proc layout::bar_to_strip {x y strip} {
    stripe metal1 $x $y $strip 0.4
    via metal1 metal3 $x $strip
}

# Reads the boxes of a generated cell, layer by layer, in internal units of 5 nm.
# A .mag without a magscale line is in lambda, 10 nm.
proc layout::read_mag {path} {
    set handle [open $path]
    set layers [dict create]
    set layer ""
    set factor 2
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set factor [expr {2 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $factor}}]
        }
    }
    close $handle
    return $layers
}

# One kit device from its generator, its lower left corner at (x, y). w is the
# finger width. Returns a dict: box {x1 y1 x2 y2}, and for a MOS device its
# columns (x of each diffusion contact column, left to right, with its bottom
# and top), its gate contacts (x y), and the y of the gate contact rows above
# (top) and below (bottom), or for another device the offset of its origin.
# Short fingers get their gate contacts staggered above and below.
proc layout::device {name model x y args} {
    variable scratch
    set mos [string match *fet* $model]
    set defaults [expr {$mos ? {guard 0 topc 1 botc 1} : {}}]
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    magic::gencell sky130::$model $name {*}[dict merge $defaults $args]
    select cell $name
    set placed [box values]
    select clear
    lappend layout::devices "$name $model $args"

    set definition [instance list celldef $name]
    set path [file join $scratch $definition.mag]
    if {![file exists $path]} {
        set here [cellname list self]
        load $definition
        save $path
        load $here
        snap internal
    }
    set layers [read_mag $path]
    set lefts {}
    set bottoms {}
    dict for {layer boxes} $layers {
        if {$layer in {checkpaint properties}} continue
        lappend lefts {*}[lmap item $boxes {lindex $item 0}]
        lappend bottoms {*}[lmap item $boxes {lindex $item 1}]
    }
    set dx [expr {[lindex $placed 0] - [tcl::mathfunc::min {*}$lefts]}]
    set dy [expr {[lindex $placed 1] - [tcl::mathfunc::min {*}$bottoms]}]
    set box [lmap v $placed {um $v}]
    if {!$mos} {return [dict create box $box offset [list [um $dx] [um $dy]]]}

    # gate contacts sit on poly contacts, the rest are diffusion columns
    set columns {}
    set gates {}
    set poly [expr {[dict exists $layers polycont] ? [dict get $layers polycont] : {}}]
    foreach contact [dict get $layers viali] {
        lassign $contact x1 y1 x2 y2
        set x [um [expr {($x1 + $x2) / 2 + $dx}]]
        set on_poly 0
        foreach item $poly {
            lassign $item p1 q1 p2 q2
            if {$x1 < $p2 && $p1 < $x2 && $y1 < $q2 && $q1 < $y2} {set on_poly 1}
        }
        if {$on_poly} {
            lappend gates [list $x [um [expr {($y1 + $y2) / 2 + $dy}]]]
        } else {
            lappend columns [list $x [um [expr {$y1 + $dy}]] [um [expr {$y2 + $dy}]]]
        }
    }
    set rows [lsort -real [lmap gate $gates {lindex $gate 1}]]
    return [dict create box $box columns [lsort -unique -real -index 0 $columns] \
        gates [lsort -real -index 0 $gates] bottom [lindex $rows 0] top [lindex $rows end]]
}

# x of a device's source or drain columns. Columns alternate from a source on the left.
proc layout::terminals {device kind} {
    set columns [lrange [dict get $device columns] [expr {$kind eq "drain"}] end]
    return [lmap {column -} $columns {lindex $column 0}]
}

# Metal1 stubs from each source or drain column of a device to a metal2 strap at y,
# the strap running across all of them
proc layout::strap {device kind y} {
    set xs [terminals $device $kind]
    lassign [lindex [dict get $device columns] 0] - bottom top
    set end [expr {min(max($y, $bottom), $top)}]
    foreach x $xs {
        path metal1 0.26 $x $end $x $y
        via metal1 metal2 $x $y
    }
    path metal2 0.4 [expr {[lindex $xs 0] - 0.2}] $y [expr {[lindex $xs end] + 0.2}] $y
    return $xs
}

# Metal1 rows over a device's gate contacts, above and below, joined by a bar
# beside the device on the given side (left or right). Returns the bar's x.
proc layout::gates {device side} {
    lassign [dict get $device box] x1 - x2 -
    set bar [expr {$side eq "left" ? $x1 - 0.35 : $x2 + 0.35}]
    set rows {}
    foreach {x y} [concat {*}[dict get $device gates]] {dict lappend rows $y $x}
    dict for {y xs} $rows {
        set xs [lsort -real [concat $xs $bar]]
        path metal1 0.23 [lindex $xs 0] $y [lindex $xs end] $y
    }
    set ys [dict keys $rows]
    path metal1 0.23 $bar [tcl::mathfunc::min {*}$ys] $bar [tcl::mathfunc::max {*}$ys]
    return $bar
}

# Tap bar (ptap or ntap) under li and metal1, its contacts stopping 0.3 um short of
# its ends
proc layout::tap_bar {kind x1 y1 x2 y2} {
    lassign [expr {$kind eq "ptap" ? "psd psc" : "nsd nsc"}] diffusion contact
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    if {$x2 - $x1 > $y2 - $y1} {
        set cut [list [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] $y2]
    } else {
        set cut [list $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]]
    }
    rect $contact {*}$cut
    rect viali {*}$cut
}

# Tap ring whose outer edge is the given box, ptap on p substrate or ntap in an
# n-well, a 0.17 um tap bar on each side
proc layout::ring {kind x1 y1 x2 y2} {
    tap_bar $kind $x1 $y1 $x2 [expr {$y1 + 0.17}]
    tap_bar $kind $x1 [expr {$y2 - 0.17}] $x2 $y2
    tap_bar $kind $x1 $y1 [expr {$x1 + 0.17}] $y2
    tap_bar $kind [expr {$x2 - 0.17}] $y1 $x2 $y2
    if {$kind eq "ntap"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
}

# Port label on a square of metal at (x, y), labelled once the cell is flat
proc layout::pin {net layer x y {size 0.6}} {
    variable ports
    if {[lsearch -exact $ports $net] < 0} {error "$net is not a port of $layout::cell"}
    square $layer $x $y [expr {$size / 2.0}]
    lappend layout::labels $net $layer [box values]
}

# Metal3 pin pad at (x, y) on a via stack from the given layer
proc layout::pad {net x y {from metal2}} {
    via $from metal3 $x $y
    pin $net metal3 $x $y 0.8
}

# Metal3 strips for vss along the bottom edge and vdd along the top, with their pins at x
proc layout::supplies {width height x {order {vss vdd}}} {
    rect metal3 0 0 $width 1
    rect metal3 0 [expr {$height - 1}] $width $height
    foreach net $order {
        pin $net metal3 $x [expr {$net eq "vss" ? 0.5 : $height - 0.5}] 0.8
    }
}

# A finished cell placed with its origin at (x, y)
proc layout::place {cell name x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    getcell $cell child 0 0 parent [internal $x] [internal $y]
    identify $name
    select clear
}

# Saves the finished cell, flattened unless it places other cells
proc layout::finish {{flat 1}} {
    variable root
    variable cell
    load ${cell}_draft
    if {$flat} {
        select top cell
        flatten $cell
        load $cell
    } else {
        cellname rename ${cell}_draft $cell
    }
    snap internal
    foreach {net layer box} $layout::labels {
        box values {*}$box
        label $net c $layer
        port make [expr {[lsearch -exact $layout::ports $net] + 1}]
    }
    select top cell
    set path [file join $root build layout $cell.mag]
    save $path

    # list of drawn devices, which a test compares with the schematic
    set handle [open [file join $root build layout $cell.devices] w]
    foreach line $layout::devices {puts $handle $line}
    close $handle
    puts "wrote $path"
}

# Two small sets of short hands: wiring by columns for the summing stage, Boost B
# and the output stage, rows of units for the input stage and Boost A. A leaf
# imports the set it uses.
namespace eval layout::columns {
    namespace export *
    proc m1 {args} {layout::path metal1 0.26 {*}$args}
    proc m2 {args} {layout::path metal2 0.4 {*}$args}
    proc v1 {x y} {layout::via metal1 metal2 $x $y}
    proc col {device index} {lindex [dict get $device columns] $index 0}
    proc straps {device args} {foreach {kind y} $args {layout::strap $device $kind $y}}

    # Path with a via at each end
    proc hop {layer args} {
        v1 {*}[lrange $args 0 1]
        $layer {*}$args
        v1 {*}[lrange $args end-1 end]
    }

    # Wire of several legs, each leg in one metal and starting where the last ended,
    # with a via at every change of metal. With -via first, a via ends the wire too.
    proc route {args} {
        set last {}
        set end [expr {[lindex $args 0] eq "-via"}]
        foreach {layer points} [lrange $args $end end] {
            if {$last ne ""} {
                v1 {*}$last
                set points [concat $last $points]
            }
            $layer {*}$points
            set last [lrange $points end-1 end]
        }
        if {$end} {v1 {*}$last}
    }

    # Gate contacts joined in metal1; returns a y for a via clear of the column ends
    proc gate {device} {
        set y [dict get $device top]
        m1 [expr {[col $device 0] + 0.3}] $y [expr {[col $device end] - 0.3}] $y
        lassign [lindex [dict get $device columns] 0] - bottom top
        return [expr {$y > $top ? $y + 0.1 : $y - 0.1}]
    }

    # Column joined to the gate (diodes, dummies)
    proc to_gate {device index} {
        lassign [lindex [dict get $device columns] $index] x bottom top
        set y [dict get $device top]
        lassign [dict get $device box] left - right
        m1 $x [expr {$y > $top ? $top : $bottom}] $x $y [expr {($left + $right) / 2}] $y
    }

    # Dummy with gate and both columns tied, the outer column stubbed to a ring at x.
    # A ring's metal1 lies along its outer edge only, so stubs reach that far.
    proc dummy {device outer x} {
        to_gate $device $outer
        lassign [lindex [dict get $device columns] 0] - bottom top
        set far [expr {[dict get $device top] > $top ? $bottom : $top}]
        m1 [col $device 0] $far [col $device 1] $far
        m1 [col $device $outer] [expr {($bottom + $top) / 2}] $x [expr {($bottom + $top) / 2}]
    }

    # Row of two-finger units at y in common centroid, between a dummy at each end
    # (x in ends) whose outer column is stubbed to the ring side at the x in rings.
    # Each unit takes its kind's device from names, numbered in turn, its source on
    # a strap at y = supply and its gates joined to a trunk at y = trunk. Returns
    # kind and unit for each unit.
    proc centroid_row {model size y top ends rings xs order names supply trunk} {
        global count dummies
        set sides [list topc $top botc [expr {!$top}]]
        foreach x $ends ring $rings outer {0 1} {
            set device [layout::device dummy_[incr dummies] $model $x $y {*}$size nf 1 {*}$sides]
            dummy $device $outer $ring
        }
        set placed {}
        foreach kind $order x $xs {
            set name [dict get $names $kind]
            set unit [layout::device ${name}_[incr count($name)] $model $x $y {*}$size nf 2 \
                {*}$sides]
            layout::strap $unit source $supply
            gate $unit
            m1 [col $unit 1] [dict get $unit top] [col $unit 1] $trunk
            lappend placed $kind $unit
        }
        return $placed
    }
}

namespace eval layout::rows {
    namespace export *

    # Wire through the points, horizontal runs on metal2 and vertical runs on metal1
    # unless a layer name comes before the point. Vias at both ends and at each
    # change of layer.
    proc route {args} {
        set points {}
        set layer ""
        set previous ""
        foreach item $args {
            if {[string match metal* $item]} {set layer $item; continue}
            lappend points $item
            if {[llength $points] < 4 || [llength $points] % 2} continue
            lassign [lrange $points end-3 end] x1 y1 x2 y2
            if {$layer eq ""} {set layer [expr {$y1 == $y2 ? "metal2" : "metal1"}]}
            layout::path $layer 0.3 $x1 $y1 $x2 $y2
            if {$previous ni [list "" $layer]} {layout::via metal1 metal2 $x1 $y1}
            set previous $layer
            set layer ""
        }
        layout::via metal1 metal2 {*}[lrange $points 0 1]
        layout::via metal1 metal2 {*}[lrange $points end-1 end]
    }

    # Dummy under a sheet of metal1, so drain, gate and source take the net it touches
    proc dummy {model x y args} {
        global dummies
        set device [layout::device dummy_[incr dummies] $model $x $y {*}$args]
        layout::rect metal1 {*}[dict get $device box]
        return $device
    }

    # Units left to right from x between two one-finger dummies, each unit a name and
    # its finger count, gap between boxes. Returns the units that are not dummies.
    proc row {x y gap model parameters units} {
        set placed {}
        foreach {name nf} [list dummy 1 {*}$units dummy 1] {
            if {$name eq "dummy"} {
                set device [dummy $model $x $y {*}$parameters nf $nf]
            } else {
                set device [layout::device $name $model $x $y {*}$parameters nf $nf]
                lappend placed $device
            }
            set x [expr {[lindex [dict get $device box] 2] + $gap}]
        }
        return $placed
    }

    # Source or drain straps of several devices at one y
    proc straps {devices kind y} {foreach device $devices {layout::strap $device $kind $y}}

    # Metal1 from each source or drain column of the devices to y
    proc tie {devices kind y} {
        foreach device $devices {
            lassign [lindex [dict get $device columns] 0] - bottom top
            foreach x [layout::terminals $device $kind] {
                layout::path metal1 0.26 $x [expr {$y > $top ? $top : $bottom}] $x $y
            }
        }
    }

    # Metal1 along the gate contacts from the first device to the last
    proc bar {first {last ""}} {
        if {$last eq ""} {set last $first}
        set y [dict get $first top]
        layout::path metal1 0.23 [expr {[lindex [dict get $first columns] 0 0] + 0.28}] $y \
            [expr {[lindex [dict get $last columns] end 0] - 0.28}] $y
    }
}
