# The whole filter. The input coupling, biquad 1, biquad 2 and the driver lie in a row from left to right, with the
# bias block below them. The blocks are read from their own GDS files, which Magic writes back unchanged.
source [file join [file dirname [info script]] common.tcl]

namespace eval layout {
    variable output build/layout/kouri_track.gds
    variable blocks {biquad bias driver coupling}

    # plan (um)
    variable kt_biquad_gap 14.0
    variable kt_pitch 1.5
    variable kt_strap 8.0
    # Node A leaves each biquad's buses just past gm3's last riser (309.1 um from the biquad's pins) and drops to
    # the height of the input buses, which are free from there to the biquad's right edge. The bias lines are free
    # past 376.3 um, where the bias block's pins meet them under biquad 1.
    variable kt_jog 312.0
    variable kt_line_free 380.0
}

# A block is placed as drawn (r0), with x and y exchanged (transpose) or turned a quarter left (ccw), with the lower
# left corner of its turned bounding box at (x, y).
proc layout::kt_place {cell instance orientation x y} {
    variable placed
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    switch $orientation {
        transpose {sideways; clockwise 90}
        ccw {clockwise 270}
    }
    move to [um $x] [um $y]
    select clear
    dict set placed $instance [list $cell $orientation $x $y]
}

# a point of a placed block in top coordinates
proc layout::kt_point {instance px py} {
    variable placed
    variable bboxes
    lassign [dict get $placed $instance] cell orientation x y
    lassign [dict get $bboxes $cell] x1 y1 x2 y2
    switch $orientation {
        r0 {return [list [expr {$x + $px - $x1}] [expr {$y + $py - $y1}]]}
        transpose {return [list [expr {$x + $py - $y1}] [expr {$y + $px - $x1}]]}
        ccw {return [list [expr {$x + $y2 - $py}] [expr {$y + $px - $x1}]]}
    }
}

