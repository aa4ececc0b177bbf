source [file join [file dirname [info script]] tcl filter.tcl]

set target 165e6
set reached 0
foreach range [filter::ranges] {
    set code [filter::search $range $target]
    if {$code eq ""} {
        puts "note: the [filter::range_name $range] range does not reach [expr {$target / 1e6}] MHz"
        continue
    }
    incr reached
    set result [filter::response $range $code]
    puts "[filter::range_name $range] range: code $code"
    sim::report f0_mhz [expr {[dict get $result centre] / 1e6}]
    sim::report q1 [dict get $result q1]
    sim::report q2 [dict get $result q2]
    sim::report gain_db [measure::db [dict get $result gain]]
    sim::report bw_mhz [expr {[dict get $result bw] / 1e6}]
}
if {!$reached} {
    error "select: no range reaches [expr {$target / 1e6}] MHz"
}
filter::headroom
