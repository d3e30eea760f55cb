#!/usr/bin/env tclsh
# usage: tclsh tests/train.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model tables.tcl]
set cases [file join $root tests cases]
set columns {charge_pc peak_mv superposed_mv error_pct walk_mv}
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

proc expect_result {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        judge $name 0 "error: $value"
    } else {
        judge $name [expr {$value eq $expected}] "'$value', expected '$expected'"
    }
}

proc expect_error {name script} {
    if {[catch {uplevel 1 $script} value]} {
        judge $name 1 "failed as it must: $value"
    } else {
        judge $name 0 "gave '$value', and it must fail"
    }
}

proc bunches {rows} {
    set picked {}
    foreach row $rows {
        lappend picked [lindex $row 0]
    }
    return $picked
}

# tables as wrdata writes them
set table [file join $cases train_table.txt]
expect_result table_rows {llength [read_table $table $columns 6]} 6
expect_result table_bunch {lindex [read_table $table $columns 6] 3 0} 3
expect_result table_negative {expr {[lindex [read_table $table $columns 6] 2 4]}} -13.043478261
expect_result table_walk {expr {[lindex [read_table $table $columns 6] 3 5]}} 46.066666667
expect_error table_short {read_table $table $columns 7}
expect_error table_columns {read_table $table {charge_pc peak_mv superposed_mv walk_mv error_pct} 6}
expect_error table_header {read_table [file join $cases train_table_header.txt] $columns 2}
expect_error table_garbled {read_table [file join $cases train_table_garbled.txt] $columns 6}
expect_error table_nan {read_table [file join $cases train_table_nan.txt] $columns 6}
expect_error table_gap {read_table [file join $cases train_table_gap.txt] $columns 5}
expect_error table_missing {read_table [file join $cases train_table_none.txt] $columns 6}

# largest magnitudes, either sign, in either order, earlier bunches first among equals
set rows [read_table $table $columns 6]
expect_result largest_errors {bunches [largest $rows 4 3]} {2 5 3}
expect_result largest_walks {bunches [largest $rows 5 3]} {4 2 5}
expect_result largest_tie {bunches [largest $rows 4 4]} {2 5 3 4}
expect_result largest_all {bunches [largest $rows 5 10]} {4 2 5 1 3 0}
expect_result largest_reversed {bunches [largest [lreverse $rows] 5 2]} {4 2}
expect_result largest_kept {lindex [largest $rows 4 1] 0} [lindex $rows 2]

puts [expr {$failed ? "$failed of $count tests failed" : "all $count tests passed"}]
exit [expr {$failed > 0}]
