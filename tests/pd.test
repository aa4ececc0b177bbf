package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tcl measure.tcl]
source [file join $here .. benches tcl sim.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kouri_pd_test_[pid]]
file mkdir $folder
foreach {name text} {header.spice ".temp 27\n" cells.spice "* no cells\n"} {
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle $text
    close $handle
}
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_HEADER) [file join $folder header.spice]
set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
set env(SPICE_USERINIT_DIR) $folder

set deck [file join $here .. benches pd.sp]
set vectors {vcm a1_cm a1_dm b1_cm b1_dm a2_cm a2_dm b2_cm b2_dm}

# lines of the power-down deck from a label to the first line that matches a pattern
proc deck_lines {first last} {
    set handle [open $::deck r]
    set lines [split [read $handle] \n]
    close $handle
    set from [lsearch -regexp $lines "^\\* $first"]
    set to [lsearch -start [expr {max($from, 0)}] -regexp $lines $last]
    if {$from < 0 || $to < $from} {
        error "pd test: no lines from '$first' to '$last' in $::deck"
    }
    return [lrange $lines $from $to]
}

# The deck's wake-up lines on one pwl source per vector, vcm at 0.6 V and every other vector at zero unless given,
# in the deck's record of 28.5 us.
proc wake {waves} {
    global vectors
    set lines {}
    set index 0
    foreach vector $vectors {
        set level [expr {$vector eq "vcm" ? 0.6 : 0}]
        set wave [expr {[dict exists $waves $vector] ? [dict get $waves $vector] : "0 $level 28.5u $level"}]
        lappend lines "v$index n$index 0 pwl($wave)" "r$index n$index 0 1k"
        incr index
    }
    lappend lines .control "tran 5n 28.5u"
    set index 0
    foreach vector $vectors {
        lappend lines "let $vector = v(n$index)"
        incr index
    }
    lappend lines {*}[lrange [deck_lines wake-up {^print}] 0 end-1] "print wake_us" .endc
    set log [sim::run wake [join $lines \n]]
    return [sim::value $log wake_us]
}

# The deck's supply lines on a supply source whose load draws the given current in each power-down stretch
proc off_current {first second third} {
    set lines [list "vdd vdd 0 1.2" \
        "iload vdd 0 pwl(0 ${first}u 1u ${first}u 1.01u 0 8u 0 8.01u ${second}u 18.5u ${second}u 18.51u 0 25u 0 25.01u ${third}u 28.5u ${third}u)" \
        "vref feed 0 0" "rfeed feed 0 1k" .control "tran 5n 28.5u"]
    lappend lines {*}[lrange [deck_lines {supply and reference current while off} {^\* supply current once awake}] 0 end-1] \
        "print pd_idd_ua" .endc
    set log [sim::run off [join $lines \n]]
    return [sim::value $log pd_idd_ua]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test wake-known {a node that leaves 20 mV for the last time 0.6 us after pd falls gives 0.6 us} -body {
    near [wake {a1_cm {0 0 18.49u 0 18.5u 0.5 18.8u 0.1 19.1u 0.02 19.3u 0 28.5u 0}}] 0.6 0.02
} -result 1

test wake-order {the slowest stretch wins whichever stretch it is} -body {
    set first [wake {b2_dm {0 0 0.99u 0 1u 0.3 1.9u 0.02 2.0u 0 28.5u 0} a1_cm {0 0 25.99u 0 26u 0.3 26.4u 0.02 26.5u 0 28.5u 0}}]
    set second [wake {b2_dm {0 0 0.99u 0 1u 0.3 1.4u 0.02 1.5u 0 28.5u 0} a1_cm {0 0 25.99u 0 26u 0.3 26.9u 0.02 27u 0 28.5u 0}}]
    list [near $first 0.9 0.02] [near $second 0.9 0.02]
} -result {1 1}

test wake-sign {a node below vcm counts as well as one above} -body {
    near [wake {b1_cm {0 0 0.99u 0 1u -0.2 2.0u -0.02 2.1u 0 28.5u 0}}] 1.0 0.02
} -result 1

test wake-vcm {vcm still moving towards its final level counts} -body {
    near [wake {vcm {0 0.6 0.99u 0.6 1u 0 2.2u 0.58 2.3u 0.6 28.5u 0.6}}] 1.2 0.02
} -result 1

test wake-stuck {a node still off at the end of a stretch reads as the stretch's end} -body {
    near [wake {a2_cm {0 0 18.49u 0 18.5u 0.4 28.5u 0.4}}] 2.47 0.02
} -result 1

test wake-power-down {nodes that move while pd is high do not count} -body {
    near [wake {a1_dm {0 0 3.99u 0 4u 0.5 17u 0.5 18u 0 28.5u 0}}] 0.0 0.001
} -result 1

test wake-missing {a missing vector fails the run} -body {
    set vectors {vcm a1_cm a1_dm b1_cm b1_dm a2_cm a2_dm b2_cm}
    wake {}
} -cleanup {
    set vectors {vcm a1_cm a1_dm b1_cm b1_dm a2_cm a2_dm b2_cm b2_dm}
} -returnCodes error -result * -match glob

test off-known {the highest current in the three power-downs, in uA} -body {
    near [off_current 3 7 5] 7.0 0.05
} -result 1

test off-order {the highest current wins in either order} -body {
    list [near [off_current 9 2 4] 9.0 0.05] [near [off_current 2 4 9] 9.0 0.05]
} -result {1 1}

file delete -force $folder
cleanupTests
