package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tcl measure.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# a band-pass with a known centre and bandwidth
test peak-known {the centre of a Q = 5 band-pass at 100 MHz} -body {
    set rows [measure::read_table [case bandpass_ac.txt] 2]
    lassign [measure::peak [measure::column $rows 0] [measure::column $rows 1]] centre top
    list [near $centre 100e6 0.002] [near $top 2.0 0.01]
} -result {1 1}

test bandwidth-known {the -3 dB band of the same band-pass is f0/Q} -body {
    set rows [measure::read_table [case bandpass_ac.txt] 2]
    lassign [measure::bandwidth [measure::column $rows 0] [measure::column $rows 1]] width lower upper
    list [near $width 20e6 0.01] [expr {$lower < 100e6 && $upper > 100e6}]
} -result {1 1}

test peak-at-edge {a response that peaks at the sweep's end has no centre} -body {
    measure::peak {1e6 2e6 3e6} {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*end of the sweep*}

test bandwidth-no-crossing {a flat response has no -3 dB band} -body {
    measure::bandwidth {1e6 2e6 3e6 4e6} {1.0 1.01 1.02 1.0}
} -returnCodes error -match glob -result {*never falls*}

test magnitude-between-points {interpolation between two sweep points} -body {
    format %.4f [measure::magnitude_at {1e6 4e6} {1.0 4.0} 2e6]
} -result 2.0000

# files
test table-missing {a missing data file fails} -body {
    measure::read_table [case no_such_file.txt] 2
} -returnCodes error -match glob -result {*no data file*}

test table-garbled {a value that is not a number fails} -body {
    measure::read_table [case garbled_ac.txt] 2
} -returnCodes error -match glob -result {*not a number*}

test table-short-line {a line with a missing column fails} -body {
    measure::read_table [case short_line_ac.txt] 2
} -returnCodes error -match glob -result {*short line*}

# tones
proc record {parts count stop} {
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        # uneven steps, as a transient gives
        set time [expr {$stop * ($i + 0.3 * sin($i)) / $count}]
        set value 0.0
        foreach {amplitude freq phase} $parts {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $freq * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test tone-two-tones {each of two tones is read apart from the other} -body {
    lassign [record {0.3 100e6 0.4 0.01 300e6 1.1} 20000 500e-9] times values
    set wanted [measure::tone $times $values 100e6 300e-9 500e-9]
    set third [measure::tone $times $values 300e6 300e-9 500e-9]
    list [near $wanted 0.3 0.01] [near $third 0.01 0.02]
} -result {1 1}

test tone-window-outside {a window past the record fails} -body {
    lassign [record {0.3 100e6 0} 100 100e-9] times values
    measure::tone $times $values 100e6 50e-9 200e-9
} -returnCodes error -match glob -result {*outside the record*}

# decay
proc ringing {rate} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 0.25e-9}]
        lappend times $time
        lappend values [expr {$time < 10e-9 ? 0.5 : 0.5 + exp(-$rate * ($time - 10e-9)) * sin(2 * acos(-1) * 165e6 * ($time - 10e-9))}]
    }
    return [list $times $values]
}

test decay-damped {a ringing that dies falls below 0.1 late in the record} -body {
    lassign [ringing 5e7] times values
    expr {[measure::decay $times $values 10e-9 100e-9 800e-9] < 0.01}
} -result 1

test decay-growing {a ringing that grows is above 1} -body {
    lassign [ringing -2e6] times values
    expr {[measure::decay $times $values 10e-9 100e-9 800e-9] > 1.0}
} -result 1

test decay-order {windows out of order fail} -body {
    lassign [ringing 5e7] times values
    measure::decay $times $values 10e-9 900e-9 800e-9
} -returnCodes error -match glob -result {*out of order*}

# codes
test step-both-orders {the largest step is found whichever way the centres run} -body {
    set centres {400e6 380e6 300e6 290e6}
    list [format %.3f [measure::step_max_pct $centres]] [format %.3f [measure::step_max_pct [lreverse $centres]]]
} -result {26.667 26.667}

test step-negative {a centre that is not positive fails} -body {
    measure::step_max_pct {100e6 -1}
} -returnCodes error -match glob -result {*not positive*}

test nearest-code-both-orders {the code nearest 165 MHz, either order} -body {
    list [measure::nearest_code {10 170e6 11 158e6 12 150e6} 165e6] [measure::nearest_code {12 150e6 11 158e6 10 170e6} 165e6]
} -result {10 10}

