=====================================
Block benches at the range crossings
=====================================

The locked corners take the process, supply and temperature together (ss and
sf cold at 2.7 V, ff and fs hot, ff hot at 3.6 V). The ranges allow other
crossings, and ``crossings/crossings.toml`` names six of them. Each block's
shortest bench is run there with ``make crossings`` (``signoff sim`` of each
bench at the six corners, outside CI):

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 20 20

   * - Crossing
     - Devices
     - VDD
     - Temp
     - rppd and MIM
     - Meant for
   * - ``ss_cold``
     - ss
     - 2.7 V
     - -40 C
     - wcs
     - slow and cold
   * - ``ff_hot_low``
     - ff
     - 2.7 V
     - 125 C
     - bcs
     - fast and hot at low supply
   * - ``ss_fast_passives``
     - ss
     - 2.7 V
     - 125 C
     - bcs
     - slow devices, fast passives
   * - ``ff_slow_passives``
     - ff
     - 2.7 V
     - 125 C
     - wcs
     - fast devices, slow passives
   * - ``fs_cold``
     - fs
     - 2.7 V
     - -40 C
     - bcs
     - fs devices cold, INV1's lowest trip
   * - ``ff_cold_high``
     - ff
     - 3.6 V
     - -40 C
     - bcs
     - highest supply cold, fastest devices

At -40 C the word line falls well before CLK, so the margins that remain
are the write slack and the guard delay's least length. Both are shortest
with fast passives, which is why both cold crossings take bcs rppd and MIM.

The replica column, the completion detector and the guard delay are simulated
from their extracted layouts (capacitance only), as in sign-off. The figures
of section 1 were read from the run logs of the one run of ``make crossings``
made on the committed design at the first four crossings. Section 2 gives
the two cold crossings, run later on the design with estimated wire loads on
the predecode lines, BLEN, RDEN and the latch clocks. Every figure that the
benches print is in ``build/crossings/BENCH/spec`` after such a run.

1 Results
=========

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench, figure
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ss_fast_passives``
     - ``ff_slow_passives``
   * - ``snm`` ``snm_v`` (hold SNM, M1 and bitline at VSS)
     - 1.020 V
     - 1.012 V
     - 1.036 V
     - 1.012 V
   * - ``snm`` ``snm_bl_high_v`` (bitline held at VDD)
     - 0.250 V
     - 0.468 V
     - 0.365 V
     - 0.468 V
   * - ``cell_write`` ``write1_ns`` / ``write0_ns``
     - 1.88 / 1.22 ns
     - 1.89 / 1.59 ns
     - 2.57 / 1.99 ns
     - 1.89 / 1.59 ns
   * - ``cell_write`` ``release_margin_v``
     - 0.26 V
     - 0.53 V
     - 0.39 V
     - 0.53 V
   * - ``cell_write`` ``read_ns``
     - 1.00 ns
     - 0.86 ns
     - 1.23 ns
     - 0.86 ns
   * - ``completion_alone`` ``completion_done_delay_ns``
     - 0.53 ns
     - 0.67 ns
     - 0.99 ns
     - 0.67 ns
   * - ``completion_alone`` ``completion_wrong_state_done_v``
     - 8 mV
     - 13 mV
     - 14 mV
     - 13 mV
   * - ``replica`` ``done_minus_settle_ns`` (row ``replica_after_data``, at
       least 0)
     - 1.14 ns
     - 1.44 ns
     - 1.85 ns
     - 1.45 ns
   * - ``replica`` ``wrong_state_wl_fall_after_clk_ns`` (row
       ``stale_replica_backstop``, at least 0)
     - 0.90 ns
     - 1.07 ns
     - 1.31 ns
     - 1.07 ns
   * - ``guard`` ``guard_code0_ns`` (row ``guard_code0``, 0.2 to 2.0 ns)
     - 1.10 ns
     - 0.90 ns
     - 1.28 ns
     - 1.07 ns
   * - ``guard`` code 7
     - 2.90 ns
     - 2.36 ns
     - 3.10 ns
     - 3.03 ns
   * - ``short`` ``bits_ok`` of 32, ``q_after_read_ok`` of 16,
       ``row_faults``, ``backstop_writes``
     - 32, 16, 0, 0
     - 32, 16, 0, 0
     - 32, 16, 0, 0
     - 32, 16, 0, 0
   * - ``short`` ``write_slack_ns`` (at least 0.3)
     - 2.75 ns
     - 3.34 ns
     - 4.13 ns
     - 3.45 ns
   * - ``short`` ``wl_to_clk_fall_ns`` (row ``word_line_before_clk_fall``,
       at least 0.5)
     - 3.09 ns
     - 1.79 ns
     - **-0.28 ns, missed**
     - 1.67 ns
   * - ``short`` ``bl_release_margin_ns`` (row ``bitline_release``, at
       least 0)
     - 2.27 ns
     - 2.79 ns
     - 3.30 ns
     - 2.77 ns
   * - ``short`` ``read_access_ns``
     - 2.73 ns
     - 3.20 ns
     - 4.05 ns
     - 3.21 ns
   * - ``short`` ``powerup_wl_below_vt_v`` (row ``powerup_word_lines``, at
       least 0)
     - 0.52 V
     - 0.34 V
     - 0.43 V
     - 0.34 V

