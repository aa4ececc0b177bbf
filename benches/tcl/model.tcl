package require Tcl 8.6

source [file join [file dirname [info script]] filter.tcl]

namespace eval model {
    # Every Gm cell is fitted over +-20 mV of input and output, the peak of the two-tone at -34 dBm a tone on
    # node A1. Over the +-75 mV of the linearity row the fifth-order bend doubles g3 at typical.
    variable span 0.02
    variable step 0.0025
    # each range's sweep holds its centres at every corner with a margin, as in the tune bench
    variable sweeps {1 "30meg 700meg" 0 "15meg 400meg"}
    variable driver_freq 165e6
    # The driver's cubic comes from a 20 MHz sine of 100 mV peak, differential. Its coupling (5.8 pF into
    # 20 kohm) blocks a DC sweep and settles within 1.2 us, ten time constants. Below about 50 mV the cubic
    # sinks under the transient's error, and up to 200 mV it stays within 10% of its small-signal value.
    variable drive_freq 20e6
    variable drive_peak 0.1
    variable drive_settle 1.2e-6
    # The third-order term of each cell is read from a two-tone of the cell at the filter's tones, with its
    # outputs held, because there its products lie -7 to +2 dB from those of the DC fit. The cell settles
    # within a few ns, so one 10 MHz period after 100 ns holds every product in whole periods.
    variable cell_settle 100e-9
    variable cell_window 100e-9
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

# gm_cell and gm_in side by side from one input, which also carries the two tones, each with its outputs held
# about vcm by a differential output source and with its own vcmfb, and the driver into the mixer input from a
# 50 ohm source centred on vcm
proc model::blocks_deck {} {
    variable drive_freq
    variable drive_peak
    variable tones
    lassign $tones first second
    set amplitude [expr {$drive_peak / 2.0}]
    set lines [list "vdd vdd 0 {vdd}" "iiref vdd iref dc 100u" \
        "xbias vdd 0 iref vdd 0 vcm vb_n vb_p vb_cm vb_sf vg_sf en_bias pd_b bias" \
        "ecm cm 0 vcm 0 1" "ven en_b 0 {vdd}" \
        "vid diff tone dc 0 sin(0 0 $first 0 0 0)" "vtone tone 0 sin(0 0 $second 0 0 0)" \
        "einp inp cm diff 0 0.5" "einn inn cm diff 0 -0.5" "vod odiff 0 0"]
    foreach {name cell} {cell gm_cell input gm_in} {
        lappend lines "e${name}_p hold_${name}_p cm odiff 0 0.5" "e${name}_n hold_${name}_n cm odiff 0 -0.5" \
            "v${name}_p ${name}_p hold_${name}_p 0" "v${name}_n ${name}_n hold_${name}_n 0" \
            "vcmfb_$name cmfb_$name 0 0.6" "x$name vdd 0 inp inn ${name}_p ${name}_n cmfb_$name vb_n en_b $cell"
    }
    lappend lines "vdrive_p drive_p vcm dc 0 ac 0.5 sin(0 $amplitude $drive_freq 0 0 0)" \
        "vdrive_n drive_n vcm dc 0 ac -0.5 sin(0 -$amplitude $drive_freq 0 0 0)" \
        "rdrive_p drive_p drv_inp 25" "rdrive_n drive_n drv_inn 25" \
        "xdriver vdd 0 drv_inp drv_inn drv_outp drv_outn vg_sf vb_sf driver" \
        "rmixer_p drv_outp mixer 500" "rmixer_n drv_outn mixer 500" "cmixer_p drv_outp mixer 2p" "cmixer_n drv_outn mixer 2p"
    return [concat $lines [fixture::nodeset_lines [fixture::bias_levels] "" {} {}]]
}

# Each cell's output current against input and output voltage in each range, its third-order term at the
# tones, and the driver's gain and cubic. Tight tolerances, because the third-order terms are a small part of
# the output current.
proc model::blocks {{ranges {}}} {
    variable span
    variable step
    variable driver_freq
    variable drive_freq
    variable drive_peak
    variable drive_settle
    variable tones
    variable cell_settle
    variable cell_window
    if {![llength $ranges]} {
        set ranges [filter::ranges]
    }
    set vdd [sim::setting SIGNOFF_VDD]
    sim::start blocks [fixture::deck [blocks_deck] [list ".options reltol=1e-6 abstol=1e-13"]] {bias gm_cell gm_in driver}
    set figures [dict create]

    foreach range $ranges {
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

        # input and output swept together, the output in the outer loop
        set file blocks_r$range.txt
        lappend commands "set wr_singlescale" "dc vid -$span $span $step vod -$span $span $step" \
            "let v_id = v(diff)" "let v_od = v(odiff)" \
            "let i_cell = (i(vcell_p) - i(vcell_n)) / 2" "let i_input = (i(vinput_p) - i(vinput_n)) / 2" \
            "wrdata $file v_id v_od i_cell i_input" "destroy all"
        sim::send $commands
        set rows [sim::table $file 5]
        set inputs [measure::column $rows 1]
        set outputs [measure::column $rows 2]
        set cells [dict create]
        foreach {name column} {"" 3 _in 4} {
            lassign [odd_fit $inputs $outputs [measure::column $rows $column] $span] linear output cubic in2out inout2 out3
            dict set cells gm$name $linear
            dict set cells g3$name $cubic
            dict set cells k21$name $in2out
            dict set cells k12$name $inout2
            dict set cells k03$name $out3
            dict set cells go$name [expr {-$output}]
            dict set cells g3_dc$name $cubic
        }

        # third-order terms at the tones, each tone half the span
        lassign $tones first second
        set amplitude [expr {$span / 2.0}]
        set file tones_r$range.txt
        set record [expr {1.0 / ($second * 100.0)}]
        set stop [expr {$cell_settle + $cell_window}]
        sim::send [list "alter @vid\[sin\] = \[ 0 $amplitude $first 0 0 0 \]" "alter @vtone\[sin\] = \[ 0 $amplitude $second 0 0 0 \]" \
            "set wr_singlescale" "tran $record $stop 0 $record" linearize "let v_id = v(diff)" \
            "let i_cell = (i(vcell_p) - i(vcell_n)) / 2" "let i_input = (i(vinput_p) - i(vinput_n)) / 2" \
            "wrdata $file v_id i_cell i_input" "destroy all" \
            "alter @vid\[sin\] = \[ 0 0 $first 0 0 0 \]" "alter @vtone\[sin\] = \[ 0 0 $second 0 0 0 \]"]
        set rows [sim::table $file 4]
        set times [measure::column $rows 0]
        set products [list [expr {2 * $first - $second}] [expr {2 * $second - $first}]]
        foreach {name column} {"" 2 _in 3} {
            dict set cells g3$name [tone_cubic $times [measure::column $rows 1] [measure::column $rows $column] $products $cell_settle]
        }
        dict set figures $range $cells
    }

    set log [sim::send [list "ac lin 1 $driver_freq $driver_freq" \
        "let drv_gain = mag((v(drv_outp) - v(drv_outn)) / (v(drv_inp) - v(drv_inn)))" "print drv_gain" "destroy all"]]
    set gain [sim::value $log drv_gain]
    dict set figures gain $gain

    # the driver's cubic over two periods after the coupling has settled
    set record [expr {1.0 / ($drive_freq * 200.0)}]
    set stop [expr {$drive_settle + 2.0 / $drive_freq}]
    sim::send [list "set wr_singlescale" "tran $record $stop 0 $record" linearize \
        "let v_in = v(drv_inp) - v(drv_inn)" "let v_out = v(drv_outp) - v(drv_outn)" "wrdata driver.txt v_in v_out" "destroy all"]
    sim::stop
    set inputs {}
    set outputs {}
    foreach row [sim::table driver.txt 3] {
        lassign $row time input output
        if {$time >= $drive_settle * (1.0 - 1e-9)} {
            lappend inputs $input
            lappend outputs $output
        }
    }
    lassign [measure::odd_cubic $inputs $outputs $drive_peak] linear cubic
    dict set figures gain3 [expr {$gain * $cubic / $linear}]
    return $figures
}

# Least-squares fit of i = linear vi + output vo + cubic vi^3 + in2out vi^2 vo + inout2 vi vo^2 + out3 vo^3 over
# |vi|, |vo| <= span. As in measure::odd_cubic the even terms fall out on a grid symmetric about zero.
proc model::odd_fit {inputs outputs currents span} {
    if {[llength $inputs] != [llength $currents] || [llength $outputs] != [llength $currents]} {
        error "model: a fit needs equal input, output and current lists"
    }
    if {![string is double -strict $span] || $span <= 0} {
        error "model: a fit needs a positive span, not $span"
    }
    set rows {}
    set targets {}
    set corners [dict create]
    foreach vi $inputs vo $outputs i $currents {
        foreach value [list $vi $vo $i] {
            if {![string is double -strict $value] || [catch {expr {$value * 1.0}}]} {
                error "model: a fit point is not a number: $vi $vo $i"
            }
        }
        if {abs($vi) > $span * (1.0 + 1e-9) || abs($vo) > $span * (1.0 + 1e-9)} {
            continue
        }
        # scaled to the span, so that every column of the normal equations is of order one
        set x [expr {$vi / $span}]
        set y [expr {$vo / $span}]
        lappend rows [list $x $y [expr {$x * $x * $x}] [expr {$x * $x * $y}] [expr {$x * $y * $y}] [expr {$y * $y * $y}]]
        lappend targets $i
        if {abs($x) > 0.5 && abs($y) > 0.5} {
            dict set corners [expr {$x > 0}][expr {$y > 0}] 1
        }
    }
    if {[llength $rows] < 12 || [dict size $corners] < 4} {
        error "model: a fit needs twelve points or more, reaching every corner of the span"
    }
    set scales [list $span $span [expr {$span ** 3}] [expr {$span ** 3}] [expr {$span ** 3}] [expr {$span ** 3}]]
    return [lmap coefficient [least_squares $rows $targets] scale $scales {expr {$coefficient / $scale}}]
}

# The third-order coefficient of a cell driven by a two-tone: each product of the output current over the same
# product of the input voltage cubed, as phasors over the window from start to the end of the record, whose
# in-phase part a memoryless cubic would give. The two products are averaged.
proc model::tone_cubic {times volts currents products start} {
    if {[llength $volts] != [llength $times] || [llength $currents] != [llength $times]} {
        error "model: a two-tone fit needs equal time, voltage and current lists"
    }
    set cubes {}
    foreach v $volts {
        if {![string is double -strict $v] || [catch {expr {$v * 1.0}}]} {
            error "model: a two-tone voltage is not a number: $v"
        }
        lappend cubes [expr {$v * $v * $v}]
    }
    set first [lindex $times [measure::nearest_index $times $start]]
    set last [lindex $times end]
    set sum 0.0
    foreach freq $products {
        set cube [measure::phasor $times $cubes $freq $first $last]
        if {[lindex $cube 0] == 0 && [lindex $cube 1] == 0} {
            error "model: the input holds no [format %g [expr {$freq / 1e6}]] MHz product to fit against"
        }
        set sum [expr {$sum + [lindex [measure::complex_divide [measure::phasor $times $currents $freq $first $last] $cube] 0]}]
    }
    return [expr {$sum / [llength $products]}]
}

# least squares through the normal equations, solved by elimination with partial pivoting
proc model::least_squares {rows targets} {
    set count [llength [lindex $rows 0]]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j <= $count} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows target $targets {
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $row $i]
            for {set j 0} {$j < $count} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + $a * [lindex $row $j]}]
            }
            set matrix($i,$count) [expr {$matrix($i,$count) + $a * $target}]
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs($matrix($i,$k)) > abs($matrix($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$k)) < 1e-12 * abs($matrix(0,0))} {
            error "model: the fit points do not set every coefficient"
        }
        for {set j 0} {$j <= $count} {incr j} {
            set swap $matrix($k,$j)
            set matrix($k,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {$matrix($i,$k) / $matrix($k,$k)}]
            for {set j $k} {$j <= $count} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($k,$j)}]
            }
        }
    }
    set solution {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum $matrix($i,$count)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - $matrix($i,$j) * $found($j)}]
        }
        set found($i) [expr {$sum / $matrix($i,$i)}]
    }
    for {set i 0} {$i < $count} {incr i} {
        lappend solution $found($i)
    }
    return $solution
}

