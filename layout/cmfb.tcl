if {[info procs ::layout::paint_box] eq ""} {
    source [file join [file dirname [info script]] common.tcl]
}

# a cut with optional pads {width height} on the metal below and above
proc layout::cmfb_via {cut x y {below {}} {above {}}} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
        via4 {metal4 metal5} via5 {metal5 metal6}} $cut]
    foreach pad [list $below $above] layer $layers {
        if {$pad ne {}} {
            lassign $pad width height
            paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
        }
    }
    set half [expr {$cut eq "via5" ? 0.31 : 0.1}]
    paint_box $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 up to metal3, pads on every level
proc layout::cmfb_to_metal3 {x y} {
    cmfb_via via1 $x $y {0.3 0.4} {0.4 0.4}
    cmfb_via via2 $x $y {} {0.4 0.4}
}

proc layout::cmfb_device {name cx cy generator args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
}

# strip half length, gate contacts and the guard ring edges, from a device centre
proc layout::cmfb_offsets {width} {
    set half [expr {$width / 2.0}]
    return [list [expr {$half - 0.07}] [expr {$half + 0.22}] [expr {$half + 0.51}] [expr {$half + 0.67}]]
}

# resistor poly with its heads, grown by the extension block enclosure
proc layout::cmfb_grown {x y width length} {
    set dx [expr {$width / 2.0 + 0.18}]
    set dy [expr {$length / 2.0 + 0.61}]
    return [list [format %.3f [expr {$x - $dx}]] [format %.3f [expr {$y - $dy}]] \
        [format %.3f [expr {$x + $dx}]] [format %.3f [expr {$y + $dy}]]]
}

proc layout::cmfb_pin {pinsvar name layer x1 y1 x2 y2} {
    upvar $pinsvar pins
    lassign [lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}] x1 y1 x2 y2
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
    dict set pins $name [list $layer $x1 $y1 $x2 $y2]
}

