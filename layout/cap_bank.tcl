if {[info procs ::layout::paint_box] eq ""} {
    source [file join [file dirname [info script]] common.tcl]
}

namespace eval layout {
    variable cb_mim 9.75
    variable cb_gap 2.08
    variable cb_ring_gap 5.12
    variable cb_channel 15.04
    variable cb_track0 4.8
}

# bottom plate side: the generator puts 0.6 um of metal5 around the mim
proc layout::cb_plate {} {
    variable cb_mim
    return [expr {$cb_mim + 1.2}]
}

# place a generated device with its centre at (x, y), return its selection box
proc layout::cb_place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    move to [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]]
    set placed [box values]
    select clear
    return $placed
}

# strips and ring of a device drawn with its guard ring
proc layout::cb_mos_geometry {placed w nf} {
    lassign $placed x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set hx [expr {($x2 - $x1) / 2.0 - 0.46}]
    set hy [expr {($y2 - $y1) / 2.0 - 0.46}]
    set outer [expr {$hx - 0.51}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$xc - $outer + $j * 2.0 * $outer / $nf}]
    }
    set half [expr {max($w / 2.0 - 0.135, 0.145)}]
    return [dict create xc $xc yc $yc hx $hx hy $hy strips $strips half $half]
}

# mim unit, its lower-left corner at (x, y)
proc layout::cb_mim {name x y} {
    variable cb_mim
    set half [expr {[cb_plate] / 2.0}]
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $cb_mim l $cb_mim
    cb_place $name [expr {$x + $half}] [expr {$y + $half}]
}

# rectangle given by offsets from the channel centre; m = -1 mirrors it
proc layout::cb_rect {layer c m dx1 y1 dx2 y2} {
    paint_box $layer [expr {$c + $m * $dx1}] $y1 [expr {$c + $m * $dx2}] $y2
}

proc layout::cb_cut {layer c m dx y} {
    cb_rect $layer $c $m [expr {$dx - 0.1}] [expr {$y - 0.1}] [expr {$dx + 0.1}] [expr {$y + 0.1}]
}

