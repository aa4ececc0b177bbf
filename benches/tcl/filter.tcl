package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] fixture.tcl]

namespace eval filter {
    variable cache [dict create]
    variable sweep "ac dec 200 20meg 2g"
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
    set name ac_r${range}_c$code
    set control [list .control "set wr_singlescale" $sweep \
        "let hout = mag(v(out_p) - v(out_n))" \
        "let ha1 = mag(v(xdut.a1p) - v(xdut.a1n))" \
        "let ha2 = mag(v(xdut.a2p) - v(xdut.a2n))" \
        "wrdata $name.txt hout ha1 ha2" .endc]
    sim::run $name [fixture::deck [fixture::pins $range $code] [fixture::ac_source] [fixture::filter] $control] kouri_track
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

# The code whose centre is nearest the target, or "" where the range does not reach it. The centre falls as the
# code rises, so a bisection between the range's ends finds it.
proc filter::search {range target} {
    set top [centre $range 0]
    set bottom [centre $range 63]
    if {![measure::reaches $top $bottom $target]} {
        return ""
    }
    set low 0
    set high 63
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[centre $range $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [measure::nearest_code [list $low [centre $range $low] $high [centre $range $high]] $target]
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

# Operating point at the high range and code 32: the smallest tail drain and PMOS load drop of the Gm cells of
# each biquad {path node_a node_b}, and the smallest driver sink drain where there is a driver.
proc filter::operating_point {lines vcm biquads {driver 1} {parents kouri_track}} {
    set tails {}
    set loads {}
    foreach {path node_a node_b} $biquads {
        foreach {cell output} [list xgm1 $node_a xgm3 $node_b xgm4 $node_a] {
            set half $path.$cell.xa
            lappend tails "v($half.tail)"
            lappend loads "v($half.supply) - v(${output}p)" "v($half.supply) - v(${output}n)"
        }
    }
    set control [list .control op "let vcm_v = v($vcm)" "print vcm_v"]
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
    lappend control .endc
    set log [sim::run headroom [fixture::deck $lines $control] $parents]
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

proc filter::headroom {} {
    operating_point [concat [fixture::pins 1 32] [fixture::ac_source] [fixture::filter]] xdut.vcm \
        {xdut.xbq1 xdut.a1 xdut.xbq1.b xdut.xbq2 xdut.a2 xdut.xbq2.b}
}
