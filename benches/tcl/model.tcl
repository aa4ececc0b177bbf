package require Tcl 8.6

source [file join [file dirname [info script]] filter.tcl]

namespace eval model {
    # every Gm cell is fitted over the span of the linearity row
    variable span 0.075
    variable step 0.0025
    # each range's sweep holds its centres at every corner with a margin, as in the tune bench
    variable sweeps {1 "30meg 700meg" 0 "15meg 400meg"}
    variable driver_freq 165e6
    variable session_range ""
}

# built by make model, which make signoff runs first
proc model::osdi {} {
    set compiled [file join $sim::root build model kouri_track.osdi]
    if {![file readable $compiled]} {
        error "model: $compiled is missing; run make model first"
    }
    return $compiled
}

# Gm cells and driver

# gm_cell and gm_in side by side from one input, each with its outputs held at vcm and its own vcmfb, and the
# driver into the mixer input from a 50 ohm source centred on vcm
proc model::blocks_deck {} {
    set lines [list "vdd vdd 0 {vdd}" "iiref vdd iref dc 100u" \
        "xbias vdd 0 iref vdd vcm vb_n vb_p vb_cm vb_sf vg_sf en_bias bias" \
        "ecm cm 0 vcm 0 1" "ven en_b 0 {vdd}" \
        "vid diff 0 0" "einp inp cm diff 0 0.5" "einn inn cm diff 0 -0.5"]
    foreach {name cell} {cell gm_cell input gm_in} {
        lappend lines "v${name}_p ${name}_p cm 0" "v${name}_n ${name}_n cm 0" "vcmfb_$name cmfb_$name 0 0.6" \
            "x$name vdd 0 inp inn ${name}_p ${name}_n cmfb_$name vb_n en_b $cell"
    }
    lappend lines "vdrive_p drive_p vcm dc 0 ac 0.5" "vdrive_n drive_n vcm dc 0 ac -0.5" \
        "rdrive_p drive_p drv_inp 25" "rdrive_n drive_n drv_inn 25" \
        "xdriver vdd 0 drv_inp drv_inn drv_outp drv_outn vg_sf vb_sf driver" \
        "rmixer_p drv_outp mixer 500" "rmixer_n drv_outn mixer 500" "cmixer_p drv_outp mixer 2p" "cmixer_n drv_outn mixer 2p"
    return [concat $lines [fixture::nodeset_lines [fixture::bias_levels] "" {} {}]]
}

# Gm and g3 of gm_cell and gm_in in each range, and the driver's gain. Tight tolerances, because g3 is a small
# part of the output current.
proc model::blocks {} {
    variable span
    variable step
    variable driver_freq
    set vdd [sim::setting SIGNOFF_VDD]
    sim::start blocks [fixture::deck [blocks_deck] [list ".options reltol=1e-6 abstol=1e-13"]] {bias gm_cell gm_in driver}
    set figures [dict create]

    foreach range [filter::ranges] {
        sim::send [list "alter ven dc=[expr {$range ? $vdd : 0}]"]

        # vcmfb that sets each open-circuit output common mode at vcm
        set bounds [dict create cell [list 0.1 [expr {$vdd - 0.1}]] input [list 0.1 [expr {$vdd - 0.1}]]]
        for {set iteration 0} {$iteration < 16} {incr iteration} {
            set commands {}
            foreach name {cell input} {
                lassign [dict get $bounds $name] low high
                lappend commands "alter vcmfb_$name dc=[expr {0.5 * ($low + $high)}]"
            }
            lappend commands op "let sum_cell = i(vcell_p) + i(vcell_n)" "let sum_input = i(vinput_p) + i(vinput_n)" \
                "print sum_cell sum_input"
            set log [sim::send $commands]
            foreach name {cell input} {
                lassign [dict get $bounds $name] low high
                set middle [expr {0.5 * ($low + $high)}]
                if {[sim::value $log sum_$name] > 0} {
                    dict set bounds $name [list $middle $high]
                } else {
                    dict set bounds $name [list $low $middle]
                }
            }
        }
        set commands {}
        foreach name {cell input} {
            lassign [dict get $bounds $name] low high
            lappend commands "alter vcmfb_$name dc=[expr {0.5 * ($low + $high)}]"
        }

        set file blocks_r$range.txt
        lappend commands "set wr_singlescale" "dc vid -$span $span $step" "let v_id = v(diff)" \
            "let i_cell = (i(vcell_p) - i(vcell_n)) / 2" "let i_input = (i(vinput_p) - i(vinput_n)) / 2" \
            "wrdata $file v_id i_cell i_input" "destroy all"
        sim::send $commands
        set rows [sim::table $file 4]
        set volts [measure::column $rows 1]
        lassign [measure::odd_cubic $volts [measure::column $rows 2] $span] gm g3
        lassign [measure::odd_cubic $volts [measure::column $rows 3] $span] gm_in g3_in
        dict set figures $range [dict create gm $gm g3 $g3 gm_in $gm_in g3_in $g3_in]
    }

    set log [sim::send [list "ac lin 1 $driver_freq $driver_freq" \
        "let drv_gain = mag((v(drv_outp) - v(drv_outn)) / (v(drv_inp) - v(drv_inn)))" "print drv_gain" "destroy all"]]
    sim::stop
    dict set figures gain [sim::value $log drv_gain]
    return $figures
}

