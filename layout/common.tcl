# ==============================================================================
# common.tcl    placement and wiring helpers for the drawn blocks
# ==============================================================================

# ------------------------------------------------------------------------------
# Start of a block
# ------------------------------------------------------------------------------
# A cell left on disk would be loaded and drawn over a second time.

proc begin {} {
    file delete -force $::top.mag
    load $::top
    units microns
    drc off
}

# ------------------------------------------------------------------------------
# Row geometry
# ------------------------------------------------------------------------------
# Every MOS stands in one of two rows with its gate facing the channel
# between them. Metal1 tracks run along the channel at a 0.42 um pitch and
# Metal3 tracks half a pitch above them, and each terminal reaches its track
# by a Metal2 strap and a via. Heights are taken from the gate line of the
# NMOS row.

proc rows {tracks widest_nmos widest_pmos} {
    set ::gate_n  0.0
    set ::track_0 0.45
    set ::gate_p  [expr {0.48 + 0.42 * $tracks}]
    set ::vss_y   [expr {$::gate_n - 0.22 - $widest_nmos - 0.75}]
    set ::vdd_y   [expr {$::gate_p + 0.22 + $widest_pmos + 0.9}]
}

proc track_y {index {layer metal1}} {
    expr {$::track_0 + 0.42 * $index + ($layer eq "metal1" ? 0 : 0.21)}
}

