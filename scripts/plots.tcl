# Draws the datasheet's plots with gnuplot from the spec folder of a finished signoff run:
#   tclsh scripts/plots.tcl build/signoff/kouri-track/spec
# writes doc/plots/tuning.png, doc/plots/response_165.png and, where the run holds the iip3 bench's record,
# doc/plots/twotone_typical.png. The Gm curves of the gmratio bench go the same way:
#   tclsh scripts/plots.tcl -gmratio build/gmratio/spec/gmratio/typical/gm_ratio.txt
# writes doc/plots/gm_ratio.png.
source [file join [file dirname [info script]] .. benches tcl measure.tcl]

set output [file normalize [file join [file dirname [info script]] .. doc plots]]
set corners {typical slow_hot fast_cold slow_cold}
set colours {typical #000000 slow_hot #c0392b fast_cold #1f5fbf slow_cold #2e8b57}
set range_names {1 high 0 low}
set terminal "set terminal pngcairo size 640,420 font 'sans,9' noenhanced"

proc fail {message} {
    error "plots: $message"
}

proc slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Every curve is read and checked before gnuplot starts, so a bad input leaves no plot behind.
proc draw {name script} {
    global output scratch
    set png [file join $output $name.png]
    set partial $png.part
    write [file join $scratch $name.gp] [concat [list $::terminal "set output '$partial'"] $script]
    if {[catch {exec gnuplot [file join $scratch $name.gp] 2>@1} message]} {
        file delete -force $partial
        fail "gnuplot failed on $name: $message"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        file delete -force $partial
        fail "gnuplot wrote no $name.png"
    }
    file rename -force $partial $png
    puts "plots: wrote $png"
}

proc style {corner range} {
    return "lc rgb '[dict get $::colours $corner]' dt [expr {$range ? 1 : 2}]"
}

# centre against code

proc tuning_curves {runs} {
    global corners
    set plots {}
    foreach corner $corners {
        foreach range {1 0} {
            set lines {}
            for {set code 0} {$code < 64} {incr code} {
                set file [file join $runs tune $corner tune_r${range}_c$code.txt]
                set rows [measure::read_table $file 2]
                if {[catch {measure::bandwidth [measure::column $rows 0] [measure::column $rows 1]} result]} {
                    fail "$file: $result"
                }
                lappend lines "$code [expr {[lindex $result 3] / 1e6}]"
            }
            lappend plots [curve tune_${corner}_$range $lines $corner $range ""]
        }
    }
    return $plots
}

# one corner's curve of a range: its data file, and the plot clause that draws it
proc curve {name lines corner range suffix} {
    global scratch
    set data [file join $scratch $name.dat]
    write $data $lines
    set title "$corner, [dict get $::range_names $range]$suffix"
    return "'$data' with lines lw 1.5 [style $corner $range] title '$title'"
}

# whole-filter response at the code nearest 165 MHz

proc select_codes {folder} {
    set log [slurp [file join $folder command.log]]
    set chosen [dict create]
    foreach {-> name code} [regexp -all -inline -line {^(high|low) range: code (\d+)} $log] {
        set range [expr {$name eq "high" ? 1 : 0}]
        if {[dict exists $chosen $range]} {
            fail "[file join $folder command.log] names two codes for the $name range"
        }
        dict set chosen $range $code
    }
    if {![dict size $chosen]} {
        fail "[file join $folder command.log] names no chosen code"
    }
    if {[llength [regexp -all -inline -line {^bw_mhz = } $log]] != [dict size $chosen]} {
        fail "[file join $folder command.log] does not give a bandwidth for every chosen code"
    }
    return $chosen
}

proc response_curves {runs} {
    global corners
    set plots {}
    foreach range {1 0} {
        foreach corner $corners {
            set folder [file join $runs select $corner]
            set chosen [select_codes $folder]
            if {![dict exists $chosen $range]} {
                continue
            }
            set code [dict get $chosen $range]
            set lines {}
            foreach row [measure::read_table [file join $folder ac_r${range}_c$code.txt] 4] {
                if {[catch {measure::db [lindex $row 1]} level]} {
                    fail "[file join $folder ac_r${range}_c$code.txt]: $level"
                }
                lappend lines "[expr {[lindex $row 0] / 1e6}] $level"
            }
            lappend plots [curve response_${corner}_$range $lines $corner $range ", code $code"]
        }
    }
    return $plots
}

# Two-tone spectrum of the model from the iip3 bench's record (time, then the differential output of each range
# at -50 and at -40 dBm a tone, high range first). The tones at 160 and 170 MHz and their products all lie on
# multiples of 10 MHz, so a rectangular window of the last whole 100 ns puts every one on a bin with no leakage.
proc twotone_curves {runs} {
    global scratch
    set file [file join $runs iip3 typical two_tone.txt]
    if {![file readable $file]} {
        fail "$file, the iip3 bench's two-tone record, is missing"
    }
    set first [lindex [split [string trim [slurp $file]] \n] 0]
    set columns [llength $first]
    if {$columns != 3 && $columns != 5} {
        fail "$file has $columns columns, not time and two levels for one or two ranges"
    }
    set rows [measure::read_table $file $columns]
    set times [measure::column $rows 0]
    set previous -Inf
    foreach time $times {
        if {$time <= $previous} {
            fail "$file: the time column does not rise at $time s"
        }
        set previous $time
    }
    set period 100e-9
    set resolution 10e6
    set stop [lindex $times end]
    set start [expr {$stop - $period}]
    if {$start < [lindex $times 0]} {
        fail "$file spans less than one 100 ns period"
    }
    set plots {}
    set top -1000.0
    foreach range {1 0} column {2 4} {
        if {$column >= $columns} {
            continue
        }
        set values [measure::column $rows $column]
        set lines {}
        for {set bin 1} {$bin * $resolution <= 1e9} {incr bin} {
            set freq [expr {$bin * $resolution}]
            set amplitude [measure::tone $times $values $freq $start $stop]
            set level [expr {20.0 * log10(max($amplitude, 1e-12))}]
            set top [expr {max($top, $level)}]
            lappend lines "[expr {$freq / 1e6}] $level"
        }
        set data [file join $scratch twotone_$range.dat]
        write $data $lines
        lappend plots [list $data $range]
    }

    if {$top < -200} {
        fail "the records in $folder hold no signal"
    }

    # bins drawn as lines up from the floor of the plot
    set top [expr {10 * ceil($top / 10.0)}]
    set floor [expr {$top - 120}]
    set drawn {}
    foreach pair $plots {
        lassign $pair data range
        set title "[dict get $::range_names $range] range, -40 dBm a tone"
        set columns "1:($floor):(0):(\$2 - $floor)"
        lappend drawn "'$data' using $columns with vectors nohead lw 2 [style typical $range] title '$title'"
    }
    return [list $drawn $top]
}

# Gm against differential input, one curve a ratio

proc gm_ratio_curves {file} {
    global scratch
    set text [slurp $file]
    if {![regexp -line {^#\s*vid_mv\s+(.+)$} $text -> header]} {
        fail "$file has no '# vid_mv RATIO ...' header"
    }
    set ratios [regexp -all -inline {\S+} $header]
    foreach ratio $ratios {
        if {![string is double -strict $ratio] || $ratio <= 0} {
            fail "$file names a ratio that is not a positive number: $ratio"
        }
    }
    set rows [measure::read_table $file [expr {[llength $ratios] + 1}]]
    set data [file join $scratch gm_ratio.dat]
    set lines {}
    foreach row $rows {
        foreach value [lrange $row 1 end] {
            if {$value <= 0.5 || $value >= 1.5} {
                fail "$file holds a normalised Gm of $value"
            }
        }
        lappend lines [join $row]
    }
    write $data $lines
    set plots {}
    set column 2
    foreach ratio $ratios {
        set width [expr {abs($ratio - 1.25) < 1e-9 || abs($ratio - 2.0) < 1e-9 ? 2.5 : 1.2}]
        lappend plots "'$data' using 1:$column with lines lw $width title '$ratio'"
        incr column
    }
    return $plots
}

proc datasheet {runs} {
    global output
    if {![file isdirectory $runs]} {
        fail "$runs is not the spec folder of a signoff run"
    }
    set tuning [tuning_curves $runs]
    set response [response_curves $runs]
    set twotone {}
    if {[file isdirectory [file join $runs iip3]]} {
        lassign [twotone_curves $runs] twotone top
    } else {
        puts "plots: $runs holds no iip3 run, so twotone_typical.png is not drawn"
    }

    draw tuning [list "set logscale y" "set grid" "set xlabel 'code'" "set ylabel 'centre frequency (MHz)'" \
        "set ytics (30, 50, 100, 165, 200, 300, 400)" "set yrange \[25:500\]" "set xrange \[0:63\]" \
        "set key top right spacing 0.9" "plot [join $tuning {, }]"]
    draw response_165 [list "set logscale x" "set grid" "set xlabel 'frequency (MHz)'" \
        "set ylabel 'gain from the open-circuit source (dB)'" "set yrange \[-80:0\]" "set xrange \[20:1000\]" \
        "set xtics (20, 50, 100, 165, 300, 500, 1000)" "set key top left spacing 0.9" \
        "plot [join $response {, }]"]
    if {[llength $twotone]} {
        draw twotone_typical [list "set grid" "set xlabel 'frequency (MHz)'" \
            "set ylabel 'differential output amplitude (dBV)'" "set xrange \[0:600\]" \
            "set yrange \[[expr {$top - 120}]:$top\]" \
            "set xtics 50" "set key top right" "plot [join $twotone {, }]"]
    }
}

proc ratio_plot {file} {
    set plots [gm_ratio_curves $file]
    draw gm_ratio [list "set grid" "set xlabel 'differential input (mV)'" "set ylabel 'Gm / Gm(0)'" \
        "set xrange \[-100:100\]" "set yrange \[0.9:1.25\]" "set xtics 25" \
        "set arrow from -75, graph 0 to -75, graph 1 nohead dt 3" \
        "set arrow from 75, graph 0 to 75, graph 1 nohead dt 3" \
        "set key top center title 'pair over triode W/L' maxrows 3" "plot [join $plots {, }]"]
}

file mkdir $output
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kouri_plots_[pid]]
file mkdir $scratch
set failed [catch {
    if {[lindex $argv 0] eq "-gmratio" && [llength $argv] == 2} {
        ratio_plot [lindex $argv 1]
    } elseif {[llength $argv] == 1 && [string index [lindex $argv 0] 0] ne "-"} {
        datasheet [lindex $argv 0]
    } else {
        fail "give the spec folder of a signoff run, or -gmratio and the gmratio bench's gm_ratio.txt"
    }
} message]
file delete -force $scratch
if {$failed} {
    puts stderr $message
    exit 1
}
