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

test session-divider {an open ngspice answers two analyses, with a change between them} -body {
    sim::start session "v1 a 0 dc 2\nr1 a b 1k\nr2 b 0 3k"
    set first [sim::value [sim::send {op "let vb = v(b)" "print vb"}] vb]
    set second [sim::value [sim::send {"alter r1 3k" op "let vb = v(b)" "print vb"}] vb]
    sim::stop
    list [format %.3f $first] [format %.3f $second] [sim::running]
} -result {1.500 1.000 0}

test session-error {an error line from the open ngspice fails and closes it} -body {
    sim::start session "v1 a 0 dc 2\nr1 a 0 1k"
    set failed [catch {sim::send {op "print v(nothing)"}} message]
    list $failed [sim::running] [string match *ngspice* $message]
} -result {1 0 1}

test session-closed {commands with no open ngspice fail} -body {
    sim::send {op}
} -returnCodes error -match glob -result {*no ngspice is open*}

test nodeset-lines {bias nodes take their own levels, the range inverters the range, integrators vcm, cmfb outputs 40 mV below vb_p, outputs the follower} -body {
    set levels [dict create vdd 1.2 vcm 0.6 vb_n 0.38 vb_p 0.67 vb_cm 0.39 vb_sf 0.4 vg_sf 0.76 iref 0.9 \
        reference 0.45 feed 0.42 source 0.22 tail 0.18 follower 0.3]
    fixture::nodeset_lines $levels x. {ap} {x.vcmfb_a} {out_p} 0
} -result {{.nodeset v(x.vcm)=0.6000} {.nodeset v(x.vb_n)=0.3800} {.nodeset v(x.vb_p)=0.6700} {.nodeset v(x.vb_cm)=0.3900} {.nodeset v(x.vb_sf)=0.4000} {.nodeset v(x.vg_sf)=0.7600} {.nodeset v(iref)=0.9000} {.nodeset v(x.xbias.reference)=0.4500} {.nodeset v(x.xbias.feed)=0.4200} {.nodeset v(x.xbias.source)=0.2200} {.nodeset v(x.xbias.tail)=0.1800} {.nodeset v(x.xbias.follower)=0.3000} {.nodeset v(x.en_b)=0.0000} {.nodeset v(x.xbias.range_b)=1.2000} {.nodeset v(x.xbias.pd_b)=1.2000} {.nodeset v(ap)=0.6000} {.nodeset v(x.vcmfb_a)=0.6300} {.nodeset v(out_p)=0.3000}}

test nodeset-high-range {at the high range en_b is high and range_b low} -body {
    set levels [dict create vdd 1.2 vcm 0.6 vb_n 0.38 vb_p 0.67 vb_cm 0.39 vb_sf 0.4 vg_sf 0.76 iref 0.9 \
        reference 0.45 feed 0.42 source 0.22 tail 0.18 follower 0.3]
    lsearch -all -inline [fixture::nodeset_lines $levels "" {} {}] *range_b*
} -result {{.nodeset v(xbias.range_b)=0.0000}}

test nodeset-missing {levels without vb_p fail} -body {
    fixture::nodeset_lines [dict create vdd 1.2 vcm 0.6 vb_n 0.38 vb_cm 0.39 vb_sf 0.4 vg_sf 0.76 iref 0.9 \
        reference 0.45 feed 0.42 source 0.22 tail 0.18 follower 0.3] "" {} {}
} -returnCodes error -match glob -result {*vb_p*}

test subcircuits-known {the subcircuits a netlist defines, in lower case} -body {
    sim::subcircuits [file join $here cases biquad_schematic.spice]
} -result {gm_in biquad}

test subcircuits-missing {a missing netlist fails} -body {
    sim::subcircuits [file join $here cases nothing.spice]
} -returnCodes error -match glob -result {*no netlist*}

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
