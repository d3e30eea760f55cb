#!/usr/bin/env tclsh
# usage: tclsh tests/logic.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches figures.tcl]
source [file join $root flow measure.tcl]
cd $root
set cases [file join $root tests cases]
set folder [file join $root build tests logic]
file mkdir $folder
set failed 0
set count 0

proc judge {name passed text} {
    global failed count
    incr count
    if {$passed} {
        puts "pass $name: $text"
    } else {
        puts "FAIL $name: $text"
        incr failed
    }
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the value, or the error that it must raise
proc expect_value {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        judge $name 0 "error: $value"
    } else {
        judge $name [expr {abs($value - $expected) <= $tolerance}] "$value, expected $expected within $tolerance"
    }
}

proc expect_error {name script} {
    if {[catch {uplevel 1 $script} value]} {
        judge $name 1 "failed as it must: $value"
    } else {
        judge $name 0 "gave $value, and it must fail"
    }
}

# figures in a log
set log "unknown_outputs = 3\nfailures = 1.5e+01\n  spaced =  -0.25  \nunknown_outputs_total = 7\n"
expect_value figure_known {figure $log failures} 15 0
expect_value figure_negative {figure $log spaced} -0.25 0
expect_value figure_prefix {figure $log unknown_outputs} 3 0
expect_error figure_missing {figure $log slack}
expect_error figure_twice {figure "failures = 1\nfailures = 2\n" failures}
expect_error figure_garbled {figure "failures = 3x\n" failures}
expect_error figure_nan {figure "failures = nan\n" failures}

# measure errors in an ngspice log
judge ngspice_errors_found [expr {[llength [ngspice_errors "Error: unknown subckt: x1\nfailures = 0\n"]] == 1}] "one error line"
set measured "Error: measure  x  when(WHEN) : out of interval\n meas tran x when v(a)=2 rise=1 failed!\n"
judge run_errors_measure [expr {[llength [run_errors $measured]] == 0}] "a failed measure is left to the deck's checks"
judge run_errors_other [expr {[llength [run_errors "${measured}Error: unknown subckt: x1\n"]] == 1}] "other errors are kept"
judge ngspice_errors_clean [expr {[llength [ngspice_errors "failures = 0\n"]] == 0}] "no error line"

# detailed routing's DRC report
expect_value drc_three {drc_count [file join $cases flow_drc_three.rpt]} 3 0
expect_value drc_clean {drc_count [file join $cases flow_drc_clean.rpt]} 0 0
expect_error drc_garbled {drc_count [file join $cases flow_drc_garbled.rpt]}
expect_error drc_missing {drc_count [file join $cases flow_drc_none.rpt]}

# the reset test counts every unknown output bit: READY left out of the reset is unknown at 18 check points
proc reset_test {name design} {
    global folder
    set program [file join $folder $name.vvp]
    exec iverilog -g2012 -o $program benches/sequencer_reset.sv $design
    return [figure [exec vvp -n $program] unknown_outputs]
}
expect_value reset_clean {reset_test reset_clean rtl/wake_sequencer.sv} 0 0
expect_value reset_ready_unreset {reset_test reset_ready_unreset [file join $cases sequencer_ready_unreset.sv]} 18 0

# the timing script on two registers: slack moves by exactly the period or the input delay
proc constraints {period max min {extra ""}} {
    return [join [list \
        "create_clock -name clk -period $period \[get_ports clk\]" \
        "set_input_delay -clock clk -max $max \[get_ports {d rst_n}\]" \
        "set_input_delay -clock clk -min $min \[get_ports {d rst_n}\]" \
        "set_output_delay -clock clk -max 1 \[get_ports q\]" \
        "set_output_delay -clock clk -min 0 \[get_ports q\]" $extra ""] \n]
}

proc timing {name sdc_text {spef flow_pair.spef}} {
    global folder cases root
    set sdc [file join $folder $name.sdc]
    write_text $sdc $sdc_text
    set ::env(FLOW_LIBERTY) [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib sg13g2_stdcell_slow_1p08V_125C.lib]
    set ::env(FLOW_NETLIST) [file join $cases flow_pair.v]
    set ::env(FLOW_SPEF) [file join $cases $spef]
    set ::env(FLOW_SDC) $sdc
    set ::env(FLOW_TOP) pair
    return [exec sta -no_init -no_splash -exit [file join $root flow timing.tcl] 2>@1]
}

if {[catch {timing base [constraints 25 20 0]} base]} {
    judge timing_base 0 "error: $base"
} else {
    set setup [figure $base setup_slack_ns]
    set hold [figure $base hold_slack_ns]
    judge timing_base [expr {$setup > 3 && $setup < 6 && $hold > -0.2 && $hold < 0.2}] \
        "setup $setup ns (an input path, near 5 ns), hold $hold ns (near 0)"
    expect_value timing_electrical_clean {figure $base electrical_violations} 0 0
    set period [timing period [constraints 26 20 0]]
    expect_value timing_period_setup {expr {[figure $period setup_slack_ns] - $setup}} 1 0.002
    expect_value timing_period_hold {expr {[figure $period hold_slack_ns] - $hold}} 0 0.002
    expect_value timing_input_setup {expr {[figure [timing input [constraints 25 20.5 0]] setup_slack_ns] - $setup}} -0.5 0.002
    expect_value timing_input_hold {expr {[figure [timing input [constraints 25 20 0.1]] hold_slack_ns] - $hold}} 0.1 0.002
    set derated [timing derate [constraints 25 20 0 "set_timing_derate -late 2.0"]]
    expect_value timing_own_derate {expr {[figure $derated setup_slack_ns] - $setup}} 0 0.002
    set fanout [timing fanout [constraints 25 20 0 "set_max_fanout 1 \[current_design\]"]]
    judge timing_fanout [expr {[figure $fanout electrical_violations] > 0}] \
        "a fanout limit of 1 is broken by the clock and reset nets"
}
expect_error timing_no_parasitics {timing no_parasitics [constraints 25 20 0] flow_pair_none.spef}
expect_error timing_no_clock {timing no_clock "set_load 0.01 \[get_ports q\]\n"}

puts [expr {$failed ? "$failed of $count tests failed" : "all $count tests passed"}]
exit [expr {$failed > 0}]
