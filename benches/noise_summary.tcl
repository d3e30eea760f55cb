#!/usr/bin/env tclsh
# usage: tclsh benches/noise_summary.tcl [FOLDER [NETLIST]]

proc fail {message} {
    puts stderr "noise_summary error: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# instances of the core whose gate is on its port IN
# The extraction merges the input fingers into one device with its own name, so the name is never used.
proc input_devices {netlist} {
    set text [string map [list "\n+" " "] [read_file $netlist]]
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "core"} {
            if {"in" ni [lrange $words 2 end]} {
                fail "the core in $netlist has no port IN"
            }
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            break
        } elseif {$inside && [string match x* [lindex $words 0]]
                  && [regexp {^sg13_(hv|lv)_[np]mos$} [lindex $words 5]] && [lindex $words 2] eq "in"} {
            lappend found [lindex $words 0]
        }
    }
    if {[llength $found] == 0} {
        fail "no transistor of the core in $netlist has its gate on IN"
    }
    return $found
}

# name and value of every line of ngspice's 'print all'
proc read_summary {path} {
    set entries {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S.*\S)\s+=\s+(\S+)\s*$} $line -> name value] || ![string is double -strict $value]
            || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$path: unreadable line '$line'"
        }
        lappend entries [list $name $value]
    }
    return $entries
}

proc block_of {source inputs} {
    # devices inside subcircuits carry their type letter first (n.xdut...)
    regexp {^[a-z]\.(.*)$} $source -> source
    set path [split $source .]
    if {[lrange $path 0 1] ne {xdut xchannel}} {
        return fixture
    }
    set instance [lindex $path 2]
    switch -glob -- $instance {
        xcore {
            if {[lindex $path 3] in $inputs} {
                return input
            }
            return core_rest
        }
        xbias {return bias}
        xshaper {return shaper}
        xbuffer {return buffer}
        xshift_* {return levelshift}
    }
    fail "no block for the noise source $source"
}

proc summarize {path gain inputs} {
    set blocks {input core_rest bias shaper buffer levelshift fixture}
    set entries [read_summary $path]

    # totals and the per-source lines
    # For the OSDI devices the line named by the device alone is wrong, so only lines that no other line
    # extends by an underscore are summed. A name that appears twice (flicker) is summed twice.
    set total {}
    set enc {}
    set names [dict create]
    foreach entry $entries {
        lassign $entry name value
        if {$name eq "onoise_total"} {
            lappend total $value
        } elseif {$name eq "enc_fc"} {
            lappend enc $value
        } elseif {[string match onoise_total_* $name]} {
            dict set names [string range $name 13 end] 1
        }
    }
    if {[llength $total] != 1 || [llength $enc] != 1} {
        fail "$path: onoise_total and enc_fc must appear once each"
    }
    if {$total <= 0 || [dict size $names] == 0} {
        fail "$path: no output noise"
    }
    set parents [dict create]
    foreach name [dict keys $names] {
        set end [string length $name]
        while {[set end [string last _ $name [expr {$end - 1}]]] > 0} {
            set prefix [string range $name 0 [expr {$end - 1}]]
            if {[dict exists $names $prefix]} {
                dict set parents $prefix 1
            }
        }
    }

    # powers by block
    foreach block $blocks {
        set power($block) 0.0
    }
    set summed 0.0
    foreach entry $entries {
        lassign $entry name value
        if {![string match onoise_total_* $name]} {
            continue
        }
        set source [string range $name 13 end]
        if {[dict exists $parents $source]} {
            continue
        }
        set block [block_of $source $inputs]
        set power($block) [expr {$power($block) + $value*$value}]
        set summed [expr {$summed + $value*$value}]
    }

    # the sources must account for the total
    set squared [expr {$total*$total}]
    set ratio [expr {$summed/$squared}]
    if {abs($ratio - 1) > 0.05} {
        fail [format "%s: the sources sum to %.2f %% of onoise_total squared" $path [expr {100*$ratio}]]
    }

    foreach block $blocks {
        puts [format "%s_%s_pct = %.4f" $block $gain [expr {100*$power($block)/$squared}]]
    }
    puts [format "sources_%s_pct = %.4f" $gain [expr {100*$ratio}]]
    puts [format "enc_%s_fc = %.6g" $gain $enc]
}

if {[llength $argv] > 2} {
    fail "usage: tclsh benches/noise_summary.tcl \[FOLDER \[NETLIST\]\]"
}
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set folder $::env(SIGNOFF_DIR)
} else {
    fail "no run folder given and SIGNOFF_DIR is not set"
}
set netlist [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $folder cells.spice]}]

set inputs [input_devices $netlist]
foreach gain {low high} {
    summarize [file join $folder noise_summary_$gain.txt] $gain $inputs
}
