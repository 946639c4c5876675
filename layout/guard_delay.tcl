# ==============================================================================
# guard_delay.tcl    layout of the starved guard delay
# ==============================================================================

set top  guard_delay
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
begin

rows 6 1.0 1.0
set timed {run done x vbn delayed endb}
set cursor 1.0

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------
# The diode is 0.3 of a foot finger wide, and it and the eight foot
# fingers face the same way.

set x [column 0.6]
mos xinvrunp sg13_hv_pmos 0.5 0.5 $x run  runb  vdd
mos xinvrunn sg13_hv_nmos 0.3 0.6 $x run  runb  vss
set feed_rmidt [feed]
set x [column 0.6]
mos xenable  sg13_hv_nmos 1.0 0.6 $x run  rmidt rmidb
set feed_rmidb [feed]
set x [column 0.6]
mos xbiasoff sg13_hv_nmos 0.3 0.6 $x runb vss   vbn
set feed_vbn [feed]
set x [column 1.0]
mos xdiode   sg13_hv_nmos 0.3 1.0 $x vbn  vbn   vss
set x [column 1.0 8]
mos xfoot    sg13_hv_nmos 1.0 1.0 $x vbn  s     vss 8

# ------------------------------------------------------------------------------
# Starved stage and code switches
# ------------------------------------------------------------------------------
# The stage, the three transmission gates and the inverter on x stand side
# by side, so x stays short.

set x [column 0.6]
mos xpulldone sg13_hv_pmos 0.5 0.5 $x done x    vdd
mos xstackd   sg13_hv_nmos 0.8 0.6 $x done x    s
set x [column 0.6]
mos xpullwlen sg13_hv_pmos 1.0 0.5 $x wlen vdd  x
mos xfootoff  sg13_hv_nmos 0.3 0.6 $x runb vss  s
foreach {bit wn wp} {0 0.3 0.3 1 0.5 0.5 2 1.0 1.0} {
    set x [column 0.6]
    mos xsw${bit}p sg13_hv_pmos $wp 0.5 $x dlyb$bit x c$bit
    mos xsw${bit}n sg13_hv_nmos $wn 0.6 $x dly$bit  x c$bit
}
set x [column 0.6]
mos xdlyp  sg13_hv_pmos 1.0 0.5 $x x       delayed vdd
mos xdlyn  sg13_hv_nmos 0.3 0.6 $x x       delayed vss

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set x [column 0.6]
mos xendp1 sg13_hv_pmos 0.5 0.5 $x delayed endb    vdd
mos xendn1 sg13_hv_nmos 0.6 0.6 $x delayed endb    e1
set x [column 0.6]
mos xendp2 sg13_hv_pmos 0.5 0.5 $x wlen    vdd     endb
mos xendn2 sg13_hv_nmos 0.6 0.6 $x wlen    e1      vss
set x [column 0.6]
mos xoutp  sg13_hv_pmos 1.0 0.5 $x endb    wl_end  vdd
mos xoutn  sg13_hv_nmos 0.5 0.6 $x endb    wl_end  vss

# ------------------------------------------------------------------------------
# Code inverters and capacitor ties
# ------------------------------------------------------------------------------

foreach bit {0 1 2} {
    set x [column 0.6]
    mos xdlyb${bit}p sg13_hv_pmos 0.5 0.5 $x dly$bit  dlyb$bit vdd
    mos xdlyb${bit}n sg13_hv_nmos 0.3 0.6 $x dly$bit  dlyb$bit vss
    set x [column 0.6]
    mos xtie$bit     sg13_hv_nmos 0.3 0.6 $x dlyb$bit c$bit    vss
    set feed_c$bit [feed]
}

load $top

# ------------------------------------------------------------------------------
# Bias string
# ------------------------------------------------------------------------------
# Two arrays of straight rppd bars below the VSS rail: xrbot is 10 bars of
# 17.5 um and xrtop 20 bars of 17 um, each with a dummy bar at both ends.
# Links join the bars in series alternately at top and bottom, so both ends
# of each string are at the top. The VDD end of xrtop is its rightmost bar,
# clear of the jogs of the other ends, and the array is placed so that its
# Metal4 rises between the feeds of c0 and c1.

