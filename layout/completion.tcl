# ==============================================================================
# completion.tcl    layout of the replica completion detector
# ==============================================================================

set top  completion
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
begin

rows 5 0.8 2.0
set timed {r1q r1b r0q r0b r1qh r1qf r1bl r1bf r0ql r0qf r0bh r0bf highb done dn1 dn2 hg1 hg2}

set cursor 1.0

# ------------------------------------------------------------------------------
# R1 flip detectors and buffers
# ------------------------------------------------------------------------------
# The flip detectors of R1 and R0 stand on either side of the gates that
# combine them, so the timed nets from the buffers stay short.

set x [column 1.0]
mos xlr1bp sg13_hv_pmos 0.5 1.0 $x r1b    vdd    r1bl
mos xlr1bn sg13_hv_nmos 0.8 0.6 $x r1b    vss    r1bl
set x [column 1.0]
mos xbr1bp sg13_hv_pmos 0.3 1.0 $x r1bl   r1bf   vdd
mos xbr1bn sg13_hv_nmos 0.6 0.6 $x r1bl   r1bf   vss
set x [column 1.0]
mos xlr1qp sg13_hv_pmos 0.3 1.0 $x r1q    r1ql   vdd
mos xlr1qn sg13_hv_nmos 0.3 0.6 $x r1q    r1ql   vss
set x [column 2.0]
mos xhr1qp sg13_hv_pmos 1.5 0.5 $x r1q    vdd    r1qh
mos xhr1qn sg13_hv_nmos 0.3 2.0 $x r1q    vss    r1qh
set x [column 1.0]
mos xbr1qp sg13_hv_pmos 0.6 0.5 $x r1qh   vdd    r1qf
mos xbr1qn sg13_hv_nmos 0.3 1.0 $x r1qh   vss    r1qf

# ------------------------------------------------------------------------------
# done = armed AND flipped
# ------------------------------------------------------------------------------
# Each stack stands in adjacent columns, so its inner nodes stay short.

set x [column 0.6]
mos xhighp3 sg13_hv_pmos 0.3 0.5 $x r0bf   highb  vdd
mos xhighn3 sg13_hv_nmos 0.6 0.6 $x r0bf   vss    hg2
set x [column 0.6]
mos xhighp2 sg13_hv_pmos 0.3 0.5 $x r1qf   vdd    highb
mos xhighn2 sg13_hv_nmos 0.6 0.6 $x r1qf   hg2    hg1
set x [column 0.6]
mos xhighp1 sg13_hv_pmos 0.3 0.5 $x armed  highb  vdd
mos xhighn1 sg13_hv_nmos 0.6 0.6 $x armed  hg1    highb
set x [column 0.6]
mos xdonep1 sg13_hv_pmos 2.0 0.5 $x highb  done   dn1
mos xdonen1 sg13_hv_nmos 0.3 0.6 $x highb  done   vss
set x [column 0.6]
mos xdonep2 sg13_hv_pmos 2.0 0.5 $x r1bf   dn1    dn2
mos xdonen2 sg13_hv_nmos 0.3 0.6 $x r1bf   vss    done
set x [column 0.6]
mos xdonep3 sg13_hv_pmos 2.0 0.5 $x r0qf   dn2    vdd
mos xdonen3 sg13_hv_nmos 0.3 0.6 $x r0qf   done   vss

# ------------------------------------------------------------------------------
# R0 flip detectors and buffers, cleared detectors
# ------------------------------------------------------------------------------

