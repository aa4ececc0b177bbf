source [file join [file dirname [info script]] tcl filter.tcl]

# One biquad with the bias block and a gm_in as its next stage, every code of both ranges.
proc bench {range {code 0}} {
    set lines [fixture::pins $range $code]
    lappend lines "xbias vdd 0 iref range_hi 0 vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias"
    set lines [concat $lines [fixture::ac_source]]
    lappend lines "ccouple_p in_p inp 10p" "ccouple_n in_n inn 10p" "rbias_p inp vcm 20k" "rbias_n inn vcm 20k"
    lappend lines "xbq vdd 0 inp inn ap an vcm vb_n vb_cm en_b pd_b code5 code4 code3 code2 code1 code0 biquad"
    # the next stage's outputs are held at vcm, so only its input loads node A
    lappend lines "xnext vdd 0 ap an next_p next_n vb_p vb_n en_b gm_in" "enext_p next_p 0 vcm 0 1" "enext_n next_n 0 vcm 0 1"
    return [concat $lines [fixture::nodeset_lines [fixture::bias_levels] "" {inp inn ap an xbq.bp xbq.bn} {xbq.vcmfb_a xbq.vcmfb_b} {} $range]]
}

# 'high' runs the high range alone, for the drawn biquad's own configuration
set ranges [filter::ranges]
if {[lindex $argv 0] eq "high"} {
    set ranges 1
}

# each range's sweep holds its centres and -3 dB points at every corner with a margin
set sweeps {1 "30meg 700meg" 0 "15meg 400meg"}
set centres [dict create]
set qualities [dict create]
foreach range $ranges {
    set control [list .control "set wr_singlescale"]
    for {set code 0} {$code < 64} {incr code} {
        lappend control {*}[fixture::alters $range $code] "ac dec 50 [dict get $sweeps $range]" \
            "let h = mag(v(ap) - v(an))" "wrdata tune_r${range}_c$code.txt h" "destroy all"
    }
    lappend control .endc
    sim::run tune_r$range [fixture::deck [bench $range] [fixture::solver] $control] {bias gm_in}
    set list {}
    for {set code 0} {$code < 64} {incr code} {
        set rows [sim::table tune_r${range}_c$code.txt 2]
        lassign [measure::bandwidth [measure::column $rows 0] [measure::column $rows 1]] width lower upper centre
        lappend list $centre
        dict set qualities $range $code [expr {$centre / $width}]
    }
    dict set centres $range $list
}

foreach range $ranges {
    set name [filter::range_name $range]
    foreach code {0 63} {
        sim::report f0_${name}_c${code}_mhz [expr {[lindex [dict get $centres $range] $code] / 1e6}]
        sim::report q_${name}_c$code [dict get $qualities $range $code]
    }
}
set high [dict get $centres 1]
sim::report f_high_max_mhz [expr {[measure::worst $high max] / 1e6}]
sim::report step_max_pct [measure::step_max_pct $high]
if {[llength $ranges] == 1} {
    exit 0
}
set low [dict get $centres 0]
sim::report f_low_min_mhz [expr {[measure::worst $low min] / 1e6}]
sim::report overlap [expr {[measure::worst $low max] / [measure::worst $high min]}]
sim::report step_max_pct [measure::step_max_pct $low]

filter::operating_point [bench 1 32] vcm {xbq a xbq.b} 0 {bias gm_in}

