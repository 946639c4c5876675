==========================
sessiletrimram datasheet
==========================

sessiletrimram is a 16-word by 16-bit trim register macro for a
power-management chip on IHP SG13G2, built from sg13_hv MOS only. It runs from
the always-on rail at 2.7 to 3.6 V and -40 to 125 C and takes one access, a
write or a read, at each rising clock edge at up to 50 MHz. The 240 static Q
outputs of words 0 to 14 drive trim inputs directly. Word 15 is a test word,
read only through DOUT.

Every bit is a single-bitline loop-cut cell. The write word line turns on the
NMOS access device M1 and turns off the PMOS cut-off device M2 in the feedback
path, so that the cell becomes two cascaded inverters that follow the bitline.
INV1 is skewed to trip below the weak high that M1 passes. A tristate inverter
tap on node B drives the column read line, so a read never touches the storage
loop. Each write pulse is timed by a replica column and ended by a completion
detector and a programmable guard delay.

Each table below names the run and the bench that gave its figures. Most come
from the sign-off run of the committed design (``make check``). The
whole-macro benches and the replica bench simulate the schematic, with the
replica column, completion detector and guard delay extracted from their
layouts (capacitance only). The cell benches simulate the schematic of one
cell. The write-time model's figures, in section 5, come from the model
and say so.

1 Block diagram
===============

The macro contains the blocks below. The replica column, the completion
detector and the guard delay are drawn in Magic from the kit's device
generators. The other blocks are schematics with estimated wire loads.

::

    CLK EN WE A[3:0] D[15:0]                  DLY[2:0]
      |   |  |    |      |                        |
    +-v---v--v----v------v--+  wlen      +--------v-------+
    | control               |----------->| guard_delay    |
    | latches, WLEN, BLEN,  |<-----------| rppd bias,     |<---------+
    | RDEN, clear           |  wl_end    | starved chain  |   done   |
    +--+-------+-------+----+            +----------------+   +------+------+
       |aq     |dq     | blen, wlenb, clear                   | completion  |
    +--v-----+ |  +----v-----------+  rwwl  +----------------+|  detector   |
    | row    | |  | write drivers  |        | replica_column |+------^------+
    | decoder| +->| 16 + 2 replica |------->| R1, R0 cells,  |-------+
    +--+-----+    +-------+--------+ rbl1/0 | dummy loads    |  r1q r1b r0q r0b
       | wwl, rwl, rwlb   | bl[15:0]        +----------------+
    +--v------------------v--+
    | array: 16 x 16 bitcell |====> Q0[15:0] ... Q14[15:0]
    +-----------+------------+
                | rl[15:0]
          +-----v------+
          | read_latch |====> DOUT[15:0]
          +------------+

A write starts at CLK rising. BLEN drives the bitlines, WLEN follows once the
replica bitline is sensed at half VDD, and the addressed word line and the
replica word line rise. When both replica cells have flipped, the completion
detector starts the guard delay, whose end (wl_end) takes WLEN and the word
lines low. The drivers release the bitlines once the replica word line is
sensed below M1's threshold. CLK falling ends WLEN at the latest. While CLK is
low, the replica cells are cleared.

The three drawn blocks are shown below at one scale, from the GDS that
``make layout`` draws. This picture and the two plots further on are made by
``make datasheet-plots``.

.. figure:: drawn_core.png
   :width: 100%

   The replica column, the completion detector and the guard delay as drawn.

2 Pins
======

All pins swing between VSS and VDD.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - always-on rail and ground
   * - CLK
     - input
     - an access starts at the rising edge
   * - EN
     - input
     - access enable, sampled at the rising edge
   * - WE
     - input
     - 1 writes, 0 reads
   * - A[3:0]
     - input
     - word address
   * - D[15:0]
     - input
     - write data
   * - DLY[2:0]
     - input
     - static guard-delay code, changed only while CLK is low and followed by
       one cycle with EN low
   * - DOUT[15:0]
     - output
     - read data, valid before CLK falls and held until the next read
   * - Q0[15:0] ... Q14[15:0]
     - output
     - stored words 0 to 14, static

3 Operating conditions
======================

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 2.7
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency
     -
     -
     - 50
     - MHz
   * - Load on each Q output (trim input)
     -
     - 20
     -
     - fF
   * - Guard-delay code DLY[2:0]
     -
     - 0
     -
     -

