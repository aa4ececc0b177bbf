package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tcl measure.tcl]
source [file join $here .. benches tcl sim.tcl]
source [file join $here .. benches tcl fixture.tcl]

# a corner with no kit: an empty header and netlist in a folder of its own
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kouri_sim_test_[pid]]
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

test run-divider {a divider of 1k over 3k from 2 V gives 1.5 V} -body {
    set log [sim::run divider "v1 a 0 dc 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc"]
    format %.3f [sim::value $log vb]
} -result 1.500

test run-broken {a deck that ngspice refuses fails} -body {
    sim::run broken "v1 a 0 dc 2\nr1 a b\n.control\nop\nprint v(b)\n.endc"
} -returnCodes error -match glob -result {*ngspice*}

test run-no-corner {no run folder fails} -body {
    set saved $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
    catch {sim::run divider "r1 a 0 1k"} message
    set env(SIGNOFF_DIR) $saved
    set message
} -match glob -result {*SIGNOFF_DIR is not set*}

test values-known {name = value lines, in lower case, with other lines passed over} -body {
    set found [sim::values "f0_MHz = 1.5e2\nnoise here\nq = 4.5 at= 3\nv(a) = 1.0e+00,0.0e+00"]
    list [dict get $found f0_mhz] [dict get $found q] [dict exists $found v]
} -result {1.5e2 4.5 0}

test value-missing {a value that was never printed fails} -body {
    sim::value "q = 4.5" bw
} -returnCodes error -match glob -result {*no value of bw*}

test errors-known {error lines are found, other lines are not} -body {
    llength [sim::errors "Error: unknown subckt\nTimestep too small; time = 1e-9\nNote: fine\nerror free\nWarning: 'r1 a b' is not a valid resistor instance line, ignored!"]
} -result 3

test bits-known {code 37 is 100101, most significant bit first} -body {
    fixture::bits 37
} -result {1 0 0 1 0 1}

test bits-range {a code past 63 fails} -body {
    fixture::bits 64
} -returnCodes error -match glob -result {*not a 6-bit code*}

test source-level {-25 dBm available from 50 ohm is 35.6 mV peak, open circuit} -body {
    format %.4f [fixture::open_circuit_peak -25.0]
} -result 0.0356

file delete -force $folder
cleanupTests
