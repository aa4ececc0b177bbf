package require Tcl 8.6

# Candidates of the gain plan are written at run time from the schematics in cells/ under new subcircuit names, so
# that a deck holds them beside the configuration's own cells. No candidate is kept as a netlist.
namespace eval variant {
    variable cells [file normalize [file join [file dirname [info script]] .. cells]]
    variable devices {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}

    # k1, k2: gm_in of biquad 1 and 2 against today's, every width and finger count times k, same lengths
    # load_l: length in um of every PMOS load, of the PMOS at vb_p in bias and of the cmfb mirror ("" keeps it)
    # load_w: factor on the widths of the same devices, with their finger counts kept
    # sense: factor on the conductance of the cmfb's sense resistors
    # scale: impedance scale s, every Gm, conductance and capacitance of the biquads times s
    variable defaults {k1 1 k2 1 load_l "" load_w 1 sense 1 scale 1}

    # "same" is today's circuit through the variant path, a check of the copies against the configuration's cells
    variable candidates {
        today {}
        same {}
        k1_075 {k1 0.75}
        k1_15 {k1 1.5}
        k1_2 {k1 2}
        k2_075 {k2 0.75}
        k2_2 {k2 2}
        k12_15 {k1 1.5 k2 1.5}
        k12_2 {k1 2 k2 2}
        load_08 {load_l 0.8}
        load_10 {load_l 1.0}
        narrow {load_w 0.5}
        wide {load_w 1.5}
        short {load_l 0.35}
        scale_13 {scale 1.3}
        scale_2 {scale 2}
        quiet {load_l 1.0 scale 1.3}
        plan_long {k1 0.875 load_l 1.0}
        plan_narrow {k1 0.875 load_w 0.5}
        plan_strong {k1 0.875 load_l 1.0 load_w 0.5}
    }
}

# candidates

proc variant::candidate {name} {
    variable candidates
    variable defaults
    if {![dict exists $candidates $name]} {
        error "gainplan: no candidate $name"
    }
    set candidate [dict merge $defaults [dict get $candidates $name]]
    dict for {key value} $candidate {
        if {![dict exists $defaults $key]} {
            error "gainplan: candidate $name has an unknown key $key"
        }
        if {$value ne "" && (![string is double -strict $value] || $value <= 0)} {
            error "gainplan: candidate $name has $key = $value, not a positive number"
        }
    }
    return $candidate
}

proc variant::describe {name} {
    set words {}
    dict for {key value} [candidate $name] {
        lappend words $key=[expr {$value eq "" ? "today" : $value}]
    }
    return [join $words]
}

# device sizes

proc variant::number {text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u?)$} $text -> value unit]} {
        error "gainplan: $text is not a plain size"
    }
    return [expr {$unit eq "u" ? double($value) : $value * 1e6}]
}

proc variant::micron {value} {
    return [format %.6gu $value]
}

# One device line with its sizes changed. widths multiplies w (MOS, rppd), fingers multiplies ng, area multiplies
# a MIM's area, and length replaces a MOS length in um unless it is "". A finger count that would not be whole
# stays, so its fingers widen, and a device without ng gains one where the factor is whole.
proc variant::resize {line widths fingers area length} {
    variable devices
    set comment ""
    regexp {^([^;]*?)\s*(;.*)$} $line -> line comment
    set words [regexp -all -inline {\S+} $line]
    set kinds [lmap word $words {if {$word ni $devices} continue; set word}]
    if {[llength $kinds] != 1} {
        error "gainplan: no single device kind in: $line"
    }
    set kind [lindex $kinds 0]
    set mos [expr {$kind in {sg13_lv_nmos sg13_lv_pmos}}]
    set out {}
    set counted 0
    foreach word $words {
        if {[regexp {^(w|l|ng)=(.*)$} $word -> key value]} {
            if {$kind eq "cap_cmim" && $key in {w l}} {
                set word $key=[micron [expr {[number $value] * sqrt($area)}]]
            } elseif {$key eq "w"} {
                set word w=[micron [expr {[number $value] * $widths}]]
            } elseif {$key eq "l" && $mos && $length ne ""} {
                set word l=[micron $length]
            } elseif {$key eq "ng"} {
                set counted 1
                set count [expr {$value * $fingers}]
                if {abs($count - round($count)) < 1e-9} {
                    set word ng=[expr {int(round($count))}]
                }
            }
        }
        lappend out $word
    }
    if {$mos && !$counted && $fingers > 1 && abs($fingers - round($fingers)) < 1e-9} {
        lappend out ng=[expr {int(round($fingers))}]
    }
    return [string trimright "[join $out]  $comment"]
}

