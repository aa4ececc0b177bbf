package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tcl model.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# a cell with a known cubic, an even term that the fit must ignore, and points outside the span
proc cell_sweep {linear cubic {even 0.0}} {
    set volts {}
    set currents {}
    for {set i -40} {$i <= 40} {incr i} {
        set v [expr {$i * 0.0025}]
        lappend volts $v
        lappend currents [expr {$linear * $v + $even * $v * $v + $cubic * $v * $v * $v}]
    }
    return [list $volts $currents]
}

test fit-known {a compressive cell gives back its Gm and g3} -body {
    lassign [cell_sweep 2.5e-3 -6.5e-4 3e-3] volts currents
    lassign [measure::odd_cubic $volts $currents 0.075] gm g3
    list [near $gm 2.5e-3 1e-9] [near $g3 -6.5e-4 1e-6]
} -result {1 1}

test fit-expansive {an expansive cell keeps the sign of its g3} -body {
    lassign [cell_sweep 0.41e-3 7e-5] volts currents
    lassign [measure::odd_cubic $volts $currents 0.075] gm g3
    list [near $gm 0.41e-3 1e-9] [near $g3 7e-5 1e-6]
} -result {1 1}

test fit-span {points outside the span are left out} -body {
    lassign [cell_sweep 2.5e-3 -6.5e-4] volts currents
    lappend volts 0.5 -0.5
    lappend currents 1.0 1.0
    lassign [measure::odd_cubic $volts $currents 0.075] gm g3
    list [near $gm 2.5e-3 1e-9] [near $g3 -6.5e-4 1e-6]
} -result {1 1}

test fit-one-sided {points on one side of zero set no odd cubic} -body {
    measure::odd_cubic {0.01 0.02 0.03 0.04 0.05 0.06} {1 2 3 4 5 6} 0.075
} -returnCodes error -match glob -result {*both ends*}

test fit-nan {a point that ngspice wrote as nan fails} -body {
    lassign [cell_sweep 2.5e-3 -6.5e-4] volts currents
    lset currents 3 nan
    measure::odd_cubic $volts $currents 0.075
} -returnCodes error -match glob -result {*not a number*}

test fit-garbled {a point that is not a number fails} -body {
    lassign [cell_sweep 2.5e-3 -6.5e-4] volts currents
    lset currents 3 0.1.2
    measure::odd_cubic $volts $currents 0.075
} -returnCodes error -match glob -result {*not a number*}

test fit-short {unequal lists fail} -body {
    measure::odd_cubic {-0.1 0 0.1} {1 2} 0.075
} -returnCodes error -match glob -result {*equal*}

# interpolation and errors
test interpolate-log {halfway in log frequency is the mean of the two values} -body {
    format %.4f [measure::interpolate {1e6 4e6 16e6} {1.0 3.0 9.0} 2e6]
} -result 2.0000

test interpolate-outside {a frequency past the sweep fails} -body {
    measure::interpolate {1e6 4e6} {1.0 3.0} 5e6
} -returnCodes error -match glob -result {*outside the sweep*}

test error-worst-last {the largest error is found at the end} -body {
    lassign [measure::worst_error_pct {101.0 97.0} {100.0 100.0}] worst where
    list [format %.3f $worst] $where
} -result {3.000 1}

test error-worst-first {and at the start} -body {
    lassign [measure::worst_error_pct {97.0 101.0} {100.0 100.0}] worst where
    list [format %.3f $worst] $where
} -result {3.000 0}

test error-garbled {a zero reference fails} -body {
    measure::worst_error_pct {1.0 2.0} {1.0 0.0}
} -returnCodes error -match glob -result {*no error*}

# intercept and slope
test iip3-known {products 60 dB below the tones at -40 dBm put the intercept at -10 dBm} -body {
    format %.3f [measure::iip3_dbm -40.0 1.0 1e-3 1.0 1e-3]
} -result -10.000

test iip3-worse-lower {the larger lower product sets the intercept} -body {
    format %.3f [measure::iip3_dbm -40.0 1.0 2e-3 1.0 1e-3]
} -result -13.010

test iip3-worse-upper {and the larger upper one} -body {
    format %.3f [measure::iip3_dbm -40.0 1.0 1e-3 1.0 2e-3]
} -result -13.010

