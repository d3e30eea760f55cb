# Magic batch script: draws the cell core of ip/core.spice into build/layout/core.gds.
# Run by `make layout` as: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout]
file mkdir $build

# geometry helpers

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc patch {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# a vertical wire of the given width
proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# one cut between two metals, with patches large enough for the endcap and area rules
array set cuts {
    1 {m1 via1 m2}
    2 {m2 via2 m3}
    3 {m3 via3 m4}
    4 {m4 via4 m5}
}

proc via {level x y {lower {0.4 0.4}} {upper {0.4 0.4}}} {
    global cuts
    lassign $cuts($level) below cut above
    patch $below $x $y {*}$lower
    patch $above $x $y {*}$upper
    patch $cut $x $y 0.2 0.2
}

# from metal a up to metal b at one point
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# TopVia1 between metal5 and TopMetal1
proc topvia {x y} {
    patch m5 $x $y 1.2 1.2
    patch m6 $x $y 2.0 2.0
    patch via5 $x $y 0.62 0.62
}

# kit devices from Magic's own generators, one cell for each set of parameters

array set generated {}

proc generate {kind args} {
    global generated
    set key [list $kind {*}$args]
    if {![info exists generated($key)]} {
        set name [magic::gencell_makecell sg13g2::$kind {*}$args doports 0]
        load $name
        select top cell
        set generated($key) [list $name [box values]]
        load core
    }
    return $generated($key)
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [snap $x]um [snap $y]um
}

# layout state: terminal stubs of each channel and the nets that reach it

array set stubs {}
set channels {}

# a terminal that a stub carries on layer m2 or m4 from (x, y) to its net's track in a channel
proc terminal {channel net layer x y} {
    global stubs
    lappend stubs($channel) [list $net $layer [snap $x] [snap $y]]
}

# MOS transistors
#
# The generator centres a device on its origin. Source and drain columns (metal2) sit at
# x = (k - nf/2) * (l + 0.38), even k being the drain side, over y = +-(w/2 - 0.03); the top gate
# bar (metal2) is centred at y = w/2 + gate_to_polycont. The gate contacts are pulled out by 0.12 um
# over the kit default, because at 0.22 um the gate bar comes 0.105 um from the source and drain
# metal2 and fails M2.b.

set gate_contact 0.34

# Source and drain columns are drawn without their full-length metal2, and fingers of 4 um and more
# have contacts over the middle half only. This halves the metal facing across each gate, which is most
# of the drain to source capacitance of a wide switch. The straps take a via1 of their own.
proc mos_cell {type w l nf} {
    global gate_contact
    set coverage [expr {$w >= 4 ? 50 : 100}]
    return [generate sg13_hv_$type w $w l $l nf $nf guard 1 conn_gates 1 \
        gate_to_polycont $gate_contact viasrc 0 viadrn 0 diffcov $coverage]
}

# devices: name type w l fingers units drain gate source (drain on the even columns)
set mosfets {
    xsink            nmos 22  1.2  88 1 fold      nsink     sinksrc
    xcasc            nmos 10  0.45 10 1 fc        ncasc     fold
    xfol             nmos 10  0.45 10 1 AVDD      fc        drv
    xfolsink         nmos 10  2    40 1 drv       IBIAS     AVSS
    xref             nmos 10  2    2  1 IBIAS     IBIAS     AVSS
    xrefp            nmos 10  2    2  4 pbias     IBIAS     AVSS
    xrefc            nmos 10  2    1  4 pcascref  IBIAS     AVSS
    xrefi            nmos 10  2    1  2 pcin      IBIAS     AVSS
    xrefiboost       nmos 10  2    1  3 refiboost IBIAS     AVSS
    xrefiboostswitch nmos 4   0.45 1  1 pcin      PRE       refiboost
    xsinkref         nmos 22  1.2  1  8 nsinkref  nsinkref  sinkrefsrc
    xncasc           nmos 4   1    1  4 ncasc     ncasc     ncascsrc
    xbysink          nmos 4   0.45 1  1 nsinkref  RST       nsink
    xbysinkdummy     nmos 2   0.45 1  1 nsink     RST_B     nsink
    xoffref          nmos 2   0.45 1  1 IBIAS     EN_B      AVSS
    xoffsink         nmos 2   0.45 1  1 nsinkref  EN_B      AVSS
    xoffncasc        nmos 2   0.45 1  1 ncasc     EN_B      AVSS
    xlcasc           pmos 10  0.45 20 1 fc        pcasc     load
    xload            pmos 10  1    40 1 load      pgate     AVDD
    xcfswitch        pmos 10  0.45 20 1 cfgroup   MODE_B    FB
    xrfswitch        pmos 10  0.45 10 1 rftap     MODE_B    FB
    xcaddswitch      pmos 10  0.45 20 1 IN        MODE_B    cadd
    xpre             pmos 10  0.45 2  1 fc        PRE_B     FB
    xpdiode          pmos 10  1    8  4 pbias     pbias     AVDD
    xpsink           pmos 10  1    8  8 nsinkref  pbias     AVDD
    xpcasc           pmos 10  1    8  4 ncasc     pgate     AVDD
    xpcin            pmos 6   1    1  1 pcin      pcin      AVDD
    xpcinboost       pmos 6   1    1  3 pcinboost pcin      AVDD
    xpcinboostswitch pmos 4   0.45 1  1 pcin      PRE_B     pcinboost
    xpcascref        pmos 8   1    1  4 pcascref  pcascref  AVDD
    xcfidle          pmos 1   0.45 1  1 cfgroup   MODE      fc
    xcaddidle        pmos 1   0.45 1  1 cadd      MODE      AVDD
    xrst             pmos 1   0.45 1  1 fc        RST_B     FB
    xrstdummy        pmos 0.5 0.45 1  1 FB        RST       FB
    xclamp           pmos 4   0.45 1  1 fc        EN        AVDD
    xbysinkp         pmos 4   0.45 1  1 nsinkref  RST_B     nsink
    xbysinkpdummy    pmos 2   0.45 1  1 nsink     RST       nsink
    xbyload          pmos 4   0.45 1  1 pbias     RST_B     pgate
    xbyloaddummy     pmos 2   0.45 1  1 pgate     RST       pgate
    xbypcasc         pmos 2   0.45 1  1 pcascref  RST_B     pcasc
    xbypcascdummy    pmos 1   0.45 1  1 pcasc     RST       pcasc
    xoffpbias        pmos 2   0.45 1  1 pbias     EN        AVDD
    xoffpcin         pmos 2   0.45 1  1 pcin      EN        AVDD
    xoffpcasc        pmos 2   0.45 1  1 pcascref  EN        AVDD
}
array set units {}
foreach {name type w l nf count drain gate source} $mosfets {
    set mosfet($name) [list $type $w $l $nf $drain $gate $source]
    set units($name) $count
}

# the input transistor and its cascode, one row of 10 um fingers each
for {set row 1} {$row <= 8} {incr row} {
    set mosfet(xin$row) {pmos 10 0.45 100 inputdrain IN AVDD}
    set units(xin$row) 1
}
for {set row 1} {$row <= 2} {incr row} {
    set mosfet(xincasc$row) {pmos 10 0.45 100 fold pcin inputdrain}
    set units(xincasc$row) 1
}

# nets that carry the bias and signal currents get wide straps and one stub every ten columns
set wide_nets {AVDD AVSS inputdrain fold sinksrc drv load}

# nets whose stray capacitance matters get space on either side of their tracks and trunks
set quiet_nets {fc FB cfgroup IN inputdrain fold}
set quiet_space 2.0

# draws one transistor centred at (x, y) and records its terminals for the channel above
proc draw_mos {name x y channel} {
    global mosfet gate_contact wide_nets
    lassign $mosfet($name) type w l nf drain gate source
    lassign [mos_cell $type $w $l $nf] cell bbox
    place $cell $x $y
    set pitch [expr {$l + 0.38}]

    # gate, from the middle of the top gate bar, which is thickened upwards so that the stub leaves
    # no notch against the bar's via enclosures
    set bar_left [expr {$x - $nf * $pitch / 2.0}]
    set bar_right [expr {$x + $nf * $pitch / 2.0}]
    rect m2 $bar_left [expr {$y + $w / 2.0 + 0.195}] $bar_right [expr {$y + $w / 2.0 + 0.55}]
    terminal $channel $gate m2 $x [expr {$y + $w / 2.0 + $gate_contact}]

    # guard ring, tied at its top left corner
    if {$type eq "pmos"} {
        set inset 0.77
        set bulk AVDD
    } else {
        set inset 0.46
        set bulk AVSS
    }
    set ring_x [expr {$x + [lindex $bbox 0] + $inset}]
    set ring_y [expr {$y + [lindex $bbox 3] - $inset}]
    via 1 $ring_x $ring_y {0.3 0.3} {0.4 0.4}
    terminal $channel $bulk m2 $ring_x $ring_y

    # drain on the even columns, source on the odd ones
    if {$nf == 1} {
        foreach k {0 1} net [list $drain $source] {
            set column [expr {$x + ($k - 0.5) * $pitch}]
            via 1 $column $y {0.3 0.4} {0.4 0.4}
            via 2 $column $y {0.4 0.4} {0.4 0.4}
            via 3 $column $y
            terminal $channel $net m4 $column $y
        }
        return
    }
    set offset [expr {min($w / 4.0, 1.2)}]
    foreach parity {0 1} net [list $drain $source] strap_y [list [expr {$y + $offset}] [expr {$y - $offset}]] {
        set strap_width [expr {$net in $wide_nets ? 1.0 : 0.4}]
        set first [expr {$x + ($parity - $nf / 2.0) * $pitch}]
        set last $first
        set count 0
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set column [expr {$x + ($k - $nf / 2.0) * $pitch}]
            via 1 $column $strap_y {0.3 0.5} {0.3 0.5}
            via 2 $column $strap_y {0.3 0.5} [list 0.4 $strap_width]
            if {$count % 5 == 0 && ($net in $wide_nets || $count == 0)} {
                via 3 $column $strap_y [list 0.4 $strap_width] {0.4 0.4}
                terminal $channel $net m4 $column $strap_y
            }
            set last $column
            incr count
        }
        hwire m3 $strap_y [expr {$first - 0.2}] [expr {$last + 0.2}] $strap_width
    }
}

