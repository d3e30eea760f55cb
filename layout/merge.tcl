#!/usr/bin/env tclsh
# usage: tclsh layout/merge.tcl EXTRACTED MERGED
#
# Merges the parallel fingers of Magic's extracted core into one instance each, for simulation. Fingers
# with the same model, gate, bulk, width and length and the same pair of source and drain nets become one
# instance whose m counts them. The finger width is kept, not summed, because the kit's hv MOS noise
# depends on the finger width; the kit scales mismatch with m, so the spread stays that of the whole
# area. Junction areas and perimeters are averaged over the fingers, so their totals are kept, and every
# extracted capacitor and passive device is copied unchanged.

lassign $argv source target
set channel [open $source r]
set text [read $channel]
close $channel

# continuation lines joined
set lines [split [string map [list "\n+" " "] $text] \n]

set order {}
array set groups {}
set output {}
set body_start -1
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![string match -nocase x* [lindex $words 0]] || ![string match sg13_hv_?mos $model]} {
        lappend output $line
        continue
    }
    lassign [lrange $words 1 4] drain gate source bulk
    array unset parameter
    array set parameter {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        set parameter([string tolower $key]) $value
    }

    # one orientation for each group: drain is the lesser net name
    set swapped [expr {[string compare $drain $source] > 0}]
    if {$swapped} {
        lassign [list $source $drain] drain source
        lassign [list $parameter(as) $parameter(ad)] parameter(ad) parameter(as)
        lassign [list $parameter(ps) $parameter(pd)] parameter(pd) parameter(ps)
    }
    set key [list $model $drain $gate $source $bulk $parameter(w) $parameter(l)]
    if {![info exists groups($key)]} {
        set groups($key) {}
        lappend order $key
        lappend output [list merged $key]
    }
    set count 1
    if {[info exists parameter(m)]} {
        set count $parameter(m)
    }
    lappend groups($key) [list $count $parameter(as) $parameter(ad) $parameter(ps) $parameter(pd) \
        [expr {[info exists parameter(pre_layout)] ? $parameter(pre_layout) : ""}]]
}

# SPICE numbers with their scale suffix
proc number {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $value -> mantissa suffix]} {
        return [expr {$suffix eq "" ? double($mantissa) : $mantissa * [dict get $scale $suffix]}]
    }
    error "can't read the number $value"
}

set index 0
set channel [open $target w]
foreach line $output {
    if {[lindex $line 0] ne "merged"} {
        puts $channel $line
        continue
    }
    set key [lindex $line 1]
    lassign $key model drain gate source bulk w l
    set total 0
    foreach sum {as ad ps pd} {
        set $sum 0.0
    }
    foreach finger $groups($key) {
        lassign $finger count finger_as finger_ad finger_ps finger_pd pre_layout
        incr total $count
        set as [expr {$as + $count * [number $finger_as]}]
        set ad [expr {$ad + $count * [number $finger_ad]}]
        set ps [expr {$ps + $count * [number $finger_ps]}]
        set pd [expr {$pd + $count * [number $finger_pd]}]
    }
    set extra [expr {$pre_layout eq "" ? "" : " pre_layout=$pre_layout"}]
    puts $channel [format "XM%d %s %s %s %s %s w=%s l=%s m=%d as=%.4g ad=%.4g ps=%.4g pd=%.4g%s" \
        $index $drain $gate $source $bulk $model $w $l $total \
        [expr {$as / $total}] [expr {$ad / $total}] [expr {$ps / $total}] [expr {$pd / $total}] $extra]
    incr index
}
close $channel
set fingers 0
foreach key $order {
    incr fingers [llength $groups($key)]
}
puts "$target: $fingers transistors merged into [llength $order]"