# netlists

proc variant::read_cell {name} {
    variable cells
    return [sim::netlist_text [file join $cells $name.spice]]
}

# The lines of one subcircuit of a cell file under a new name. renames maps the subcircuits it instantiates to
# new names. rules is a list of {instance_pattern widths fingers area length}: the first pattern that matches a
# device's name sizes it, and a device that matches none keeps its sizes.
proc variant::subcircuit {file name new renames rules} {
    variable devices
    set lines {}
    set inside 0
    foreach line [split [read_cell $file] \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                lappend lines [join [lreplace $words 1 1 $new]]
            }
            continue
        }
        if {$first eq ".ends"} {
            lappend lines ".ends $new"
            return $lines
        }
        if {[string match x* $first]} {
            set assigned [lsearch -regexp $words {=}]
            set last [expr {$assigned < 0 ? [llength $words] - 1 : $assigned - 1}]
            set cell [lindex $words $last]
            if {[dict exists $renames $cell]} {
                set line [join [lreplace $words $last $last [dict get $renames $cell]]]
            } elseif {$cell in $devices} {
                foreach rule $rules {
                    lassign $rule pattern widths fingers area length
                    if {[regexp $pattern $first]} {
                        set line [resize $line $widths $fingers $area $length]
                        break
                    }
                }
            } else {
                error "gainplan: $name in $file.spice instantiates $cell, which the candidate does not rename"
            }
        }
        lappend lines $line
    }
    error "gainplan: no complete subcircuit $name in $file.spice"
}

# Every subcircuit of one candidate under the tag. Its top is kouri_track_<tag>, with the instance names and nets
# of kouri_track, so that paths and probes of today's filter hold for it.
proc variant::lines {tag candidate} {
    dict with candidate {}
    set all [list {.*} $scale $scale $scale ""]
    set loads [list {^xload_} [expr {$scale * $load_w}] $scale 1 $load_l]
    set keep [list {^xinv_} 1 1 1 ""]
    set lines {}

    lappend lines {*}[subcircuit gm_cell gm_cell gm_cell_$tag [dict create gm_cell_half gm_cell_half_$tag] [list $keep]]
    lappend lines {*}[subcircuit gm_cell gm_cell_half gm_cell_half_$tag {} [list $loads $all]]

    # gm_in0 is today's gm_in at the candidate's scale and loads, the next stage of biquad 2 in the model's benches
    foreach biquad {0 1 2} k [list 1 $k1 $k2] {
        set factor [expr {$k * $scale}]
        lappend lines {*}[subcircuit gm_in gm_in gm_in${biquad}_$tag \
            [dict create gm_in_half gm_in${biquad}_half_$tag] [list $keep]]
        lappend lines {*}[subcircuit gm_in gm_in_half gm_in${biquad}_half_$tag {} \
            [list [list {^xload_} [expr {$factor * $load_w}] $factor 1 $load_l] [list {.*} $factor $factor 1 ""]]]
    }

    # The cmfb mirror sets the loads' gate level, and vb_p that of the model's next stage, so both follow the loads.
    lappend lines {*}[subcircuit cmfb cmfb cmfb_$tag {} [list [list {^xi[np]$} 1 1 1 ""] \
        [list {^xp[12]$} [expr {$scale * $load_w}] $scale 1 $load_l] \
        [list {^xr[ab][12]$} [expr {$scale * $sense}] 1 1 ""] $all]]

    lappend lines {*}[subcircuit cap_bank cap_bank cap_bank_$tag \
        [dict create cap_bank_unit cap_bank_unit_$tag cap_bank_driver cap_bank_driver] {}]
    lappend lines {*}[subcircuit cap_bank cap_bank_unit cap_bank_unit_$tag {} [list $all]]

    # bias keeps its reference current and its mirror ratios
    lappend lines {*}[subcircuit bias bias bias_$tag {} [list [list {^xm([5-9]|10)$} $load_w 1 1 $load_l]]]

    foreach biquad {1 2} {
        lappend lines {*}[subcircuit biquad biquad biquad${biquad}_$tag [dict create gm_in gm_in${biquad}_$tag \
            gm_cell gm_cell_$tag cmfb cmfb_$tag cap_bank cap_bank_$tag] {}]
    }

    # each biquad instance takes its own copy below
    set renames [dict create bias bias_$tag biquad biquad driver driver coupling coupling cparasitic cparasitic]
    foreach line [subcircuit kouri_track kouri_track kouri_track_$tag $renames {}] {
        if {[regexp {^xbq([12]) } $line -> biquad]} {
            set line [regsub {\mbiquad$} [string trim $line] biquad${biquad}_$tag]
        }
        lappend lines $line
    }
    return $lines
}

