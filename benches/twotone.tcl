source [file join [file dirname [info script]] tcl model.tcl]

# levels in dBm available from the source, each tone
set levels {-20.0 -10.0}

# The envelope is read in windows of one 10 MHz period. At typical the products settle within 0.1 dB about 150 ns
# after the tones start, so the last window starts at 250 ns, and its products are taken only when those of the
# window before agree within 0.5 dB, and the tones within 0.05 dB.
set window 100e-9
set settle 250e-9
set stop [expr {$settle + $window}]
set step [expr {1.0 / (180e6 * 40.0)}]

set found [filter::nearest_codes 165e6 twotone]
foreach {range code} $found {
    set name [filter::range_name $range]
    sim::report code_$name $code
    sim::report f0_${name}_mhz [expr {[filter::centre $range $code] / 1e6}]
}
sim::stop

lassign $model::tones first second
set products [list [expr {2 * $first - $second}] $first $second [expr {2 * $second - $first}]]
set intercepts {}
foreach {range code} $found {
    set name [filter::range_name $range]
    set amplitudes {}
    foreach level $levels {
        set file twotone_${name}_[expr {int(abs($level))}]
        set control [list .control "set wr_singlescale" "set numdgt=12" "tran $step $stop 0 $step" linearize \
            "let vout = v(out_p) - v(out_n)" "wrdata $file.txt vout" .endc]
        sim::run $file [fixture::deck [fixture::pins $range $code] [model::tone_source $level] [fixture::filter] \
            [fixture::solver] $control] kouri_track
        set rows [sim::table $file.txt 2]
        set times [measure::column $rows 0]
        set values [measure::column $rows 1]

        # envelope: the window before the last against the last
        set before {}
        set last {}
        set edge [lindex $times [measure::nearest_index $times [expr {$settle - $window}]]]
        set start [lindex $times [measure::nearest_index $times $settle]]
        foreach freq $products {
            lappend before [measure::tone $times $values $freq $edge $start]
        }
        set last [model::tones $times $values $products $settle]
        foreach earlier $before later $last freq $products {
            set drift [expr {abs([measure::db $later] - [measure::db $earlier])}]
            set limit [expr {$freq in [list $first $second] ? 0.05 : 0.5}]
            sim::report drift_${name}_[expr {int(abs($level))}]_[expr {round($freq / 1e6)}]_db $drift
            if {$drift > $limit} {
                error "twotone: the [expr {$freq / 1e6}] MHz line moves $drift dB between the last two windows at $level dBm in the $name range, so the envelope has not settled"
            }
        }
        lassign $last lower fundamental_low fundamental_high upper
        set tag ${name}_[expr {int(abs($level))}]
        sim::report fund_${tag}_dbm [model::output_dbm [expr {max($fundamental_low, $fundamental_high)}]]
        sim::report im3_${tag}_dbm [model::output_dbm [expr {max($lower, $upper)}]]
        sim::report iip3_${tag}_dbm [measure::iip3_dbm $level $fundamental_low $lower $fundamental_high $upper]
        lappend amplitudes $last
    }

    lassign $amplitudes low high
    lassign $levels low_level high_level
    foreach side {lower upper} index {0 3} {
        sim::report slope_${name}_$side [measure::slope $low_level [lindex $low $index] $high_level [lindex $high $index]]
    }
    set intercept [measure::iip3_dbm $low_level [lindex $low 1] [lindex $low 0] [lindex $low 2] [lindex $low 3]]
    sim::report iip3_${name}_dbm $intercept
    lappend intercepts $intercept
}
sim::report iip3_dbm [measure::worst $intercepts min]
