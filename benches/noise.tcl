source [file join [file dirname [info script]] tcl filter.tcl]

# .noise refers its input noise to one source, so the pair is driven by controlled sources from a single one
set target 165e6
set kelvin [expr {[sim::setting SIGNOFF_TEMP] + 273.15}]
set codes [filter::nearest_codes $target noise]
sim::stop
foreach {range code} $codes {
    set source [list "vnoise drive 0 dc 0 ac 1" "esrcp srcp 0 drive 0 0.5" "esrcn srcn 0 drive 0 -0.5" \
        "rsrcp srcp in_p 25" "rsrcn srcn in_n 25"]
    set name noise_r$range
    set control [list .control "noise v(out_p, out_n) vnoise lin 1 $target $target" "setplot noise1" \
        "let input_density = inoise_spectrum" "print input_density" .endc]
    set log [sim::run $name [fixture::deck [fixture::pins $range $code] $source [fixture::filter $range] $control] kouri_track]
    set density [sim::value $log input_density]
    puts "[filter::range_name $range] range: code $code (estimate from .noise)"
    sim::report input_nv [expr {$density * 1e9}]
    sim::report nf_db [measure::noise_figure_db $density 50.0 $kelvin]
}
