=============================
sessiletrimram design review
=============================

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification, the plan and the locked limits. Each finding below was
shown by a worked case, and the plan was changed before design started. The
table gives each finding in short, its severity, what the design does about it
and the bench or run that now shows it closed. A finding marked open has no
covering run yet, and its row in ``signoff/pending`` says why.

1 Findings of the plan review
=============================

The findings are listed as the review numbered them.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A stored 0 whose bitline sits high is held only through the PMOS cut-off
       device, so M1's leakage lifts node A at 125 C and INV1, skewed low for the
       write at sf_cold, loses its hold margin.
     - serious
     - Bitlines return to VSS after every write. INV1's trip window is settled
       on single-cell benches before the array. The benches showed the
       opposite of the plan's sizing: M2's well junction, not M1, lifts node A
       at 125 C, so M2 is minimum and M1 wide
       (``doc/failures/bitcell_node_a_float.rst``).
     - ``cell_write`` at sf_cold and ss_cold; ``snm`` (``snm_v`` and
       ``snm_bl_high_v``) at every corner at -40 and 125 C
   * - R2
     - The replica finishes before the farthest data cell, because its Q is
       lightly loaded, its word line skips the row NAND and a mid-rail detector
       fires half a transition early.
     - serious
     - Two replica cells, one per write direction, each Q loaded like a data Q.
       The replica word line runs through a copy of a row's NAND and driver. The
       detector needs both nodes of both cells past its trip points.
     - ``replica`` bench, project row ``replica_after_data``
       (``done_minus_settle_ns`` at least 0) at every corner; ``macro``
       ``write_slack_ns`` at every corner, with the replica column, detector
       and delay extracted. The static detector gates trip at 0.61 to 0.71 of
       VDD, not 90%, and the guard delay covers the rest of the swing.
   * - R3
     - A replica that powers up written, or a clear cut short, lets the armed
       detector fire at once and the word is lost.
     - serious
     - Clear devices in every clock-low phase, once WLEN and the replica word
       line are low. The detector arms only on seeing both replicas cleared
       after WLEN rose.
     - ``replica`` bench's deck with the replicas started in the wrong state
       (run by the ``model`` bench), project row ``stale_replica_backstop``;
       the ``macro`` bench's first write, after a single 5 ns clock-low phase
       from a supply ramp with both replicas preset wrong (rows
       ``first_write_function``, ``first_write_slack``,
       ``first_write_replica_preset``)
   * - R4
     - A delay chain starved on both edges, with its bias gated by WLEN, cannot
       return after a write, and floating idle stages draw current.
     - serious
     - Only the timing edge is starved. The chain returns through unstarved
       devices, wl_end is gated by WLEN and every stage is tied to a rail while
       the bias is off.
     - ``guard`` bench (two writes in a row, eight codes); ``macro`` back-to-back
       writes; ``retention``
   * - R5
     - A dead replica lets every write end at CLK falling while bits, slack and
       energy still pass.
     - serious
     - The macro bench prints no ``write_slack_ns`` when any write was ended by
       CLK falling rather than by wl_end.
     - ``macro`` (``backstop_writes``); planted fault ``detector_stuck_low``,
       caught by the detector's own row ``completion_done_delay`` in
       ``signoff/completion.toml``
   * - R6
     - One macro run of about 4,000 PSP devices over 64 cycles takes 30 to 70
       minutes, and faults aimed at macro rows would rerun it at every corner.
     - serious
     - A 4-cycle deck is timed first and the bench minutes set from it. Only
       measured nodes are saved. Faults are aimed at short benches.
     - run times recorded in the README
   * - R7
     - Write energy is 18 to 20 pJ net by net, not 15.
     - serious
     - Minimum clocked devices, a clear by device rather than a second word-line
       pulse, bench input drivers on their own supply. Three designs were
       measured (29.5, 25.0 and 22.4 pJ); the timing repair F2 and the drawn
       core raised it to 25.1 pJ, and the wire estimates of G1 to 26.1 pJ.
       The row stays unmet with its analysis in ``doc/energy.rst``.
     - ``macro`` ``write_energy_pj`` at tt; ``make energy`` for the split
   * - R8
     - An rhigh bias makes the guard delay 2.4 times shorter at ff_hot than at
       sf_cold.
     - serious
     - rppd bias. The code is chosen at the hot corners and checked at ss_cold.
     - ``guard`` bench over codes and corners; ``macro`` ``write_slack_ns`` at
       ff_hot and fs_hot
   * - R9
     - Eight front-end stages put the word line's fall close to CLK falling at
       ss_cold.
     - minor
     - fs_hot, not ss_cold, turned out to be the slow corner of the control
       and decoder. The front end was rebuilt (F2 below) and at least 0.5 ns
       between the word line's fall and CLK falling is held at every corner.
     - ``macro`` ``wl_to_clk_fall_ns`` at every corner, project row
       ``word_line_before_clk_fall``
   * - R10
     - The 3.6 V rail exceeds the 3.3 V rating of the thick-oxide devices.
     - minor
     - The exceedance is stated and no compliance is claimed.
     - README, section on ratings; datasheet, section on ratings