test iip3-garbled {a missing product fails} -body {
    measure::iip3_dbm -40.0 1.0 0.0 1.0 1e-3
} -returnCodes error -match glob -result {*no decibels*}

test slope-third-order {a product that grows 30 dB over 10 dB has a slope of 3} -body {
    format %.3f [measure::slope -50.0 1e-6 -40.0 [expr {1e-6 * pow(10.0, 1.5)}]]
} -result 3.000

test slope-falling {a product that falls has a negative slope} -body {
    format %.3f [measure::slope -50.0 [expr {1e-6 * pow(10.0, 1.5)}] -40.0 1e-6]
} -result -3.000

test slope-one-level {one level has no slope} -body {
    measure::slope -40.0 1e-3 -40.0 1e-3
} -returnCodes error -match glob -result {*two different*}

# two-tone record: products 80 dB below the tones are read apart from them on the model's time step, and rounding
# of the sample times does not cut the window short
test two-tone-products {each tone and product of a two-tone record is read apart} -body {
    set times {}
    set values {}
    set parts {1e-4 150e6 0.3 0.5 160e6 1.1 0.5 170e6 2.0 2e-4 180e6 0.7}
    for {set i 0} {$i <= 8000} {incr i} {
        set time [expr {$i * 0.05e-9}]
        set value 0.0
        foreach {amplitude freq phase} $parts {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $freq * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
    }
    set found {}
    foreach amplitude [model::tones $times $values {150e6 160e6 170e6 180e6} 200e-9] {expected freq phase} $parts {
        lappend found [near $amplitude $expected 1e-3]
    }
    set found
} -result {1 1 1 1}

test output-dbm {1 V peak into 1 kohm is 500 uW} -body {
    format %.3f [model::output_dbm 1.0]
} -result -3.010

# the model itself, compiled here from its source, on an ngspice of its own
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kouri_model_test_[pid]]
file mkdir $folder
foreach {name text} {header.spice ".temp 27\n" cells.spice "* no cells\n"} {
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle [subst $text]
    close $handle
}
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_HEADER) [file join $folder header.spice]
set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
set env(SPICE_USERINIT_DIR) $folder
set compiled [file join $folder kouri_track.osdi]
set built [expr {![catch {exec openvaf [file join $here .. model kouri_track.va] -o $compiled 2>@1}]}]
proc model::osdi {} {
    return $::compiled
}

# Q = 10 keeps the peak of node A within 0.1% of w0 = sqrt(Gm^2 + gA gB)/C
set nominal [dict create gm 2e-3 g3 0.0 gm_in 0.333e-3 g3_in 0.0 c_a 2e-12 c_b 2e-12 g_a 0.1e-3 g_b 0.1e-3 gain 0.7]
proc w0_hz {parameters} {
    dict with parameters {
        return [expr {sqrt($gm * $gm + $g_a * $g_b) / sqrt($c_a * $c_b) / (2 * acos(-1))}]
    }
}

test model-centre {the model's centre is sqrt(Gm^2 + gA gB)/C} -constraints {} -body {
    if {!$built} {
        error "openvaf did not compile the model"
    }
    set larger [dict replace $nominal c_a 4e-12 c_b 4e-12]
    set detuned [dict replace $nominal gm 1e-3]
    set centres [model::centres centre_test [list $nominal $larger $detuned] "10meg 1g"]
    lmap centre $centres parameters [list $nominal $larger $detuned] {near $centre [w0_hz $parameters] 0.002}
} -result {1 1 1}

# Q = 5 as in the filter, because a higher Q rings on past the settling time of the two-tone run
test model-intercept {a ten times larger g3 of Gm3 and Gm4 puts the intercept 10 dB lower} -body {
    if {!$built} {
        error "openvaf did not compile the model"
    }
    set soft [dict replace $nominal g3 -2e-4 c_a 1.93e-12 c_b 1.93e-12 g_a 0.2e-3 g_b 0.2e-3]
    set hard [dict replace $soft g3 -2e-3]
    set intercepts {}
    foreach row [model::two_tone tone_test [list $soft $hard] -40.0] {
        lassign $row -> -> lower first second upper
        lappend intercepts [measure::iip3_dbm -40.0 $first $lower $second $upper]
    }
    lassign $intercepts soft_dbm hard_dbm
    format %.1f [expr {$soft_dbm - $hard_dbm}]
} -result 10.0

file delete -force $folder
cleanupTests