# a pin of a placed block in top coordinates, as x1 y1 x2 y2
proc layout::kt_pin {instance name} {
    variable placed
    variable pins
    set cell [lindex [dict get $placed $instance] 0]
    lassign [dict get $pins $cell $name] x1 y1 x2 y2
    lassign [kt_point $instance $x1 $y1] ax ay
    lassign [kt_point $instance $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc layout::kt_centre {instance name} {
    lassign [kt_pin $instance $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc layout::kt_hline {layer y x1 x2 half} {
    paint_box $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc layout::kt_vline {layer x y1 y2 half} {
    paint_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# vias n on a 0.6 um grid, centred in a rectangle
proc layout::kt_vias {n x1 y1 x2 y2} {
    set columns [expr {int(($x2 - $x1 - 0.4) / 0.6 + 1e-6) + 1}]
    set rows [expr {int(($y2 - $y1 - 0.4) / 0.6 + 1e-6) + 1}]
    set x0 [expr {($x1 + $x2) / 2.0 - 0.3 * ($columns - 1)}]
    set y0 [expr {($y1 + $y2) / 2.0 - 0.3 * ($rows - 1)}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            via $n [expr {$x0 + 0.6 * $i}] [expr {$y0 + 0.6 * $j}]
        }
    }
}

# metal3 up to TopMetal1 at one point
# a metal4 line at y down on metal3 at x to a block's metal2 pin, joined across to the pin's far end
proc layout::kt_feed {x y instance name} {
    lassign [kt_pin $instance $name] x1 y1 x2 y2
    set pin_y [expr {($y1 + $y2) / 2.0}]
    via 3 $x $y
    kt_vline metal3 $x $y $pin_y 0.2
    via 2 $x $pin_y
    paint_box metal2 [expr {$x - 0.2}] $y1 $x2 $y2
}

proc layout::kt_top_stack {x y} {
    via 3 $x $y
    via 4 $x $y
    paint_box metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    paint_box metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

proc layout::kouri_track {} {
    variable blocks
    variable bboxes
    variable pins
    variable placed
    variable kt_biquad_gap
    variable kt_pitch
    variable kt_strap
    variable kt_jog
    variable kt_line_free

    # blocks as signed off
    gds readonly true
    foreach block $blocks {
        gds read build/layout/$block.gds
    }
    set names [dict create \
        biquad {vdd vss inp inn outp outn vcm vb_n vb_cm en_b pd_b b5 b4 b3 b2 b1 b0} \
        bias {vdd vss iref range_hi pd vcm vb_n vb_cm vb_sf vg_sf en_b pd_b} \
        driver {vdd vss inp inn outp outn vg_sf vb_sf} \
        coupling {vss inp inn outp outn vcm}]
    set bboxes [dict create]
    set pins [dict create]
    foreach block $blocks {
        load $block
        units microns
        select top cell
        dict set bboxes $block [box values]
        select clear
        foreach name [dict get $names $block] {
            findlabel $name
            dict set pins $block $name [box values]
        }
    }
    set placed [dict create]

    cellname create kouri_track
    load kouri_track
    units microns
    box values 0 0 0 0
    lassign [dict get $bboxes biquad] bq_x1 bq_y1 bq_x2 bq_y2
    lassign [dict get $bboxes bias] bs_x1 bs_y1 bs_x2 bs_y2
    lassign [dict get $bboxes driver] dv_x1 dv_y1 dv_x2 dv_y2
    lassign [dict get $bboxes coupling] cp_x1 cp_y1 cp_x2 cp_y2
    set pitch $kt_pitch

    # heights from the bottom
    set bias_top [expr {$bs_y2 - $bs_y1}]
    set vdd_strap [list [expr {$bias_top + 3.0}] [expr {$bias_top + 3.0 + $kt_strap}]]
    set vss_strap [list [expr {[lindex $vdd_strap 1] + 2.0}] [expr {[lindex $vdd_strap 1] + 2.0 + $kt_strap}]]
    set channel_top [expr {[lindex $vss_strap 1] + 2.0 + 4 * $pitch}]
    set bq_bottom [expr {$channel_top + 2.25}]
    set offset 0
    foreach net {vg_sf vb_sf iref range_hi pd} {
        set line($net) [expr {$channel_top - $offset * $pitch}]
        incr offset
    }

    # widths from the left
    set x_left 0.0
    set x_vcm_feed 3.0
    set x_vss_feed 6.0
    set cp_left 9.0
    set cp_right [expr {$cp_left + $cp_y2 - $cp_y1}]
    set bq1_edge [expr {$cp_right + 12.0}]
    set bq1 [expr {$bq1_edge - $bq_x1}]
    set bq2_edge [expr {$bq1 + $bq_x2 + $kt_biquad_gap}]
    set bq2 [expr {$bq2_edge - $bq_x1}]
    set bq2_right [expr {$bq2 + $bq_x2}]
    set x_split [expr {$bq2_right + 12.0}]
    set x_vg_sf [expr {$bq2_right + 15.0}]
    set dv_left [expr {$bq2_right + 18.0}]
    set dv_right [expr {$dv_left + $dv_y2 - $dv_y1}]
    set x_vb_sf [expr {$dv_right + 3.0}]
    set x_right [expr {$x_vb_sf + 3.0}]

    # biquads and bias
    kt_place biquad xbq1 r0 $bq1_edge $bq_bottom
    kt_place biquad xbq2 r0 $bq2_edge $bq_bottom
    # The bias block sits under the right end of biquad 1, so that the pins of the lines that the biquads share
    # land past biquad 1's own stubs and clear of biquad 2's risers.
    lassign [dict get $pins bias vcm] x1
    set bias_x [expr {$bq2_edge - 13.0 - ($x1 + 0.15 - $bs_x1)}]
    kt_place bias xbias r0 $bias_x 0.0

    # The coupling and the driver are turned so that their axes lie on the biquads' input pair, which is also the
    # height at which node A of biquad 2 runs out.
    set axis [expr {([lindex [kt_centre xbq1 inp] 1] + [lindex [kt_centre xbq1 inn] 1]) / 2.0}]
    lassign [dict get $pins coupling outp] x1 y1 x2 y2
    lassign [dict get $pins coupling outn] u1 v1 u2 v2
    set cp_axis [expr {($x1 + $x2 + $u1 + $u2) / 4.0}]
    set cp_bottom [expr {$axis - ($cp_axis - $cp_x1)}]
    set cp_top [expr {$cp_bottom + $cp_x2 - $cp_x1}]
    kt_place coupling xcin transpose $cp_left $cp_bottom
    lassign [dict get $pins driver inp] x1 y1 x2 y2
    lassign [dict get $pins driver inn] u1 v1 u2 v2
    set dv_axis [expr {($x1 + $x2 + $u1 + $u2) / 4.0}]
    kt_place driver xdrv ccw $dv_left [expr {$axis - ($dv_axis - $dv_x1)}]

    # input pair
    foreach pin {inp inn} port {in_p in_n} index {3 4} {
        lassign [kt_pin xcin $pin] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        paint_box metal6 $x_left [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
        port_label $port $index metal6 $x_left [expr {$y - 1.0}] [expr {$x_left + 2.0}] [expr {$y + 1.0}]
    }

    # gin
    foreach source {outp outn} sink {inp inn} {
        lassign [kt_pin xcin $source] x1 y1 x2 y2
        lassign [kt_pin xbq1 $sink] u1 v1 u2 v2
        paint_box metal4 $x1 [expr {min($y1, $v1)}] $u2 [expr {max($y2, $v2)}]
    }

    # node A of each biquad
    # The output buses run on, drop to the height of the input buses and go right. The n side is the p side's path
    # shifted by one pitch in x and y, so both are equally long from pin to pin.
    foreach biquad {xbq1 xbq2} {
        set jog [expr {[lindex [kt_pin $biquad outp] 0] + $kt_jog}]
        foreach out {outp outn} in {inp inn} shift {0 1} {
            lassign [kt_pin $biquad $out] x1 y1 x2 y2
            set x [expr {$jog + $shift * $pitch}]
            set y_out [expr {($y1 + $y2) / 2.0}]
            set y_in [lindex [kt_centre $biquad $in] 1]
            paint_box metal4 $x1 $y1 [expr {$x + 0.2}] $y2
            via 3 $x $y_out
            kt_vline metal3 $x $y_in $y_out 0.2
            via 3 $x $y_in
            if {$biquad eq "xbq1"} {
                set end [lindex [kt_pin xbq2 $in] 2]
            } else {
                set end [expr {$x_split + 0.2}]
            }
            kt_hline metal4 $y_in [expr {$x - 0.2}] $end 0.25
            set a_height($biquad,$out) $y_in
        }
    }

    # node A of biquad 2 into the driver plates
    foreach out {outp outn} pin {inp inn} {
        set y_from $a_height(xbq2,$out)
        lassign [kt_centre xdrv $pin] x y
        kt_vline metal3 $x_split $y_from $y 0.2
        via 3 $x_split $y_from
        kt_top_stack $x_split $y
        paint_box metal6 [expr {$x_split - 0.82}] [expr {$y - 1.0}] [lindex [kt_pin xdrv $pin] 2] [expr {$y + 1.0}]
    }

    # outputs
    foreach pin {outp outn} port {out_p out_n} index {5 6} {
        lassign [kt_pin xdrv $pin] x1 y1 x2 y2
        paint_box metal4 $x1 $y1 $x_right $y2
        port_label $port $index metal4 [expr {$x_right - 2.0}] $y1 $x_right $y2
    }

    # code lines
    set offset 0
    foreach bit {b5 b4 b3 b2 b1 b0} port {code5 code4 code3 code2 code1 code0} index {10 11 12 13 14 15} {
        lassign [kt_pin xbq1 $bit] x1 y1 x2 y2
        lassign [kt_pin xbq2 $bit] u1 v1 u2 v2
        set y [expr {($y1 + $y2) / 2.0}]
        set x [expr {$bq1_edge - 9.0 + $offset}]
        set y_top [expr {$cp_top + 3.0 + $offset}]
        paint_box metal2 [expr {$x - 0.2}] $y1 $u2 $y2
        via 2 $x $y
        kt_vline metal3 $x $y $y_top 0.2
        via 2 $x $y_top
        kt_hline metal2 $y_top $x_left [expr {$x + 0.2}] 0.2
        port_label $port $index metal2 $x_left [expr {$y_top - 0.2}] [expr {$x_left + 2.0}] [expr {$y_top + 0.2}]
        incr offset
    }

    # bias lines of the biquads
    foreach net {vb_n vb_cm vcm en_b pd_b} {
        lassign [kt_pin xbq1 $net] x1 y1 x2 y2
        lassign [kt_pin xbq2 $net] u1 v1 u2 v2
        set y [expr {($y1 + $y2) / 2.0}]
        set from $x1
        if {$net eq "vcm"} {
            set from [expr {$x_vcm_feed - 0.2}]
        }
        paint_box metal4 $from $y1 $u2 $y2
        lassign [kt_pin xbias $net] p1 q1 p2 q2
        set x [expr {($p1 + $p2) / 2.0}]
        if {$x < [lindex [kt_pin xbq1 outp] 0] + $kt_line_free} {
            error "bias pin $net lands on biquad 1's own stubs"
        }
        paint_box metal4 $p1 $q2 $p2 [expr {$q2 + 1.0}]
        via 3 $x [expr {$q2 + 0.7}]
        kt_vline metal3 $x [expr {$q2 + 0.7}] $y 0.2
        via 3 $x $y
        set line($net) $y
    }

    # vcm of the coupling
    kt_feed $x_vcm_feed $line(vcm) xcin vcm

    # lines below the biquads
    foreach net {vg_sf vb_sf iref range_hi pd} {
        lassign [kt_pin xbias $net] p1 q1 p2 q2
        set x [expr {($p1 + $p2) / 2.0}]
        paint_box metal4 $p1 $q2 $p2 [expr {$q2 + 1.0}]
        via 3 $x [expr {$q2 + 0.7}]
        kt_vline metal3 $x [expr {$q2 + 0.7}] $line($net) 0.2
        via 3 $x $line($net)
        switch $net {
            vg_sf {set span [list [expr {$x - 0.2}] [expr {$x_vg_sf + 0.2}]]}
            vb_sf {set span [list [expr {$x - 0.2}] [expr {$x_vb_sf + 0.2}]]}
            default {set span [list $x_left [expr {$x + 0.2}]]}
        }
        kt_hline metal4 $line($net) {*}$span 0.25
    }
    foreach net {iref range_hi pd} index {7 8 9} {
        port_label $net $index metal4 $x_left [expr {$line($net) - 0.25}] [expr {$x_left + 2.0}] \
            [expr {$line($net) + 0.25}]
    }

    # vg_sf to the driver
    # It must cross one side of node A to reach the axis, and crosses under the p plate's TopMetal1 feed.
    kt_feed $x_vg_sf $line(vg_sf) xdrv vg_sf

    # vb_sf to the driver
    # It must cross one output to reach the axis, and crosses under out_p.
    lassign [kt_pin xdrv vb_sf] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    via 3 $x_vb_sf $line(vb_sf)
    kt_vline metal3 $x_vb_sf $line(vb_sf) $y 0.2
    paint_box metal3 $x1 $y1 [expr {$x_vb_sf + 0.2}] $y2

    # supply straps
    lassign $vss_strap vss_low vss_high
    lassign $vdd_strap vdd_low vdd_high
    paint_box metal2 $x_left $vss_low [lindex [kt_pin xdrv vss] 2] $vss_high
    paint_box metal2 $x_left $vdd_low [lindex [kt_pin xdrv vdd] 2] $vdd_high
    port_label vdd 1 metal2 $x_left $vdd_low [expr {$x_left + 2.0}] $vdd_high
    port_label vss 2 metal2 $x_left $vss_low [expr {$x_left + 2.0}] $vss_high

    # biquad rails bridged
    foreach rail {vss vdd} {
        lassign [kt_pin xbq1 $rail] x1 y1 x2 y2
        lassign [kt_pin xbq2 $rail] u1 v1 u2 v2
        paint_box metal2 $x1 $y1 $u2 $y2
    }

    # risers at the biquads' ends
    # The vdd riser crosses the vss strap on metal3. At the left ends the vss riser sits nearer the biquad, and the
    # vdd rail passes over it on metal2.
    set risers [list \
        xbq1 vss [expr {$bq1_edge - 4.0}] [expr {$bq1_edge - 1.0}] \
        xbq1 vdd [expr {$bq1_edge - 9.0}] [expr {$bq1_edge - 6.0}] \
        xbq2 vss [expr {$bq2_edge - 4.0}] [expr {$bq2_edge - 1.0}] \
        xbq2 vdd [expr {$bq2_edge - 9.0}] [expr {$bq2_edge - 6.0}] \
        xbq2 vss [expr {$bq2_right + 1.0}] [expr {$bq2_right + 4.0}] \
        xbq2 vdd [expr {$bq2_right + 6.0}] [expr {$bq2_right + 9.0}]]
    foreach {biquad rail r1 r2} $risers {
        lassign [kt_pin $biquad $rail] x1 y1 x2 y2
        paint_box metal2 [expr {min($r1, $x1)}] $y1 [expr {max($r2, $x2)}] $y2
        set low [expr {$rail eq "vss" ? $vss_low : $vdd_low}]
        paint_box metal3 $r1 $low $r2 $y2
        kt_vias 2 $r1 $y1 $r2 $y2
        kt_vias 2 $r1 $low $r2 [expr {$low + $kt_strap}]
    }

    # bias supplies
    lassign [kt_pin xbias vdd] x1 y1 x2 y2
    lassign [kt_point xbias $bs_x2 $bs_y2] bias_right
    paint_box metal2 $bias_x $y1 $bias_right [expr {$vdd_low + 1.0}]
    lassign [kt_pin xbias vss] x1 y1 x2 y2
    foreach {r1 r2 m1 m2} [list [expr {$bias_x - 3.0}] [expr {$bias_x - 1.0}] $bias_x [expr {$bias_x + 1.0}] \
            [expr {$bias_right + 1.0}] [expr {$bias_right + 3.0}] [expr {$bias_right - 1.0}] $bias_right] {
        paint_box metal2 [expr {min($r1, $m1)}] $y1 [expr {max($r2, $m2)}] $y2
        paint_box metal3 $r1 $y1 $r2 $vss_high
        kt_vias 2 $r1 $y1 $r2 $y2
        kt_vias 2 $r1 $vss_low $r2 $vss_high
    }

    # driver supplies
    lassign [kt_pin xdrv vss] x1 y1 x2 y2
    paint_box metal2 $x1 $vss_low $x2 $y2
    paint_box metal2 [expr {$x2 - 3.0}] $vss_low $x2 [expr {$y1 - 0.3}]
    lassign [kt_pin xdrv vdd] x1 y1 x2 y2
    paint_box metal2 $x1 [expr {$y1 - 3.0}] $x2 $y2
    paint_box metal3 $x1 $vdd_low $x2 [expr {$y1 - 1.8}]
    kt_vias 2 $x1 [expr {$y1 - 3.0}] $x2 [expr {$y1 - 1.8}]
    kt_vias 2 $x1 $vdd_low $x2 $vdd_high

    # coupling substrate tie
    lassign [kt_pin xcin vss] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    foreach dy {0.5 1.5} {
        via 1 $x [expr {$y1 + $dy}]
    }
    paint_box metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    paint_box metal2 [expr {$x_vss_feed - 1.0}] $y1 [expr {$x + 0.2}] [expr {$y1 + 1.0}]
    paint_box metal2 [expr {$x_vss_feed - 1.0}] $vss_low [expr {$x_vss_feed + 1.0}] [expr {$y1 + 1.0}]

    select top cell
}

layout::kouri_track
file mkdir [file dirname $layout::output]
gds write $layout::output
quit -noprompt