Every bench runs at the five locked corners below. The benches load each Q
with 35 fF, the trim input and an estimate of its wire.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Devices
     - VDD
     - Temp
     - rppd and MIM
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 2.7 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 3.6 V
     - 125 C
     - bcs
   * - sf_cold
     - sf
     - 2.7 V
     - -40 C
     - bcs
   * - fs_hot
     - fs
     - 2.7 V
     - 125 C
     - wcs

In the sign-off run of the committed design (``make check``) the macro bench
writes a checkerboard and its inverse into all 16 words at 50 MHz and reads
them back, with 992 of 992 bits correct at every corner. The unique bench
writes a different code into every word at tt, with 496 of 496 bits correct.

DLY[2:0] is a static code. It must change only while CLK is low, followed by
one clock cycle with EN low before the next write. A code switch while a
write is in progress connects a deselected code capacitor, held at VSS, to
the guard delay's starved node, which can end that write early. While WLEN
is low an unstarved device holds the starved node at VDD and recharges a
newly connected capacitor. No bench changes DLY during operation.

DLY[2:0] is tied to code 0, the only code that the whole-macro benches run.
The other codes were simulated on the guard delay alone, in the guard bench
of the same sign-off run (the guard delay's own configuration, extracted
layout, with a copy of the end latch). They lengthen the word-line pulse by
the difference to code 0, which comes out of the 0.72 ns between the word
line's fall and CLK falling at fs_hot. Read from the table below, code 1 would
leave about 0.2 ns there, which was not simulated. The delay from done to
wl_end is:

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 16 16

   * - Code
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 0
     - 0.59 ns
     - 1.10 ns
     - 0.57 ns
     - 0.69 ns
     - 1.25 ns
   * - 1
     - 0.80 ns
     - 1.56 ns
     - 0.71 ns
     - 0.94 ns
     - 1.77 ns
   * - 2
     - 0.94 ns
     - 1.78 ns
     - 0.82 ns
     - 1.09 ns
     - 2.01 ns
   * - 3
     - 1.18 ns
     - 2.14 ns
     - 1.03 ns
     - 1.34 ns
     - 2.46 ns
   * - 4
     - 1.21 ns
     - 2.20 ns
     - 1.05 ns
     - 1.37 ns
     - 2.50 ns
   * - 5
     - 1.40 ns
     - 2.46 ns
     - 1.21 ns
     - 1.56 ns
     - 2.83 ns
   * - 6
     - 1.56 ns
     - 2.68 ns
     - 1.35 ns
     - 1.72 ns
     - 3.08 ns
   * - 7
     - 1.71 ns
     - 2.89 ns
     - 1.48 ns
     - 1.87 ns
     - 3.35 ns

4 Timing
========

The clock and the inputs must meet the times below. The whole-macro benches
run CLK at 50 MHz with a 10 ns high phase and change the inputs at CLK
falling. The
measured rows come from the sign-off run of the committed design
(``make check``), macro and first_write benches, schematic with the replica
column, completion detector and guard delay extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 50

   * - Parameter
     - Min
     - Max
     - Basis
   * - CLK period
     - 20 ns
     -
     - the specified 50 MHz
   * - CLK high
     - 10 ns
     -
     - the word line falls at least 0.5 ns before CLK falls at every corner
       (least 0.72 ns, fs_hot, macro bench)
   * - CLK low
     - 5 ns
     -
     - the replica clear and the bitline release, shown by a write after a
       single 5 ns low phase from power-up at every corner (first_write
       bench)
   * - EN, WE, A, D setup to CLK rising
     - 1 ns
     -
     - the setup_hold bench took an input that changed up to 0.01 ns after
       CLK rose (table below); sf_cold and fs_hot were not run, hence the
       allowance
   * - EN, WE, A, D hold after CLK rising
     - 1 ns
     -
     - the setup_hold bench needed 0.25 ns at most (table below)
   * - Read access, CLK rising to DOUT within 10% of its rail
     -
     - 3.68 ns
     - fs_hot, macro bench

The input latches close at CLK rising, so setup and hold are taken about
that edge. The benches change every input at CLK falling, which is always
inside these times. The setup_hold bench (``make setup-hold``, schematic of
the control block with the row decoder and 16 write drivers as its load,
every input through a bench inverter pair with 0.2 ns edges) moves the data
and address inputs in both directions in 0.05 ns steps about CLK rising, and
takes a latch as having captured when its output is within 10% of the right
rail 1 ns before CLK falls. A negative setup means that the input may still
change after CLK rises. The figures are at most one step pessimistic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Setup, worst of data and address
     - -0.03 ns
     - -0.01 ns
     - -0.07 ns
   * - Hold, worst of data and address
     - 0.24 ns
     - 0.25 ns
     - 0.22 ns