set pitch   0.98
set top_ring [expr {$vss_y - 2.6}]

proc bar_x {array index} {
    lassign $::arrays($array) x count
    expr {$x + ($index - ($count - 1) / 2.0) * $::pitch}
}

proc head_y {array end} {
    lassign $::arrays($array) x count length y
    expr {$y + ($end eq "top" ? 1 : -1) * ($length / 2.0 + 0.28)}
}

proc link {array first end} {
    set y [head_y $array $end]
    rect metal2 [expr {[bar_x $array $first] - 0.18}] [expr {$y - 0.185}] \
        [expr {[bar_x $array [expr {$first + 1}]] + 0.18}] [expr {$y + 0.185}]
}

# Each dummy head is tied to the guard ring, whose side runs 0.81 um out.
proc dummy {array index side} {
    set x [bar_x $array $index]
    set ring [expr {$x + $side * 0.81}]
    foreach end {top bottom} {
        set y [head_y $array $end]
        rect metal1 [expr {min($x, $ring)}] [expr {$y - 0.1}] [expr {max($x, $ring)}] [expr {$y + 0.1}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    }
}

# An end from outside the rows reaches its feed by Metal2 to a Metal3 jog.
proc riser {net x y level} {
    set feed [set ::feed_$net]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $level - 0.15)}] [expr {$x + 0.1}] [expr {max($y, $level + 0.15)}]
    via2 $x $level
    via2 $feed $level
    rect metal3 [expr {min($x, $feed) - 0.15}] [expr {$level - 0.1}] [expr {max($x, $feed) + 0.15}] [expr {$level + 0.1}]
    lappend ::terminals($net) [list $feed $level]
}

foreach {array count length x} [list \
        rbot 12 17.5  6.85 \
        rtop 22 17.0 31.41] {
    set y [expr {$top_ring - $length / 2.0 - 1.14}]
    set arrays($array) [list $x $count $length $y]
    device rppd x$array $x $y w 0.5 l $length nx $count snake 0 bar 0
    dummy $array 0 -1
    dummy $array [expr {$count - 1}] 1
    for {set index 1} {$index < $count - 2} {incr index} {
        link $array $index [expr {$index % 2 ? "bottom" : "top"}]
    }
    # guard ring to the VSS rail
    set half [expr {($count - 1) / 2.0 * $pitch + 0.96}]
    foreach side {-1 1} {
        set edge [expr {$x + $side * $half}]
        rect metal1 [expr {min($edge, $edge - $side * 0.5)}] [expr {$top_ring - 0.3}] \
            [expr {max($edge, $edge - $side * 0.5)}] $vss_y
    }
}
load $top

riser rmidt [bar_x rtop 1]  [head_y rtop top] [expr {$vss_y - 1.0}]
riser rmidb [bar_x rbot 1]  [head_y rbot top] [expr {$vss_y - 1.6}]
riser vbn   [bar_x rbot 10] [head_y rbot top] [expr {$vss_y - 1.6}]

# VDD end of xrtop on Metal4 up to the VDD rail
set x [bar_x rtop 20]
rect metal2 [expr {$x - 0.1}] [head_y rtop top] [expr {$x + 0.1}] [expr {$vss_y - 2.2}]
landing $x [expr {$vss_y - 2.2}] {via2 via3}
rect metal4 [expr {$x - 0.1}] [expr {$vss_y - 2.2}] [expr {$x + 0.1}] $vdd_y
landing $x $vdd_y

# ------------------------------------------------------------------------------
# Code capacitors
# ------------------------------------------------------------------------------
# Seven equal 1.8 um MIM units in a row above the VDD rail: one for c0, two
# for c1, four for c2. Each group's TopMetal1 comes down to a stack under
# its first unit, and a jog takes it to its feed. The bottom plates are
# joined into one VSS plate, which reaches the VSS rail on Metal4 across
# the rows.

