source [file join [file dirname [info script]] tcl filter.tcl]

foreach {range code} [filter::nearest_codes 165e6 select] {
    set result [filter::response $range $code]
    puts "[filter::range_name $range] range: code $code"
    sim::report f0_mhz [expr {[dict get $result centre] / 1e6}]
    sim::report q1 [dict get $result q1]
    sim::report q2 [dict get $result q2]
    sim::report gain_db [measure::db [dict get $result gain]]
    sim::report bw_mhz [expr {[dict get $result bw] / 1e6}]
}
filter::headroom
sim::stop