2 Cases of the second review
============================

Two more cases were found later by reading the plan. Both held for the plan
and are closed in the design as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A predecoder line that ignores one address bit selects two rows of equal
       parity. In a checkerboard both rows hold the same data, so every bit
       passes while a write to word 2 overwrites word 0. Swapped data columns
       of equal parity pass in the same way.
     - serious
     - The macro bench withholds ``bits_ok`` unless each cycle raises exactly
       the addressed row's WWL or RWL and no other. A second bench writes and
       reads back a different, non-periodic code in every word.
     - ``macro`` ``row_faults`` (project row ``single_row_access``);
       ``retention`` ``bits_ok`` at ff_hot (project row ``unique_codes``)
   * - S2
     - The bitline drivers were released after WLEN fell, not after the word
       line, which still falls through the row NAND and a loaded driver. A
       bitline falling while M1 is on and M2 off discharges a written 1.
     - serious
     - The drivers release only when the replica word line, a copy of a row's
       NAND, driver and load, is sensed below M1's threshold at its far end.
       The macro bench withholds ``bits_ok`` when a bitline written high moves
       before its own word line is below M1's threshold.
     - ``macro`` ``bl_release_margin_ns`` at every corner (project row
       ``bitline_release``)

3 Findings of the review of the first circuit
=============================================

The landed schematic of the first circuit was read by a reviewer who had not
designed it (netlists, benches and measurements), and its findings were
checked against a sign-off run of all five corners and a whole-macro run with
the clock stopped high. Each is closed in the circuit or the benches as
follows.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - BLEN was wr AND (ck1 OR wlen OR rwwl_high), and the guard-delay bias
       followed it, so a clock stopped high after a write kept every bitline
       written 1 at VDD and the bias on: 10.9 uA at ff_hot, and node A of the
       stored zeros of those columns at 0.65 to 0.90 V.
     - serious
     - BLEN is (wr AND CLK AND endlb) OR rwwl_high. The write term ends with
       wl_end or CLK falling, and the replica word line sensed low releases
       the drivers and the bias, whatever CLK does
       (``doc/failures/bitline_enable_clock_high.rst``). The first run of the
       new bench then found R0's node A leaking up through its PMOS clear
       device, fixed by NMOS clears
       (``doc/failures/replica_clear_junction.rst``).
     - ``retention`` at ff_hot, project row ``idle_high_after_write``
       (133 nA), with ``idle_low_after_read`` and
       ``idle_high_after_read``; ``held_high`` at ff_hot, project row
       ``bitlines_released_clock_high``, which catches the planted fault
       ``blen_without_end``
   * - F2
     - At fs_hot the word line fell 0.08 ns after CLK fell: CLK to the word
       line 4.5 ns, cells settled 2.2 ns later, wl_end 2.1 ns after that and
       the word line low 1.3 ns later.
     - serious
     - Latches transparent while CLK is low instead of flip-flops, no
       delayed-clock chains, WLEN started by the replica bitline sensed at
       half VDD, and, once the completion detector and guard delay were drawn
       and their wiring slowed them at fs_hot, a stronger done stack and a
       guard-delay foot of eight fingers on a 27x bias mirror
       (``doc/failures/write_end_clock_race.rst``). The clock's high time is
       stated in the README.
     - ``macro`` ``wl_to_clk_fall_ns`` at every corner, project row
       ``word_line_before_clk_fall`` (at least 0.5 ns)
   * - F3
     - The disturb bench read word 14 sixteen times with the same data, so no
       read line toggled, and the macro bench compared Q only after each fill.
     - serious
     - The disturb readbacks are the macro bench's second read pass, in
       which consecutive reads return opposite data, word 15 first and each
       read of words 0 to 14 following a toggling write to word 15. The macro bench compares every Q after
       each read pass too, apart from the locked ``bits_ok``.
     - ``macro`` ``bits_ok`` and ``disturb_bits_held`` at every corner;
       ``macro`` ``q_after_read_ok``, project row ``q_after_read``
   * - F4
     - The disturb bench watched Q only, while a stored 0 could drift towards
       INV1's trip unseen.
     - minor
     - The macro bench saves node A of the 120 stored zeros of words 0 to 14
       and prints the highest over its disturb part beside INV1's trip,
       measured in the same deck on a spare cell.
     - ``macro`` ``node_a_margin_v`` at every corner, project row
       ``node_a_margin`` (at least 0.5 V, which keeps node A under INV1's
       NMOS threshold)
   * - F5
     - At -40 C the disturb deck's 1 Tohm shunt and the solver's gmin were
       taken to be stronger than M1's leakage on node A.
     - minor
     - The macro and snm decks run with ``gmin=1e-15`` and no shunt. The
       shunt moved node A by at most 0.2 mV and the trip by 1 mV at ss_cold.
       ngspice's gmin does not reach the kit's MOS model, which keeps its own
       1e-15 S from drain to source, so the nominal cold figures are the same
       with either gmin. In the mismatch runs of the snm bench the lowered
       gmin removed some samples that showed node A at 0.9 mV with the
       bitline at VDD, and sigma at ss_cold fell from 0.0156 to 0.0113 V.
     - ``macro`` and ``snm`` at ss_cold and sf_cold, in CI
   * - F6
     - The macro bench cleared its preset replicas in two clock-low phases
       before the first write, so it did not test a stale replica.
     - minor
     - The macro bench's first write follows a single clock-low phase of
       5 ns, the shortest the README allows, after a supply ramp with both
       replicas preset to their written state.
     - ``macro`` at every corner, project rows
       ``first_write_function``, ``first_write_slack`` and
       ``first_write_replica_preset``
   * - F7
     - The replica and guard benches ran in no row, so CI never repeated what
       they showed for R2 to R4.
     - minor
     - Both benches now drive the blocks with the real control and decoder
       (replica) or a copy of the end latch (guard), and each has rows.
     - ``replica`` rows ``replica_after_data`` and
       ``stale_replica_backstop``, read from the run of the replica bench's
       deck that the ``model`` bench makes; ``guard`` row ``guard_code0`` in
       ``signoff/guard_delay.toml``, on the extracted layout