# width of a transistor's cell, for placing rows
proc mos_width {name} {
    global mosfet
    lassign $mosfet($name) type w l nf
    lassign [mos_cell $type $w $l $nf] cell bbox
    return [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}] \
        [lindex $bbox 0] [lindex $bbox 1]]
}

# channels of horizontal metal3 tracks, one track a net, in the order of the trunks

set trunk_order {
    AVSS FB AVDD IN pcin pcasc pgate nsink ncasc inputdrain fold fc drv PZ cfgroup cadd rftap
    IBIAS pbias pcascref nsinkref sinksrc ncascsrc sinkrefsrc load pcinboost refiboost
    EN EN_B RST RST_B MODE MODE_B PRE PRE_B
}
set ports {IN FB PZ AVDD AVSS IBIAS EN EN_B PRE PRE_B RST RST_B MODE MODE_B}
set track_pitch 0.8
array set track_y {}
array set track_width {}

proc net_rank {net} {
    global trunk_order
    set rank [lsearch -exact $trunk_order $net]
    return [expr {$rank < 0 ? 1000 : $rank}]
}

proc by_rank {a b} {
    return [expr {[net_rank $a] - [net_rank $b]}]
}

# tracks from ybase up; FB gets an AVSS track on either side, so that no signal runs beside it
proc allocate {channel nets ybase {margin 1.0}} {
    global track_y track_pitch channels wide_nets quiet_nets quiet_space
    set nets [lsort -unique $nets]
    set nets [lsort -command by_rank $nets]
    set order {}
    foreach net $nets {
        if {$net eq "FB"} {
            lappend order AVSS:shield FB AVSS:shield
        } else {
            lappend order $net
        }
    }
    set y [expr {$ybase + $margin}]
    set tracks {}
    foreach entry $order {
        set net [lindex [split $entry :] 0]
        set width [expr {$net in $wide_nets ? 1.0 : 0.3}]
        set space [expr {$net in $quiet_nets && $net ne "FB" && $entry ne "AVSS:shield" ? $quiet_space : 0.0}]
        set y [expr {$y + $space + $width / 2.0}]
        lappend tracks [list $entry [snap $y] $width]
        set y [expr {$y + $width / 2.0 + $track_pitch - 0.3 + $space}]
    }
    set track_y($channel) $tracks
    lappend channels $channel
    return [snap [expr {$y + $margin}]]
}