# extracted biquad

# The biquad of the tune bench, with its bias block and a gm_in as the next stage. Three S-parameter ports at the
# gm_in gates (1), node A (2) and node B (3) give the node admittances and the response of every code from one
# operating point. A port holds its 50 ohm across the node in every analysis, so this deck runs nothing else.
proc model::biquad_deck {range nodesets} {
    set lines [fixture::pins $range 0]
    lappend lines "xbias vdd 0 iref range_hi vcm vb_n vb_p vb_cm vb_sf vg_sf en_b bias" \
        "rbias_p inp vcm 20k" "rbias_n inn vcm 20k" \
        "xbq vdd 0 inp inn ap an vcm vb_n vb_cm en_b code5 code4 code3 code2 code1 code0 biquad" \
        "xnext vdd 0 ap an next_p next_n vb_p vb_n en_b gm_in" "enext_p next_p 0 vcm 0 1" "enext_n next_n 0 vcm 0 1" \
        "vport_in inp inn dc 0 ac 1 portnum 1 z0 50" \
        "vport_a ap an dc 0 ac 1 portnum 2 z0 50" \
        "vport_b xbq.bp xbq.bn dc 0 ac 1 portnum 3 z0 50"
    return [concat $lines $nodesets [fixture::solver]]
}

# one session a range, whose nodesets hold the range inverters at that range's levels
proc model::biquad_start {range} {
    variable session_range
    set nodesets [fixture::nodeset_lines [fixture::bias_levels] "" {inp inn ap an xbq.bp xbq.bn} \
        {xbq.vcmfb_a xbq.vcmfb_b} {} $range]
    sim::stop
    sim::start biquad_r$range [fixture::deck [biquad_deck $range $nodesets]] {bias gm_in}
    set session_range $range
}

