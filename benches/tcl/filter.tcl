package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] fixture.tcl]

namespace eval filter {
    variable cache [dict create]
    # 50 points a decade keep the centre within 0.1% and Q within 0.3% of a 200-point sweep, at a quarter of the time
    variable sweep "ac dec 50 20meg 1g"
}

# An ngspice with the whole filter, kept open for the code searches and the sweeps. The sources default to the
# AC source; a bench that also runs a transient gives sources with both parts.
proc filter::start {{sources {}}} {
    if {![llength $sources]} {
        set sources [fixture::ac_source]
    }
    sim::start filter [fixture::deck [fixture::pins 1 0] $sources [fixture::filter] [fixture::solver]] kouri_track
}

# Whole-filter AC at one range and code. Columns: frequency, then |out|, |node A1|, |node A2| against the
# open-circuit source voltage.
proc filter::response {range code} {
    variable cache
    variable sweep
    set key $range/$code
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    if {![sim::running]} {
        start
    }
    set name ac_r${range}_c$code
    sim::send [concat [fixture::alters $range $code] [list "set wr_singlescale" $sweep \
        "let hout = mag(v(out_p) - v(out_n))" \
        "let ha1 = mag(v(xdut.a1p) - v(xdut.a1n))" \
        "let ha2 = mag(v(xdut.a2p) - v(xdut.a2n))" \
        "wrdata $name.txt hout ha1 ha2" "destroy all"]]
    set rows [sim::table $name.txt 4]
    set freqs [measure::column $rows 0]
    set out [measure::column $rows 1]
    set first [measure::column $rows 2]
    set second {}
    foreach a1 $first a2 [measure::column $rows 3] {
        lappend second [expr {$a2 / $a1}]
    }
    lassign [measure::bandwidth $freqs $out] width lower upper centre top
    set result [dict create freqs $freqs out $out centre $centre gain $top bw $width \
        q1 [biquad_q $freqs $first] q2 [biquad_q $freqs $second]]
    dict set cache $key $result
    return $result
}

proc filter::biquad_q {freqs mags} {
    lassign [measure::bandwidth $freqs $mags] width lower upper centre
    return [expr {$centre / $width}]
}

proc filter::centre {range code} {
    return [dict get [response $range $code] centre]
}

# The code whose centre is nearest the target, or "" where the range does not reach it. 1/f is close to linear
# in the code, as the capacitance is, and rises by about 6.3% of its code-0 value a code in the high range and 7% in
# the low range on the drawn biquad (5.7 to 7.5% over the corners). So the search guesses from the centre at code
# 32, guesses again through the two codes simulated where that misses the pair, and walks to the pair of codes that
# brackets the target. centre gives the centre of a range and code: the whole filter's unless another is named.
proc filter::search {range target {centre ::filter::centre}} {
    set slope [expr {$range ? 0.063 : 0.070}]
    set middle 32
    set guess [expr {(([$centre $range $middle] / $target) * (1.0 + $middle * $slope) - 1.0) / $slope}]
    set low [expr {min(62, max(0, int(floor($guess))))}]
    if {![measure::reaches [$centre $range $low] [$centre $range [expr {$low + 1}]] $target]} {
        set other [expr {$low == $middle ? $low + 1 : $low}]
        set inverse_middle [expr {1.0 / [$centre $range $middle]}]
        set inverse_other [expr {1.0 / [$centre $range $other]}]
        set guess [expr {$middle + (1.0 / $target - $inverse_middle) * ($other - $middle) / ($inverse_other - $inverse_middle)}]
        set low [expr {min(62, max(0, int(floor($guess))))}]
    }
    while {$low > 0 && [$centre $range $low] <= $target} {
        incr low -1
    }
    while {$low < 62 && [$centre $range [expr {$low + 1}]] > $target} {
        incr low
    }
    set high [expr {$low + 1}]
    if {![measure::reaches [$centre $range $low] [$centre $range $high] $target]} {
        return ""
    }
    return [measure::nearest_code [list $low [$centre $range $low] $high [$centre $range $high]] $target]
}

