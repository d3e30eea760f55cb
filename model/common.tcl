proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# errors that void a run, as ngspice words them
proc errors {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|failed!|= +failed|timestep too small|simulation\(s\) aborted|no such vector|no such variable|can't evaluate|undefined parameter|unable to open|not available or has zero length|equals what|invalid|no such file} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}
