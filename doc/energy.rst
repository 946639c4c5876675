====================
Write energy at tt
====================

The specification allows 20 pJ per write cycle at 3.3 V and 27 C, Q loads
included. The macro bench takes the energy from the macro's own VDD over the
16 writes of the second fill, when every cell has been written once since the
supply ramp (cells draw current until first written, see
``doc/failures/power_up_node_a.rst``). Each write of the second fill flips all
16 bits of its word. The first fill is printed as
``write_energy_first_fill_pj``.

1 Attempts
==========

Each attempt below is one design of the whole macro, measured by the macro
bench at tt on the schematic (``signoff sim signoff/sessiletrimram.toml macro
--corner tt`` on that design).

.. list-table::
   :header-rows: 1
   :widths: 8 62 15 15

   * - Attempt
     - Design
     - ``write_energy_pj``
     - First fill
   * - 1
     - First cut: 22 master-slave flip-flops, delayed-clock chains of long
       devices ahead of BLEN and WLEN, WLEN gated into every row's NAND3,
       bitline driver PMOS 3.5 um, M1 one finger of 2.0 um, replica word line
       a full copy of a data word line with 16 dummy gate pairs
     - 29.5 pJ
     - 80.3 pJ
   * - 2
     - Input latches transparent while CLK is low (four clocked devices each),
       no delayed-clock chains: BLEN rises with CLK and WLEN waits for the
       replica bitline to be sensed high. WLEN and RDEN gated once in the
       high predecoder (an enable NOR per line) instead of in every row.
       Bitline driver PMOS 2.5 um
     - 25.0 pJ
     - 75.8 pJ
   * - 3
     - Attempt 2, and: M1 drawn as two fingers with the bitline on the shared
       drain (bitline junction 1.21 to 0.85 fF a cell), read-tap PMOS 2.0 um,
       replica word line scaled to half (7 dummy gate pairs and the two
       replica cells, half-width driver, enable gate and predecode load),
       bitline driver 2.0/0.6 um, latch clock held closed until BLEN falls,
       end-of-write latch skewed to power up ended
     - 22.4 pJ
     - 81.0 pJ

The row stays in ``signoff/pending``. Its best figure, 22.4 pJ, came from
attempt 3 on the schematic. The repairs that came after it and the drawn core
raised the figure to 25.1 pJ (section 4).

2 Where the energy goes
=======================

The split below comes from the energy-split deck (``make energy``), which
types out the macro with one supply source for each block and writes words
0 and 1 twice each with inverted data after the supply ramp, so that every
write flips all 16 bits of its word. The figures are the mean of the last two
writes at tt on the schematic. The deck alternates between two words, so its
total is about 1.4 pJ below the macro bench's, whose second fill steps
through all 16 addresses.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Block
     - Attempt 2
     - Attempt 3
     - Budget of the plan
   * - control: clock, latches, enables, BLEN, senses, clear
     - 4.3 pJ
     - 4.4 pJ
     - 3.8 pJ
   * - row decoder with the data word line
     - 2.6 pJ
     - 2.5 pJ
     - 2.0 pJ
   * - bitline drivers with the bitlines and the replica bitline
     - 5.8 pJ
     - 4.8 pJ
     - 2.7 pJ
   * - replica column with its word line
     - 4.6 pJ
     - 3.1 pJ
     - 3.0 pJ for replica, detector and delay
   * - completion detector
     - 0.9 pJ
     - 0.9 pJ
     -
   * - guard delay, code 0
     - 0.7 pJ
     - 0.7 pJ
     -
   * - the written word's 16 cells and their Q loads
     - 5.2 pJ
     - 5.0 pJ
     - 4.7 pJ

Within the control block of attempt 3, the same deck with one source for each
group of devices gives: clock gate and buffer 0.8 pJ, input latches 0.6 pJ,
end-of-write latch 0.6 pJ, WLEN and RDEN gates 1.0 pJ, BLEN gate and its line
0.9 pJ, replica bitline and word-line senses 0.3 pJ, replica clear 0.2 pJ.
Inside the bitline drivers, their NAND2 gates take 1.1 pJ of the 4.8 pJ.

3 What remains
==============