The figures at each corner, from the macro bench of the sign-off run, are:

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Read access
     - 2.28 ns
     - 2.77 ns
     - 2.37 ns
     - 2.31 ns
     - 3.68 ns
   * - Word line falling to CLK falling
     - 4.26 ns
     - 3.06 ns
     - 3.99 ns
     - 4.00 ns
     - 0.72 ns
   * - Bitline falling after the word line is below M1's threshold
     - 2.01 ns
     - 2.26 ns
     - 2.18 ns
     - 1.97 ns
     - 2.99 ns

At the crossing of ss devices, 2.7 V and 125 C, which is not a locked corner,
the word line falls 0.28 ns after CLK falls with a 10 ns high phase. That
figure comes from the crossing run recorded in doc/crossings.rst
(``make crossings``, short bench, schematic with the replica column,
completion detector and guard delay extracted). Every bit is still written and
read back there, and wl_end still ends every write, but the word line's fall
races CLK falling. Read from the crossing's timings, and not simulated, a high
phase of at least 10.8 ns would keep 0.5 ns there.

5 Write time
============

The write is self-timed. The table gives the times from CLK rising at each
corner, from the replica bench of the sign-off run of the committed design
(``make check``), which drives the replica column, the completion detector
and the guard delay, extracted, with the real control and decoder and a data
word of 16 columns. The last row gives the write slack of the macro bench in
the same run.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12

   * - CLK rising to
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - WLEN rising
     - 1.43 ns
     - 1.63 ns
     - 1.55 ns
     - 1.44 ns
     - 2.33 ns
   * - farthest data cell settled within 10%
     - 3.41 ns
     - 4.24 ns
     - 3.51 ns
     - 3.59 ns
     - 5.53 ns
   * - replica R1 at 90%
     - 3.89 ns
     - 4.93 ns
     - 3.95 ns
     - 4.14 ns
     - 6.36 ns
   * - replica R0 at 90%
     - 3.71 ns
     - 4.24 ns
     - 4.01 ns
     - 3.60 ns
     - 6.10 ns
   * - done rising
     - 4.36 ns
     - 5.39 ns
     - 4.53 ns
     - 4.62 ns
     - 7.12 ns
   * - wl_end rising
     - 4.88 ns
     - 6.01 ns
     - 5.06 ns
     - 5.15 ns
     - 7.92 ns
   * - word line falling through half VDD
     - 5.70 ns
     - 6.95 ns
     - 5.95 ns
     - 5.99 ns
     - 9.22 ns
   * - done after the data settled (at least 0)
     - 0.95 ns
     - 1.14 ns
     - 1.02 ns
     - 1.04 ns
     - 1.59 ns
   * - write slack, replica bench
     - 2.29 ns
     - 2.70 ns
     - 2.44 ns
     - 2.40 ns
     - 3.69 ns
   * - write slack, macro bench (at least 0.3 ns)
     - 2.26 ns
     - 2.69 ns
     - 2.38 ns
     - 2.30 ns
     - 3.69 ns

The write slack is the time from the farthest cell settling within 10% of its
rails to its word line falling through half VDD. No write in either bench was
ended by CLK falling.

The cell alone writes as follows, from word line at half VDD to Q within 10%
of its new rail with a 35 fF Q load and bench drivers on the bitline and word
line. These figures come from a run of the cell_write bench at the five
corners on the committed design (``signoff sim signoff/sessiletrimram.toml
cell_write``), schematic of the cell.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12

   * - Write
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 1 over 0
     - 1.36 ns
     - 1.88 ns
     - 1.31 ns
     - 1.59 ns
     - 2.17 ns
   * - 0 over 1
     - 1.10 ns
     - 1.22 ns
     - 1.21 ns
     - 1.06 ns
     - 1.77 ns

The write-time model (``doc/model.rst``) integrates the cell's node
equations with devices fitted at each corner, and adds the replica cells,
the detector, the guard delay and the return through the control and the
decoder. From the model bench of the sign-off run (``signoff sim``, model
fitted to block simulations at each corner, compared with the replica bench),
the model's time from the word line rising to the farthest cell settled is
7.9 to 9.2% short of the transistors', and its word-line pulse is within
-11.0 to +4.0% of theirs, against the 15% that ``model_write_time`` allows.
The plot shows the model against the transistors over supply at typical
devices, from ``make model-records``.

.. figure:: write_time.png
   :width: 100%

   Write time against VDD at -40, 27 and 125 C, typical devices: model lines
   and transistor points (replica bench).

