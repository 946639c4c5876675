Replica R0 lost its 0 with the clock stopped high
=================================================

With the clock stopped high after a write, the ``idle_states`` bench drew
7.45 uA at ff_hot against the 500 nA limit, while the clock stopped low drew
120 nA. The current was 134 nA 2.4 us into the stop and climbed between 10
and 50 us.

R0 is written to 0 in every write and is cleared back to 1 only while CLK is
low. Its clear device was a 1 um PMOS from VDD to node A. With CLK high that
PMOS is off, but its p+ drain on node A leaks from the n-well into the node,
as M2's junction does in every cell (``bitcell_node_a_float.rst``), and the
two junctions outweighed M1's leakage into the grounded replica bitline.
Node A of R0 rose from 18 mV to 0.97 V, and R0's INV1 conducted.

R0 is now cleared by a 0.6 um NMOS that pulls node B low against INV1's
0.3 um PMOS, so Q rises through INV2 and M2 carries it into node A. Neither
clear device puts a p+ junction on a node A.