proc channel_nets {channel} {
    global stubs
    set nets {}
    if {[info exists stubs($channel)]} {
        foreach stub $stubs($channel) {
            lappend nets [lindex $stub 0]
        }
    }
    return $nets
}

# rows of transistors, bottoms aligned; returns the top of the row. An entry name*n places n alike units
# of the device side by side, each with its own ring.
set row_x 0.0
set device_gap 2.0
array set placed {}

proc mos_row {entries channel y} {
    global row_x device_gap placed
    set x $row_x
    set top $y
    foreach entry $entries {
        lassign [split $entry *] name count
        if {$count eq ""} {
            set count 1
        }
        lassign [mos_width $name] width height left bottom
        for {set unit 0} {$unit < $count} {incr unit} {
            draw_mos $name [expr {$x - $left}] [expr {$y - $bottom}] $channel
            set x [expr {$x + $width + $device_gap}]
            incr placed($name)
        }
        set top [expr {max($top, $y + $height)}]
    }
    return $top
}

# resistors
#
# The generator puts the units of a row 0.98 um apart, centred on its origin, with metal2 end pads at
# y = +-(l/2 + 0.24). Bar contacts stay off (CntB.h1 on the kit's deck).

set unit_pitch 0.98

proc resistor_cell {kind w l nx {guard p}} {
    switch $guard {
        n {set extra {guard 1 n_guard 1}}
        none {set extra {guard 0}}
        default {set extra {guard 1}}
    }
    return [generate $kind w $w l $l nx $nx bar 0 {*}$extra]
}

