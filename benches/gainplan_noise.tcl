source [file join [file dirname [info script]] tcl filter.tcl]
source [file join [file dirname [info script]] tcl noise.tcl]
source [file join [file dirname [info script]] gainplan_variant.tcl]

# Whole-filter noise and gain of each named candidate at the code nearest 165 MHz in both ranges, on the
# configuration's own cells for "today" and on copies written from cells/ for the others
set target 165e6
set kelvin [expr {[sim::setting SIGNOFF_TEMP] + 273.15}]
set names $argv
if {![llength $names]} {
    error "gainplan: name the candidates"
}
foreach name $names {
    variant::candidate $name
}

# the candidate's own lines, its filter lines and the parents it needs from cells/
proc circuit {name range} {
    if {$name eq "today"} {
        return [list {} [fixture::filter $range] kouri_track]
    }
    return [list [variant::lines $name [variant::candidate $name]] [variant::filter $name $range] {}]
}

# .noise refers its input noise to one source, so the pair is driven by controlled sources from a single one
set source [list "vnoise drive 0 dc 0 ac 1" "esrcp srcp 0 drive 0 0.5" "esrcn srcn 0 drive 0 -0.5" \
    "rsrcp srcp in_p 25" "rsrcn srcn in_n 25"]

# Every candidate keeps today's instance names and nets, so today's netlist places its devices in the split.
set netlist [sim::setting SIGNOFF_NETLIST]
set texts [list [sim::netlist_text $netlist]]
if {"kouri_track" ni [sim::subcircuits $netlist]} {
    lappend texts [sim::netlist_text [file join $sim::root cells kouri_track.spice]]
}
set schematic [sim::netlist_text [file join $sim::root cells biquad.spice]]

set figures [dict create]
foreach name $names {
    puts "candidate $name: [variant::describe $name]"
    set filter::cache [dict create]

    # code search and supply current in one AC session
    lassign [circuit $name 1] lines filter_lines parents
    sim::start ${name}_ac [fixture::deck [fixture::pins 1 0] [fixture::ac_source] $lines $filter_lines \
        [fixture::solver]] $parents
    set codes [filter::nearest_codes $target gainplan]
    foreach {range code} $codes {
        set response [filter::response $range $code]
        set prefix ${name}_[filter::range_name $range]
        sim::report ${prefix}_code $code
        sim::report ${prefix}_centre_mhz [expr {[dict get $response centre] / 1e6}]
        sim::report ${prefix}_peak_gain_db [measure::db [dict get $response gain]]
        sim::report ${prefix}_q1 [dict get $response q1]
        sim::report ${prefix}_q2 [dict get $response q2]
    }
    set log [sim::send [concat [fixture::alters 1 32] [list op "let supply_ma = -i(vdd) * 1000" "print supply_ma"]]]
    sim::report ${name}_supply_ma [sim::value $log supply_ma]
    sim::stop

    # the summary count of 1 makes ngspice keep every device's own noise in the plot
    foreach {range code} $codes {
        set prefix ${name}_[filter::range_name $range]
        lassign [circuit $name $range] lines filter_lines parents
        set control [list .control "noise v(out_p, out_n) vnoise lin 1 $target $target 1" "setplot noise1" \
            "let input_density = inoise_spectrum" "print input_density" "print all" \
            "ac lin 1 $target $target" \
            "let gain_out = mag(v(out_p) - v(out_n))" "let gain_gates = mag(v(xdut.gin_p) - v(xdut.gin_n))" \
            "let gain_a1 = mag(v(xdut.a1p) - v(xdut.a1n))" "let gain_a2 = mag(v(xdut.a2p) - v(xdut.a2n))" \
            "print gain_out gain_gates gain_a1 gain_a2" .endc]
        set pins [fixture::pins $range $code]
        set log [sim::run ${name}_noise_r$range [fixture::deck $pins $source $lines $filter_lines $control] $parents]
        set density [sim::value $log input_density]
        set noise_figure [measure::noise_figure_db $density 50.0 $kelvin]
        dict set figures $name $range $noise_figure
        sim::report ${prefix}_input_nv [expr {$density * 1e9}]
        sim::report ${prefix}_nf_db $noise_figure
        foreach figure {gain_out gain_gates gain_a1 gain_a2} {
            sim::report ${prefix}_${figure}_db [measure::db [sim::value $log $figure]]
        }

        set bench [join [concat $pins $source [fixture::filter $range]] \n]
        set split [noise::shares [noise::listing $log] [noise::design $texts $bench $schematic]]
        foreach {figure share} [noise::figures $split] {
            sim::report ${prefix}_$figure $share
        }
    }
}

variant::check_same $figures NF dB