test nearest-code-empty {no centres fails} -body {
    measure::nearest_code {} 165e6
} -returnCodes error -match glob -result {*no centres*}

test reaches {a range reaches a frequency between its ends, whichever end is given first} -body {
    list [measure::reaches 400e6 76e6 165e6] [measure::reaches 76e6 400e6 165e6] [measure::reaches 200e6 38e6 300e6]
} -result {1 1 0}

test worst-both-orders {the worst of unequal values, both orders} -body {
    list [measure::worst {3 1 2} min] [measure::worst {2 1 3} min] [measure::worst {1 3 2} max] [measure::worst {2 3 1} max]
} -result {1 1 3 3}

test worst-empty {nothing to choose from fails} -body {
    measure::worst {} min
} -returnCodes error -match glob -result {*nothing*}

test settle-known {a step that settles at 1 us} -body {
    set times {0 0.5e-6 1e-6 1.5e-6 2e-6}
    set values {0 0.3 0.6 0.6 0.6}
    measure::settle_time $times $values 0.6 0.01
} -result 1e-6

test settle-never {a signal that never settles fails} -body {
    measure::settle_time {0 1 2} {0 1 0} 0.6 0.01
} -returnCodes error -match glob -result {*never settles*}

test db-known {decibels of 10 and of nothing} -body {
    list [format %.1f [measure::db 10]] [catch {measure::db 0}]
} -result {20.0 1}

test mean-known {the mean of a ramp from 0 to 2 is 1, with uneven steps} -body {
    format %.6f [measure::mean {0 0.1 0.5 1.0 1.2} {0 0.2 1.0 2.0 9.0} 0 1.0]
} -result 1.000000

test mean-empty {a window with no span fails} -body {
    measure::mean {0 1 2} {0 1 2} 5 6
} -returnCodes error -match glob -result {*no span*}

# two nodes, each with its own conductance and capacitance, coupled both ways as in a biquad
test admittance-known {the admittance matrix is recovered from the impedance matrix} -body {
    set omega [expr {2 * acos(-1) * 165e6}]
    set yaa [list 0.2e-3 [expr {$omega * 1e-12}]]
    set ybb [list 0.3e-3 [expr {$omega * 1e-12}]]
    set yab {2e-3 0}
    set yba {-2e-3 0}
    # invert by hand: Z = Y^-1
    lassign [measure::admittance $yaa $yab $yba $ybb] zaa zab zba zbb
    lassign [measure::admittance $zaa $zab $zba $zbb] gaa gab gba gbb
    list [format %.4f [expr {[lindex $gaa 0] * 1e3}]] [format %.4f [expr {[lindex $gbb 0] * 1e3}]] \
        [format %.4f [expr {[lindex $gab 0] * 1e3}]] [format %.4f [expr {[lindex $gba 0] * 1e3}]]
} -result {0.2000 0.3000 2.0000 -2.0000}

test admittance-direct {an upper triangular matrix, so a swap of the corner terms shows} -body {
    lassign [measure::admittance {1 0} {2 0} {0 0} {1 0}] yaa yab yba ybb
    lmap value [list $yaa $yab $yba $ybb] {format %.3f [lindex $value 0]}
} -result {1.000 -2.000 0.000 1.000}

test admittance-singular {a singular matrix fails} -body {
    measure::admittance {1 0} {1 0} {1 0} {1 0}
} -returnCodes error -match glob -result {*complex zero*}

# noise figure
test noise-figure-source-only {the source's own noise alone is 0 dB} -body {
    set density [expr {sqrt(4 * 1.380649e-23 * 290.0 * 50.0)}]
    format %.3f [measure::noise_figure_db $density 50.0 290.0]
} -result 0.000

test noise-figure-doubled {twice the source's noise power is 3 dB} -body {
    set density [expr {sqrt(2 * 4 * 1.380649e-23 * 290.0 * 50.0)}]
    format %.2f [measure::noise_figure_db $density 50.0 290.0]
} -result 3.01

test noise-figure-hot-source {a hot source's own excess is taken out} -body {
    set density [expr {sqrt(4 * 1.380649e-23 * 358.15 * 50.0 + 4 * 1.380649e-23 * 290.0 * 50.0)}]
    format %.2f [measure::noise_figure_db $density 50.0 358.15]
} -result 3.01

test noise-figure-garbled {no density fails} -body {
    measure::noise_figure_db 0 50.0 290.0
} -returnCodes error -match glob -result {*positive*}

cleanupTests
