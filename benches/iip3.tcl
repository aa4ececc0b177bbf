source [file join [file dirname [info script]] tcl model.tcl]

# levels in dBm available from the source, each tone, both far below the intercept
set low -50.0
set high -40.0

set blocks [model::blocks]

# the code nearest 165 MHz on the extracted biquad, in each range that reaches it
set target 165e6
set sets {}
set ranges {}
foreach range [filter::ranges] {
    set code [model::search $range $target]
    if {$code eq ""} {
        puts "note: the [filter::range_name $range] range does not reach [expr {$target / 1e6}] MHz"
        continue
    }
    set nodes [model::nodes $range $code]
    lappend sets [model::parameters $blocks $range $nodes]
    lappend ranges $range
    set name [filter::range_name $range]
    sim::report code_$name $code
    sim::report f0_${name}_mhz [expr {[dict get $nodes centre] / 1e6}]
}
sim::stop
if {![llength $ranges]} {
    error "iip3: no range reaches [expr {$target / 1e6}] MHz"
}

sim::report pin_low_dbm $low
sim::report pin_high_dbm $high
set results [model::two_tone two_tone $sets [list $low $high]]
set intercepts {}
foreach range $ranges {
    set name [filter::range_name $range]
    set index [lsearch $ranges $range]
    set rows [lsearch -all -inline -index 0 $results $index]
    lassign [lindex $rows 0] -> -> lower_low first_low second_low upper_low
    lassign [lindex $rows 1] -> -> lower_high first_high second_high upper_high

    foreach {level lower first second upper} [list low $lower_low $first_low $second_low $upper_low \
            high $lower_high $first_high $second_high $upper_high] {
        sim::report fund_${name}_${level}_dbm [model::output_dbm [expr {max($first, $second)}]]
        sim::report im3_${name}_${level}_dbm [model::output_dbm [expr {max($lower, $upper)}]]
    }

    # both products must grow at about 3 dB per dB, or the lower level is not in the third-order region
    foreach side {lower upper} from [list $lower_low $upper_low] to [list $lower_high $upper_high] {
        set slope [measure::slope $low $from $high $to]
        sim::report slope_${name}_$side $slope
        if {$slope < 2.5 || $slope > 3.5} {
            error "iip3: in the [filter::range_name $range] range the $side product grows [format %.2f $slope] dB per dB between $low and $high dBm, outside 2.5 to 3.5, so the levels are not in the third-order region"
        }
    }

    set intercept [measure::iip3_dbm $low $first_low $lower_low $second_low $upper_low]
    sim::report iip3_${name}_dbm $intercept
    lappend intercepts $intercept
}
sim::report iip3_dbm [measure::worst $intercepts min]
