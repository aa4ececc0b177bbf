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

# fits of a cell against input and output voltage
proc surface {coefficients {even 0.0} {span 0.02}} {
    lassign $coefficients linear output cubic in2out inout2 out3
    set inputs {}
    set outputs {}
    set currents {}
    for {set j -8} {$j <= 8} {incr j} {
        for {set i -8} {$i <= 8} {incr i} {
            set x [expr {$i * $span / 8.0}]
            set y [expr {$j * $span / 8.0}]
            lappend inputs $x
            lappend outputs $y
            lappend currents [expr {$linear * $x + $output * $y + $cubic * $x ** 3 + $in2out * $x * $x * $y \
                + $inout2 * $x * $y * $y + $out3 * $y ** 3 + $even * ($x * $x + $x * $y)}]
        }
    }
    return [list $inputs $outputs $currents]
}

set cell {2.5e-3 -1.2e-4 -3.4e-4 1.05e-3 -8.5e-6 -2.4e-4}

test odd-fit-known {every term of a known surface comes back} -body {
    lassign [surface $cell] inputs outputs currents
    lmap found [model::odd_fit $inputs $outputs $currents 0.02] expected $cell {near $found $expected 1e-6}
} -result {1 1 1 1 1 1}

test odd-fit-even {even terms of an unbalanced cell fall out} -body {
    lassign [surface $cell 4e-3] inputs outputs currents
    lmap found [model::odd_fit $inputs $outputs $currents 0.02] expected $cell {near $found $expected 1e-6}
} -result {1 1 1 1 1 1}

test odd-fit-double {a doubled cross term is read as double} -body {
    lassign [surface [lreplace $cell 3 3 2.1e-3]] inputs outputs currents
    format %.3e [lindex [model::odd_fit $inputs $outputs $currents 0.02] 3]
} -result 2.100e-03

test odd-fit-span {points outside the span are left out} -body {
    lassign [surface $cell] inputs outputs currents
    lappend inputs 0.5 -0.5
    lappend outputs 0.0 0.5
    lappend currents 1.0 1.0
    lmap found [model::odd_fit $inputs $outputs $currents 0.02] expected $cell {near $found $expected 1e-6}
} -result {1 1 1 1 1 1}

test odd-fit-one-axis {a sweep of the input alone sets no output terms} -body {
    lassign [surface $cell] inputs outputs currents
    model::odd_fit $inputs [lrepeat [llength $inputs] 0.0] $currents 0.02
} -returnCodes error -match glob -result {*every corner*}

test odd-fit-garbled {a point that ngspice wrote as nan fails} -body {
    lassign [surface $cell] inputs outputs currents
    lset currents 7 nan
    model::odd_fit $inputs $outputs $currents 0.02
} -returnCodes error -match glob -result {*not a number*}

test odd-fit-short {unequal lists fail} -body {
    model::odd_fit {0.01 0.02} {0.01} {1 2} 0.02
} -returnCodes error -match glob -result {*equal*}

# third-order term of a cell at the tones
proc cell_tones {linear cubic {delay 0.0}} {
    set times {}
    set volts {}
    set currents {}
    set step [expr {1.0 / (170e6 * 100.0)}]
    for {set i 0} {$i * $step <= 200e-9 * (1.0 + 1e-12)} {incr i} {
        set time [expr {$i * $step}]
        set v [expr {0.01 * sin(2 * acos(-1) * 160e6 * $time) + 0.01 * sin(2 * acos(-1) * 170e6 * $time)}]
        set late [expr {$time - $delay}]
        set w [expr {0.01 * sin(2 * acos(-1) * 160e6 * $late) + 0.01 * sin(2 * acos(-1) * 170e6 * $late)}]
        lappend times $time
        lappend volts $v
        lappend currents [expr {$linear * $v + $cubic * $w * $w * $w + 2e-3 * $v * $v}]
    }
    return [list $times $volts $currents]
}

test tone-cubic-known {a memoryless cubic comes back from the two products} -body {
    lassign [cell_tones 2.5e-3 -3.4e-4] times volts currents
    near [model::tone_cubic $times $volts $currents {150e6 180e6} 100e-9] -3.4e-4 1e-6
} -result 1