From the model's fixed-seed mismatch run of 100 cells, INV1's trip spreads by
11 to 12.5 mV and node A by 5.5 to 6.4 mV, and the margin between them when
the write must have tripped INV1 is 43 sigma at sf_cold, the worst corner.
The model's write-fail probability per bit is therefore below 1e-300, far
under the stretch figure of 1e-6, on a normal law extrapolated well beyond
the 2.5 sigma that the samples reach.

6 Energy
========

The write energy is the energy drawn from the macro's VDD per write cycle at
50 MHz, Q loads included, with every bit of the word flipped. It is taken over
the second fill of the macro bench, when every cell has been written once
since the supply ramp. The figures come from the macro bench of the sign-off
run of the committed design (``make check``), schematic with the replica
column, completion detector and guard delay extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 30

   * - Figure
     - Limit
     - Value
     - Corner
   * - Write energy per cycle
     - at most 20 pJ
     - **25.1 pJ, missed**
     - tt (3.3 V, 27 C)
   * - Write energy per cycle, first fill after power-up
     -
     - 83.7 pJ
     - tt
   * - Read energy per cycle
     -
     - 18.4 pJ
     - tt

The read energy is the energy of a whole read cycle, averaged over the 16
reads of the second read pass (``read_energy_pj``). The first of those reads
returns the word that the read before it left on DOUT and draws 7.8 pJ. The
others draw 18.3 to 19.7 pJ.

The write energy misses its limit by 5.1 pJ. Three recorded designs gave
29.5, 25.0 and 22.4 pJ, and the timing repair and the drawn core raised the
last to 25.1 pJ. doc/energy.rst records the attempts and what remains.

The macro bench prints the write energy at the other corners as well, at each
corner's own supply, with no limit held:

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Write energy per cycle
     - 25.1 pJ
     - 15.7 pJ
     - 31.7 pJ
     - 16.1 pJ
     - 16.6 pJ
   * - First fill
     - 83.7 pJ
     - 22.2 pJ
     - 114.3 pJ
     - 29.4 pJ
     - 36.9 pJ

The split by block comes from the energy-split run of the committed design at
tt (``make energy``), schematic with the replica column, completion detector
and guard delay extracted. The deck gives each block its own supply and
writes words 0 and 1 twice each with inverted data, so that every write flips
all 16 bits, and takes the mean of the last two writes.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Block
     - Energy per write
   * - control
     - 5.0 pJ
   * - row decoder with the data word line
     - 2.8 pJ
   * - bitline drivers with the bitlines and the replica bitline
     - 4.8 pJ
   * - replica column with its word line
     - 3.5 pJ
   * - completion detector
     - 1.6 pJ
   * - guard delay, code 0
     - 1.3 pJ
   * - the written word's 16 cells and their Q loads
     - 5.0 pJ
   * - sum
     - 24.0 pJ

The sum is about 1 pJ below the macro bench's figure, because the deck
alternates between two words while the macro bench steps through all 16. The
array supply of the deck, which feeds the 224 cells not written since the
supply ramp, is left out, since those cells draw their power-up current.

.. figure:: write_energy_split.png
   :width: 80%

   Write energy by block at tt, from the energy-split run.

7 Supply current with the clock stopped
=======================================

With the clock stopped, the macro draws only leakage. The current is the mean
over the last 10 us of a 100 us stop, after every word has been written. The
figures come from the retention and idle_states benches of the sign-off run
of the committed design (``make check``), schematic with the replica column,
completion detector and guard delay extracted, at ff_hot (3.6 V, 125 C),
where the specification states it.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - State
     - Limit
     - Value
     - Bench
   * - CLK stopped low after writes
     - at most 500 nA
     - 130 nA
     - retention
   * - CLK stopped high after a write
     - at most 500 nA
     - 132 nA
     - idle_states
   * - CLK stopped low after a read
     - at most 500 nA
     - 117 nA
     - idle_states
   * - CLK stopped high after a read
     - at most 500 nA
     - 120 nA
     - idle_states

The cells take most of it. The cell_write run of the write-time tables gives
at most 0.36 nA a cell at ff_hot, about 92 nA for the 256 cells. A cell not
yet written after power-up draws far more, about 6.4 uA at tt.

8 Hold margin
=============

