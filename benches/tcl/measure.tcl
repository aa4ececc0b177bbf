package require Tcl 8.6

namespace eval measure {
    namespace export *
}

# table reading

proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < $columns} {
            error "measure: $path has a short line: $line"
        }
        set row {}
        foreach word [lrange $words 0 [expr {$columns - 1}]] {
            if {![regexp $number $word]} {
                error "measure: $path has a value that is not a number: $word"
            }
            lappend row [expr {double($word)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        error "measure: $path holds fewer than three rows"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

proc measure::db {value} {
    if {$value <= 0} {
        error "measure: no decibels of $value"
    }
    return [expr {20.0 * log10($value)}]
}

# frequency response

proc measure::peak {freqs mags} {
    set count [llength $freqs]
    if {$count != [llength $mags] || $count < 3} {
        error "measure: a response needs equal frequency and magnitude lists of three points or more"
    }
    set best 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $mags $i] > [lindex $mags $best]} {
            set best $i
        }
    }
    if {$best == 0 || $best == $count - 1} {
        error "measure: the response peaks at the end of the sweep ([lindex $freqs $best] Hz)"
    }

    # parabola through three points in log frequency and decibels
    set x0 [expr {log([lindex $freqs [expr {$best - 1}]])}]
    set x1 [expr {log([lindex $freqs $best])}]
    set x2 [expr {log([lindex $freqs [expr {$best + 1}]])}]
    set y0 [db [lindex $mags [expr {$best - 1}]]]
    set y1 [db [lindex $mags $best]]
    set y2 [db [lindex $mags [expr {$best + 1}]]]
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curve [expr {($d12 - $d01) / ($x2 - $x0)}]
    if {$curve >= 0} {
        return [list [lindex $freqs $best] [lindex $mags $best]]
    }
    set top [expr {0.5 * ($x0 + $x1) - $d01 / (2.0 * $curve)}]
    set level [expr {$y1 + $d01 * ($top - $x1) + $curve * ($top - $x0) * ($top - $x1)}]
    return [list [expr {exp($top)}] [expr {pow(10.0, $level / 20.0)}]]
}

proc measure::crossing {freqs mags level from step} {
    set count [llength $freqs]
    for {set i $from} {$i + $step >= 0 && $i + $step < $count} {incr i $step} {
        set j [expr {$i + $step}]
        set a [lindex $mags $i]
        set b [lindex $mags $j]
        if {($a - $level) * ($b - $level) <= 0 && $a != $b} {
            set share [expr {([db $level] - [db $a]) / ([db $b] - [db $a])}]
            set low [expr {log([lindex $freqs $i])}]
            set high [expr {log([lindex $freqs $j])}]
            return [expr {exp($low + $share * ($high - $low))}]
        }
    }
    error "measure: the response never falls to [db $level] dB on one side of the peak"
}

proc measure::bandwidth {freqs mags {drop_db 3.0}} {
    lassign [peak $freqs $mags] centre top
    set level [expr {$top * pow(10.0, -$drop_db / 20.0)}]
    set index [nearest_index $freqs $centre]
    set lower [crossing $freqs $mags $level $index -1]
    set upper [crossing $freqs $mags $level $index 1]
    return [list [expr {$upper - $lower}] $lower $upper $centre $top]
}

proc measure::nearest_index {values target} {
    set best 0
    set index 0
    foreach value $values {
        if {abs($value - $target) < abs([lindex $values $best] - $target)} {
            set best $index
        }
        incr index
    }
    return $best
}

proc measure::magnitude_at {freqs mags freq} {
    set levels {}
    foreach mag $mags {
        lappend levels [db $mag]
    }
    return [expr {pow(10.0, [interpolate $freqs $levels $freq] / 20.0)}]
}

# codes and centres

proc measure::step_max_pct {centres} {
    if {[llength $centres] < 2} {
        error "measure: a step needs two centres or more"
    }
    set worst 0.0
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        if {$a <= 0 || $b <= 0} {
            error "measure: a centre frequency is not positive"
        }
        set step [expr {100.0 * abs($a - $b) / min($a, $b)}]
        set worst [expr {max($worst, $step)}]
    }
    return $worst
}

proc measure::nearest_code {centres target} {
    if {[llength $centres] == 0} {
        error "measure: no centres to choose from"
    }
    set best {}
    foreach {code centre} $centres {
        if {$best eq "" || abs($centre - $target) < abs($best_centre - $target)} {
            set best $code
            set best_centre $centre
        }
    }
    return $best
}