proc pad_x {x nx index} {
    global unit_pitch
    return [expr {$x + ($index - ($nx - 1) / 2.0) * $unit_pitch}]
}

# places a row of units with its bottom left corner at (x, y); returns centre and cell box
proc place_resistor {cell x y} {
    lassign $cell name bbox
    set centre_x [expr {$x - [lindex $bbox 0]}]
    set centre_y [expr {$y - [lindex $bbox 1]}]
    place $name $centre_x $centre_y
    return [list $centre_x $centre_y $bbox]
}

# shorts a unit's two pads, and ties them to the guard ring's bottom edge (AVSS)
proc tie_to_ring {x pad ring_y {width 0.3}} {
    vwire m2 $x $ring_y $pad $width
    via 1 $x $ring_y [list [expr {max($width, 0.4)}] 0.3] [list $width 0.4]
}

# the p-guard ring of a resistor row joins AVSS in metal at its top left corner
proc ring_to_avss {cx cy bbox channel} {
    set ring_x [expr {$cx + [lindex $bbox 0] + 0.46}]
    set ring_y [expr {$cy + [lindex $bbox 3] - 0.46}]
    via 1 $ring_x $ring_y {0.3 0.3} {0.4 0.4}
    terminal $channel AVSS m2 $ring_x $ring_y
}

# Rf and Rpz: 20 Rf units in series, Rpz in the middle, one shorted dummy at each end
set rf_length 48.96

proc rf_position {unit} {
    return [expr {$unit <= 10 ? $unit : $unit + 1}]
}

proc draw_rf_row {x y up down} {
    global rf_length
    set nx 23
    lassign [place_resistor [resistor_cell rppd 0.5 $rf_length $nx] $x $y] cx cy bbox
    set top [expr {$cy + $rf_length / 2.0 + 0.24}]
    set bottom [expr {$cy - $rf_length / 2.0 - 0.24}]
    set ring_y [expr {$cy + [lindex $bbox 1] + 0.46}]

    # dummies
    foreach index {0 22} {
        set px [pad_x $cx $nx $index]
        tie_to_ring $px $top $ring_y
    }

    # the Rf string: unit j runs down from its top pad when j is odd
    for {set unit 1} {$unit < 20} {incr unit} {
        set here [pad_x $cx $nx [rf_position $unit]]
        set next [pad_x $cx $nx [rf_position [expr {$unit + 1}]]]
        set pad_y [expr {$unit % 2 ? $bottom : $top}]
        if {$unit == 10} {
            # over the Rpz pad
            via 2 $here $pad_y
            via 2 $next $pad_y
            hwire m3 $pad_y $here $next 0.4
        } else {
            hwire m2 $pad_y $here $next
        }
    }

    set first [pad_x $cx $nx 1]
    set middle [pad_x $cx $nx 11]
    set last [pad_x $cx $nx 21]
    terminal $up fc m2 $first $top
    terminal $down rftap m2 $first $bottom
    terminal $up drv m2 $middle $top
    terminal $down PZ m2 $middle $bottom
    terminal $up FB m2 $last $top
    ring_to_avss $cx $cy $bbox $up
    return [expr {$y + [lindex $bbox 3] - [lindex $bbox 1]}]
}

# rhigh filters as series units of 50 um, whose chains start and end on top pads
proc draw_rhigh {chains guard x y up} {
    set nx [expr {3 * [llength $chains]}]
    lassign [place_resistor [resistor_cell rhigh 0.5 50 $nx $guard] $x $y] cx cy bbox
    set top [expr {$cy + 25.24}]
    set bottom [expr {$cy - 25.24}]
    set chain 0
    foreach {start end} $chains {
        set base [expr {6 * $chain}]
        for {set k 0} {$k < 5} {incr k} {
            set pad_y [expr {$k % 2 ? $top : $bottom}]
            hwire m2 $pad_y [pad_x $cx $nx [expr {$base + $k}]] [pad_x $cx $nx [expr {$base + $k + 1}]]
        }
        terminal $up $start m2 [pad_x $cx $nx $base] $top
        terminal $up $end m2 [pad_x $cx $nx [expr {$base + 5}]] $top
        incr chain
    }
    # the n-guard ring holds the well at AVDD; without a ring the body is the substrate
    if {$guard eq "n"} {
        set ring_x [expr {$cx + [lindex $bbox 0] + 0.46}]
        set ring_y [expr {$cy + [lindex $bbox 3] - 0.46}]
        via 1 $ring_x $ring_y {0.3 0.3} {0.4 0.4}
        terminal $up AVDD m2 $ring_x $ring_y
    }
    return [list [expr {$x + [lindex $bbox 2] - [lindex $bbox 0]}] [expr {$y + [lindex $bbox 3] - [lindex $bbox 1]}]]
}

