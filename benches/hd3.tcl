source [file join [file dirname [info script]] tcl filter.tcl]

foreach {range code} [filter::nearest_codes 100e6 hd3] {
    set result [filter::response $range $code]
    set centre [dict get $result centre]
    set third [measure::magnitude_at [dict get $result freqs] [dict get $result out] [expr {3.0 * $centre}]]
    puts "[filter::range_name $range] range: code $code"
    sim::report f0_mhz [expr {$centre / 1e6}]
    sim::report q1 [dict get $result q1]
    sim::report q2 [dict get $result q2]
    sim::report rej3_db [expr {[measure::db [dict get $result gain]] - [measure::db $third]}]
}
filter::headroom
sim::stop
