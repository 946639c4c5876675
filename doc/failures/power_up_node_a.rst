Cells draw current after power-up until first written
=====================================================

The first 4-cycle macro deck at tt drew 1.65 mA from VDD in every cycle,
idle ones included, and printed a write energy of 124 pJ per write cycle.

Every cell comes out of the supply ramp holding 0, with node A left at about
1.0 V. Node A is then held only through M2, a PMOS that passes a low level no
further than its threshold, and M1's leakage into the grounded bitline pulls
it down only slowly, and more slowly cold. 1.0 V lies 0.4 V under INV1's trip
point at tt, so each cell's INV1 conducts about 6.4 uA until the cell is first
written, when M1 drives node A to a rail.

This is how the cell behaves after power-up, and it is kept as a stated
property of the macro: every word must be written once after power-up before
the supply current falls to its retention value. The macro bench shows it as
the first fill's write energy, and takes ``write_energy_pj`` over the second
fill, when every cell has been written since the ramp. A power-up clear of the
array would remove it, and needs its own review.
