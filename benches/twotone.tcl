source [file join [file dirname [info script]] tcl model.tcl]

# Levels in dBm available from the source, each tone. Between -34 and -28 dBm both products grow by 2.91 to 3.01
# dB per dB at typical, fast_cold and slow_cold. Higher levels leave the third-order region (2.75 from -28 to
# -22 dBm at typical), and lower ones bring the products nearer the transient's own floor.
set levels {-34.0 -28.0}
set range 1
set target 165e6

# The envelope of the lower level still carries the start of the tones in the window from 100 to 200 ns, 1.8 dB
# on the lower product at typical, and agrees within 0.05 dB from 150 ns on. So the products are read in one
# 10 MHz period from 250 ns, against the period before it. The record runs 2 ns longer, because its last samples
# move the products of a window that ends there by 0.3 dB.
set window 100e-9
set settle 250e-9
set stop [expr {$settle + $window}]
set step [expr {1.0 / (180e6 * 40.0)}]

# Lines where no product below the ninth order falls (5 f1 - 4 f2 and 5 f2 - 4 f1) show the transient's own
# error. The products at the lower level must stand 20 dB above them.
set floors {120e6 210e6}
set floor_margin 20.0

lassign $model::tones first second
set products [list [expr {2 * $first - $second}] $first $second [expr {2 * $second - $first}]]

# transistors: code search, input coupling and both levels in one session
filter::start [model::tone_source [lindex $levels 0] 1]
set code [filter::nearest_code $range $target twotone]
sim::report code $code
sim::report f0_mhz [expr {[filter::centre $range $code] / 1e6}]
set coupling [model::input_network $range $code]

# The trapezoidal rule adds no damping of its own. Gear's at 40 steps a period of 180 MHz lowers the tone at
# 170 MHz by 0.3 dB at typical, and by twice that at 30 steps.
sim::send [list "option method=trap"]

set measured {}
foreach level $levels {
    set tag [expr {int(abs($level))}]
    set file twotone_$tag.txt
    sim::send [concat [fixture::alters $range $code] [model::tone_alters $level] [list "set wr_singlescale" \
        "tran $step [expr {$stop + 2e-9}] 0 $step" linearize "let vout = v(out_p) - v(out_n)" "wrdata $file vout" "destroy all"]]
    set rows [sim::table $file 2]
    set times [measure::column $rows 0]
    set values [measure::column $rows 1]
    if {[catch {model::settled_tones $times $values $products [list $first $second] $settle $stop} settled]} {
        error "twotone: at $level dBm, $settled"
    }
    lassign $settled amplitudes drifts
    foreach freq $products drift $drifts {
        sim::report drift_${tag}_[expr {round($freq / 1e6)}]_db $drift
    }
    lassign $amplitudes lower fundamental_low fundamental_high upper
    sim::report fund_${tag}_dbm [model::output_dbm [expr {max($fundamental_low, $fundamental_high)}]]
    sim::report im3_${tag}_dbm [model::output_dbm [expr {max($lower, $upper)}]]
    if {$level == [lindex $levels 0]} {
        set floor [measure::worst [model::window_tones $times $values $floors $settle $stop] max]
        set margin [expr {[measure::db [expr {max($lower, $upper)}]] - [measure::db $floor]}]
        sim::report floor_margin_db $margin
        if {$margin < $floor_margin} {
            error "twotone: the products at $level dBm stand only [format %.1f $margin] dB above the transient's own floor, less than $floor_margin dB"
        }
    }
    lappend measured $amplitudes
}
sim::stop

# model at the same corner, code and levels
set blocks [model::blocks [list $range]]
set nodes [model::nodes $range $code]
set cubics [model::node_cubics $range $code]
sim::stop
set parameters [model::parameters $blocks $range $nodes [dict merge $cubics $coupling]]
set modelled {}
foreach row [model::two_tone twotone_model [list $parameters] $levels] {
    lappend modelled [lrange $row 2 end]
}

lassign $levels low high
set intercepts {}
foreach name {transistor model} results [list $measured $modelled] {
    lassign [model::slopes $low $high {*}$results] lower upper
    sim::report ${name}_slope_lower $lower
    sim::report ${name}_slope_upper $upper
}
foreach name {transistor model} results [list $measured $modelled] {
    set intercept [model::intercept "twotone, $name" $low $high {*}$results]
    sim::report ${name}_iip3_dbm $intercept
    lappend intercepts $intercept
}
lassign $intercepts transistor model
sim::report gap_db [expr {$model - $transistor}]
