# ==============================================================================
# replica_column.tcl    layout of the replica column
# ==============================================================================

set top  replica_column
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
begin

rows 6 1.0 2.0
set timed {r1a r1b r0a r0b}
set cursor 1.0

# A gate or a terminal that sits on a rail across the channel takes a tie
# net of its own. The tie's track reaches its rail by a Metal2 strap in a
# gap of the rows.
proc tie {net rail} {
    set x [feed]
    set y [expr {$rail eq "vdd" ? $::vdd_y : $::vss_y}]
    via1 $x $y
    lappend ::terminals($net) [list $x $y]
}

# A dummy drain is a cell's M1 with the bitline on its middle diffusion.
# Its gate contacts face the VSS rail, and one Metal1 block ties them and
# the outer diffusions to it, so no gate strap runs beside the bitline.
proc dummy_drain {instance x bitline} {
    set contact [expr {$::gate_n - 0.72}]
    device sg13_hv_nmos $instance $x [expr {$contact - 0.095}] w 1.0 l 0.6 nf 2 topc 0 botc 1 \
        viagate 0 viadrn 0 viasrc 100
    rect metal1 [expr {$x - 1.11}] $::vss_y [expr {$x + 1.11}] [expr {$::gate_n - 1.36}]
    terminal vss      [expr {$x - 0.98}] $contact n
    terminal $bitline $x                 $contact n
    terminal vss      [expr {$x + 0.98}] $contact n
}

# ------------------------------------------------------------------------------
# rbl1 dummy drains
# ------------------------------------------------------------------------------

set feed_plate [feed]
set cursor [expr {$cursor + 0.3}]
for {set index 0} {$index < 15} {incr index} {
    if {$index == 7} {
        set feed_rbl1 [feed]
    }
    set x [column 0.6 2]
    dummy_drain xb1d$index $x rbl1
}

# ------------------------------------------------------------------------------
# Enable gate and its loads
# ------------------------------------------------------------------------------
# The replica word-line driver copies the decoder at half width. Its enable
# gate and the row NAND2 loads on whi stand left of R1, and the NAND2 and
# the driver right of it, so that rwwl spans only the two cells' gates and
# the dummy pairs.

set x [column 0.6]
mos xwen1  sg13_hv_nmos 1.0  0.6 $x wlenb    whi      vss
mos xwep1  sg13_hv_pmos 2.0  0.5 $x wlenb    whi      np
set x [column 0.6]
mos xwen2  sg13_hv_nmos 0.3  0.6 $x vss_tie  whi      vss
mos xwep2  sg13_hv_pmos 2.0  0.5 $x vss_tie  vdd      np
tie vss_tie vss
set feed_whi [feed]
foreach index {1 2 3} {
    set x [column 0.6]
    mos xwl$index    sg13_hv_nmos 0.75 0.6 $x whi vss vss
    mos xwl${index}p sg13_hv_pmos 1.25 0.5 $x whi vdd vdd
}

# ------------------------------------------------------------------------------
# R1
# ------------------------------------------------------------------------------
# Drawn as a data cell: the read tap with its enables off, INV2, INV1, M2
# over the clear device, and M1 with rbl1 on its middle diffusion.

tie vss_tie1 vss
tie vdd_tie1 vdd
set x [column 0.6]
mos xr1mnr sg13_hv_nmos 1.0 0.6 $x vss_tie1 nr1      vss
mos xr1mpr sg13_hv_pmos 1.2 0.5 $x vdd_tie1 vss_tie1 pr1
set x [column 0.6]
mos xr1mnd sg13_hv_nmos 1.0 0.6 $x r1b      vss      nr1
mos xr1mpd sg13_hv_pmos 2.0 0.5 $x r1b      pr1      vdd
set feed_r1q [feed]
set x [column 0.6]
mos xr1mn2 sg13_hv_nmos 0.6 0.6 $x r1b      vss      r1q
mos xr1mp2 sg13_hv_pmos 1.2 0.5 $x r1b      vdd      r1q
set x [column 0.6]
mos xr1mn1 sg13_hv_nmos 0.3 0.6 $x r1a      vss      r1b
mos xr1mp1 sg13_hv_pmos 0.3 0.5 $x r1a      vdd      r1b
set x [column 0.6]
mos xclr1  sg13_hv_nmos 0.6 0.6 $x clear    vss      r1a
mos xr1m2  sg13_hv_pmos 0.3 0.5 $x rwwl     r1q      r1a
set x [column 0.6 2]
mos xr1m1  sg13_hv_nmos 1.0 0.6 $x rwwl     r1a      rbl1 2

