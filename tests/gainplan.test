package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root benches tcl filter.tcl]
source [file join $root benches gainplan_variant.tcl]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# the line of one instance inside one subcircuit of the lines, without its comment
proc device {lines subckt name} {
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
        } elseif {$inside && [lindex $words 0] eq $name} {
            return [join $words]
        }
    }
    error "no $name in $subckt"
}

# the device instances of one subcircuit
proc devices {lines subckt} {
    set inside 0
    set names {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
        } elseif {$inside && [regexp {^x} [lindex $words 0]]
                && [regexp {\m(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\M} [join $words]]} {
            lappend names [lindex $words 0]
        }
    }
    return $names
}

test resize-double {widths and fingers times 2, length and comment kept} -body {
    variant::resize "xpair_p outn inp source_p vss sg13_lv_nmos w=60u l=0.3u ng=10  ; 2.5 mS" 2 2 1 ""
} -result "xpair_p outn inp source_p vss sg13_lv_nmos w=120u l=0.3u ng=20  ; 2.5 mS"

test resize-half-width {half width keeps the fingers} -body {
    variant::resize "xload_fp outp vcmfb supply vdd sg13_lv_pmos w=48u l=0.5u ng=4" 0.5 1 1 ""
} -result "xload_fp outp vcmfb supply vdd sg13_lv_pmos w=24u l=0.5u ng=4"

test resize-broken-fingers {a count that would not be whole stays, so its fingers widen} -body {
    variant::resize "xtail tail gate_n vss vss sg13_lv_nmos w=23.04u l=0.5u ng=4" 0.875 0.875 1 ""
} -result "xtail tail gate_n vss vss sg13_lv_nmos w=20.16u l=0.5u ng=4"

test resize-single-finger {a whole factor gives a single-finger device its fingers} -body {
    variant::resize "xnrl_p outn outp nrl_tail vss sg13_lv_nmos w=0.6u l=3u" 2 2 1 ""
} -result "xnrl_p outn outp nrl_tail vss sg13_lv_nmos w=1.2u l=3u ng=2"

test resize-length {a new length reaches a MOS and never a resistor} -body {
    list [variant::resize "xp1 d1 d1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4" 1 1 1 1.0] \
        [variant::resize "xra1 outp sense vss rppd w=1u l=27.2u" 2 1 1 1.0]
} -result {{xp1 d1 d1 vdd vdd sg13_lv_pmos w=10u l=1u ng=4} {xra1 outp sense vss rppd w=2u l=27.2u}}

test resize-mim {a MIM's area times 4 doubles both sides} -body {
    variant::resize "xc1 p x cap_cmim w=9.75u l=9.75u" 4 4 4 ""
} -result "xc1 p x cap_cmim w=19.5u l=19.5u"

test resize-no-kind {a line without a device kind fails} -body {
    variant::resize "xa vdd vss inp inn gm_cell_half" 2 2 1 ""
} -returnCodes error -match glob -result "*no single device kind*"

test resize-garbled-size {a size that is not a number fails} -body {
    variant::resize "xm1 d g s b sg13_lv_nmos w=wide l=0.5u" 2 1 1 ""
} -returnCodes error -match glob -result "*not a plain size*"

test candidate-unknown {an unknown candidate fails} -body {
    variant::candidate nokit
} -returnCodes error -match glob -result "*no candidate nokit*"

test same-keeps-sizes {the copies of today's candidate keep every device line of cells/} -body {
    set lines [variant::lines same [variant::candidate same]]
    set compared 0
    set differences {}
    foreach {cell subckt copy} {gm_cell gm_cell_half gm_cell_half_same gm_in gm_in_half gm_in1_half_same
            cmfb cmfb cmfb_same cap_bank cap_bank_unit cap_bank_unit_same bias bias bias_same} {
        set original [split [slurp [file join $root cells $cell.spice]] \n]
        foreach name [devices $original $subckt] {
            incr compared
            if {[device $lines $copy $name] ne [device $original $subckt $name]} {
                lappend differences $copy/$name
            }
        }
    }
    list [expr {$compared > 60}] $differences
} -result {1 {}}

# w, l and ng of one instance in one subcircuit, from the copies or from cells/
proc sizes {lines subckt name} {
    set found {}
    foreach key {w l ng} {
        if {[regexp "\\m$key=(\\S+)" [device $lines $subckt $name] -> value]} {
            lappend found [expr {$key eq "ng" ? $value : [variant::number $value]}]
        } else {
            lappend found [expr {$key eq "ng" ? 1 : ""}]
        }
    }
    return $found
}

proc cell_sizes {cell subckt name} {
    return [sizes [split [slurp [file join $::root cells $cell.spice]] \n] $subckt $name]
}

# each copy's w over today's, its l and ng against today's, as {w_ratio same_l same_ng}
proc against {lines copy cell subckt name} {
    lassign [sizes $lines $copy $name] width length fingers
    lassign [cell_sizes $cell $subckt $name] today_width today_length today_fingers
    return [list [format %.4g [expr {$width / $today_width}]] [expr {$length == $today_length}] \
        [expr {$fingers == $today_fingers}]]
}

