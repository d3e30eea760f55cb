proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the one value of a line 'NAME = number' in a tool's log
proc figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "[llength $values] lines '$name = ...' where one was expected"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$name = $value is no number"
    }
    return $value
}

# errors that void an ngspice run, as ngspice words them
proc ngspice_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|failed!|= +failed|timestep too small|simulation\(s\) aborted|no such vector|can't evaluate|undefined parameter|unable to open|not available or has zero length} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# the errors of a deck whose checks count their own failed measures
proc run_errors {text} {
    set found {}
    foreach line [ngspice_errors $text] {
        if {![regexp {^Error: measure\s|^meas tran .* failed!$} $line]} {
            lappend found $line
        }
    }
    return $found
}