# one switched branch in the channel centred on c; the x plate lies on the side of
# negative offsets (m = 1: left), and so do the s and vss tracks
proc layout::cb_unit {tag c m ysw tracks} {
    variable cb_channel
    set edge [expr {$cb_channel / 2.0}]
    set ydp [expr {$ysw + 4.0}]

    # switch, gate contact at the bottom only. Drain and source are contacted over their
    # middle third to cut the coupling between the two strips; the salicided ends add a
    # little series resistance that the extracted netlist does not show.
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos ${tag}_sw w 6.5 l 0.13 nf 1 guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 diffcov 33
    cb_place ${tag}_sw $c [expr {$ysw + 3.525}]
    cb_rect metal1 $c 1 -0.13 [expr {$ysw - 0.3}] 0.13 [expr {$ysw + 0.23}]
    cb_cut via1 $c 1 0 [expr {$ysw - 0.15}]
    cb_rect metal2 $c 1 -0.15 [expr {$ysw - 0.3}] 0.15 [expr {$ysw}]

    foreach side {1 -1} {
        set s [expr {$m * $side}]
        set plate [expr {$side > 0 ? "x" : "y"}]

        # pull-down, inner contact to the plate node
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_nmos ${tag}_pd$plate w 0.15 l 2 nf 1 guard 0 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        cb_place ${tag}_pd$plate [expr {$c - $s * 2.075}] [expr {$ysw + 0.42}]
        cb_rect metal1 $c $s -0.985 [expr {$ysw + 0.44}] -0.725 [expr {$ysw + 2.85}]
        cb_rect metal1 $c $s -0.985 [expr {$ysw + 2.6}] -0.3 [expr {$ysw + 2.85}]

        # pull-down gate down to the s line
        cb_rect metal1 $c $s -1.6 [expr {$ysw - 0.3}] -1.34 [expr {$ysw + 0.295}]
        cb_cut via1 $c $s -1.47 [expr {$ysw - 0.15}]

        # pull-down source and substrate tap to the vss line
        cb_rect metal1 $c $s -4.2 [expr {$ysw + 0.44}] -3.165 [expr {$ysw + 0.6}]
        cb_rect metal1 $c $s -4.2 [expr {$ysw - 0.5}] -3.94 [expr {$ysw + 0.6}]
        cb_rect psubdiff $c $s -4.2 [expr {$ysw - 0.9}] -3.4 [expr {$ysw - 0.6}]
        cb_rect psubdiffcont $c $s -4.13 [expr {$ysw - 0.83}] -3.47 [expr {$ysw - 0.67}]
        cb_rect metal1 $c $s -4.2 [expr {$ysw - 0.9}] -3.4 [expr {$ysw - 0.5}]
        cb_cut via1 $c $s -3.8 [expr {$ysw - 0.75}]

        # diode, gate and inner contact to the plate node
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_pmos ${tag}_dp$plate w 0.3 l 0.5 nf 1 guard 0 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        cb_place ${tag}_dp$plate [expr {$c - $s * 1.65}] [expr {$ydp + 0.49}]
        cb_rect metal1 $c $s -1.88 [expr {$ydp + 0.07}] -1.08 [expr {$ydp + 0.23}]
        cb_rect metal1 $c $s -1.34 [expr {$ydp + 0.07}] -1.08 [expr {$ydp + 0.6}]
        cb_rect metal1 $c $s -1.34 [expr {$ydp + 0.44}] -0.3 [expr {$ydp + 0.6}]

        # diode source up to the sb line
        cb_rect metal1 $c $s -2.95 [expr {$ydp + 0.44}] -1.96 [expr {$ydp + 0.6}]
        cb_rect metal1 $c $s -2.95 [expr {$ydp + 0.32}] -2.55 [expr {$ydp + 0.72}]
        cb_cut via1 $c $s -2.75 [expr {$ydp + 0.52}]
        cb_rect metal2 $c $s -2.9 [expr {$ydp + 0.32}] -2.6 [expr {$ydp + 3.05}]
        via 2 [expr {$c - $s * 2.75}] [expr {$ydp + 2.85}]
        via 3 [expr {$c - $s * 2.75}] [expr {$ydp + 2.85}]

        # well and its tap up to the vdd line
        cb_rect nwell $c $s -2.55 [expr {$ydp + 0.06}] -0.75 [expr {$ydp + 2.0}]
        cb_rect nsubdiff $c $s -2.15 [expr {$ydp + 1.35}] -1.15 [expr {$ydp + 1.65}]
        cb_rect nsubdiffcont $c $s -2.08 [expr {$ydp + 1.42}] -1.22 [expr {$ydp + 1.58}]
        cb_rect metal1 $c $s -2.15 [expr {$ydp + 1.35}] -1.15 [expr {$ydp + 1.75}]
        cb_cut via1 $c $s -1.65 [expr {$ydp + 1.55}]
        cb_rect metal2 $c $s -1.8 [expr {$ydp + 1.35}] -1.5 [expr {$ydp + 2.45}]
        via 2 [expr {$c - $s * 1.65}] [expr {$ydp + 2.25}]
        via 3 [expr {$c - $s * 1.65}] [expr {$ydp + 2.25}]

        # plate node across its tracks to a tab of the bottom plate
        set yb [expr {$ysw + 3.6}]
        cb_cut via1 $c $s -0.255 $yb
        cb_rect metal2 $c $s -1.25 [expr {$yb - 0.15}] -0.125 [expr {$yb + 0.15}]
        cb_rect metal2 $c $s -0.385 [expr {$yb - 0.25}] -0.125 [expr {$yb + 0.25}]
        via 2 [expr {$c - $s * 1.05}] $yb
        via 3 [expr {$c - $s * 1.05}] $yb
        cb_rect metal4 $c $s -1.05 [expr {$yb - 0.15}] [expr {-$edge + 0.3}] [expr {$yb + 0.15}]
        via 4 [expr {$c - $s * ($edge - 0.3)}] $yb
        cb_rect metal5 $c $s [expr {-$edge - 0.4}] [expr {$yb - 0.3}] [expr {-$edge + 0.5}] [expr {$yb + 0.3}]
    }

    # lines to the tracks: s and vss below on metal2, sb and vdd above on metal4
    lassign $tracks ts tvss tsb tvdd
    cb_rect metal2 $c $m [expr {-$ts - 0.15}] [expr {$ysw - 0.3}] 1.62 [expr {$ysw}]
    cb_cut via2 $c $m [expr {-$ts}] [expr {$ysw - 0.15}]
    cb_rect metal2 $c $m [expr {-$tvss - 0.15}] [expr {$ysw - 0.9}] 3.95 [expr {$ysw - 0.6}]
    cb_cut via2 $c $m [expr {-$tvss}] [expr {$ysw - 0.75}]
    cb_rect metal4 $c $m -1.85 [expr {$ydp + 2.1}] [expr {$tvdd + 0.15}] [expr {$ydp + 2.4}]
    cb_cut via3 $c $m $tvdd [expr {$ydp + 2.25}]
    cb_rect metal4 $c $m -2.95 [expr {$ydp + 2.7}] [expr {$tsb + 0.15}] [expr {$ydp + 3.0}]
    cb_cut via3 $c $m $tsb [expr {$ydp + 2.85}]
}
# draw a device of a bit driver with its left edge at x; returns the right edge
proc layout::cb_driver_device {name kind w nf x base geo_var} {
    upvar $geo_var geo
    if {$w < 0.6} {
        # narrow first stage: no ring, its pads are too close for vias on both
        box 0 0 0 0
        magic::gencell sg13g2::$kind $name w $w l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0
        set s [expr {$w < 0.2 ? 0.285 : 0.255}]
        set xc [expr {$x + $s + 0.8}]
        set yc [expr {$base + 1.0}]
        cb_place $name $xc $yc
        set x0 [expr {$xc - $s}]
        set x1 [expr {$xc + $s}]
        set dx [expr {$x0 - 0.55}]
        set sx [expr {$x1 + 0.55}]
        foreach px [list $x0 $x1] lx [list $dx $sx] {
            paint_box metal1 $px [expr {$yc - 0.08}] $lx [expr {$yc + 0.08}]
            paint_box metal1 [expr {$lx - 0.2}] [expr {$yc - 0.2}] [expr {$lx + 0.2}] [expr {$yc + 0.2}]
            via 1 $lx $yc
        }
        paint_box metal1 [expr {$xc - 0.13}] 3.1 [expr {$xc + 0.13}] [expr {$yc - 0.29}]
        paint_box metal1 [expr {$xc - 0.13}] [expr {$yc + 0.29}] [expr {$xc + 0.13}] [expr {$yc + 0.65}]
        paint_box via1 [expr {$xc - 0.1}] 3.15 [expr {$xc + 0.1}] 3.35
        if {$kind eq "sg13_lv_pmos"} {
            paint_box nwell [expr {$xc - 0.9}] [expr {$yc - 0.46}] [expr {$xc + 0.9}] [expr {$yc + 1.49}]
            paint_box nsubdiff [expr {$xc - 0.5}] [expr {$yc + 0.85}] [expr {$xc + 0.5}] [expr {$yc + 1.15}]
            paint_box nsubdiffcont [expr {$xc - 0.43}] [expr {$yc + 0.92}] [expr {$xc + 0.43}] [expr {$yc + 1.08}]
            paint_box metal1 [expr {$xc - 0.5}] [expr {$yc + 0.85}] [expr {$xc + 0.5}] [expr {$yc + 1.25}]
            via 1 [expr {$xc + 0.2}] [expr {$yc + 1.05}]
            paint_box metal2 [expr {$xc + 0.2}] [expr {$yc + 0.85}] [expr {$sx + 0.2}] [expr {$yc + 1.25}]
            paint_box metal2 [expr {$sx - 0.2}] $yc [expr {$sx + 0.2}] [expr {$yc + 1.25}]
        }
        dict set geo $name [dict create xc $xc yc $yc drains [list $dx] sources [list $sx] \
            yd $yc ys $yc ring 0]
        return [expr {$sx + 0.5}]
    }

    box 0 0 0 0
    magic::gencell sg13g2::$kind $name w $w l 0.13 nf $nf guard 1 conn_gates 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set placed [cb_place $name [expr {$x + ($x2 - $x1) / 2.0}] [expr {$base + ($y2 - $y1) / 2.0}]]
    set g [cb_mos_geometry $placed $w $nf]
    dict with g {}
    set off [expr {max($half - 0.15, 0.3)}]
    if {$w < 1.0} {
        # short strips: vias side by side, metal2 widened outwards for area
        set off 0.0
        set sx0 [lindex $strips 0]
        set sx1 [lindex $strips 1]
        paint_box metal2 [expr {$sx0 - 0.45}] [expr {$yc - $half}] [expr {$sx0 + 0.1}] [expr {$yc + $half}]
        paint_box metal2 [expr {$sx1 - 0.1}] [expr {$yc - $half}] [expr {$sx1 + 0.45}] [expr {$yc + $half}]
    }
    set drains {}
    set sources {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2 == 0} {
            lappend drains [lindex $strips $j]
        } else {
            lappend sources [lindex $strips $j]
        }
    }

    # gate bars get enough metal2 for their area
    foreach sgn {1 -1} {
        paint_box metal2 [expr {$xc - 0.25}] [expr {$yc + $sgn * ($hy - 0.515)}] \
            [expr {$xc + 0.25}] [expr {$yc + $sgn * ($hy - 0.225)}]
    }
    dict set geo $name [dict create xc $xc yc $yc hy $hy drains $drains sources $sources \
        yd [expr {$yc + $off}] ys [expr {$yc - $off}] ring 1]
    return [expr {$x + $x2 - $x1}]
}

