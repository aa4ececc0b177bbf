namespace eval layout {}

proc layout::um {value} {
    return [format %.3fum $value]
}

proc layout::paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via n joins metal n and metal n+1, with a pad on both
proc layout::via {n x y} {
    set upper [expr {$n + 1}]
    paint_box metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box metal$upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a rectangle and its mirror about a vertical axis
proc layout::mirror_box {axis layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer [expr {2 * $axis - $x1}] $y1 [expr {2 * $axis - $x2}] $y2
}

# a generator cell centred on (x, y), flipped left to right when sideways is 1
proc layout::centred_device {name x y sideways generator args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    if {$sideways} {sideways}
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc layout::port_label {name index layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}
