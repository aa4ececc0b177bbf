source [file join [file dirname [info script]] tcl model.tcl]

set blocks [model::blocks]

# every code of both ranges on the extracted biquad, one operating point each
set sets {}
set references {}
set places {}
foreach range [filter::ranges] {
    for {set code 0} {$code < 64} {incr code} {
        set nodes [model::nodes $range $code]
        lappend sets [model::parameters $blocks $range $nodes]
        lappend references [dict get $nodes centre]
        lappend places [list $range $code]
    }
}
sim::stop

set centres [model::centres model_centres $sets "10meg 1g"]
lassign [measure::worst_error_pct $centres $references] worst index
lassign [lindex $places $index] worst_range worst_code
sim::report f0_err_pct $worst
sim::report worst_range $worst_range
sim::report worst_code $worst_code

# datasheet figures
sim::report gain [dict get $blocks gain]
sim::report gain3_per_v2 [dict get $blocks gain3]
foreach range [filter::ranges] {
    set name [filter::range_name $range]
    set cells [dict get $blocks $range]
    sim::report gm_${name}_ms [expr {[dict get $cells gm] * 1e3}]
    sim::report g3_${name}_ma_v3 [expr {[dict get $cells g3] * 1e3}]
    sim::report gm_in_${name}_ms [expr {[dict get $cells gm_in] * 1e3}]
    sim::report g3_in_${name}_ma_v3 [expr {[dict get $cells g3_in] * 1e3}]
    foreach key {g3_dc g3_dc_in k21 k21_in k03 k03_in} {
        sim::report ${key}_${name}_ma_v3 [expr {[dict get $cells $key] * 1e3}]
    }
    foreach code {0 63} {
        set nodes [model::nodes $range $code]
        foreach key {g_a g_b} {
            sim::report ${key}_${name}_c${code}_ms [expr {[dict get $nodes $key] * 1e3}]
        }
        foreach key {c_a c_b} {
            sim::report ${key}_${name}_c${code}_pf [expr {[dict get $nodes $key] * 1e12}]
        }
        sim::report f0_${name}_c${code}_mhz [expr {[dict get $nodes centre] / 1e6}]
    }
}
