Completion detector too late at fs_hot
======================================

With flip detectors sized for the highest trip point (a 2 um PMOS against a
0.3/4 um NMOS, trip near 0.69 of VDD) and driving the NAND3 and NOR3
directly, the replica bench at fs_hot raised done 2.35 ns after the farthest
data cell had settled, and the word line fell 1.7 ns after CLK fell. The
detectors loaded each replica q with about 20 fF on top of its 35 fF, which
made R1 0.8 ns slower than a data cell, and the weak devices of the low
detectors took 1.5 ns to pull their outputs past the next gate's threshold.

The detectors were cut to a 1.5/0.5 um PMOS against a 0.3/2 um NMOS (high)
and a 0.8/0.6 um NMOS against a 0.3/1.5 um PMOS (low), and each flip detector
now drives one small buffer skewed towards its slow edge. The static trip
points moved from 0.69 to 0.66 and from 0.25 to 0.30 of VDD at tt, and done
now rises 0.74 to 1.22 ns after the farthest data cell settles across the five
corners. Gating the detectors by wlen to save their crowbar current during
the clear was tried and dropped, since the extra inverter and gates cost more
charge than they saved.
