namespace eval layout {
    variable triode_length 0.3

    # placement pitches (um)
    variable gap 1.0
    variable track_pitch 0.6
    variable node_pitch 2.7
    variable node_margin 1.2
    variable edge_zone 4.2
    variable corridor_clearance 1.5

    # integrator nodes, kept on their own tracks and away from other wiring
    variable nodes {outp outn inp inn}
}

proc layout::gm_cell {} {
    variable triode_length
    set kinds [dict create \
        sw_load  {pmos 10 0.13 0} \
        load_f   {pmos 12 0.5 0} \
        load_c   {pmos 12 0.5 0} \
        pair     {nmos 6 0.3 0} \
        deg      [list nmos 6 $triode_length 0] \
        tail     {nmos 6 0.5 0} \
        nrl      {nmos 1.2 1 0} \
        nrl_tail {nmos 6 2 0} \
        sw_n     {nmos 1 0.13 0} \
        sw_p     {pmos 1 0.13 1} \
        inv_n    {nmos 0.5 0.13 0} \
        inv_p    {pmos 1 0.13 1}]

    set rows {}
    lappend rows [gm_mirror {{dummy sw_load} {sw_load a 4} {sw_load b 4} {dummy load_c}
                             {load_cp a 3} {load_fn b 2} {load_cn b 3} {load_fp a 2}
                             {load_cp b 3} {load_fn a 2} {load_cn a 3} {load_fp b 2}}]
    lappend rows [list \
        {{pair_p a 5} {pair_n b 5} {pair_n a 5} {pair_p b 5} {nrl_p a 1} {nrl_n b 1}} \
        {{nrl_p b 1} {nrl_n a 1} {pair_p b 5} {pair_n a 5} {pair_n b 5} {pair_p a 5}}]
    lappend rows [gm_mirror {{deg_1 a 4} {deg_2 b 4} {deg_3 a 4} {deg_4 b 4}
                             {deg_1 b 4} {deg_2 a 4} {deg_3 b 4} {deg_4 a 4}}]
    lappend rows [list \
        {{tail a 11} {tail b 11} {nrl_tail a 1}} \
        {{nrl_tail b 1} {tail b 11} {tail a 11}}]
    lappend rows [gm_misc_row]

    return [gm_draw gm_cell $kinds $rows]
}

proc layout::gm_mirror {left} {
    return [list $left [lreverse $left]]
}

proc layout::gm_misc_row {} {
    return {{{sw_n1 a 1} {sw_n3 a 1} {sw_n2 a 1} {inv_n - 1}}
            {{inv_p - 1} {sw_n2 b 1} {sw_n3 b 1} {sw_n1 b 1}}}
}

# drain, gate, source and kind of one device of a half
proc layout::gm_terminals {device half} {
    if {$half eq "a"} {
        set enable vdd
        set disable vss
    } else {
        set enable en_b
        set disable en_n
    }
    switch -- $device {
        sw_load  {return [list supply_$half $disable vdd sw_load]}
        load_fp  {return [list outp vcmfb supply_$half load_f]}
        load_fn  {return [list outn vcmfb supply_$half load_f]}
        load_cp  {return [list outp vcmfb supply_$half load_c]}
        load_cn  {return [list outn vcmfb supply_$half load_c]}
        pair_p   {return [list outn inp source_p_$half pair]}
        pair_n   {return [list outp inn source_n_$half pair]}
        deg_1    {return [list source_p_$half inp tail_$half deg]}
        deg_2    {return [list source_p_$half inn tail_$half deg]}
        deg_3    {return [list source_n_$half inn tail_$half deg]}
        deg_4    {return [list source_n_$half inp tail_$half deg]}
        tail     {return [list tail_$half gate_n_$half vss tail]}
        nrl_p    {return [list outn outp nrl_tail_$half nrl]}
        nrl_n    {return [list outp outn nrl_tail_$half nrl]}
        nrl_tail {return [list nrl_tail_$half gate_n_$half vss nrl_tail]}
        sw_n1    {return [list gate_n_$half $enable vb_n sw_n]}
        sw_n2    {return [list gate_n_$half $disable vb_n sw_p]}
        sw_n3    {return [list gate_n_$half $disable vss sw_n]}
        inv_p    {return [list en_n en_b vdd inv_p]}
        inv_n    {return [list en_n en_b vss inv_n]}
    }
    error "unknown device $device"
}

