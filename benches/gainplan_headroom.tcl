source [file join [file dirname [info script]] tcl filter.tcl]
source [file join [file dirname [info script]] gainplan_variant.tcl]

# Operating point of each named candidate at the high range and code 32: the benches' headroom figures, the
# supply current and the smallest margin of a PMOS load over its saturation voltage. The device probes need
# the schematic.
set names $argv
if {![llength $names]} {
    error "gainplan: name the candidates"
}
foreach name $names {
    variant::candidate $name
}

foreach name $names {
    puts "candidate $name: [variant::describe $name]"
    if {$name eq "today"} {
        set lines {}
        set filter_lines [fixture::filter 1]
        set parents kouri_track
    } else {
        set lines [variant::lines $name [variant::candidate $name]]
        set filter_lines [variant::filter $name 1]
        set parents {}
    }
    sim::start ${name}_op [fixture::deck [fixture::pins 1 32] [fixture::ac_source] $lines $filter_lines \
        [fixture::solver]] $parents
    filter::headroom
    set log [sim::send [list "let supply_ma = -i(vdd) * 1000" "print supply_ma"]]
    sim::report ${name}_supply_ma [sim::value $log supply_ma]

    set control {}
    set probes {}
    foreach biquad {1 2} {
        foreach cell {xgm1 xgm3 xgm4} {
            foreach half {xa xb} {
                foreach load {xload_fp xload_fn xload_cp xload_cn} {
                    set device n.xdut.xbq$biquad.$cell.$half.$load.nsg13_lv_pmos
                    set probe margin_[llength $probes]
                    lappend probes $probe
                    lappend control "let $probe = abs(@$device\[vds\]) - abs(@$device\[vdss\])"
                }
            }
        }
    }
    set log [sim::send [concat $control [list "print [join $probes]"]]]
    set margins [lmap probe $probes {sim::value $log $probe}]
    sim::report ${name}_load_saturation_margin_min_v [measure::worst $margins min]
    sim::stop
}
