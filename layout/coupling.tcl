# The input coupling: two cap_cmim and two rppd to vcm, mirrored about the block's vertical axis.
# The caps sit left and right with their top plates (TopMetal1) as the inputs; the two resistors run between them,
# their vcm ends joined on the axis and their other ends stacked up to the bottom plates (metal5), which are the
# outputs. A substrate tap under the resistors is vss.
source [file join [file dirname [info script]] common.tcl]

namespace eval layout {
    variable output build/layout/coupling.gds
    # block axis and the plan, um
    variable cp_axis 36.0
    variable cp_cap_side 30.0
    variable cp_cap_gap 7.0
    variable cp_res_x 1.0
    variable cp_res_length 20.0
}

# a rectangle and its mirror about the axis
proc layout::cp_pair {layer x1 y1 x2 y2} {
    variable cp_axis
    mirror_box $cp_axis $layer $x1 $y1 $x2 $y2
}

proc layout::cp_via_pair {n x y} {
    variable cp_axis
    via $n $x $y
    via $n [expr {2 * $cp_axis - $x}] $y
}

proc layout::coupling {} {
    variable cp_axis
    variable cp_cap_side
    variable cp_cap_gap
    variable cp_res_x
    variable cp_res_length

    cellname create coupling
    load coupling
    units microns
    box values 0 0 0 0

    # caps: metal5 bottom plate 0.6 beyond the MIM on every side
    set plate [expr {$cp_cap_side + 1.2}]
    set y_cap [expr {2.0 + $plate / 2.0}]
    set x_cap [expr {$cp_axis - $cp_cap_gap / 2.0 - $plate / 2.0}]
    set inner [expr {$cp_axis - $cp_cap_gap / 2.0}]
    centred_device xc1 $x_cap $y_cap 0 sg13g2::cap_cmim w $cp_cap_side l $cp_cap_side
    centred_device xc2 [expr {2 * $cp_axis - $x_cap}] $y_cap 1 sg13g2::cap_cmim w $cp_cap_side l $cp_cap_side

    # resistors between the caps, with the extension block that Magic leaves out of rppd
    set x_res [expr {$cp_axis - $cp_res_x}]
    set half [expr {$cp_res_length / 2.0}]
    centred_device xr1 $x_res $y_cap 0 sg13g2::rppd w 0.5 l $cp_res_length guard 0 bar 0 vias 0
    centred_device xr2 [expr {2 * $cp_axis - $x_res}] $y_cap 1 sg13g2::rppd w 0.5 l $cp_res_length guard 0 bar 0 vias 0
    set extblock {}
    foreach x [list $x_res [expr {2 * $cp_axis - $x_res}]] {
        lappend extblock {*}[lmap v [list [expr {$x - 0.43}] [expr {$y_cap - $half - 0.61}] \
            [expr {$x + 0.43}] [expr {$y_cap + $half + 0.61}]] {format %.3f $v}]
    }

    # output ends: up on metal1, stacked to metal5 and across to the bottom plate
    set pad_top [expr {$y_cap + $half + 0.28}]
    set y_out [expr {$pad_top + 1.0}]
    cp_pair metal1 [expr {$x_res - 0.23}] [expr {$pad_top - 0.08}] [expr {$x_res + 0.23}] [expr {$y_out + 0.2}]
    foreach n {1 2 3 4} {cp_via_pair $n $x_res $y_out}
    cp_pair metal5 [expr {$inner - 1.0}] [expr {$y_out - 0.6}] [expr {$x_res + 0.2}] [expr {$y_out + 0.6}]

    # output ports on metal4, up the axis side to the top edge
    set top [expr {$y_cap + $plate / 2.0 + 1.0}]
    cp_pair metal4 [expr {$x_res - 0.2}] [expr {$y_out - 0.2}] [expr {$x_res + 0.2}] $top

    # vcm ends: down on metal1, joined on metal2 across the axis and down to the bottom edge
    set pad_bottom [expr {$y_cap - $half - 0.28}]
    set y_vcm [expr {$pad_bottom - 1.0}]
    cp_pair metal1 [expr {$x_res - 0.23}] [expr {$y_vcm - 0.2}] [expr {$x_res + 0.23}] [expr {$pad_bottom + 0.08}]
    cp_via_pair 1 $x_res $y_vcm
    paint_box metal2 [expr {$x_res - 0.2}] [expr {$y_vcm - 0.25}] [expr {2 * $cp_axis - $x_res + 0.2}] [expr {$y_vcm + 0.25}]
    paint_box metal2 [expr {$cp_axis - 0.25}] 0 [expr {$cp_axis + 0.25}] $y_vcm

    # substrate tap along the bottom edge, the only ground
    set tap_half 6.0
    paint_box psd [expr {$cp_axis - $tap_half - 0.07}] 0.35 [expr {$cp_axis + $tap_half + 0.07}] 0.65
    paint_box psc [expr {$cp_axis - $tap_half}] 0.42 [expr {$cp_axis + $tap_half}] 0.58
    paint_box metal1 [expr {$cp_axis - $tap_half - 0.05}] 0.3 [expr {$cp_axis + $tap_half + 0.05}] 0.7

    # ports
    set plate_half [expr {$cp_cap_side / 2.0 - 0.5}]
    port_label vss 1 metal1 [expr {$cp_axis - $tap_half}] 0.3 [expr {$cp_axis - $tap_half + 2.0}] 0.7
    port_label inp 2 metal6 [expr {$x_cap - 2.0}] [expr {$y_cap - 2.0}] [expr {$x_cap + 2.0}] [expr {$y_cap + 2.0}]
    set x_capn [expr {2 * $cp_axis - $x_cap}]
    port_label inn 3 metal6 [expr {$x_capn - 2.0}] [expr {$y_cap - 2.0}] [expr {$x_capn + 2.0}] [expr {$y_cap + 2.0}]
    port_label outp 4 metal4 [expr {$x_res - 0.2}] [expr {$top - 0.6}] [expr {$x_res + 0.2}] $top
    set x_resn [expr {2 * $cp_axis - $x_res}]
    port_label outn 5 metal4 [expr {$x_resn - 0.2}] [expr {$top - 0.6}] [expr {$x_resn + 0.2}] $top
    port_label vcm 6 metal2 [expr {$cp_axis - 0.25}] 0 [expr {$cp_axis + 0.25}] 0.6

    property MASKHINTS_EXTBLOCK $extblock
    select top cell
}

layout::coupling
file mkdir [file dirname $layout::output]
gds write $layout::output
quit -noprompt
