Replica bench operating point left to the transient fallback
=============================================================

At sf_cold the ``replica`` bench found no operating point by gmin stepping,
true gmin stepping or source stepping, each stopped by a singular matrix at
an internal node of a PSP device in the control's input latches. ngspice fell
back to its transient operating point after about 40 s of failed stepping,
and sign-off noted it. At the other four corners gmin stepping converged.

The 16 data cells are the only storage that the stimulus does not set at
0 ns, and the two routes left them in different states: at tt gmin stepping
left them holding 1 and the transient holding 0. A nodeset of the cells
holding 0 made gmin stepping converge at sf_cold but fail at tt, and one
holding 1 failed at tt as well.

The bench now finds its operating point by the transient alone (``optran
0 0 0 1n 200n 0``), which takes about 8 s at every corner. It prints
``start_state_nodes_off``, the number of the 34 nodes that the stimulus sets
with CLK low (input latches, end latch, armed latch, enables, word lines,
guard delay and preset replicas) that are more than 10% of the supply off
their level at 0 ns. It was 0 at all five corners, and the model bench
refuses a replica run where it is not. The data cells are written in the
first cycle (``wrong_state_bits_ok`` = 16). Run at tt from the gmin point and
from the transient point, every timed figure of the bench agreed within
1 ps, and the replica clear within 3 ps.