# Centre of one code from the response of node A to the gm_in gates (Z21/Z11, nodes A and B open), and the
# differential capacitance and conductance of each node at that centre (Y22, Y33: the other ports shorted).
proc model::nodes {range code} {
    variable sweeps
    variable cache
    variable session_range
    if {[info exists cache($range,$code)]} {
        return $cache($range,$code)
    }
    if {![sim::running] || $session_range != $range} {
        biquad_start $range
    }
    set file nodes_r${range}_c$code.txt
    sim::send [concat [fixture::alters $range $code] [list "set wr_singlescale" "sp dec 50 [dict get $sweeps $range]" \
        "let response = mag(z_2_1 / z_1_1)" \
        "let ya_re = real(y_2_2)" "let ya_im = imag(y_2_2)" "let yb_re = real(y_3_3)" "let yb_im = imag(y_3_3)" \
        "wrdata $file response ya_re ya_im yb_re yb_im" "destroy all"]]
    set rows [sim::table $file 6]
    set freqs [measure::column $rows 0]
    set centre [lindex [measure::peak $freqs [measure::column $rows 1]] 0]
    set omega [expr {2.0 * acos(-1.0) * $centre}]
    set figures [dict create centre $centre]
    foreach {node real imaginary} {a 2 3 b 4 5} {
        dict set figures g_$node [measure::interpolate $freqs [measure::column $rows $real] $centre]
        dict set figures c_$node [expr {[measure::interpolate $freqs [measure::column $rows $imaginary] $centre] / $omega}]
    }
    set cache($range,$code) $figures
    return $figures
}

proc model::centre {range code} {
    return [dict get [nodes $range $code] centre]
}

# the code nearest the target on the extracted biquad, or "" where the range does not reach it
proc model::search {range target} {
    return [filter::search $range $target ::model::centre]
}

# model

# the parameters of one model card: the blocks' figures at the range, the nodes' at the code
proc model::parameters {blocks range nodes} {
    set cells [dict get $blocks $range]
    return [dict create gm [dict get $cells gm] g3 [dict get $cells g3] \
        gm_in [dict get $cells gm_in] g3_in [dict get $cells g3_in] \
        c_a [dict get $nodes c_a] c_b [dict get $nodes c_b] g_a [dict get $nodes g_a] g_b [dict get $nodes g_b] \
        gain [dict get $blocks gain]]
}

proc model::card {name parameters} {
    set words [list .model $name kouri_track]
    dict for {key value} $parameters {
        lappend words [format "%s=%.6e" $key $value]
    }
    return [join $words]
}

# The compiled model is loaded before the deck is read, so its cards and instances parse. Twelve digits in the
# written records keep their rounding below the smallest products.
proc model::control {lines} {
    return [concat [list .control "pre_osdi [osdi]" "set numdgt=12"] $lines [list .endc]]
}

# Centres of the model at each parameter set, all instances driven from one source in one AC sweep
proc model::centres {name sets sweep} {
    set lines [list "vin_p in_p 0 dc 0 ac 0.5" "vin_n in_n 0 dc 0 ac -0.5"]
    set vectors {}
    set index 0
    foreach parameters $sets {
        lappend lines [card track$index $parameters] \
            "nmodel$index in_p in_n out${index}_p out${index}_n track$index" "rload$index out${index}_p out${index}_n 1k"
        lappend vectors "response$index"
        incr index
    }
    set control [list "set wr_singlescale" "ac dec 200 $sweep"]
    for {set index 0} {$index < [llength $sets]} {incr index} {
        lappend control "let response$index = mag(v(out${index}_p) - v(out${index}_n))"
    }
    lappend control "wrdata $name.txt $vectors"
    sim::run $name [fixture::deck $lines [control $control]]

    set rows [sim::table $name.txt [expr {[llength $sets] + 1}]]
    set freqs [measure::column $rows 0]
    set centres {}
    for {set index 0} {$index < [llength $sets]} {incr index} {
        lappend centres [lindex [measure::peak $freqs [measure::column $rows [expr {$index + 1}]]] 0]
    }
    return $centres
}

# two-tone

# Tones of equal level at the source, each level given as available power from the 50 ohm differential source.
# The window holds two periods of the 10 MHz spacing, so every tone and product in it has whole periods, and it
# starts after 200 ns, over 20 envelope time constants of a biquad near 165 MHz.
namespace eval model {
    variable tones {160e6 170e6}
    variable settle 200e-9
    variable window 200e-9
    variable tone_step 0.05e-9
}

