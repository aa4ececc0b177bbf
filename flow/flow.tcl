package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set start [clock milliseconds]

# make would take an earlier run's results as up to date
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

proc fail {text} {
    puts stderr "flow: $text"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "no $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# stock flow
set results [file join $work results ihp-sg13g2 tune_ctrl base]
set reports [file join $work reports ihp-sg13g2 tune_ctrl base]
set log [file join $work flow.log]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work \
    NUM_CORES=2 finish]
if {[catch {exec {*}$make >& $log}]} {
    set lines [split [string trimright [read_text $log]] \n]
    puts [join [lrange $lines end-30 end] \n]
    fail "the flow stopped; see $log"
}

# one corner a session, on parasitics extracted from the routed layout
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set liberty [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
set odb [file join $results 6_final.odb]
if {![file readable $odb]} {
    fail "the flow left no $odb"
}
set spef [file join $work tune_ctrl.spef]
set setup {}
set hold {}
dict for {corner lib} $liberty {
    set script [file join $work sta_$corner.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "read_db {$odb}" \
        "read_liberty {$lib}" \
        "define_process_corner -ext_model_index 0 X" \
        "extract_parasitics -ext_model_file {[file join $platform rcx_patterns.rules]}" \
        "write_spef {$spef}" \
        "read_spef {$spef}" \
        "set ::clock_tree_built 1" \
        "source {[file join $here tune_ctrl.sdc]}" \
        "puts \"setup = \[sta::time_sta_ui \[sta::worst_slack_cmd max\]\]\"" \
        "puts \"hold = \[sta::time_sta_ui \[sta::worst_slack_cmd min\]\]\"" \
        "report_checks -path_delay min_max -format full_clock_expanded" \
        "source {[file join $here size.tcl]}" \
        exit] \n]
    close $handle
    set output [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -exit $script >& $output}]} {
        fail "timing at the $corner corner did not run; see $output"
    }
    set text [read_text $output]
    if {![regexp -line {^setup = (\S+)$} $text -> value] || ![string is double -strict $value]} {
        fail "no setup slack at the $corner corner; see $output"
    }
    lappend setup $value
    if {![regexp -line {^hold = (\S+)$} $text -> value] || ![string is double -strict $value]} {
        fail "no hold slack at the $corner corner; see $output"
    }
    lappend hold $value
}

# The router writes an empty report when it leaves no violation, so its log must give the same count.
set violations [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
set route_log [read_text [file join $work logs ihp-sg13g2 tune_ctrl base 5_2_route.log]]
set counts [regexp -all -inline -line {Number of violations = (\d+)} $route_log]
if {![llength $counts]} {
    fail "the detailed router logged no count of violations"
}
if {[lindex $counts end] != $violations} {
    fail "the router logged [lindex $counts end] violations and reported $violations"
}

set size [read_text [file join $work sta_slow.log]]
if {![regexp -line {^cells = (\d+)$} $size -> cells] || ![regexp -line {^cell_area = (\S+)$} $size -> area]
    || ![regexp -line {^die_area = (\S+)$} $size -> die]} {
    fail "no cell count or area; see [file join $work sta_slow.log]"
}

set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
foreach corner [dict keys $liberty] late $setup early $hold {
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $late $early]
}
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = $violations"
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
puts [format "die_area_um2 = %.1f" $die]
puts [format "run_time_s = %.0f" $seconds]
