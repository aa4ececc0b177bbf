# The driver: two source followers, their two sinks, the two coupling caps and the two 20 kohm gate resistors,
# each pair mirrored about the block's vertical axis. From the bottom: the vss rail, the sinks (fingers on one
# axis, each sink below its own follower), the followers, the vdd rail and the caps. The caps' bottom plates
# (metal5) are the follower gates and drop straight onto the followers' gate bars; the resistors run up the gap
# between the caps with their vg_sf ends joined on the axis. Each output is one short metal3 path from follower
# source to sink drain.
source [file join [file dirname [info script]] common.tcl]

namespace eval layout {
    variable output build/layout/driver.gds
    # the plan, um: the axis, the gap between the cap plates and the resistors' offset from the axis
    variable dv_cap_side 62.0
    variable dv_cap_gap 6.0
    variable dv_res_x 1.5
    variable dv_res_length 38.0
    variable dv_sink_gap 3.0
    variable dv_axis [expr {$dv_cap_side + 1.2 + $dv_cap_gap / 2.0}]
}

# a rectangle and its mirror about the axis
proc layout::dv_pair {layer x1 y1 x2 y2} {
    variable dv_axis
    mirror_box $dv_axis $layer $x1 $y1 $x2 $y2
}

# a cut of 0.2 um square (Magic writes the kit's cut inside it) and its mirror
proc layout::dv_cut {layer x y} {
    dv_pair $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via n with 0.4 um pads on both metals, and its mirror
proc layout::dv_via {n x y} {
    variable dv_axis
    via $n $x $y
    via $n [expr {2 * $dv_axis - $x}] $y
}

# the left device at (x, y) and its mirror image on the right
proc layout::dv_device_pair {left right x y generator args} {
    variable dv_axis
    centred_device $left $x $y 0 $generator {*}$args
    centred_device $right [expr {2 * $dv_axis - $x}] $y 1 $generator {*}$args
}

proc layout::driver {} {
    variable dv_axis
    variable dv_cap_side
    variable dv_cap_gap
    variable dv_res_x
    variable dv_res_length
    variable dv_sink_gap

    cellname create driver
    load driver
    units microns
    box values 0 0 0 0
    set ax $dv_axis
    set width [expr {2 * $ax}]

    # devices
    # Sinks: 38 fingers of 5 um at L = 0.5 um, pitch 0.88 um. The odd columns (19, all inner) are the output and
    # the even ones vss, so the output carries the least drain diffusion. Each column's metal2 covers its middle 40%
    # only: full-length metal2 came within 0.15 um of the gate bars (M2.b) and put metal2 beside every output column.
    # Gate contacts stay on both ends, because with the top ones left out the ring's pSD comes within 0.3 um of the
    # gates (pSD.j). Offsets below are the generator's, from the device centre.
    set sink_half_w 17.41
    set sink_half_h 3.27
    set ys [expr {1.5 + $sink_half_h}]
    set xs [expr {$ax - $dv_sink_gap / 2.0 - $sink_half_w}]
    dv_device_pair xm3 xm4 $xs $ys sg13g2::sg13_lv_nmos w 5 l 0.5 nf 38 guard 1 conn_gates 1 \
        viasrc 40 viadrn 40

    # Followers: 19 fingers of 10 um at L = 0.13 um, pitch 0.51 um, each over its own sink, with gate contacts along
    # the top only (towards the cap) and no ring of their own: the sink's ring 1.5 um below taps the substrate, and
    # a ring beside the gate bars added 2 fF to each gate (a ring with the gate contacts on one side breaks pSD.j).
    # Even columns are vdd, with metal2 on their top 30%, odd ones the output, with metal2 on their bottom 30%: with
    # full-length metal2 the interleaved columns gave the output 57 fF to vdd, 30 fF this way (what is left is the
    # contact columns' metal1). Offsets below are the generator's, from the device centre.
    set fol_half_h 5.275
    set xf $xs
    set yf [expr {$ys + $sink_half_h + 1.5 + $fol_half_h}]
    dv_device_pair xm1 xm2 $xf $yf sg13g2::sg13_lv_nmos w 10 l 0.13 nf 19 guard 0 conn_gates 1 \
        topc 1 botc 0 viasrc +30 viadrn -30

    # caps: the metal5 bottom plate reaches 0.6 um beyond the MIM
    set plate [expr {$dv_cap_side + 1.2}]
    set y_vdd [expr {$yf + $fol_half_h + 0.9}]
    set y_plate [expr {$y_vdd + 2.0}]
    set yc [expr {$y_plate + $plate / 2.0}]
    set xc [expr {$ax - $dv_cap_gap / 2.0 - $plate / 2.0}]
    dv_device_pair xc1 xc2 $xc $yc sg13g2::cap_cmim w $dv_cap_side l $dv_cap_side wmax 75 lmax 75

    # gate resistors in the gap between the caps, with the extension block that Magic leaves out of rppd
    set xr [expr {$ax - $dv_res_x}]
    set half [expr {$dv_res_length / 2.0}]
    dv_device_pair xr1 xr2 $xr $yc sg13g2::rppd w 0.5 l $dv_res_length guard 0 bar 0 vias 0
    set extblock {}
    foreach x [list $xr [expr {2 * $ax - $xr}]] {
        lappend extblock {*}[lmap v [list [expr {$x - 0.43}] [expr {$yc - $half - 0.61}] \
            [expr {$x + 0.43}] [expr {$yc + $half + 0.61}]] {format %.3f $v}]
    }

    # vss: rails, sink sources, guard rings
    # the metal1 rail keeps 0.3 um from the sink rings and joins them with short stubs: where it overlapped a ring
    # along its length, the widened ring came within 0.185 um of the gate bar (M1.e)
    paint_box metal2 0 0 $width 1.2
    paint_box metal1 0 0 $width 1.3
    for {set dx -16.0} {$dx <= 16.0} {set dx [expr {$dx + 4.0}]} {
        dv_pair metal1 [expr {$xs + $dx - 0.3}] 1.2 [expr {$xs + $dx + 0.3}] [expr {$ys - 3.05}]
    }
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        paint_box via1 [expr {$x - 0.1}] 0.5 [expr {$x + 0.1}] 0.7
    }
    # sink even columns to a metal3 bar, which drops to the rail in four places
    set y_vss_bar [expr {$ys - 0.5}]
    dv_pair metal3 [expr {$xs - 16.97}] [expr {$y_vss_bar - 0.25}] [expr {$xs + 16.97}] [expr {$y_vss_bar + 0.25}]
    for {set k 0} {$k <= 38} {incr k 2} {
        dv_cut via2 [expr {$xs - 16.72 + 0.88 * $k}] $y_vss_bar
    }
    foreach dx {-15.0 -8.0 8.0 14.0} {
        set x [expr {$xs + $dx}]
        dv_pair metal3 [expr {$x - 0.5}] 0.2 [expr {$x + 0.5}] $y_vss_bar
        dv_cut via2 [expr {$x - 0.25}] 0.6
        dv_cut via2 [expr {$x + 0.25}] 0.6
    }

    # outputs: follower sources (odd columns) and sink drains (odd columns) on metal3
    set y_out_sink [expr {$ys + 0.7}]
    dv_pair metal3 [expr {$xs - 16.1}] [expr {$y_out_sink - 0.25}] [expr {$xs + 16.1}] [expr {$y_out_sink + 0.25}]
    for {set k 1} {$k <= 37} {incr k 2} {
        dv_cut via2 [expr {$xs - 16.72 + 0.88 * $k}] $y_out_sink
    }
    set y_out_fol [expr {$yf - 3.37}]
    dv_pair metal3 [expr {$xf - 5.1}] [expr {$y_out_fol - 0.5}] [expr {$xf + 5.1}] [expr {$y_out_fol + 0.5}]
    for {set k 1} {$k <= 19} {incr k 2} {
        set x [expr {$xf - 4.845 + 0.51 * $k}]
        dv_cut via2 $x [expr {$y_out_fol - 0.25}]
        dv_cut via2 $x [expr {$y_out_fol + 0.25}]
    }
    foreach dx {-4.0 0.0 4.0} {
        set x [expr {$xf + $dx}]
        dv_pair metal3 [expr {$x - 0.4}] $y_out_sink [expr {$x + 0.4}] $y_out_fol
    }
    # output ports: metal4 from the sink's drain bar down to the bottom edge
    dv_cut via3 [expr {$xs - 0.25}] $y_out_sink
    dv_cut via3 [expr {$xs + 0.25}] $y_out_sink
    dv_pair metal4 [expr {$xs - 0.4}] 0 [expr {$xs + 0.4}] [expr {$y_out_sink + 0.25}]

    # vb_sf: the sinks' bottom gate bars, run out to the axis and joined
    set y_vb [expr {$ys - 2.72}]
    dv_pair metal2 [expr {$xs + 16.5}] [expr {$y_vb - 0.1}] $ax [expr {$y_vb + 0.1}]
    paint_box via2 [expr {$ax - 0.1}] [expr {$y_vb - 0.1}] [expr {$ax + 0.1}] [expr {$y_vb + 0.1}]
    paint_box metal3 [expr {$ax - 0.2}] 0 [expr {$ax + 0.2}] [expr {$y_vb + 0.2}]

    # vdd: follower drains (even columns) on metal3, up to the rail under the caps
    set y_drain [expr {$yf + 3.18}]
    dv_pair metal3 [expr {$xf - 5.1}] [expr {$y_drain - 0.5}] [expr {$xf + 5.1}] [expr {$y_drain + 0.5}]
    for {set k 0} {$k <= 18} {incr k 2} {
        set x [expr {$xf - 4.845 + 0.51 * $k}]
        dv_cut via2 $x [expr {$y_drain - 0.25}]
        dv_cut via2 $x [expr {$y_drain + 0.25}]
    }
    paint_box metal2 0 $y_vdd $width [expr {$y_vdd + 1.0}]
    foreach dx {-4.6 4.6} {
        set x [expr {$xf + $dx}]
        dv_pair metal3 [expr {$x - 0.5}] $y_drain [expr {$x + 0.5}] [expr {$y_vdd + 0.9}]
        dv_cut via2 [expr {$x - 0.25}] [expr {$y_vdd + 0.5}]
        dv_cut via2 [expr {$x + 0.25}] [expr {$y_vdd + 0.5}]
    }

    # gates: from the top gate bar straight up to the cap's bottom plate
    set y_gate [expr {$yf + 5.125}]
    dv_cut via2 $xf $y_gate
    dv_pair metal3 [expr {$xf - 0.25}] [expr {$y_gate - 0.15}] [expr {$xf + 0.25}] [expr {$y_gate + 0.35}]
    dv_cut via3 $xf [expr {$y_gate + 0.1}]
    dv_pair metal4 [expr {$xf - 0.25}] [expr {$y_gate - 0.15}] [expr {$xf + 0.25}] [expr {$y_gate + 0.35}]
    dv_cut via4 $xf [expr {$y_gate + 0.1}]
    dv_pair metal5 [expr {$xf - 0.3}] [expr {$y_gate - 0.2}] [expr {$xf + 0.3}] [expr {$y_plate + 0.5}]

    # resistors: gate ends stacked up to the plates, vg_sf ends joined on the axis
    set pad_low [expr {$yc - $half - 0.28}]
    set y_low [expr {$pad_low - 1.0}]
    dv_pair metal1 [expr {$xr - 0.23}] [expr {$y_low - 0.2}] [expr {$xr + 0.23}] [expr {$pad_low + 0.08}]
    foreach n {1 2 3 4} {dv_via $n $xr $y_low}
    dv_pair metal5 [expr {$ax - $dv_cap_gap / 2.0 - 1.0}] [expr {$y_low - 0.3}] [expr {$xr + 0.2}] [expr {$y_low + 0.3}]
    set pad_high [expr {$yc + $half + 0.28}]
    set y_high [expr {$pad_high + 1.0}]
    dv_pair metal1 [expr {$xr - 0.23}] [expr {$pad_high - 0.08}] [expr {$xr + 0.23}] [expr {$y_high + 0.2}]
    dv_via 1 $xr $y_high
    paint_box metal2 [expr {$xr - 0.2}] [expr {$y_high - 0.2}] [expr {2 * $ax - $xr + 0.2}] [expr {$y_high + 0.2}]
    set top [expr {$y_plate + $plate + 1.0}]
    paint_box metal2 [expr {$ax - 0.2}] $y_high [expr {$ax + 0.2}] $top

    # ports
    port_label vdd 1 metal2 0 $y_vdd 2.0 [expr {$y_vdd + 1.0}]
    port_label vss 2 metal2 0 0 2.0 1.2
    port_label inp 3 metal6 [expr {$xc - 2.0}] [expr {$yc - 2.0}] [expr {$xc + 2.0}] [expr {$yc + 2.0}]
    set xcn [expr {2 * $ax - $xc}]
    port_label inn 4 metal6 [expr {$xcn - 2.0}] [expr {$yc - 2.0}] [expr {$xcn + 2.0}] [expr {$yc + 2.0}]
    port_label outp 5 metal4 [expr {$xs - 0.4}] 0 [expr {$xs + 0.4}] 0.6
    set xsn [expr {2 * $ax - $xs}]
    port_label outn 6 metal4 [expr {$xsn - 0.4}] 0 [expr {$xsn + 0.4}] 0.6
    port_label vg_sf 7 metal2 [expr {$ax - 0.2}] [expr {$top - 0.6}] [expr {$ax + 0.2}] $top
    port_label vb_sf 8 metal3 [expr {$ax - 0.2}] 0 [expr {$ax + 0.2}] 0.6

    property MASKHINTS_EXTBLOCK $extblock
    select top cell
}

layout::driver
file mkdir [file dirname $layout::output]
gds write $layout::output
quit -noprompt
