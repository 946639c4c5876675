====================
Write energy at tt
====================

The specification allows 20 pJ per write cycle at 3.3 V and 27 C, Q loads
included. The macro bench takes the energy from the macro's own VDD over the
16 writes of the second fill, when every cell has been written once since the
supply ramp (cells draw current until first written, see
``doc/failures/power_up_node_a.rst``). The first fill is printed as
``write_energy_first_fill_pj``.

1 Attempts
==========

Each attempt below is one design of the whole macro, measured by the macro
bench at tt on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 50 20 20

   * - Attempt
     - Design
     - ``write_energy_pj``
     - First fill
   * - 1
     - First cut: M1 at 2.0 um, WLEN gated into every row's NAND3, 22
       flip-flops clocked every cycle, DLY code 0
     - 29.5 pJ
     - 80.3 pJ

The row stays in ``signoff/pending`` with its best figure, 29.5 pJ.

2 Where the energy goes
=======================

The split below comes from the block benches at tt, each block driven and
loaded as in the macro, for one write cycle. The block benches were run
separately, so their sum differs from the macro figure by the array's share
and by the difference in data and stimulus.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Block
     - Measured
     - Bench
   * - control: clock buffer and 22 flip-flops
     - 4.3 pJ
     - ``front_end``, supply split by section
   * - control: WLEN, RDEN, BLEN, clear and delay gates
     - 5.2 pJ
     - ``front_end``, supply split by section
   * - row decoder with its word line
     - 3.2 pJ
     - ``front_end``
   * - write drivers with their bitlines
     - 6.0 pJ
     - ``front_end``
   * - replica column
     - 3.8 pJ
     - ``replica``
   * - completion detector
     - 0.9 pJ
     - ``replica``
   * - guard delay, code 0
     - 0.7 pJ
     - ``guard``

The plan's budget was 3.8 pJ for the clock and registers, 2.0 pJ for the word
lines, 2.7 pJ for the bitlines and 3.0 pJ for the decoder, replica, detector and
delay together, with 3.3 pJ for the Q loads and 1.4 pJ for the cells. The
periphery takes about 24 pJ where 11.5 pJ was planned.

3 Levers for the next attempts
==============================

M1 had to be widened from 0.3 um to 2.0 um to hold node A low at 125 C
(``doc/failures/bitcell_node_a_float.rst``). That adds about 24 fF of drain to
every bitline and about 90 fF of gate to every word line and to the replica
word line, about 4 pJ a write in all. A narrow M1 with a separate, always-off
leakage device on node A would remove it, and changes the cell, so it needs
its own review.

WLEN drives the NAND3 of all 16 rows and of the replica row, about 180 fF.
Gating WLEN into the predecoder instead would leave four gate loads on it, at
the cost of one more stage in the word-line path, which the replica row must
copy.

The 22 flip-flops have eight minimum clocked devices each, because unclocked
keepers lost to the master stack at ss_cold
(``doc/failures/flop_keeper_ratio.rst``). A lighter flip-flop and a smaller
clock buffer are the remaining lever in the control block.
