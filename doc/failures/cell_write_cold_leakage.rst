Hold leakage of the cell_write bench at -40 C
=============================================

The cell_write bench takes the hold current of four leakage cells (a stored 0
and a stored 1, each with the read line low and high) from an operating
point. Its cold figures were not explained. They are printed in nA and carry
an exponent (1.1457e-05 nA at ss_cold, 6.4269e-05 nA at sf_cold), and read
with it they lie three to four decades below the hot ones (0.0884 nA at
fs_hot, 0.35862 nA at ff_hot). What they measure was still in doubt, so each
current that could reach the ammeters at -40 C was checked on the four cells
alone and on single devices (ss and fs devices, 2.7 V).

- ngspice's gmin. The kit's MOS are PSP103 OSDI devices, and ngspice adds no
  gmin to them at a converged point. The four cells alone gave the same
  currents to ten digits with gmin at 1e-9, 1e-12 and 1e-18 S.
- Charge still moving. The figure comes from an operating point, not from a
  transient, so no charge moves.
- The source holding node B at its rail. It carried what INV1's conducting
  device would otherwise carry (2.82 fA at ss_cold, the leakage of INV1's
  NMOS). The same cells with no source, held only by nodesets, drew the same
  currents within 1%.
- The kit's own 1e-15 S. PSP103 places a fixed 1e-15 S from drain to source
  in every device, and at -40 C it sets the figure. One off NMOS (0.3/0.6 um,
  ss, -40 C) draws 2.816 fA at 2.7 V and 1.363 fA at 1.35 V, so all but about
  0.1 fA is that conductance. A stored 1 has the full supply across four off
  devices (M1, INV1's PMOS, INV2's NMOS and the read tap's enable PMOS), and
  4 x 1e-15 S x 2.7 V = 10.8 fA of its 11.4 fA at ss_cold. At sf_cold most of
  the 64 fA is the subthreshold current of the fast PMOS devices.

The cold figure is therefore the model's leakage of the cell, with the kit's
fixed conductance as its floor. No preset, gmin or holding source set it, but
the bench still held node B with a source, so it was changed so that none can:

- No node of the leakage cells is held by a source. Nodesets choose the
  stored value, and a new figure, ``hold_state_ok``, is 1 only if every node
  A, B and Q of the four cells is within 10% of its rail at the operating
  point.
- gmin is 1e-18 S from that operating point to the end of the run. The
  trip, write and read figures that follow came out the same in every digit
  as with the default 1e-12 S at ss_cold and fs_hot.
- The column, row and main cells of the bench get nodesets equal to their
  initial conditions. Without them the whole bench's operating point needs
  gmin stepping at fs_cold, the stepping drops the nodesets, and a first
  attempt printed ``hold_state_ok = 0`` with both stored values leaking alike.

The figures before and after the change are given below in nA, as printed,
from ``signoff sim`` of the cell_write bench (schematic of the cell) at the
locked corners and at the two crossings of ``crossings/crossings.toml`` that
have -40 C. The tt run was made after the change only. The write, read and
trip figures did not change in any digit, and ``hold_state_ok`` is 1 at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Stored 0, before
     - Stored 1, before
     - Stored 0, after
     - Stored 1, after
   * - ss_cold
     - 8.506e-06
     - 1.146e-05
     - 8.445e-06
     - 1.144e-05
   * - sf_cold
     - 6.427e-05
     - 4.732e-05
     - 6.425e-05
     - 4.735e-05
   * - fs_cold
     - 8.377e-06
     - 1.134e-05
     - 8.450e-06
     - 1.134e-05
   * - ff_cold_high
     - 4.232e-03
     - 2.656e-03
     - 4.232e-03
     - 2.655e-03
   * - tt
     -
     -
     - 5.410e-04
     - 4.546e-04
   * - fs_hot
     - 6.113e-02
     - 8.840e-02
     - 6.113e-02
     - 8.840e-02
   * - ff_hot
     - 2.706e-01
     - 3.586e-01
     - 2.706e-01
     - 3.586e-01

At ff devices, 3.6 V and -40 C a cell draws 4.2 pA, eight times its current at
2.7 V. A fast off PMOS leaks steeply with drain voltage when cold (65 fA at
2.7 V against 1.8 fA at 1.35 V for 0.3/0.5 um). This is still two decades
below the 0.36 nA at ff_hot that sets the retention current.
