#!/usr/bin/env tclsh
# usage: tclsh model/train.tcl RUN_FOLDER RECORD
#
# RUN_FOLDER is the tt run folder of the model bench (its fitted model.lib, header.spice and cells.spice).
# Runs the model over a train of 3000 bunches 330 ns apart and the channel on transistors over its first
# ten, in build/train, and writes the pile-up record RECORD (reStructuredText).

set root [file normalize [file join [file dirname [info script]] ..]]
set bunches 3000
set spacing 330e-9
set first 100e-9
set full_scale 6e-12
set seed 1

proc fail {message} {
    puts stderr "train: $message"
    exit 1
}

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

proc errors {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|failed!|= +failed|timestep too small|simulation\(s\) aborted|no such vector|no such variable|can't evaluate|undefined parameter|unable to open|not available or has zero length|equals what|invalid|no such file} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc run_deck {name title includes body} {
    global root folder run
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set lines [list "* $title" ".include [file join $run header.spice]" \
        ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"]
    foreach include $includes {
        lappend lines ".include $include"
    }
    lappend lines [string map [list \$ROOT $root] [read_file [file join $root model $body]]] ".end"
    write_file [file join $folder $name.sp] "[join $lines \n]\n"

    set log [file join $folder $name.log]
    set start [clock milliseconds]
    if {[catch {exec sh -c {cd "$1" && ngspice -b "$2" > "$3" 2>&1} sh $folder $name.sp $log} message]} {
        fail "ngspice failed on $name.sp ($message), see $log"
    }
    set problems [errors [read_file $log]]
    if {[llength $problems] > 0} {
        fail "$name.sp reported: [lindex $problems 0] (see $log)"
    }
    return [expr {([clock milliseconds] - $start)/1000.0}]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh model/train.tcl RUN_FOLDER RECORD"
}
lassign $argv run record
set run [file normalize $run]
foreach name {model.lib header.spice cells.spice} {
    if {![file exists [file join $run $name]]} {
        fail "$run holds no $name"
    }
}
set folder [file join $root build train]
file delete -force $folder
file mkdir $folder

# charges uniform over the physics full scale, from Tcl's own generator with a fixed seed
# The stimulus is a current in amperes written as a voltage, and the charge of each bunch in pC is held on
# a second source for the whole bunch, so that every record reads it from the simulation.
expr {srand($seed)}
set current {}
set charge {}
for {set bunch 0} {$bunch < $bunches} {incr bunch} {
    set start [expr {$first + $bunch*$spacing}]
    set value [expr {$full_scale*rand()}]
    set amplitude [expr {$value/10e-9}]
    foreach {time level} [list $start 0 [expr {$start + 1e-9}] $amplitude [expr {$start + 10e-9}] $amplitude \
                              [expr {$start + 11e-9}] 0] {
        lappend current "+ [format %.4e $time] [format %.6e $level]"
    }
    lappend charge "+ [format %.4e $start] [format %.6f [expr {$value*1e12}]]" \
        "+ [format %.4e [expr {$start + $spacing - 1e-10}]] [format %.6f [expr {$value*1e12}]]"
}
write_file [file join $folder stimulus.spice] [join [list \
    "* $bunches bunches $spacing s apart from [format %g $first] s, charges uniform up to 6 pC, seed $seed" \
    "vstimulus stimulus 0 pwl(0 0" {*}$current "+ )" "vcharge charge 0 pwl(0 0" {*}$charge "+ )"] \n]\n
set stop [expr {$first + $bunches*$spacing}]

# the spiceinit of the run folder, with the model's own OSDI
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set init {"set num_threads=1" "set ng_nomodcheck"}
foreach osdi [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
    lappend init "osdi $osdi"
}
lappend init "osdi [file join $root build model arbpulse.osdi]"
write_file [file join $folder .spiceinit] "[join $init \n]\n"
write_file [file join $folder settings.spice] ".control\nset train_stop = [format %.6e $stop]\nset bunches = $bunches\n.endc\n"

set channel_seconds [run_deck channel "arbpulse on transistors, first ten bunches of the train" \
    [list [file join $run cells.spice]] train_channel.sp]
set model_seconds [run_deck model "arbpulse model over the train" \
    [list [file join $run model.lib] [file join $folder settings.spice]] train_model.sp]

# the record, with the tables as ngspice printed them
set summary [string trim [read_file [file join $folder summary.txt]]]
set table [read_file [file join $folder bunches.txt]]
set transistors [read_file [file join $folder transistors.txt]]
proc literal {text} {
    set lines {}
    foreach line [split [string trimright $text] \n] {
        lappend lines "   $line"
    }
    return [join $lines \n]
}
set text [join [list \
    "Pile-up over a bunch train" \
    "==========================" \
    "" \
    ".. This file is generated by \"make train\" (model/train.tcl); do not edit it." \
    "" \
    "The model, fitted to the blocks at tt by \"signoff sim signoff/arbpulse.toml model --corner tt\"," \
    "runs over a train of $bunches bunches 330 ns apart in physics mode at low gain on the 100 pF pad of the" \
    "pulse bench. The charges are uniform between 0 and 6 pC, drawn by Tcl's generator with seed $seed." \
    "The first bunch starts at 100 ns and each charge arrives in 10 ns. The train covers 1 ms, far longer than" \
    "any time constant of the channel, so the pile-up reaches its steady state within it." \
    "" \
    "For each bunch, the peak of OUT above the quiet baseline (peak_mv) is compared with the superposition of" \
    "the model's own single-bunch response of 1 pC, scaled to each charge and shifted to each bunch" \
    "(superposed_mv). The error is in % of the superposition. The baseline walk (walk_mv) is OUT in the" \
    "5 ns before the bunch, against the quiet baseline before the train. The previous seven bunches enter" \
    "each superposition; memory_tail_pct is the largest part of the single response, in % of its peak, that" \
    "lies beyond them and is left out. Figures named" \
    "channel are from the transistors, all others from the model." \
    "" \
    "Summary (worst magnitudes and rms over the train, the worst difference of the ten bunches on" \
    "transistors, and whether it meets the 2 % of model_peak):" \
    "" \
    "::" \
    "" \
    [literal $summary] \
    "" \
    "The first ten bunches on transistors (the whole channel at tt, the same stimulus and fixture) against" \
    "the model, bunch by bunch:" \
    "" \
    "::" \
    "" \
    [literal $transistors] \
    "" \
    "Every bunch of the train:" \
    "" \
    "::" \
    "" \
    [literal $table] \
    "" \
    "The transistor run took [format %.0f $channel_seconds] s and the model run [format %.0f $model_seconds] s of wall time on one thread." \
    ""] \n]
write_file $record $text
puts "train: record written to $record (transistors [format %.0f $channel_seconds] s, model [format %.0f $model_seconds] s)"
