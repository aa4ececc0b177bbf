source [file join [file dirname [info script]] tcl filter.tcl]

# impulse through the source: 0.5 ns, 100 mV open circuit across the pair, in the same ngspice as the AC runs
# At Q near 5 and 165 MHz the ring decays with a time constant near 10 ns, so 80 ns after the kick a healthy sample
# has fallen below 1e-2 of its early size, while a ring that holds or grows stays near it.
set kick 5e-9
set early_end [expr {$kick + 40e-9}]
set late_start [expr {$kick + 80e-9}]
set stop [expr {$kick + 100e-9}]
filter::start [fixture::source "dc 0 ac 0.5 pulse(0 0.05 $kick 50p 50p 0.4n 1)" \
    "dc 0 ac 0.5 180 pulse(0 -0.05 $kick 50p 50p 0.4n 1)"]

set range 1
set code [filter::nearest_code $range 165e6 stable]
set result [filter::response $range $code]
sim::report f0_mhz [expr {[dict get $result centre] / 1e6}]
sim::report q [dict get $result q1]
sim::report q [dict get $result q2]

# Trapezoidal integration keeps a ring's amplitude, where gear damps it by 35% over the record at this step and
# could hide a slowly growing sample. At 12 steps a period it reads the decay about 20% high, on the safe side.
sim::send [concat [list "option method=trap"] [fixture::alters $range $code] [list "set wr_singlescale" "tran 0.1n $stop 0 0.5n" \
    "let vout = v(out_p) - v(out_n)" "wrdata impulse.txt vout" "destroy all"]]
sim::stop
set rows [sim::table impulse.txt 2]
sim::report decay [measure::decay [measure::column $rows 0] [measure::column $rows 1] $kick $early_end $late_start]