# strap directions of drain, gate and source; the cross-coupled load takes
# its gates up to the output channel, so that the outputs stay out of the
# input channel, and the supply switch beside the loads takes everything up
proc layout::gm_directions {device directions} {
    lassign $directions d g s
    switch -- $device {
        nrl_p - nrl_n {set g up}
        sw_load {set d up}
    }
    return [list $d $g $s]
}

# geometry of one generator instance, relative to its bounding box; the
# gate contacts are drawn on the strap side only
proc layout::gm_shape {kind nf gate} {
    lassign $kind type w l guard
    set pitch [expr {$l + 0.38}]
    set active [expr {$nf * $pitch + 0.3}]
    if {$guard} {
        set ax 0.82
        set ay 1.05
        set height [expr {$w + 2.1}]
        set edge 0.0
    } elseif {$type eq "pmos"} {
        set ax 0.31
        set ay [expr {$gate eq "up" ? 0.31 : 0.37}]
        set height [expr {$w + 0.68}]
        set edge 0.31
    } else {
        set ax 0.0
        set ay [expr {$gate eq "up" ? 0.18 : 0.37}]
        set height [expr {$w + 0.55}]
        set edge 0.0
    }
    set width [expr {$active + 2 * $ax}]
    return [dict create type $type w $w l $l guard $guard nf $nf pitch $pitch gate $gate \
        ax $ax ay $ay width $width height $height edge $edge active $active]
}

# drawing primitives, um
proc layout::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc layout::pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layout::via2_at {x y {tall 0.15}} {
    rect m2 [expr {$x - 0.15}] [expr {$y - $tall}] [expr {$x + 0.15}] [expr {$y + $tall}]
    pad m3 $x $y 0.15
    pad via2 $x $y 0.1
}

proc layout::via3_at {x y {tall 0.25}} {
    rect m3 [expr {$x - 0.15}] [expr {$y - $tall}] [expr {$x + 0.15}] [expr {$y + $tall}]
    rect m4 [expr {$x - 0.15}] [expr {$y - $tall}] [expr {$x + 0.15}] [expr {$y + $tall}]
    pad via3 $x $y 0.1
}

proc layout::via4_at {x y {tall 0.25}} {
    rect m4 [expr {$x - 0.15}] [expr {$y - $tall}] [expr {$x + 0.15}] [expr {$y + $tall}]
    rect m5 [expr {$x - 0.15}] [expr {$y - $tall}] [expr {$x + 0.15}] [expr {$y + $tall}]
    pad via4 $x $y 0.1
}

proc layout::via1_at {x y} {
    pad m1 $x $y 0.15
    pad m2 $x $y 0.19
    pad via1 $x $y 0.1
}

proc layout::stack_at {x y {wide 0.19} {tall 0.19}} {
    pad m1 $x $y 0.15
    rect m2 [expr {$x - $wide}] [expr {$y - $tall}] [expr {$x + $wide}] [expr {$y + $tall}]
    pad m3 $x $y 0.15
    pad via1 $x $y 0.1
    pad via2 $x $y 0.1
}

proc layout::vline {layer x y1 y2 half} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc layout::hline {layer y x1 x2 half} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# substrate and well ties as strips, after the kit's subconn_draw
proc layout::tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
}

