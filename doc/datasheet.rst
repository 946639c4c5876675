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

Each table below names the bench that gave its figures and what it
simulated. Most figures come from one run, the sign-off run of ``.ci/run`` on
a clean clone of commit b78cf9c, called the sign-off run below. Its
whole-macro benches simulate the schematic of the control, decoder, drivers,
read latches and array, with the replica column, completion detector and
guard delay extracted from their drawn layouts (capacitance only). The model
bench runs the replica bench's deck on the same netlists at each corner as
its transistor reference. The guard delay and the completion detector are
also simulated alone from their extracted layouts, and the cell benches
simulate the schematic of one cell. The write-time model's figures, in
section 5, come from the model and say so. The few figures from runs outside
CI name their run.

1 Block diagram
===============

The macro contains the blocks below. The replica column, the completion
detector and the guard delay are drawn in Magic from the kit's device
generators. The other blocks are schematics with estimated wire loads on the
word lines, bitlines, read lines and Q outputs. BLEN, RDEN, the latch clocks
ck and ckb and each of the 12 predecode lines carry an estimated 20 fF.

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
``make layout`` draws. This picture, the energy split and the hold butterfly
further on are made by ``make datasheet-plots``.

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

The benches run at the five locked corners below, except the retention and
held_high benches, which run at ff_hot only. The benches load each Q with
35 fF, the trim input and an estimate of its wire.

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

In the sign-off run the macro bench writes a checkerboard and its inverse
into all 16 words at 50 MHz and reads them back, with 992 of 992 bits correct
at every corner. The Q outputs of words 0 to 14, compared after each of its
two read passes, are right in 480 of 480 bits at every corner. The retention
bench of the same run writes a different code into every word at ff_hot and
reads it back, with 496 of 496 bits correct. All of these figures are from
the schematic with the three drawn blocks extracted.

DLY[2:0] is a static code. It must change only while CLK is low, followed by
one clock cycle with EN low before the next write. A code switch while a
write is in progress connects a deselected code capacitor, held at VSS, to
the guard delay's starved node, which can end that write early. While WLEN
is low an unstarved device holds the starved node at VDD and recharges a
newly connected capacitor. No bench changes DLY during operation.

DLY[2:0] is tied to code 0, the only code that the whole-macro benches run.
The other codes were simulated on the guard delay alone, in the guard bench
of ``signoff/guard_delay.toml`` in the same CI run (extracted layout of the
guard delay, with a copy of the end latch, two writes at each code). They
lengthen the word-line pulse by their difference to code 0, which comes out
of the 0.59 ns between the word line's fall and CLK falling at fs_hot. Read
from the table below, code 1 would leave about 0.06 ns there, which was not
simulated. The drawn code capacitors extract at about 1 : 1.4 : 2.1 instead
of 1 : 2 : 4, so code 4 adds only 0.02 to 0.06 ns over code 3 (listed in
``signoff/pending``). The guard bench raises done about 3 ns after run, before
the bias has settled, so the table gives longer delays than a write does: in a
write, code 0 takes the times of section 5 (0.51 to 0.81 ns from done to
wl_end). The delay from done to wl_end, the longer of the two writes, is:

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
     - 0.60 ns
     - 1.11 ns
     - 0.57 ns
     - 0.70 ns
     - 1.26 ns
   * - 1
     - 0.80 ns
     - 1.57 ns
     - 0.72 ns
     - 0.95 ns
     - 1.78 ns
   * - 2
     - 0.94 ns
     - 1.79 ns
     - 0.83 ns
     - 1.09 ns
     - 2.03 ns
   * - 3
     - 1.19 ns
     - 2.15 ns
     - 1.03 ns
     - 1.34 ns
     - 2.48 ns
   * - 4
     - 1.22 ns
     - 2.20 ns
     - 1.05 ns
     - 1.37 ns
     - 2.52 ns
   * - 5
     - 1.41 ns
     - 2.47 ns
     - 1.21 ns
     - 1.56 ns
     - 2.86 ns
   * - 6
     - 1.57 ns
     - 2.69 ns
     - 1.35 ns
     - 1.73 ns
     - 3.11 ns
   * - 7
     - 1.72 ns
     - 2.90 ns
     - 1.48 ns
     - 1.88 ns
     - 3.38 ns

