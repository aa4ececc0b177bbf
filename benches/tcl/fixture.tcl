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

# Supply, reference current, range, power-down and code pins. They come from DC sources, or from tune_ctrl when logic
# is set.
proc fixture::pins {range code {logic 0}} {
    set lines [list "vdd vdd 0 {vdd}" "iiref vdd iref dc 100u"]
    if {$logic} {
        return $lines
    }
    lappend lines "vrange range_hi 0 [expr {$range ? "{vdd}" : "0"}]" "vpd pd 0 0"
    foreach bit {5 4 3 2 1 0} level [bits $code] {
        lappend lines "vcode$bit code$bit 0 [expr {$level ? "{vdd}" : "0"}]"
    }
    return $lines
}

# alter commands that move the range and code pins of a deck made by pins
proc fixture::alters {range code} {
    set vdd [sim::setting SIGNOFF_VDD]
    set lines [list "alter vrange dc=[expr {$range ? $vdd : 0}]"]
    foreach bit {5 4 3 2 1 0} level [bits $code] {
        lappend lines "alter vcode$bit dc=[expr {$level * $vdd}]"
    }
    return $lines
}

# KLU factors the extracted netlist faster than the default solver. .noise needs the default one.
proc fixture::solver {} {
    return [list ".options klu"]
}

# Levels of the bias block alone at this corner: its outputs, its inner nodes and the reference input
proc fixture::bias_levels {} {
    variable levels
    if {[info exists levels]} {
        return $levels
    }
    set lines [list "vdd vdd 0 {vdd}" "iiref vdd iref dc 100u" "vrange range_hi 0 {vdd}" \
        "xbias vdd 0 iref range_hi 0 vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias"]
    set probes {}
    foreach name {vcm vb_n vb_p vb_cm vb_sf vg_sf iref} {
        lappend probes $name $name
    }
    foreach name {reference feed source tail follower} {
        lappend probes $name xbias.$name
    }
    set control [list .control op]
    foreach {name node} $probes {
        lappend control "let level_$name = v($node)" "print level_$name"
    }
    lappend control .endc
    set log [sim::run bias_levels [deck $lines $control] bias]
    set levels [dict create vdd [sim::setting SIGNOFF_VDD]]
    foreach {name node} $probes {
        dict set levels $name [sim::value $log level_$name]
    }
    return $levels
}

# .nodeset lines from the bias levels. Integrator nodes start at vcm, the driver outputs at the follower replica's
# level, and each cmfb output 40 mV below vb_p, where it rests within 15 mV at every corner.
# The reference input and the bias block's inner nodes need their levels too, and the range inverters their logic
# levels, the power-down inverter among them: without them the operating point at slow_cold takes gmin stepping,
# at five times the cost.
proc fixture::nodeset_lines {levels prefix integrators feedbacks {outputs {}} {range 1}} {
    set lines {}
    foreach name {vcm vb_n vb_p vb_cm vb_sf vg_sf} {
        lappend lines [format ".nodeset v(%s%s)=%.4f" $prefix $name [dict get $levels $name]]
    }
    lappend lines [format ".nodeset v(iref)=%.4f" [dict get $levels iref]]
    foreach name {reference feed source tail follower} {
        lappend lines [format ".nodeset v(%sxbias.%s)=%.4f" $prefix $name [dict get $levels $name]]
    }
    set vdd [dict get $levels vdd]
    lappend lines [format ".nodeset v(%sen_b)=%.4f" $prefix [expr {$range ? $vdd : 0.0}]] \
        [format ".nodeset v(%sxbias.range_b)=%.4f" $prefix [expr {$range ? 0.0 : $vdd}]] \
        [format ".nodeset v(%sxbias.pd_b)=%.4f" $prefix $vdd]
    set feedback [expr {[dict get $levels vb_p] - 0.04}]
    foreach {nodes level} [list $integrators [dict get $levels vcm] $feedbacks $feedback \
            $outputs [dict get $levels follower]] {
        foreach node $nodes {
            lappend lines [format ".nodeset v(%s)=%.4f" $node $level]
        }
    }
    return $lines
}

# nodesets for the whole filter of the filter lines below, at the range it starts in
proc fixture::filter_nodesets {{range 1}} {
    set integrators {xdut.gin_p xdut.gin_n xdut.a1p xdut.a1n xdut.a2p xdut.a2n}
    set feedbacks {}
    foreach biquad {xdut.xbq1 xdut.xbq2} {
        lappend integrators $biquad.bp $biquad.bn
        lappend feedbacks $biquad.vcmfb_a $biquad.vcmfb_b
    }
    return [nodeset_lines [bias_levels] xdut. $integrators $feedbacks {out_p out_n} $range]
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

# The filter with its mixer-input load, and the nodesets for its operating point at the starting range, or none
# where the supply starts at zero (range "")
proc fixture::filter {{range 1}} {
    return [concat [expr {$range ne "" ? [filter_nodesets $range] : {}}] [list \
        "xdut vdd 0 in_p in_n out_p out_n iref range_hi pd code5 code4 code3 code2 code1 code0 kouri_track" \
        ".include \"[file join $sim::root benches top_wires.spice]\"" \
        "rmixer out_p out_n 1k" \
        "cmixer out_p out_n 1p"]]
}

proc fixture::deck {args} {
    return [join [concat {*}$args] \n]
}