test tone-cubic-double {and twice that cubic as twice} -body {
    lassign [cell_tones 2.5e-3 -6.8e-4] times volts currents
    near [model::tone_cubic $times $volts $currents {150e6 180e6} 100e-9] -6.8e-4 1e-6
} -result 1

test tone-cubic-late {a cubic that lags gives its in-phase part} -body {
    # a lag of 1/12 of the lower product's period turns it by 30 degrees, the upper one by 36
    lassign [cell_tones 2.5e-3 -3.4e-4 [expr {1.0 / (150e6 * 12.0)}]] times volts currents
    set expected [expr {-3.4e-4 * 0.5 * (cos(acos(-1) / 6.0) + cos(acos(-1) / 6.0 * 180.0 / 150.0))}]
    near [model::tone_cubic $times $volts $currents {150e6 180e6} 100e-9] $expected 1e-4
} -result 1

test tone-cubic-silent {an input without tones fails} -body {
    lassign [cell_tones 2.5e-3 -3.4e-4] times volts currents
    model::tone_cubic $times [lrepeat [llength $times] 0.0] $currents {150e6 180e6} 100e-9
} -returnCodes error -match glob -result {*holds no 150 MHz product*}

test tone-cubic-garbled {a current that is not a number fails} -body {
    lassign [cell_tones 2.5e-3 -3.4e-4] times volts currents
    lset currents end-3 nan
    model::tone_cubic $times $volts $currents {150e6 180e6} 100e-9
} -returnCodes error -match glob -result {*not a number*}

test phasor-sign {a cosine reads as real and a sine as negative imaginary} -body {
    set times {}
    set cosines {}
    set sines {}
    for {set i 0} {$i <= 1000} {incr i} {
        set time [expr {$i * 1e-11}]
        lappend times $time
        lappend cosines [expr {0.3 * cos(2 * acos(-1) * 100e6 * $time)}]
        lappend sines [expr {0.3 * sin(2 * acos(-1) * 100e6 * $time)}]
    }
    concat [lmap value [measure::phasor $times $cosines 100e6 0.0 10e-9] {format %.4f [expr {abs($value) < 1e-6 ? 0.0 : $value}]}] \
        [lmap value [measure::phasor $times $sines 100e6 0.0 10e-9] {format %.4f [expr {abs($value) < 1e-6 ? 0.0 : $value}]}]
} -result {0.3000 0.0000 0.0000 -0.3000}

# node charge
test charge-known {the cubic of a known charge comes back as a third of the capacitance's square term} -body {
    set volts {-0.02 0.0 0.02}
    set caps [lmap v $volts {expr {2.86e-12 - 1.8e-12 * $v * $v}}]
    lassign [model::charge_cubic $volts $caps] constant cubic
    list [near $constant 2.86e-12 1e-9] [near $cubic -6e-13 1e-6]
} -result {1 1}

test charge-odd {a capacitance that tilts with the voltage keeps its square term} -body {
    set volts {-0.0193 0.0 0.0194}
    set caps [lmap v $volts {expr {2.5e-12 + 3e-12 * $v - 1.2e-12 * $v * $v}}]
    lassign [model::charge_cubic {-0.02 -0.01 0.0 0.01 0.02} \
        [lmap v {-0.02 -0.01 0.0 0.01 0.02} {expr {2.5e-12 + 3e-12 * $v - 1.2e-12 * $v * $v}}]] constant cubic
    near $cubic -4e-13 1e-6
} -result 1

test charge-one-sided {points on one side of zero fail} -body {
    model::charge_cubic {0.0 0.01 0.02} {1e-12 1e-12 1e-12}
} -returnCodes error -match glob -result {*both sides*}

test charge-garbled {a capacitance that is not a number fails} -body {
    model::charge_cubic {-0.02 0.0 0.02} {1e-12 nan 1e-12}
} -returnCodes error -match glob -result {*not a number*}