4 Timing
========

The clock and the inputs must meet the times below. The whole-macro benches
run CLK at 50 MHz with a 10 ns high phase and change the inputs at CLK
falling. The measured rows other than setup and hold come from the macro
bench of the sign-off run, schematic with the replica column, completion
detector and guard delay extracted.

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
       (least 0.59 ns, fs_hot, macro bench)
   * - CLK low
     - 5 ns
     -
     - the replica clear and the bitline release, shown by the macro bench's
       first write, which follows a single 5 ns low phase from power-up with
       both replicas stale, at every corner
   * - EN, WE, A, D setup to CLK rising
     - 1 ns
     -
     - the setup_hold bench needed 0.043 ns at most, on read and write
       cycles at the five corners (table below)
   * - EN, WE, A, D hold after CLK rising
     - 1 ns
     -
     - the setup_hold bench needed 0.70 ns at most (table below)
   * - Read access, CLK rising to DOUT within 10% of its rail
     -
     - 3.78 ns
     - fs_hot, macro bench

The input latches close at CLK rising, so setup and hold are taken about
that edge. The benches change every input at CLK falling, which is always
inside these times. The setup_hold bench (``make setup-hold``, outside CI)
simulates the control block with the row decoder, the 16 write drivers, the
word-line and bitline loads of 16 cells with their wire estimates, the BLEN
and RDEN wires, and the replica column, completion detector and guard delay
extracted from their layouts, every input through a bench inverter pair with
0.2 ns edges. Each transient runs a read pair and a write pair, each pair a
setup cycle and a hold cycle, and the inputs (EN and WE among them) move in
both directions in 0.05 ns steps about CLK rising. A read passes when the A
and D latches hold the right value and RDEN is high 1 ns before CLK falls,
with BLEN low throughout. A write passes when word line 5 alone rises, RDEN
stays low and every bitline is within 10% of its written value at the last
instant word line 5 is above half VDD. A negative setup means that the input
may still change after CLK rises, and each figure is at most one step
pessimistic. The figures below are from one run of ``make setup-hold`` on
the design as committed, schematic with the three drawn blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Setup, read cycles
     - -0.005 ns
     - 0.035 ns
     - 0.012 ns
     - 0.043 ns
     - 0.021 ns
   * - Hold, read cycles
     - 0.488 ns
     - 0.595 ns
     - 0.521 ns
     - 0.540 ns
     - **0.704 ns**
   * - Setup, write cycles
     - 0.025 ns
     - 0.041 ns
     - 0.034 ns
     - 0.022 ns
     - **0.043 ns**
   * - Hold, write cycles
     - 0.439 ns
     - 0.546 ns
     - 0.471 ns
     - 0.490 ns
     - 0.654 ns

Read setup is set by EN and WE, which pass two gates before their latches,
write setup by the write taking place at all, and both holds by D falling
after CLK rises. The hold grew from the 0.25 ns of the earlier read-only
bench with the 20 fF wire estimates on the latch clocks, which delay the
latches' closing: the earlier bench run on the present circuit gives the
same hold at tt, 0.488 ns.

The figures at each corner, from the macro bench of the sign-off run
(schematic with the three drawn blocks extracted), are below. The last row is
the least over every CLK rising that follows a write. Below M1's threshold
the NMOS of the replica bitline's sense inverter is off, so WLEN cannot rise
at a read's edge before the bitline has been driven again.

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
     - 2.34 ns
     - 2.85 ns
     - 2.42 ns
     - 2.37 ns
     - 3.78 ns
   * - Word line falling to CLK falling
     - 4.17 ns
     - 2.96 ns
     - 3.89 ns
     - 3.92 ns
     - 0.59 ns
   * - Bitline falling after the word line is below M1's threshold
     - 2.11 ns
     - 2.38 ns
     - 2.29 ns
     - 2.07 ns
     - 3.14 ns
   * - M1's threshold less the replica bitline at CLK rising after a write
     - 0.60 V
     - 0.70 V
     - 0.46 V
     - 0.67 V
     - 0.49 V

