Node A floats up in hold at 125 C
=================================

The first sized cell (M1 0.3/0.6 um, M2 1.0/0.5 um) failed the hold SNM row on
the snm bench at every corner at 2.7 V and 125 C. The smaller lobe was 0.36 V
at ss_cold and 0.49 V at fs_hot against 0.7 V, with the bitline at VSS.

A stored 0 leaves node A with no driven path to VSS. M2 conducts from A to Q
only above its threshold, which the n-well at VDD raises by body effect to
about 0.7 V. The p+ junction of M2 on node A leaks from the n-well into A
(about 6 pA per um of width at 125 C), and the only sink is M1's subthreshold
current into the bitline (1.7 pA per um at ss, 125 C). With a narrow M1 the
junction wins, and A rose to 0.6 to 0.78 V, close to INV1's trip point.

M2 was cut to the minimum width (0.3 um) and M1 widened to 2.0 um at minimum
length, so that M1's leakage exceeds M2's junction current about twice at ss
and 125 C. Node A now rests at 21 mV or less at every corner, the smaller lobe
is 0.98 V or more, and a 50-sample mismatch run at ss and 125 C kept A below
27 mV. Widening M2 lowers A only when the bitline sits at VDD, which the
bitline drivers allow during a write alone.