# two inverters; returns the right end of what was drawn
proc layout::cb_driver {bit x0 wn1 wp1 wn2 wp2 ng lz lzb pinx_var} {
    upvar $pinx_var pinx
    set base 4.0
    set geo [dict create]
    set x $x0
    set x [cb_driver_device d${bit}_n1 sg13_lv_nmos $wn1 1 [expr {$x + 0.3}] $base geo]
    set x [cb_driver_device d${bit}_p1 sg13_lv_pmos $wp1 1 [expr {$x + 0.3}] $base geo]
    set x [cb_driver_device d${bit}_p2 sg13_lv_pmos [expr {$wp2 / $ng}] $ng [expr {$x + 0.7}] $base geo]
    set x [cb_driver_device d${bit}_n2 sg13_lv_nmos [expr {$wn2 / $ng}] $ng [expr {$x + 0.3}] $base geo]

    foreach role {n1 p1 p2 n2} {
        set g [dict get $geo d${bit}_$role]
        dict with g {}
        set rail [expr {$role in {n1 n2} ? 0.6 : 2.2}]

        # drain and source bars on metal3
        if {$ring} {
            foreach sx $drains {
                paint_box via2 [expr {$sx - 0.1}] [expr {$yd - 0.1}] [expr {$sx + 0.1}] [expr {$yd + 0.1}]
            }
            foreach sx $sources {
                paint_box via2 [expr {$sx - 0.1}] [expr {$ys - 0.1}] [expr {$sx + 0.1}] [expr {$ys + 0.1}]
            }
        } else {
            via 2 [lindex $drains 0] $yd
            via 2 [lindex $sources 0] $ys
        }
        paint_box metal3 [expr {[lindex $drains 0] - 0.15}] [expr {$yd - 0.15}] \
            [expr {[lindex $drains end] + 0.15}] [expr {$yd + 0.15}]
        paint_box metal3 [expr {[lindex $sources 0] - 0.15}] [expr {$ys - 0.15}] \
            [expr {[lindex $sources end] + 0.15}] [expr {$ys + 0.15}]

        # source to its rail
        set sx [lindex $sources 0]
        paint_box metal3 [expr {$sx - 0.15}] [expr {$rail - 0.2}] [expr {$sx + 0.15}] [expr {$ys + 0.15}]
        paint_box via2 [expr {$sx - 0.1}] [expr {$rail - 0.1}] [expr {$sx + 0.1}] [expr {$rail + 0.1}]

        # ring to its rail
        if {$ring} {
            set ry [expr {$yc - $hy}]
            paint_box metal1 [expr {$xc - 0.15}] [expr {$rail - 0.2}] [expr {$xc + 0.15}] [expr {$ry + 0.08}]
            paint_box via1 [expr {$xc - 0.1}] [expr {$rail - 0.1}] [expr {$xc + 0.1}] [expr {$rail + 0.1}]
        }

        # drain up to its bit line
        set dx [lindex $drains 0]
        set level [expr {$role in {n1 p1} ? $lzb : $lz}]
        paint_box metal3 [expr {$dx - 0.15}] [expr {$yd - 0.15}] [expr {$dx + 0.15}] [expr {$level + 0.2}]
        via 3 $dx $level
        dict set geo $role drain $dx
        dict set geo $role xc $xc

        if {$role in {n1 p1}} {
            if {$ring} {
                # input from the bottom gate bar
                paint_box metal2 [expr {$xc - 0.1}] 3.1 [expr {$xc + 0.1}] [expr {$yc - $hy + 0.37}]
            }
        } else {
            # second stage gate from the top gate bar up to the zb line
            set gy [expr {$yc + $hy - 0.37}]
            paint_box metal2 [expr {$xc - 0.1}] $gy [expr {$xc + 0.1}] [expr {$lzb + 0.2}]
            via 2 $xc $lzb
            via 3 $xc $lzb
        }
    }

    # input bar and pin
    set xa [dict get $geo n1 xc]
    set xb [dict get $geo p1 xc]
    paint_box metal2 [expr {$xa - 0.1}] 3.1 [expr {$xb + 0.1}] 3.4
    set pinx [expr {round(($xa + $xb) * 100) / 200.0}]
    paint_box metal3 [expr {$pinx - 0.15}] 0 [expr {$pinx + 0.15}] 3.4
    paint_box via2 [expr {$pinx - 0.1}] 3.15 [expr {$pinx + 0.1}] 3.35

    # local pieces of the bit lines
    set zbx [list [dict get $geo n1 drain] [dict get $geo p1 drain] [dict get $geo p2 xc] [dict get $geo n2 xc]]
    set zx [list [dict get $geo p2 drain] [dict get $geo n2 drain]]
    paint_box metal4 [expr {[tcl::mathfunc::min {*}$zbx] - 0.2}] [expr {$lzb - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$zbx] + 0.2}] [expr {$lzb + 0.15}]
    paint_box metal4 [expr {[tcl::mathfunc::min {*}$zx] - 0.2}] [expr {$lz - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$zx] + 0.2}] [expr {$lz + 0.15}]
    return $x
}

