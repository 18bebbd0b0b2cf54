# Zaro layout procedures: kit devices with their terminals, vias, rings, paths, pins
#
# Scripts give coordinates in um. Magic works in internal units of 5 nm, so every
# coordinate is rounded to that grid.

namespace eval layout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cell ""
    variable ports {}
    variable scratch ""
    variable devices {}
    variable labels {}
}

proc layout::internal {um} {
    return [expr {int(round($um * 200.0))}]
}

proc layout::um {internal} {
    return [expr {$internal / 200.0}]
}

# New cell; ports in the order of the schematic's subcircuit
proc layout::start {cell ports} {
    variable root
    set layout::cell $cell
    set layout::ports $ports
    set layout::devices {}
    set layout::labels {}
    file mkdir [file join $root build layout]
    file delete -force [file join $root build layout $cell.mag]
    set layout::scratch [file join $root build layout cells $cell]
    file delete -force $layout::scratch
    file mkdir $layout::scratch
    load ${cell}_draft -force
    snap internal
    box values 0 0 0 0
}

proc layout::rect {layer x1 y1 x2 y2} {
    set a [internal [expr {min($x1, $x2)}]]
    set b [internal [expr {min($y1, $y2)}]]
    set c [internal [expr {max($x1, $x2)}]]
    set d [internal [expr {max($y1, $y2)}]]
    box values $a $b $c $d
    paint $layer
}

# Manhattan path of the given width through x y pairs, each segment horizontal or vertical
proc layout::path {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} {
            error "path segment ($x1 $y1) to ($x2 $y2) is not straight"
        }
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
        set half [expr {[lindex $sizes $index] / 2.0}]
        set pad [expr {[lindex $pads $index] / 2.0}]
        foreach layer [list [lindex $order $index] [lindex $order [expr {$index + 1}]]] {
            rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        rect [lindex $cuts $index] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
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
# (top) and below (bottom). Short fingers get their gate contacts staggered
# above and below.
proc layout::device {name model x y args} {
    variable scratch
    set parameters $args
    if {[string match *fet* $model]} {
        set parameters [dict merge {guard 0 topc 1 botc 1} $args]
    }
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    magic::gencell sky130::$model $name {*}$parameters
    select cell $name
    set placed [box values]
    select clear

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
    set extent {}
    dict for {layer boxes} $layers {
        if {$layer in {checkpaint properties}} continue
        foreach item $boxes {
            lassign $item x1 y1 x2 y2
            if {$extent eq ""} {set extent $item; continue}
            lassign $extent a b c d
            set extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    set dx [expr {[lindex $placed 0] - [lindex $extent 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $extent 1]}]
    set result [dict create name $name model $model box [lmap v $placed {um $v}]]
    lappend layout::devices [list $name $model $args]
    if {![string match *fet* $model]} {
        dict set result layers $layers
        dict set result offset [list [um $dx] [um $dy]]
        return $result
    }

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
    set columns [lsort -unique -real -index 0 $columns]
    set rows [lsort -unique -real [lmap gate $gates {lindex $gate 1}]]
    dict set result columns $columns
    dict set result gates [lsort -real -index 0 $gates]
    dict set result bottom [lindex $rows 0]
    dict set result top [lindex $rows end]
    return $result
}

# x of a device's source or drain columns. Columns alternate from a source on the left.
proc layout::terminals {device kind} {
    set found {}
    set index 0
    foreach column [dict get $device columns] {
        set even [expr {$index % 2 == 0}]
        if {($kind eq "source" && $even) || ($kind eq "drain" && !$even)} {
            lappend found [lindex $column 0]
        }
        incr index
    }
    return $found
}

# Metal1 stubs from each source or drain column of a device to a metal2 strap at y,
# the strap running across all of them
proc layout::strap {device kind y {width 0.4}} {
    set xs [terminals $device $kind]
    set column [lindex [dict get $device columns] 0]
    lassign $column - bottom top
    foreach x $xs {
        set end [expr {$y > $top ? $top : ($y < $bottom ? $bottom : $y)}]
        path metal1 0.26 $x $end $x $y
        via metal1 metal2 $x $y
    }
    path metal2 $width [expr {[lindex $xs 0] - 0.2}] $y [expr {[lindex $xs end] + 0.2}] $y
    return $xs
}

# Metal1 rows over a device's gate contacts, above and below, joined by a bar
# beside the device on the given side (left or right). Returns the bar's x.
proc layout::gates {device side} {
    lassign [dict get $device box] x1 - x2 -
    set bar [expr {$side eq "left" ? $x1 - 0.35 : $x2 + 0.35}]
    set rows {}
    foreach gate [dict get $device gates] {
        lassign $gate x y
        dict lappend rows $y $x
    }
    dict for {y xs} $rows {
        set xs [lsort -real [concat $xs $bar]]
        path metal1 0.23 [lindex $xs 0] $y [lindex $xs end] $y
    }
    set ys [dict keys $rows]
    path metal1 0.23 $bar [tcl::mathfunc::min {*}$ys] $bar [tcl::mathfunc::max {*}$ys]
    return $bar
}

# Tap ring whose outer edge is the given box (ptap on p substrate, ntap in an
# n-well): a 0.17 um tap under li and metal1 on all four sides, the contacts
# stopping 0.3 um short of the corners
proc layout::ring {kind x1 y1 x2 y2} {
    if {$kind eq "ptap"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set width 0.17
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}] h] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2 h] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2 v] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2 v]]
    foreach side $sides {
        lassign $side a b c d direction
        rect $diffusion $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$d + 0.03}]
        if {$direction eq "h"} {
            set cut [list [expr {$a + 0.3}] $b [expr {$c - 0.3}] $d]
        } else {
            set cut [list $a [expr {$b + 0.3}] $c [expr {$d - 0.3}]]
        }
        rect $contact {*}$cut
        rect viali {*}$cut
    }
    if {$kind eq "ntap"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
}