At the crossing of ss devices, 2.7 V and 125 C, which is not a locked corner,
the word line falls 0.46 ns after CLK falls with a 10 ns high phase. That
figure comes from the crossing run with the wire loads recorded in
doc/crossings.rst (``make crossings``, outside CI, short bench, schematic with
the replica column, completion detector and guard delay extracted). Every bit
is still written and read back there, and wl_end still ends every write, but
the word line's fall races CLK falling. Read from the crossing's timings, and
not simulated, a high phase of at least 11.0 ns would keep 0.5 ns there.

5 Write time
============

The write is self-timed. The table gives the times from CLK rising at each
corner, from the replica bench's deck as the model bench runs it in the
sign-off run. The deck drives the replica column, the completion detector
and the guard delay, extracted, with the schematic control and decoder and a
data word of 16 columns. It writes word 0 three times, the first with both
replicas left written (section 9), and the table is taken from the other
two. Each time is the later of those two writes, which differ by 0.01 ns at
most. The next two rows give the lesser of the two. The last row gives the
write slack of the macro bench in the same run, least over all its writes.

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
     - 1.45 ns
     - 1.65 ns
     - 1.57 ns
     - 1.45 ns
     - 2.35 ns
   * - farthest data cell settled within 10%
     - 3.50 ns
     - 4.34 ns
     - 3.61 ns
     - 3.68 ns
     - 5.66 ns
   * - replica R1 at 90%
     - 3.92 ns
     - 4.95 ns
     - 3.99 ns
     - 4.16 ns
     - 6.39 ns
   * - replica R0 at 90%
     - 3.75 ns
     - 4.27 ns
     - 4.04 ns
     - 3.64 ns
     - 6.13 ns
   * - done rising
     - 4.40 ns
     - 5.42 ns
     - 4.57 ns
     - 4.64 ns
     - 7.16 ns
   * - wl_end rising
     - 4.91 ns
     - 6.04 ns
     - 5.10 ns
     - 5.17 ns
     - 7.97 ns
   * - word line falling through half VDD
     - 5.76 ns
     - 7.01 ns
     - 6.02 ns
     - 6.03 ns
     - 9.33 ns
   * - done after the data settled (at least 0)
     - 0.88 ns
     - 1.08 ns
     - 0.96 ns
     - 0.96 ns
     - 1.50 ns
   * - write slack, replica bench's deck
     - 2.26 ns
     - 2.67 ns
     - 2.41 ns
     - 2.35 ns
     - 3.66 ns
   * - write slack, macro bench (at least 0.3 ns)
     - 2.22 ns
     - 2.64 ns
     - 2.34 ns
     - 2.25 ns
     - 3.62 ns

The write slack is the time from the farthest cell settling within 10% of its
rails to its word line falling through half VDD. Neither the two timed
writes of the deck nor any write of the macro bench was ended by CLK falling.

The completion detector alone, in the completion_alone bench of
``signoff/completion.toml`` in the same CI run (extracted layout, two writes
at each corner), raises done 0.39 to 0.87 ns (fs_hot) after the last replica
node has passed 90% of its swing, against at most 1 ns. With one replica not
cleared, done stays at 0.013 V or below while WLEN is high, against at most
0.27 V.

