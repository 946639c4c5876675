Setup and hold bench stopped on its final time point
====================================================

When write cycles were added to the setup_hold bench, its first trial at
ff_hot ended with "Timestep too small" on the branch of the VSS source, and
signoff voided the corner. The run that failed had its inputs change 0.12 ns
after CLK rose in the hold cycle. The wr latch closed on a marginal level and
resolved to 0 about 2 ns later, BLEN and the replica word line held the
drivers on, and the write ended late, so the guard delay's resistor bias
string was still settling when the transient ended.

ngspice failed to converge on the final time point itself. With the end
moved to 74.4, 76, 80 and 85 ns, the same run failed at each new end, and
neither trapezoidal integration nor a looser current tolerance helped. Every
earlier time point converged, and runs that ended with the bias string
settled did not fail.

The bench now runs its transient to 75 ns and stops each run with
``stop when time > 74.5n``, issued after each ``reset``. A stopped run has no
final time point, and all its figures are taken before 74.5 ns.
