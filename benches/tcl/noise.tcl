package require Tcl 8.6

namespace eval noise {
    # groups in print order, the blocks first, then the kinds of device
    variable blocks {source coupling b1 b2 driver bias mixer}
    variable kinds {source coupling load pair triode tail nrl gm_in cmfb other driver bias mixer}
    variable rails {vdd vss 0}
    # shares of one partition may miss 100% by the rounding of the listing's ten digits, far less than this
    variable tolerance_pct 0.01
}

# listing

# Device totals and onoise_spectrum from `print all` in the noise1 plot, in V/rtHz. Each part of a device's noise is
# listed under the device's name with a suffix (_idid, _flicker twice, "_body thermal noise"), so a name that
# extends another listed name by an underscore is a part and is not counted.
proc noise::listing {text} {
    set listed [dict create]
    set spectrum ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match -nocase onoise_* $line]} {
            continue
        }
        if {![regexp {^onoise_(.+?)\s*=\s*(\S+)$} $line -> name value] || ![string is double -strict $value]
                || $value < 0} {
            error "noise: unreadable line in the listing: $line"
        }
        set name [string tolower $name]
        if {$name eq "spectrum"} {
            set spectrum $value
        } else {
            dict lappend listed $name $value
        }
    }
    if {$spectrum eq ""} {
        error "noise: the listing holds no onoise_spectrum"
    }
    if {$spectrum <= 0} {
        error "noise: onoise_spectrum is $spectrum"
    }
    set devices [dict create]
    dict for {name values} $listed {
        if {[part $name $listed]} {
            continue
        }
        if {[llength $values] > 1} {
            error "noise: the listing holds $name [llength $values] times"
        }
        dict set devices $name [lindex $values 0]
    }
    if {![dict size $devices]} {
        error "noise: the listing names no device"
    }
    return [dict create spectrum $spectrum devices $devices]
}

proc noise::part {name listed} {
    set end [string length $name]
    while {[set end [string last _ $name [expr {$end - 1}]]] > 0} {
        if {[dict exists $listed [string range $name 0 [expr {$end - 1}]]]} {
            return 1
        }
    }
    return 0
}

# netlists

