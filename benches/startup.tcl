source [file join [file dirname [info script]] tcl filter.tcl]

# supply and reference ramp from zero in 1 us, high range, mid code
# A perfectly symmetric circuit cannot show a differential latch, so a 200 mV differential kick through the source
# at the end of the ramp breaks the symmetry.
set vdd [sim::setting SIGNOFF_VDD]
set ramp 1e-6
# the record runs 0.5 us past the 2 us that the row allows, so a latch never settles inside it
set stop 3.5e-6
set range 1
set code 32
set pins [fixture::pins $range $code]
set pins [lreplace $pins 0 1 "vdd vdd 0 pwl(0 0 $ramp $vdd)" "iiref vdd iref pwl(0 0 $ramp 100u)"]
set pins [string map [list "0 {vdd}" "0 pwl(0 0 $ramp $vdd)"] $pins]
set nodes {a1 xdut.a1 b1 xdut.xbq1.b a2 xdut.a2 b2 xdut.xbq2.b}
set control [list .control "set wr_singlescale" "tran 2n $stop 0 5n"]
set vectors {}
foreach {label node} $nodes {
    lappend control "let ${label}_cm = (v(${node}p) + v(${node}n)) / 2 - v(xdut.vcm)" "let ${label}_dm = v(${node}p) - v(${node}n)"
    lappend vectors ${label}_cm ${label}_dm
}
lappend control "wrdata startup.txt $vectors" .endc
sim::run startup [fixture::deck $pins [fixture::source "pulse(0 0.1 $ramp 1n 1n 10n 1)" "pulse(0 -0.1 $ramp 1n 1n 10n 1)"] [fixture::filter ""] [fixture::solver] $control] kouri_track

set rows [sim::table startup.txt [expr {[llength $vectors] + 1}]]
set times [measure::column $rows 0]
set settled $ramp
set column 1
foreach vector $vectors {
    set time [measure::settle_time $times [measure::column $rows $column] 0.0 0.02 $ramp]
    set settled [expr {max($settled, $time)}]
    incr column
}
sim::report settle_us [expr {($settled - $ramp) * 1e6}]
filter::headroom
sim::stop
