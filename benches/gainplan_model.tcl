source [file join [file dirname [info script]] tcl model.tcl]
source [file join [file dirname [info script]] gainplan_variant.tcl]

# The model's two-tone of each named candidate at the code nearest 165 MHz, as the iip3 bench runs it. The fits
# and the node figures come from the candidate's own cells, and biquad 2 has its own set in the split model.
set low -50.0
set high -40.0
set target 165e6
set names $argv
if {![llength $names]} {
    error "gainplan: name the candidates"
}
foreach name $names {
    variant::candidate $name
}

set plain_model [model::osdi]
lassign [variant::compile_split $sim::root [sim::folder]] split_model split_names
set model_file $split_model
proc model::osdi {} {
    return $::model_file
}

# cells in use {gm_cell gm_in bias biquad next} and the lines that define them
set use [dict create cells {gm_cell gm_in bias biquad gm_in} lines {}]

proc swap {line from to} {
    return [regsub "\\m$from\$" $line $to]
}

rename model::blocks_deck model::blocks_deck_today
proc model::blocks_deck {} {
    lassign [dict get $::use cells] cell input bias
    set lines [lmap line [blocks_deck_today] {swap [swap [swap $line gm_cell $cell] gm_in $input] bias $bias}]
    return [concat [dict get $::use lines] $lines]
}

rename model::biquad_deck model::biquad_deck_today
proc model::biquad_deck {range nodesets} {
    lassign [dict get $::use cells] cell input bias biquad next
    set lines [lmap line [biquad_deck_today $range $nodesets] {
        swap [swap [swap $line biquad $biquad] gm_in $next] bias $bias
    }]
    return [concat [dict get $::use lines] $lines]
}

# part 1 is biquad 1 with gm_in 2 as its next stage, part 2 is biquad 2 with gm_in0 as its next stage
proc use {name part} {
    if {$name eq "today"} {
        dict set ::use cells {gm_cell gm_in bias biquad gm_in}
        dict set ::use lines {}
        return
    }
    dict set ::use lines [variant::lines $name [variant::candidate $name]]
    switch -- $part {
        1 {dict set ::use cells [list gm_cell_$name gm_in1_$name bias_$name biquad1_$name gm_in2_$name]}
        2 {dict set ::use cells [list gm_cell_$name gm_in2_$name bias_$name biquad2_$name gm_in0_$name]}
    }
}

proc fresh {} {
    sim::stop
    array unset ::model::cache
    set ::filter::cache [dict create]
    set ::model::session_range ""
}

# intercept of each range from the two-tone rows, the lower of its two products
proc intercepts {name sets ranges} {
    global low high
    set results [model::two_tone $name $sets [list $low $high]]
    set found [dict create]
    foreach range $ranges {
        set index [lsearch $ranges $range]
        set rows [lsearch -all -inline -index 0 $results $index]
        lassign [lindex $rows 0] -> -> lower_low first_low second_low upper_low
        lassign [lindex $rows 1] -> -> lower_high first_high second_high upper_high
        foreach side {lower upper} from [list $lower_low $upper_low] to [list $lower_high $upper_high] {
            set slope [measure::slope $low $from $high $to]
            if {$slope < 2.5 || $slope > 3.5} {
                error "gainplan: $name, [filter::range_name $range] range: the $side product grows [format %.2f $slope] dB per dB"
            }
        }
        dict set found $range [measure::iip3_dbm $low $first_low $lower_low $second_low $upper_low]
    }
    return $found
}

set figures [dict create]
foreach name $names {
    puts "candidate $name: [variant::describe $name]"

    # Gm cells and driver of each biquad
    set blocks {}
    foreach part {1 2} {
        use $name $part
        fresh
        dict set blocks $part [model::blocks]
    }

    # nodes of biquad 1 at the code nearest the target, then biquad 2 at the same code
    set sets {}
    set ranges {}
    foreach range [filter::ranges] {
        set prefix ${name}_[filter::range_name $range]
        use $name 1
        fresh
        set code [model::search $range $target]
        if {$code eq ""} {
            puts "note: candidate $name: the [filter::range_name $range] range does not reach [expr {$target / 1e6}] MHz"
            continue
        }
        set first [model::nodes $range $code]
        use $name 2
        fresh
        set second [model::nodes $range $code]
        set parameters [model::parameters [dict get $blocks 1] $range $first]
        set other [model::parameters [dict get $blocks 2] $range $second]
        foreach key $split_names {
            if {[dict exists $other $key]} {
                dict set parameters ${key}2 [dict get $other $key]
            }
        }
        lappend sets $parameters
        lappend ranges $range
        sim::report ${prefix}_code $code
        sim::report ${prefix}_f0_mhz [expr {[dict get $first centre] / 1e6}]
        sim::report ${prefix}_f0_2_mhz [expr {[dict get $second centre] / 1e6}]
        dict for {key value} $parameters {
            sim::report ${prefix}_$key $value
        }
    }
    fresh
    if {![llength $ranges]} {
        error "gainplan: candidate $name reaches [expr {$target / 1e6}] MHz in no range"
    }

    set split [intercepts ${name}_two_tone $sets $ranges]
    dict set figures $name $split
    dict for {range intercept} $split {
        sim::report ${name}_[filter::range_name $range]_iip3_dbm $intercept
    }

    # with equal biquads the split model must give the plain model's intercept
    if {$name eq "today"} {
        set plain {}
        foreach parameters $sets {
            lappend plain [dict remove $parameters {*}[lmap key $split_names {set key ${key}2}]]
        }
        set model_file $plain_model
        set reference [intercepts today_plain_two_tone $plain $ranges]
        set model_file $split_model
        dict for {range intercept} $reference {
            sim::report today_[filter::range_name $range]_plain_iip3_dbm $intercept
            if {abs($intercept - [dict get $split $range]) > 0.01} {
                error "gainplan: the split model reads [format %.3f [dict get $split $range]] dBm against the plain model's [format %.3f $intercept] dBm"
            }
        }
    }
}

variant::check_same $figures intercept dBm
