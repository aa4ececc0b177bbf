package require Tcl 8.6

namespace eval fixture {
    # -25 dBm available from a 50 ohm differential source is 35.6 mV peak, open circuit, across the pair
    variable source_ohm 50.0
}

proc fixture::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "fixture: code $code is not a 6-bit code"
    }
    set bits {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

proc fixture::open_circuit_peak {dbm} {
    variable source_ohm
    return [expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Supply, reference current, range and code pins. The code comes from DC sources, or from tune_ctrl when logic is set.
proc fixture::pins {range code {logic 0}} {
    set lines [list "vdd vdd 0 {vdd}" "iiref vdd iref dc 100u"]
    if {$logic} {
        return $lines
    }
    lappend lines "vrange range_hi 0 [expr {$range ? "{vdd}" : "0"}]"
    foreach bit {5 4 3 2 1 0} level [bits $code] {
        lappend lines "vcode$bit code$bit 0 [expr {$level ? "{vdd}" : "0"}]"
    }
    return $lines
}

# The differential source: two halves of 25 ohm, each driven by its own waveform
proc fixture::source {positive negative} {
    variable source_ohm
    set half [expr {$source_ohm / 2.0}]
    return [list "vsrcp srcp 0 $positive" "vsrcn srcn 0 $negative" "rsrcp srcp in_p $half" "rsrcn srcn in_n $half"]
}

proc fixture::ac_source {} {
    return [source "dc 0 ac 0.5" "dc 0 ac 0.5 180"]
}

# The filter with its mixer-input load
proc fixture::filter {} {
    return [list \
        "xdut vdd 0 in_p in_n out_p out_n iref range_hi code5 code4 code3 code2 code1 code0 kouri_track" \
        "rmixer out_p out_n 1k" \
        "cmixer out_p out_n 1p"]
}

proc fixture::deck {args} {
    return [join [concat {*}$args] \n]
}