proc measure::reaches {low_centre high_centre target} {
    return [expr {min($low_centre, $high_centre) <= $target && $target <= max($low_centre, $high_centre)}]
}

# waveforms

proc measure::tone {times values freq start stop} {
    lassign [phasor $times $values $freq $start $stop] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# complex amplitude {real imaginary} of one frequency over a window: a cosine reads as real, a sine as negative
# imaginary
proc measure::phasor {times values freq start stop} {
    if {$stop <= $start} {
        error "measure: an empty window"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: the window runs outside the record"
    }
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    foreach time $times value $values {
        if {![string is double -strict $value] || [catch {expr {$value * 1.0}}]} {
            error "measure: a record value is not a number: $value"
        }
        set angle [expr {2.0 * $pi * $freq * $time}]
        lappend cosines [expr {$value * cos($angle)}]
        lappend sines [expr {$value * sin($angle)}]
    }
    set scale [expr {2.0 / ($stop - $start)}]
    return [list [expr {$scale * [lindex [integrate $times $cosines $start $stop] 0]}] \
        [expr {-$scale * [lindex [integrate $times $sines $start $stop] 0]}]]
}

# trapezoidal integral over the samples inside the window, and the span that they cover
proc measure::integrate {times values start stop} {
    set total 0.0
    set span 0.0
    set previous {}
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            set total [expr {$total + 0.5 * ($value + $v0) * ($time - $t0)}]
            set span [expr {$span + $time - $t0}]
        }
        set previous [list $time $value]
    }
    if {$span <= 0} {
        error "measure: no span of the record lies between $start and $stop"
    }
    return [list $total $span]
}

proc measure::decay {times values kick early_end late_start} {
    if {!($kick < $early_end && $early_end <= $late_start && $late_start < [lindex $times end])} {
        error "measure: the decay windows are out of order"
    }
    set rest {}
    foreach time $times value $values {
        if {$time <= $kick} {
            set rest $value
        }
    }
    if {$rest eq ""} {
        error "measure: the record starts after the kick"
    }
    set early 0.0
    set late 0.0
    foreach time $times value $values {
        set deviation [expr {abs($value - $rest)}]
        if {$time > $kick && $time <= $early_end} {
            set early [expr {max($early, $deviation)}]
        } elseif {$time >= $late_start} {
            set late [expr {max($late, $deviation)}]
        }
    }
    if {$early <= 0} {
        error "measure: the kick moved nothing"
    }
    return [expr {$late / $early}]
}