# input coupling from phasors of a known network at 165 MHz
proc network {series shunt_c shunt_g} {
    set omega [expr {2 * acos(-1) * 165e6}]
    # one volt across the pins: the gates divide it by Y_series / (Y_series + Y_shunt)
    set ys [list 0.0 [expr {$omega * $series}]]
    set yt [list [expr {$shunt_g}] [expr {$omega * ($series + $shunt_c)}]]
    set gates [measure::complex_divide $ys $yt]
    set current [measure::complex_multiply $ys [list [expr {1.0 - [lindex $gates 0]}] [expr {-[lindex $gates 1]}]]]
    return [list {1.0 0.0} $gates $current $omega]
}

test coupling-known {the series capacitance and the shunt admittance come back} -body {
    set found [model::coupling {*}[network 0.674e-12 86e-15 4.9e-5]]
    list [near [dict get $found c_c] 0.674e-12 1e-9] [near [dict get $found c_g] 86e-15 1e-9] \
        [near [dict get $found g_g] 4.9e-5 1e-9]
} -result {1 1 1}

test coupling-swapped {pins and gates swapped give no positive capacitance} -body {
    lassign [network 0.674e-12 86e-15 4.9e-5] pins gates current omega
    model::coupling $gates $pins $current $omega
} -returnCodes error -match glob -result {*not positive*}

# levels of the tone sources
test tone-alters {each tone is set to half the open-circuit peak, with the negative side inverted} -body {
    set peak [expr {[fixture::open_circuit_peak -34.0] / 2.0}]
    set commands [model::tone_alters -34.0]
    lmap command $commands expected [list "@vsrcp\[sin\] = \[ 0 $peak 160e6 " "@vsrcn\[sin\] = \[ 0 -$peak 160e6 " \
            "@vsecond_p\[sin\] = \[ 0 $peak 170e6 " "@vsecond_n\[sin\] = \[ 0 -$peak 170e6 "] {
        expr {[string first $expected $command] >= 0}
    }
} -result {1 1 1 1}

test tone-source-ac {the AC parts ride on the first tone only} -body {
    set lines [model::tone_source -34.0 1]
    list [string match "*ac 0.5 sin*" [lindex $lines 0]] [string match "*ac 0.5 180 sin*" [lindex $lines 1]] \
        [string match "*ac*" [lindex $lines 4]]
} -result {1 1 0}

# a settled record and one that is not, with the products of the transistor bench
proc record {parts stop {decay 0.0}} {
    set times {}
    set values {}
    set step [expr {1.0 / (180e6 * 40.0)}]
    for {set i 0} {$i * $step <= $stop * (1.0 + 1e-12)} {incr i} {
        set time [expr {$i * $step}]
        set value 0.0
        foreach {amplitude freq} $parts {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $freq * $time)}]
        }
        set value [expr {$value + $decay * exp(-$time / 40e-9) * sin(2 * acos(-1) * 150e6 * $time)}]
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}
set freqs {150e6 160e6 170e6 180e6}

test settled-known {a steady record gives its amplitudes and no drift} -body {
    lassign [record {1e-5 150e6 4e-3 160e6 3.5e-3 170e6 2e-5 180e6} 350e-9] times values
    lassign [model::settled_tones $times $values $::freqs {160e6 170e6} 250e-9 350e-9] amplitudes drifts
    concat [lmap found $amplitudes expected {1e-5 4e-3 3.5e-3 2e-5} {near $found $expected 1e-3}] \
        [expr {[measure::worst [lmap drift $drifts {expr {abs($drift)}}] max] < 0.01}]
} -result {1 1 1 1 1}

test settled-stop {samples after the window leave it alone} -body {
    lassign [record {1e-5 150e6 4e-3 160e6 3.5e-3 170e6 2e-5 180e6} 352e-9] times values
    set values [lmap time $times value $values {expr {$time > 350.5e-9 ? $value + 0.1 : $value}}]
    lassign [model::settled_tones $times $values $::freqs {160e6 170e6} 250e-9 350e-9] amplitudes
    lmap found $amplitudes expected {1e-5 4e-3 3.5e-3 2e-5} {near $found $expected 1e-3}
} -result {1 1 1 1}

