#!/usr/bin/env tclsh
# usage: tclsh tests/devices.tcl [file.spice ...]
#
# Every element of a leaf block must be a kit device: sg13_hv MOS with its junction areas written, rppd,
# rhigh or rsil, cap_cmim, or the kit's wire load cparasitic. The channel top may also instantiate the leaves.
# Sign-off of kind models does not check this, so the project does.

set root [file normalize [file join [file dirname [info script]] ..]]
set leaves {core shaper buffer bias levelshift}
set devices {sg13_hv_nmos sg13_hv_pmos rppd rhigh rsil cap_cmim cparasitic}

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set line [string trim [regsub {\s\$.*$|;.*$} $line ""]]
        if {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# problems in one file, as a list of lines
proc check {path allowed} {
    set problems {}
    set inside ""
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            continue
        }
        if {[string match .* $first]} {
            if {$first ne ".param"} {
                lappend problems "$path: '$line' is a card the block may not hold"
            }
            continue
        }
        if {$inside eq ""} {
            lappend problems "$path: '$line' stands outside a subcircuit"
            continue
        }
        if {![string match x* $first]} {
            lappend problems "$path: [lindex $words 0] in $inside is an ideal element"
            continue
        }
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend plain $word
            }
        }
        set model [string tolower [lindex $plain end]]
        if {$model ni $allowed} {
            lappend problems "$path: [lindex $words 0] in $inside is a $model, not a kit device"
            continue
        }
        if {[string match sg13_hv_* $model]} {
            foreach key {w l ng as ad ps pd} {
                if {![regexp -nocase "\\m$key=" $line]} {
                    lappend problems "$path: [lindex $words 0] in $inside has no $key"
                }
            }
        }
    }
    return $problems
}

set files $argv
if {[llength $files] == 0} {
    foreach leaf $leaves {
        lappend files [file join $root ip $leaf.spice]
    }
    lappend files [file join $root ip arbpulse.spice]
}
set problems {}
foreach path $files {
    if {![file exists $path]} {
        lappend problems "$path: missing"
        continue
    }
    set allowed $devices
    if {[file rootname [file tail $path]] ni $leaves} {
        set allowed [concat $devices $leaves arbpulse_open]
    }
    set problems [concat $problems [check $path $allowed]]
}
foreach problem $problems {
    puts "FAIL $problem"
}
puts [expr {[llength $problems] ? "[llength $problems] problems" : "every element of [llength $files] files is a kit device or a leaf"}]
exit [expr {[llength $problems] > 0}]
