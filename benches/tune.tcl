source [file join [file dirname [info script]] tcl filter.tcl]

# One biquad with the bias block and a gm_in as its next stage, every code of both ranges.
proc bench {range {code 0}} {
    set lines [fixture::pins $range $code]
    lappend lines "xbias vdd 0 iref range_hi vcm vb_n vb_p vb_cm vb_sf vg_sf en_b bias"
    set lines [concat $lines [fixture::ac_source]]
    lappend lines "ccouple_p in_p inp 10p" "ccouple_n in_n inn 10p" "rbias_p inp vcm 20k" "rbias_n inn vcm 20k"
    lappend lines "xbq vdd 0 inp inn ap an vcm vb_n vb_p vb_cm en_b code5 code4 code3 code2 code1 code0 biquad"
    # the next stage's outputs are held at vcm, so only its input loads node A
    lappend lines "xnext vdd 0 ap an next_p next_n vb_p vb_n vb_p en_b gm_in" "enext_p next_p 0 vcm 0 1" "enext_n next_n 0 vcm 0 1"
    return $lines
}

proc code_lines {code vdd} {
    set lines {}
    foreach bit {5 4 3 2 1 0} level [fixture::bits $code] {
        lappend lines "alter vcode$bit dc=[expr {$level * $vdd}]"
    }
    return $lines
}

set vdd [sim::setting SIGNOFF_VDD]
set centres [dict create]
set qualities [dict create]
foreach range [filter::ranges] {
    set control [list .control "set wr_singlescale"]
    for {set code 0} {$code < 64} {incr code} {
        lappend control {*}[code_lines $code $vdd] "ac dec 200 20meg 3g" \
            "let h = mag(v(ap) - v(an))" "wrdata tune_r${range}_c$code.txt h" "destroy all"
    }
    lappend control .endc
    sim::run tune_r$range [fixture::deck [bench $range] $control]
    set list {}
    for {set code 0} {$code < 64} {incr code} {
        set rows [sim::table tune_r${range}_c$code.txt 2]
        lassign [measure::bandwidth [measure::column $rows 0] [measure::column $rows 1]] width lower upper centre
        lappend list $centre
        dict set qualities $range $code [expr {$centre / $width}]
    }
    dict set centres $range $list
}

set high [dict get $centres 1]
set low [dict get $centres 0]
foreach range [filter::ranges] {
    set name [filter::range_name $range]
    foreach code {0 63} {
        sim::report f0_${name}_c${code}_mhz [expr {[lindex [dict get $centres $range] $code] / 1e6}]
        sim::report q_${name}_c$code [dict get $qualities $range $code]
    }
}
sim::report f_low_min_mhz [expr {[measure::worst $low min] / 1e6}]
sim::report f_high_max_mhz [expr {[measure::worst $high max] / 1e6}]
sim::report overlap [expr {[measure::worst $low max] / [measure::worst $high min]}]
sim::report step_max_pct [measure::step_max_pct $high]
sim::report step_max_pct [measure::step_max_pct $low]

filter::operating_point [bench 1 32] vcm {xbq a xbq.b} 0 {}

# Residual conductance of each node: the biquad wired from its leaf cells so that node B can be driven, a unit
# current into A and then into B, and the admittance matrix at the code's centre.
proc open_biquad {range code} {
    set lines [fixture::pins $range $code]
    lappend lines "xbias vdd 0 iref range_hi vcm vb_n vb_p vb_cm vb_sf vg_sf en_b bias"
    lappend lines "rin_p inp vcm 1k" "rin_n inn vcm 1k"
    lappend lines \
        "xgm1 vdd 0 inp inn ap an vcmfb_a vb_n vb_p en_b gm_in" \
        "xgm3 vdd 0 ap an bp bn vcmfb_b vb_n vb_p en_b gm_cell" \
        "xgm4 vdd 0 bn bp ap an vcmfb_a vb_n vb_p en_b gm_cell" \
        "xcm_a vdd 0 ap an vcm vcmfb_a vb_cm en_b cmfb" \
        "xcm_b vdd 0 bp bn vcm vcmfb_b vb_cm en_b cmfb" \
        "xbank_a vdd 0 ap an code5 code4 code3 code2 code1 code0 cap_bank" \
        "xbank_b vdd 0 bp bn code5 code4 code3 code2 code1 code0 cap_bank" \
        "xnext vdd 0 ap an next_p next_n vb_p vb_n vb_p en_b gm_in" "enext_p next_p 0 vcm 0 1" "enext_n next_n 0 vcm 0 1" \
        "itest_a an ap dc 0 ac 1" "itest_b bn bp dc 0 ac 0"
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
        sim::run open_r${range}_c$code [fixture::deck [open_biquad $range $code] $control]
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