The cell alone writes as follows, from word line at half VDD to Q within 10%
of its new rail with a 35 fF Q load and bench drivers on the bitline and word
line. The sign-off run does not run the cell_write bench. These figures come
from ``signoff sim signoff/sessiletrimram.toml cell_write`` at the five
locked corners with the cell and bench as committed, schematic of the cell
(the run recorded in ``doc/failures/cell_write_cold_leakage.rst``).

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
decoder. The figures below come from the model bench of the sign-off run,
from the model fitted to block simulations at each corner and compared with
the transistor run of the replica bench's deck at the same corner. The
model's time from the word line rising to the farthest cell settled is 8.0
to 9.9% short of the transistors', and its word-line pulse is within -11.6 to
+3.3% of theirs, against the 15% that ``model_write_time`` allows.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Settle, model against transistors
     - -9.6%
     - -8.7%
     - -9.9%
     - -9.5%
     - -8.0%
   * - Word-line pulse, model against transistors
     - -7.4%
     - +3.3%
     - -11.6%
     - -5.6%
     - +1.1%
   * - INV1's trip, sigma
     - 11.8 mV
     - 11.1 mV
     - 12.5 mV
     - 11.1 mV
     - 11.3 mV
   * - Node A 1 ns into the write, sigma
     - 6.5 mV
     - 5.6 mV
     - 6.4 mV
     - 5.5 mV
     - 5.6 mV
   * - Write margin
     - 70.2 sigma
     - 44.0 sigma
     - 86.1 sigma
     - 42.4 sigma
     - 61.3 sigma
   * - Write margin, 95% lower bound
     - 62.1 sigma
     - 38.9 sigma
     - 75.9 sigma
     - 37.5 sigma
     - 54.3 sigma
   * - Write fails per bit
     - 8e-116
     - 5e-89
     - 1e-125
     - 3e-87
     - 1e-108
   * - Trip window, node A at 1 ns less the trip less 4.75 sigma (at least 0)
     - 0.80 V
     - 0.44 V
     - 1.04 V
     - 0.43 V
     - 0.62 V

The spreads come from the model's fixed-seed mismatch runs of 100 cells
(seed 11 for the trip, seed 12 for node A), at each corner's own supply and
temperature. The write margin is node A less INV1's trip at the time the
write must have tripped INV1, in sigmas of their combined spread and of R1's
spread in its time to trip. Its lower bound holds at 95% confidence from the
100 samples. The fail probability takes the normal law beyond the 2.5 sigma
that the samples reach, with the uncertainty of their means and sigmas
carried by Student's t. At sf_cold, the worst corner, it is 3e-87 per bit,
far under the stretch figure of 1e-6. It shows that mismatch of M1, INV1 and
R1 alone does not fail a write, and says nothing of a defect or of a tail
far from normal.

The plot shows the model against the transistors over supply at typical
devices, from ``make model-records`` (outside CI). Those records were made
with an earlier state of the model bench and have not been rerun since
(``doc/model.rst``, section 5).

.. figure:: write_time.png
   :width: 100%

   Write time against VDD at -40, 27 and 125 C, typical devices: model lines
   and transistor points (replica bench).

6 Energy
========

The write energy is the energy drawn from the macro's VDD per write cycle at
50 MHz, Q loads included, with every bit of the word flipped. It is taken over
the second fill of the macro bench, when every cell has been written once
since the supply ramp. The figures come from the macro bench of the sign-off
run, schematic with the replica column, completion detector and guard delay
extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 30

   * - Figure
     - Limit
     - Value
     - Corner
   * - Write energy per cycle
     - at most 20 pJ
     - **26.1 pJ, missed**
     - tt (3.3 V, 27 C)
   * - Write energy per cycle, first fill after power-up
     -
     - 85.0 pJ
     - tt
   * - Read energy per cycle
     -
     - 21.0 pJ
     - tt

The read energy is the energy of a whole read cycle, averaged over the 16
reads of the second read pass (``read_energy_pj``). Each of those reads
follows a write to word 15 and returns the opposite data of the read before
it, so every read line and every DOUT bit toggles (section 8). The run prints
only the mean, so the energy of each read cannot be given.

The write energy misses its limit by 6.1 pJ. Three recorded designs gave
29.5, 25.0 and 22.4 pJ on the schematic. The timing repair and the drawn
core added 2.6 pJ to the last, and the estimated wire loads on BLEN, RDEN,
the latch clocks and the predecode lines 1.0 pJ more. doc/energy.rst records
the attempts and what remains.

The macro bench prints these energies at the other corners as well, at each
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
     - 26.1 pJ
     - 16.3 pJ
     - 33.0 pJ
     - 16.8 pJ
     - 17.3 pJ
   * - First fill
     - 85.0 pJ
     - 22.9 pJ
     - 118.2 pJ
     - 30.1 pJ
     - 37.8 pJ
   * - Read energy per cycle
     - 21.0 pJ
     - 12.7 pJ
     - 27.0 pJ
     - 13.0 pJ
     - 13.7 pJ

