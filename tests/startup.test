package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tcl measure.tcl]
source [file join $here .. benches tcl sim.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kouri_startup_test_[pid]]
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

set vectors {a1_cm a1_dm b1_cm b1_dm a2_cm a2_dm b2_cm b2_dm}

# the settling lines of the start-up deck, from their label to the print
proc settling_lines {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set first [lsearch -regexp $lines {^\s*\* settling\s*$}]
    set last [lsearch -regexp $lines {^\s*print settle_us}]
    if {$first < 0 || $last < $first} {
        error "startup test: no settling lines in $path"
    }
    return [lrange $lines $first $last]
}

# The deck's settling lines on one pwl source per vector, all at zero unless given, after a ramp that ends at
# 20 ns in a record of 4.02 us.
proc settle {waves {deck ""}} {
    global here vectors
    if {$deck eq ""} {
        set deck [file join $here .. benches startup.sp]
    }
    set lines {}
    set index 0
    foreach vector $vectors {
        set wave [expr {[dict exists $waves $vector] ? [dict get $waves $vector] : "0 0 4.02u 0"}]
        lappend lines "v$index n$index 0 pwl($wave)" "r$index n$index 0 1k"
        incr index
    }
    lappend lines .control "tran 5n 4.02u" "let ramp_end = 20n" "let stop = 4.02u"
    set index 0
    foreach vector $vectors {
        lappend lines "let $vector = v(n$index)"
        incr index
    }
    lappend lines {*}[settling_lines $deck] .endc
    set log [sim::run settle [join $lines \n]]
    return [list [sim::value $log settle_us] [sim::value $log record_us]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test settle-known {the last node to leave 20 mV does so at 1.52 us, 1.5 us after the ramp} -body {
    lassign [settle {a1_cm {0 0.3 0.5u 0.3 1.0u 0.0 4.02u 0} b2_dm {0 0 1.0u 0.1 1.52u 0.02 2.0u 0 4.02u 0}}] value record
    list [near $value 1.5 0.02] [near $record 4.0 1e-6]
} -result {1 1}

test settle-order {the worst node wins in either order} -body {
    lassign [settle {a1_cm {0 0 1.0u 0.1 1.52u 0.02 2.0u 0 4.02u 0} b2_dm {0 0.3 0.5u 0.3 1.0u 0.0 4.02u 0}}] value
    near $value 1.5 0.02
} -result 1

test settle-sign {a node that swings below its reference counts as well} -body {
    lassign [settle {b1_cm {0 0 0.5u -0.2 1.02u -0.02 1.5u 0 4.02u 0}}] value
    near $value 1.0 0.02
} -result 1

test settle-half {a swing of 20 mV peak stays inside, one of 40 mV does not} -body {
    lassign [settle {a2_dm {0 0 0.4u 0.019 0.8u 0 4.02u 0}}] inside
    lassign [settle {a2_dm {0 0 0.4u 0.04 0.8u 0 4.02u 0}}] outside
    list [near $inside 0 1e-9] [expr {$outside > 0.3 && $outside < 0.7}]
} -result {1 1}

test settle-oscillation {a node still ringing at the end of the record reads past the row} -body {
    lassign [settle {a2_cm {0 0 1u 0.1 2u -0.1 3u 0.1 4.02u -0.1}}] value
    expr {$value > 3.9}
} -result 1

test settle-missing-vector {a vector the deck never made fails the run} -body {
    set vectors {a1_cm a1_dm b1_cm b1_dm a2_cm a2_dm b2_cm}
    catch {settle {}} message
    set vectors {a1_cm a1_dm b1_cm b1_dm a2_cm a2_dm b2_cm b2_dm}
    string match *ngspice* $message
} -result 1

test settle-no-lines {a deck without the settling lines fails} -body {
    set path [file join $folder empty.sp]
    set handle [open $path w]
    puts $handle "title\n.end"
    close $handle
    settle {} $path
} -returnCodes error -match glob -result {*no settling lines*}

file delete -force $folder
cleanupTests