# ------------------------------------------------------------------------------
# Row NAND2 and driver
# ------------------------------------------------------------------------------

set x [column 0.6]
mos xwn1   sg13_hv_nmos 0.75 0.6 $x whi      wg       w1
mos xwp1   sg13_hv_pmos 1.25 0.5 $x whi      wg       vdd
set x [column 0.6]
mos xwn2   sg13_hv_nmos 0.75 0.6 $x vdd_tie  w1       vss
mos xwp2   sg13_hv_pmos 0.3  0.5 $x vdd_tie  vdd      wg
tie vdd_tie vdd
set x [column 0.6 2]
mos xwdn   sg13_hv_nmos 0.75 0.6 $x wg       rwwl     vss  2
set x [column 0.5 2]
mos xwdp   sg13_hv_pmos 2.0  0.5 $x wg       rwwl     vdd  2

# ------------------------------------------------------------------------------
# Dummy gate pairs
# ------------------------------------------------------------------------------

set feed_rwwl [feed]
for {set index 0} {$index < 7} {incr index} {
    set x [column 0.6 2]
    mos xd${index}m1 sg13_hv_nmos 1.0 0.6 $x rwwl vss vss 2
    mos xd${index}m2 sg13_hv_pmos 0.3 0.5 $x rwwl vdd vdd
}

# ------------------------------------------------------------------------------
# R0
# ------------------------------------------------------------------------------
# The mirror image of R1. The clear device sits under M2 and pulls node b.

set x [column 0.6 2]
mos xr0m1  sg13_hv_nmos 1.0 0.6 $x rwwl     r0a      rbl0 2
set x [column 0.6]
mos xclr0  sg13_hv_nmos 0.6 0.6 $x clear    vss      r0b
mos xr0m2  sg13_hv_pmos 0.3 0.5 $x rwwl     r0a      r0q
set x [column 0.6]
mos xr0mn1 sg13_hv_nmos 0.3 0.6 $x r0a      r0b      vss
mos xr0mp1 sg13_hv_pmos 0.3 0.5 $x r0a      r0b      vdd
set x [column 0.6]
mos xr0mn2 sg13_hv_nmos 0.6 0.6 $x r0b      r0q      vss
mos xr0mp2 sg13_hv_pmos 1.2 0.5 $x r0b      r0q      vdd
set feed_r0q [feed]
set x [column 0.6]
mos xr0mnd sg13_hv_nmos 1.0 0.6 $x r0b      nr0      vss
mos xr0mpd sg13_hv_pmos 2.0 0.5 $x r0b      vdd      pr0
set x [column 0.6]
mos xr0mnr sg13_hv_nmos 1.0 0.6 $x vss_tie0 vss      nr0
mos xr0mpr sg13_hv_pmos 1.2 0.5 $x vdd_tie0 pr0      vss_tie0
tie vss_tie0 vss
tie vdd_tie0 vdd

# ------------------------------------------------------------------------------
# rbl0 dummy drains
# ------------------------------------------------------------------------------

for {set index 0} {$index < 15} {incr index} {
    if {$index == 8} {
        set feed_rbl0 [feed]
    }
    set x [column 0.6 2]
    dummy_drain xb0d$index $x rbl0
}

load $top

# ------------------------------------------------------------------------------
# Copied loads
# ------------------------------------------------------------------------------
# The MIM units stand in one row above the VDD rail on a common VSS plate.
# Each net's units share one TopMetal1 strip, which comes down to a stack
# under its first unit, straight over the net's feed.

