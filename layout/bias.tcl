# The bias block. A band of devices along the top edge holds, from the left, the logic and clamps in the corner,
# the cascodes, the mirror units, the replicas and the three resistors lying on their side. Below it sit the
# decoupling MIMs in two rows.
source [file join [file dirname [info script]] common.tcl]

namespace eval layout {
    variable output build/layout/bias.gds

    # block width, the band's rails and the two device levels (um)
    variable bs_width 111.0
    variable bs_cap_top 75.6
    variable bs_rail [expr {$bs_cap_top + 2.2}]
    variable bs_nmos [expr {$bs_rail + 1.6}]
    variable bs_pmos [expr {$bs_nmos + 7.75}]
    variable bs_height [expr {$bs_pmos + 12.0}]

    # mirror axis and unit pitch
    variable bs_axis 41.0
    variable bs_pitch 2.0
}

# a generator cell with its bounding box at (x, y), flipped left to right when flip is 1
proc layout::bs_device {name x y flip generator args} {
    # Magic will not place a cell on an exact copy of itself, so each one is made away from the block and moved.
    box values -1000 -1000 -1000 -1000
    magic::gencell $generator $name {*}$args
    select cell $name
    if {$flip} {sideways}
    move to [um $x] [um $y]
    select clear
}

proc layout::bs_hline {layer y x1 x2 {half 0.1}} {
    paint_box $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc layout::bs_vline {layer x y1 y2 {half 0.1}} {
    paint_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# vias from metal low up to metal high, stacked at one point
proc layout::bs_stack {x y low high} {
    for {set n $low} {$n < $high} {incr n} {
        via $n $x $y
    }
}

# TopVia1 with its metal5 landing, as cmfb draws it
proc layout::bs_topvia {x y} {
    paint_box metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# substrate or well tie along a rail
proc layout::bs_tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    paint_box $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    paint_box $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    paint_box metal1 [expr {$x1 - 0.05}] [expr {$y - 0.3}] [expr {$x2 + 0.05}] [expr {$y + 0.3}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        via 1 $x $y
    }
}

# a mim with its plate's lower left corner at (x, y), returning the plate's top edge
proc layout::bs_cap {name x y side} {
    bs_device $name $x $y 0 sg13g2::cap_cmim w $side l $side wmax 75 lmax 75
    return [expr {$y + $side + 1.2}]
}

# a top plate taken up from the cap's top edge to a metal5 island and down to metal4
proc layout::bs_top_plate {x edge} {
    set y [expr {$edge + 1.2}]
    paint_box metal6 [expr {$x - 0.82}] [expr {$edge - 2.0}] [expr {$x + 0.82}] [expr {$y + 0.84}]
    bs_topvia $x $y
    via 4 $x $y
    return $y
}

# one mirror unit, returning the x of its drain and source strips
proc layout::bs_unit {name type cx flip} {
    variable bs_nmos
    variable bs_pmos
    if {$type eq "n"} {
        bs_device $name [expr {$cx - 0.59}] $bs_nmos $flip sg13g2::sg13_lv_nmos w 5 l 0.5 nf 1 guard 0 \
            topc 1 botc 0 viagate 0
    } else {
        bs_device $name [expr {$cx - 0.9}] $bs_pmos $flip sg13g2::sg13_lv_pmos w 10 l 0.5 nf 1 guard 0 \
            topc 0 botc 1 viagate 0
    }
    set side [expr {$flip ? 1 : -1}]
    return [list [expr {$cx + $side * 0.44}] [expr {$cx - $side * 0.44}]]
}

# nmos gate pad joined to the drain strip on its top
proc layout::bs_diode {cx drain top} {
    set strip [expr {$drain < $cx ? $cx - 0.59 : $cx + 0.59}]
    set inner [expr {$drain < $cx ? $cx + 0.1 : $cx - 0.1}]
    paint_box metal1 $strip [expr {$top - 0.5}] [expr {$drain < $cx ? $cx - 0.29 : $cx + 0.29}] [expr {$top - 0.02}]
    paint_box metal1 $strip [expr {$top - 0.18}] $inner [expr {$top - 0.02}]
}

proc layout::bias {} {
    variable bs_width
    variable bs_cap_top
    variable bs_rail
    variable bs_nmos
    variable bs_pmos
    variable bs_height
    variable bs_axis
    variable bs_pitch

    cellname create bias
    load bias
    units microns
    box values 0 0 0 0
    set width $bs_width
    set height $bs_height
    set yn $bs_nmos
    set yp $bs_pmos
    set ax $bs_axis

    # zones from the left (um)
    set x24 1.0
    set x2 18.6
    set x4 26.94
    set x14 53.5
    set x15 55.9
    set x17 60.5
    set xr 63.5

    # track heights over the nmos and pmos levels, where lines that share a height never overlap in x
    foreach {net offset} {feed 0.55 vcm 0.55 reference 1.17 tail 1.17 iref 1.79 vb_n 2.41 vb_cm 3.03
            vb_sf 3.65 stub 4.27 source 4.27 follower 4.27 pd_slow 4.89} {
        set tn($net) [expr {$yn + $offset}]
    }
    foreach {net offset} {vb_p 1.0 vg_sf 1.8 vcm 2.6 pd 3.4 link 5.0} {
        set tp($net) [expr {$yp + $offset}]
    }

    # rails and ties
    paint_box metal2 0 $bs_rail $width [expr {$bs_rail + 1.2}]
    bs_tap p 0.5 [expr {$width - 0.5}] [expr {$bs_rail + 0.6}]
    set vss_tap [expr {$bs_rail + 0.6}]
    paint_box metal2 0 [expr {$height - 1.2}] $width $height
    set well_left 0.4
    set well_right [expr {$ax + 11.2}]
    paint_box nwell $well_left [expr {$yp + 0.06}] $well_right $height
    bs_tap n [expr {$well_left + 0.6}] [expr {$well_right - 0.6}] [expr {$height - 0.6}]
    set vdd_tap [expr {$height - 0.9}]

    # clamps on pd, with a gate bar along their tops and drains lifted on metal2 to their lines
    bs_device xm24 $x24 $yn 0 sg13g2::sg13_lv_nmos w 4 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0
    via 2 [expr {$x24 + 0.15}] $tn(iref)
    set xs [expr {$x24 + 0.66}]
    paint_box metal1 [expr {$xs - 0.15}] $vss_tap [expr {$xs + 0.15}] [expr {$yn + 0.5}]
    set xg [expr {$x24 + 0.405}]
    paint_box metal1 [expr {$xg - 0.15}] [expr {$yn + 4.32}] [expr {$xg + 0.15}] [expr {$yn + 4.8}]
    via 1 $xg [expr {$yn + 4.6}]
    bs_vline metal2 $xg [expr {$yn + 4.6}] $tn(pd_slow)
    via 2 $xg $tn(pd_slow)

    set x_clamps [expr {$x24 + 1.6}]
    set x $x_clamps
    foreach name {xm25 xm27 xm28 xm29 xm30 xm31} net {reference vb_n vb_cm vb_sf stub stub} {
        bs_device $name $x $yn 0 sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0
        set xd [expr {$x + 0.15}]
        bs_vline metal2 $xd [expr {$yn + 0.3}] $tn($net)
        via 2 $xd $tn($net)
        set xs [expr {$x + 0.66}]
        paint_box metal1 [expr {$xs - 0.15}] $vss_tap [expr {$xs + 0.15}] [expr {$yn + 0.5}]
        set clamp($name) $xd
        set x [expr {$x + 1.4}]
    }
    # vcm and vg_sf reach their clamps from the pmos level
    foreach name {xm30 xm31} net {vcm vg_sf} {
        set x $clamp($name)
        via 3 $x $tn(stub)
        via 3 $x $tp($net)
        bs_vline metal4 $x $tn(stub) $tp($net) 0.15
    }

    # inverters, nmos under pmos: gates joined on metal1 and drains on metal2 across the gap between the levels
    set x [expr {$x24 + 10.4}]
    foreach {nname pname wn wp} {xm22 xm23 0.5 1 xm18 xm19 0.5 1 xm20 xm21 2 4} {
        bs_device $nname $x $yn 0 sg13g2::sg13_lv_nmos w $wn l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0
        bs_device $pname [expr {$x - 0.31}] $yp 0 sg13g2::sg13_lv_pmos w $wp l 0.13 nf 1 guard 0 \
            topc 0 botc 1 viagate 0
        set xg [expr {$x + 0.405}]
        paint_box metal1 [expr {$xg - 0.15}] [expr {$yn + $wn + 0.32}] [expr {$xg + 0.15}] [expr {$yp + 0.23}]
        set xd [expr {$x + 0.15}]
        bs_vline metal2 $xd [expr {$yn + 0.3}] [expr {$yp + 1.0}]
        set xs [expr {$x + 0.66}]
        paint_box metal1 [expr {$xs - 0.15}] $vss_tap [expr {$xs + 0.15}] [expr {$yn + 0.5}]
        paint_box metal1 [expr {$xs - 0.15}] [expr {$yp + $wp}] [expr {$xs + 0.15}] $vdd_tap
        # a half-micron source column is under the metal2 minimum area, so it runs down to the rail
        bs_vline metal2 $xs [expr {$bs_rail + 1.0}] [expr {$yn + 0.4}]
        set gline($nname) $xg
        set dline($nname) $xd
        set x [expr {$x + 2.4}]
    }
    # pd reaches the clamps' gates on their bar
    paint_box metal1 [expr {$x_clamps + 0.255}] [expr {$yn + 1.32}] [expr {$gline(xm22) + 0.15}] [expr {$yn + 1.48}]

    # vb_p clamp beside the pd inverter, its gate on pd_b
    set x26 [expr {$x24 + 8.0}]
    bs_device xm26 $x26 $yp 0 sg13g2::sg13_lv_pmos w 2 l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 0
    set xm26_drain [expr {$x26 + 0.46}]
    via 2 $xm26_drain $tp(vb_p)
    set xs [expr {$x26 + 0.97}]
    paint_box metal1 [expr {$xs - 0.15}] [expr {$yp + 2.0}] [expr {$xs + 0.15}] $vdd_tap
    set xg [expr {$x26 + 0.715}]
    set yc [expr {$yn + 7.0}]
    paint_box metal1 [expr {$xg - 0.15}] [expr {$yc - 0.2}] [expr {$xg + 0.15}] [expr {$yp + 0.23}]
    via 1 $xg $yc
    bs_hline metal2 $yc $xg $dline(xm22) 0.15

    # pd pin, and its way to the resistor on the pmos level
    set x_pd [expr {$x24 + 9.6}]
    set yj [expr {$yn + 6.0}]
    paint_box metal1 [expr {$x_pd - 0.2}] [expr {$yj - 0.15}] [expr {$gline(xm22) + 0.15}] [expr {$yj + 0.15}]
    bs_stack $x_pd $yj 1 4
    via 3 $x_pd $tp(pd)
    bs_vline metal4 $x_pd $yj $height 0.15

    # pd_b pin on the inverter's drain line
    set x_pd_b $dline(xm22)
    bs_stack $x_pd_b $yj 2 4
    bs_vline metal4 $x_pd_b $yj $height 0.15

    # range_hi pin, range_b to the second inverter, en_b pin
    set x_range [expr {$gline(xm18) + 0.895}]
    paint_box metal1 [expr {$gline(xm18) - 0.15}] [expr {$yj - 0.15}] [expr {$x_range + 0.2}] [expr {$yj + 0.15}]
    bs_stack $x_range $yj 1 4
    bs_vline metal4 $x_range $yj $height 0.15
    set xj [expr {$x_range + 0.6}]
    bs_hline metal2 $yc $dline(xm18) [expr {$xj + 0.2}] 0.15
    via 1 $xj $yc
    paint_box metal1 [expr {$xj - 0.2}] [expr {$yc - 0.15}] [expr {$gline(xm20) + 0.15}] [expr {$yc + 0.15}]
    set x_en $dline(xm20)
    bs_stack $x_en $yj 2 4
    bs_vline metal4 $x_en $yj $height 0.15

    # cascodes, xm2 a diode at half density and xm4 beside it, gates joined
    bs_device xm2 $x2 $yn 0 sg13g2::sg13_lv_nmos w 5 l 0.5 nf 8 guard 0 topc 1 botc 0 viagate 0 conn_gates 1
    bs_device xm4 $x4 $yn 0 sg13g2::sg13_lv_nmos w 5 l 0.5 nf 2 guard 0 topc 1 botc 0 viagate 0 conn_gates 1
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$x2 + 0.15 + 0.88 * $k}]
        if {$k % 2} {
            paint_box metal1 [expr {$x - 0.15}] [expr {$yn + 5.0}] [expr {$x + 0.15}] [expr {$yn + 5.4}]
            via 2 $x $tn(iref)
        } else {
            via 2 $x $tn(reference)
        }
    }
    paint_box metal1 [expr {$x2 + 7.1}] [expr {$yn + 5.32}] [expr {$x4 + 0.3}] [expr {$yn + 5.48}]
    foreach k {0 2} {
        via 2 [expr {$x4 + 0.15 + 0.88 * $k}] $tn(feed)
    }
    set x_vb_p [expr {$x4 + 1.03}]
    bs_stack $x_vb_p $tn(stub) 2 4
    via 3 $x_vb_p $tp(vb_p)
    bs_vline metal4 $x_vb_p $tn(stub) $height 0.15
    set x_iref [expr {$x2 + 0.15 + 0.88 * 3}]
    via 3 $x_iref $tn(iref)
    bs_vline metal4 $x_iref $tn(iref) $height 0.15

    # mirror units in common centroid about the axis
    # nmos from the left: dummy, xm12, two of xm1, xm3, xm11, two of xm1, xm13, dummy
    set nmos_units {dummy xm12 xm1a xm1b xm3 xm11 xm1c xm1d xm13 dummy}
    set nmos_drains {vss vb_cm reference reference feed vb_n reference reference vb_sf vss}
    set top [expr {$yn + 5.5}]
    for {set k 0} {$k < 10} {incr k} {
        set cx [expr {$ax + ($k - 4.5) * $bs_pitch}]
        set flip [expr {$k >= 5}]
        set name [lindex $nmos_units $k]
        if {$name eq "dummy"} {set name "xdn$k"}
        lassign [bs_unit $name n $cx $flip] drain source
        set net [lindex $nmos_drains $k]
        set nx($name) $drain
        if {$net ne "feed"} {bs_diode $cx $drain $top}
        set ends [list $source]
        if {$net eq "vss"} {lappend ends $drain} else {via 2 $drain $tn($net)}
        foreach x $ends {
            paint_box metal1 [expr {$x - 0.15}] $vss_tap [expr {$x + 0.15}] [expr {$yn + 0.5}]
        }
    }
    # xm3 takes its gate from the xm1 units on its left
    paint_box metal1 [expr {$ax - 5.1}] [expr {$yn + 5.32}] [expr {$ax - 0.9}] [expr {$yn + 5.48}]

    # pmos from the left: dummy, xm9, xm10, xm8, xm6, xm5, xm7, dummy, xm10, xm9, dummy
    set pmos_units {dummy xm9a xm10a xm8 xm6 xm5 xm7 dummy xm10b xm9b dummy}
    set pmos_drains {vdd vcm vg_sf vb_sf vb_n vb_p vb_cm vdd vg_sf vcm vdd}
    for {set j -5} {$j <= 5} {incr j} {
        set cx [expr {$ax + $j * $bs_pitch}]
        set flip [expr {$j > 0}]
        set name [lindex $pmos_units [expr {$j + 5}]]
        if {$name eq "dummy"} {set name "xdp[expr {$j + 5}]"}
        lassign [bs_unit $name p $cx $flip] drain source
        set px($name) $drain
        set net [lindex $pmos_drains [expr {$j + 5}]]
        set ends [list $source]
        switch -- $net {
            vdd {lappend ends $drain}
            vb_n - vb_cm - vb_sf {via 2 $drain $tp(link)}
            default {via 2 $drain $tp($net)}
        }
        foreach x $ends {
            paint_box metal1 [expr {$x - 0.15}] [expr {$yp + 10.0}] [expr {$x + 0.15}] $vdd_tap
        }
    }
    # The gate bar joins the drain of xm5 and is broken at the inner dummy, whose gate goes to vdd, because LVS
    # drops a dummy only when all its terminals are on one net.
    set dummy_x [expr {$ax + 2 * $bs_pitch}]
    set left [expr {$dummy_x - 1.2}]
    set right [expr {$dummy_x + 1.2}]
    paint_box metal1 [expr {$ax - 8.4}] [expr {$yp - 0.05}] $left [expr {$yp + 0.25}]
    paint_box metal1 $right [expr {$yp - 0.05}] [expr {$ax + 8.4}] [expr {$yp + 0.25}]
    foreach x [list [expr {$left - 0.2}] [expr {$right + 0.2}]] {
        paint_box metal1 [expr {$x - 0.2}] [expr {$yp - 0.6}] [expr {$x + 0.2}] $yp
        via 1 $x [expr {$yp - 0.4}]
    }
    bs_hline metal2 [expr {$yp - 0.4}] [expr {$left - 0.2}] [expr {$right + 0.2}] 0.15
    paint_box metal1 [expr {$px(xm5) - 0.15}] [expr {$yp + 0.1}] [expr {$px(xm5) + 0.15}] [expr {$yp + 0.6}]
    foreach x [list [expr {$ax - 5 * $bs_pitch}] $dummy_x [expr {$ax + 5 * $bs_pitch}]] {
        paint_box metal1 [expr {$x - 0.59}] [expr {$yp + 0.07}] [expr {$x + 0.1}] [expr {$yp + 0.23}]
        paint_box metal1 [expr {$x - 0.59}] [expr {$yp + 0.07}] [expr {$x - 0.29}] [expr {$yp + 0.6}]
    }

    # mirror lines, each one metal4 from the top edge through the pmos drain down to the nmos track
    foreach {net name} {vb_n xm6 vb_cm xm7 vb_sf xm8} {
        set x $px($name)
        via 3 $x $tp(link)
        via 3 $x $tn($net)
        bs_vline metal4 $x $tn($net) $height 0.15
        set pin_x($net) $x
    }

    # replicas, with xm15 and xm16 drawn as one device and xm17 a single 10 um finger
    bs_device xm14 $x14 $yn 0 sg13g2::sg13_lv_nmos w 5 l 0.3 nf 2 guard 0 topc 1 botc 0 viagate 0 conn_gates 1
    bs_device xm15 $x15 $yn 0 sg13g2::sg13_lv_nmos w 4 l 0.3 nf 4 guard 0 topc 1 botc 0 viagate 0 conn_gates 1
    bs_device xm17 $x17 $yn 0 sg13g2::sg13_lv_nmos w 10 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0
    set xm14_drain [expr {$x14 + 0.83}]
    paint_box metal1 [expr {$xm14_drain - 0.15}] [expr {$yn + 5.0}] [expr {$xm14_drain + 0.15}] [expr {$yn + 5.4}]
    via 2 $xm14_drain $tn(vcm)
    foreach k {0 2} {via 2 [expr {$x14 + 0.15 + 0.68 * $k}] $tn(source)}
    foreach k {1 3} {via 2 [expr {$x15 + 0.15 + 0.68 * $k}] $tn(source)}
    foreach k {0 2 4} {via 2 [expr {$x15 + 0.15 + 0.68 * $k}] $tn(tail)}
    # gate bars of the two heights joined beside xm15
    paint_box metal1 [expr {$x14 + 1.5}] [expr {$yn + 5.32}] [expr {$x15 - 0.24}] [expr {$yn + 5.48}]
    paint_box metal1 [expr {$x15 - 0.5}] [expr {$yn + 4.32}] [expr {$x15 - 0.24}] [expr {$yn + 5.48}]
    paint_box metal1 [expr {$x15 - 0.5}] [expr {$yn + 4.32}] [expr {$x15 + 0.3}] [expr {$yn + 4.48}]
    # xm17 gate to drain on the top, drain to vg_sf, source to the follower line
    paint_box metal1 $x17 [expr {$yn + 10.0}] [expr {$x17 + 0.3}] [expr {$yn + 10.48}]
    paint_box metal1 $x17 [expr {$yn + 10.32}] [expr {$x17 + 0.555}] [expr {$yn + 10.48}]
    via 2 [expr {$x17 + 0.15}] $tp(vg_sf)
    via 2 [expr {$x17 + 0.66}] $tn(follower)

    # resistors on their side
    set extblock {}
    set resistors [list xr1 2 27 [expr {$yn + 1.0}] xr2 2 43 [expr {$yn + 4.0}] xr3 0.5 40 $tp(pd)]
    foreach {name w l y} $resistors {
        set length [expr {$l + 0.86}]
        box values -1000 -1000 -1000 -1000
        magic::gencell sg13g2::rppd $name w $w l $l guard 0 bar 0 vias 0
        select cell $name
        clockwise 90
        move to [um $xr] [um [expr {$y - $w / 2.0}]]
        select clear
        set xc [expr {$xr + $length / 2.0}]
        lappend extblock {*}[lmap v [list [expr {$xc - $l / 2.0 - 0.61}] [expr {$y - $w / 2.0 - 0.18}] \
            [expr {$xc + $l / 2.0 + 0.61}] [expr {$y + $w / 2.0 + 0.18}]] {format %.3f $v}]
        set head_left($name) [expr {$xr + 0.15}]
        set head_right($name) [expr {$xr + $length - 0.15}]
        set head_y($name) $y
    }
    # left ends out to their lines, a micron beyond the head
    set xl [expr {$xr - 0.85}]
    foreach name {xr1 xr2 xr3} y [list $tn(tail) $tn(follower) $tp(pd)] {
        set yh $head_y($name)
        paint_box metal1 [expr {$xl - 0.2}] [expr {min($y, $yh) - 0.2}] [expr {$head_left($name) + 0.13}] \
            [expr {max($y, $yh) + 0.2}]
        bs_stack $xl $y 1 3
    }
    # vss ends straight down to the tie
    foreach name {xr1 xr2} {
        set x $head_right($name)
        paint_box metal1 [expr {$x - 0.13}] $vss_tap [expr {$x + 0.13}] [expr {$head_y($name) + 0.2}]
    }
    # pd_slow end, a micron beyond the head, down on metal4 to its line and its cap
    set x_pd_slow [expr {$head_right(xr3) + 1.0}]
    paint_box metal1 [expr {$head_right(xr3) - 0.13}] [expr {$tp(pd) - 0.2}] [expr {$x_pd_slow + 0.2}] \
        [expr {$tp(pd) + 0.2}]
    bs_stack $x_pd_slow $tp(pd) 1 4
    via 3 $x_pd_slow $tn(pd_slow)

    # tracks
    set vcm_x [expr {$ax + 11.7}]
    set vb_cm_x [expr {$x4 + 3.56}]
    set vb_n_x [expr {$ax - 8.0}]
    set vb_sf_x [expr {$x17 - 0.8}]
    set vg_sf_x 86.0
    set nmos_tracks [list \
        feed [list [expr {$x4 + 0.15}] $nx(xm3)] \
        vcm [list $vcm_x $xm14_drain] \
        reference [list $clamp(xm25) $nx(xm1d)] \
        tail [list [expr {$x15 + 0.15}] $xl] \
        iref [list [expr {$x24 + 0.15}] [expr {$x2 + 6.31}]] \
        vb_n [list $clamp(xm27) $nx(xm11)] \
        vb_cm [list $clamp(xm28) $pin_x(vb_cm)] \
        vb_sf [list $clamp(xm29) $vb_sf_x] \
        source [list [expr {$x14 + 0.15}] [expr {$x15 + 2.19}]] \
        follower [list [expr {$x17 + 0.66}] $xl] \
        pd_slow [list [expr {$x24 + 0.405}] $x_pd_slow]]
    foreach {net span} $nmos_tracks {
        lassign $span x1 x2
        bs_hline metal3 $tn($net) [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
    }
    set pmos_tracks [list \
        vb_p [list $xm26_drain $px(xm5)] \
        vg_sf [list $clamp(xm31) $vg_sf_x] \
        vcm [list $clamp(xm30) $vcm_x] \
        pd [list $x_pd $xl]]
    foreach {net span} $pmos_tracks {
        lassign $span x1 x2
        bs_hline metal3 $tp($net) [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
    }

    # decoupling mims
    # Upper row top-aligned under the band, lower row along the bottom edge. Every plate on vss is one sheet,
    # joined by metal5 in the gaps and by two bridges between the rows under xc5; their top plates stand
    # 2.0 um apart or more (TopMetal1 needs 1.64 um). xc4's plate, on vb_p, stands 0.6 um from xc2's: both are
    # wider than 10 um over a 27.2 um run (M5.f).
    set lower_top [bs_cap xc4 0 0 26]
    bs_cap xc2 27.8 0 26
    bs_cap xc3 55.4 0 26
    bs_cap xc6 83.1 0 26
    bs_cap xc1 0 [expr {$bs_cap_top - 37.2}] 36
    bs_cap xc5 37.7 [expr {$bs_cap_top - 45.2}] 44
    bs_cap xc7 83.4 [expr {$bs_cap_top - 27.2}] 26
    set upper_bottom [expr {$bs_cap_top - 45.2}]
    foreach {x y1 y2} [list 54.9 0 $lower_top 82.6 0 $lower_top 37.2 [expr {$bs_cap_top - 37.2}] $bs_cap_top \
            82.9 [expr {$bs_cap_top - 27.2}] $bs_cap_top] {
        paint_box metal5 $x $y1 [expr {$x + 0.5}] $y2
    }
    foreach x {45.0 70.0} {
        paint_box metal5 [expr {$x - 1.0}] $lower_top [expr {$x + 1.0}] $upper_bottom
    }

    # vss sheet up to the rail
    foreach x {3.0 14.0 70.0 95.0} {
        paint_box metal5 [expr {$x - 0.4}] $bs_cap_top [expr {$x + 0.4}] [expr {$bs_cap_top + 1.0}]
        via 4 $x [expr {$bs_cap_top + 0.6}]
        bs_vline metal4 $x [expr {$bs_cap_top + 0.6}] $vss_tap 0.15
        bs_stack $x $vss_tap 2 4
    }

    # upper row: each top plate up on metal4 to its line
    foreach {x y1 y2} [list $vb_n_x $tn(vb_n) $tn(vb_n) $vcm_x $tn(vcm) $height $x_pd_slow $tn(pd_slow) $tp(pd)] {
        set y [bs_top_plate $x $bs_cap_top]
        bs_vline metal4 $x $y $y2 0.15
        via 3 $x $y1
    }
    via 3 $vcm_x $tp(vcm)

    # lower row: metal4 up under the upper row
    foreach {x y1 y2} [list $vb_cm_x $tn(vb_cm) $tn(vb_cm) $vb_sf_x $tn(vb_sf) $tn(vb_sf) \
            $vg_sf_x $tp(vg_sf) $height] {
        set y [bs_top_plate $x $lower_top]
        bs_vline metal4 $x $y $y2 0.15
        via 3 $x $y1
    }
    # xc4 top plate (vdd) up to the rail and bottom plate (vb_p) up to the vb_p line
    set x_vdd 20.0
    set y [bs_top_plate $x_vdd $lower_top]
    bs_vline metal4 $x_vdd $y [expr {$height - 0.6}] 0.15
    bs_stack $x_vdd [expr {$height - 0.6}] 2 4
    set x_plate 24.0
    paint_box metal5 [expr {$x_plate - 0.4}] [expr {$lower_top - 0.5}] [expr {$x_plate + 0.4}] [expr {$lower_top + 1.0}]
    via 4 $x_plate [expr {$lower_top + 0.6}]
    bs_vline metal4 $x_plate [expr {$lower_top + 0.6}] $tp(vb_p) 0.15
    via 3 $x_plate $tp(vb_p)

    # ports
    set pins [list iref $x_iref range_hi $x_range pd $x_pd vcm $vcm_x vb_n $pin_x(vb_n) vb_p $x_vb_p \
        vb_cm $pin_x(vb_cm) vb_sf $pin_x(vb_sf) vg_sf $vg_sf_x en_b $x_en pd_b $x_pd_b]
    port_label vdd 1 metal2 0 [expr {$height - 1.2}] 2.0 $height
    port_label vss 2 metal2 0 $bs_rail 2.0 [expr {$bs_rail + 1.2}]
    set index 2
    foreach name {iref range_hi pd vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b} {
        set x [dict get $pins $name]
        port_label $name [incr index] metal4 [expr {$x - 0.15}] [expr {$height - 0.6}] [expr {$x + 0.15}] $height
    }

    # magic writes rppd without the extension block, so the cell carries it as a mask hint
    property MASKHINTS_EXTBLOCK $extblock
    select top cell
}

layout::bias
file mkdir [file dirname $layout::output]
gds write $layout::output
quit -noprompt