# the fixture's filter lines with a candidate's top in place of kouri_track
proc variant::filter {tag {range 1}} {
    set lines {}
    set found 0
    foreach line [fixture::filter $range] {
        if {[string match "xdut *" $line]} {
            set line [regsub {\mkouri_track$} $line kouri_track_$tag]
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "gainplan: the fixture's filter lines hold $found instances of kouri_track"
    }
    return $lines
}

# model

# The model with its own copy of every parameter that biquad 2 uses, for candidates whose biquads differ. It is
# written from the model's source, so with equal sets it must give the plain model's figures. Result: the text and
# the names that biquad 2 has under a 2 suffix.
proc variant::split_model {text} {
    set start [string first "// biquad 2" $text]
    set end [string first "// driver" $text $start]
    if {$start < 0 || $end < $start} {
        error "gainplan: the model has no biquad 2 block ahead of its driver"
    }
    set block [string range $text $start [expr {$end - 1}]]
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\s*parameter\s+real\s+(\w+)\s*=} $text] {
        if {[regsub -all "\\m$name\\M" $block ${name}2 block]} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "gainplan: biquad 2 of the model uses no parameter"
    }
    set text [string replace $text $start [expr {$end - 1}] $block]
    foreach name $names {
        set count [regsub -all -line "^(\\s*parameter\\s+real\\s+)${name}(\\s*=.*)$" $text "&\n\\1${name}2\\2" text]
        if {$count != 1} {
            error "gainplan: the model declares $name $count times"
        }
    }
    return [list $text $names]
}

proc variant::compile_split {root folder} {
    set source [file join $root model kouri_track.va]
    if {![file readable $source]} {
        error "gainplan: no model source $source"
    }
    set handle [open $source r]
    lassign [split_model [read $handle]] text names
    close $handle
    set va [file join $folder kouri_track_split.va]
    set osdi [file join $folder kouri_track_split.osdi]
    set handle [open $va w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec openvaf $va -o $osdi 2>@1} message]} {
        error "gainplan: openvaf failed on $va: $message"
    }
    if {![file readable $osdi]} {
        error "gainplan: openvaf wrote no $osdi"
    }
    return [list $osdi $names]
}

# Today's circuit written through the copies ("same") must read as today, or cells/ differs from the
# configuration's netlist. figures maps a candidate to {range value}.
proc variant::check_same {figures what unit} {
    if {![dict exists $figures today] || ![dict exists $figures same]} {
        return
    }
    if {[lsort [dict keys [dict get $figures today]]] ne [lsort [dict keys [dict get $figures same]]]} {
        error "gainplan: the copied cells reach the target in other ranges than today's"
    }
    dict for {range value} [dict get $figures today] {
        set copy [dict get $figures same $range]
        if {abs($copy - $value) > 0.01} {
            error "gainplan: the copied cells read [format %.3f $copy] $unit of $what against today's [format %.3f $value] $unit in the [filter::range_name $range] range, so cells/ differs from the configuration's netlist"
        }
    }
}
