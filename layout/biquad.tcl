set here [file dirname [info script]]
foreach block {common gm_cell gm_in cmfb cap_bank} {
    source [file join $here $block.tcl]
}

namespace eval layout {
    variable block_gap 3.0
    variable output build/layout/biquad.gds
}

proc layout::place {cell instance x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $instance
    select clear
}

proc layout::label_port {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# centre x of a pin of a placed block
proc layout::pin_x {pins block x0 name} {
    lassign [dict get $pins $block $name] layer x1 y1 x2 y2
    return [expr {$x0 + ($x1 + $x2) / 2.0}]
}

proc layout::pin_top {pins block y0 name} {
    return [expr {$y0 + [lindex [dict get $pins $block $name] 4]}]
}

proc layout::biquad {} {
    variable block_gap
    set pins [dict create]
    foreach block {gm_cell gm_in cmfb cap_bank} {
        dict set pins $block [$block]
    }
    units microns
    cellname create biquad
    load biquad
    box values 0 0 0 0

    # gm row: cmfb a, gm_in, gm4, gm3, cmfb b, centred under the two banks
    set row {xcm_a cmfb xgm1 gm_in xgm4 gm_cell xgm3 gm_cell xcm_b cmfb}
    set row_width [expr {-$block_gap}]
    foreach {instance block} $row {
        set row_width [expr {$row_width + [lindex [dict get $pins $block bbox] 2] + $block_gap}]
    }
    set bank_width [lindex [dict get $pins cap_bank bbox] 2]
    set banks_width [expr {2 * $bank_width + $block_gap}]
    set width [expr {max($row_width, $banks_width)}]
    set x [expr {($width - $row_width) / 2.0}]
    set row_top 0.0
    foreach {instance block} $row {
        place $block $instance $x 0
        set left($instance) $x
        set cell($instance) $block
        set x [expr {$x + [lindex [dict get $pins $block bbox] 2] + $block_gap}]
        set row_top [expr {max($row_top, [lindex [dict get $pins $block bbox] 3])}]
    }

    # integrator buses on metal4 above the row, then the bit lines on metal2, then the banks
    set bus_names {in_p in_n vcmfb_a outp outn bp bn vcmfb_b}
    set y [expr {$row_top + 2.5}]
    foreach name $bus_names {
        set bus($name) $y
        set y [expr {$y + 1.5}]
    }
    set bit_y [expr {$y + 1.0}]
    foreach bit {b5 b4 b3 b2 b1 b0} {
        set line($bit) $bit_y
        set bit_y [expr {$bit_y + 1.0}]
    }
    set bank_y [expr {$bit_y + 2.0}]
    set bank_left(xbank_a) [expr {($width - $banks_width) / 2.0}]
    set bank_left(xbank_b) [expr {$bank_left(xbank_a) + $bank_width + $block_gap}]
    foreach instance {xbank_a xbank_b} {
        place cap_bank $instance $bank_left($instance) $bank_y
    }

    # which bus each top pin of the row joins; gm4 takes node b crossed
    set joins {
        xcm_a {outp outp outn outn vcmfb vcmfb_a}
        xgm1 {inp in_p inn in_n outp outp outn outn vcmfb vcmfb_a}
        xgm4 {inp bn inn bp outp outp outn outn vcmfb vcmfb_a}
        xgm3 {inp outp inn outn outp bp outn bn vcmfb vcmfb_b}
        xcm_b {outp bp outn bn vcmfb vcmfb_b}
    }
    set span [dict create]
    foreach {instance pairs} $joins {
        set block $cell($instance)
        foreach {pin net} $pairs {
            set px [pin_x $pins $block $left($instance) $pin]
            set top [pin_top $pins $block 0 $pin]
            paint_box metal3 [expr {$px - 0.1}] [expr {$top - 0.1}] [expr {$px + 0.1}] [expr {$bus($net) + 0.2}]
            via 3 $px $bus($net)
            dict lappend span $net $px
        }
    }

    # bank nodes drop from their metal4 pins to the buses on metal3
    foreach {instance p n} {xbank_a outp outn xbank_b bp bn} {
        foreach pin {p n} net [list $p $n] {
            set px [pin_x $pins cap_bank $bank_left($instance) $pin]
            paint_box metal4 [expr {$px - 0.3}] [expr {$bank_y - 1.2}] [expr {$px + 0.3}] [expr {$bank_y + 0.5}]
            via 3 $px [expr {$bank_y - 0.9}]
            paint_box metal3 [expr {$px - 0.1}] [expr {$bus($net) - 0.2}] [expr {$px + 0.1}] [expr {$bank_y - 0.9}]
            via 3 $px $bus($net)
            dict lappend span $net $px
        }
    }

    # buses, each as long as its taps; the input pair and node a also reach the left edge as ports
    foreach name $bus_names {
        set taps [dict get $span $name]
        set from [tcl::mathfunc::min {*}$taps]
        set to [tcl::mathfunc::max {*}$taps]
        if {$name in {in_p in_n outp outn}} {
            set from 0.0
        }
        paint_box metal4 [expr {$from - 0.2}] [expr {$bus($name) - 0.25}] [expr {$to + 0.2}] [expr {$bus($name) + 0.25}]
    }
    label_port inp metal4 0 [expr {$bus(in_p) - 0.25}] 1.0 [expr {$bus(in_p) + 0.25}]
    label_port inn metal4 0 [expr {$bus(in_n) - 0.25}] 1.0 [expr {$bus(in_n) + 0.25}]
    label_port outp metal4 0 [expr {$bus(outp) - 0.25}] 1.0 [expr {$bus(outp) + 0.25}]
    label_port outn metal4 0 [expr {$bus(outn) - 0.25}] 1.0 [expr {$bus(outn) + 0.25}]

    # bit lines from the left edge to both banks
    set reach 0.0
    foreach instance {xbank_a xbank_b} {
        foreach bit {b5 b4 b3 b2 b1 b0} {
            set px [pin_x $pins cap_bank $bank_left($instance) $bit]
            paint_box metal3 [expr {$px - 0.15}] [expr {$line($bit) - 0.2}] [expr {$px + 0.15}] [expr {$bank_y + 0.5}]
            via 2 $px $line($bit)
            set reach [expr {max($reach, $px)}]
        }
    }
    foreach bit {b5 b4 b3 b2 b1 b0} {
        paint_box metal2 0 [expr {$line($bit) - 0.2}] [expr {$reach + 0.2}] [expr {$line($bit) + 0.2}]
        label_port $bit metal2 0 [expr {$line($bit) - 0.2}] 1.0 [expr {$line($bit) + 0.2}]
    }

    # bias lines on metal4 below the row
    set bias_y -2.5
    foreach name {vb_n vb_cm vcm en_b pd_b} {
        set bias($name) $bias_y
        set bias_y [expr {$bias_y - 1.5}]
    }
    set bias_pins {
        xcm_a {vb vb_cm vcm vcm en_b en_b pd_b pd_b}
        xgm1 {vb_n vb_n en_b en_b}
        xgm4 {vb_n vb_n en_b en_b}
        xgm3 {vb_n vb_n en_b en_b}
        xcm_b {vb vb_cm vcm vcm en_b en_b pd_b pd_b}
    }
    set reach 0.0
    foreach {instance pairs} $bias_pins {
        foreach {pin net} $pairs {
            set px [pin_x $pins $cell($instance) $left($instance) $pin]
            paint_box metal3 [expr {$px - 0.1}] [expr {$bias($net) - 0.2}] [expr {$px + 0.1}] 0.5
            via 3 $px $bias($net)
            set reach [expr {max($reach, $px)}]
        }
    }
    foreach name {vb_n vb_cm vcm en_b pd_b} {
        paint_box metal4 0 [expr {$bias($name) - 0.25}] [expr {$reach + 0.2}] [expr {$bias($name) + 0.25}]
        label_port $name metal4 0 [expr {$bias($name) - 0.25}] 1.0 [expr {$bias($name) + 0.25}]
    }

    # supplies: vss along the bottom of the row, vdd just above it, both up the left side to the banks
    paint_box metal2 0 0 $width 1.0
    set vdd_y [expr {$row_top + 0.6}]
    paint_box metal2 0 $vdd_y $width [expr {$vdd_y + 0.6}]
    foreach {instance block} $row {
        lassign [dict get $pins $block vdd] layer x1 y1 x2 y2
        set x0 $left($instance)
        paint_box metal2 [expr {$x0 + $x1}] $y1 [expr {$x0 + $x1 + 1.0}] [expr {$vdd_y + 0.6}]
        paint_box metal2 [expr {$x0 + $x2 - 1.0}] $y1 [expr {$x0 + $x2}] [expr {$vdd_y + 0.6}]
    }
    lassign [dict get $pins cap_bank vss] layer x1 vss_low x2 vss_high
    lassign [dict get $pins cap_bank vdd] layer x1 vdd_low x2 vdd_high
    set bank_right [expr {$bank_left(xbank_b) + $bank_width}]
    paint_box metal2 -4.5 [expr {$bank_y + $vss_low}] $bank_right [expr {$bank_y + $vss_high}]
    paint_box metal2 -2.0 [expr {$bank_y + $vdd_low}] $bank_right [expr {$bank_y + $vdd_high}]
    paint_box metal2 -4.5 0 0 1.0
    paint_box metal2 -2.0 $vdd_y 0 [expr {$vdd_y + 0.6}]
    paint_box metal3 -4.5 0 -3.5 [expr {$bank_y + $vss_high}]
    paint_box metal3 -2.0 $vdd_y -1.0 [expr {$bank_y + $vdd_high}]
    foreach y [list 0.5 [expr {$bank_y + ($vss_low + $vss_high) / 2.0}]] {
        via 2 -4.0 $y
    }
    foreach y [list [expr {$vdd_y + 0.3}] [expr {$bank_y + ($vdd_low + $vdd_high) / 2.0}]] {
        via 2 -1.5 $y
    }
    label_port vss metal2 1.0 0 2.0 1.0
    label_port vdd metal2 1.0 $vdd_y 2.0 [expr {$vdd_y + 0.6}]
    return $pins
}

layout::biquad
file mkdir [file dirname $layout::output]
gds write $layout::output
quit -noprompt
