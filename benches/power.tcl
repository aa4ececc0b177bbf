source [file join [file dirname [info script]] tcl filter.tcl]

# supply current at the high range and mid code, from a short transient that starts at the operating point
set range 1
set code 32
set stop 200e-9
set control [list .control "set wr_singlescale" "tran 1n $stop" "let supply = -i(vdd)" "wrdata power.txt supply" .endc]
sim::run power [fixture::deck [fixture::pins $range $code] [fixture::ac_source] [fixture::filter $range] [fixture::solver] $control] kouri_track
set rows [sim::table power.txt 2]
set times [measure::column $rows 0]
set supply [measure::column $rows 1]

# the first half shows that the point held, the second gives the mean
set first [measure::mean $times $supply 0 [expr {$stop / 2}]]
set second [measure::mean $times $supply [expr {$stop / 2}] $stop]
if {abs($first - $second) > 0.01 * abs($second)} {
    error "power: the supply current moves from [expr {$first * 1e3}] to [expr {$second * 1e3}] mA, so the operating point did not hold"
}
sim::report idd_ma [expr {$second * 1e3}]