# Output amplitudes at 2 f1 - f2, f1, f2 and 2 f2 - f1 of each parameter set at each level: a list of
# {set level lower fundamental_low fundamental_high upper} rows.
proc model::two_tone {name sets levels} {
    variable tones
    variable settle
    variable window
    variable tone_step
    lassign $tones first second
    set lines {}
    set vectors {}
    set index 0
    foreach parameters $sets {
        lappend lines [card track$index $parameters]
        foreach level $levels {
            set amplitude [expr {[fixture::open_circuit_peak $level] / 2.0}]
            set tag [llength $vectors]
            lappend lines \
                "vfirst_p$tag first_p$tag 0 sin(0 $amplitude $first 0 0 0)" \
                "vsecond_p$tag source_p$tag first_p$tag sin(0 $amplitude $second 0 0 0)" \
                "vfirst_n$tag first_n$tag 0 sin(0 -$amplitude $first 0 0 0)" \
                "vsecond_n$tag source_n$tag first_n$tag sin(0 -$amplitude $second 0 0 0)" \
                "rsource_p$tag source_p$tag in_p$tag 25" "rsource_n$tag source_n$tag in_n$tag 25" \
                "nmodel$tag in_p$tag in_n$tag out_p$tag out_n$tag track$index" \
                "rmixer$tag out_p$tag out_n$tag 1k" "cmixer$tag out_p$tag out_n$tag 1p"
            lappend vectors output$tag
        }
        incr index
    }
    set stop [expr {$settle + $window}]
    set control [list "set wr_singlescale" "tran $tone_step $stop 0 $tone_step" linearize]
    foreach vector $vectors {
        set tag [string range $vector 6 end]
        lappend control "let $vector = v(out_p$tag) - v(out_n$tag)"
    }
    lappend control "wrdata $name.txt $vectors"
    # A fixed step: with the truncation-error control on, the varying step mixes the tones into products near
    # -90 dBc, above the model's own at these levels. trtol far above its default turns that control off.
    set options [list ".options reltol=1e-7 abstol=1e-15 vntol=1e-10 method=trap trtol=1e6"]
    sim::run $name [fixture::deck $lines $options [control $control]]

    set rows [sim::table $name.txt [expr {[llength $vectors] + 1}]]
    set times [measure::column $rows 0]
    set products [list [expr {2 * $first - $second}] $first $second [expr {2 * $second - $first}]]
    set results {}
    set column 1
    for {set index 0} {$index < [llength $sets]} {incr index} {
        foreach level $levels {
            lappend results [concat $index $level [tones $times [measure::column $rows $column] $products $settle]]
            incr column
        }
    }
    return $results
}

# Amplitude of each tone from the sample nearest the start to the end of the record. The window's ends are
# taken from the samples, because a sample that rounding puts just outside it would cut a part of a period.
proc model::tones {times values freqs start} {
    set first [lindex $times [measure::nearest_index $times $start]]
    set last [lindex $times end]
    set amplitudes {}
    foreach freq $freqs {
        lappend amplitudes [measure::tone $times $values $freq $first $last]
    }
    return $amplitudes
}

# output power into the 1 kohm mixer input, in dBm, of a differential peak amplitude
proc model::output_dbm {amplitude} {
    return [expr {10.0 * log10($amplitude * $amplitude / 2.0 / 1000.0 / 1e-3)}]
}

# The differential source of the filter benches with two tones of equal level on each side
proc model::tone_source {level} {
    variable tones
    lassign $tones first second
    set amplitude [expr {[fixture::open_circuit_peak $level] / 2.0}]
    set lines [fixture::source "sin(0 $amplitude $first 0 0 0)" "sin(0 -$amplitude $first 0 0 0)"]
    set lines [string map {"vsrcp srcp 0" "vsrcp srcp second_p" "vsrcn srcn 0" "vsrcn srcn second_n"} $lines]
    lappend lines "vsecond_p second_p 0 sin(0 $amplitude $second 0 0 0)" "vsecond_n second_n 0 sin(0 -$amplitude $second 0 0 0)"
    return $lines
}