The snm, cell_write and completion_alone benches hold no rppd or MIM device,
so ``ff_hot_low`` and ``ff_slow_passives`` give them the same figures. The
guard delay's eight codes rise in order at all four crossings.

The short bench's figures at ``ss_fast_passives`` in this table predate the
estimated wire loads. Section 3 gives them again from a run with the loads.
The other three crossings were not run again with the loads.

2 Cold crossings
================

Each bench ran once at ``fs_cold`` and ``ff_cold_high`` with ``signoff sim
crossings/crossings.toml BENCH --corner fs_cold,ff_cold_high``. The snm and cell_write benches simulate the
cell's schematic. The completion_alone and guard benches simulate the
extracted detector and guard delay. The replica and short benches simulate
the schematics of the control, decoder, drivers and cells (and read latches
in short) with all three drawn blocks extracted. The cell_write runs use the
bench's hold-leakage point of ``doc/failures/cell_write_cold_leakage.rst``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Bench, figure
     - ``fs_cold``
     - ``ff_cold_high``
   * - ``snm`` ``snm_v`` (hold SNM, M1 and bitline at VSS)
     - 0.980 V
     - 1.205 V
   * - ``snm`` ``snm_bl_high_v`` (bitline held at VDD)
     - 0.232 V
     - 0.482 V
   * - ``cell_write`` ``write1_ns`` / ``write0_ns``
     - 1.54 / 1.07 ns
     - 0.90 / 0.74 ns
   * - ``cell_write`` ``release_margin_v``
     - 0.38 V
     - 0.81 V
   * - ``cell_write`` ``read_ns``
     - 0.91 ns
     - 0.46 ns
   * - ``cell_write`` ``cell_leak_na`` (hold current of one cell)
     - 1.1e-05 nA
     - 4.2e-03 nA
   * - ``completion_alone`` ``completion_done_delay_ns``
     - 0.46 ns
     - 0.22 to 0.25 ns
   * - ``completion_alone`` ``completion_wrong_state_done_v``
     - 6 mV
     - 4 mV
   * - ``replica`` ``done_minus_settle_ns`` (row ``replica_after_data``, at
       least 0)
     - 0.88 ns
     - 0.56 ns
   * - ``replica`` ``wrong_state_wl_fall_after_clk_ns`` (row
       ``stale_replica_backstop``, at least 0)
     - 0.85 ns
     - 0.56 ns
   * - ``guard`` ``guard_code0_ns`` (row ``guard_code0``, 0.2 to 2.0 ns)
     - 0.65 ns
     - 0.34 ns
   * - ``guard`` code 7
     - 1.76 ns
     - 0.89 ns
   * - ``short`` ``bits_ok`` of 32, ``q_after_read_ok`` of 16,
       ``row_faults``, ``backstop_writes``
     - 32, 16, 0, 0
     - 32, 16, 0, 0
   * - ``short`` ``write_slack_ns`` (at least 0.3)
     - 2.28 ns
     - 1.54 ns
   * - ``short`` ``wl_to_clk_fall_ns`` (row ``word_line_before_clk_fall``,
       at least 0.5)
     - 4.00 ns
     - 6.08 ns
   * - ``short`` ``bl_release_margin_ns`` (row ``bitline_release``, at
       least 0)
     - 2.14 ns
     - 1.45 ns
   * - ``short`` ``read_access_ns``
     - 2.50 ns
     - 1.57 ns
   * - ``short`` ``powerup_wl_below_vt_v`` (row ``powerup_word_lines``, at
       least 0)
     - 0.46 V
     - 0.44 V

