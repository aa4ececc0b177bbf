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

# One ngspice run in the run folder. The deck gets the corner's models, the cells and the parents that the
# configuration does not list. Any error line or a non-zero exit stops the bench.
proc sim::run {name body {parents {}}} {
    variable root
    variable count
    set folder [folder]
    set deck [file join $folder $name.sp]
    set lines [list "* $name" ".include \"[setting SIGNOFF_HEADER]\"" ".include \"[setting SIGNOFF_NETLIST]\""]
    foreach parent $parents {
        lappend lines ".include \"[file join $root cells $parent.spice]\""
    }
    lappend lines $body .end
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp 2>@1} log options]
    cd $here
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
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