About 11.1 pJ of a write cycle is set by loads that the design cannot change
much: the eight Q loads that rise (35 fF each with the wire estimate, 3.1 pJ),
the eight bitlines and the replica bitline that rise (20 fF of wire each and
16 M1 drains, 3.2 pJ), the data and replica word lines (16 M1 gates and 30 fF
of wire, and half of that, 2.1 pJ), the cells' own nodes B and A and the INV1
current while M1 holds node A at its weak high (1.9 pJ), and the clock of 22
latches (0.8 pJ). These five items add up to 11.1 pJ. The 15 fF Q wire inside
the first item (1.3 pJ of its 3.1 pJ) is the project's own estimate, which
only a drawn array can replace. M1 is 2.0 um wide because its leakage into
the grounded bitline must exceed twice the n-well junction current of M2 on
node A at 125 C (``doc/failures/bitcell_node_a_float.rst``), and its gate and
drain are about 45% of the word-line and bitline loads.

The rest is periphery: the enables and BLEN, the end latch, the driver gates,
the replica's cells and clears (each replica cell flips twice a cycle), the
detector's ratioed gates and the guard delay's bias. At the 25.1 pJ of
section 4 it takes 14.0 pJ, against the 8.9 pJ that the 20 pJ row leaves
beside the fixed 11.1 pJ. The row is therefore missed by an overrun of the
periphery, not by a floor that the loads set, and is not shown out of reach.
The levers not yet taken are a replica that flips once a cycle (alternating
its direction instead of clearing), which changes the replica's scheme and
needs its own review, a shorter serial write path with smaller gates on it,
and narrower bitline-enable and driver gates.

4 With the core drawn
=====================

After attempt 3 the word line's fall was found racing CLK falling at fs_hot
(``doc/failures/write_end_clock_race.rst``). The repair and the drawing of the
replica column, the completion detector and the guard delay raised the
energy: the done pull-up stack went to 2 um, the guard delay's foot to eight
1 um fingers with a 27x mirror, the decoder's fall path was widened, and the
three drawn blocks now bring their extracted wiring in place of the
estimates. The sign-off run of the design as committed (``signoff run
signoff/sessiletrimram.toml``, macro bench at tt, schematic with the replica
column, detector and delay extracted) gives ``write_energy_pj`` = 25.08 pJ and
``write_energy_first_fill_pj`` = 83.7 pJ.

The energy-split deck of the same design (``make energy``, extracted blocks
as in sign-off) gives, against attempt 3, and again with the estimated wire
loads on BLEN, RDEN, the latch clocks ck and ckb and the 12 predecode lines
(20 fF each, section 5 of the plan's budgets), which the review of the drawn
core found missing:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Block
     - Attempt 3, schematic
     - Core extracted
     - With wire loads
   * - control
     - 4.4 pJ
     - 5.0 pJ
     - 5.70 pJ
   * - row decoder with the data word line
     - 2.5 pJ
     - 2.8 pJ
     - 2.98 pJ
   * - bitline drivers with the bitlines and the replica bitline
     - 4.8 pJ
     - 4.8 pJ
     - 4.84 pJ
   * - replica column with its word line
     - 3.1 pJ
     - 3.5 pJ
     - 3.50 pJ
   * - completion detector
     - 0.9 pJ
     - 1.6 pJ
     - 1.64 pJ
   * - guard delay, code 0
     - 0.7 pJ
     - 1.3 pJ
     - 1.34 pJ
   * - the written word's 16 cells and their Q loads
     - 5.0 pJ
     - 5.0 pJ
     - 5.00 pJ
   * - sum
     - 21.4 pJ
     - 24.0 pJ
     - 24.99 pJ

Each sum is taken before its rows are rounded. Each is about 1 pJ below the
macro bench's figure, since the deck
alternates between two words. The rise of 2.6 pJ with the drawn core is in
the blocks that the timing repair made stronger and that are now drawn: the
detector (0.7 pJ) and the guard delay (0.6 pJ), whose extracted wiring
replaces estimates that were too light, the control (0.6 pJ) and the replica
column (0.4 pJ). The wire loads add 1.0 pJ, 0.7 pJ of it in the control
(BLEN and the two latch clocks) and 0.2 pJ in the decoder. With them the
macro bench gives ``write_energy_pj`` = 26.1 pJ at tt (``signoff sim
signoff/sessiletrimram.toml macro --corner tt``, schematic with the replica
column, detector and delay extracted). The deck's array supply, which feeds
the 224 cells not written since the supply ramp, is left out of the table:
those cells draw their power-up current (``doc/failures/power_up_node_a.rst``).

No fourth attempt has been made, so the row stays unmet after three recorded
attempts. Sections 2 and 3 still describe where the remaining energy goes.
