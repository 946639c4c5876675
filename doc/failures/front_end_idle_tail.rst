Front-end idle current read too early
=====================================

The ``front_end`` bench first averaged the idle supply current over the last
10 ns of its 120 ns transient, 25 ns after the clock stopped. At ff_hot it
printed 85 nA for the four blocks, and 26 nA at tt, where leakage is in the
picoampere range. The supply current was still decaying as stack nodes and
keeper-held nodes settled, and it reached its leakage level only after some
hundred nanoseconds.

The bench now takes the idle current from a second transient of 1 us with a
0.5 ns step, averaged from 0.9 us to 1 us. At ff_hot the four blocks then
draw about 57 nA. In a 4 us run of an earlier sizing, the currents at 1 us
and at 4 us agreed within 0.5 nA.
