package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tcl noise.tcl]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc cell {name} {
    return [slurp [file join $::here .. cells $name.spice]]
}

# The listing gives every device a density of sqrt(share) nV/rtHz against an output of 10 nV/rtHz, so the
# shares come out in percent. Biquad 1 holds 32%, biquad 2 46%, each device with other values in the two.
set listing_text [slurp [file join $here cases noise_listing.txt]]
set netlist [slurp [file join $here cases noise_netlist.spice]]
set schematic [cell biquad]
set bench [join {
    "vdd vdd 0 {vdd}"
    "vnoise drive 0 dc 0 ac 1"
    "esrcp srcp 0 drive 0 0.5"
    "esrcn srcn 0 drive 0 -0.5"
    "rsrcp srcp in_p 25"
    "rsrcn srcn in_n 25"
    ".nodeset v(xdut.vcm)=0.6282"
    "xdut vdd 0 in_p in_n out_p out_n iref range_hi pd code5 code4 code3 code2 code1 code0 kouri_track"
    "rmixer out_p out_n 1k"
    "cmixer out_p out_n 1p"
    ".control"
    "noise v(out_p, out_n) vnoise lin 1 165e6 165e6 1"
    ".endc"
} \n]

proc small_design {{extra {}}} {
    set text [string map [list ".ends biquad" "$extra\n.ends biquad"] $::netlist]
    return [noise::design [list $text] $::bench $::schematic]
}

proc rounded {split partition} {
    set values {}
    dict for {group share} [dict get $split $partition] {
        lappend values $group [format %.2f $share]
    }
    return $values
}

# listing

test listing-totals {devices are counted by their totals, never by their parts} -body {
    set listing [noise::listing $listing_text]
    set devices [dict get $listing devices]
    list [dict size $devices] [dict get $devices n.xdut.xbq1.x0.nsg13_lv_pmos] [dict get $devices rmixer] \
        [dict get $devices n.xdut.xbq2.x8.nr1] [dict get $listing spectrum]
} -result {43 3.1622776602e-09 3.4641016151e-09 1.0000000000e-09 1.0000000000e-08}

test listing-garbled {an onoise line with no number fails} -body {
    noise::listing [string map {"onoise_rmixer = 3.4641016151e-09" "onoise_rmixer = 3.46410x"} $listing_text]
} -returnCodes error -match glob -result {*unreadable line*onoise_rmixer*}

