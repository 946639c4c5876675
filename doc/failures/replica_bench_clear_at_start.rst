Replica preset cleared before the first write
=============================================

Once the replica bench drove the blocks through the control block, its
wrong-state cycle at tt showed done rising and the word line falling before
CLK fell. The replica cells had been preset by .ic to their written state,
but both read cleared when WLEN rose (R1's Q at 0.03 V, R0's Q at 3.29 V).

The operating point is solved with CLK low, so that the input latches are
transparent and their outputs defined. The control asserts the replica clear
whenever CLK, WLEN and the replica word line are low, which includes that
operating point. After .ic releases the nodes, the clear stays on until the
first clock edge has passed the bench buffer, the clock inverter and the
clear gate, about 1.1 ns at tt, and it pulls R1's node A low within 0.1 ns.

The bench now holds Q and B of both replica cells at their written levels
with bench currents, each a 1 kohm pull to the level, through the operating
point and the first edge, and ramps them to zero from 5 ns to 5.5 ns, after
WLEN has risen and before the clear of the following clock-low phase. An
ideal current source adds no load once it is zero, so the timed writes see
the replica column alone. The deck still checks that both replicas are within
10% of their written rails as WLEN rises, and withholds the wrong-state
figures otherwise.

With the column drivers fed from the data latches, the operating point of this
deck failed at tt in gmin stepping, source stepping and ngspice's own
transient fallback. Sparse 1.3 found it, but took over 4 minutes for the first
12 ns of the transient at ss_cold. The deck now asks, through optran, for a
fallback transient of 200 ns in 1 ns steps, and leaves the data cells without
a preset, since the wrong-state write sets each of them and its word is
checked before the next edge.

With the present cells the deck took about 15 Newton iterations per time point
at the default tolerances, and 12 ns of it ran for more than 15 minutes at tt.
With abstol at 0.1 nA and vntol at 0.1 mV the first 4 ns run about ten times
faster, and the whole deck takes about 2 minutes at tt.
