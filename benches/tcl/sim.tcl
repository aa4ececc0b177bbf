package require Tcl 8.6

namespace eval sim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable count 0
}

proc sim::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sim: $name is not set, so there is no corner to simulate"
    }
    return $::env($name)
}

proc sim::folder {} {
    return [setting SIGNOFF_DIR]
}

# A parent is included from cells/ only where the configuration's netlist does not already hold it.
proc sim::write_deck {name body parents} {
    variable root
    set deck [file join [folder] $name.sp]
    set netlist [setting SIGNOFF_NETLIST]
    set lines [list "* $name" ".include \"[setting SIGNOFF_HEADER]\"" ".include \"$netlist\""]
    set defined [subcircuits $netlist]
    foreach parent $parents {
        if {$parent ni $defined} {
            lappend lines ".include \"[file join $root cells $parent.spice]\""
        }
    }
    lappend lines $body .end
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    return $deck
}

proc sim::netlist_text {netlist} {
    if {![file readable $netlist]} {
        error "sim: no netlist $netlist"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    return $text
}

proc sim::subcircuits {netlist} {
    set text [netlist_text $netlist]
    set names {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

proc sim::append_log {name text} {
    set handle [open [file join [folder] $name.log] a]
    puts $handle $text
    close $handle
}

# One ngspice run in the run folder. The deck gets the corner's models, the cells and the parents that the
# configuration does not list. Any error line or a non-zero exit stops the bench.
proc sim::run {name body {parents {}}} {
    variable count
    set folder [folder]
    write_deck $name $body $parents
    file delete [file join $folder $name.log]

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp 2>@1} log options]
    cd $here
    append_log $name $log
    incr count

    set errors [errors $log]
    if {$failed && [dict get $options -errorcode] ne "NONE" && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "sim: ngspice did not run for $name: $log"
    }
    if {$failed && [llength $errors] == 0} {
        error "sim: ngspice exited with an error in $name; see $name.log"
    }
    if {[llength $errors]} {
        error "sim: ngspice failed in $name: [lindex $errors 0]; see $name.log"
    }
    return $log
}

# An ngspice kept open for a series of analyses, so that the deck is expanded and parsed once. The kit's models
# take about 13 s to expand for the whole filter, far more than one AC sweep.
proc sim::start {name body {parents {}}} {
    variable session
    variable session_name
    if {[info exists session]} {
        stop
    }
    set folder [folder]
    write_deck $name $body $parents
    file delete [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {open "|ngspice -p $name.sp 2>@1" r+} channel]
    cd $here
    if {$failed} {
        error "sim: ngspice did not start for $name: $channel"
    }
    fconfigure $channel -buffering line
    set session $channel
    set session_name $name
    return [send {}]
}

proc sim::running {} {
    variable session
    return [info exists session]
}

# Commands to the open ngspice; its output up to a marker is logged and checked like a whole run.
proc sim::send {commands} {
    variable session
    variable session_name
    variable count
    if {![info exists session]} {
        error "sim: no ngspice is open"
    }
    set marker "@@[incr count]@@"
    foreach command $commands {
        puts $session $command
    }
    puts $session "echo $marker"
    set lines {}
    set done 0
    while {[gets $session line] >= 0} {
        if {[string trim $line] eq $marker} {
            set done 1
            break
        }
        lappend lines $line
    }
    set log [join $lines \n]
    append_log $session_name $log
    if {!$done} {
        set name $session_name
        catch {close $session}
        unset session
        error "sim: ngspice ended in $name before its commands were done; see $name.log"
    }
    set errors [errors $log]
    if {[llength $errors]} {
        set name $session_name
        stop
        error "sim: ngspice failed in $name: [lindex $errors 0]; see $name.log"
    }
    return $log
}

proc sim::stop {} {
    variable session
    if {![info exists session]} {
        return
    }
    catch {puts $session quit}
    catch {close $session}
    unset session
}

proc sim::errors {log} {
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\y}
        {error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {Unable to open}
        {no such (vector|command)}
        {Too (few|many) parameters}
        {is not a valid .* line, ignored}
        {^Warning from checkvalid}
        {Undefined parameter}
        {[Uu]nknown subckt}
        {could not find a valid modelname}
    }
    set found {}
    foreach line [split $log \n] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# name = value lines that meas and print write
proc sim::values {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value] && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc sim::value {log name} {
    set found [values $log]
    if {![dict exists $found $name]} {
        error "sim: the run printed no value of $name"
    }
    return [dict get $found $name]
}

proc sim::table {name columns} {
    return [measure::read_table [file join [folder] $name] $columns]
}

proc sim::report {name value} {
    puts [format "%s = %.6g" $name $value]
}
