source [file join [file dirname [info script]] tcl measure.tcl]
source [file join [file dirname [info script]] tcl sim.tcl]

# pair over triode W/L, the pair keeping its size
set ratios {1 1.25 1.5 2 2.5 3}
set span 0.075
set sweep_end 0.1
set step 0.0025

proc label {ratio} {
    return ratio_[string map {. p} $ratio]
}

proc microns {value} {
    if {![regexp {^([0-9]*\.?[0-9]+)u$} $value -> number]} {
        error "gmratio: $value is not a size in microns"
    }
    return $number
}

# The lines of one subcircuit from .subckt to .ends, without comments
proc subcircuit {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
            set inside 1
        }
        if {!$inside || $first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        lappend lines [regsub {\s*;.*$} $line {}]
        if {$first eq ".ends"} {
            return $lines
        }
    }
    error "gmratio: the netlist holds no complete subcircuit $name"
}

proc device_size {lines device key} {
    foreach line $lines {
        if {[string tolower [lindex $line 0]] eq $device && [regexp "\\m$key=(\\S+)" $line -> value]} {
            return [microns $value]
        }
    }
    error "gmratio: no $key of $device in gm_cell_half"
}

# A copy of gm_cell under a new name whose four triode devices are sized for the ratio. The product cell is
# never changed, so every variant lives only in this run's deck.
proc variant {half top ratio} {
    set suffix [label $ratio]
    set pair [expr {[device_size $half xpair_p w] / [device_size $half xpair_p l]}]
    set width [expr {$pair / $ratio * [device_size $half xdeg_1 l]}]
    set lines {}
    set triodes 0
    foreach line $half {
        set device [string tolower [lindex $line 0]]
        if {$device in {.subckt .ends}} {
            set line [regsub -nocase {gm_cell_half} $line gm_cell_half_$suffix]
        } elseif {[string match xdeg_* $device]} {
            set line [regsub {\mw=\S+} $line [format "w=%.4gu" $width]]
            incr triodes
        }
        lappend lines $line
    }
    if {$triodes != 4} {
        error "gmratio: gm_cell_half has $triodes triode devices, not four"
    }
    foreach line $top {
        set words [regexp -all -inline {\S+} $line]
        set device [string tolower [lindex $words 0]]
        if {$device in {.subckt .ends}} {
            set words [lreplace $words 1 1 gm_cell_$suffix]
        } elseif {[string tolower [lindex $words end]] eq "gm_cell_half"} {
            set words [lreplace $words end end gm_cell_half_$suffix]
        }
        lappend lines [join $words]
    }
    return [list $lines $width]
}

set netlist [sim::netlist_text [sim::setting SIGNOFF_NETLIST]]
set half [subcircuit $netlist gm_cell_half]
set top [subcircuit $netlist gm_cell]

# one cell a ratio, all from the same input and bias, outputs held at vcm
set lines [list ".options reltol=1e-6 abstol=1e-13" "vdd vdd 0 {vdd}" "ven en_b 0 {vdd}" "iref vdd iref 100u" \
    "xbias vdd 0 iref vdd 0 vcm bias_n bias_p vb_cm vb_sf vg_sf en_b_bias pd_b bias" "ecm cm 0 vcm 0 1" \
    "vid diff 0 0" "einp inp cm diff 0 0.5" "einn inn cm diff 0 -0.5"]
set widths [dict create]
foreach ratio $ratios {
    set name [label $ratio]
    lassign [variant $half $top $ratio] cell width
    dict set widths $ratio $width
    lappend lines {*}$cell "voutp_$name outp_$name cm 0" "voutn_$name outn_$name cm 0" \
        "vcmfb_$name vcmfb_$name 0 0.6" \
        "x$name vdd 0 inp inn outp_$name outn_$name vcmfb_$name bias_n en_b gm_cell_$name"
}
sim::start gmratio [join $lines \n] bias