# parallel rppd units from a net to AVSS: top pads joined, each bottom pad tied to the row's own guard ring
proc draw_rppd {net w l count x y up} {
    lassign [place_resistor [resistor_cell rppd $w $l $count] $x $y] cx cy bbox
    set top [expr {$cy + $l / 2.0 + 0.24}]
    set bottom [expr {$cy - $l / 2.0 - 0.24}]
    set ring_y [expr {$cy + [lindex $bbox 1] + 0.46}]
    set width [expr {min($w, 2.0)}]
    set pitch [expr {$w + 0.48}]
    for {set index 0} {$index < $count} {incr index} {
        tie_to_ring [expr {$cx + ($index - ($count - 1) / 2.0) * $pitch}] $bottom $ring_y $width
    }
    # the joint is as tall as the pads, which leaves no notch between them
    if {$count > 1} {
        set half [expr {($count - 1) / 2.0 * $pitch}]
        hwire m2 $top [expr {$cx - $half}] [expr {$cx + $half}] 0.37
    }
    terminal $up $net m2 $cx $top
    ring_to_avss $cx $cy $bbox $up
    return [list [expr {$x + [lindex $bbox 2] - [lindex $bbox 0]}] [expr {$y + [lindex $bbox 3] - [lindex $bbox 1]}]]
}

# MIM capacitors
#
# The generator centres a cap_cmim on its origin: MIM +-w/2, TopMetal1 plate +-(w/2 - 0.2), metal5
# bottom plate +-(w/2 + 0.6). Both plates are brought down to metal4 below the cap.

proc cap_cell {side} {
    return [generate cap_cmim w $side l $side]
}

# a TopMetal1 tab from the top plate down to a stack at (x, y) that ends on metal4
proc top_plate_down {x plate_edge y} {
    rect m6 [expr {$x - 1.0}] [expr {$y - 0.6}] [expr {$x + 1.0}] [expr {$plate_edge + 1.0}]
    topvia $x $y
    via 4 $x $y
}

proc bottom_plate_down {x plate_edge y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] $plate_edge
    via 4 $x $y
}

# one capacitor with its metal5 plate's bottom left corner at (x, y)
proc draw_cap {top_net bottom_net side x y down} {
    lassign [cap_cell $side] name bbox
    set half [expr {$side / 2.0}]
    set cx [expr {$x + $half + 0.6}]
    set cy [expr {$y + $half + 0.6}]
    place $name $cx $cy
    set bx [expr {$cx - $side / 4.0}]
    set tx [expr {$cx + $side / 4.0}]
    bottom_plate_down $bx $y [expr {$y - 1.5}]
    top_plate_down $tx [expr {$cy - $half + 0.2}] [expr {$y - 2.6}]
    terminal $down $bottom_net m4 $bx [expr {$y - 1.5}]
    terminal $down $top_net m4 $tx [expr {$y - 2.6}]
    return [expr {$x + $side + 1.2}]
}

# cap_cmim units of 66.4 um in two columns of the given rows, from cadd (top plates) to AVDD. The bottom
# plates of a column form one metal5 strip; the top plates join a TopMetal1 line in the gap between the
# columns. Returns the top of the block.
proc draw_cadd_block {x y rows down} {
    set side 66.4
    lassign [cap_cell $side] name
    set cell [expr {$side + 1.2}]
    set half [expr {$cell / 2.0}]
    set gap 4.6
    set pitch [expr {$cell + $gap}]
    set line_x [expr {$x + $cell + $gap / 2.0}]
    set top [expr {$y + $rows * $pitch - $gap}]
    for {set column 0} {$column < 2} {incr column} {
        set cx [expr {$x + $half + $column * $pitch}]
        set tab_side [expr {$column ? -1 : 1}]
        for {set row 0} {$row < $rows} {incr row} {
            set cy [expr {$y + $half + $row * $pitch}]
            place $name $cx $cy
            rect m6 [expr {$cx + $tab_side * ($side / 2.0 - 1.1)}] [expr {$cy - 1.0}] \
                [expr {$line_x - $tab_side * 1.0}] [expr {$cy + 1.0}]
        }
        rect m5 [expr {$cx - $half}] $y [expr {$cx + $half}] $top

        # AVDD taken down on the side of the line, clear of the switch row's stubs below
        set bx [expr {$cx + $tab_side * ($half - 12.0)}]
        bottom_plate_down $bx $y [expr {$y - 1.5}]
        terminal $down AVDD m4 $bx [expr {$y - 1.5}]
    }
    set transition [expr {$y - 3.0}]
    rect m6 [expr {$line_x - 1.0}] $transition [expr {$line_x + 1.0}] [expr {$cy + 1.0}]
    topvia $line_x $transition
    via 4 $line_x $transition
    terminal $down cadd m4 $line_x $transition
    return $top
}