4 Findings of the review of the changed plan
============================================

The control and decoder changes above, and three proposed changes to the
cell and the replica (M1 in two fingers with the bitline on the shared
drain, a narrower read-tap PMOS, and a replica word line scaled to half),
were reviewed before they were built by a reviewer who had only the
specification, the limits, the plan and a note of the changes. The findings
and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The proposed cell and replica changes save about 1.7 pJ, which leaves
       the write energy near 22 pJ against 20 pJ.
     - serious
     - Built as a third attempt with further trims of the drivers, which
       gave 22.4 pJ. The row stays unmet, now at 26.1 pJ after the timing
       repair F2, the drawn core and the wire estimates of G1, with the
       analysis of what remains (``doc/energy.rst``).
     - ``macro`` ``write_energy_pj`` at tt; ``make energy``
   * - C2
     - The whole CI run of the first circuit took about 250 CPU-minutes,
       which does not fit 120 minutes on two cores.
     - serious
     - Whole-macro decks take a 2 ns maximum step, the benches were timed and
       the CPU time of the whole run is recorded in the README.
     - README, run times
   * - C3
     - With latches transparent while CLK is low, a write ended by the clock
       backstop keeps BLEN on after CLK falls, so the next cycle's data
       reaches the bitlines and the next address the decoder while the word
       line is still up.
     - minor
     - The latch clock is CLK OR BLEN: the latches stay closed until the
       drivers have released the bitlines.
     - ``macro`` ``bl_release_margin_ns`` at every corner (project row
       ``bitline_release``)
   * - C4
     - With CLK held high through power-up, the wr latch and the end latch
       can come up set, so BLEN, WLEN and a random word line stay on until
       CLK first falls.
     - minor
     - The end latch is skewed by two small gate capacitors so that the
       supply ramp finds the write already ended.
     - ``macro`` starts with CLK high through the supply ramp, project row
       ``powerup_word_lines`` (every word line below M1's threshold from the
       ramp to the first CLK rising)
   * - C5
     - At exactly half scale, with the replica's Q load a kit MIM and the
       data Q's load an ideal capacitor, the replica can lead the data cell
       at the bcs capacitor corners.
     - minor
     - The half-scale replica word line keeps 9 gate positions (7 dummies
       and the two replica cells), half of the 18 it had, so it stays about
       10% heavier than a data word line.
     - ``replica`` ``done_minus_settle_ns`` at sf_cold and ff_hot
   * - C6
     - No hold time was stated, although the latches close about 0.6 ns
       after CLK rises at ss_cold.
     - minor
     - Setup and hold against CLK rising are stated in the README.
     - README, pins; no bench changes an input inside the hold window

