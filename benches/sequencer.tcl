#!/usr/bin/env tclsh
# usage: tclsh benches/sequencer.tcl, from the project's root in a command bench of signoff
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches figures.tcl]

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a deck with the project's own includes read in and $ROOT filled
proc expand {path} {
    global root
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> name]} {
            set included [file normalize [file join [file dirname $path] $name]]
            if {[string first $root/ $included] == 0} {
                lappend lines "* $line" [expand $included]
                continue
            }
        }
        lappend lines [string map [list \$ROOT $root] $line]
    }
    return [join $lines \n]
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set run [file normalize $::env(SIGNOFF_DIR)]
file mkdir $run
cd $root

# the sequencer for d_cosim and the channel model
if {[catch {exec make -s sequencer build/model/arbpulse.osdi >& [file join $run make.log]}]} {
    fail "make failed, see [file join $run make.log]"
}

# reset test
set reset [file join $run reset]
file mkdir $reset
if {[catch {exec iverilog -g2012 -Wall -o [file join $reset reset.vvp] benches/sequencer_reset.sv \
                rtl/wake_sequencer.sv >& [file join $reset build.log]}]} {
    fail "the reset test does not compile, see [file join $reset build.log]"
}
if {[catch {exec vvp -n [file join $reset reset.vvp] >& [file join $reset log.txt]}]} {
    fail "the reset test stopped, see [file join $reset log.txt]"
}
if {[catch {figure [read_text [file join $reset log.txt]] unknown_outputs} unknown]} {
    fail "reset test: $unknown"
}

# model fit at the header's corner
if {[catch {exec tclsh model/fit.tcl >& [file join $run fit.log]}]} {
    fail "the model fit failed, see [file join $run fit.log]"
}
set library [file join $run model.lib]
if {![file readable $library]} {
    fail "the model fit wrote no $library"
}

# the sequencer around the fitted model
set check [file join $run check]
file mkdir $check
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set init {"set num_threads=1" "set ng_nomodcheck"}
foreach osdi [concat [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] \
                     [list [file join $root build model arbpulse.osdi]]] {
    lappend init "osdi $osdi"
}
write_text [file join $check .spiceinit] "[join $init \n]\n"
write_text [file join $check deck.sp] [join [list "* wake sequencer around the fitted channel model" \
    ".include $::env(SIGNOFF_HEADER)" ".include $library" \
    [expand [file join $root benches sequencer_model.spice]] \
    [expand [file join $root benches sequencer_check.sp]] ".end" ""] \n]
if {[catch {exec sh -c {cd "$1" && ngspice -b deck.sp} sh $check >& [file join $check log.txt]} message]} {
    fail "ngspice stopped: $message, see [file join $check log.txt]"
}
set log [read_text [file join $check log.txt]]

# A measure that finds nothing fails its own check in the deck, so only other errors void the run.
set errors [run_errors $log]
if {[llength $errors] > 0} {
    fail "ngspice: [lindex $errors 0]"
}
if {[catch {figure $log failures} failures]} {
    fail "bench: $failures"
}
foreach line [split $log \n] {
    if {[string match "check *" $line]} {
        puts $line
    }
}

puts "unknown_outputs = [expr {int($unknown)}]"
puts "failures = [expr {int($failures)}]"
