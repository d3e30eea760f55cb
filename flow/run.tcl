#!/usr/bin/env tclsh
# usage: tclsh flow/run.tcl [run folder]; the folder defaults to $SIGNOFF_DIR, else build/flow
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches figures.tcl]
source [file join $root flow measure.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
if {[llength $argv] > 0} {
    set run [file normalize [lindex $argv 0]]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set run [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
set work [file join $run orfs]
file delete -force $work
file mkdir $work

# the stock flow on two threads, writing only under the run folder
# The flow's own make must run serially: under CI's make -j2 the inherited job server let it start the
# floorplan before synthesis had written its constraints.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
set env(PROJECT_ROOT) $root
set make [list make -j1 -C $work -f [file join $::env(FLOW_HOME) Makefile] \
              DESIGN_CONFIG=[file join $root flow config.mk] FLOW_HOME=$::env(FLOW_HOME) \
              WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make >& [file join $run flow.log]}]} {
    fail "the flow stopped, see [file join $run flow.log]"
}
set results [file join $work results ihp-sg13g2 wake_sequencer base]
set reports [file join $work reports ihp-sg13g2 wake_sequencer base]

# detailed routing's DRC and the antenna check on the final database
set violations [drc_count [file join $reports 5_route_drc.rpt]]
set env(FLOW_ODB) [file join $results 6_final.odb]
if {[catch {exec openroad -no_init -no_splash -exit [file join $root flow antennas.tcl] \
                >& [file join $run antennas.log]}]} {
    fail "the antenna check stopped, see [file join $run antennas.log]"
}
incr violations [figure [read_text [file join $run antennas.log]] antenna_nets]

# each corner alone in OpenSTA, on the routed netlist and its extracted parasitics
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
set env(FLOW_TOP) wake_sequencer
set env(FLOW_NETLIST) [file join $results 6_final.v]
set env(FLOW_SPEF) [file join $results 6_final.spef]
set env(FLOW_SDC) [file join $root flow wake_sequencer.sdc]
set slacks {}
foreach corner {slow fast} liberty {sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set env(FLOW_LIBERTY) [file join $platform $liberty]
    set log [file join $run timing_$corner.log]
    if {[catch {exec sta -no_init -no_splash -exit [file join $root flow timing.tcl] >& $log}]} {
        fail "timing at the $corner corner stopped, see $log"
    }
    set text [read_text $log]
    incr violations [figure $text electrical_violations]
    lappend slacks setup_slack_${corner}_ns [figure $text setup_slack_ns] \
                   hold_slack_${corner}_ns [figure $text hold_slack_ns]
}

puts "violations = $violations"
foreach {name value} $slacks {
    puts "$name = $value"
}
