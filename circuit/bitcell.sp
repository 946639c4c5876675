* ==============================================================================
* bitcell.sp    loop-cut single-bitline cell with read tap
* ==============================================================================

.subckt bitcell bl wwl rwl rwlb rl q a b vdd vss

* access and loop cut
xm1   bl  wwl  a   vss sg13_hv_nmos w=2.0u l=0.6u ng=2  $ leakage to the VSS bitline holds a low against M2's well junction; bitline on the shared drain
xm2   q   wwl  a   vdd sg13_hv_pmos w=0.3u l=0.5u    $ minimum: its junction leaks from the n-well into a

* inv1, skewed to trip low
xmn1  b   a    vss vss sg13_hv_nmos w=0.3u l=0.6u    $ trip 1.12 to 1.21 V at 2.7 V, under M1's high
xmp1  b   a    vdd vdd sg13_hv_pmos w=0.3u l=0.5u    $ weak, so b falls within 10% while a is at M1's high

* inv2, drives the trim load
xmn2  q   b    vss vss sg13_hv_nmos w=0.6u l=0.6u    $ q falls into 35 fF within the write budget
xmp2  q   b    vdd vdd sg13_hv_pmos w=1.2u l=0.5u    $ q rises into 35 fF within the write budget

* read tap, rl carries q
xmnr  rl  rwl  nr  vss sg13_hv_nmos w=1.0u l=0.6u    $ enable next to rl, so an off tap adds one drain
xmnd  nr  b    vss vss sg13_hv_nmos w=1.0u l=0.6u    $ rl falls past mid-rail in 0.4 ns at ss_cold
xmpr  rl  rwlb pr  vdd sg13_hv_pmos w=1.2u l=0.5u    $ narrow: leaks into a low rl, the largest hold current
xmpd  pr  b    vdd vdd sg13_hv_pmos w=2.0u l=0.5u    $ rl rises past mid-rail in about 0.7 ns at ss_cold

.ends bitcell
