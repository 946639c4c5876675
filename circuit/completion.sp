* ==============================================================================
* completion.sp    replica completion detector with armed latch
* ==============================================================================

.subckt completion wlen r1q r1b r0q r0b done vdd vss

* ------------------------------------------------------------------------------
* Flip detectors
* ------------------------------------------------------------------------------
* High detectors pit a strong PMOS against a long NMOS and trip near
* VDD - |Vtp|, the highest a static gate reaches. Low detectors are the
* mirror image and trip near Vtn. Their input load slows the replica a
* little, which is the safe direction.

* r1q above the high trip (R1 written), r1qh low
xhr1qp r1qh r1q vdd vdd sg13_hv_pmos w=1.5u l=0.5u  $ strong pull-up, high trip
xhr1qn r1qh r1q vss vss sg13_hv_nmos w=0.3u l=2u    $ weak pull-down, high trip

* r0b above the high trip (R0 written), r0bh low
xhr0bp r0bh r0b vdd vdd sg13_hv_pmos w=1.5u l=0.5u  $ strong pull-up, high trip
xhr0bn r0bh r0b vss vss sg13_hv_nmos w=0.3u l=2u    $ weak pull-down, high trip

* r1b below the low trip (R1 written), r1bl high
xlr1bn r1bl r1b vss vss sg13_hv_nmos w=0.8u l=0.6u  $ strong pull-down, low trip
xlr1bp r1bl r1b vdd vdd sg13_hv_pmos w=0.5u l=1u    $ weaker pull-up, low trip, quick with wiring

* r0q below the low trip (R0 written), r0ql high
xlr0qn r0ql r0q vss vss sg13_hv_nmos w=0.8u l=0.6u  $ strong pull-down, low trip
xlr0qp r0ql r0q vdd vdd sg13_hv_pmos w=0.5u l=1u    $ weaker pull-up, low trip, quick with wiring

* ------------------------------------------------------------------------------
* Detector buffers
* ------------------------------------------------------------------------------
* Each buffer is skewed towards the detector's slow edge and loads it with
* one small gate, so the NAND3 and NOR3 below see sharp edges.

xbr1qp r1qf r1qh vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ high trip, catches the slow fall early
xbr1qn r1qf r1qh vss vss sg13_hv_nmos w=0.3u l=1u    $ weak, little crowbar current
xbr0bp r0bf r0bh vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ high trip, catches the slow fall early
xbr0bn r0bf r0bh vss vss sg13_hv_nmos w=0.3u l=1u    $ weak, little crowbar current
xbr1bp r1bf r1bl vdd vdd sg13_hv_pmos w=0.3u l=1u    $ weak, little crowbar current
xbr1bn r1bf r1bl vss vss sg13_hv_nmos w=0.6u l=0.6u  $ low trip, catches the slow rise early
xbr0qp r0qf r0ql vdd vdd sg13_hv_pmos w=0.3u l=1u    $ weak, little crowbar current
xbr0qn r0qf r0ql vss vss sg13_hv_nmos w=0.6u l=0.6u  $ low trip, catches the slow rise early

* ------------------------------------------------------------------------------
* Cleared detectors
* ------------------------------------------------------------------------------
* Small and skewed the same way. They are read only as WLEN rises, long
* after the clear has settled.

xlr1qn r1ql  r1q  vss vss sg13_hv_nmos w=0.3u l=0.6u  $ low trip, R1 q near VSS
xlr1qp r1ql  r1q  vdd vdd sg13_hv_pmos w=0.3u l=1u    $ weak pull-up, small load on r1q
xhr0qp r0qh  r0q  vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ high trip, R0 q near VDD
xhr0qn r0qh  r0q  vss vss sg13_hv_nmos w=0.3u l=1u    $ weak pull-down, small load on r0q
xr0qhp r0qhb r0qh vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ polarity for the set gate
xr0qhn r0qhb r0qh vss vss sg13_hv_nmos w=0.3u l=0.6u  $ polarity for the set gate

* ------------------------------------------------------------------------------
* Armed latch
* ------------------------------------------------------------------------------
* Set by wlen while both replicas read cleared, reset while wlen is low. A
* replica that is not cleared when WLEN rises leaves the latch reset for the
* whole cycle, so the write ends at the clock backstop.

xsetn1 setb wlen  st1 vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xsetn2 st1  r1ql  st2 vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xsetn3 st2  r0qhb vss vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xsetp1 setb wlen  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ one latch gate
xsetp2 setb r1ql  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ one latch gate
xsetp3 setb r0qhb vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ one latch gate

xarmn1 armed  setb   ar1 vss sg13_hv_nmos w=0.6u l=0.6u  $ latch NAND
xarmn2 ar1    armedb vss vss sg13_hv_nmos w=0.6u l=0.6u  $ latch NAND
xarmp1 armed  setb   vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ sets within two gates of WLEN
xarmp2 armed  armedb vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ latch NAND
xarbn1 armedb wlen   ab1 vss sg13_hv_nmos w=0.6u l=0.6u  $ latch NAND
xarbn2 ab1    armed  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ latch NAND
xarbp1 armedb wlen   vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ resets as WLEN falls
xarbp2 armedb armed  vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ latch NAND

* ------------------------------------------------------------------------------
* done = armed AND flipped
* ------------------------------------------------------------------------------

xhighn1 highb armed hg1 vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xhighn2 hg1   r1qf  hg2 vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xhighn3 hg2   r0bf  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xhighp1 highb armed vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ one NOR input
xhighp2 highb r1qf  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ one NOR input
xhighp3 highb r0bf  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ one NOR input

xdonep1 done highb dn1 vdd sg13_hv_pmos w=2u   l=0.5u  $ three-stack, drives the guard delay and its wiring
xdonep2 dn1  r1bf  dn2 vdd sg13_hv_pmos w=2u   l=0.5u  $ three-stack
xdonep3 dn2  r0qf  vdd vdd sg13_hv_pmos w=2u   l=0.5u  $ three-stack
xdonen1 done highb vss vss sg13_hv_nmos w=0.3u l=0.6u  $ falls as WLEN resets the latch
xdonen2 done r1bf  vss vss sg13_hv_nmos w=0.3u l=0.6u  $ not timed
xdonen3 done r0qf  vss vss sg13_hv_nmos w=0.3u l=0.6u  $ not timed

.ends completion
