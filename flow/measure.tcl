# violations in detailed routing's DRC report, which is empty when routing is clean
proc drc_count {path} {
    if {![file readable $path]} {
        error "no DRC report $path"
    }
    set count 0
    set text [read_text $path]
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        }
    }
    if {$count == 0 && [string trim $text] ne ""} {
        error "DRC report $path holds no violation type but is not empty"
    }
    return $count
}