# Subcircuits as name -> {ports elements}, with the lines outside every subcircuit under the empty name. Only x
# and m lines keep their exact nets, other elements their first two words.
proc noise::subcircuits {texts} {
    set found [dict create]
    foreach text $texts {
        set lines {}
        foreach line [split [string tolower $text] \n] {
            set line [string trim [lindex [split $line {;}] 0]]
            if {[string index $line 0] eq "+" && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        set current ""
        set control 0
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set first [lindex $words 0]
            if {$first eq "" || [string index $first 0] eq "*"} {
                continue
            }
            if {$first eq ".control"} {
                set control 1
            } elseif {$first eq ".endc"} {
                set control 0
            } elseif {$control} {
                continue
            } elseif {$first eq ".subckt"} {
                set current [lindex $words 1]
                if {[dict exists $found $current] || [info exists elements($current)]} {
                    error "noise: the subcircuit $current is defined twice"
                }
                set ports($current) [plain [lrange $words 2 end]]
                set elements($current) {}
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {[string index $first 0] ne "."} {
                if {![info exists elements($current)]} {
                    set ports($current) {}
                    set elements($current) {}
                }
                lappend elements($current) [element $words]
            }
        }
        foreach name [array names elements] {
            if {[dict exists $found $name]} {
                set elements($name) [concat [dict get $found $name elements] $elements($name)]
            }
            dict set found $name [dict create ports $ports($name) elements $elements($name)]
        }
        array unset ports
        array unset elements
    }
    return $found
}

proc noise::plain {words} {
    set kept {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            break
        }
        lappend kept $word
    }
    return $kept
}

proc noise::element {words} {
    set name [lindex $words 0]
    set type [string index $name 0]
    set words [plain [lrange $words 1 end]]
    switch -- $type {
        x {
            return [list $name $type [lrange $words 0 end-1] [lindex $words end]]
        }
        m {
            return [list $name $type [lrange $words 0 3] [lindex $words 4]]
        }
    }
    return [list $name $type [lrange $words 0 1] ""]
}

# Every leaf device of the testbench lines and the netlists, by the path ngspice gives it (xdut.xbq1.x27). Inside
# a block the nets are named as Magic names them in an extraction, the instance path joined by underscores
# (xgm3_xa_supply), so the same rules place the schematic and the extracted biquad.
proc noise::design {texts top schematic} {
    set subckts [subcircuits $texts]
    set bench [subcircuits [list $top]]
    if {![dict exists $bench ""]} {
        error "noise: the testbench has no element"
    }
    # the biquad's own nets, and its cells, whose names prefix the extracted nets
    set drawn [subcircuits [list $schematic]]
    if {![dict exists $drawn biquad]} {
        error "noise: the schematic holds no biquad"
    }
    set cells [dict create]
    set known [dict get $drawn biquad ports]
    foreach element [dict get $drawn biquad elements] {
        lassign $element name type nets model
        if {$type eq "x"} {
            dict set cells $name $model
        }
        lappend known {*}$nets
    }

    set leaves [dict create]
    foreach element [dict get $bench "" elements] {
        lassign $element name type nets model
        if {$type ne "x" || ![dict exists $subckts $model]} {
            dict set leaves $name [dict create path $name type $type nets $nets model $model level bench]
            continue
        }
        foreach inner [dict get $subckts $model elements] {
            lassign $inner inner_name inner_type inner_nets inner_model
            set path [list $name $inner_name]
            if {$inner_type ne "x" || ![dict exists $subckts $inner_model]} {
                dict set leaves [join $path .] [dict create path $path type $inner_type nets $inner_nets \
                    model $inner_model level filter]
                continue
            }
            set ports [dict get $subckts $inner_model ports]
            map $ports $inner_nets [join $path .]
            foreach leaf [flatten $subckts $inner_model [map $ports $ports $inner_name] "" $path] {
                dict set leaf level block
                dict set leaf block $inner_name
                dict set leaf block_model $inner_model
                dict set leaves [join [dict get $leaf path] .] $leaf
            }
        }
    }
    set design [dict create leaves $leaves cells $cells known [lsort -unique $known]]
    dict set design clusters [clusters $design]
    return $design
}

proc noise::map {ports nets name} {
    if {[llength $ports] != [llength $nets]} {
        error "noise: $name has [llength $nets] nets for [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return $map
}

proc noise::flatten {subckts model map prefix path} {
    set leaves {}
    foreach element [dict get $subckts $model elements] {
        lassign $element name type nets inner
        set flat {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend flat [dict get $map $net]
            } elseif {$net eq "0"} {
                lappend flat 0
            } else {
                lappend flat $prefix$net
            }
        }
        if {$type eq "x" && [dict exists $subckts $inner]} {
            set inner_map [map [dict get $subckts $inner ports] $flat [join [concat $path $name] .]]
            lappend leaves {*}[flatten $subckts $inner $inner_map $prefix${name}_ [concat $path $name]]
        } else {
            lappend leaves [dict create path [concat $path $name] type $type nets $flat model $inner]
        }
    }
    return $leaves
}

# placement

# The biquad cells whose names prefix the nets, each once
proc noise::net_owners {design nets} {
    set owners {}
    foreach net $nets {
        set best ""
        foreach cell [dict keys [dict get $design cells]] {
            if {[string match ${cell}_* $net] && [string length $cell] > [string length $best]} {
                set best $cell
            }
        }
        if {$best ne "" && $best ni $owners} {
            lappend owners $best
        }
    }
    return $owners
}

proc noise::unnamed {design net} {
    variable rails
    return [expr {$net ni $rails && $net ni [dict get $design known] && ![llength [net_owners $design [list $net]]]}]
}

# Extraction names the inner nets of a bank unit or of a resistor in segments after no cell (net_29_6_262_745).
# Devices joined by such nets form a cluster that takes the cell of its named nets, and parasitic capacitors join
# nothing. Result: block/net -> cells.
proc noise::clusters {design} {
    set parent [dict create]
    set members {}
    dict for {path leaf} [dict get $design leaves] {
        if {[dict get $leaf level] ne "block" || [dict get $leaf type] eq "c"} {
            continue
        }
        set block [dict get $leaf block]
        set roots {}
        foreach net [dict get $leaf nets] {
            if {[unnamed $design $net]} {
                set key $block/$net
                if {![dict exists $parent $key]} {
                    dict set parent $key $key
                }
                lappend roots [root $parent $key]
            }
        }
        foreach other [lrange $roots 1 end] {
            set first [root $parent [lindex $roots 0]]
            set other [root $parent $other]
            if {$other ne $first} {
                dict set parent $other $first
            }
        }
        if {[llength $roots]} {
            lappend members [lindex $roots 0] [net_owners $design [dict get $leaf nets]]
        }
    }
    set owners [dict create]
    foreach {key cells} $members {
        set top [root $parent $key]
        foreach cell $cells {
            if {![dict exists $owners $top] || $cell ni [dict get $owners $top]} {
                dict lappend owners $top $cell
            }
        }
    }
    set clusters [dict create]
    foreach key [dict keys $parent] {
        set top [root $parent $key]
        dict set clusters $key [expr {[dict exists $owners $top] ? [dict get $owners $top] : {}}]
    }
    return $clusters
}

proc noise::root {parent key} {
    while {[dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}

# The group of a device in each partition, {block kind}
proc noise::place {design path} {
    if {![dict exists $design leaves $path]} {
        error "noise: the netlist holds no device $path"
    }
    set leaf [dict get $design leaves $path]
    set nets [dict get $leaf nets]
    set found ""
    switch -- [dict get $leaf level] {
        bench {
            if {[touches $nets {in_p in_n}]} {
                set found {source source}
            } elseif {[touches $nets {out_p out_n}]} {
                set found {mixer mixer}
            }
        }
        filter {
            if {[touches $nets {in_p in_n gin_p gin_n}]} {
                set found {coupling coupling}
            }
        }
        block {
            switch -- [dict get $leaf block_model] {
                bias - driver - coupling {
                    set found [list [dict get $leaf block_model] [dict get $leaf block_model]]
                }
                biquad {
                    if {![regexp {(\d+)$} [dict get $leaf block] -> number]} {
                        error "noise: the biquad [dict get $leaf block] has no number"
                    }
                    set kind [biquad_kind $design $leaf]
                    if {$kind ne ""} {
                        set found [list b$number $kind]
                    }
                }
            }
        }
    }
    if {$found eq ""} {
        error "noise: no group for the device $path ([dict get $leaf model] on $nets)"
    }
    return $found
}

proc noise::touches {nets names} {
    foreach net $nets {
        if {$net in $names} {
            return 1
        }
    }
    return 0
}

proc noise::biquad_kind {design leaf} {
    set path [dict get $leaf path]
    if {[llength $path] > 3} {
        set owner [lindex $path 2]
    } else {
        set owners [net_owners $design [dict get $leaf nets]]
        if {![llength $owners]} {
            foreach net [dict get $leaf nets] {
                set key [dict get $leaf block]/$net
                if {[dict exists $design clusters $key]} {
                    foreach cell [dict get $design clusters $key] {
                        if {$cell ni $owners} {
                            lappend owners $cell
                        }
                    }
                }
            }
        }
        if {[llength $owners] > 1} {
            error "noise: the device [join $path .] joins nets of [join $owners { and }]"
        }
        set owner [lindex $owners 0]
    }
    if {$owner eq ""} {
        return [loose $design $leaf]
    }
    if {![dict exists $design cells $owner]} {
        error "noise: the device [join $path .] lies in $owner, which the schematic biquad does not hold"
    }
    switch -- [dict get $design cells $owner] {
        gm_in {
            return gm_in
        }
        gm_cell {
            return [gm_kind $leaf $owner]
        }
        cmfb {
            return cmfb
        }
        cap_bank {
            return other
        }
    }
    return ""
}

# Devices of no cell: dummies with every terminal on a rail, the extraction's ties of loose nets to ground, and
# the cmfb's compensation capacitors between a node and its vcmfb
proc noise::loose {design leaf} {
    variable rails
    set nets [dict get $leaf nets]
    set signals {}
    foreach net $nets {
        if {$net ni $rails} {
            lappend signals $net
        }
    }
    if {![llength $signals]} {
        return other
    }
    if {[dict get $leaf type] eq "r" && "0" in $nets && [llength $signals] == 1 && [unnamed $design $signals]} {
        return other
    }
    set feedback 0
    foreach net $signals {
        if {[string match vcmfb_* $net]} {
            set feedback 1
        } elseif {$net ni [dict get $design known] || [unnamed $design $net]} {
            return ""
        }
    }
    return [expr {$feedback ? "cmfb" : ""}]
}

# Kinds in a Gm cell, from the channel and gate nets with the cell and half prefixes taken off (supply, tail,
# source_p) and the biquad's own nets (vcmfb_a). Extraction may swap drain and source.
proc noise::gm_kind {leaf owner} {
    if {[dict get $leaf type] ni {x m} || [llength [dict get $leaf nets]] != 4} {
        return ""
    }
    set local {}
    foreach net [lrange [dict get $leaf nets] 0 2] {
        if {[string match ${owner}_* $net]} {
            set net [string range $net [string length ${owner}_] end]
            regsub {^x[^_]+_} $net {} net
        }
        lappend local $net
    }
    lassign $local drain gate source
    set channel [list $drain $source]
    foreach {net rule} {supply load source_p degeneration source_n degeneration tail tail nrl_tail nrl
            gate_n switch en_n switch} {
        set index [lsearch -exact $channel $net]
        if {$index < 0} {
            continue
        }
        set other [lindex $channel [expr {1 - $index}]]
        switch -- $rule {
            load {
                if {$other eq "vdd"} {
                    return other
                } elseif {[string match vcmfb_* $gate]} {
                    return load
                }
                return ""
            }
            degeneration {
                return [expr {$other eq "tail" ? "triode" : "pair"}]
            }
            tail {
                return [expr {$other eq "vss" ? "tail" : ""}]
            }
            nrl {
                return nrl
            }
            switch {
                return other
            }
        }
    }
    return ""
}

# shares

# Shares of the output noise power in percent, {block {group share ...} kind {group share ...}}. Every device
# reaches the input through the same gain, so these are its shares of the input-referred noise power too.
proc noise::shares {listing design} {
    variable blocks
    variable kinds
    variable tolerance_pct
    set total [expr {[dict get $listing spectrum] ** 2}]
    set split [dict create]
    foreach partition {block kind} groups [list $blocks $kinds] {
        foreach group $groups {
            dict set split $partition $group 0.0
        }
    }
    dict for {name density} [dict get $listing devices] {
        set groups [place $design [device_path $design $name]]
        set share [expr {100.0 * $density ** 2 / $total}]
        foreach partition {block kind} group $groups {
            set sum [expr {[dict exists $split $partition $group] ? [dict get $split $partition $group] : 0.0}]
            dict set split $partition $group [expr {$sum + $share}]
        }
    }
    foreach partition {block kind} {
        set sum 0.0
        dict for {group share} [dict get $split $partition] {
            set sum [expr {$sum + $share}]
        }
        if {abs($sum - 100.0) > $tolerance_pct} {
            error "noise: the shares by $partition add to [format %.4f $sum]%, not 100%"
        }
    }
    return $split
}

# The device of the design that a listed name belongs to: ngspice puts the element's letter first
# (n.xdut.xbq1.x27.nsg13_lv_pmos), and the last names are the kit model's own inner elements.
proc noise::device_path {design name} {
    set parts [split $name .]
    if {[llength $parts] > 1} {
        set parts [lrange $parts 1 end]
    }
    for {set end [expr {[llength $parts] - 1}]} {$end >= 0} {incr end -1} {
        set path [join [lrange $parts 0 $end] .]
        if {[dict exists $design leaves $path]} {
            return $path
        }
    }
    error "noise: the netlist holds no device for $name"
}

# figure names and values, each group once, blocks first
proc noise::figures {split} {
    set figures {}
    set done {}
    foreach partition {block kind} {
        dict for {group share} [dict get $split $partition] {
            if {$group ni $done} {
                lappend done $group
                lappend figures share_${group}_pct $share
            }
        }
    }
    return $figures
}