proc layout::cmfb {} {
    set width 42.5
    set height 52.6

    # core column: tails, pair and mirror on one axis
    set xcore 6.4
    set tailwidth 1.25
    set mirrorwidth 2.5
    set ypair 8.8
    set pitch 0.88

    # switch row along the bottom
    set yswitch 3.69
    set xsn2 19.18
    set xsn1 22.14
    set xin 24.1
    set yin 5.75
    set xip 25.75
    set yip 5.6
    set xsp1 28.49
    set xsp2 32.47

    # resistor strips, sense array centred on xsense
    set xsense 26.0
    set yres 31.0
    set xrc {13.0 14.3 15.6 16.9 18.2}
    set rclength 25.0

    # capacitor plates and the top plate stacks
    set ycap 40.8
    set novias {viasrc 0 viadrn 0 viagate 0}
    set ystack 50.2

    cellname create cmfb
    load cmfb
    units microns
    box values 0 0 0 0
    set pins [dict create]
    set extblock {}

    # tails, four fingers each of t1 and t2 as a b b a, one dummy at each end
    lassign [cmfb_offsets $tailwidth] strip gate inner outer
    set ytail [expr {0.52 + $outer}]  ;# guard ring on the rail taps
    set ytailring [expr {$ytail + $inner}]
    cmfb_device xt $xcore $ytail sg13g2::sg13_lv_nmos w $tailwidth l 0.5 nf 10 guard 1 conn_gates 0 {*}$novias
    set ytailgate [expr {$ytail + $gate}]
    set ytailvss [expr {$ytail - $strip + 0.2}]
    set ytaildrain [expr {$ytail + $strip - 0.31}]
    foreach j {0 1 3 5 7 9 10} {
        cmfb_via via1 [expr {$xcore - 4.4 + $j * $pitch}] $ytailvss {0.3 0.4} {0.4 0.3}
    }
    paint_box metal2 [expr {$xcore - 4.6}] 1.0 [expr {$xcore + 4.6}] [expr {$ytailvss + 0.15}]
    foreach side {-1 1} {
        paint_box metal1 [expr {$xcore + $side * 4.27}] [expr {$ytail - $strip + 0.1}] \
            [expr {$xcore + $side * 4.99}] [expr {$ytail + $strip - 0.1}]
    }
    foreach y [list [expr {$ytail - $gate}] $ytailgate] {
        paint_box metal1 [expr {$xcore - 3.31}] [expr {$y - 0.08}] [expr {$xcore + 3.31}] [expr {$y + 0.08}]
    }
    foreach k {0 9} {
        set x [expr {$xcore - 3.96 + $k * $pitch}]
        paint_box metal1 [expr {$x - 0.23}] [expr {$ytailgate - 0.06}] [expr {$x + 0.23}] [expr {$ytailring + 0.05}]
        paint_box metal1 [expr {$x - 0.23}] [expr {$ytail - $inner - 0.08}] [expr {$x + 0.23}] [expr {$ytail - $gate + 0.03}]
    }
    foreach dx {-2.64 -0.88 0.88 2.64} {
        cmfb_via via1 [expr {$xcore + $dx}] $ytaildrain {0.3 0.4} {0.5 0.3}
        cmfb_via via2 [expr {$xcore + $dx}] $ytaildrain {} {0.4 0.4}
    }
    cmfb_via via1 [expr {$xcore - 3.08}] $ytailgate {0.3 0.21} {0.4 0.4}
    paint_box metal2 [expr {$xcore - 4.8}] [expr {$ytailgate - 0.2}] [expr {$xcore - 2.88}] [expr {$ytailgate + 0.2}]
    cmfb_via via2 [expr {$xcore - 4.6}] $ytailgate {} {0.4 0.4}

    # s1 and s2 joined above the tails
    # The tail fingers are too short for three metal2 rows, so only vss is joined on them and the
    # drains are lifted to metal3 and joined here, below the pair.
    set ys1 [expr {$ytailgate + 0.7}]
    set ys2 [expr {$ytailgate + 1.4}]
    paint_box metal2 [expr {$xcore - 2.84}] [expr {$ys1 - 0.2}] [expr {$xcore + 2.84}] [expr {$ys1 + 0.2}]
    paint_box metal2 [expr {$xcore - 1.08}] [expr {$ys2 - 0.2}] [expr {$xcore + 1.08}] [expr {$ys2 + 0.2}]
    foreach side {-1 1} {
        cmfb_via via2 [expr {$xcore + $side * 2.64}] $ys1 {} {}
        cmfb_via via2 [expr {$xcore + $side * 0.88}] $ys2 {} {}
    }

    # input pair as m1 m2 m2 m1, the m2 gate contact below so that vcm leaves downwards
    cmfb_device xdl [expr {$xcore - 3.96}] $ypair sg13g2::sg13_lv_nmos w 5 l 0.5 nf 1 guard 0 botc 0 {*}$novias
    cmfb_device xm1a [expr {$xcore - 2.2}] $ypair sg13g2::sg13_lv_nmos w 5 l 0.5 nf 1 guard 0 botc 0 {*}$novias
    cmfb_device xm2 $xcore [expr {$ypair - 0.19}] sg13g2::sg13_lv_nmos w 5 l 0.5 nf 2 guard 0 \
        topc 0 botc 1 conn_gates 1 {*}$novias
    cmfb_device xm1b [expr {$xcore + 2.2}] $ypair sg13g2::sg13_lv_nmos w 5 l 0.5 nf 1 guard 0 botc 0 {*}$novias
    cmfb_device xdr [expr {$xcore + 3.96}] $ypair sg13g2::sg13_lv_nmos w 5 l 0.5 nf 1 guard 0 botc 0 {*}$novias
    foreach x [list [expr {$xcore - 3.96}] [expr {$xcore + 3.96}]] {
        paint_box metal1 [expr {$x - 0.57}] 11.0 [expr {$x + 0.57}] 11.505
        paint_box metal1 [expr {$x - 0.57}] [expr {$ytailring + 0.05}] [expr {$x + 0.57}] 6.3
    }
    foreach x [list [expr {$xcore - 2.64}] [expr {$xcore - 0.88}] [expr {$xcore + 0.88}] [expr {$xcore + 2.64}]] {
        cmfb_to_metal3 $x 7.0
    }
    foreach x [list [expr {$xcore - 1.76}] [expr {$xcore + 1.76}]] {
        cmfb_to_metal3 $x 10.0
    }
    paint_box metal2 [expr {$xcore - 1.96}] 9.8 [expr {$xcore + 1.96}] 10.2
    cmfb_to_metal3 $xcore 8.3
    cmfb_via via1 $xcore 5.985 {0.3 0.21} {0.4 0.4}
    cmfb_via via2 $xcore 5.985 {} {0.4 0.4}
    cmfb_via via1 [expr {$xcore - 2.2}] 11.425 {0.46 0.21} {0.4 0.3}
    cmfb_via via1 [expr {$xcore + 2.2}] 11.425 {0.46 0.21} {0.4 0.3}
    paint_box metal2 [expr {$xcore - 2.4}] 11.275 23.2 11.575

    # s1 and s2 verticals, the right-hand ones carried up to rc
    set y [expr {$ytaildrain - 0.2}]
    paint_box metal3 [expr {$xcore - 2.84}] $y [expr {$xcore - 2.44}] 7.2
    paint_box metal3 [expr {$xcore - 1.08}] $y [expr {$xcore - 0.68}] 7.2
    paint_box metal3 [expr {$xcore + 2.44}] $y [expr {$xcore + 2.84}] 15.4
    paint_box metal3 [expr {$xcore + 0.68}] $y [expr {$xcore + 1.08}] 16.2
    cmfb_via via2 [expr {$xcore + 2.64}] 15.2 {0.4 0.4} {0.4 0.4}
    cmfb_via via2 [expr {$xcore + 0.88}] 16.0 {0.4 0.4} {0.4 0.4}
    paint_box metal2 [expr {$xcore + 2.44}] 15.0 [expr {[lindex $xrc 1] + 0.2}] 15.4
    paint_box metal2 [expr {$xcore + 0.68}] 15.8 [expr {[lindex $xrc 4] + 0.2}] 16.2

    # mirror, p1 and p2 as a b b a, gates joined below
    lassign [cmfb_offsets $mirrorwidth] strip gate inner outer
    set ymirror [expr {$height - 0.52 - $outer}]  ;# guard ring on the rail taps
    cmfb_device xp $xcore $ymirror sg13g2::sg13_lv_pmos w $mirrorwidth l 0.5 nf 10 guard 1 conn_gates 0 {*}$novias
    set ymirrorgate [expr {$ymirror - $gate}]
    set yd1 [expr {$ymirror - $strip + 0.22}]
    set yvcmfb [expr {$yd1 + 0.65}]
    set ymirrorvdd [expr {$ymirror + $strip - 0.22}]
    foreach j {0 1 3 5 7 9 10} {
        cmfb_via via1 [expr {$xcore - 4.4 + $j * $pitch}] $ymirrorvdd {0.3 0.4} {0.4 0.4}
    }
    paint_box metal2 [expr {$xcore - 4.6}] [expr {$ymirrorvdd - 0.2}] [expr {$xcore + 4.6}] [expr {$height - 1.0}]
    foreach side {-1 1} {
        paint_box metal1 [expr {$xcore + $side * 4.27}] [expr {$ymirror - $strip + 0.1}] \
            [expr {$xcore + $side * 4.99}] [expr {$ymirror + $strip - 0.1}]
    }
    foreach y [list $ymirrorgate [expr {$ymirror + $gate}]] {
        paint_box metal1 [expr {$xcore - 3.31}] [expr {$y - 0.08}] [expr {$xcore + 3.31}] [expr {$y + 0.08}]
    }
    foreach k {0 9} {
        set x [expr {$xcore - 3.96 + $k * $pitch}]
        paint_box metal1 [expr {$x - 0.23}] [expr {$ymirror - $inner - 0.05}] [expr {$x + 0.23}] [expr {$ymirrorgate - 0.04}]
        paint_box metal1 [expr {$x - 0.23}] [expr {$ymirror + $gate - 0.03}] [expr {$x + 0.23}] [expr {$ymirror + $inner + 0.08}]
    }
    foreach dx {-2.64 2.64} {
        cmfb_via via1 [expr {$xcore + $dx}] $yd1 {0.3 0.4} {0.4 0.4}
    }
    foreach dx {-1.76 1.76} {
        set x [expr {$xcore + $dx}]
        cmfb_via via1 $x $ymirrorgate {0.3 0.21} {0.4 0.4}
        paint_box metal2 [expr {$x - 0.2}] $ymirrorgate [expr {$x + 0.2}] $yd1
        cmfb_via via2 $x $yd1 {} {0.4 0.4}
    }
    foreach dx {-0.88 0.88} {
        cmfb_via via1 [expr {$xcore + $dx}] $yvcmfb {0.3 0.4} {0.4 0.4}
    }
    paint_box metal2 [expr {$xcore - 2.84}] [expr {$yd1 - 0.2}] [expr {$xcore + 2.84}] [expr {$yd1 + 0.2}]
    paint_box metal2 [expr {$xcore - 1.08}] [expr {$yvcmfb - 0.2}] [expr {$xcore + 1.08}] [expr {$yvcmfb + 0.2}]
    cmfb_via via2 $xcore $yvcmfb {} {0.4 0.4}

    # power-down pull-up below the mirror, wells abutting, drain on the vcmfb riser
    # Both gate contacts are drawn, because with one the generator leaves the far end of the gate short of
    # pSD (pSD.i).
    set pullupwidth 1.0
    set xpullup [expr {$xcore - 0.255}]
    set ypullup [expr {$ymirror - $outer - 0.38 - $pullupwidth / 2.0 - 1.05}]
    set ymirrorring [expr {$ymirror - $outer}]
    lassign [cmfb_offsets $pullupwidth] strip gate inner outer
    cmfb_device xpu $xpullup $ypullup sg13g2::sg13_lv_pmos w $pullupwidth l 0.13 nf 1 guard 1 {*}$novias
    cmfb_to_metal3 $xcore $ypullup

    # source to its ring, and that ring to the mirror's ring on vdd
    paint_box metal1 [expr {$xpullup - 0.845}] [expr {$ypullup - $strip + 0.1}] \
        [expr {$xpullup - 0.255}] [expr {$ypullup + $strip - 0.1}]
    paint_box metal1 [expr {$xpullup - 0.845}] [expr {$ypullup + $inner}] [expr {$xpullup - 0.445}] [expr {$ymirrorring + 0.16}]

    # gate out to the pd_b pin at the left edge, the unused top contact padded to the metal1 area
    set ypowerdown [expr {$ypullup - $gate}]
    cmfb_via via1 $xpullup $ypowerdown {0.45 0.21} {0.4 0.4}
    paint_box metal1 [expr {$xpullup - 0.225}] [expr {$ypullup + $gate - 0.105}] \
        [expr {$xpullup + 0.225}] [expr {$ypullup + $gate + 0.105}]
    paint_box metal2 0.6 [expr {$ypowerdown - 0.2}] $xpullup [expr {$ypowerdown + 0.2}]
    cmfb_via via2 0.8 $ypowerdown {} {0.4 0.4}

    # d1 and vcmfb up to the mirror
    paint_box metal3 [expr {$xcore - 1.96}] 9.8 [expr {$xcore - 1.56}] [expr {$yd1 + 0.2}]
    paint_box metal3 [expr {$xcore + 1.56}] 9.8 [expr {$xcore + 1.96}] [expr {$yd1 + 0.2}]
    paint_box metal3 [expr {$xcore - 0.2}] 8.1 [expr {$xcore + 0.2}] [expr {$yvcmfb + 0.2}]

    # rails and their taps
    cmfb_pin pins vdd metal2 0 [expr {$height - 1.2}] $width $height
    cmfb_pin pins vss metal2 0 0 $width 1.2
    foreach x [list [expr {$xcore - 4.0}] [expr {$xcore - 2.0}] $xcore [expr {$xcore + 2.0}] [expr {$xcore + 4.0}]] {
        cmfb_via via1 $x 0.45 {0.4 0.3} {}
        cmfb_via via1 $x 52.05 {0.4 0.3} {}
    }
    foreach x [list $xsn2 $xsn1] {
        cmfb_via via1 [expr {$x - 0.6}] 0.45 {0.4 0.3} {}
        cmfb_via via1 [expr {$x + 0.6}] 0.45 {0.4 0.3} {}
    }

    # transmission gates and the enable inverter
    cmfb_device xsn2 $xsn2 $yswitch sg13g2::sg13_lv_nmos w 5 l 0.13 nf 2 guard 1 conn_gates 1 {*}$novias
    cmfb_device xsn1 $xsn1 $yswitch sg13g2::sg13_lv_nmos w 5 l 0.13 nf 2 guard 1 conn_gates 1 {*}$novias
    cmfb_device xsp1 $xsp1 $yswitch sg13g2::sg13_lv_pmos w 5 l 0.13 nf 4 guard 1 conn_gates 1 {*}$novias
    cmfb_device xsp2 $xsp2 $yswitch sg13g2::sg13_lv_pmos w 5 l 0.13 nf 4 guard 1 conn_gates 1 {*}$novias
    cmfb_device xin $xin $yin sg13g2::sg13_lv_nmos w 0.3 l 0.13 nf 1 guard 0 {*}$novias
    cmfb_device xip $xip $yip sg13g2::sg13_lv_pmos w 0.6 l 0.13 nf 1 guard 0 {*}$novias
    foreach x [list $xsn2 $xsn1] {
        foreach dx {-0.51 0.51} {
            cmfb_via via1 [expr {$x + $dx}] 2.0 {0.3 0.4} {0.4 0.4}
        }
    }
    foreach x [list $xsp1 $xsp2] {
        foreach dx {-1.02 0 1.02} {
            cmfb_via via1 [expr {$x + $dx}] 2.0 {0.3 0.4} {0.4 0.4}
        }
    }
    cmfb_via via1 $xsn2 3.2 {0.3 0.4} {0.4 0.4}
    cmfb_via via1 $xsn1 4.4 {0.3 0.4} {0.4 0.4}
    foreach dx {-0.51 0.51} {
        cmfb_via via1 [expr {$xsp2 + $dx}] 3.2 {0.3 0.4} {0.4 0.4}
        cmfb_via via1 [expr {$xsp1 + $dx}] 4.4 {0.3 0.4} {0.4 0.4}
    }
    paint_box metal2 [expr {$xsn2 - 0.71}] 1.8 [expr {$xsp2 + 1.22}] 2.2
    paint_box metal2 [expr {$xsn2 - 0.2}] 3.0 [expr {$xsp2 + 0.71}] 3.4
    paint_box metal2 [expr {$xsn1 - 0.2}] 4.2 [expr {$xsp1 + 0.71}] 4.6
    foreach x [list $xsn2 $xsn1 $xsp1 $xsp2] {
        cmfb_via via1 $x 6.41 {0.3 0.21} {0.4 0.4}
        paint_box metal2 [expr {$x - 0.2}] 6.21 [expr {$x + 0.2}] 7.8
    }
    paint_box metal1 [expr {$xsp1 + 1.45}] 2.8 [expr {$xsp2 - 1.45}] 3.4
    paint_box metal1 [expr {$xsn1 + 0.94}] 5.67 [expr {$xin - 0.125}] 5.83
    paint_box metal1 [expr {$xip + 0.125}] 5.45 [expr {$xsp1 - 1.45}] 5.75
    paint_box nwell [expr {$xip + 0.6}] 4.99 [expr {$xsp1 - 1.9}] 6.21
    paint_box metal1 [expr {$xin - 0.13}] 6.04 [expr {$xip + 0.13}] 6.2
    paint_box metal1 [expr {$xin + 0.125}] 5.67 [expr {$xip - 0.125}] 5.83
    paint_box metal1 [expr {$xin - 0.3}] [expr {$yin - 0.45}] [expr {$xin + 0.3}] [expr {$yin - 0.29}]
    paint_box metal1 [expr {$xip - 0.3}] [expr {$yip - 0.6}] [expr {$xip + 0.3}] [expr {$yip - 0.44}]
    cmfb_via via1 $xin 6.12 {0.3 0.21} {0.3 0.4}
    paint_box metal2 [expr {$xin - 0.15}] 6.12 [expr {$xin + 0.15}] 7.8
    cmfb_via via1 [expr {$xip - 0.255}] 5.6 {0.3 0.4} {0.3 0.4}
    paint_box metal2 [expr {$xip - 0.405}] 5.6 [expr {$xip - 0.105}] 7.8
    paint_box metal2 [expr {$xsn2 - 0.2}] 7.4 [expr {$xin + 0.15}] 7.8
    paint_box metal2 [expr {$xip - 0.405}] 7.4 [expr {$xsp2 + 0.2}] 7.8

    # vdd down to the switch wells
    paint_box metal3 [expr {$xsp2 + 1.33}] 3.8 [expr {$xsp2 + 1.73}] 52.2
    cmfb_to_metal3 [expr {$xsp2 + 1.53}] 4.0
    cmfb_via via2 [expr {$xsp2 + 1.53}] 52.0 {} {0.4 0.4}

    # sense resistors ra1 rb2 rb1 ra2 between dummies, rc in four series segments
    set strips [list \
        {xrd1 -5 27.2 dummy} {xra1 -3 27.2 sense} {xrb2 -1 25.5 senseb2} \
        {xrb1 1 25.5 senseb1} {xra2 3 27.2 sense} {xrd2 5 27.2 dummy}]
    foreach strip $strips {
        lassign $strip name offset length net
        set x [expr {$xsense + $offset}]
        cmfb_device $name $x $yres sg13g2::rppd w 1 l $length guard 0 bar 0 vias 0
        lappend extblock {*}[cmfb_grown $x $yres 1.0 $length]
        set ytop [expr {$yres + $length / 2.0 + 0.28}]
        set ybottom [expr {$yres - $length / 2.0 - 0.28}]
        if {$net eq "dummy"} {
            paint_box metal1 [expr {$x - 0.15}] 12.8 [expr {$x + 0.15}] $ytop
            cmfb_via via1 $x 13.0 {0.3 0.4} {0.4 0.4}
        } else {
            set ybus [dict get {sense 2.0 senseb2 3.2 senseb1 4.4} $net]
            cmfb_to_metal3 $x $ybottom
            paint_box metal3 [expr {$x - 0.2}] [expr {$ybus - 0.2}] [expr {$x + 0.2}] [expr {$ybottom + 0.2}]
            cmfb_via via2 $x $ybus {} {0.4 0.4}
            set ytrack [expr {$offset < -2 || $offset == 1 ? 48.2 : 48.9}]
            paint_box metal1 [expr {$x - 0.15}] $ytop [expr {$x + 0.15}] [expr {$ytrack + 0.2}]
            cmfb_via via1 $x $ytrack {0.3 0.4} {0.4 0.4}
        }
    }
    cmfb_via via2 [expr {$xsense - 3}] 11.425 {} {0.4 0.4}
    paint_box metal2 [expr {$xsense - 5.2}] 12.8 [expr {$xsense + 5.2}] 13.2
    paint_box metal1 [expr {$xsense - 5.15}] 6.7 [expr {$xsense - 4.85}] 13.0
    paint_box metal2 [expr {$xsense - 3.2}] 48.0 [expr {$xsense + 1.2}] 48.4
    paint_box metal2 [expr {$xsense - 1.2}] 48.7 [expr {$xsense + 3.2}] 49.1

    foreach x $xrc name {xrcd xrc1 xrc2 xrc3 xrc4} {
        cmfb_device $name $x $yres sg13g2::rppd w 0.5 l $rclength guard 0 bar 0 vias 0
        lappend extblock {*}[cmfb_grown $x $yres 0.5 $rclength]
    }
    set rctop [expr {$yres + $rclength / 2.0 + 0.28}]
    set rcbottom [expr {$yres - $rclength / 2.0 - 0.28}]
    lassign $xrc xdummy x1 x2 x3 x4
    paint_box metal1 [expr {$xdummy - 0.15}] 0.3 [expr {$xdummy + 0.15}] $rctop
    cmfb_via via1 $xdummy 0.45 {} {}
    paint_box metal1 [expr {$x1 - 0.23}] [expr {$rctop - 0.145}] [expr {$x2 + 0.23}] [expr {$rctop + 0.145}]
    paint_box metal1 [expr {$x2 - 0.23}] [expr {$rcbottom - 0.145}] [expr {$x3 + 0.23}] [expr {$rcbottom + 0.145}]
    paint_box metal1 [expr {$x3 - 0.23}] [expr {$rctop - 0.145}] [expr {$x4 + 0.23}] [expr {$rctop + 0.145}]
    paint_box metal1 [expr {$x1 - 0.15}] 15.0 [expr {$x1 + 0.15}] $rcbottom
    cmfb_via via1 $x1 15.2 {0.3 0.4} {0.4 0.4}
    paint_box metal1 [expr {$x4 - 0.15}] 15.8 [expr {$x4 + 0.15}] $rcbottom
    cmfb_via via1 $x4 16.0 {0.3 0.4} {0.4 0.4}

    # miller capacitors, bottom plates joined between them as vcmfb
    set xcap1 [expr {$xsense - 8.1}]
    set xcap2 [expr {$xsense + 8.1}]
    cmfb_device xcc1 $xcap1 $ycap sg13g2::cap_cmim w 14 l 14
    cmfb_device xcc2 $xcap2 $ycap sg13g2::cap_cmim w 14 l 14
    paint_box metal5 [expr {$xsense - 0.6}] [expr {$ycap + 5.0}] [expr {$xsense + 0.6}] [expr {$ycap + 7.6}]
    cmfb_via via4 $xsense 47.6 {0.4 0.4} {}
    cmfb_via via3 $xsense 47.6 {0.4 0.4} {}
    cmfb_via via3 $xcore 40.0 {} {0.4 0.4}
    paint_box metal4 [expr {$xcore - 0.2}] 39.8 [expr {$xcap1 - 7.1}] 40.2
    cmfb_via via4 [expr {$xcap1 - 7.3}] 40.0 {} {}

    foreach x [list [expr {$xsense - 3}] [expr {$xsense + 3}]] ytrack {48.2 48.9} {
        paint_box metal6 [expr {$x - 0.82}] [expr {$ycap + 6.0}] [expr {$x + 0.82}] [expr {$ystack + 0.84}]
        cmfb_via via5 $x $ystack {0.82 0.82} {}
        cmfb_via via4 $x $ystack {0.4 0.4} {0.4 0.4}
        cmfb_via via3 $x $ystack {0.4 0.4} {}
        cmfb_via via2 $x $ytrack {} {0.4 0.4}
    }

    # pins
    cmfb_pin pins outp metal3 [expr {$xsense - 3.2}] 48.0 [expr {$xsense - 2.8}] $height
    cmfb_pin pins outn metal3 [expr {$xsense + 2.8}] 48.7 [expr {$xsense + 3.2}] $height
    cmfb_pin pins vcm metal3 [expr {$xcore - 0.2}] 0 [expr {$xcore + 0.2}] 6.185
    cmfb_pin pins vcmfb metal3 [expr {$xsense - 0.2}] 47.4 [expr {$xsense + 0.2}] $height
    cmfb_pin pins vb metal3 [expr {$xcore - 4.8}] 0 [expr {$xcore - 4.4}] [expr {$ytailgate + 0.2}]
    cmfb_pin pins en_b metal3 [expr {$xsn2 + 1.28}] 0 [expr {$xsn2 + 1.68}] 7.8
    cmfb_pin pins pd_b metal3 0.6 0 1.0 [expr {$ypowerdown + 0.2}]
    cmfb_via via2 [expr {$xsn2 + 1.48}] 7.6 {} {}

    # magic writes rppd without the extension block, so the cell carries it as a mask hint
    property MASKHINTS_EXTBLOCK $extblock

    select top cell
    dict set pins bbox [list 0 0 $width $height]
    return $pins
}