The split by block comes from the energy-split run of the committed design at
tt with the wire loads (``make energy``, outside CI), schematic with the
replica column, completion detector and guard delay extracted. The deck gives
each block its own supply and writes words 0 and 1 twice each with inverted
data, so that every write flips all 16 bits, and takes the mean of the last
two writes.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Block
     - Energy per write
   * - control
     - 5.70 pJ
   * - row decoder with the data word line
     - 2.98 pJ
   * - bitline drivers with the bitlines and the replica bitline
     - 4.84 pJ
   * - replica column with its word line
     - 3.50 pJ
   * - completion detector
     - 1.64 pJ
   * - guard delay, code 0
     - 1.34 pJ
   * - the written word's 16 cells and their Q loads
     - 5.00 pJ
   * - sum
     - 24.99 pJ

The sum is 1.1 pJ below the macro bench's figure, because the deck
alternates between two words while the macro bench steps through all 16. The
array supply of the deck, which feeds the 224 cells not written since the
supply ramp, is left out, since those cells draw their power-up current.

.. figure:: write_energy_split.png
   :width: 80%

   Write energy by block at tt, from the energy-split run.

7 Supply current with the clock stopped
=======================================

With the clock stopped, the macro draws only leakage. The figures come from
the retention bench of the sign-off run, schematic with the replica column,
completion detector and guard delay extracted, at ff_hot (3.6 V, 125 C),
where the specification states the retention current. The bench writes a
different code into every word, holds CLK high for 100 us after the last
write and then low for 100 us, reads every word back, and holds CLK high and
then low for 100 us each after the last read. The inputs are low in every
stop. Each current is the mean over the last 10 us of its stop.

.. list-table::
   :header-rows: 1
   :widths: 38 16 12 34

   * - State
     - Limit
     - Value
     - Row
   * - CLK stopped low after writes
     - at most 500 nA
     - 132 nA
     - ``retention_current``
   * - CLK stopped high after a write
     - at most 500 nA
     - 133 nA
     - ``idle_high_after_write``
   * - CLK stopped low after a read
     - at most 500 nA
     - 116 nA
     - ``idle_low_after_read``
   * - CLK stopped high after a read
     - at most 500 nA
     - 118 nA
     - ``idle_high_after_read``

The cells take most of it. The cell_write run of section 5 gives at most
0.36 nA a cell at ff_hot, about 92 nA for the 256 cells. A cell not yet
written after power-up draws far more, about 6.4 uA at tt.

With CLK held high after a write, the write drivers must still release the
bitlines. The held_high bench of the sign-off run (ff_hot, same netlists)
writes word 0 after the supply ramp and holds CLK high for 300 ns, and
wl_end ends that write. Over the last 100 ns the highest data or replica
bitline is 3.7 uV, against at most 0.27 V (10% of the lowest supply). The
bench's supply current is not a figure, since the 15 words not yet written
still draw their power-up current.

8 Hold margin
=============

The hold static noise margin is the side of the smaller square that fits in
the butterfly of the cell in hold, with M1 off and the bitline at VSS. The
figures come from the snm bench of the sign-off run, schematic of the cell,
at 2.7 V and both ends of the temperature range. The limit is at least
0.7 V. The bench sweeps the curves in 2 mV steps, which give every figure of
this section's tables as 1 mV steps did, to the last digit printed
(``signoff sim`` of the bench at each corner with both steps).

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
--corner fs_hot --samples 0``, outside CI), with the bench's earlier 1 mV
steps. The cell is unchanged since that run, and the sign-off run gives the
same figures to the last digit printed.

.. figure:: hold_butterfly.png
   :width: 50%

   Hold butterfly at fs_hot, 2.7 V, -40 C. The solid square is the SNM.

