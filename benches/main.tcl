source [file join [file dirname [info script]] tcl filter.tcl]

# tone level in dBm, -25 unless given; a louder run also prints the plate levels of an off bank unit. With the
# word wake, tune_ctrl powers the filter down with the load and wakes it 200 ns later.
set wake [expr {"wake" in $argv}]
set numbers [lsearch -all -inline -not $argv wake]
set level [expr {[llength $numbers] ? [lindex $numbers 0] : -25.0}]
set plates [expr {$level > -25.0}]

# code nearest 100 MHz in the high range, the range that reset selects
set range 1
set code [filter::nearest_code $range 100e6 main]

# Only the lone unit of bit 0 keeps its plate names through extraction, so the plate run clears that bit.
if {$plates && $code % 2} {
    incr code -1
    puts "plate run: code $code, so that bit 0 is off"
}
set centre [filter::centre $range $code]
sim::report centre_mhz [expr {$centre / 1e6}]
filter::headroom
sim::stop

set logic [file join $sim::root build rtl tune_ctrl.vvp]
if {![file readable $logic]} {
    error "main: $logic is missing; run make rtl first"
}
file copy -force $logic [file join [sim::folder] tune_ctrl.vvp]

# reset at 2 ns, then tune_ctrl loads the code on the clock edge at 25 ns
set vdd [sim::setting SIGNOFF_VDD]
set edges "100p"
# Four clock periods cover the reset and the load. The clock then stops, because every edge costs the transient
# its small steps.
set clock [list "vclk clk 0 pulse(0 $vdd 5n $edges $edges 4.9n 10n 4)"]
set reset [list "vrst rst_n 0 pwl(0 $vdd 1n $vdd 1.1n 0 3n 0 3.1n $vdd)"]
set load [list "vload load 0 pwl(0 0 16n 0 16.1n $vdd 26n $vdd 26.1n 0)"]
set data [list "vrange_d range_d 0 [expr {$range ? $vdd : 0}]"]
foreach bit {5 4 3 2 1 0} level [fixture::bits $code] {
    lappend data "vcode_d$bit code_d$bit 0 [expr {$level ? $vdd : 0}]"
}
if {$wake} {
    # pd rises with the load at 25 ns and falls at the edge at 225 ns, which two more clock periods give
    set clock [list "vclk clk clk_wake pulse(0 $vdd 5n $edges $edges 4.9n 10n 4)" \
        "vclk_wake clk_wake 0 pulse(0 $vdd 215n $edges $edges 4.9n 10n 2)"]
    lappend data "vpd_load pd_load 0 pwl(0 0 16n 0 16.1n $vdd 26n $vdd 26.1n 0 216n 0 216.1n $vdd 226n $vdd 226.1n 0)" \
        "vpd_d pd_d 0 pwl(0 $vdd 100n $vdd 100.1n 0)"
} else {
    lappend data "vpd_load pd_load 0 0" "vpd_d pd_d 0 0"
}
set bridge [list \
    "ain \[clk rst_n load range_d code_d5 code_d4 code_d3 code_d2 code_d1 code_d0 pd_load pd_d\] \[dclk drst dload drange d5 d4 d3 d2 d1 d0 dpd_load dpd\] to_logic" \
    ".model to_logic adc_bridge in_low=[expr {0.3 * $vdd}] in_high=[expr {0.7 * $vdd}] rise_delay=10p fall_delay=10p" \
    "atune \[dclk drst dload drange d5 d4 d3 d2 d1 d0 dpd_load dpd\] \[qrange q5 q4 q3 q2 q1 q0 qpd\] tune_ctrl" \
    ".model tune_ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"tune_ctrl.vvp\"\]" \
    "aout \[qrange q5 q4 q3 q2 q1 q0 qpd\] \[range_x code5_x code4_x code3_x code2_x code1_x code0_x pd_x\] to_pins" \
    ".model to_pins dac_bridge out_low=0 out_high=$vdd t_rise=$edges t_fall=$edges"]
# each register output drives its pin through the on-resistance of a small logic driver
foreach pin {range code5 code4 code3 code2 code1 code0 pd} {
    set wire [expr {$pin eq "range" ? "range_hi" : $pin}]
    lappend bridge "rdrive_$pin ${pin}_x $wire 300"
}

# two tones of equal level at the centre and three times it, equal at the source
set amplitude [expr {[fixture::open_circuit_peak $level] / 2.0}]
set third [expr {3.0 * $centre}]
set positive "sin(0 $amplitude $centre 0 0 0)"
set negative "sin(0 -$amplitude $centre 0 0 0)"
set tones [fixture::source $positive $negative]
lappend tones "vthird_p srcp_x 0 sin(0 $amplitude $third 0 0 0)" "vthird_n srcn_x 0 sin(0 -$amplitude $third 0 0 0)"
set tones [string map {"vsrcp srcp 0" "vsrcp srcp srcp_x" "vsrcn srcn 0" "vsrcn srcn srcn_x"} $tones]

