#!/usr/bin/env tclsh
# usage: tclsh layout/names.tcl NETLIST
#
# Gives the pole-zero devices of the extracted core their schematic names (xcf1 to xcf20, xcpz1 to xcpz20,
# xrf1 to xrf20 and xrpz), in place, so that the pulse bench can read each unit's own value under mismatch.
# The units of one group are alike, so which drawn unit takes which number does not matter, except along the
# Rf string, which is numbered from fc to FB as in the schematic.

set path [lindex $argv 0]
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

proc fail {message} {
    puts stderr "names.tcl: $message"
    exit 1
}

# devices by kind and nets
set caps {}
set resistors {}
set index 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase x* [lindex $words 0]]} {
        if {[lindex $words 3] eq "cap_cmim"} {
            lappend caps [list $index [lsort [lrange $words 1 2]]]
        } elseif {[lindex $words 4] in {rppd rhigh}} {
            lappend resistors [list $index [lrange $words 1 2] [lindex $words 4]]
        }
    }
    incr index
}

proc rename {index name} {
    global lines
    set line [lindex $lines $index]
    regsub {^\S+} $line $name line
    lset lines $index $line
}

# Cf and Cpz units
set cf_first {}
set cf_rest {}
set cpz {}
foreach device $caps {
    lassign $device index nets
    switch -- $nets {
        {FB fc} {lappend cf_first $index}
        {cfgroup fc} {lappend cf_rest $index}
        {PZ drv} {lappend cpz $index}
    }
}
if {[llength $cf_first] != 1 || [llength $cf_rest] != 19 || [llength $cpz] != 20} {
    fail "found [llength $cf_first] + [llength $cf_rest] Cf units and [llength $cpz] Cpz units, not 1 + 19 and 20"
}
rename [lindex $cf_first 0] xcf1
set unit 2
foreach index $cf_rest {
    rename $index xcf$unit
    incr unit
}
set unit 1
foreach index $cpz {
    rename $index xcpz$unit
    incr unit
}

# Rpz, then the Rf string from fc
set rpz {}
foreach device $resistors {
    lassign $device index nets
    if {[lsort $nets] eq {PZ drv}} {
        lappend rpz $index
    }
}
if {[llength $rpz] != 1} {
    fail "found [llength $rpz] resistors between drv and PZ, not one"
}
rename [lindex $rpz 0] xrpz

set node fc
set used {}
for {set unit 1} {$unit <= 20} {incr unit} {
    set next {}
    foreach device $resistors {
        lassign $device index nets model
        if {$index in $used || $node ni $nets || $model ne "rppd"} {
            continue
        }
        lappend next $index [lindex [lsearch -inline -all -not -exact $nets $node] 0]
    }
    if {[llength $next] != 2} {
        fail "Rf unit $unit: [expr {[llength $next] / 2}] rppd resistors continue the string from $node"
    }
    lassign $next index node
    lappend used $index
    rename $index xrf$unit
}
if {$node ne "FB"} {
    fail "the Rf string ends at $node, not at FB"
}

set channel [open $path w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "$path: pole-zero devices named"
