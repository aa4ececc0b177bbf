source [file join [file dirname [info script]] tcl filter.tcl]
source [file join [file dirname [info script]] tcl noise.tcl]

# .noise refers its input noise to one source, so the pair is driven by controlled sources from a single one
set target 165e6
set kelvin [expr {[sim::setting SIGNOFF_TEMP] + 273.15}]
set codes [filter::nearest_codes $target noise]
sim::stop

# the netlists as the decks read them, and the schematic biquad whose cell names prefix the extracted nets
set netlist [sim::setting SIGNOFF_NETLIST]
set texts [list [sim::netlist_text $netlist]]
if {"kouri_track" ni [sim::subcircuits $netlist]} {
    lappend texts [sim::netlist_text [file join $sim::root cells kouri_track.spice]]
}
set schematic [sim::netlist_text [file join $sim::root cells biquad.spice]]

foreach {range code} $codes {
    set source [list "vnoise drive 0 dc 0 ac 1" "esrcp srcp 0 drive 0 0.5" "esrcn srcn 0 drive 0 -0.5" \
        "rsrcp srcp in_p 25" "rsrcn srcn in_n 25"]
    set name noise_r$range

    # the summary count of 1 makes ngspice keep every device's own noise in the plot
    set control [list .control "noise v(out_p, out_n) vnoise lin 1 $target $target 1" "setplot noise1" \
        "let input_density = inoise_spectrum" "print input_density" "print all" .endc]
    set lines [concat [fixture::pins $range $code] $source [fixture::filter $range]]
    set log [sim::run $name [fixture::deck $lines $control] kouri_track]
    set density [sim::value $log input_density]
    set split [noise::shares [noise::listing $log] [noise::design $texts [join $lines \n] $schematic]]

    puts "[filter::range_name $range] range: code $code (estimate from .noise)"
    sim::report input_nv [expr {$density * 1e9}]
    sim::report nf_db [measure::noise_figure_db $density 50.0 $kelvin]
    foreach {figure share} [noise::figures $split] {
        sim::report $figure $share
    }
}