# The code loads at 25 ns. The bank plates that switch then kick the node common mode, and the cmfb takes about
# 200 ns to bring it back (the tone's envelope follows), so the window starts at 250 ns and the bench fails where
# its two halves still differ. The window holds whole periods of the centre tone, so of its third harmonic too,
# and 20 steps a period of the third harmonic keep its level within a few percent. ngspice's default reltol
# gives rej3 within 0.5 dB of reltol=1e-4 at less than half the time.
# After a wake-up at 225 ns the bias lines, the cmfb and the plates take about 0.4 us at typical, so that window
# starts at 850 ns.
set settle [expr {$wake ? 850e-9 : 250e-9}]
set periods [expr {2 * max(2, round(20e-9 * $centre))}]
set stop [expr {$settle + $periods / $centre}]
set step [expr {1.0 / ($third * 20.0)}]
set control [list .control "set wr_singlescale" "tran $step [expr {$stop + 2e-9}] 0 $step" \
    "let vout = v(out_p) - v(out_n)" "wrdata tones.txt vout"]
set before 15e-9
set after [expr {$stop - 1e-9}]
foreach pin {range_hi code5 code4 code3 code2 code1 code0 pd} {
    lappend control "meas tran ${pin}_before find v($pin) at=$before" "meas tran ${pin}_after find v($pin) at=$after"
}
if {$wake} {
    lappend control "meas tran pd_down find v(pd) at=150n"
}
set plate_nodes {}
if {$plates} {
    foreach biquad {xbq1 xbq2} {
        foreach bank {xbank_a xbank_b} {
            foreach plate {x y} {
                lappend plate_nodes [filter::inner xdut.$biquad $bank.xu0.$plate]
            }
        }
    }
    set index 0
    foreach node $plate_nodes {
        lappend control "meas tran plate_$index min v($node) from=$settle to=$stop"
        incr index
    }
    lappend control "meas tran bit0_level max v([filter::inner xdut.xbq2 xbank_a.s0]) from=$settle to=$stop"
}
lappend control .endc
set log [sim::run tones [fixture::deck [fixture::pins $range $code 1] $clock $reset $load $data $bridge $tones [fixture::filter] [fixture::solver] [list ".options reltol=1e-3"] $control] kouri_track]

# the pins hold the reset state before the load and the loaded code after it, with pd low at both ends and high
# between them in a wake run
if {$wake && abs([sim::value $log pd_down] - $vdd) > 0.1 * $vdd} {
    error "main: pd is [sim::value $log pd_down] V at 150 ns, so the filter was never powered down"
}
foreach {when levels} [list before [concat 1 [fixture::bits 32] 0] after [concat $range [fixture::bits $code] 0]] {
    foreach pin {range_hi code5 code4 code3 code2 code1 code0 pd} level $levels {
        set volts [sim::value $log ${pin}_$when]
        if {abs($volts - $level * $vdd) > 0.1 * $vdd} {
            error "main: $pin is $volts V $when the load, not the level that tune_ctrl should give"
        }
    }
}

set rows [sim::table tones.txt 2]
set times [measure::column $rows 0]
set values [measure::column $rows 1]
set wanted [measure::tone $times $values $centre $settle $stop]
set middle [expr {$settle + $periods / 2 / $centre}]
set early [measure::tone $times $values $centre $settle $middle]
set late [measure::tone $times $values $centre $middle $stop]
if {abs($late / $early - 1.0) > 0.02} {
    error "main: the wanted tone moves from [format %.2f [expr {$early * 1e3}]] to [format %.2f [expr {$late * 1e3}]] mV across the window, so it has not settled"
}
set unwanted [measure::tone $times $values $third $settle $stop]
sim::report wanted_mv [expr {$wanted * 1e3}]
sim::report third_mv [expr {$unwanted * 1e3}]
sim::report rej3_db [expr {[measure::db $wanted] - [measure::db $unwanted]}]

# lowest plate of the off units, and the largest gate-source voltage that leaves their switches
if {$plates} {
    set lowest {}
    for {set index 0} {$index < [llength $plate_nodes]} {incr index} {
        lappend lowest [sim::value $log plate_$index]
    }
    set lowest [measure::worst $lowest min]
    sim::report plate_min_v $lowest
    sim::report switch_vgs_max_v [expr {[sim::value $log bit0_level] - $lowest}]
}
