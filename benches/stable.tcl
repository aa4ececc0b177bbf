source [file join [file dirname [info script]] tcl filter.tcl]

set range 1
set code [filter::nearest_code $range 165e6 stable]
set result [filter::response $range $code]
sim::report f0_mhz [expr {[dict get $result centre] / 1e6}]
sim::report q [dict get $result q1]
sim::report q [dict get $result q2]

# impulse through the source: 0.5 ns, 100 mV open circuit across the pair
set kick 20e-9
set stop 1000e-9
set pulse "pulse(0 0.05 $kick 50p 50p 0.4n 1)"
set negative "pulse(0 -0.05 $kick 50p 50p 0.4n 1)"
set control [list .control "set wr_singlescale" "tran 0.1n $stop 0 0.2n" \
    "let vout = v(out_p) - v(out_n)" "wrdata impulse.txt vout" .endc]
sim::run impulse [fixture::deck [fixture::pins $range $code] [fixture::source $pulse $negative] [fixture::filter] $control] kouri_track
set rows [sim::table impulse.txt 2]
sim::report decay [measure::decay [measure::column $rows 0] [measure::column $rows 1] $kick 200e-9 700e-9]
filter::headroom