test narrow-loads {half-width loads halve the loads, the cmfb mirror and the vb_p mirror, and nothing else} -body {
    set lines [variant::lines narrow [variant::candidate narrow]]
    list [against $lines gm_cell_half_narrow gm_cell gm_cell_half xload_cp] \
        [against $lines gm_in2_half_narrow gm_in gm_in_half xload_fn] \
        [against $lines cmfb_narrow cmfb cmfb xp2] [against $lines bias_narrow bias bias xm9] \
        [against $lines bias_narrow bias bias xm11] [against $lines gm_cell_half_narrow gm_cell gm_cell_half xpair_p]
} -result {{0.5 1 1} {0.5 1 1} {0.5 1 1} {0.5 1 1} {1 1 1} {1 1 1}}

test long-loads {a new load length reaches the loads and mirrors and leaves their widths} -body {
    set lines [variant::lines load_10 [variant::candidate load_10]]
    list [against $lines gm_in1_half_load_10 gm_in gm_in_half xload_cn] [lindex [sizes $lines gm_in1_half_load_10 xload_cn] 1] \
        [lindex [sizes $lines cmfb_load_10 xp1] 1] [lindex [sizes $lines bias_load_10 xm5] 1] \
        [against $lines gm_cell_half_load_10 gm_cell gm_cell_half xtail]
} -result {{1 0 1} 1.0 1.0 1.0 {1 1 1}}

test biquad-order {k1 sizes gm_in of biquad 1 and k2 that of biquad 2, each in its own biquad} -body {
    set lines [variant::lines mixed [dict merge [variant::candidate today] {k1 2 k2 0.5}]]
    list [against $lines gm_in1_half_mixed gm_in gm_in_half xpair_p] \
        [against $lines gm_in2_half_mixed gm_in gm_in_half xpair_p] \
        [against $lines gm_in0_half_mixed gm_in gm_in_half xpair_p] \
        [lindex [device $lines biquad1_mixed xgm1] end] [lindex [device $lines biquad2_mixed xgm1] end] \
        [lindex [device $lines kouri_track_mixed xbq1] end] [lindex [device $lines kouri_track_mixed xbq2] end]
} -result {{2 1 0} {0.5 1 0} {1 1 1} gm_in1_mixed gm_in2_mixed biquad1_mixed biquad2_mixed}

test subcircuit-missing {a subcircuit the cell file does not hold fails} -body {
    variant::subcircuit gm_cell nokit nokit_copy {} {}
} -returnCodes error -match glob -result "*no complete subcircuit nokit*"

set model [join {
    "module track(in_p, in_n, out);"
    "    parameter real gm = 2.0e-3 from (0:inf);"
    "    parameter real gm_in = 0.33e-3 from (0:inf);"
    "    parameter real c_a = 2.0e-12 from (0:inf);"
    "    parameter real gain = 0.7 from (0:inf);"
    "    analog begin"
    "        // biquad 1"
    "        I(a1) <+ c_a * ddt(V(a1)) - gm_in * V(in_p, in_n) + gm * V(b1);"
    "        // biquad 2"
    "        I(a2) <+ c_a * ddt(V(a2)) - gm_in * V(a1) + gm * V(b2);"
    "        // driver"
    "        V(out) <+ gain * V(a2);"
    "    end"
    "endmodule"
} \n]

test split-model {biquad 2 takes a second copy of each parameter it uses, biquad 1 and the driver keep theirs} -body {
    lassign [variant::split_model $model] text names
    list $names [regexp -all -line {^    parameter real (gm|gm_in|c_a)2 = \S+ from \(0:inf\);$} $text] \
        [regexp -line {^    parameter real gain2} $text] \
        [regexp -line {^        I\(a1\) <\+ c_a \* ddt\(V\(a1\)\) - gm_in \* V\(in_p, in_n\) \+ gm \* V\(b1\);$} $text] \
        [regexp -line {^        I\(a2\) <\+ c_a2 \* ddt\(V\(a2\)\) - gm_in2 \* V\(a1\) \+ gm2 \* V\(b2\);$} $text] \
        [regexp -line {^        V\(out\) <\+ gain \* V\(a2\);$} $text]
} -result {{gm gm_in c_a} 3 0 1 1 1}

test split-model-project {the project's model splits, with gm_in and the nodes of biquad 2 among the copies} -body {
    lassign [variant::split_model [slurp [file join $root model kouri_track.va]]] text names
    list [expr {"gm_in" in $names}] [expr {"c_a" in $names}] [expr {"g_b" in $names}] [expr {"gain" in $names}]
} -result {1 1 1 0}

test split-model-no-block {a model without its biquad 2 block fails} -body {
    variant::split_model [string map {"// biquad 2" "// second"} $model]
} -returnCodes error -match glob -result "*no biquad 2 block*"

test split-model-no-driver {a biquad 2 block that runs to the end fails} -body {
    variant::split_model [string map {"// driver" "// output"} $model]
} -returnCodes error -match glob -result "*no biquad 2 block*"

test split-model-twice {a parameter declared twice fails} -body {
    variant::split_model [string map {"    parameter real gain" "    parameter real gm_in = 1.0;\n    parameter real gain"} $model]
} -returnCodes error -match glob -result "*declares gm_in 2 times*"

test same-check {today's circuit through the copies must read as today within 0.01} -body {
    set equal [dict create today {1 40.00 0 43.00} same {1 40.005 0 43.00}]
    set apart [dict create today {1 40.00 0 43.00} same {1 40.02 0 43.00}]
    set ranges [dict create today {1 40.00 0 43.00} same {1 40.00}]
    list [catch {variant::check_same $equal NF dB}] [catch {variant::check_same $apart NF dB} one] \
        [catch {variant::check_same $ranges NF dB} two] [string match *40.020* $one] [string match *other\ ranges* $two]
} -result {0 1 1 1 1}

cleanupTests
