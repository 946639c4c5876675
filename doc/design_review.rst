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
       on single-cell benches before the array, with M2 wide and M1 narrow.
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
     - ``replica`` bench (``done_minus_settle_ns``) at every corner; ``macro``
       ``write_slack_ns`` at every corner
   * - R3
     - A replica that powers up written, or a clear cut short, lets the armed
       detector fire at once and the word is lost.
     - serious
     - Clear devices in every clock-low phase, once WLEN and the replica word
       line are low. The detector arms only on seeing both replicas cleared
       after WLEN rose.
     - ``replica`` bench with the replicas started in the wrong state; ``macro``
       starts from a supply ramp with both replicas preset wrong
       (``replica_preset_ok``) and one idle cycle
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
     - ``macro`` (``backstop_writes``); the planted fault that ties the detector
       output low is not built yet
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
       pulse, bench input drivers on their own supply.
     - ``macro`` ``write_energy_pj`` at tt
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
     - At least 0.5 ns between the word line's fall and CLK falling is kept at
       ss_cold.
     - ``macro`` ``wl_to_clk_fall_ns``
   * - R10
     - The 3.6 V rail exceeds the 3.3 V rating of the thick-oxide devices.
     - minor
     - The exceedance is stated and no compliance is claimed.
     - README, section on ratings; the datasheet is not built yet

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
       ``unique`` ``bits_ok`` at tt (project row ``unique_codes``)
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