test listing-no-spectrum {a listing without onoise_spectrum fails} -body {
    noise::listing [string map {"onoise_spectrum = 1.0000000000e-08" ""} $listing_text]
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test listing-empty {a run that printed no noise fails} -body {
    noise::listing "input_density = 7.8e-08\n"
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test listing-twice {a device total listed twice fails} -body {
    noise::listing "onoise_rmixer = 1e-9\nonoise_rmixer = 2e-9\nonoise_spectrum = 3e-9\n"
} -returnCodes error -match glob -result {*rmixer 2 times*}

# shares

test shares-blocks {the shares by block add each biquad's devices, in percent of the noise power} -body {
    rounded [noise::shares [noise::listing $listing_text] [small_design]] block
} -result {source 1.00 coupling 2.00 b1 32.00 b2 46.00 driver 4.00 bias 3.00 mixer 12.00}

test shares-kinds {the kinds add both biquads, with gm_in on its own} -body {
    rounded [noise::shares [noise::listing $listing_text] [small_design]] kind
} -result {source 1.00 coupling 2.00 load 44.00 pair 10.00 triode 5.00 tail 3.00 nrl 3.00\
gm_in 4.00 cmfb 4.50 other 4.50 driver 4.00 bias 3.00 mixer 12.00}

test shares-figures {each group is printed once, the blocks first} -body {
    set figures [noise::figures [noise::shares [noise::listing $listing_text] [small_design]]]
    set names [dict keys $figures]
    list [llength $names] [lrange $names 0 3] [lrange $names end-1 end] [format %.2f [dict get $figures share_b2_pct]]
} -result {15 {share_source_pct share_coupling_pct share_b1_pct share_b2_pct} {share_cmfb_pct share_other_pct} 46.00}

test shares-parts-ignored {a part ten times its device's total moves no share} -body {
    set text [string map {"onoise_n.xdut.xbq2.x0.nsg13_lv_pmos_idid = 4.0249223595e-09"
        "onoise_n.xdut.xbq2.x0.nsg13_lv_pmos_idid = 4.4721359550e-08"} $listing_text]
    list [string equal $text $listing_text] [rounded [noise::shares [noise::listing $text] [small_design]] block]
} -result {0 {source 1.00 coupling 2.00 b1 32.00 b2 46.00 driver 4.00 bias 3.00 mixer 12.00}}

test shares-missing-device {a device left out of the listing fails the sum} -body {
    regsub -all -line {^onoise_rmixer.*$} $listing_text {} text
    noise::shares [noise::listing $text] [small_design]
} -returnCodes error -match glob -result {*add to 88.0000%, not 100%}

test shares-unknown-device {a listed device that the netlist does not hold fails, naming it} -body {
    noise::shares [noise::listing "$listing_text\nonoise_n.xdut.xbq1.x99.nsg13_lv_nmos = 0.0\n"] [small_design]
} -returnCodes error -match glob -result {*no device for n.xdut.xbq1.x99.nsg13_lv_nmos}

# placement

test place-extracted {flat devices are placed by their nets, drain and source in either order} -body {
    set design [small_design]
    set places {}
    foreach index {0 1 2 3 4 5 6 7 8 10 12 13 14 15 16} {
        lappend places $index [noise::place $design xdut.xbq2.x$index]
    }
    lappend places float [noise::place $design xdut.xbq1.rfloat0]
} -result {0 {b2 load} 1 {b2 load} 2 {b2 load} 3 {b2 pair} 4 {b2 triode} 5 {b2 tail} 6 {b2 nrl}\
7 {b2 gm_in} 8 {b2 cmfb} 10 {b2 cmfb} 12 {b2 cmfb} 13 {b2 other} 14 {b2 other} 15 {b2 other} 16 {b2 other}\
float {b1 other}}

test place-testbench {the source and the mixer load come from the testbench, the coupling from the filter} -body {
    set design [small_design]
    lmap path {rsrcp rsrcn rmixer xdut.xcin_p xdut.xrin_p xdut.xbias.xm1 xdut.xdrv.xm3} {
        noise::place $design $path
    }
} -result {{source source} {source source} {mixer mixer} {coupling coupling} {coupling coupling} {bias bias}\
{driver driver}}

test place-unknown-nets {a Gm cell device that no rule knows fails, naming it} -body {
    noise::place [small_design "X17 xgm3_xa_tail vb_p vdd vdd sg13_lv_pmos w=1u l=0.13u"] xdut.xbq1.x17
} -returnCodes error -match glob -result {*no group for the device xdut.xbq1.x17 (sg13_lv_pmos on*}

test place-two-cells {a device on the nets of two cells fails} -body {
    noise::place [small_design "X17 xgm3_xa_tail vb_cm xcm_a_s1 vss sg13_lv_nmos w=1u l=0.5u"] xdut.xbq1.x17
} -returnCodes error -match glob -result {*xdut.xbq1.x17 joins nets of xgm3 and xcm_a}

test place-cluster-two-cells {unnamed nets that join a bank unit to a Gm cell fail} -body {
    noise::place [small_design "X17 net_31_1_40_2 xgm4_xa_tail vss rppd l=1u w=1u"] xdut.xbq1.x13
} -returnCodes error -match glob -result {*xdut.xbq1.x13 joins nets of *}

test place-no-cell {an unnamed device on biquad nets only fails} -body {
    noise::place [small_design "X17 outp outn vss rppd l=1u w=1u"] xdut.xbq1.x17
} -returnCodes error -match glob -result {*no group for the device xdut.xbq1.x17*}

test place-stray-filter-device {a device of the filter off the input path fails} -body {
    set text [string map [list ".ends kouri_track" "xr9 a2p vcm vss rppd w=1u l=1u\n.ends kouri_track"] $netlist]
    noise::place [noise::design [list $text] $bench $schematic] xdut.xr9
} -returnCodes error -match glob -result {*no group for the device xdut.xr9*}

test place-coupling-block {a device of the drawn coupling, flat inside its block, goes to the coupling} -body {
    set text [string map [list "xcin_p in_p gin_p cap_cmim w=30u l=30u" "xcin vss in_p in_n gin_p gin_n vcm coupling" \
        "* bias" ".subckt coupling vss inp inn outp outn vcm\nX0 outp vcm vss rppd l=20u w=0.5u\n.ends coupling\n* bias"] \
        $netlist]
    noise::place [noise::design [list $text] $bench $schematic] xdut.xcin.x0
} -result {coupling coupling}

test place-missing {a path that the design does not hold fails} -body {
    noise::place [small_design] xdut.xbq1.x99
} -returnCodes error -match glob -result {*holds no device xdut.xbq1.x99}

test design-ports {an instance with the wrong count of nets fails} -body {
    set text [string map {"xdrv vdd vss a2p a2n out_p out_n vg_sf vb_sf driver" "xdrv vdd vss a2p a2n out_p driver"} \
        $netlist]
    noise::design [list $text] $bench $schematic
} -returnCodes error -match glob -result {*xdut.xdrv has 5 nets for 8 ports*}

# Every device of the schematic filter from cells/, hierarchical names and all, counted by kind. Two biquads of
# two Gm cells with two halves each: 16 of each load, pair device and NRL device, 32 triode devices, 8 tails.
test place-schematic {the schematic filter places every device, with the counts of its cells} -body {
    set texts [lmap name {gm_cell gm_in cmfb cap_bank bias driver coupling biquad kouri_track} {cell $name}]
    set design [noise::design $texts $bench $schematic]
    set counts [dict create]
    dict for {path leaf} [dict get $design leaves] {
        if {[dict get $leaf model] in {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}} {
            dict incr counts [lindex [noise::place $design $path] 1]
        }
    }
    lmap kind {load pair triode tail nrl gm_in cmfb coupling} {dict get $counts $kind}
} -result {32 16 32 8 24 76 80 4}

cleanupTests