test settled-product {a product still decaying fails} -body {
    lassign [record {1e-5 150e6 4e-3 160e6 3.5e-3 170e6 2e-5 180e6} 350e-9 3e-3] times values
    model::settled_tones $times $values $::freqs {160e6 170e6} 250e-9 350e-9
} -returnCodes error -match glob -result {*150 MHz line moves*}

test settled-tone {a tone that moves by 0.1 dB fails although a product may move by that much} -body {
    lassign [record {1e-5 150e6 4e-3 160e6 3.5e-3 170e6 2e-5 180e6} 350e-9] times values
    set values [lmap time $times value $values {expr {$time > 250e-9 ? $value + 0.0116 * 4e-3 * sin(2 * acos(-1) * 160e6 * $time) : $value}}]
    model::settled_tones $times $values $::freqs {160e6 170e6} 250e-9 350e-9
} -returnCodes error -match glob -result {*160 MHz line moves*}

# slopes and the intercept quoted only in the third-order region
proc products {level im3_db} {
    set tone [expr {pow(10.0, $level / 20.0)}]
    set product [expr {pow(10.0, $im3_db / 20.0)}]
    return [list $product $tone $tone [expr {$product * 1.5}]]
}

test intercept-known {products 60 and 56.5 dB below the tones at -34 dBm, growing 3 dB per dB, put the intercept at -5.76 dBm} -body {
    set low [products -34.0 -94.0]
    set high [products -28.0 -76.0]
    list [lmap slope [model::slopes -34.0 -28.0 $low $high] {format %.2f $slope}] \
        [format %.3f [model::intercept test -34.0 -28.0 $low $high]]
} -result {{3.00 3.00} -5.761}

test intercept-slope {a product that grows 2 dB per dB quotes no intercept} -body {
    model::intercept test -34.0 -28.0 [products -34.0 -94.0] [products -28.0 -82.0]
} -returnCodes error -match glob -result {*lower product grows 2.00 dB per dB*not in the third-order region*}

test intercept-upper {nor does an upper product that grows 4 dB per dB} -body {
    set high [products -28.0 -76.0]
    lset high 3 [expr {[lindex $high 3] * pow(10.0, 6.0 / 20.0)}]
    model::intercept test -34.0 -28.0 [products -34.0 -94.0] $high
} -returnCodes error -match glob -result {*upper product grows 4.00 dB per dB*}

test intercept-missing {a product of zero fails} -body {
    model::intercept test -34.0 -28.0 [lreplace [products -34.0 -94.0] 0 0 0.0] [products -28.0 -76.0]
} -returnCodes error -match glob -result {*no decibels*}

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

# each new term alone: twice the driver's or the nodes' cubic puts the intercept 3 dB lower, and a coupling
# capacitance equal to the gate capacitance halves the tones
test model-terms {the driver's cubic, the nodes' cubic and the input coupling act as written} -body {
    if {!$built} {
        error "openvaf did not compile the model"
    }
    set plain [dict replace $nominal c_a 1.93e-12 c_b 1.93e-12 g_a 0.2e-3 g_b 0.2e-3]
    set sets [list [dict replace $plain gain3 -0.05] [dict replace $plain gain3 -0.1] \
        [dict replace $plain q3_a -5e-13 q3_b -5e-13] [dict replace $plain q3_a -1e-12 q3_b -1e-12] \
        [dict replace $plain g3 -2e-4] [dict replace $plain g3 -2e-4 c_c 1e-12 c_g 1e-12]]
    set rows [model::two_tone terms_test $sets -40.0]
    set intercepts {}
    set tones {}
    foreach row $rows {
        lassign $row -> -> lower first second upper
        lappend intercepts [measure::iip3_dbm -40.0 $first $lower $second $upper]
        lappend tones $first
    }
    list [format %.1f [expr {[lindex $intercepts 0] - [lindex $intercepts 1]}]] \
        [format %.1f [expr {[lindex $intercepts 2] - [lindex $intercepts 3]}]] \
        [format %.1f [expr {[measure::db [lindex $tones 4]] - [measure::db [lindex $tones 5]]}]]
} -result {3.0 3.0 6.0}

file delete -force $folder
cleanupTests
