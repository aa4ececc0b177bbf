# Draws the datasheet's curves from a finished signoff run at the typical corner:
#   tclsh scripts/plots.tcl build/signoff/kouri-track/spec
# It needs gnuplot, and writes doc/plots/tuning_typical.png and doc/plots/response_typical.png.
source [file join [file dirname [info script]] .. benches tcl measure.tcl]

set runs [lindex $argv 0]
if {$runs eq "" || ![file isdirectory $runs]} {
    error "plots: give the spec folder of a signoff run"
}
set output [file join [file dirname [info script]] .. doc plots]
file mkdir $output
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kouri_plots_[pid]]
file mkdir $scratch

proc write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# centre against code, both ranges
foreach range {1 0} {
    set lines {}
    for {set code 0} {$code < 64} {incr code} {
        set rows [measure::read_table [file join $runs tune typical tune_r${range}_c$code.txt] 2]
        lassign [measure::peak [measure::column $rows 0] [measure::column $rows 1]] centre
        lappend lines "$code [expr {$centre / 1e6}]"
    }
    write [file join $scratch tune_$range.dat] $lines
}
write [file join $scratch tuning.gp] [list \
    "set terminal pngcairo size 640,420 font 'sans,10'" \
    "set output '[file join $output tuning_typical.png]'" \
    "set logscale y" "set grid" "set xlabel 'code'" "set ylabel 'centre frequency (MHz)'" \
    "set ytics (30, 50, 100, 165, 200, 300, 400)" "set yrange \[25:500\]" "set xrange \[0:63\]" "set key top right" \
    "plot '[file join $scratch tune_1.dat]' with linespoints pt 7 ps 0.5 title 'high range', \\" \
    "     '[file join $scratch tune_0.dat]' with linespoints pt 7 ps 0.5 title 'low range'"]
exec gnuplot [file join $scratch tuning.gp]

# whole-filter response at both ends of each range and at the code nearest 165 MHz that the select bench chose
set folder [file join $runs select typical]
set handle [open [file join $folder command.log] r]
set log [read $handle]
close $handle
set chosen {}
foreach {-> name code} [regexp -all -inline {(high|low) range: code (\d+)} $log] {
    lappend chosen [expr {$name eq "high" ? 1 : 0}] $code
}
if {![llength $chosen]} {
    error "plots: the select run names no chosen code"
}
set plots {}
foreach {range code} [concat 1 0 $chosen 1 63 0 0 0 63] {
    set file [file join $folder ac_r${range}_c$code.txt]
    set lines {}
    foreach row [measure::read_table $file 4] {
        lappend lines "[expr {[lindex $row 0] / 1e6}] [measure::db [lindex $row 1]]"
    }
    write [file join $scratch response_${range}_$code.dat] $lines
    lappend plots "'[file join $scratch response_${range}_$code.dat]' with lines lw 1.5 title '[expr {$range ? "high" : "low"}] range, code $code'"
}
write [file join $scratch response.gp] [list \
    "set terminal pngcairo size 760,420 font 'sans,10'" \
    "set output '[file join $output response_typical.png]'" \
    "set logscale x" "set grid" "set xlabel 'frequency (MHz)'" "set ylabel 'gain from the open-circuit source (dB)'" \
    "set yrange \[-70:0\]" "set xrange \[20:2000\]" "set xtics (20, 50, 100, 165, 300, 500, 1000, 2000)" "set key outside right" "plot [join $plots {, }]"]
exec gnuplot [file join $scratch response.gp]
file delete -force $scratch