# units per bit on a ucols x urows grid (both odd): bit 0 in the centre, bits 1 to 3 on
# mirrored pairs of the centre column and row, bits 4 and 5 on quadruples mirrored about
# both axes; pairs left over stay empty
proc layout::cb_assign {ucols urows} {
    set ci [expr {$ucols / 2}]
    set ri [expr {$urows / 2}]
    set map [dict create $ci,$ri 0]
    set pairs {}
    for {set d 1} {$d <= max($ci, $ri)} {incr d} {
        if {$d <= $ri} {
            lappend pairs [list $ci [expr {$ri - $d}] $ci [expr {$ri + $d}]]
        }
        if {$d <= $ci} {
            lappend pairs [list [expr {$ci - $d}] $ri [expr {$ci + $d}] $ri]
        }
    }
    set need {0 2 4 8}
    set bit 1
    foreach pair $pairs {
        while {$bit < 4 && [lindex $need $bit] == 0} {
            incr bit
        }
        if {$bit >= 4} {
            break
        }
        lassign $pair a b c d
        dict set map $a,$b $bit
        dict set map $c,$d $bit
        lset need $bit [expr {[lindex $need $bit] - 2}]
    }
    for {set i 0} {$i < $ci} {incr i} {
        for {set u 0} {$u < $ri} {incr u} {
            set bit [expr {($i + 2 * $u) % 3 == 0 ? 4 : 5}]
            foreach a [list $i [expr {2 * $ci - $i}]] {
                foreach b [list $u [expr {2 * $ri - $u}]] {
                    dict set map $a,$b $bit
                }
            }
        }
    }
    return $map
}