set stack_y [expr {$vdd_y + 1.6}]
set cap_y   [expr {$stack_y + 3.2}]
set free    [expr {$feed_plate + 3.0}]

proc loads {net feed sizes} {
    global stack_y cap_y free
    set half [expr {[lindex $sizes 0] == 3.6 ? 1.6 : 0.82}]
    if {$feed < $free + $half} {
        error "the units of $net would overlap the ones before them"
    }
    set x $feed
    set index 0
    set previous 0
    foreach size $sizes {
        if {$index > 0} {
            set x [expr {$x + ($size == 3.6 || $previous == 3.6 ? 4.0 : 3.3)}]
        }
        set half [expr {$size == 3.6 ? 1.6 : 0.82}]
        device cap_cmim x$net$index $x $cap_y w $size l $size
        rect metal6 [expr {$x - $half}] [expr {$cap_y - $half}] [expr {$x + $half}] [expr {$cap_y + $half}]
        set previous $size
        incr index
    }
    load $::top
    rect metal6 $feed [expr {$cap_y - 0.82}] $x [expr {$cap_y + 0.82}]
    rect metal6 [expr {$feed - 0.82}] $stack_y [expr {$feed + 0.82}] $cap_y
    stack $feed $stack_y
    lappend ::terminals($net) [list $feed $stack_y]
    set free [expr {$x + $half + 1.64}]
}

loads rbl1 $feed_rbl1 {1.8}
loads r1q  $feed_r1q  {3.6 1.8 1.8}
loads r0q  $feed_r0q  {3.6 1.8 1.8}
loads rbl0 $feed_rbl0 {1.8}

# VSS plate, reached from the VSS rail on Metal4 at the left end. Via4
# stays 0.81 um from every MIM (MIM.i).
set x $feed_plate
rect metal5 [expr {$x - 0.36}] [expr {$cap_y - 2.4}] [expr {$free + 0.8}] [expr {$cap_y + 2.4}]
rect metal4 [expr {$x - 0.36}] [expr {$cap_y - 0.36}] [expr {$x + 0.36}] [expr {$cap_y + 0.36}]
rect via4   [expr {$x - 0.21}] [expr {$cap_y - 0.21}] [expr {$x + 0.21}] [expr {$cap_y + 0.21}]
rect metal4 [expr {$x - 0.1}] $vss_y [expr {$x + 0.1}] $cap_y
landing $x $vss_y

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# The cell nodes a and b reach their gates on poly. Where a PMOS strap or
# gate shares its column with another net's NMOS strap or gate, its track
# lies at least three levels (0.63 um) above: rwwl over clear, the PMOS
# ties over the NMOS ties and over nr, and r0q over r0b.

foreach {net index} {
    rbl1     0   rbl0     0
    wlenb    1   r1a      1   r0b      1
    rwwl     2
    r1b      3   wg       3   r0a      3
    pr1      4   pr0      4
    vdd_tie1 5   vdd_tie  5   vdd_tie0 5
} {
    set extent($net) [track $net $index]
    set level($net) [list $index metal1]
}

foreach {net index} {
    clear    0
    np       1   nr1      1   w1       1   nr0      1
    vss_tie  2   r1q      2   r0q      2
    vss_tie1 3   vss_tie0 3
    whi      4
} {
    set extent($net) [track $net $index metal3]
    set level($net) [list $index metal3]
}

rails 0.4 [expr {$cursor - 0.3}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net {wlenb rbl1 rbl0 clear r1q r1b r0q r0b rwwl} {
    lassign $level($net) index layer
    set left [lindex $extent($net) 0]
    set y [track_y $index $layer]
    pin $net $layer $left [expr {$y - 0.1}] [expr {$left + 0.2}] [expr {$y + 0.1}]
}
pin vdd metal1 0.4 [expr {$vdd_y - 0.25}] 0.8 [expr {$vdd_y + 0.25}]
pin vss metal1 0.4 [expr {$vss_y - 0.25}] 0.8 [expr {$vss_y + 0.25}]

finish