Every block works and every row holds at both cold crossings. The guard
delay's eight codes rise in order at both. ``ff_cold_high`` is the tightest
case found so far for three rows, though each keeps its margin. Against the
least of the locked corners in the sign-off record, the code-0 guard delay is
0.34 ns (0.57 ns at ff_hot), the write slack 1.54 ns (2.26 ns at tt) and done
after the data settled 0.56 ns (0.95 ns at tt). The hold SNM at ``fs_cold``
equals the hold_snm row's worst case (fs_hot devices at -40 C), since the
snm bench holds no passive device.

The replica bench at both cold crossings and the short bench at ``fs_cold``
reached their first operating point only through ngspice's transient
fallback, which ignores .ic. Both benches check their starting states, and
found them as preset (``wrong_state_bits_ok`` 16 and the wrong-state replica
written, ``replica_preset_ok`` 1), so the figures stand. The presets did not
set those states, however, and a later change may not find them again. The
snm bench's own fallback at ``fs_cold`` is described in
``doc/failures/snm_transient_operating_point.rst``.

3 The miss
==========

At ss devices, 2.7 V and 125 C the word line falls after CLK falls, against
the project's own 0.5 ns before it that holds at every locked corner. The
short bench was run there again with the estimated wire loads (``signoff sim
crossings/crossings.toml short --corner ss_fast_passives``, same netlists as
section 2).
The loads made the miss 0.18 ns worse.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - ``short`` at ``ss_fast_passives``
     - Section 1 run
     - With wire loads
   * - ``bits_ok`` of 32, ``q_after_read_ok`` of 16, ``row_faults``,
       ``backstop_writes``
     - 32, 16, 0, 0
     - 32, 16, 0, 0
   * - ``write_slack_ns`` (at least 0.3)
     - 4.13 ns
     - 4.07 ns
   * - ``wl_to_clk_fall_ns`` (at least 0.5)
     - **-0.28 ns, missed**
     - **-0.46 ns, missed**
   * - ``bl_release_margin_ns`` (at least 0)
     - 3.30 ns
     - 3.48 ns
   * - ``read_access_ns``
     - 4.05 ns
     - 4.17 ns
   * - ``powerup_wl_below_vt_v`` (at least 0)
     - 0.43 V
     - 0.44 V
   * - CLK rising to the word line, in the latest write
     - 3.66 ns
     - 3.89 ns
   * - the word line to wl_end
     - 5.20 ns
     - 5.11 ns
   * - wl_end to the word line falling
     - 1.44 ns
     - 1.48 ns

The three timings at the foot of the table were read from the run's
waveforms at half VDD. All three are longer than at any locked corner, since
both device types are slow and hot at the lowest supply. wl_end still rises
before CLK falls, so no write is left to the clock backstop, every bit is
written and read back, and the bitlines are released after the word line is
below M1's threshold. But the fall of the word line and CLK falling race
there, which the 0.5 ns was kept to prevent.

The self-timed path has time to give: the farthest cell has settled 4.07 ns
before the word line falls, of which the specification asks for 0.3 ns. The
case is listed in ``signoff/pending`` as ``word_line_before_clk_fall_ss_hot``
and is not yet mended. Since the word line now falls 10.48 ns after CLK rises
there, a clock high phase of at least 11.0 ns would keep 0.5 ns at that
crossing with the design as it is. That is read from the timings above and
was not simulated.