The hold static noise margin is the side of the smaller square that fits in
the butterfly of the cell in hold, with M1 off and the bitline at VSS. The
figures come from the snm bench of the sign-off run of the committed design
(``make check``), schematic of the cell, at 2.7 V and both ends of the
temperature range. The limit is at least 0.7 V.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Temperature
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - -40 C
     - 0.997 V
     - 1.020 V
     - 0.990 V
     - 1.013 V
     - **0.980 V**
   * - 125 C
     - 1.028 V
     - 1.036 V
     - 1.012 V
     - 1.037 V
     - 1.011 V

The worst case is fs_hot devices at 2.7 V and -40 C, where INV1 trips at
1.12 V and the a-low lobe is the smaller. Its butterfly is drawn below from a
run of the snm bench at fs_hot (``signoff sim signoff/sessiletrimram.toml snm
--corner fs_hot --samples 0``), which repeats the sign-off run's figures to
the last digit printed.

.. figure:: hold_butterfly.png
   :width: 50%

   Hold butterfly at fs_hot, 2.7 V, -40 C. The solid square is the SNM.

The mismatch spread comes from the same sign-off run, with 50 samples of
fixed seeds (1 to 50) at each corner, at 2.7 V and the corner's own
temperature, schematic of the cell. The mean is held to at least 0.5 V and the
sigma to at most 0.05 V.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Mean
     - 1.048 V
     - 1.021 V
     - **1.008 V**
     - 1.015 V
     - 1.010 V
   * - Sigma
     - 0.0071 V
     - **0.0113 V**
     - 0.0068 V
     - 0.0108 V
     - 0.0086 V
   * - Lowest sample
     - 1.026 V
     - 0.999 V
     - 0.993 V
     - 0.996 V
     - 0.992 V

The worst mean less four times the worst sigma is 0.963 V. The model's own
mismatch run of 100 cells (seed 11, at each corner's own supply and
temperature, ``doc/model.rst``) puts the SNM 6 sigma below its mean at
0.955 V or more (fs_hot, 2.7 V, 125 C). That tail is a normal law
extrapolated from samples that reach about 2.5 sigma.

A stored 0 whose bitline is driven high, while another word of its column is
written with 1, keeps less margin. The snm bench, which holds the bitline at
VDD, gives 0.23 V for that case at fs_hot and -40 C, the least over the
corners. In the disturb bench of the same run, in which 16 writes to word 15
and 16 reads of words 13 and 14 alternate, all 240 bits of words 0 to 14 hold
at every corner, and node A of every stored 0 stays at least 1.13 V (fs_hot)
below INV1's trip.

9 Power-up
==========

Every cell comes out of the supply ramp holding 0, with node A near 1.0 V,
where INV1 conducts. Each cell draws about 6.4 uA at tt until it is first
written, so every word must be written once after power-up before the supply
current falls to its retention value (doc/failures/power_up_node_a.rst). The
first fill costs 83.7 pJ per write at tt, against 25.1 pJ once every cell has
been written. A power-up clear of the array has not been designed.

The replica cells and the word lines behave as follows through the ramp. The
figures come from the macro, first_write and replica benches of the sign-off
run of the committed design (``make check``), schematic with the replica
column, completion detector and guard delay extracted. In the macro and
first_write benches the supply ramps from 0 to VDD in 8 ns with CLK held high,
and both replica cells are forced into their written state during the ramp.
The replica bench has no ramp and starts its first write with both replicas
left written. Slower ramps were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Limit
     - Worst
     - Range over the corners
   * - M1's threshold less the highest word line from the ramp to the first
       CLK rising (macro bench)
     - at least 0 V
     - 0.34 V (ff_hot)
     - 0.34 to 0.52 V
   * - Bits of word 0 written after one 5 ns clock-low phase with both
       replicas left written, Q and read-back (first_write bench)
     - 32 bits
     - 32
     - 32
   * - Write slack of those writes (first_write bench)
     - at least 0.3 ns
     - 2.35 ns (tt)
     - 2.35 to 3.80 ns
   * - Word line falling after CLK falls, write with both replicas left
       written and no clear before it (replica bench)
     - at least 0 ns
     - 0.76 ns (tt)
     - 0.76 to 1.20 ns

The end-of-write latch is skewed to power up with the write ended, so no word
line rises with CLK held high through the ramp. The completion detector arms
only after it has seen both replicas cleared since WLEN rose, so stale
replicas cannot end a write early. If no clear precedes the first write, CLK
falling ends it, and all 16 bits are still written.

10 Ratings
==========

The kit rates the thick-oxide sg13_hv devices at 3.3 V at 27 C. The specified
3.6 V rail exceeds that rating by 0.3 V. The macro is simulated up to 3.6 V at
125 C, and no reliability figure beyond the kit's own is claimed for that
range.
