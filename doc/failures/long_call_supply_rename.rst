Supply renamed on a long subcircuit call
========================================

The first assembled macro, in a 4-cycle macro deck at tt, drew no current from
its supply, while its nodes sat up to 0.6 V above the rail and the replica
never completed a write.

ngspice 45 renames a node whose name is also a ``.param`` when the node stands
at the 100th place or later of a subcircuit call. The sign-off deck defines
``.param vdd``, and ``vdd`` was the 285th node of the macro's call and the 289th
of the array's, so both became a new node ``{vdd}`` that was fed only through
junctions and the replica preset currents. A call of 98 nodes was not affected
in a small test deck.

The supplies now lead the port lists of the array and the macro, and of the
benches' calls, so they stand within the first nodes of every long call.
