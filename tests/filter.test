package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tcl filter.tcl]

# a stand-in tuning law in place of the AC runs: the centre falls as the code rises
proc filter::centre {range code} {
    variable calls
    variable asked
    incr calls
    dict set asked $code 1
    set top [expr {$range ? 400e6 : 200e6}]
    return [expr {$top / (1.0 + $code / 14.5)}]
}

proc nearest_by_scan {range target} {
    set best 0
    for {set code 0} {$code < 64} {incr code} {
        if {abs([filter::centre $range $code] - $target) < abs([filter::centre $range $best] - $target)} {
            set best $code
        }
    }
    return $best
}

test search-high {the bisection finds the same code as a scan of all 64} -body {
    list [filter::search 1 165e6] [nearest_by_scan 1 165e6]
} -result {21 21}

test search-low {the same in the low range} -body {
    list [filter::search 0 100e6] [nearest_by_scan 0 100e6]
} -result {15 15}

test search-few-runs {the bisection asks for about eight centres, not 64} -body {
    set filter::calls 0
    filter::search 1 123e6
    expr {$filter::calls <= 10}
} -result 1

test search-fewer-codes {the guess from code 32 lands on the pair, so two codes are simulated} -body {
    set filter::asked {}
    filter::search 1 123e6
    lsort -integer [dict keys $filter::asked]
} -result {32 33}

test search-second-guess {a law whose slope is far from the guess's takes a second guess, not a walk} -body {
    rename filter::centre straight_centre
    proc filter::centre {range code} {
        variable asked
        dict set asked $code 1
        return [expr {200e6 / (1.0 + $code / 8.0)}]
    }
    set filter::asked {}
    set code [filter::search 0 165e6]
    set asked [llength [dict keys $filter::asked]]
    set found [list $code [nearest_by_scan 0 165e6]]
    rename filter::centre {}
    rename straight_centre filter::centre
    list {*}$found [expr {$asked <= 5}]
} -result {2 2 1}

test search-other-centre {a search given another centre command asks it, and not the whole filter} -body {
    proc other_centre {range code} {
        return [expr {300e6 / (1.0 + $code / 10.0)}]
    }
    set filter::calls 0
    set code [filter::search 1 100e6 ::other_centre]
    list $code $filter::calls
} -result {20 0}

test search-ends {targets beyond either end of a range give no code, and the end codes are still found} -body {
    list [filter::search 1 400e6] [filter::search 1 401e6] [filter::search 1 [filter::centre 1 63]] \
        [filter::search 1 [expr {[filter::centre 1 63] - 1e3}]]
} -result {0 {} 63 {}}

test search-bent-law {a law far from linear in 1/f still gives the scanned code} -body {
    rename filter::centre straight_centre
    proc filter::centre {range code} {
        variable calls
        incr calls
        return [expr {400e6 / (1.0 + pow($code / 20.0, 1.6))}]
    }
    set found {}
    foreach target {350e6 165e6 100e6 60e6} {
        lappend found [expr {[filter::search 1 $target] == [nearest_by_scan 1 $target]}]
    }
    rename filter::centre {}
    rename straight_centre filter::centre
    set found
} -result {1 1 1 1}

test search-out-of-range {a range that does not reach the target gives no code} -body {
    list [filter::search 0 300e6] [filter::search 1 20e6]
} -result {{} {}}

test nearest-codes-none {no range reaching the target fails} -body {
    filter::nearest_codes 1e9 select
} -returnCodes error -match glob -result {*no range reaches*}

test nearest-codes-both {165 and 100 MHz are reached by both ranges, high range first} -body {
    list [filter::nearest_codes 165e6 select] [filter::nearest_codes 100e6 hd3]
} -result {{1 21 0 3} {1 44 0 15}}

set cases [file join $here cases]

test flat-schematic {a biquad of cell instances is not flat} -body {
    filter::flat_biquad [file join $cases biquad_schematic.spice]
} -result 0

test flat-extracted {an extracted biquad of devices is flat} -body {
    filter::flat_biquad [file join $cases biquad_extracted.spice]
} -result 1

test flat-missing {a missing netlist fails} -body {
    filter::flat_biquad [file join $cases nothing.spice]
} -returnCodes error -match glob -result {*no netlist*}

test flat-no-biquad {a netlist without the biquad fails} -body {
    filter::flat_biquad [file join $cases no_biquad.spice]
} -returnCodes error -match glob -result {*holds no biquad*}

test inner-names {inner nodes keep their levels in the schematic and take underscores when flat} -body {
    set names {}
    foreach {file} {biquad_schematic.spice biquad_extracted.spice} {
        unset -nocomplain filter::flat
        set ::env(SIGNOFF_NETLIST) [file join $cases $file]
        lappend names [filter::inner xdut.xbq1 xgm1.xa.tail]
    }
    unset filter::flat
    set names
} -result {xdut.xbq1.xgm1.xa.tail xdut.xbq1.xgm1_xa_tail}

cleanupTests