# {range code} for every range that reaches the target, with a note for each one that does not
proc filter::nearest_codes {target bench} {
    set found {}
    foreach range [ranges] {
        set code [search $range $target]
        if {$code eq ""} {
            puts "note: the [range_name $range] range does not reach [expr {$target / 1e6}] MHz"
        } else {
            lappend found $range $code
        }
    }
    if {![llength $found]} {
        error "$bench: no range reaches [expr {$target / 1e6}] MHz"
    }
    return $found
}

# the code nearest the target in one range, which must reach it
proc filter::nearest_code {range target bench} {
    set code [search $range $target]
    if {$code eq ""} {
        error "$bench: the [range_name $range] range does not reach [expr {$target / 1e6}] MHz"
    }
    puts "[range_name $range] range: code $code"
    return $code
}

proc filter::ranges {} {
    return {1 0}
}

proc filter::range_name {range} {
    return [expr {$range ? "high" : "low"}]
}

# A node inside the biquad at path: the drawn biquad is extracted flat, so its inner nodes are named with
# underscores (xgm1_xa_tail) where the schematic has levels (xgm1.xa.tail).
proc filter::inner {path node} {
    variable flat
    if {![info exists flat]} {
        set flat [flat_biquad [sim::setting SIGNOFF_NETLIST]]
    }
    if {$flat} {
        return $path.[string map {. _} $node]
    }
    return $path.$node
}

proc filter::flat_biquad {netlist} {
    set text [sim::netlist_text $netlist]
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "biquad"}]
            incr found $inside
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^x} $words]} {
            return [expr {[lindex $words end] ni {gm_in gm_cell cmfb cap_bank}}]
        }
    }
    if {!$found} {
        error "filter: the netlist $netlist holds no biquad"
    }
    error "filter: the biquad in $netlist holds no instance"
}

# Operating point at the high range and code 32, from a deck of its own lines or in the open ngspice: the smallest
# tail drain and PMOS load drop of the Gm cells of each biquad {path node_a node_b}, and the smallest driver sink
# drain where there is a driver.
proc filter::operating_point {lines vcm biquads {driver 1} {parents kouri_track}} {
    set tails {}
    set loads {}
    foreach {path node_a node_b} $biquads {
        foreach {cell output} [list xgm1 $node_a xgm3 $node_b xgm4 $node_a] {
            set tail [inner $path $cell.xa.tail]
            set supply [inner $path $cell.xa.supply]
            lappend tails "v($tail)"
            lappend loads "v($supply) - v(${output}p)" "v($supply) - v(${output}n)"
        }
    }
    set control [list op "let vcm_v = v($vcm)" "print vcm_v"]
    if {$driver} {
        lappend control "let sink_p = v(out_p)" "let sink_n = v(out_n)" "print sink_p sink_n"
    }
    foreach {name list} [list tail $tails load $loads] {
        set index 0
        foreach probe $list {
            lappend control "let ${name}_$index = $probe" "print ${name}_$index"
            incr index
        }
    }
    if {[llength $lines]} {
        set log [sim::run headroom [fixture::deck $lines .control $control .endc] $parents]
    } else {
        set log [sim::send [concat [fixture::alters 1 32] $control]]
    }
    sim::report vcm_v [sim::value $log vcm_v]
    set groups [list tail_vds_min_v tail [llength $tails] load_vsd_min_v load [llength $loads]]
    if {$driver} {
        lappend groups sink_vds_min_v sink 0
    }
    foreach {name prefix count} $groups {
        set values {}
        if {$prefix eq "sink"} {
            lappend values [sim::value $log sink_p] [sim::value $log sink_n]
        }
        for {set index 0} {$index < $count} {incr index} {
            lappend values [sim::value $log ${prefix}_$index]
        }
        sim::report $name [measure::worst $values min]
    }
}

# operating point of the whole filter at the high range and code 32, in the open ngspice
proc filter::headroom {} {
    if {![sim::running]} {
        start
    }
    operating_point {} xdut.vcm {xdut.xbq1 xdut.a1 xdut.xbq1.b xdut.xbq2 xdut.a2 xdut.xbq2.b}
}
