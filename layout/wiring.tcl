#!/usr/bin/env tclsh
# usage: tclsh layout/wiring.tcl NETLIST [NET ...]

lassign $argv source
set nets [lrange $argv 1 end]
if {[llength $nets] == 0} {
    set nets {fc IN inputdrain fold FB cfgroup cadd}
}
set channel [open $source r]
set text [read $channel]
close $channel

proc farads {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    regexp {^([-+0-9.eE]+)([fpnum]?)} [string tolower $value] -> mantissa suffix
    return [expr {$suffix eq "" ? double($mantissa) : $mantissa * [dict get $scale $suffix]}]
}

# capacitors only, total per net and each pair
array set total {}
array set pair {}
foreach line [split [string map [list "\n+" " "] $text] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase c* [lindex $words 0]]} {
        continue
    }
    lassign $words name a b value
    set value [farads $value]
    foreach net [list $a $b] {
        if {![info exists total($net)]} {
            set total($net) 0.0
        }
        set total($net) [expr {$total($net) + $value}]
    }
    set key [lsort [list $a $b]]
    if {![info exists pair($key)]} {
        set pair($key) 0.0
    }
    set pair($key) [expr {$pair($key) + $value}]
}

foreach net $nets {
    set value [expr {[info exists total($net)] ? $total($net) : 0.0}]
    puts [format "%-12s %8.1f fF" $net [expr {$value * 1e15}]]
}
foreach {a b} {FB cfgroup FB fc} {
    set key [lsort [list $a $b]]
    set value [expr {[info exists pair($key)] ? $pair($key) : 0.0}]
    puts [format "%-12s %8.1f fF" "$a-$b" [expr {$value * 1e15}]]
}
