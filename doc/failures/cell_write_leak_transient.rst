Hold current read from a transient
==================================

The first cell_write bench took the hold current of four preset cells as the
supply current averaged over the last 8 ns of its 38 ns transient. At ff_hot
it printed 1.68 nA for a stored 0, against the 0.5 nA budget.

The cells were preset with .ic at 2.5 V rather than at the supply. As node B
rose to 3.6 V it lifted node A through INV1's gate overlap to 0.16 V, and node
A discharges only through picoamperes, so the bench read the charging current
of node A rather than leakage. A second attempt with .nodeset and an operating
point lost the stored 1 at fs_hot, where the whole bench's operating point
needed stepping.

The bench now holds node B of each leakage cell at its rail with a source,
takes the current from the operating point, and counts the holding source's
current when it sits at VDD. The stored 0 then reads 0.28 nA at ff_hot, which
agrees with an operating point of the cell alone. Presets of the cells in the
transient use {vdd} rather than a fixed level.
