source [file join [file dirname [info script]] tcl model.tcl]

# levels in dBm available from the source, each tone, both far below the intercept
set low -50.0
set high -40.0

set blocks [model::blocks]

# the code nearest 165 MHz on the extracted biquad, in each range that reaches it
set target 165e6
set places {}
foreach range [filter::ranges] {
    set code [model::search $range $target]
    if {$code eq ""} {
        puts "note: the [filter::range_name $range] range does not reach [expr {$target / 1e6}] MHz"
        continue
    }
    set nodes [model::nodes $range $code]
    lappend places $range $code [dict merge $nodes [model::node_cubics $range $code]]
    set name [filter::range_name $range]
    sim::report code_$name $code
    sim::report f0_${name}_mhz [expr {[dict get $nodes centre] / 1e6}]
}
sim::stop
if {![llength $places]} {
    error "iip3: no range reaches [expr {$target / 1e6}] MHz"
}

# the input coupling of the whole filter at the same codes
set sets {}
set ranges {}
foreach {range code nodes} $places {
    set coupling [model::input_network $range $code]
    lappend sets [model::parameters $blocks $range $nodes [dict merge [dict filter $nodes key q3_*] $coupling]]
    lappend ranges $range
}
sim::stop

sim::report pin_low_dbm $low
sim::report pin_high_dbm $high
set results [model::two_tone two_tone $sets [list $low $high]]
set intercepts {}
foreach range $ranges {
    set name [filter::range_name $range]
    set index [lsearch $ranges $range]
    set rows [lsearch -all -inline -index 0 $results $index]
    set at_low [lrange [lindex $rows 0] 2 end]
    set at_high [lrange [lindex $rows 1] 2 end]
    foreach level {low high} amplitudes [list $at_low $at_high] {
        lassign $amplitudes lower first second upper
        sim::report fund_${name}_${level}_dbm [model::output_dbm [expr {max($first, $second)}]]
        sim::report im3_${name}_${level}_dbm [model::output_dbm [expr {max($lower, $upper)}]]
    }
    lassign [model::slopes $low $high $at_low $at_high] lower upper
    sim::report slope_${name}_lower $lower
    sim::report slope_${name}_upper $upper
    set intercept [model::intercept "iip3, $name range" $low $high $at_low $at_high]
    sim::report iip3_${name}_dbm $intercept
    lappend intercepts $intercept
}
sim::report iip3_dbm [measure::worst $intercepts min]