# Cf and Cpz: 8 by 5 units in columns ABBAABBA (A for Cf, B for Cpz), inside a ring of shorted dummies.
# Each column's bottom plates form one metal5 strip; the top plates join TopMetal1 lines in the gaps.
set unit_side 18.2
set array_pitch 24.0
set array_columns {dummy A B B A A B B A dummy}
set fb_unit {4 3}

proc array_centre {column row x y} {
    global array_pitch
    return [list [expr {$x + 9.7 + $column * $array_pitch}] [expr {$y + 9.7 + $row * $array_pitch}]]
}

proc draw_array {x y down} {
    global unit_side array_pitch array_columns fb_unit
    lassign [cap_cell $unit_side] name
    set plate 9.7

    for {set column 0} {$column < 10} {incr column} {
        for {set row 0} {$row < 7} {incr row} {
            lassign [array_centre $column $row $x $y] cx cy
            place $name $cx $cy
        }
    }

    # dummy ring: plates joined in metal5, each top plate shorted to its bottom plate outside the ring
    lassign [array_centre 0 0 $x $y] left bottom
    lassign [array_centre 9 6 $x $y] right top
    rect m5 $left [expr {$bottom - 2.0}] $right [expr {$bottom + 2.0}]
    rect m5 $left [expr {$top - 2.0}] $right [expr {$top + 2.0}]
    rect m5 [expr {$left - 2.0}] $bottom [expr {$left + 2.0}] $top
    rect m5 [expr {$right - 2.0}] $bottom [expr {$right + 2.0}] $top
    for {set column 0} {$column < 10} {incr column} {
        for {set row 0} {$row < 7} {incr row} {
            if {$row != 0 && $row != 6 && $column != 0 && $column != 9} {
                continue
            }
            lassign [array_centre $column $row $x $y] cx cy
            if {$row == 0} {
                set direction {0 -1}
            } elseif {$row == 6} {
                set direction {0 1}
            } elseif {$column == 0} {
                set direction {-1 0}
            } else {
                set direction {1 0}
            }
            lassign $direction dx dy
            set vx [expr {$cx + $dx * ($plate + 2.6)}]
            set vy [expr {$cy + $dy * ($plate + 2.6)}]
            rect m5 [expr {$cx - 0.8 * abs($dy) + $dx * ($plate - 1.0)}] \
                [expr {$cy - 0.8 * abs($dx) + $dy * ($plate - 1.0)}] \
                [expr {$vx + 0.8 * abs($dy) + $dx * 0.6}] [expr {$vy + 0.8 * abs($dx) + $dy * 0.6}]
            rect m6 [expr {$cx - 1.0 * abs($dy) + $dx * ($plate - 2.0)}] \
                [expr {$cy - 1.0 * abs($dx) + $dy * ($plate - 2.0)}] \
                [expr {$vx + 1.0 * abs($dy) + $dx * 1.0}] [expr {$vy + 1.0 * abs($dx) + $dy * 1.0}]
            patch via5 $vx $vy 0.62 0.62
        }
    }
    lassign [array_centre 0 0 $x $y] cx cy
    bottom_plate_down $cx [expr {$y + 1.0}] [expr {$y - 5.5}]
    terminal $down AVSS m4 $cx [expr {$y - 5.5}]

    # active columns: bottom plate strips, top plate tabs to the line of their side
    lassign [array_centre 0 1 $x $y] cx low
    lassign [array_centre 0 5 $x $y] cx high
    for {set column 1} {$column <= 8} {incr column} {
        set kind [lindex $array_columns $column]
        lassign [array_centre $column 1 $x $y] cx
        rect m5 [expr {$cx - $plate}] [expr {$low - $plate}] [expr {$cx + $plate}] [expr {$high + $plate}]
        set tab_y [expr {$low - $plate - 1.5}]
        bottom_plate_down $cx [expr {$low - $plate}] $tab_y
        terminal $down [expr {$kind eq "A" ? "fc" : "drv"}] m4 $cx $tab_y

        # the line sits in the gap shared with the neighbouring column of the same kind
        set side [expr {$column % 2 ? -1 : 1}]
        for {set row 1} {$row <= 5} {incr row} {
            lassign [array_centre $column $row $x $y] cx cy
            set tab_side $side
            if {[list $column $row] eq $fb_unit} {
                set tab_side [expr {-$side}]
            }
            set line_x [expr {$cx + $tab_side * $array_pitch / 2.0}]
            rect m6 [expr {$cx + $tab_side * 8.0}] [expr {$cy - 1.0}] [expr {$line_x - $tab_side * 1.0}] [expr {$cy + 1.0}]
        }
    }

    # TopMetal1 lines, each brought down to metal4 below the ring
    set transition [expr {$y - 5.5}]
    foreach {gap net start_row} {0 cfgroup 5 2 PZ 5 3 FB 3 4 cfgroup 5 6 PZ 5 8 cfgroup 5} {
        lassign [array_centre $gap $start_row $x $y] cx cy
        set line_x [expr {$cx + $array_pitch / 2.0}]
        rect m6 [expr {$line_x - 1.0}] $transition [expr {$line_x + 1.0}] [expr {$cy + 1.0}]
        topvia $line_x $transition
        via 4 $line_x $transition
        terminal $down $net m4 $line_x $transition
    }
    return [expr {$y + 7 * $array_pitch - ($array_pitch - 19.4)}]
}

