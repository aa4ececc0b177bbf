source [file join [file dirname [info script]] tcl filter.tcl]

set target 100e6
set reached 0
foreach range [filter::ranges] {
    set code [filter::search $range $target]
    if {$code eq ""} {
        puts "note: the [filter::range_name $range] range does not reach [expr {$target / 1e6}] MHz"
        continue
    }
    incr reached
    set result [filter::response $range $code]
    set centre [dict get $result centre]
    set third [measure::magnitude_at [dict get $result freqs] [dict get $result out] [expr {3.0 * $centre}]]
    puts "[filter::range_name $range] range: code $code"
    sim::report f0_mhz [expr {$centre / 1e6}]
    sim::report q1 [dict get $result q1]
    sim::report q2 [dict get $result q2]
    sim::report rej3_db [expr {[measure::db [dict get $result gain]] - [measure::db $third]}]
}
if {!$reached} {
    error "hd3: no range reaches [expr {$target / 1e6}] MHz"
}
filter::headroom