The mismatch spread comes from the snm bench of the same run, with 50
samples of fixed seeds (1 to 50) at each corner, at 2.7 V and the corner's
own temperature, schematic of the cell. The mean is held to at least 0.5 V
and the sigma to at most 0.05 V.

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
mismatch run of 100 cells in the model bench of the sign-off run (seed 11,
at each corner's own supply and temperature, ``doc/model.rst``) puts the SNM
6 sigma below its mean at 0.952 V or more (fs_hot, 2.7 V, 125 C). That tail
is a normal law extrapolated from samples that reach about 2.5 sigma.

A stored 0 whose bitline is driven high, while another word of its column is
written with 1, keeps less margin. The snm bench, which holds the bitline at
VDD, gives 0.23 V for that case at fs_hot and -40 C, the least over the
corners.

The disturb part of the macro bench is its second read pass. It reads word
15 first, while it still holds its inverse checkerboard, and then words 0 to
14 in turn, each after a write to word 15 whose data toggles every bit
(0xFFFF, 0x0000, and so on); one more such write ends the run. Every bitline
and every read line toggles. From the first of those reads to the end of the
run, every bit of words 0 to 14 is checked to stay within 10% of its rail,
and node A of every stored 0 is compared with INV1's trip, taken on a spare
cell of the same deck.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Bits of words 0 to 14 held (at least 240)
     - 240
     - 240
     - 240
     - 240
     - 240
   * - INV1's trip less the highest stored-0 node A (at least 0.5 V)
     - 1.61 V
     - 1.52 V
     - 1.52 V
     - 1.53 V
     - **1.18 V**

The highest stored-0 node A over that part lies below VSS at every corner
(-0.03 V at ff_hot to -0.34 V at ss_cold). When a word line falls after a
write of 0, M1's gate capacitance pulls node A below VSS. M2, whose gate is
then at VSS, does not conduct while node A is below Q, so only leakage
brings node A back, slowly when cold. A node
A below VSS holds INV1 further off, so the margin above is the larger for
it.

9 Power-up
==========

Every cell comes out of the supply ramp holding 0, with node A near 1.0 V,
where INV1 conducts. Each cell draws about 6.4 uA at tt until it is first
written, so every word must be written once after power-up before the supply
current falls to its retention value (doc/failures/power_up_node_a.rst). The
first fill costs 85.0 pJ per write at tt, against 26.1 pJ once every cell has
been written (macro bench of the sign-off run). A power-up clear of the array
has not been designed.

The replica cells and the word lines behave as follows through the ramp. The
figures come from the macro bench of the sign-off run and from the replica
bench's deck as the model bench runs it in the same run, schematic with the
replica column, completion detector and guard delay extracted. In the macro
bench the supply ramps from 0 to VDD in 8 ns with CLK held high. Preset
currents that rise from zero with the supply force both replica cells into
their written state and stop 0.5 ns after the ramp. CLK then falls, and the
first write, of word 0, follows after a single 5 ns clock-low phase, so that
this phase alone must clear both replicas. The replica bench's deck has no
ramp and starts its first write with both replicas left written and no clear
before it. Slower ramps were not simulated.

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
     - 0.34 to 0.53 V
   * - Both replicas in their written state after the ramp, so that the first
       write meets stale replicas (macro bench)
     - 1
     - 1
     - 1
   * - Bits of word 0 written by that first write, Q and read-back (macro
       bench)
     - 32 bits
     - 32
     - 32
   * - Write slack of that write (macro bench)
     - at least 0.3 ns
     - 2.30 ns (tt)
     - 2.30 to 3.76 ns
   * - Word line falling after CLK falls, write with both replicas left
       written and no clear before it (replica bench's deck)
     - at least 0 ns
     - 0.79 ns (tt)
     - 0.79 to 1.26 ns
   * - Nodes of the replica bench's deck set by its stimulus and more than
       10% off their levels at its first time point
     - 0
     - 0
     - 0

The first write's slack is printed only if wl_end, not CLK falling, ended
that write, so the 5 ns low phase clears both replicas at every corner. The
replica bench's deck reaches its operating point only through ngspice's
transient fallback. The last row shows that the 34 nodes its stimulus sets
start at their levels, so that no figure of the deck depends on the point
found.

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
range. Node A of each cell is coupled beyond the rails when its word line
switches: above VDD in a write that leaves a 1, and below VSS after a write
of 0. INV1's gate therefore sees more than VDD, and no reliability figure is
claimed for that either.
