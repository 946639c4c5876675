* ==============================================================================
* read_latch.sp    read-line keeper, output latch and DOUT buffer
* ==============================================================================

.subckt read_latch rl le dout vdd vss

* bus keeper
* The feedback inverter is long and narrow, so that a cell's tap overpowers it.
* L is 3 um rather than 2 um because at fs_hot its NMOS slowed the rise of RL
* through the cell's weak PMOS tap.
xkn   rlb rl   vss vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum, light load on RL
xkp   rlb rl   vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ minimum, light load on RL
xkfn  rl  rlb  vss vss sg13_hv_nmos w=0.3u l=3u    $ weak hold, taps must overpower it
xkfp  rl  rlb  vdd vdd sg13_hv_pmos w=0.3u l=3u    $ weak hold, taps must overpower it

* enable complement
xen   leb le   vss vss sg13_hv_nmos w=0.6u l=0.6u  $ opens the 2 um PMOS of the input stage
xep   leb le   vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ closes the input stage, not timed

* latch, transparent while le is high
xin1  x   le   i1  vss sg13_hv_nmos w=1u   l=0.6u  $ two-stack into the 12 fF DOUT gate
xin2  i1  rl   vss vss sg13_hv_nmos w=1u   l=0.6u  $ two-stack into the 12 fF DOUT gate
xip1  x   leb  i2  vdd sg13_hv_pmos w=2u   l=0.5u  $ two-stack into the 12 fF DOUT gate
xip2  i2  rl   vdd vdd sg13_hv_pmos w=2u   l=0.5u  $ two-stack into the 12 fF DOUT gate
xfn1  x   leb  f1  vss sg13_hv_nmos w=0.3u l=0.6u  $ hold keeper, minimum
xfn2  f1  dout vss vss sg13_hv_nmos w=0.3u l=0.6u  $ hold keeper, minimum
xfp1  x   le   f2  vdd sg13_hv_pmos w=0.3u l=0.5u  $ hold keeper, minimum
xfp2  f2  dout vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ hold keeper, minimum

* output buffer
xon   dout x   vss vss sg13_hv_nmos w=1.5u l=0.6u  $ 20 fF pin load
xop   dout x   vdd vdd sg13_hv_pmos w=3.5u l=0.5u  $ 20 fF pin load

.ends read_latch