set x [column 1.0]
mos xbr0qp sg13_hv_pmos 0.3 1.0 $x r0ql   r0qf   vdd
mos xbr0qn sg13_hv_nmos 0.6 0.6 $x r0ql   r0qf   vss
set x [column 1.0]
mos xlr0qp sg13_hv_pmos 0.5 1.0 $x r0q    r0ql   vdd
mos xlr0qn sg13_hv_nmos 0.8 0.6 $x r0q    r0ql   vss
set x [column 1.0]
mos xhr0qp sg13_hv_pmos 0.5 0.5 $x r0q    vdd    r0qh
mos xhr0qn sg13_hv_nmos 0.3 1.0 $x r0q    vss    r0qh
set x [column 1.0]
mos xbr0bp sg13_hv_pmos 0.6 0.5 $x r0bh   vdd    r0bf
mos xbr0bn sg13_hv_nmos 0.3 1.0 $x r0bh   vss    r0bf
set x [column 2.0]
mos xhr0bp sg13_hv_pmos 1.5 0.5 $x r0b    r0bh   vdd
mos xhr0bn sg13_hv_nmos 0.3 2.0 $x r0b    r0bh   vss
set x [column 0.6]
mos xr0qhp sg13_hv_pmos 0.5 0.5 $x r0qh   r0qhb  vdd
mos xr0qhn sg13_hv_nmos 0.3 0.6 $x r0qh   r0qhb  vss

# ------------------------------------------------------------------------------
# Armed latch
# ------------------------------------------------------------------------------

set x [column 0.6]
mos xsetp1 sg13_hv_pmos 0.3 0.5 $x wlen   setb   vdd
mos xsetn1 sg13_hv_nmos 0.6 0.6 $x wlen   setb   st1
set x [column 0.6]
mos xsetp2 sg13_hv_pmos 0.3 0.5 $x r1ql   vdd    setb
mos xsetn2 sg13_hv_nmos 0.6 0.6 $x r1ql   st1    st2
set x [column 0.6]
mos xsetp3 sg13_hv_pmos 0.3 0.5 $x r0qhb  setb   vdd
mos xsetn3 sg13_hv_nmos 0.6 0.6 $x r0qhb  st2    vss
set x [column 0.6]
mos xarmp1 sg13_hv_pmos 0.5 0.5 $x setb   armed  vdd
mos xarmn1 sg13_hv_nmos 0.6 0.6 $x setb   armed  ar1
set x [column 0.6]
mos xarmp2 sg13_hv_pmos 0.5 0.5 $x armedb vdd    armed
mos xarmn2 sg13_hv_nmos 0.6 0.6 $x armedb ar1    vss
set x [column 0.6]
mos xarbp1 sg13_hv_pmos 0.5 0.5 $x wlen   armedb vdd
mos xarbn1 sg13_hv_nmos 0.6 0.6 $x wlen   armedb ab1
set x [column 0.6]
mos xarbp2 sg13_hv_pmos 0.5 0.5 $x armed  vdd    armedb
mos xarbn2 sg13_hv_nmos 0.6 0.6 $x armed  ab1    vss

load $top

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# The timed nets, from the replica nodes to done, take Metal1 tracks and
# reach their gates on poly, and most of the others take Metal3 between
# them. A PMOS strap that shares its column with another net's NMOS strap
# takes a track two or more above it: highb over hg1, dn2 over done, setb
# over st2.

foreach {net index} {
    r1b     0   r1qf    0   hg1     0   done    0   r0ql    0   r0b     0   st1     0
    r1bf    1   r0q     1   st2     1
    r1bl    2   hg2     2   dn1     2   r0qf    2   r0bh    2
    r1q     3   highb   3   dn2     3
    r1qh    4   r0bf    4
} {
    set extent($net) [track $net $index]
    set level($net) [list $index metal1]
}

foreach {net index} {
    r0qhb   0   ar1     0   ab1     0
    r1ql    1   armedb  1
    r0qh    2   wlen    2
    armed   3
    setb    4
} {
    set extent($net) [track $net $index metal3]
    set level($net) [list $index metal3]
}

rails 0.4 [expr {$cursor - 0.3}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {wlen r1q r1b r0q r0b done} {
    lassign $level($net) index layer
    set left [lindex $extent($net) 0]
    set y [track_y $index $layer]
    pin $net $layer $left [expr {$y - 0.1}] [expr {$left + 0.2}] [expr {$y + 0.1}]
}
pin vdd metal1 0.4 [expr {$vdd_y - 0.25}] 0.8 [expr {$vdd_y + 0.25}]
pin vss metal1 0.4 [expr {$vss_y - 0.25}] 0.8 [expr {$vss_y + 0.25}]

finish
