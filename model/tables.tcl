# The rows of a table that ngspice's wrdata wrote with wr_vecnames and wr_singlescale: a header of the
# scale and the vectors, then one row of numbers a bunch. Every row is a list of the bunch and the columns.
proc read_table {path columns count} {
    if {[catch {open $path r} channel]} {
        error "no table $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [list bunch {*}$columns]} {
        error "$path has the columns '$header', expected 'bunch $columns'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns] + 1} {
            error "$path: line '[string trim $line]' holds [llength $fields] fields, expected [expr {[llength $columns] + 1}]"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path: '$value' is no number"
            }
        }
        set bunch [lindex $fields 0]
        if {$bunch != [llength $rows]} {
            error "$path: bunch $bunch where [llength $rows] was expected"
        }
        lappend rows [list [expr {int($bunch)}] {*}[lrange $fields 1 end]]
    }
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] bunches, expected $count"
    }
    return $rows
}

# the count rows of largest magnitude in a column (from 1 after the bunch), largest first and earlier
# bunches first among equals
proc largest {rows column count} {
    set keyed {}
    foreach row $rows {
        lappend keyed [list [expr {abs([lindex $row $column])}] $row]
    }
    set sorted [lsort -real -decreasing -index 0 $keyed]
    set picked {}
    foreach pair [lrange $sorted 0 [expr {$count - 1}]] {
        lappend picked [lindex $pair 1]
    }
    return $picked
}
