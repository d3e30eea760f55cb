#!/usr/bin/env tclsh
# usage: tclsh tests/run.tcl [case.sp ...]
#
# Each case is an ngspice deck in tests/cases. Its comment lines state what must come out:
#   * expect NAME VALUE TOLERANCE   every line 'NAME = number' lies within TOLERANCE of VALUE; where NAME
#                                   is expected several times, its lines are compared in order
#   * expect-fail                   ngspice must report an error or a failed measure
#   * expect-absent NAME            the run must succeed without a line 'NAME = number', as a measure
#                                   that finds nothing to measure leaves its figure out
# A case listed in tests/misses runs and prints its result but does not fail the run.

set root [file normalize [file join [file dirname [info script]] ..]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]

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

proc header {} {
    global kit models
    set lines {}
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    lappend lines ".temp 27" ".param vdd=3.3 dvdd=1.2"
    return [join $lines \n]
}

proc spiceinit {} {
    global kit
    set lines {"set num_threads=1" "set ng_nomodcheck" "set numdgt=10"}
    foreach osdi [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
        lappend lines "osdi $osdi"
    }
    return [join $lines \n]
}

# errors that void a run, as ngspice words them
proc errors {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|failed!|= +failed|timestep too small|simulation\(s\) aborted|no such vector|can't evaluate|undefined parameter|unable to open|not available or has zero length} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc values {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

proc expectations {text} {
    set expected {}
    set absent {}
    set fail 0
    foreach line [split $text \n] {
        if {[regexp {^\*\s*expect\s+(\w+)\s+(\S+)\s+(\S+)\s*$} $line -> name value tolerance]} {
            lappend expected [string tolower $name] $value $tolerance
        } elseif {[regexp {^\*\s*expect-fail\s*$} $line]} {
            set fail 1
        } elseif {[regexp {^\*\s*expect-absent\s+(\w+)\s*$} $line -> name]} {
            lappend absent [string tolower $name]
        }
    }
    return [list $expected $fail $absent]
}

# the case with the project's own includes read in and $ROOT filled, as the sign-off run does
proc expand {path} {
    global root
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> name]} {
            set included [file normalize [file join [file dirname $path] [string map [list \$ROOT $root] $name]]]
            if {[string first $root/ $included] == 0} {
                lappend lines "* $line" [expand $included]
                continue
            }
        }
        lappend lines [string map [list \$ROOT $root] $line]
    }
    return [join $lines \n]
}

proc prepare_case {path} {
    global root
    set name [file rootname [file tail $path]]
    set folder [file join $root build tests $name]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "[spiceinit]\n"
    write_file [file join $folder deck.sp] "* test $name\n[header]\n[expand [file normalize $path]]\n.end\n"
    return $folder
}

# ngspice on one case in its folder, in the background; the channel gives the exit status at its end
proc start_case {folder} {
    return [open |[list sh -c {cd "$1" && ngspice -b deck.sp > log.txt 2>&1; echo $?} sh $folder] r]
}

proc finish_case {channel} {
    set status [string trim [read $channel]]
    close $channel
    if {![string is integer -strict $status]} {
        return [list 1 "no exit status from ngspice"]
    }
    return [list $status "ngspice exited with $status"]
}

proc judge_case {path folder status message} {
    set log [read_file [file join $folder log.txt]]
    lassign [expectations [read_file $path]] expected must_fail absent
    set problems [errors $log]
    if {$must_fail} {
        if {$status == 0 && [llength $problems] == 0} {
            return [list 0 "ran without an error, and it must fail"]
        }
        return [list 1 "failed as it must: [lindex [concat $problems [list $message]] 0]"]
    }
    if {$status != 0 || [llength $problems] > 0} {
        return [list 0 "ngspice: [lindex [concat $problems [list $message]] 0]"]
    }
    if {[llength $expected] == 0 && [llength $absent] == 0} {
        return [list 0 "the case states no expectation"]
    }
    set measured [values $log]
    foreach figure $absent {
        if {[dict exists $measured $figure]} {
            return [list 0 "$figure = [lindex [dict get $measured $figure] 0], and it must be left out"]
        }
    }
    set wanted [dict create]
    foreach {figure value tolerance} $expected {
        dict lappend wanted $figure [list $value $tolerance]
    }
    dict for {figure pairs} $wanted {
        if {![dict exists $measured $figure]} {
            return [list 0 "no line '$figure = number'"]
        }
        set numbers [dict get $measured $figure]
        if {[llength $pairs] > 1 && [llength $pairs] != [llength $numbers]} {
            return [list 0 "$figure printed [llength $numbers] times, expected [llength $pairs]"]
        }
        set index 0
        foreach number $numbers {
            lassign [lindex $pairs [expr {min($index, [llength $pairs] - 1)}]] value tolerance
            if {abs($number - $value) > $tolerance} {
                return [list 0 "$figure = $number, expected $value within $tolerance"]
            }
            incr index
        }
    }
    return [list 1 "[expr {[llength $expected] / 3}] figures as expected, [llength $absent] left out"]
}

proc misses {} {
    global root
    set path [file join $root tests misses]
    set listed [dict create]
    if {[file exists $path]} {
        foreach line [split [read_file $path] \n] {
            if {[regexp {^\s*(\S+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
                dict set listed $name $reason
            }
        }
    }
    return $listed
}

cd $root
set cases $argv
if {[llength $cases] == 0} {
    set cases [lsort [glob [file join tests cases *.sp]]]
}
set listed [misses]
set jobs [expr {[info exists ::env(TEST_JOBS)] ? $::env(TEST_JOBS) : 8}]
set running {}
array set outcome {}
foreach path $cases {
    set folder [prepare_case $path]
    if {[llength $running] >= $jobs} {
        set running [lassign $running oldest]
        lassign $oldest old_path old_folder channel
        set outcome($old_path) [judge_case $old_path $old_folder {*}[finish_case $channel]]
    }
    lappend running [list $path $folder [start_case $folder]]
}
foreach job $running {
    lassign $job path folder channel
    set outcome($path) [judge_case $path $folder {*}[finish_case $channel]]
}

set failed 0
foreach path $cases {
    set name [file rootname [file tail $path]]
    lassign $outcome($path) passed text
    if {$passed} {
        puts "pass $name: $text"
    } elseif {[dict exists $listed $name]} {
        puts "miss $name: $text (listed: [dict get $listed $name])"
    } else {
        puts "FAIL $name: $text"
        incr failed
    }
}
puts [expr {$failed ? "$failed of [llength $cases] cases failed" : "all [llength $cases] cases passed or are listed misses"}]
exit [expr {$failed > 0}]
