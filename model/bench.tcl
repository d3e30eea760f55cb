#!/usr/bin/env tclsh
# usage: tclsh model/bench.tcl, from the project's root in the command bench model of signoff
#
# Fits the model to the blocks at the run's corner (model/fit.tcl), runs the channel on transistors and the
# fitted model on the same fixture and charge, and prints the figures of model/peak.ngs.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model common.tcl]
set figures {peak_error_pct peaking_ns model_peak_mv channel_peak_mv channel_peaking_ns}

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

# a deck in the run folder: the corner, the standard cells for the fixture's drivers, the given includes,
# then the body with $ROOT filled in
proc run_deck {name title includes body} {
    global root dir
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set lines [list "* $title" ".include $::env(SIGNOFF_HEADER)" \
        ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"]
    foreach include $includes {
        lappend lines ".include $include"
    }
    lappend lines [string map [list \$ROOT $root] [read_file [file join $root model $body]]] ".end"
    write_file [file join $dir $name.sp] "[join $lines \n]\n"

    set log [file join $dir $name.log]
    if {[catch {exec sh -c {cd "$1" && ngspice -b "$2" > "$3" 2>&1} sh $dir $name.sp $log} message]} {
        fail "ngspice failed on $name.sp ($message), see $log"
    }
    set problems [errors [read_file $log]]
    if {[llength $problems] > 0} {
        fail "$name.sp reported: [lindex $problems 0] (see $log)"
    }
    return [read_file $log]
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)
set osdi [file join $root build model arbpulse.osdi]
if {![file exists $osdi]} {
    fail "$osdi is not built (make model)"
}

if {[catch {exec tclsh [file join $root model fit.tcl] >@ stdout 2>@ stderr}]} {
    fail "the fit failed"
}
# fit.tcl left the kit's OSDI models in the folder's spiceinit; the model's own is added for the model deck
write_file [file join $dir .spiceinit] "[read_file [file join $dir .spiceinit]]osdi $osdi\n"
file delete [file join $dir channel.raw] [file join $dir model.raw]

run_deck channel "arbpulse on transistors, 1 pC" [list $::env(SIGNOFF_NETLIST)] channel.sp
set log [run_deck compare "arbpulse model, 1 pC, against the transistors" [list [file join $dir model.lib]] compare.sp]

# the figures, each exactly once
foreach figure $figures {
    set lines [regexp -all -line -inline "^$figure = \[^\n\]*$" $log]
    if {[llength $lines] != 1} {
        fail "compare.log holds [llength $lines] lines of $figure, not one"
    }
    puts [lindex $lines 0]
}