# Residual conductance of each node: the biquad wired from its leaf cells so that node B can be driven, a unit
# current into A and then into B, and the admittance matrix at the code's centre.
proc open_biquad {range code} {
    set lines [fixture::pins $range $code]
    lappend lines "xbias vdd 0 iref range_hi 0 vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias"
    lappend lines "rin_p inp vcm 1k" "rin_n inn vcm 1k"
    lappend lines \
        "xgm1 vdd 0 inp inn ap an vcmfb_a vb_n en_b gm_in" \
        "xgm3 vdd 0 ap an bp bn vcmfb_b vb_n en_b gm_cell" \
        "xgm4 vdd 0 bn bp ap an vcmfb_a vb_n en_b gm_cell" \
        "xcm_a vdd 0 ap an vcm vcmfb_a vb_cm en_b pd_b cmfb" \
        "xcm_b vdd 0 bp bn vcm vcmfb_b vb_cm en_b pd_b cmfb" \
        "xbank_a vdd 0 ap an code5 code4 code3 code2 code1 code0 cap_bank" \
        "xbank_b vdd 0 bp bn code5 code4 code3 code2 code1 code0 cap_bank" \
        "xnext vdd 0 ap an next_p next_n vb_p vb_n en_b gm_in" "enext_p next_p 0 vcm 0 1" "enext_n next_n 0 vcm 0 1" \
        "itest_a an ap dc 0 ac 1" "itest_b bn bp dc 0 ac 0"
    return [concat $lines [wire_loads] [fixture::nodeset_lines [fixture::bias_levels] "" {inp inn ap an bp bn} {vcmfb_a vcmfb_b} {} $range]]
}

# The leaf cells are schematics, so they carry the estimated wire loads that the drawn biquad replaces with its
# extraction: the biquad's own and each cell's, on the same nodes.
proc wire_loads {} {
    set loads {
        ap 15f an 15f bp 15f bn 15f vcmfb_a 8f vcmfb_b 8f
        ap 5f an 5f xgm1.xa.tail 2f xgm1.xb.tail 2f xnext.xa.tail 2f xnext.xb.tail 2f
        bp 15f bn 15f xgm3.xa.tail 5f xgm3.xb.tail 5f
        ap 15f an 15f xgm4.xa.tail 5f xgm4.xb.tail 5f
        xcm_a.sense 10f vcmfb_a 20f xcm_b.sense 10f vcmfb_b 20f
    }
    foreach bank {xbank_a xbank_b} {
        set node [expr {$bank eq "xbank_a" ? "a" : "b"}]
        lappend loads ${node}p 50f ${node}n 50f $bank.s5 40f $bank.s4 30f $bank.s3 20f $bank.s2 15f $bank.s1 10f $bank.s0 10f
    }
    set lines {}
    set index 0
    foreach {node value} $loads {
        lappend lines "xwire$index $node 0 cparasitic c=$value"
        incr index
    }
    return $lines
}

foreach range [filter::ranges] {
    set name [filter::range_name $range]
    foreach code {0 63} {
        set freq [lindex [dict get $centres $range] $code]
        set control [list .control "set wr_singlescale"]
        foreach {source other column} {itest_a itest_b a itest_b itest_a b} {
            lappend control "alter $source acmag=1" "alter $other acmag=0" "ac lin 3 $freq [expr {$freq * 1.001}]" \
                "let va_re = real(v(ap) - v(an))" "let va_im = imag(v(ap) - v(an))" \
                "let vb_re = real(v(bp) - v(bn))" "let vb_im = imag(v(bp) - v(bn))" \
                "wrdata open_$column.txt va_re va_im vb_re vb_im" "destroy all"
        }
        lappend control .endc
        sim::run open_r${range}_c$code [fixture::deck [open_biquad $range $code] $control] {bias gm_in gm_cell cmfb cap_bank}
        set first [lindex [sim::table open_a.txt 5] 0]
        set second [lindex [sim::table open_b.txt 5] 0]
        lassign [measure::admittance [lrange $first 1 2] [lrange $second 1 2] [lrange $first 3 4] [lrange $second 3 4]] yaa yab yba ybb
        set ga [lindex $yaa 0]
        set gb [lindex $ybb 0]
        set coupling [expr {sqrt(hypot(
            [lindex [measure::complex_multiply $yab $yba] 0], [lindex [measure::complex_multiply $yab $yba] 1]))}]
        sim::report g_a_${name}_c${code}_ms [expr {$ga * 1e3}]
        sim::report g_b_${name}_c${code}_ms [expr {$gb * 1e3}]
        sim::report gm_${name}_c${code}_ms [expr {$coupling * 1e3}]
        sim::report c_a_${name}_c${code}_pf [expr {[lindex $yaa 1] / (2 * acos(-1) * $freq) * 1e12}]
        sim::report q_calc_${name}_c$code [expr {sqrt($coupling * $coupling + $ga * $gb) / ($ga + $gb)}]
    }
}