proc layout::gm_place {name kind nf gate x y {drain_via 100} {source_via 100}} {
    lassign $kind type w l guard
    box values 0 0 0 0
    if {$guard} {
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 conn_gates 1
    } else {
        set contacts [expr {$gate eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 viagate 0 conn_gates 1 \
            viadrn $drain_via viasrc $source_via {*}$contacts
    }
    select cell $name
    move to [snap $x] [snap $y]
    select clear
}

proc layout::gm_dummy {prefix index kind side directions} {
    set shape [gm_shape $kind 1 [lindex $directions 1]]
    dict set shape kind $kind
    dict set shape nets {}
    dict set shape name "x${prefix}_dummy_$index"
    dict set shape dummy 1
    dict set shape side $side
    dict set shape directions $directions
    return $shape
}

# a row is a list of units: device, half and finger count, or a dummy of a
# kind; the two sides are placed outward from the corridor
proc layout::gm_layout_row {prefix row kinds dummy corridor_left corridor_right gap directions} {
    lassign $row left right
    set units {}
    set index 0
    foreach side {left right} list [list $left $right] {
        set sideunits {}
        foreach entry $list {
            lassign $entry device half nf
            if {$device eq "dummy"} {
                lappend sideunits [gm_dummy $prefix [incr index] [dict get $kinds $half] $side $directions]
                continue
            }
            lassign [gm_terminals $device $half] d g s kind
            set unit_directions [gm_directions $device $directions]
            set shape [gm_shape [dict get $kinds $kind] $nf [lindex $unit_directions 1]]
            dict set shape kind [dict get $kinds $kind]
            dict set shape nets [list $d $g $s]
            dict set shape name "x${prefix}_${device}_[string map {- c} $half]_[incr index]"
            dict set shape dummy 0
            dict set shape side $side
            dict set shape directions $unit_directions
            lappend sideunits $shape
        }
        if {$dummy} {
            set first [lindex $sideunits [expr {$side eq "left" ? 0 : "end"}]]
            set shape [gm_dummy $prefix [incr index] [dict get $first kind] $side $directions]
            if {$side eq "left"} {
                set sideunits [linsert $sideunits 0 $shape]
            } else {
                lappend sideunits $shape
            }
        }

        # x from the corridor outward
        if {$side eq "left"} {
            set cursor $corridor_left
            set placed {}
            foreach unit [lreverse $sideunits] {
                set span [expr {[dict get $unit width] - 2 * [dict get $unit edge]}]
                set x0 [expr {$cursor - $span - [dict get $unit edge]}]
                dict set unit x0 $x0
                lappend placed $unit
                set cursor [expr {$cursor - $span - $gap}]
            }
            set sideunits [lreverse $placed]
        } else {
            set cursor $corridor_right
            set placed {}
            foreach unit $sideunits {
                set span [expr {[dict get $unit width] - 2 * [dict get $unit edge]}]
                dict set unit x0 [expr {$cursor - [dict get $unit edge]}]
                lappend placed $unit
                set cursor [expr {$cursor + $span + $gap}]
            }
            set sideunits $placed
        }
        set units [concat $units $sideunits]
    }
    return $units
}

proc layout::gm_side_width {row kinds dummy gap} {
    set widest 0
    foreach list $row outer {0 end} {
        set total 0
        set count 0
        foreach entry $list {
            lassign $entry device half nf
            if {$device eq "dummy"} {
                set kind [dict get $kinds $half]
                set nf 1
            } else {
                set kind [dict get $kinds [lindex [gm_terminals $device $half] 3]]
            }
            set shape [gm_shape $kind $nf up]
            set total [expr {$total + [dict get $shape width] - 2 * [dict get $shape edge]}]
            incr count
        }
        if {$dummy} {
            lassign [lindex $list $outer] device half
            set kind [dict get $kinds [lindex [gm_terminals $device $half] 3]]
            set shape [gm_shape $kind 1 up]
            set total [expr {$total + [dict get $shape width] - 2 * [dict get $shape edge]}]
            incr count
        }
        set total [expr {$total + ($count - 1) * $gap}]
        if {$total > $widest} {set widest $total}
    }
    return $widest
}

# nets and strap directions of the even and odd columns; with an even
# finger count the drain takes the inner columns, which halves its
# diffusion and keeps it off the unit's ends, and with an odd count the
# right side mirrors the left
proc layout::gm_columns {unit} {
    lassign [dict get $unit nets] d g s
    lassign [dict get $unit directions] ddir gdir sdir
    if {[dict get $unit nf] % 2 == 0 || [dict get $unit side] eq "right"} {
        return [list $s $sdir $d $ddir]
    }
    return [list $d $ddir $s $sdir]
}

# straps of one unit as {net x y direction what reach guard}, y from the
# row's bottom; gate stacks sit in the gap on the corridor side
proc layout::gm_straps {unit row_height gap} {
    if {[dict get $unit dummy]} {return {}}
    lassign [dict get $unit nets] d g s
    lassign [gm_columns $unit] even_net even_dir odd_net odd_dir
    set x0 [dict get $unit x0]
    set y0 [snap [expr {($row_height - [dict get $unit height]) / 2.0}]]
    set ax [dict get $unit ax]
    set ay [dict get $unit ay]
    set w [dict get $unit w]
    set nf [dict get $unit nf]
    set pitch [dict get $unit pitch]
    set straps {}

    # source and drain columns
    set low [expr {$y0 + $ay + 0.3}]
    set high [expr {$y0 + $ay + $w - 0.3}]
    if {$high < $low} {
        set low [expr {$y0 + $ay + $w / 2.0}]
        set high $low
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $ax + 0.15 + $k * $pitch}]
        if {$k % 2 == 0} {
            set net $even_net
            set dir $even_dir
        } else {
            set net $odd_net
            set dir $odd_dir
        }
        set y [expr {$dir eq "up" ? $high : $low}]
        lappend straps [list $net $x $y $dir column {} [dict get $unit guard]]
    }

    # gate
    set first [expr {$x0 + $ax + 0.15}]
    set last [expr {$first + $nf * $pitch}]
    set edge [dict get $unit edge]
    if {[dict get $unit side] eq "left"} {
        set xg [expr {$x0 + [dict get $unit width] - $edge + $gap / 2.0}]
        set reach $first
    } else {
        set xg [expr {$x0 + $edge - $gap / 2.0}]
        set reach $last
    }
    set top [expr {$y0 + $ay + $w + 0.22}]
    set bottom [expr {$y0 + $ay - 0.22}]
    if {[dict get $unit guard]} {
        lappend straps [list $g $xg $bottom down guardgate $reach]
        set xr [expr {$x0 + $ax + [dict get $unit active] + 0.41}]
        lappend straps [list vdd $xr [expr {$y0 + $ay + $w / 2.0}] up ring]
        lappend straps [list {} $first $top {} topgate $last]
    } elseif {[dict get $unit gate] eq "up"} {
        lappend straps [list $g $xg $top up gate $reach]
    } else {
        lappend straps [list $g $xg $bottom down gate $reach]
    }
    return $straps
}