# ------------------------------------------------------------------------------
# Paint
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    rect metal2 [expr {$x - 0.1}]  [expr {$y - 0.15}] [expr {$x + 0.1}]  [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.1}]  [expr {$y - 0.15}] [expr {$x + 0.1}]  [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}]  [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via2   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# Metal4 down to Metal1 or Metal2, with pads grown to the minimum area.
proc landing {x y {vias {via1 via2 via3}}} {
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    foreach layer $vias {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Metal2 to TopMetal1 over a 0.72 um square, for the capacitor plates.
proc stack {x y} {
    foreach layer {metal2 metal3 metal4 metal5} {
        rect $layer [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    }
    foreach layer {via2 via3 via4} {
        rect $layer [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
    rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The generator's own origin is put at (x, y). The snake resistor generator
# leaves Magic in internal units, so microns are set again after each call.

proc device {kind instance x y args} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    load $::top
    units microns
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $instance
}

proc rail {net} {
    expr {$net eq "vdd" || $net eq "vss"}
}

# One MOS of a row, drain on the left, fingers alternating drain and source.
# A rail terminal gets a Metal1 strap to its rail now; the others are noted
# for their tracks. A gate on a timed net has no contact of its own: its
# poly runs out into the channel to a contact on the net's Metal1 track,
# which keeps Metal2 straps off the timed nets.
proc mos {instance kind w l x gate drain source {fingers 1}} {
    set pitch [expr {$l + 0.38}]
    set poly [expr {[lsearch -exact $::timed $gate] >= 0}]
    if {[string match *pmos $kind]} {
        set row p
        set contact [expr {$::gate_p + 0.22 + $w / 2.0}]
        set sides {topc 0 botc 1}
        set shift 0.095
    } else {
        set row n
        set contact [expr {$::gate_n - 0.22 - $w / 2.0}]
        set sides {topc 1 botc 0}
        set shift -0.095
    }
    if {$poly} {
        set sides {topc 0 botc 0}
        set shift 0
    }
    set via_drain  [expr {[rail $drain] ? 0 : 100}]
    set via_source [expr {[rail $source] ? 0 : 100}]
    device $kind $instance $x [expr {$contact - $shift}] w $w l $l nf $fingers {*}$sides viagate 0 \
        viadrn $via_drain viasrc $via_source
    for {set i 0} {$i <= $fingers} {incr i} {
        set net [expr {$i % 2 ? $source : $drain}]
        terminal $net [expr {$x + ($i - $fingers / 2.0) * $pitch}] $contact $row
    }
    for {set i 0} {$i < $fingers} {incr i} {
        set middle [expr {$x + ($i + 0.5 - $fingers / 2.0) * $pitch}]
        if {$poly} {
            lappend ::polys($gate) [list $middle $row]
        } else {
            lappend ::gates($gate) [list $middle $row [expr {$l - 0.04}]]
        }
    }
}

# Next column of the rows, 0.7 um between the terminals of neighbours.
proc column {l {fingers 1}} {
    set half [expr {$fingers * ($l + 0.38) / 2.0}]
    set x [expr {$::cursor + $half}]
    set ::cursor [expr {$x + $half + 0.7}]
    return $x
}

# A gap in the rows for one Metal2 feed from outside.
proc feed {} {
    set x [expr {$::cursor - 0.1}]
    set ::cursor [expr {$x + 0.6}]
    return $x
}

proc terminal {net x y row} {
    if {[rail $net]} {
        set end [expr {$net eq "vdd" ? $::vdd_y : $::vss_y}]
        rect metal1 [expr {$x - 0.13}] [expr {min($y, $end)}] [expr {$x + 0.13}] [expr {max($y, $end)}]
    } else {
        # The generator's pad under the Via1 is short of the Metal1 area,
        # so it is grown away from the gate.
        if {$row eq "p"} {
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.305}]
        } else {
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.305}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        }
        lappend ::terminals($net) [list $x $y]
    }
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# A track joins every terminal and gate noted for its net, on Metal1 or on
# Metal3. Straps of one net closer than the Metal2 spacing are drawn as one
# wider strap with one via. Straps and tracks are at least 0.72 um long, for
# the minimum areas.

proc track {net index {layer metal1}} {
    set y [track_y $index $layer]
    set ends {}
    if {[info exists ::terminals($net)]} {
        set ends $::terminals($net)
    }
    if {[info exists ::gates($net)]} {
        foreach gate $::gates($net) {
            lassign $gate x row width
            set half [expr {$width / 2.0}]
            if {$row eq "p"} {
                rect metal1 [expr {$x - $half}] [expr {$::gate_p - 0.135}] [expr {$x + $half}] [expr {$::gate_p + 0.08}]
                rect via1   [expr {$x - 0.1}]   [expr {$::gate_p - 0.13}]  [expr {$x + 0.1}]   [expr {$::gate_p + 0.07}]
                lappend ends [list $x [expr {$::gate_p + 0.12}]]
            } else {
                rect metal1 [expr {$x - $half}] [expr {$::gate_n - 0.08}]  [expr {$x + $half}] [expr {$::gate_n + 0.135}]
                rect via1   [expr {$x - 0.1}]   [expr {$::gate_n - 0.07}]  [expr {$x + 0.1}]   [expr {$::gate_n + 0.13}]
                lappend ends [list $x [expr {$::gate_n - 0.12}]]
            }
        }
    }

    set xs {}
    if {[info exists ::polys($net)]} {
        foreach gate $::polys($net) {
            lassign $gate x row
            set edge [expr {$row eq "p" ? $::gate_p + 0.22 : $::gate_n - 0.22}]
            rect poly [expr {$x - 0.15}] [expr {min($edge, $y - 0.15)}] [expr {$x + 0.15}] [expr {max($edge, $y + 0.15)}]
            rect pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
            lappend xs $x
        }
    }

    set clusters {}
    foreach end [lsort -real -index 0 $ends] {
        if {[llength $clusters] && [lindex $end 0] - [lindex $clusters end end 0] < 0.41} {
            lset clusters end [concat [lindex $clusters end] [list $end]]
        } else {
            lappend clusters [list $end]
        }
    }

    foreach cluster $clusters {
        set cluster_xs {}
        set cluster_ys [list [expr {$y - 0.15}] [expr {$y + 0.15}]]
        foreach end $cluster {
            lappend cluster_xs [lindex $end 0]
            lappend cluster_ys [lindex $end 1]
        }
        set left  [tcl::mathfunc::min {*}$cluster_xs]
        set right [tcl::mathfunc::max {*}$cluster_xs]
        set low   [tcl::mathfunc::min {*}$cluster_ys]
        set high  [tcl::mathfunc::max {*}$cluster_ys]
        if {$high - $low < 0.72} {
            set low  [expr {($low + $high) / 2.0 - 0.36}]
            set high [expr {$low + 0.72}]
        }
        rect metal2 [expr {$left - 0.1}] $low [expr {$right + 0.1}] $high
        if {$layer eq "metal1"} {
            via1 $left $y
        } else {
            via2 $left $y
        }
        lappend xs $left $right
    }

    set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set half [expr {$layer eq "metal1" ? 0.11 : 0.1}]
    if {$right - $left < 0.72} {
        set middle [expr {($left + $right) / 2.0}]
        set left  [expr {$middle - 0.36}]
        set right [expr {$middle + 0.36}]
    }
    rect $layer $left [expr {$y - $half}] $right [expr {$y + $half}]
    return [list $left $right]
}

# ------------------------------------------------------------------------------
# Rails and ties
# ------------------------------------------------------------------------------
# Each rail lies over a continuous tap strip: substrate under VSS, n-well
# under VDD. The n-well covers the PMOS row and the tap.

proc rails {left right} {
    rect metal1 $left [expr {$::vss_y - 0.25}] $right [expr {$::vss_y + 0.25}]
    rect hvpsd  [expr {$left + 0.2}]  [expr {$::vss_y - 0.15}] [expr {$right - 0.2}]  [expr {$::vss_y + 0.15}]
    rect hvpsc  [expr {$left + 0.27}] [expr {$::vss_y - 0.08}] [expr {$right - 0.27}] [expr {$::vss_y + 0.08}]

    rect metal1 $left [expr {$::vdd_y - 0.25}] $right [expr {$::vdd_y + 0.25}]
    rect nwell  [expr {$left - 0.5}]  [expr {$::gate_p - 0.4}]  [expr {$right + 0.5}]  [expr {$::vdd_y + 0.8}]
    rect hvnsd  [expr {$left + 0.2}]  [expr {$::vdd_y - 0.15}] [expr {$right - 0.2}]  [expr {$::vdd_y + 0.15}]
    rect hvnsc  [expr {$left + 0.27}] [expr {$::vdd_y - 0.08}] [expr {$right - 0.27}] [expr {$::vdd_y + 0.08}]
}

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock, and without it neither the kit's deck
# nor Magic's GDS reader sees a resistor, so extblock.py adds it.

proc finish {} {
    select top cell
    drc on
    drc check
    drc catchup
    puts "MAGIC_DRC [drc list count total]"
    foreach {rule boxes} [drc listall why] { puts "  $rule $boxes" }
    writeall force
    gds write $::top.gds
    exec $::env(PYTHON_EXE) [file join $::here extblock.py] $::top.gds
    quit -noprompt
}