# vcmfb of each cell that sets its open-circuit output common mode at vcm
set vdd [sim::setting SIGNOFF_VDD]
set bounds [dict create]
foreach ratio $ratios {
    dict set bounds $ratio [list 0.1 [expr {$vdd - 0.1}]]
}
proc middle_alters {ratios bounds} {
    set commands {}
    foreach ratio $ratios {
        lassign [dict get $bounds $ratio] low high
        lappend commands "alter vcmfb_[label $ratio] dc=[expr {0.5 * ($low + $high)}]"
    }
    return [concat $commands op]
}

for {set iteration 0} {$iteration < 16} {incr iteration} {
    set commands [middle_alters $ratios $bounds]
    foreach ratio $ratios {
        set name [label $ratio]
        lappend commands "let sum_$name = i(voutp_$name) + i(voutn_$name)" "print sum_$name"
    }
    set log [sim::send $commands]
    foreach ratio $ratios {
        lassign [dict get $bounds $ratio] low high
        set middle [expr {0.5 * ($low + $high)}]
        if {[sim::value $log sum_[label $ratio]] > 0} {
            dict set bounds $ratio [list $middle $high]
        } else {
            dict set bounds $ratio [list $low $middle]
        }
    }
}
set commands [middle_alters $ratios $bounds]
foreach ratio $ratios {
    set name [label $ratio]
    lappend commands "let tail_$name = v(x$name.xa.tail)" "print tail_$name"
}
set log [sim::send $commands]
set tails [dict create]
foreach ratio $ratios {
    dict set tails $ratio [sim::value $log tail_[label $ratio]]
}

# sweep
set vectors v_id
set commands [list "set wr_singlescale" "dc vid -$sweep_end $sweep_end $step" "let v_id = v(diff)"]
foreach ratio $ratios {
    set name [label $ratio]
    lappend commands "let i_$name = (i(voutp_$name) - i(voutn_$name)) / 2"
    lappend vectors i_$name
}
lappend commands "wrdata gm_ratio_sweep.txt [join $vectors]" "destroy all"
sim::send $commands
sim::stop
set rows [sim::table gm_ratio_sweep.txt [expr {[llength $ratios] + 2}]]
set volts [measure::column $rows 1]

# Gm by central differences, normalised to its value at zero input
set count [llength $volts]
set centre [measure::nearest_index $volts 0.0]
set curves [dict create]
set column 2
foreach ratio $ratios {
    set currents [measure::column $rows $column]
    incr column
    set gms {}
    for {set i 1} {$i < $count - 1} {incr i} {
        set dv [expr {[lindex $volts [expr {$i + 1}]] - [lindex $volts [expr {$i - 1}]]}]
        if {$dv <= 0} {
            error "gmratio: the sweep does not rise at point $i"
        }
        lappend gms [expr {([lindex $currents [expr {$i + 1}]] - [lindex $currents [expr {$i - 1}]]) / $dv}]
    }
    set gm0 [lindex $gms [expr {$centre - 1}]]
    if {$gm0 <= 0} {
        error "gmratio: the cell at ratio $ratio has no positive Gm at zero input"
    }
    set normalised {}
    set variation 0.0
    foreach gm $gms volt [lrange $volts 1 end-1] {
        lappend normalised [expr {$gm / $gm0}]
        if {abs($volt) <= $span * (1.0 + 1e-6)} {
            set variation [expr {max($variation, 100.0 * abs($gm / $gm0 - 1.0))}]
        }
    }
    dict set curves $ratio $normalised
    set name [label $ratio]
    sim::report triode_w_um_$name [dict get $widths $ratio]
    sim::report tail_vds_$name [dict get $tails $ratio]
    sim::report gm_ms_$name [expr {$gm0 * 1e3}]
    sim::report gm_var_pct_$name $variation
}

# curves for the plot, one column a ratio
set handle [open [file join [sim::folder] gm_ratio.txt] w]
puts $handle "# vid_mv [join $ratios]"
for {set i 1} {$i < $count - 1} {incr i} {
    set row [format %.3f [expr {[lindex $volts $i] * 1e3}]]
    foreach ratio $ratios {
        lappend row [format %.6f [lindex [dict get $curves $ratio] [expr {$i - 1}]]]
    }
    puts $handle [join $row]
}
close $handle