# extracted biquad

# The biquad of the tune bench, with its bias block and a gm_in as the next stage. Three S-parameter ports at the
# gm_in gates (1), node A (2) and node B (3) give the node admittances and the response of every code from one
# operating point. A port holds its 50 ohm across the node in every analysis, so this deck runs nothing else.
proc model::biquad_deck {range nodesets} {
    set lines [fixture::pins $range 0]
    lappend lines "xbias vdd 0 iref range_hi 0 vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias" \
        "rbias_p inp vcm 20k" "rbias_n inn vcm 20k" \
        "xbq vdd 0 inp inn ap an vcm vb_n vb_cm en_b pd_b code5 code4 code3 code2 code1 code0 biquad" \
        "xnext vdd 0 ap an next_p next_n vb_p vb_n en_b gm_in" "enext_p next_p 0 vcm 0 1" "enext_n next_n 0 vcm 0 1" \
        "vport_in inp inn dc 0 ac 1 portnum 1 z0 50" \
        "vport_a ap an dc 0 ac 1 portnum 2 z0 50" \
        "vport_b xbq.bp xbq.bn dc 0 ac 1 portnum 3 z0 50"
    return [concat $lines $nodesets [fixture::solver]]
}

# one session a range, whose nodesets hold the range inverters at that range's levels
proc model::biquad_start {range} {
    set nodesets [fixture::nodeset_lines [fixture::bias_levels] "" {inp inn ap an xbq.bp xbq.bn} \
        {xbq.vcmfb_a xbq.vcmfb_b} {} $range]
    sim::stop
    sim::start biquad_r$range [fixture::deck [biquad_deck $range $nodesets]] {bias gm_in}
}