5 Findings of the review of the drawn core and the model
========================================================

The landing with the drawn replica column, detector and guard delay, the
model, the SystemVerilog view and the datasheet was read by fresh reviewers,
who found no serious fault in the circuit. Their findings on the circuit,
the benches and the records, one found in the layout check, one found by
reading the merged macro sequence and one found by reading the documents, are closed as follows. The figures come from ``signoff sim`` runs of the design as
committed (schematic, with the replica column, detector and guard delay
extracted from their layouts), unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - BLEN, the latch clocks, RDEN and the predecode lines span the array
       but carried no wire estimate, although BLEN rising is on the write's
       critical path.
     - moderate
     - Estimates of 20 fF on BLEN, RDEN, ck, ckb and each of the 12
       predecode lines (the enabled lines had 10 fF). At fs_hot the word
       line's margin to CLK falling went from 0.72 to 0.59 ns, and at the
       ss, 2.7 V, 125 C crossing its miss from -0.28 to -0.46 ns. Write
       energy at tt rose by 1.0 pJ to 26.1 pJ.
     - ``macro`` ``wl_to_clk_fall_ns`` at every corner (project row
       ``word_line_before_clk_fall``); ``short`` at ``ss_fast_passives``
       in ``make crossings``, listed in ``signoff/pending``
   * - G2
     - The energy record called 13 pJ fixed, where its five items add up to
       11.1 pJ, 1.3 pJ of it an estimated Q wire.
     - moderate
     - ``doc/energy.rst`` and the pending reason give 11.1 pJ and the
       periphery's overrun against the 8.9 pJ that the row leaves.
     - ``make energy`` at tt, whose split adds up to 24.99 pJ
   * - G3
     - The write-fail probability printed at its floor of 1e-300, a normal law
       pushed far beyond 100 samples, from a follower deck that held the
       bitline ideal, left Q unloaded and took a nominal pulse.
     - moderate
     - The model prints the margin in sigma with a 95% lower bound from the
       samples (Student's t on the mean, chi-square on sigma), and the
       probability for a further cell from Student's t. It states that the
       normal law is assumed beyond about 2.5 sigma. The follower deck is
       driven by the replica bench's own word line and bitline, each copy
       carries the Q load, and the replicas' spread in their time to trip
       enters the margin.
     - ``model`` at every corner (``write_margin_sigmas_lower_bound``);
       ``tests/test_model.py`` fails if the printed probability is the floor
   * - G4
     - A read that follows a write relies on the replica bitline being below
       its sense trip at the next CLK rising, which no bench measured.
     - moderate
     - Project row on M1's threshold less the replica bitline at every CLK
       rising that follows a write. Below M1's threshold the sense
       inverter's NMOS is off.
     - ``macro`` ``rbl_below_vt_at_clk_v`` at every corner (project row
       ``replica_bitline_reset``)
   * - G5
     - A DLY change while WLEN is high can share a deselected code capacitor
       onto the starved node and end the write early.
     - minor
     - DLY is stated static: it changes only while CLK is low, followed by
       one cycle with EN low.
     - README pins table and datasheet; no bench changes DLY during
       operation
   * - G6
     - No run covered fs devices at -40 C, or 3.6 V at -40 C.
     - minor
     - Both are crossings now (``fs_cold``, ``ff_cold_high``). Every block
       works and every row holds there; ``ff_cold_high`` gives the least
       code-0 guard delay found, 0.34 ns.
     - ``make crossings``, ``doc/crossings.rst``
   * - G7
     - The comments of ``xrrp`` in the control (its trip is high) and of the
       replica's copies (their ratios are not halves) did not say what the
       devices do.
     - minor
     - Comments corrected; the replica's devices that end the write are a
       third of the row's or less, so rwwl falls after a data word line.
     - reading of ``circuit/control.sp`` and ``circuit/replica_column.sp``
   * - G8
     - Four benches reached their operating point only through ngspice's
       transient fallback (macro, first_write, snm, replica).
     - minor
     - The whole-macro decks start their replica presets from zero with the
       supply, so every source is zero at the operating point. It then
       converges at once, but for the macro bench at ss_cold, where nodes
       with no leakage path at -40 C make the matrix singular and ngspice
       falls back to its transient point: there every saved node but M1's
       threshold probe was within 1e-15 V of VSS at the first time point,
       so nothing depends on it. The first_write bench is now the macro bench's
       first write. The snm bench falls back only at the first point of
       the bitline-high sweep at fs devices and -40 C, which no row reads
       (``doc/failures/snm_transient_operating_point.rst``). The replica
       bench takes the transient point on purpose and checks the 34 nodes
       that its stimulus sets (``doc/failures/replica_bench_operating_point.rst``).
     - ``macro``, ``retention`` and ``held_high`` logs; project row
       ``replica_start_state`` at every corner
   * - G9
     - cell_write was read as printing a cold leakage above its hot one.
     - minor
     - Not reproduced: the cold figures carry an exponent and lie three to
       four decades below the hot ones. The bench no longer holds any node
       of its leakage cells by a source, and checks their stored states
       (``doc/failures/cell_write_cold_leakage.rst``).
     - ``cell_write`` at the locked corners and the cold crossings
   * - G10
     - Setup and hold were measured on read cycles only, at three corners.
     - minor
     - The setup_hold bench runs a read pair and a write pair in each
       transient, with the word-line, bitline and wire loads and the drawn
       write loop, and judges the write by its word line and bitlines. At
       the five corners setup is 0.043 ns and hold 0.70 ns at most (fs_hot),
       inside the 1 ns stated in the README and datasheet
       (``doc/failures/setup_hold_final_time_point.rst``).
     - ``make setup-hold``, outside CI
   * - L5
     - The project's own LU.b check credited a whole tap polygon as a tie if
       it carried one contact anywhere.
     - minor
     - A tap counts as a tie only within 6 um of a contact, measured inside
       its active around corners and not across gates, and any tap with
       active beyond that reach is reported (LU.c1 where it abuts N+ active,
       LU.d1 otherwise). A layout that KLayout reads only with a warning
       fails. The tests take each width, run, space and reach at its
       boundary and one grid step past it. The three drawn blocks pass.
     - ``tests/test_own_rules.py``; ``make rules`` in CI
   * - G11
     - The whole CI run took 310 CPU-minutes on 8 cores, which a 2-core
       machine cannot finish inside 120 minutes.
     - serious
     - The whole-macro cycles were cut from about 590 to 434 over every
       bench, corner and fault: the disturb run is the macro bench's second
       read pass, the first-write case its first write, the four idle states
       and the unique codes share one retention bench, and the faults run on
       short benches (the detector's own bench, a 300 ns held-high bench and a
       model bench of about two CPU-minutes a corner, which also carries the
       replica rows). The guard bench's 5 ps step cap became 50 ps. The run
       then took 210 CPU-minutes and 42 minutes on 8 cores; a looser solver
       tolerance stopped the macro deck
       (``doc/failures/macro_time_step_tolerance.rst``). The model fault now
       reruns one corner, and the SNM curves are swept in 2 mV steps. Run on
       two cores, as a 2-core machine runs it, the whole CI took 110 minutes
       and 217.6 CPU-minutes, 178.3 of them in the macro bench's 400 cycles,
       the fewest its locked rows allow (``doc/failures/ci_cpu_time.rst``).
       Open in ``signoff/pending`` as ``ci_cpu_time``.
     - README, run times
   * - G12
     - Found by reading the merged macro sequence: its toggling writes
       overwrote word 15's inverse checkerboard before the second read pass
       reached word 15, which then read back 0x0000, so the odd bits of word
       15 were never read as 1 and the function row did not read every word
       with both checkerboards.
     - moderate
     - The second read pass reads word 15 first, before the first toggling
       write, then words 0 to 14 each after one, and a sixteenth toggling
       write ends the run: the same 80 cycles, 16 toggling writes and 16
       readbacks (``doc/failures/macro_word15_inverse_unread.rst``).
     - ``macro`` ``bits_ok`` at every corner, 992 of 992 in the CI run of b78cf9c; a test that every word
       is read back with both checkerboards (``tests/test_benches.py``)
   * - G13
     - The ratings omitted node A beyond the rails, the guard-delay table
       omitted its bench's early done, and a power-up note gave an
       unsupported duration.
     - minor
     - Sentences added; duration withdrawn.
     - datasheet sections 3 and 10, README section 4,
       ``doc/failures/power_up_node_a.rst``

The layout review's other findings (the guard delay's code capacitors and
mirror, the replica cells' tracks and word-line positions, and fill) go with
the redraw that comes with the shorter write path, and stand in
``signoff/pending`` until then.