# key of the channel track that a strap leaves for
proc layout::gm_track {net dir} {
    variable nodes
    if {$net in $nodes} {return mid,$net}
    return [expr {$dir eq "up" ? "low" : "high"}],$net
}

proc layout::gm_draw {cell kinds rows {pair_gap 1.6}} {
    variable gap
    variable track_pitch
    variable node_pitch
    variable node_margin
    variable edge_zone
    variable corridor_clearance
    variable nodes

    set saved_units [units]
    units microns
    set caller [cellname list self]
    cellname create $cell
    load $cell
    box 0 0 0 0

    # rows from the top: loads with the supply switch, pair, triode, tail,
    # switches
    set names {p1 n1 n2 n3 n4}
    set directions {
        p1 {down up up}
        n1 {up down down}
        n2 {up up down}
        n3 {up down down}
        n4 {up down down}
    }
    set has_dummy {p1 0 n1 1 n2 1 n3 1 n4 0}

    # the pair's gate straps run down through the input channel, so its
    # units stand further apart
    set gaps [dict create p1 $gap n1 $pair_gap n2 $gap n3 $gap n4 $gap]

    # corridor lines, x from the centre; lines that share an x never
    # overlap in y
    set slots {
        inp -4.0 vb_n -4.0 outp -2.0 nrl_tail_a -2.0 vcmfb 0.0
        outn 2.0 nrl_tail_b 2.0 inn 4.0 en_b 4.0
    }
    set half_corridor 4.1

    set side 0
    foreach name $names row $rows {
        set width [gm_side_width $row $kinds [dict get $has_dummy $name] [dict get $gaps $name]]
        if {$width > $side} {set side $width}
    }
    set cx [snap [expr {$edge_zone + $side + $corridor_clearance + $half_corridor}]]
    set cell_width [expr {2 * $cx}]
    set corridor_left [expr {$cx - $half_corridor - $corridor_clearance}]
    set corridor_right [expr {$cx + $half_corridor + $corridor_clearance}]

    # the long supply and bias lines keep to the edges, outside the jumpers
    set line_x [dict create vss 0.5 en_n [expr {$cell_width - 1.1}] vdd [expr {$cell_width - 0.5}]]
    dict for {net offset} $slots {dict set line_x $net [expr {$cx + $offset}]}

    # x placement and straps of every row
    foreach name $names row $rows {
        set row_gap [dict get $gaps $name]
        set units [gm_layout_row $name $row $kinds [dict get $has_dummy $name] \
            $corridor_left $corridor_right $row_gap [dict get $directions $name]]
        set height 0
        foreach unit $units {
            if {[dict get $unit height] > $height} {set height [dict get $unit height]}
        }
        set row_units($name) $units
        set row_height($name) $height
        set row_straps($name) {}
        foreach unit $units {
            foreach strap [gm_straps $unit $height $row_gap] {
                lappend row_straps($name) $strap
            }
        }
    }

    # channels between rows, named after the row above; one track per net
    set channels {top p1 n1 n2 n3 n4 bottom}
    set taps {top n p1 none n1 p n2 p n3 p n4 none}
    set tap_side {top low n1 high n2 high n3 high}
    for {set i 0} {$i < [llength $channels] - 1} {incr i} {
        set upper [lindex $channels $i]
        set lower [lindex $channels [expr {$i + 1}]]
        set low {}
        set high {}
        if {$lower ne "bottom"} {
            foreach strap $row_straps($lower) {
                if {[lindex $strap 3] eq "up"} {lappend low [lindex $strap 0]}
            }
        }
        if {$upper ne "top"} {
            foreach strap $row_straps($upper) {
                if {[lindex $strap 3] eq "down"} {lappend high [lindex $strap 0]}
            }
        }

        # the rails take vdd at the top and vss at the bottom
        if {$upper eq "top"} {set low [lsearch -all -inline -not -exact $low vdd]}
        if {$upper eq "n4"} {set high [lsearch -all -inline -not -exact $high vss]}

        # a node takes one track, next to the row below; other nets reached
        # from both rows get one track on each side, joined in the edge zones
        set channel_low($upper) [lsort -unique [lmap net $low {expr {$net in $nodes ? [continue] : $net}}]]
        set channel_mid($upper) [lmap net $nodes {expr {$net in $low || $net in $high ? $net : [continue]}}]
        set channel_high($upper) [lsort -unique [lmap net $high {expr {$net in $nodes ? [continue] : $net}}]]
    }

    # y placement from the bottom rail upward; nodes get wider spacing
    set rail 1.0
    set y $rail
    foreach upper [lreverse [lrange $channels 0 end-1]] {
        set items {}
        foreach kind {mid low high} {
            foreach net [set channel_$kind\($upper\)] {lappend items [list $kind $net]}
        }
        set tap [dict get $taps $upper]
        if {$tap ne "none"} {
            if {[dict get $tap_side $upper] eq "low"} {
                set items [linsert $items 0 {tap {}}]
            } else {
                lappend items {tap {}}
            }
        }
        set cursor $y
        set previous {edge {}}
        set tracks [dict create]
        foreach item [concat $items [list {edge {}}]] {
            set kinds_here [list [lindex $previous 0] [lindex $item 0]]
            set node [expr {[lindex $previous 1] in $nodes || [lindex $item 1] in $nodes}]
            if {$kinds_here eq {edge edge}} {
                set step 1.0
            } elseif {"tap" in $kinds_here} {
                set step [expr {"edge" in $kinds_here ? 1.0 : ($node ? $node_pitch : 0.9)}]
            } elseif {"edge" in $kinds_here} {
                set step [expr {$node ? $node_margin : 0.9}]
            } elseif {$node} {
                set step $node_pitch
            } else {
                # a landing of metal 4 is taller than a strap end
                set step [expr {[lindex $previous 0] ne [lindex $item 0] ? 0.7 : $track_pitch}]
            }
            set cursor [expr {$cursor + $step}]
            lassign $item kind net
            if {$kind eq "tap"} {
                set tap_y($upper) $cursor
            } elseif {$kind ne "edge"} {
                dict set tracks $kind,$net $cursor
            }
            set previous $item
        }
        set channel_tracks($upper) $tracks
        if {$upper eq "top"} {
            set y [expr {$cursor - 0.4 + $rail}]
        } else {
            set row_y($upper) $cursor
            set y [expr {$cursor + $row_height($upper)}]
        }
    }
    set cell_height $y

    set vdd_y [expr {$cell_height - $rail / 2.0}]
    set vss_y [expr {$rail / 2.0}]
    set top_pins {inp outp vcmfb outn inn}
    set bottom_pins {vb_n en_b}

    # corridor lines run from their lowest to their highest end
    set line_ends [dict create]
    foreach upper [array names channel_tracks] {
        dict for {key ty} $channel_tracks($upper) {
            set net [lindex [split $key ,] 1]
            if {[dict exists $line_x $net]} {dict lappend line_ends $net $ty}
        }
    }
    dict lappend line_ends vdd $vdd_y
    dict lappend line_ends vss $vss_y
    foreach net $top_pins {dict lappend line_ends $net $cell_height}
    foreach net $bottom_pins {dict lappend line_ends $net 0}

    # ties under the rails
    rect nwell 0 $row_y(p1) $cell_width $cell_height
    tap_strip n 0.5 [expr {$cell_width - 0.5}] $vdd_y
    tap_strip p 0.5 [expr {$cell_width - 0.5}] $vss_y
    rect m2 0 [expr {$cell_height - $rail}] $cell_width $cell_height
    rect m2 0 0 $cell_width $rail
    for {set x 1.0} {$x < $cell_width - 0.9} {set x [expr {$x + 2.0}]} {
        via1_at $x $vdd_y
        via1_at $x $vss_y
    }

    # ties in the channels
    foreach upper [array names tap_y] {
        set kind [dict get $taps $upper]
        tap_strip $kind 0.5 [expr {$cell_width - 0.5}] $tap_y($upper)
    }

    # supply buses in the edge zones; they also take the dummies
    set bus_left 0.8
    set bus_right [expr {$cell_width - 0.8}]
    set vss_top [expr {$row_y(n1) + $row_height(n1) / 2.0 + 0.4}]
    set vdd_bottom [expr {$row_y(p1) + $row_height(p1) / 2.0 - 0.4}]
    foreach x [list $bus_left $bus_right] {
        vline m1 $x 0.2 $vss_top 0.3
        vline m1 $x $vdd_bottom [expr {$cell_height - 0.2}] 0.3
    }

    # devices
    foreach name $names {
        set base $row_y($name)
        foreach unit $row_units($name) {
            set y0 [snap [expr {$base + ($row_height($name) - [dict get $unit height]) / 2.0}]]
            set x0 [dict get $unit x0]

            # a third of each wide column gets a via, at the end its strap
            # leaves from, to keep drain and source metal 2 apart
            set drain_via 100
            set source_via 100
            if {[dict get $unit w] >= 2 && ![dict get $unit dummy]} {
                lassign [gm_columns $unit] even_net even_dir odd_net odd_dir
                set drain_via [dict get {up -30 down +30} $even_dir]
                set source_via [dict get {up -30 down +30} $odd_dir]
            }
            gm_place [dict get $unit name] [dict get $unit kind] [dict get $unit nf] \
                [dict get $unit gate] $x0 $y0 $drain_via $source_via
            if {[dict get $unit dummy]} {
                set ax [dict get $unit ax]
                set ay [dict get $unit ay]
                set x1 [expr {$x0 + $ax}]
                set x2 [expr {$x1 + [dict get $unit active]}]
                set y1 [expr {$y0 + $ay - 0.3}]
                set y2 [expr {$y0 + $ay + [dict get $unit w] + 0.3}]
                rect m1 $x1 $y1 $x2 $y2
                set ym [expr {($y1 + $y2) / 2.0}]
                set units_here $row_units($name)
                set outer [expr {[dict get $unit side] eq "left" ? [lindex $units_here 0] : [lindex $units_here end]}]
                if {[dict get $outer name] ne [dict get $unit name]} {
                    # a dummy between two groups ties to the rail above it
                    set x_tie [expr {$x1 + 0.15}]
                    set y_tie [expr {$y2 - 0.6}]
                    via2_at $x_tie $y_tie 0.25
                    vline m3 $x_tie $y_tie $vdd_y 0.1
                    via2_at $x_tie $vdd_y
                } elseif {[dict get $unit side] eq "left"} {
                    hline m1 $ym $bus_left $x1 0.4
                } else {
                    hline m1 $ym $x2 $bus_right 0.4
                }
            }
        }
    }

    # straps to the tracks: from the row below on metal 3, from the row
    # above on metal 4, or on metal 5 to a node, whose tracks are metal 4;
    # no strap then meets a strap or landing of another net
    set track_span [dict create]
    foreach name $names {
        set base $row_y($name)
        set above [lindex $channels [expr {[lsearch $channels $name] - 1}]]
        foreach strap $row_straps($name) {
            set tall 0.25
            lassign $strap net x yrel dir what reach guard
            if {$guard eq "1"} {set tall 0.15}
            set y [expr {$base + $yrel}]
            if {$what eq "topgate"} {
                hline m2 $y [expr {$x - 0.1}] [expr {$reach + 0.1}] 0.145
                continue
            }
            if {$dir eq "up"} {
                if {$above eq "top" && $net eq "vdd"} {
                    set ty $vdd_y
                } else {
                    set key [gm_track $net up]
                    set ty [dict get $channel_tracks($above) $key]
                    dict lappend track_span $above,$key $x
                }
            } else {
                if {$name eq "n4" && $net eq "vss"} {
                    set ty $vss_y
                } else {
                    set key [gm_track $net down]
                    set ty [dict get $channel_tracks($name) $key]
                    dict lappend track_span $name,$key $x
                }
            }
            switch -- $what {
                column {
                    via2_at $x $y $tall
                }
                gate {
                    stack_at $x $y
                    hline m1 $y $x $reach 0.08
                }
                guardgate {
                    via2_at $x $y
                    hline m2 $y $x $reach 0.145
                }
                ring {
                    stack_at $x $y 0.15 0.25
                }
            }
            if {$dir eq "up"} {
                vline m3 $x $y $ty 0.1
                if {$net in $nodes} {via3_at $x $ty 0.15} else {via2_at $x $ty}
            } elseif {$net in $nodes} {
                via3_at $x $y
                via4_at $x $y
                vline m5 $x $y $ty 0.1
                via4_at $x $ty 0.15
            } else {
                via3_at $x $y
                vline m4 $x $y $ty 0.1
                via2_at $x $ty
                via3_at $x $ty
            }
        }
    }

    # jumpers in the edge zones join the two tracks of a net that has no
    # corridor line
    foreach upper [array names channel_tracks] {
        set tracks $channel_tracks($upper)
        set slot 0
        foreach net $channel_low($upper) {
            if {[dict exists $line_x $net] || $net ni $channel_high($upper)} continue
            set x_left [expr {1.7 + $slot * $track_pitch}]
            set x_right [expr {$cell_width - 1.7 - $slot * $track_pitch}]
            incr slot
            foreach half {low high} {
                set ty [dict get $tracks $half,$net]
                dict lappend track_span $upper,$half,$net $x_left $x_right
                via2_at $x_left $ty
                via2_at $x_right $ty
            }
            foreach x [list $x_left $x_right] {
                vline m3 $x [dict get $tracks low,$net] [dict get $tracks high,$net] 0.1
            }
        }
    }

    # corridor lines
    foreach upper [array names channel_tracks] {
        dict for {key ty} $channel_tracks($upper) {
            set net [lindex [split $key ,] 1]
            if {![dict exists $line_x $net]} continue
            set x [dict get $line_x $net]
            dict lappend track_span $upper,$key $x
            if {$net in $nodes} {via4_at $x $ty 0.15} else {via2_at $x $ty}
        }
    }
    via2_at [dict get $line_x vdd] $vdd_y
    via2_at [dict get $line_x vss] $vss_y
    set pins [dict create]
    dict for {net ends} $line_ends {
        set x [dict get $line_x $net]
        set y1 [tcl::mathfunc::min {*}$ends]
        set y2 [tcl::mathfunc::max {*}$ends]
        if {$net ni $top_pins && $net ni $bottom_pins} {
            set y1 [expr {$y1 - 0.15}]
            set y2 [expr {$y2 + 0.15}]
        }
        if {$net in $nodes} {
            # nodes rise on metal 5 and step down to their metal 3 pins at the edge
            set y_via [expr {$y2 - 0.35}]
            vline m5 $x $y1 $y_via 0.1
            via4_at $x $y_via
            via3_at $x $y_via
            set y1 [expr {$y2 - 0.6}]
        }
        vline m3 $x $y1 $y2 0.1
        dict set pins $net [list metal3 [snap [expr {$x - 0.1}]] [snap $y1] [snap [expr {$x + 0.1}]] [snap $y2]]
    }

    # tracks, as far as their straps reach; vss tracks also tie to the buses
    foreach upper [array names channel_tracks] {
        dict for {key ty} $channel_tracks($upper) {
            set xs [dict get $track_span $upper,$key]
            set net [lindex [split $key ,] 1]
            if {$net eq "vss" && [string index $upper 0] eq "n"} {
                lappend xs $bus_left $bus_right
                via1_at $bus_left $ty
                via1_at $bus_right $ty
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            hline [expr {$net in $nodes ? "m4" : "m2"}] $ty $x1 $x2 0.15
        }
    }

    # ports
    set order {vdd vss inp inn outp outn vcmfb vb_n en_b}
    dict set pins vdd [list metal2 0 [snap [expr {$cell_height - $rail}]] [snap $cell_width] [snap $cell_height]]
    dict set pins vss [list metal2 0 0 [snap $cell_width] $rail]
    set index 0
    foreach net $order {
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        if {$net in $top_pins} {
            set y1 [expr {$y2 - 0.5}]
        } elseif {$net in $bottom_pins} {
            set y2 [expr {$y1 + 0.5}]
        }
        box values $x1 $y1 $x2 $y2
        label $net c $layer
        select area label
        port make [incr index]
        select clear
    }
    set result [dict create]
    foreach net $order {dict set result $net [dict get $pins $net]}
    dict set result bbox [list 0 0 [snap $cell_width] [snap $cell_height]]

    if {$caller ne "" && $caller ne "(UNNAMED)" && $caller ne $cell} {
        load $caller
    }
    units {*}$saved_units
    return $result
}
