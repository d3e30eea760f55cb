#!/usr/bin/env tclsh
# usage: tclsh model/fit.tcl, from the project's root in a command bench of signoff
#
# Runs the fit decks of bias, core, shaper and buffer in $SIGNOFF_DIR, each block alone at the run's corner,
# and writes $SIGNOFF_DIR/model.lib with the model card arbpulse_fit. The decks' logs stay in $SIGNOFF_DIR.
# Nothing shaped like a figure is printed, so the calling bench owns its figures.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model common.tcl]

proc fail {message} {
    puts stderr "model fit: $message"
    exit 1
}

proc spiceinit {} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach osdi [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
        lappend lines "osdi $osdi"
    }
    return [join $lines \n]
}

# one block's deck in the run folder: the corner, the cells, what the earlier blocks wrote, then the fit deck
proc run_block {block includes outputs} {
    global root dir
    set lines [list "* model fit, $block alone" \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach name $includes {
        lappend lines ".include [file join $dir $name]"
    }
    lappend lines ".include [file join $root model fit_$block.sp]" ".end"
    write_file [file join $dir fit_$block.sp] "[join $lines \n]\n"
    foreach name $outputs {
        file delete [file join $dir $name]
    }

    set log [file join $dir fit_$block.log]
    if {[catch {exec sh -c {cd "$1" && ngspice -b "$2" > "$3" 2>&1} sh $dir fit_$block.sp $log} message]} {
        fail "ngspice failed on the $block deck ($message), see $log"
    }
    set problems [errors [read_file $log]]
    if {[llength $problems] > 0} {
        fail "the $block deck reported: [lindex $problems 0] (see $log)"
    }
    foreach name $outputs {
        if {![file exists [file join $dir $name]]} {
            fail "the $block deck wrote no $name (see $log)"
        }
    }
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)
write_file [file join $dir .spiceinit] "[spiceinit]\n"

run_block bias {} {bias.model bias.param}
run_block core {bias.param} {core.model core.param}
run_block shaper {bias.param core.param} {shaper.model shaper.param}
run_block buffer {bias.param shaper.param} {buffer.model}

# the model card, and every parameter of the model in it
set card ".model arbpulse_fit arbpulse_model (\n"
foreach block {bias core shaper buffer} {
    append card [read_file [file join $dir $block.model]]
}
append card "+ )\n"
set parameters [regexp -all -inline {parameter\s+real\s+(\w+)} [read_file [file join $root model arbpulse.va]]]
foreach {match name} $parameters {
    if {![regexp "\[+ \]$name=(\[-+0-9.eE\]+)\[ \n\]" $card -> value] || ![string is double -strict $value]} {
        fail "the fit left $name out of the model card or garbled it"
    }
}
write_file [file join $dir model.lib] "* fitted by model/fit.tcl from the blocks at corner $::env(SIGNOFF_CORNER)\n$card"
