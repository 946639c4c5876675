Bitlines left high with the clock stopped high
==============================================

A whole-macro run of the first circuit with the clock stopped high after its
last write drew 10.9 uA at ff_hot. BLEN was wr AND (ck1 OR wlen OR
rwwl_high), and the delayed clock ck1 stays high for as long as CLK does, so
every bitline written 1 stayed at VDD and the guard delay's bias, which
followed BLEN, stayed on. The stored-0 cells of those columns then held node
A at 0.65 to 0.90 V, and their hold SNM fell to 0.23 to 0.49 V.

BLEN is now (wr AND CLK AND endlb) OR rwwl_high. The write term ends with
wl_end (through the end latch endlb) or with CLK falling, and the replica
word line, sensed low at its far end, then releases the drivers, whatever
CLK does after. The ``idle_states`` bench holds the clock high after a write
for 100 us as a row of its own at ff_hot.