# via from metal6 to metal7 on a plate or a bus
proc layout::cb_via6 {x y} {
    paint_box metal6 [expr {$x - 1.25}] [expr {$y - 1.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]
    paint_box metal7 [expr {$x - 1.25}] [expr {$y - 1.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]
    paint_box via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# the bank: unit columns of p plates, channel, n plates, turned over every other column
# so that plates of one node face each other across the gaps
proc layout::cb_draw {cell ucols urows map spans} {
    variable cb_mim
    variable cb_gap
    variable cb_ring_gap
    variable cb_channel
    variable cb_track0
    set M [cb_plate]
    set G $cb_gap
    set C $cb_channel
    set slot [expr {$M + $G}]
    set lift [expr {$G / 2.0}]
    set yd0 22.5
    set y0 [expr {$yd0 + $M + $cb_ring_gap - $lift}]

    cellname create $cell
    load $cell
    box 0 0 0 0

    set unit [expr {2 * $M + $C}]
    set W [expr {2 * ($M + $G) + $ucols * $unit + ($ucols - 1) * $G}]
    set ytop [expr {$y0 + $urows * $slot}]
    set mid [expr {$ucols / 2}]
    set nets {}
    foreach bit {0 1 2 3 4 5} {
        lappend nets s$bit sb$bit
    }
    lappend nets vdd vss
    set level [dict create]
    set k 0
    foreach net $nets {
        dict set level $net [expr {12.5 + 0.7 * $k}]
        incr k
    }

    # columns: left edge of each unit, its channel centre and which side holds p
    set xs {}
    set mims {}
    lappend mims [list 0.0 dummy]
    for {set i 0} {$i < $ucols} {incr i} {
        set x0 [expr {$M + $G + $i * ($unit + $G)}]
        set m [expr {$i % 2 == 0 ? 1 : -1}]
        lappend xs [list $x0 [expr {$x0 + $M + $C / 2.0}] $m]
        lappend mims [list $x0 [expr {$m > 0 ? "p" : "n"}] $i] [list [expr {$x0 + $M + $C}] [expr {$m > 0 ? "n" : "p"}] $i]
    }
    lappend mims [list [expr {$W - $M}] dummy]

    # bits present in each channel
    set present {}
    for {set i 0} {$i < $ucols} {incr i} {
        set bits {}
        for {set u 0} {$u < $urows} {incr u} {
            if {[dict exists $map $i,$u]} {
                lappend bits [dict get $map $i,$u]
            }
        }
        lappend present [lsort -integer -unique $bits]
    }

    # active mims and top plate columns
    set ends [dict create]
    foreach col $mims {
        lassign $col xm kind i
        if {$kind eq "dummy"} {
            continue
        }
        set xc [expr {$xm + $M / 2.0}]
        set rows {}
        for {set u 0} {$u < $urows} {incr u} {
            if {[dict exists $map $i,$u]} {
                cb_mim mim_${kind}_${i}_$u $xm [expr {$y0 + $u * $slot + $lift}]
                lappend rows $u
            }
        }
        foreach u [lrange $rows 0 end-1] v [lrange $rows 1 end] {
            if {$v == $u + 1} {
                set yb [expr {$y0 + $u * $slot + $lift + 0.6}]
                paint_box metal6 [expr {$xc - 1.5}] [expr {$yb + $cb_mim - 0.46}] \
                    [expr {$xc + 1.5}] [expr {$yb + $slot + 0.46}]
            }
        }
        dict set ends $kind,$i [list $xc [lindex $rows 0] [lindex $rows end]]
    }

    # dummy ring, every plate tied to vss
    set yd1 [expr {$ytop - $lift + $cb_ring_gap}]
    foreach col $mims {
        lassign $col xm kind
        cb_mim dummy_b_[expr {int($xm * 100)}] $xm $yd0
        cb_mim dummy_t_[expr {int($xm * 100)}] $xm $yd1
    }
    foreach xm [list 0.0 [expr {$W - $M}]] side {l r} {
        for {set u 0} {$u < $urows} {incr u} {
            cb_mim dummy_${side}_$u $xm [expr {$y0 + $u * $slot + $lift}]
        }
        set xc [expr {$xm + $M / 2.0}]
        set ys [list [expr {$yd0 + $M}] [expr {$y0 + $lift}]]
        for {set u 0} {$u < $urows - 1} {incr u} {
            lappend ys [expr {$y0 + $u * $slot + $lift + $M}] [expr {$y0 + ($u + 1) * $slot + $lift}]
        }
        lappend ys [expr {$ytop - $lift}] $yd1
        foreach {ya yb} $ys {
            paint_box metal5 [expr {$xc - 0.4}] [expr {$ya - 0.2}] [expr {$xc + 0.4}] [expr {$yb + 0.2}]
            paint_box metal6 [expr {$xc - 1.2}] [expr {$ya - 1.1}] [expr {$xc + 1.2}] [expr {$yb + 1.1}]
            set ym [expr {($ya + $yb) / 2.0}]
            paint_box via5 [expr {$xc - 0.31}] [expr {$ym - 0.31}] [expr {$xc + 0.31}] [expr {$ym + 0.31}]
        }
    }
    set centre [lindex $xs $mid 1]
    foreach ya [list $yd0 $yd1] {
        foreach a [lrange $mims 0 end-1] b [lrange $mims 1 end] {
            set xa [expr {[lindex $a 0] + $M}]
            set xb [lindex $b 0]
            if {$ya == $yd0 && $xa < $centre && $xb > $centre} {
                continue
            }
            set ym [expr {$ya + $M / 2.0}]
            paint_box metal5 [expr {$xa - 0.2}] [expr {$ym - 0.4}] [expr {$xb + 0.2}] [expr {$ym + 0.4}]
            paint_box metal6 [expr {$xa - 1.1}] [expr {$ym - 1.2}] [expr {$xb + 1.1}] [expr {$ym + 1.2}]
            set xm [expr {($xa + $xb) / 2.0}]
            paint_box via5 [expr {$xm - 0.31}] [expr {$ym - 0.31}] [expr {$xm + 0.31}] [expr {$ym + 0.31}]
        }
    }
    set vline [dict get $level vss]
    foreach xc [list [expr {$M / 2.0}] [expr {$W - $M / 2.0}]] {
        paint_box metal5 [expr {$xc - 0.3}] [expr {$vline - 0.2}] [expr {$xc + 0.3}] [expr {$yd0 + 0.5}]
        via 4 $xc $vline
    }

    # units and their tracks
    set lines [dict create]
    foreach net $nets {
        dict set lines $net {}
    }
    for {set i 0} {$i < $ucols} {incr i} {
        lassign [lindex $xs $i] x0 c m
        set bits [lindex $present $i]
        set xside [dict create vss $cb_track0]
        set yside [dict create vdd $cb_track0]
        set k 1
        foreach bit $bits {
            dict set xside s$bit [expr {$cb_track0 + 0.5 * $k}]
            dict set yside sb$bit [expr {$cb_track0 + 0.5 * $k}]
            incr k
        }
        dict for {net t} $xside {
            set tx [expr {$c - $m * $t}]
            paint_box metal3 [expr {$tx - 0.12}] [expr {[dict get $level $net] - 0.2}] [expr {$tx + 0.12}] $ytop
            cb_cut via3 $tx 1 0 [dict get $level $net]
            dict lappend lines $net $tx
        }
        dict for {net t} $yside {
            set tx [expr {$c + $m * $t}]
            paint_box metal3 [expr {$tx - 0.12}] [expr {[dict get $level $net] - 0.2}] [expr {$tx + 0.12}] $ytop
            cb_cut via3 $tx 1 0 [dict get $level $net]
            dict lappend lines $net $tx
        }
        for {set u 0} {$u < $urows} {incr u} {
            if {![dict exists $map $i,$u]} {
                continue
            }
            set bit [dict get $map $i,$u]
            set tracks [list [dict get $xside s$bit] [dict get $xside vss] [dict get $yside sb$bit] [dict get $yside vdd]]
            cb_unit u${i}_$u $c $m [expr {$y0 + ($u + 0.5) * $slot - 4.0}] $tracks
        }
    }

    # rails, and the supply lines down to them at both ends
    paint_box metal2 0 0 $W 1.2
    paint_box metal2 0 1.6 $W 2.8
    set pins [dict create]
    dict set pins vss [list metal2 0 0 $W 1.2]
    dict set pins vdd [list metal2 0 1.6 $W 2.8]
    foreach x [list 1.0 [expr {$W - 1.0}]] {
        paint_box metal3 [expr {$x - 0.15}] 0.4 [expr {$x + 0.15}] [expr {$vline + 0.2}]
        cb_cut via2 $x 1 0 0.6
        cb_cut via3 $x 1 0 $vline
        dict lappend lines vss $x
    }
    foreach x [list 1.7 [expr {$W - 1.7}]] {
        set l [dict get $level vdd]
        paint_box metal3 [expr {$x - 0.15}] 2.0 [expr {$x + 0.15}] [expr {$l + 0.2}]
        cb_cut via2 $x 1 0 2.2
        cb_cut via3 $x 1 0 $l
        dict lappend lines vdd $x
    }

    # drivers, one under each pair of plate columns
    set sizes [dict create \
        5 {4.8 9.6 19.2 38.4 4} 4 {2.4 4.8 9.6 19.2 2} 3 {1.2 2.4 4.8 9.6 1} \
        2 {0.6 1.2 2.4 4.8 1} 1 {0.3 0.6 1.2 2.4 1} 0 {0.15 0.3 0.6 1.2 1}]
    set free [list 2.5]
    foreach col $xs {
        lassign $col x0 c
        lappend free [expr {$c - $C / 2.0 - 0.5}] [expr {$c + $C / 2.0 + 0.5}]
    }
    lappend free [expr {$W - 2.5}]
    foreach {fa fb} $free bit $spans {
        if {$bit eq ""} {
            continue
        }
        lassign [dict get $sizes $bit] wn1 wp1 wn2 wp2 ng
        set width [cb_driver_span $wn1 $wp1 $wn2 $wp2 $ng]
        set x [expr {($fa + $fb - $width) / 2.0}]
        cb_driver $bit $x $wn1 $wp1 $wn2 $wp2 $ng [dict get $level s$bit] [dict get $level sb$bit] pinx
        dict set pins b$bit [list metal3 [expr {$pinx - 0.15}] 0 [expr {$pinx + 0.15}] 3.4]
        dict lappend lines s$bit $x [expr {$x + $width}]
        dict lappend lines sb$bit $x [expr {$x + $width}]
    }

    # horizontal lines of the bit and supply nets under the array
    dict for {net list} $lines {
        if {[llength $list] < 2} {
            continue
        }
        set l [dict get $level $net]
        paint_box metal4 [expr {[tcl::mathfunc::min {*}$list] - 0.2}] [expr {$l - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$list] + 0.2}] [expr {$l + 0.15}]
    }

    # p bus under the array, n bus above it, both on metal7
    set yp [expr {$y0 - 1.5}]
    set yn [expr {$ytop + 1.54}]
    set gxp [expr {$centre - 5.0}]
    set gxn [expr {$centre + 5.0}]
    set px {}
    set nx {}
    dict for {key value} $ends {
        lassign [split $key ,] kind i
        lassign $value xc first last
        if {$kind eq "p"} {
            set yv [expr {$y0 + ($first + 0.5) * $slot - 2.0}]
            paint_box metal7 [expr {$xc - 1.0}] [expr {$yp - 1.0}] [expr {$xc + 1.0}] $yv
            cb_via6 $xc $yv
            lappend px $xc
        } else {
            set yv [expr {$y0 + ($last + 0.5) * $slot + 2.0}]
            paint_box metal7 [expr {$xc - 1.0}] $yv [expr {$xc + 1.0}] [expr {$yn + 1.0}]
            cb_via6 $xc $yv
            lappend nx $xc
        }
    }
    lappend px $gxp
    set pmin [tcl::mathfunc::min {*}$px]
    set pmax [tcl::mathfunc::max {*}$px]
    set cross0 [expr {$gxn - 4.0}]
    set cross1 [expr {$gxn + 4.0}]
    paint_box metal7 [expr {$pmin - 1.0}] [expr {$yp - 1.0}] [expr {$cross0 - 1.0}] [expr {$yp + 1.0}]
    paint_box metal7 [expr {$cross1 + 1.0}] [expr {$yp - 1.0}] [expr {$pmax + 1.0}] [expr {$yp + 1.0}]
    paint_box metal6 [expr {$cross0 - 1.25}] [expr {$yp - 1.0}] [expr {$cross1 + 1.25}] [expr {$yp + 1.0}]
    cb_via6 [expr {$cross0 - 1.25}] $yp
    cb_via6 [expr {$cross1 + 1.25}] $yp
    paint_box metal7 [expr {[tcl::mathfunc::min {*}$nx] - 1.0}] [expr {$yn - 1.0}] \
        [expr {[tcl::mathfunc::max {*}$nx] + 1.0}] [expr {$yn + 1.0}]

    # n spine over the centre n column, into the channel through the empty bottom slot
    set spine [lindex [dict get $ends n,$mid] 0]
    set yj [expr {$y0 + 4.0}]
    paint_box metal7 [expr {$spine - 1.0}] [expr {$yj - 1.0}] [expr {$spine + 1.0}] $yn
    paint_box metal7 [expr {$gxn - 1.0}] [expr {$yj - 1.0}] [expr {$spine + 1.0}] [expr {$yj + 1.0}]

    # p and n down to their metal4 pins
    foreach net {p n} gx [list $gxp $gxn] ya [list $yp $yj] {
        paint_box metal7 [expr {$gx - 1.0}] 4.25 [expr {$gx + 1.0}] [expr {$ya + 1.0}]
        paint_box metal6 [expr {$gx - 1.25}] 2.0 [expr {$gx + 1.25}] 6.25
        paint_box via6 [expr {$gx - 0.95}] 4.3 [expr {$gx + 0.95}] 6.2
        paint_box metal5 [expr {$gx - 0.5}] 2.3 [expr {$gx + 0.5}] 3.3
        paint_box via5 [expr {$gx - 0.31}] 2.5 [expr {$gx + 0.31}] 3.12
        via 4 $gx 2.81
        paint_box metal4 [expr {$gx - 0.3}] 0 [expr {$gx + 0.3}] 3.01
        dict set pins $net [list metal4 [expr {$gx - 0.3}] 0 [expr {$gx + 0.3}] 3.01]
    }

    # ports in the order of the subcircuit
    set order [list vdd vss p n]
    foreach bit {5 4 3 2 1 0} {
        if {[dict exists $pins b$bit]} {
            lappend order b$bit
        }
    }
    foreach net $order {
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $net c $layer
        port make
    }
    set result [dict create]
    foreach net $order {
        set shape {}
        foreach v [dict get $pins $net] {
            lappend shape [expr {[string is double $v] ? round($v * 1000) / 1000.0 : $v}]
        }
        dict set result $net $shape
    }
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    dict set result bbox [list 0 0 $bx2 $by2]
    return $result
}

proc layout::cb_device_span {w nf} {
    if {$w < 0.6} {
        return [expr {2 * ($w < 0.2 ? 0.285 : 0.255) + 1.85}]
    }
    return [expr {$nf * 0.51 + 1.94}]
}

proc layout::cb_driver_span {wn1 wp1 wn2 wp2 ng} {
    return [expr {1.6 + [cb_device_span $wn1 1] + [cb_device_span $wp1 1] +
                  [cb_device_span [expr {$wp2 / $ng}] $ng] + [cb_device_span [expr {$wn2 / $ng}] $ng]}]
}

proc layout::cap_bank {} {
    set saved [units]
    units microns
    set result [cb_draw cap_bank 5 13 [cb_assign 5 13] {5 2 1 0 3 4}]
    units {*}$saved
    return $result
}
