source [file join [file dirname [info script]] tcl sim.tcl]

set folder [sim::folder]
set rtl [file join $sim::root rtl tune_ctrl.sv]
set total 0

foreach bench {tune_ctrl_tb tune_ctrl_reset} {
    set source [file join $sim::root benches logic $bench.sv]
    set image [file join $folder $bench.vvp]
    set log [file join $folder $bench.log]

    if {[catch {exec iverilog -g2012 -o $image -s $bench $source $rtl 2>@1} output]} {
        error "logic: $bench does not compile: $output"
    }
    set failed [catch {exec vvp -n $image 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$failed} {
        error "logic: $bench did not run to its end; see $log"
    }

    # a missing count is an error, never a pass
    set counts [regexp -all -inline -line {^failures = (\d+)$} $output]
    if {[llength $counts] != 2} {
        error "logic: $bench printed no single failures line; see $log"
    }
    set count [lindex $counts 1]
    if {$count > 0} {
        puts "$bench: $count failures, see $log"
    }
    incr total $count
}

sim::report failures $total