proc measure::settle_time {times values target tolerance {from 0.0}} {
    set settled {}
    foreach time $times value $values {
        if {$time < $from} {
            continue
        }
        if {abs($value - $target) > $tolerance} {
            set settled {}
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {$settled eq ""} {
        error "measure: the signal never settles within $tolerance of $target"
    }
    return $settled
}

proc measure::worst {values sense} {
    if {[llength $values] == 0} {
        error "measure: nothing to choose the worst of"
    }
    switch -- $sense {
        min {return [tcl::mathfunc::min {*}$values]}
        max {return [tcl::mathfunc::max {*}$values]}
        default {error "measure: worst takes min or max, not $sense"}
    }
}

proc measure::mean {times values start stop} {
    lassign [integrate $times $values $start $stop] total span
    return [expr {$total / $span}]
}

# complex numbers as {real imaginary}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        error "measure: division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

# The admittance matrix of two nodes from their impedance matrix: column k holds the node voltages for a unit
# current into node k.
proc measure::admittance {zaa zab zba zbb} {
    lassign [complex_multiply $zaa $zbb] p1 q1
    lassign [complex_multiply $zab $zba] p2 q2
    set det [list [expr {$p1 - $p2}] [expr {$q1 - $q2}]]
    set negative_ab [list [expr {-[lindex $zab 0]}] [expr {-[lindex $zab 1]}]]
    set negative_ba [list [expr {-[lindex $zba 0]}] [expr {-[lindex $zba 1]}]]
    return [list [complex_divide $zbb $det] [complex_divide $negative_ab $det] \
        [complex_divide $negative_ba $det] [complex_divide $zaa $det]]
}

# noise figure from the input-referred noise density of a source of the given resistance at the given temperature,
# referred to 290 K
proc measure::noise_figure_db {density ohms kelvin} {
    if {$density <= 0 || $ohms <= 0 || $kelvin <= 0} {
        error "measure: a noise figure needs a positive density, resistance and temperature"
    }
    set boltzmann 1.380649e-23
    set excess [expr {$density * $density - 4.0 * $boltzmann * $kelvin * $ohms}]
    return [expr {10.0 * log10(1.0 + $excess / (4.0 * $boltzmann * 290.0 * $ohms))}]
}

# fits and model figures

# Least-squares fit of i = linear * v + cubic * v^3 over |v| <= span. The even terms of a balanced cell fall out,
# because they are orthogonal to both odd terms on a window that is symmetric about zero.
proc measure::odd_cubic {volts currents span} {
    if {[llength $volts] != [llength $currents]} {
        error "measure: a fit needs equal voltage and current lists"
    }
    if {![string is double -strict $span] || $span <= 0} {
        error "measure: a fit needs a positive span, not $span"
    }
    set s2 0.0
    set s4 0.0
    set s6 0.0
    set y1 0.0
    set y3 0.0
    set count 0
    set negative 0
    set positive 0
    foreach v $volts i $currents {
        if {![string is double -strict $v] || ![string is double -strict $i] || [catch {expr {$v * $i}}]} {
            error "measure: a fit point is not a number: $v $i"
        }
        if {abs($v) > $span * (1.0 + 1e-9)} {
            continue
        }
        set v2 [expr {$v * $v}]
        set s2 [expr {$s2 + $v2}]
        set s4 [expr {$s4 + $v2 * $v2}]
        set s6 [expr {$s6 + $v2 * $v2 * $v2}]
        set y1 [expr {$y1 + $v * $i}]
        set y3 [expr {$y3 + $v * $v2 * $i}]
        incr count
        if {$v < -0.5 * $span} {
            incr negative
        } elseif {$v > 0.5 * $span} {
            incr positive
        }
    }
    if {$count < 5 || $negative < 2 || $positive < 2} {
        error "measure: a fit needs five points or more, reaching both ends of the span"
    }
    set det [expr {$s2 * $s6 - $s4 * $s4}]
    if {$det <= 0} {
        error "measure: the fit points do not set a cubic"
    }
    return [list [expr {($s6 * $y1 - $s4 * $y3) / $det}] [expr {($s2 * $y3 - $s4 * $y1) / $det}]]
}

# linear interpolation in log frequency
proc measure::interpolate {freqs values freq} {
    set count [llength $freqs]
    if {$count != [llength $values] || $count < 2} {
        error "measure: interpolation needs equal lists of two points or more"
    }
    if {$freq < [lindex $freqs 0] || $freq > [lindex $freqs end]} {
        error "measure: $freq Hz lies outside the sweep"
    }
    for {set i 1} {$i < $count} {incr i} {
        set high [lindex $freqs $i]
        if {$high >= $freq} {
            set low [lindex $freqs [expr {$i - 1}]]
            set share [expr {$high == $low ? 0.0 : log($freq / $low) / log($high / $low)}]
            set a [lindex $values [expr {$i - 1}]]
            return [expr {$a + $share * ([lindex $values $i] - $a)}]
        }
    }
}

# the largest |value/reference - 1| in percent, and the index where it lies
proc measure::worst_error_pct {values references} {
    if {[llength $values] == 0 || [llength $values] != [llength $references]} {
        error "measure: an error needs equal lists of values and references"
    }
    set worst -1.0
    set where 0
    set index 0
    foreach value $values reference $references {
        if {![string is double -strict $value] || ![string is double -strict $reference] || $reference == 0} {
            error "measure: no error of $value against $reference"
        }
        set error_pct [expr {100.0 * abs($value / $reference - 1.0)}]
        if {$error_pct > $worst} {
            set worst $error_pct
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

# Input intercept from one two-tone level: each third-order product against the fundamental next to it, the
# lower of the two intercepts. Amplitudes are in any one unit, the level in dBm.
proc measure::iip3_dbm {pin_dbm fundamental_low im3_low fundamental_high im3_high} {
    set intercepts {}
    foreach fundamental [list $fundamental_low $fundamental_high] im3 [list $im3_low $im3_high] {
        lappend intercepts [expr {$pin_dbm + ([db $fundamental] - [db $im3]) / 2.0}]
    }
    return [worst $intercepts min]
}

# growth of a product in dB per dB of input between two levels
proc measure::slope {pin_low level_low pin_high level_high} {
    if {$pin_high == $pin_low} {
        error "measure: a slope needs two different input levels"
    }
    return [expr {([db $level_high] - [db $level_low]) / ($pin_high - $pin_low)}]
}