# Port label on a square of metal at (x, y), labelled once the cell is flat
proc layout::pin {net layer x y {size 0.6}} {
    variable ports
    if {[lsearch -exact $ports $net] < 0} {error "$net is not a port of $layout::cell"}
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    lappend layout::labels [list $net $layer $x $y $half]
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
    foreach item $layout::labels {
        lassign $item net layer x y half
        box values [internal [expr {$x - $half}]] [internal [expr {$y - $half}]] \
            [internal [expr {$x + $half}]] [internal [expr {$y + $half}]]
        label $net c $layer
        port make [expr {[lsearch -exact $layout::ports $net] + 1}]
    }
    select top cell
    set path [file join $root build layout $cell.mag]
    save $path

    # list of drawn devices, which a test compares with the schematic
    set handle [open [file join $root build layout $cell.devices] w]
    foreach item $layout::devices {
        lassign $item name model parameters
        puts $handle "$name $model $parameters"
    }
    close $handle
    puts "wrote $path"
}

# Two small sets of short hands, each shared by two leaves: wiring by columns for the
# summing stage and Boost B, rows of units for the input stage and Boost A. A leaf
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
    # with a via at every change of metal
    proc route {args} {
        set last {}
        foreach {layer points} $args {
            if {$last ne ""} {
                v1 {*}$last
                set points [concat $last $points]
            }
            $layer {*}$points
            set last [lrange $points end-1 end]
        }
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
}

namespace eval layout::rows {
    namespace export *
    # Dummy under a sheet of metal1, so drain, gate and source take the net it touches
    proc dummy {model x y args} {
        global dummies
        set device [layout::device dummy_[incr dummies] $model $x $y {*}$args]
        layout::rect metal1 {*}[dict get $device box]
        return $device
    }

    # Units left to right from x, each a name and its finger count, gap between boxes
    proc row {x y gap model parameters units} {
        set placed {}
        foreach {name nf} $units {
            if {$name eq "dummy"} {
                set device [dummy $model $x $y {*}$parameters nf $nf]
            } else {
                set device [layout::device $name $model $x $y {*}$parameters nf $nf]
            }
            lappend placed $device
            set x [expr {[lindex [dict get $device box] 2] + $gap}]
        }
        return $placed
    }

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