set stack_y [expr {$vdd_y + 2.6}]
set cap_y   [expr {$stack_y + 2.3}]
set first   [expr {($feed_c0 + $feed_c2) / 2.0 - 10.9}]
set index 0
foreach {instance net} {xcap0a c0 xcap1a c1 xcap1b c1 xcap2a c2 xcap2b c2 xcap2c c2 xcap2d c2} {
    set x [expr {$first + 3.3 * $index}]
    device cap_cmim $instance $x $cap_y w 1.8 l 1.8
    lappend units($net) $x
    incr index
}
load $top
foreach net {c0 c1 c2} height {0.8 1.3 1.8} {
    set left  [lindex $units($net) 0]
    set right [lindex $units($net) end]
    rect metal6 [expr {$left - 0.82}] [expr {$cap_y - 0.82}] [expr {$right + 0.82}] [expr {$cap_y + 0.82}]
    rect metal6 [expr {$left - 0.82}] $stack_y [expr {$left + 0.82}] $cap_y
    stack $left $stack_y
    riser $net $left $stack_y [expr {$vdd_y + $height}]
}

set plate_left  [expr {$first - 1.5}]
set plate_right [expr {$first + 3.3 * 6 + 1.5}]
rect metal5 $plate_left [expr {$cap_y - 1.5}] $plate_right [expr {$cap_y + 1.5}]
set x [expr {$plate_left - 0.9}]
foreach layer {metal4 metal5} {
    rect $layer [expr {$x - 0.36}] [expr {$cap_y - 0.36}] [expr {$x + 0.36}] [expr {$cap_y + 0.36}]
}
rect metal5 $x [expr {$cap_y - 0.36}] $plate_left [expr {$cap_y + 0.36}]
rect via4 [expr {$x - 0.21}] [expr {$cap_y - 0.21}] [expr {$x + 0.21}] [expr {$cap_y + 0.21}]
rect metal4 [expr {$x - 0.1}] $vss_y [expr {$x + 0.1}] $cap_y
landing $x $vss_y

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# The timed nets of the bias and the stage take Metal1 tracks and reach
# their gates on poly, and most of the others take Metal3 between them. A
# PMOS strap or gate that shares its column with another net's NMOS strap
# or gate takes a track two or more above it: dlyb over dly, wlen over
# runb and x over s.

foreach {net index} {
    rmidt   0   rmidb   0   vbn     0   done    0   delayed 0   e1      0
    c1      1
    run     2   dlyb1   2
    s       3   dlyb0   3
    dlyb2   4
    x       5   endb    5
} {
    set extent($net) [track $net $index]
    set level($net) [list $index metal1]
}

foreach {net index} {
    runb    0   dly1    0
    dly0    1
    dly2    2
    wlen    3   wl_end  3
    c0      4
    c2      5
} {
    set extent($net) [track $net $index metal3]
    set level($net) [list $index metal3]
}

rails 0.4 [expr {$cursor - 0.3}]

# The kit's GDS rules grow ThickGateOx around each device and round it to the
# grid, which left a 0.55 um wide step of 5 nm on the NMOS row's edge
# (TGO.f, width at least 0.86 um). One drawn ThickGateOx rectangle over the
# NMOS row and the VSS tap strip, whose 0.27 um margin the rules keep, evens
# that edge 0.02 um above its highest rounded part. The hint is read in the
# units in force, microns.
property MASKHINTS_THKOX [list [expr {0.4 + 0.2 - 0.27}] [expr {$vss_y - 0.15 - 0.28}] \
    [expr {$cursor - 0.3 - 0.2 + 0.27}] [expr {$gate_n + 0.07}]]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {done wlen run dly0 dly1 dly2 wl_end} {
    lassign $level($net) index layer
    set left [lindex $extent($net) 0]
    set y [track_y $index $layer]
    pin $net $layer $left [expr {$y - 0.1}] [expr {$left + 0.2}] [expr {$y + 0.1}]
}
pin vdd metal1 0.4 [expr {$vdd_y - 0.25}] 0.8 [expr {$vdd_y + 0.25}]
pin vss metal1 0.4 [expr {$vss_y - 0.25}] 0.8 [expr {$vss_y + 0.25}]

finish