# floorplan: trunks at the left, then from the bottom half of the physics input capacitance, the bias rows,
# the capacitor array, the resistors, the signal transistor rows and the input block, each with its own
# channel of tracks, and the other half of the physics input capacitance beside the input block. The rows on
# FC and cfgroup follow each other, so their trunks stay short.

cellname create core
load core
set trunk_area 70.0
set row_x [expr {$trunk_area + 4.0}]
set y 2.0

proc transistor_rows {rows} {
    global y
    foreach {channel names} $rows {
        set top [mos_row $names $channel [expr {$y + 1.0}]]
        set y [allocate $channel [channel_nets $channel] [expr {$top + 0.5}]]
    }
}

# capacitors in rows: top net, bottom net, side
proc capacitor_rows {rows} {
    global y row_x
    foreach {channel caps} $rows {
        set nets {}
        set height 0.0
        foreach {top_net bottom_net side} $caps {
            lappend nets $top_net $bottom_net
            set height [expr {max($height, $side + 1.2)}]
        }
        set y [allocate $channel $nets $y]
        set x $row_x
        foreach {top_net bottom_net side} $caps {
            set x [expr {[draw_cap $top_net $bottom_net $side $x [expr {$y + 3.5}] $channel] + 4.0}]
        }
        set y [expr {$y + 3.5 + $height + 4.0}]
    }
}

# the physics input capacitance, top plates on cadd
capacitor_rows {
    cadd1 {cadd AVDD 66.4 cadd AVDD 66.4 cadd AVDD 66.4}
    cadd2 {cadd AVDD 66.4 cadd AVDD 66.4 cadd AVDD 66.4}
}

transistor_rows {
    nmos_small {xrefp*2 xref xrefp*2 xrefc*4 xrefi*2 xrefiboost*3 xrefiboostswitch xsinkref*8 xncasc*4
                xbysink xbysinkdummy xoffref xoffsink xoffncasc}
    pmos_mirror {xpsink*4 xpdiode*4 xpsink*4}
}

capacitor_rows {
    caps1 {ncasc AVSS 51.6 pgate AVDD 40.0 pcasc AVDD 40.0}
    caps2 {nsink AVSS 57.7 pcin AVDD 57.7}
}

set y [allocate array {AVSS fc drv cfgroup PZ FB} $y]
set y [expr {[draw_array $row_x [expr {$y + 7.0}] array] + 4.0}]

# resistors
set y [allocate resistors_below {rftap PZ} $y]
set row_y [expr {$y + 1.0}]
set top [draw_rf_row $row_x $row_y resistors resistors_below]
set x [expr {$row_x + 30.0}]
lassign [draw_rhigh {pbias pgate pcascref pcasc} n $x $row_y resistors] x row_top
set top [expr {max($top, $row_top)}]
lassign [draw_rhigh {nsinkref nsink} none [expr {$x + 3.0}] $row_y resistors] x row_top
set top [expr {max($top, $row_top)}]
foreach {net w l count} {sinksrc 12.2 7.7 1 sinkrefsrc 1 29.2 4 ncascsrc 1 59 4} {
    lassign [draw_rppd $net $w $l $count [expr {$x + 3.0}] $row_y resistors] x row_top
    set top [expr {max($top, $row_top)}]
}
set y [allocate resistors [channel_nets resistors] [expr {$top + 0.5}]]

