=====================================
Block benches at the range crossings
=====================================

The locked corners take the process, supply and temperature together (ss and
sf cold at 2.7 V, ff and fs hot, ff hot at 3.6 V). The ranges allow other
crossings, and each block's shortest bench was run once at four of them with
``make crossings`` (``crossings/crossings.toml``, ``signoff sim`` of each
bench at the four corners, outside CI):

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

The replica column, the completion detector and the guard delay are simulated
from their extracted layouts (capacitance only), as in sign-off. The figures
below were read from the run logs of the one run of ``make crossings`` made
for this record on the committed design; every figure that the benches print
is in ``build/crossings/BENCH/spec`` after such a run.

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

2 The miss
==========

At ss devices, 2.7 V and 125 C the word line falls 0.28 ns after CLK falls,
against the project's own 0.5 ns before it that holds at every locked corner
(least 0.72 ns, at fs_hot). In the short bench's writes there, CLK to the word
line takes 3.66 ns, the word line to wl_end 5.20 ns and wl_end to the word
line falling 1.44 ns, all of them longer than at any locked corner, since
both device types are slow and hot at the lowest supply. wl_end still rises
before CLK falls, so no write is left to the clock backstop, every bit is
written and read back, and the bitlines are released 3.3 ns after the word
line is below M1's threshold. But the fall of the word line and CLK falling
race there, which the 0.5 ns was kept to prevent.

The self-timed path has time to give: the farthest cell has settled 4.1 ns
before the word line falls, of which the specification asks for 0.3 ns. The
case is listed in ``signoff/pending`` as ``word_line_before_clk_fall_ss_hot``
and is not yet mended. Since the word line falls 10.3 ns after CLK rises
there, a clock high phase of at least 10.8 ns would keep 0.5 ns at that
crossing with the design as it is; that is read from the timings above and
was not simulated.
