# Runs every tests/*.test file in its own tclsh. A failing case listed in tests/misses is reported as a known miss
# and does not fail the run; any other failure, a skip, or a file that ends without its totals does.
set here [file dirname [file normalize [info script]]]

set misses [dict create]
set handle [open [file join $here misses] r]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
}
close $handle

set passed 0
set failed 0
set unexpected {}
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        lappend unexpected "[file tail $file] ended without its totals"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        lappend unexpected "[file tail $file] skipped $skip cases"
    }
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $misses $name]} {
            puts "known miss: $name ([dict get $misses $name])"
        } else {
            lappend unexpected "$name failed"
        }
    }
    puts "[file tail $file]: $pass of $total passed"
}
foreach line $unexpected {
    puts "FAILED: $line"
}
puts "unit: $passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