# signal rows, devices on FC first
transistor_rows {
    nmos_large {xcasc xfol xsink xfolsink}
    pmos_small {xrst xclamp xcfidle xrstdummy xcaddidle xpcasc*4 xpcin xpcinboost*3 xpcinboostswitch xpcascref*4
                xbysinkp xbysinkpdummy xbyload xbyloaddummy xbypcasc xbypcascdummy xoffpbias xoffpcin xoffpcasc}
    pmos_large {xlcasc xpre xcfswitch xrfswitch xcaddswitch xload}
}
set input_y $y
transistor_rows {
    input1 xin1 input2 xin2 input3 xin3 input4 xin4 input5 xin5 input6 xin6 input7 xin7 input8 xin8
    cascode1 xincasc1 cascode2 xincasc2
}
set layout_top $y

# the other half of the physics input capacitance, beside the input block, wired into the channel of
# the cadd switch's row
set block_x [expr {$row_x + [lindex [mos_width xin1] 0] + 4.0}]
set block_top [draw_cadd_block $block_x [expr {$input_y + 4.0}] 3 pmos_large]
if {$block_top > $layout_top} {
    error "the cadd block reaches [snap $block_top] um, above the input block's [snap $layout_top] um"
}

# every unit of the device list placed
foreach name [array names units] {
    set count [expr {[info exists placed($name)] ? $placed($name) : 0}]
    if {$count != $units($name)} {
        error "$name: $count units placed, $units($name) in the device list"
    }
}

# trunks: one vertical metal4 line for each net that reaches more than one channel, and each port

array set reach {}
foreach channel $channels {
    foreach entry $track_y($channel) {
        set net [lindex [split [lindex $entry 0] :] 0]
        lappend reach($net) $channel
    }
}
set trunk_nets {}
foreach net [lsort -command by_rank [lsort -unique [concat [array names reach] $ports]]] {
    if {$net in $ports || [llength [lsort -unique $reach($net)]] > 1} {
        lappend trunk_nets $net
    }
}
array set trunk_x {}
array set trunk_span {}
set x 1.0
foreach net $trunk_nets {
    set width [expr {$net in {AVDD AVSS} ? 3.0 : 0.4}]
    set space [expr {$net in $quiet_nets ? $quiet_space : 0.0}]
    set x [expr {$x + $space}]
    set trunk_x($net) [list [snap [expr {$x + $width / 2.0}]] $width]
    set x [expr {$x + $width + 0.6 + $space}]
}
if {$x > $trunk_area} {
    error "trunks need [snap $x] um, more than the $trunk_area um kept for them"
}

# tracks and stubs
foreach channel $channels {
    array unset span
    array set span {}
    if {[info exists stubs($channel)]} {
        foreach stub $stubs($channel) {
            lassign $stub net layer x y
            set track ""
            foreach entry $track_y($channel) {
                if {[lindex [split [lindex $entry 0] :] 0] eq $net} {
                    set track [lindex $entry 1]
                    break
                }
            }
            if {$track eq ""} {
                error "$net has no track in channel $channel"
            }
            if {$layer eq "m2"} {
                vwire m2 $x $y $track
                via 2 $x $track
            } else {
                vwire m4 $x $y $track
                via 3 $x $track
            }
            lappend span($net) $x
        }
    }
    foreach entry $track_y($channel) {
        lassign $entry name track width
        set net [lindex [split $name :] 0]
        set key [expr {[string match *:shield $name] ? "FB" : $net}]
        set xs {}
        if {[info exists span($key)]} {
            set xs $span($key)
        }
        if {[info exists trunk_x($net)]} {
            lassign $trunk_x($net) tx
            lappend xs $tx
            via 3 $tx $track [list 0.4 $width] [list [lindex $trunk_x($net) 1] 0.4]
            lappend trunk_span($net) $track
        }
        if {[llength $xs] == 0} {
            continue
        }
        set xs [lsort -real $xs]
        hwire m3 $track [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $width
    }
}

# trunks end at the top, where each port is labelled
set label_y [expr {$layout_top + 2.0}]
foreach net $trunk_nets {
    lassign $trunk_x($net) tx width
    set low $label_y
    if {[info exists trunk_span($net)]} {
        set low [lindex [lsort -real $trunk_span($net)] 0]
    }
    set high [expr {$net in $ports ? $label_y + 2.0 : [lindex [lsort -real $trunk_span($net)] end]}]
    vwire m4 $tx [expr {$low - 0.4}] [expr {$high + 0.4}] $width
}
set index 1
foreach net $ports {
    lassign $trunk_x($net) tx width
    box values [snap [expr {$tx - 0.15}]]um [snap [expr {$label_y + 1.0}]]um \
        [snap [expr {$tx + 0.15}]]um [snap [expr {$label_y + 2.0}]]um
    label $net c m4
    port make $index
    incr index
}

# output
select top cell
puts "core: [box values] um"
gds write [file join $build core.gds]
quit -noprompt