proc model::biquad_running {range} {
    return [expr {[sim::running] && $sim::session_name eq "biquad_r$range"}]
}

# Centre of one code from the response of node A to the gm_in gates (Z21/Z11, nodes A and B open), and the
# differential capacitance and conductance of each node at that centre (Y22, Y33: the other ports shorted).
proc model::nodes {range code} {
    variable sweeps
    variable cache
    if {[info exists cache($range,$code)]} {
        return $cache($range,$code)
    }
    if {![biquad_running $range]} {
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

# The cubic term of each node's charge at one code, from its capacitance at the centre with the node held at
# -span, 0 and +span through its port. The other node stays near zero, as its port holds it.
proc model::node_cubics {range code} {
    variable span
    set centre [dict get [nodes $range $code] centre]
    if {![biquad_running $range]} {
        biquad_start $range
    }
    sim::send [fixture::alters $range $code]
    set omega [expr {2.0 * acos(-1.0) * $centre}]
    set cubics [dict create]
    foreach {node port vector} {a 2 va b 3 vb} {
        set volts {}
        set caps {}
        foreach level [list -$span 0 $span] {
            set log [sim::send [list "alter vport_$node dc=$level" "sp lin 1 $centre $centre" \
                "let y_im = imag(y_${port}_$port)" "print y_im" "destroy all" \
                op "let va = v(ap) - v(an)" "let vb = v(xbq.bp) - v(xbq.bn)" "print va vb" "destroy all"]]
            lappend caps [expr {[sim::value $log y_im] / $omega}]
            lappend volts [sim::value $log $vector]
        }
        sim::send [list "alter vport_$node dc=0"]
        dict set cubics q3_$node [lindex [charge_cubic $volts $caps] 1]
    }
    return $cubics
}

# Least-squares fit of C = c0 + c2 v^2, the capacitance of a charge c0 v + q3 v^3: returns c0 and q3 = c2/3
proc model::charge_cubic {volts caps} {
    if {[llength $volts] != [llength $caps] || [llength $volts] < 3} {
        error "model: a capacitance fit needs equal lists of three points or more"
    }
    set negative 0
    set positive 0
    set rows {}
    set scale 0.0
    foreach v $volts c $caps {
        if {![string is double -strict $v] || ![string is double -strict $c] || [catch {expr {$v * $c}}]} {
            error "model: a capacitance point is not a number: $v $c"
        }
        set scale [expr {max($scale, abs($v))}]
    }
    if {$scale <= 0} {
        error "model: a capacitance fit needs points on both sides of zero"
    }
    foreach v $volts c $caps {
        set x [expr {$v / $scale}]
        lappend rows [list 1.0 [expr {$x * $x}]]
        if {$x < -0.5} {
            incr negative
        } elseif {$x > 0.5} {
            incr positive
        }
    }
    if {!$negative || !$positive} {
        error "model: a capacitance fit needs points on both sides of zero"
    }
    lassign [least_squares $rows $caps] constant square
    return [list $constant [expr {$square / ($scale * $scale) / 3.0}]]
}

# Input coupling at one code, from an AC run of the whole filter in transistors: the capacitance in series
# with each input and the admittance at the gm_in gates, which holds the bias resistors and the gates of gm_in
# with its Miller part.
proc model::input_network {range code} {
    variable driver_freq
    if {![sim::running] || $sim::session_name ne "filter"} {
        filter::start
    }
    set log [sim::send [concat [fixture::alters $range $code] [list "ac lin 1 $driver_freq $driver_freq" \
        "let pins = v(in_p) - v(in_n)" "let gates = v(xdut.gin_p) - v(xdut.gin_n)" \
        "let current = (v(srcp) - v(in_p)) / [expr {$fixture::source_ohm / 2.0}]" \
        "let pins_re = real(pins)" "let pins_im = imag(pins)" "let gates_re = real(gates)" "let gates_im = imag(gates)" \
        "let current_re = real(current)" "let current_im = imag(current)" \
        "print pins_re pins_im gates_re gates_im current_re current_im" "destroy all"]]]
    set values {}
    foreach name {pins gates current} {
        lappend values [list [sim::value $log ${name}_re] [sim::value $log ${name}_im]]
    }
    return [coupling {*}$values [expr {2.0 * acos(-1.0) * $driver_freq}]]
}

# Differential series capacitance and shunt admittance of the coupling from the pin and gate voltages and the
# current into one side, all as {real imaginary}; the differential current is that of one side.
proc model::coupling {pins gates current omega} {
    set across [list [expr {[lindex $pins 0] - [lindex $gates 0]}] [expr {[lindex $pins 1] - [lindex $gates 1]}]]
    lassign [measure::complex_divide $current $across] -> series
    lassign [measure::complex_divide $current $gates] shunt_re shunt_im
    set figures [dict create c_c [expr {$series / $omega}] c_g [expr {$shunt_im / $omega}] g_g $shunt_re]
    dict for {key value} $figures {
        if {$value <= 0} {
            error "model: the input coupling gives $key = $value, which is not positive"
        }
    }
    return $figures
}

# model

# The parameters of one model card: the blocks' figures at the range, the nodes' at the code, and any more (the
# nodes' cubics, the input coupling) that a two-tone adds
proc model::parameters {blocks range nodes {more {}}} {
    set cells [dict get $blocks $range]
    set parameters [dict create]
    foreach key {gm g3 k21 k12 k03 gm_in g3_in k21_in k12_in k03_in} {
        dict set parameters $key [dict get $cells $key]
    }
    foreach key {c_a c_b g_a g_b} {
        dict set parameters $key [dict get $nodes $key]
    }
    dict set parameters gain [dict get $blocks gain]
    dict set parameters gain3 [dict get $blocks gain3]
    return [dict merge $parameters $more]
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

# The differential source of the filter benches with two tones of equal level on each side. With ac set, the
# first tone's sources also carry the AC source of the filter benches, so that one session searches the code
# and runs the two-tone.
proc model::tone_source {level {ac 0}} {
    variable tones
    lassign $tones first second
    set amplitude [expr {[fixture::open_circuit_peak $level] / 2.0}]
    set parts [expr {$ac ? [list "dc 0 ac 0.5 " "dc 0 ac 0.5 180 "] : [list "" ""]}]
    set lines [fixture::source "[lindex $parts 0]sin(0 $amplitude $first 0 0 0)" "[lindex $parts 1]sin(0 -$amplitude $first 0 0 0)"]
    set lines [string map {"vsrcp srcp 0" "vsrcp srcp second_p" "vsrcn srcn 0" "vsrcn srcn second_n"} $lines]
    lappend lines "vsecond_p second_p 0 sin(0 $amplitude $second 0 0 0)" "vsecond_n second_n 0 sin(0 -$amplitude $second 0 0 0)"
    return $lines
}

# alter commands that set the tones of tone_source to another level
proc model::tone_alters {level} {
    variable tones
    lassign $tones first second
    set amplitude [expr {[fixture::open_circuit_peak $level] / 2.0}]
    set commands {}
    foreach {source sign freq} [list vsrcp "" $first vsrcn - $first vsecond_p "" $second vsecond_n - $second] {
        lappend commands "alter @$source\[sin\] = \[ 0 $sign$amplitude $freq 0 0 0 \]"
    }
    return $commands
}

# Amplitudes at each frequency in the window from start to stop, and their drift in dB from the window of equal
# length before it. The record fails where a tone (among fundamentals) drifts by more than 0.05 dB or any other
# line by more than 0.5 dB, as its envelope has not settled.
proc model::settled_tones {times values freqs fundamentals start stop} {
    set amplitudes [window_tones $times $values $freqs $start $stop]
    set before [window_tones $times $values $freqs [expr {2.0 * $start - $stop}] $start]
    set drifts {}
    foreach freq $freqs amplitude $amplitudes earlier $before {
        set drift [expr {[measure::db $amplitude] - [measure::db $earlier]}]
        set limit [expr {$freq in $fundamentals ? 0.05 : 0.5}]
        if {abs($drift) > $limit} {
            error "model: the [format %g [expr {$freq / 1e6}]] MHz line moves [format %.3f $drift] dB between the last two windows, more than $limit dB, so the envelope has not settled"
        }
        lappend drifts $drift
    }
    return [list $amplitudes $drifts]
}

# amplitude of each frequency between the samples nearest start and stop
proc model::window_tones {times values freqs start stop} {
    set first [lindex $times [measure::nearest_index $times $start]]
    set last [lindex $times [measure::nearest_index $times $stop]]
    set amplitudes {}
    foreach freq $freqs {
        lappend amplitudes [measure::tone $times $values $freq $first $last]
    }
    return $amplitudes
}

# Growth of each third-order product in dB per dB between two levels, from the amplitudes {lower fundamental
# fundamental upper} at each level
proc model::slopes {low high low_amplitudes high_amplitudes} {
    set slopes {}
    foreach index {0 3} {
        lappend slopes [measure::slope $low [lindex $low_amplitudes $index] $high [lindex $high_amplitudes $index]]
    }
    return $slopes
}

# The intercept at the lower level, only where both products grow by 3 +- 0.5 dB per dB
proc model::intercept {what low high low_amplitudes high_amplitudes} {
    foreach side {lower upper} slope [slopes $low $high $low_amplitudes $high_amplitudes] {
        if {abs($slope - 3.0) > 0.5} {
            error "model: $what: the $side product grows [format %.2f $slope] dB per dB between $low and $high dBm, outside 2.5 to 3.5, so the levels are not in the third-order region and no intercept is quoted"
        }
    }
    lassign $low_amplitudes lower first second upper
    return [measure::iip3_dbm $low $first $lower $second $upper]
}
