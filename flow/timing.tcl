# one corner loaded at a time: run by sta with FLOW_LIBERTY, FLOW_NETLIST, FLOW_SPEF and FLOW_SDC set
proc fail {message} {
    puts stderr "timing: $message"
    exit 1
}

foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_TOP} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC} {
    if {![file readable $::env($name)]} { fail "no file $::env($name)" }
}

if {[catch {
    read_liberty $::env(FLOW_LIBERTY)
    read_verilog $::env(FLOW_NETLIST)
    link_design $::env(FLOW_TOP)
    read_sdc $::env(FLOW_SDC)
    set_propagated_clock [all_clocks]
    read_spef $::env(FLOW_SPEF)
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
} message]} {
    fail $message
}

# every register and port must be timed, or the worst slack means nothing
if {[llength [all_registers]] == 0} { fail "no registers" }
foreach check {max min} name {setup_slack_ns hold_slack_ns} {
    set slack [sta::worst_slack_cmd $check]
    if {abs($slack) > 1e10} { fail "no $check path is timed" }
    puts [format "%s = %.4f" $name [expr {$slack * 1e9}]]
}

# slew, capacitance and fanout limits of the Liberty and the SDC
# The violation counts crash this OpenSTA unless the limit checks have run first.
foreach kind {slew capacitance fanout} {
    sta::max_${kind}_check_slack_limit
}
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                      + [sta::max_fanout_violation_count]}]
puts "electrical_violations = $electrical"
exit 0
