# ==============================================================================
# test_macro.py    known answers for the whole-macro figures
# ==============================================================================

import numpy as np
import pytest

from measure import macro, schedule
from measure.macro import MeasureError, Signals
from measure.schedule import MASK, Cycle, Sequence, checkerboard
from synthetic_run import (BL_OFF, CELL_RAMP, CELL_START, EDGE, TRIP, VDD, VT, WL_FALL,
                           WRITE_CURRENT, Run, short_sequence)

# word line falls through VDD/2 half an edge after it starts to fall
WL_HALF = WL_FALL + EDGE / 2


def filled(sequence):
    """The same sequence with every write counted in the energy row."""
    sequence.energy_cycles = [k for k, c in enumerate(sequence.cycles) if c.op == "write"]
    return sequence


def figures(run):
    found, notes = macro.access_figures(run.sequence, Signals(run.vectors))
    return found, notes


def test_clean_run_known_answers():
    found, notes = figures(Run(filled(short_sequence())))
    assert notes == []
    # 2 reads of 16 bits, then the Q of the two written words after the writes
    assert found["bits_compared"] == 32 + 2 * 16
    assert found["bits_ok"] == found["bits_compared"]
    assert found["row_faults"] == 0
    assert found["backstop_writes"] == 0
    assert found["write_slack_ns"] == pytest.approx(WL_HALF - (CELL_START + 0.9 * CELL_RAMP),
                                                    abs=0.02)
    # 1 mA for 1 ns (plus one edge) at 3.3 V in each write cycle
    assert found["write_energy_pj"] == pytest.approx(VDD * WRITE_CURRENT * 1.0e-9 * 1e12,
                                                     rel=0.02)
    # from CLK through half supply, half an edge after the nominal edge
    assert "write_energy_first_fill_pj" not in found
    assert found["read_access_ns"] == pytest.approx(3 + 0.45 - EDGE / 2, abs=0.01)


def test_slack_picks_the_worst_write_in_either_order():
    late, later = 0.5, 1.0
    first = figures(Run(short_sequence(), slow={1: (4, later), 2: (12, late)}))[0]
    second = figures(Run(short_sequence(), slow={1: (4, late), 2: (12, later)}))[0]
    expected = WL_HALF - (CELL_START + 0.9 * (CELL_RAMP + later))
    assert first["write_slack_ns"] == pytest.approx(expected, abs=0.02)
    assert second["write_slack_ns"] == pytest.approx(expected, abs=0.02)


def test_cell_settling_after_the_word_line_gives_negative_slack():
    found = figures(Run(short_sequence(), slow={2: (13, 3.0)}))[0]
    assert found["write_slack_ns"] == pytest.approx(
        WL_HALF - (CELL_START + 0.9 * (CELL_RAMP + 3.0)), abs=0.02)
    assert found["write_slack_ns"] < 0


def test_second_row_withholds_bits():
    found, notes = figures(Run(short_sequence(), extra_row=(1, 1)))
    assert "bits_ok" not in found
    assert found["row_faults"] == 1
    assert any("word-line faults" in note for note in notes)


def test_backstop_write_withholds_slack():
    found, notes = figures(Run(short_sequence(), no_wl_end=2))
    assert found["backstop_writes"] == 1
    assert "write_slack_ns" not in found
    assert "bits_ok" in found


def test_early_bitline_release_withholds_bits():
    found, notes = figures(Run(short_sequence(), early_release=1))
    assert found["bl_release_margin_ns"] < 0
    assert "bits_ok" not in found
    clean = figures(Run(short_sequence()))[0]
    # release at 7 ns, word line below 0.7 V at about 6.08 ns
    assert clean["bl_release_margin_ns"] == pytest.approx(
        7.0 + EDGE * 0.1 - (WL_FALL + EDGE * (1 - 0.7 / VDD)), abs=0.02)


def test_wrong_read_data_counts_as_a_miss():
    run = Run(short_sequence())
    run.vectors["v(dout5)"][:] = VDD - run.vectors["v(dout5)"]
    found = figures(run)[0]
    assert found["bits_ok"] == found["bits_compared"] - 2


def test_missing_vector_and_missing_clock_fail():
    run = Run(short_sequence())
    del run.vectors["v(xdut.wwl7)"]
    with pytest.raises(MeasureError):
        figures(run)
    run = Run(short_sequence())
    run.vectors["v(clk)"][:] = 0
    with pytest.raises(MeasureError):
        figures(run)


# ------------------------------------------------------------------------------
# Q after the read passes
# ------------------------------------------------------------------------------

def with_read_check(sequence):
    sequence.q_read_checks = [4]
    return sequence


def test_q_after_reads_known_answer():
    found, notes = figures(Run(filled(with_read_check(short_sequence()))))
    assert notes == []
    assert found["q_after_read_compared"] == 2 * 16
    assert found["q_after_read_ok"] == 2 * 16
    assert found["bits_compared"] == 32 + 2 * 16


def test_q_lost_in_a_read_pass_misses_only_there():
    run = Run(filled(with_read_check(short_sequence())))
    # word 3 bit 0 holds 1; it falls in the second read cycle, after the fill was checked
    q = run.vectors["v(q3_0)"]
    q[run.time > run.sequence.rise_ns(4) + 3] = 0.0
    found = figures(run)[0]
    assert found["q_after_read_ok"] == 2 * 16 - 1
    assert found["bits_ok"] == found["bits_compared"]


def test_q_after_reads_withheld_with_bits_ok():
    found, notes = figures(Run(with_read_check(short_sequence()), extra_row=(1, 1)))
    assert "bits_ok" not in found
    assert "q_after_read_ok" not in found
    assert found["q_after_read_compared"] == 2 * 16


def test_no_read_checks_print_no_read_figure():
    found = figures(Run(short_sequence()))[0]
    assert "q_after_read_ok" not in found
    assert "q_after_read_compared" not in found


# ------------------------------------------------------------------------------
# First write after power-up
# ------------------------------------------------------------------------------

def first_write_sequence():
    """A write after one short low phase from the ramp, its read-back, and one more write."""
    cycles = [Cycle("write", 0, checkerboard(0), low_ns=schedule.LOW_MIN_NS), Cycle("read", 0),
              Cycle("write", 15, checkerboard(15))]
    return Sequence("first_write", cycles, ramp=True, q_checks=[0], q_read_checks=[1],
                    first_write=0)


def test_first_write_known_answers():
    found, notes = figures(Run(first_write_sequence()))
    assert notes == []
    # DOUT of the one read, and Q of word 0 after its write
    assert found["bits_compared"] == 2 * 16
    assert found["bits_ok"] == 2 * 16
    assert found["first_write_bits_ok"] == 2 * 16
    assert found["q_after_read_ok"] == 16
    assert found["replica_preset_ok"] == 1
    assert found["backstop_writes"] == 0
    assert found["first_write_slack_ns"] == pytest.approx(
        WL_HALF - (CELL_START + 0.9 * CELL_RAMP), abs=0.02)
    # read access from the read's own rising edge, 5 ns earlier than a uniform clock
    assert found["read_access_ns"] == pytest.approx(3 + 0.45 - EDGE / 2, abs=0.01)


@pytest.mark.parametrize("slow", [{0: (1, 2.0), 2: (2, 1.0)}, {0: (1, 1.0), 2: (2, 2.0)}])
def test_first_write_slack_is_that_write_alone(slow):
    found = figures(Run(first_write_sequence(), slow=slow))[0]
    assert found["first_write_slack_ns"] == pytest.approx(
        WL_HALF - (CELL_START + 0.9 * (CELL_RAMP + slow[0][1])), abs=0.02)
    assert found["write_slack_ns"] == pytest.approx(
        WL_HALF - (CELL_START + 0.9 * (CELL_RAMP + 2.0)), abs=0.02)


def test_first_write_ended_by_the_clock_withholds_slack():
    found, notes = figures(Run(first_write_sequence(), no_wl_end=0))
    assert found["backstop_writes"] == 1
    assert "first_write_slack_ns" not in found
    assert "write_slack_ns" not in found
    assert any("CLK falling" in note for note in notes)
    # a later write ended by the clock withholds the whole row, not the first write's
    found = figures(Run(first_write_sequence(), no_wl_end=2))[0]
    assert "write_slack_ns" not in found
    assert "first_write_slack_ns" in found


def test_first_write_wrong_read_back_counts():
    run = Run(first_write_sequence())
    run.vectors["v(dout3)"][:] = VDD - run.vectors["v(dout3)"]
    found = figures(run)[0]
    assert found["first_write_bits_ok"] == 2 * 16 - 1


def test_first_write_replica_not_preset_is_flagged():
    run = Run(first_write_sequence())
    run.vectors["v(xdut.r1q)"][:] = 0.0
    assert figures(run)[0]["replica_preset_ok"] == 0
    del run.vectors["v(xdut.r0q)"]
    with pytest.raises(MeasureError):
        figures(run)


def test_first_write_on_a_uniform_clock_fails():
    run = Run(first_write_sequence())
    uniform = Sequence("first_write", [Cycle(c.op, c.word, c.data) for c in run.sequence.cycles],
                       ramp=True, first_write=0)
    with pytest.raises(MeasureError):
        macro.access_figures(uniform, Signals(run.vectors))


def test_first_write_without_a_read_back_fails():
    sequence = first_write_sequence()
    sequence.cycles[1] = Cycle("read", 15)
    with pytest.raises(MeasureError):
        figures(Run(sequence))


# ------------------------------------------------------------------------------
# Replica bitline at the edge after a write
# ------------------------------------------------------------------------------

def test_replica_bitline_margin_known_answer():
    found = figures(Run(short_sequence()))[0]
    assert found["rbl_below_vt_at_clk_v"] == pytest.approx(VT, abs=1e-9)


@pytest.mark.parametrize("cycles", [(2, 3), (3, 2)])
def test_replica_bitline_margin_takes_the_highest_edge_in_either_order(cycles):
    run = Run(short_sequence())
    sequence = run.sequence
    line = run.vectors["v(xdut.rbl1)"]
    for k, height in zip(cycles, (0.3, 1.0)):
        at = np.searchsorted(run.time, sequence.rise_ns(k) + EDGE / 2)
        line[at - 30:at + 30] = height
    # cycles 2 and 3 follow writes, so both edges count
    assert figures(run)[0]["rbl_below_vt_at_clk_v"] == pytest.approx(VT - 1.0, abs=1e-6)


def test_replica_bitline_after_a_read_is_not_counted():
    run = Run(short_sequence())
    line = run.vectors["v(xdut.rbl1)"]
    # cycle 4 follows a read
    at = np.searchsorted(run.time, run.sequence.rise_ns(4) + EDGE / 2)
    line[at - 30:at + 30] = VDD
    assert figures(run)[0]["rbl_below_vt_at_clk_v"] == pytest.approx(VT, abs=1e-9)
    del run.vectors["v(xdut.rbl1)"]
    with pytest.raises(MeasureError):
        figures(run)


# ------------------------------------------------------------------------------
# Disturb
# ------------------------------------------------------------------------------

def disturb_sequence():
    """Every word written, then two toggling writes to word 15, each before a read."""
    cycles = [Cycle("write", w, checkerboard(w)) for w in range(16)]
    cycles += [Cycle("write", 15, MASK), Cycle("read", 14), Cycle("write", 15, 0), Cycle("read", 13)]
    return Sequence("disturb", cycles, ramp=False, disturb_from=16)


DISTURB_START = disturb_sequence().rise_ns(16)


def disturb_run():
    sequence = disturb_sequence()
    return sequence, Run(sequence, step_ns=0.05)


def disturb_figures(sequence, run):
    return figures(run)[0]


def bump(run, node, height, start_ns=DISTURB_START + 30.0, width_ns=0.2):
    vector = run.vectors[node]
    inside = (run.time >= start_ns) & (run.time < start_ns + width_ns)
    vector[inside] = np.maximum(vector[inside], height)


def test_disturb_counts_each_bit_that_leaves_its_band():
    sequence, run = disturb_run()
    found = disturb_figures(sequence, run)
    assert found["disturb_bits_held"] == 240
    dip = run.vectors["v(q2_7)"]       # q2_7 holds 1; 2.8 V is below 90% of VDD
    dip[(run.time > DISTURB_START + 50) & (run.time < DISTURB_START + 50.3)] = 2.8
    bump(run, "v(q2_0)", 0.5)          # q2_0 holds 0; 0.5 V is outside 10% of a 0
    assert disturb_figures(sequence, run)["disturb_bits_held"] == 238


def test_disturb_window_starts_at_the_first_disturbing_cycle():
    sequence, run = disturb_run()
    # a bump during the fill, before the disturb part, is not a disturb
    bump(run, "v(q2_0)", 0.5, start_ns=DISTURB_START - 2.0, width_ns=0.5)
    assert disturb_figures(sequence, run)["disturb_bits_held"] == 240


def test_disturb_reads_of_opposite_words_match():
    sequence, run = disturb_run()
    found = disturb_figures(sequence, run)
    assert found["bits_compared"] == 2 * 16
    assert found["bits_matched"] == 2 * 16
    assert found["row_faults"] == 0


def test_node_a_known_answer():
    sequence, run = disturb_run()
    # word 2 holds 0xAAAA, so its bit 0 is a stored 0
    bump(run, "v(xdut.xarray.a2_0)", 0.4)
    found = disturb_figures(sequence, run)
    assert found["node_a_max_v"] == pytest.approx(0.4, abs=1e-6)
    assert found["inv1_trip_v"] == pytest.approx(TRIP, abs=2e-3)
    assert found["node_a_margin_v"] == pytest.approx(TRIP - 0.4, abs=2e-3)


@pytest.mark.parametrize("heights", [(0.3, 0.5), (0.5, 0.3)])
def test_node_a_takes_the_highest_in_either_order(heights):
    sequence, run = disturb_run()
    bump(run, "v(xdut.xarray.a0_0)", heights[0], start_ns=DISTURB_START + 5.0)
    bump(run, "v(xdut.xarray.a13_15)", heights[1], start_ns=DISTURB_START + 45.0)
    assert disturb_figures(sequence, run)["node_a_max_v"] == pytest.approx(0.5, abs=1e-6)


def test_node_a_of_a_stored_one_is_not_watched():
    sequence, run = disturb_run()
    # a2_1 holds 1 and sits at VDD, a2_0 holds 0
    assert run.vectors["v(xdut.xarray.a2_1)"][-1] == VDD
    assert disturb_figures(sequence, run)["node_a_max_v"] == pytest.approx(0.0, abs=1e-9)
    del run.vectors["v(xdut.xarray.a2_1)"]
    assert disturb_figures(sequence, run)["node_a_max_v"] == pytest.approx(0.0, abs=1e-9)
    del run.vectors["v(xdut.xarray.a2_0)"]
    with pytest.raises(MeasureError):
        disturb_figures(sequence, run)


def test_trip_on_the_falling_edge_of_b():
    sequence, run = disturb_run()
    # a rising b after the trip must not move it
    b = run.vectors["v(trip_b)"]
    b[run.time > run.time[-1] * 0.9] = VDD
    assert disturb_figures(sequence, run)["inv1_trip_v"] == pytest.approx(TRIP, abs=2e-3)


def test_disturb_missing_trip_fails():
    sequence, run = disturb_run()
    run.vectors["v(trip_b)"][:] = VDD
    with pytest.raises(MeasureError):
        disturb_figures(sequence, run)
    sequence, run = disturb_run()
    del run.vectors["v(trip_a)"]
    with pytest.raises(MeasureError):
        disturb_figures(sequence, run)


def test_disturb_garbled_node_a_fails():
    sequence, run = disturb_run()
    run.vectors["v(xdut.xarray.a4_0)"][300] = np.nan
    with pytest.raises(MeasureError):
        disturb_figures(sequence, run)


def test_disturb_before_every_word_is_written_fails():
    sequence, run = disturb_run()
    sequence.cycles[7] = Cycle("idle")
    with pytest.raises(MeasureError):
        disturb_figures(sequence, run)


def test_first_fill_energy_is_kept_apart():
    found = figures(Run(short_sequence()))[0]
    assert "write_energy_pj" not in found
    assert found["write_energy_first_fill_pj"] == pytest.approx(
        VDD * WRITE_CURRENT * 1.0e-9 * 1e12, rel=0.02)


# ------------------------------------------------------------------------------
# Read energy
# ------------------------------------------------------------------------------

def with_read_current(run, charges):
    """Supply charge in each read cycle (mA ns), a third in the high phase, the rest after CLK falls."""
    sequence = run.sequence
    for k, charge in charges.items():
        assert sequence.cycles[k].op == "read"
        rise, fall = sequence.rise_ns(k), sequence.fall_ns(k)
        current = charge / 3 * 1e-3
        run.vectors["i(vmacro)"] -= current * (run.pulse(rise + 2, rise + 3, 0, 1)
                                               + run.pulse(fall + 4, fall + 6, 0, 1))
    return run


def test_read_energy_known_answer():
    # reads 3 and 4 follow the steady writes; 1 and 3 mA ns average to 2
    run = with_read_current(Run(filled(short_sequence())), {3: 1.0, 4: 3.0})
    found, notes = figures(run)
    assert notes == []
    assert found["read_energy_pj"] == pytest.approx(VDD * 2.0, rel=0.02)
    assert found["write_energy_pj"] == pytest.approx(VDD * WRITE_CURRENT * 1.0e-9 * 1e12,
                                                     rel=0.02)


def test_read_energy_takes_the_whole_cycle_from_clk_rising():
    sequence = filled(short_sequence())
    run = Run(sequence)
    # a pulse just before the read's rising edge belongs to the write before it
    run.vectors["i(vmacro)"] -= 0.5e-3 * run.pulse(sequence.rise_ns(3) - 1.5,
                                                   sequence.rise_ns(3) - 0.5, 0, 1)
    with_read_current(run, {3: 2.0, 4: 2.0})
    assert figures(run)[0]["read_energy_pj"] == pytest.approx(VDD * 2.0, rel=0.02)


def test_reads_before_a_steady_write_are_left_out():
    run = with_read_current(Run(short_sequence()), {3: 1.0, 4: 3.0})
    found = figures(run)[0]
    assert "read_energy_pj" not in found
    assert "write_energy_pj" not in found


def test_read_energy_only_after_the_energy_writes():
    sequence = Sequence("two_fills", [schedule.Cycle("idle"),
                                      *[schedule.Cycle("write", w, 0) for w in range(16)],
                                      schedule.Cycle("read", 2),
                                      schedule.Cycle("write", 5, 0x0F0F),
                                      schedule.Cycle("read", 5)], ramp=False, energy_cycles=[18])
    run = with_read_current(Run(sequence), {17: 6.0, 19: 1.5})
    assert figures(run)[0]["read_energy_pj"] == pytest.approx(VDD * 1.5, rel=0.02)
    sequence.energy_cycles = []
    assert "read_energy_pj" not in figures(run)[0]


def test_read_energy_garbled_or_missing_current_fails():
    run = with_read_current(Run(filled(short_sequence())), {3: 1.0, 4: 3.0})
    current = run.vectors["i(vmacro)"]
    current[np.searchsorted(run.time, run.sequence.rise_ns(4) + 12)] = np.nan
    with pytest.raises(MeasureError):
        figures(run)
    run = Run(filled(short_sequence()))
    del run.vectors["i(vmacro)"]
    with pytest.raises(MeasureError):
        figures(run)


# ------------------------------------------------------------------------------
# Idle states
# ------------------------------------------------------------------------------

IDLE_NA = {"idle_high_after_write_na": 120.0, "idle_current_na": 75.0,
           "idle_low_after_read_na": 35.0, "idle_high_after_read_na": 410.0}


def idle_run(sequence, currents):
    """Clock and supply current of a retention run, with a set current in each window."""
    points = sorted({0.0, sequence.end_ns()}
                    | {t for end, _ in sequence.idle_states.values()
                       for t in (end - 10_000.0 - 1, end - 10_000.0, end - 1, end)})
    time = np.array(sorted(set(np.linspace(0, sequence.end_ns(), 60001)) | set(points)))
    clock = np.zeros_like(time)
    for k in range(len(sequence.cycles)):
        clock[(time >= sequence.rise_ns(k)) & (time < sequence.fall_ns(k))] = VDD
    current = np.full_like(time, 5e-6)
    for name, (end, _) in sequence.idle_states.items():
        current[(time >= end - 10_000.0) & (time <= end)] = currents[name] * 1e-9
    return {"time": time * 1e-9, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD),
            "i(vmacro)": -current}


def test_idle_states_known_answer():
    sequence = schedule.retention()
    found = macro.idle_figures(sequence, Signals(idle_run(sequence, IDLE_NA)))[0]
    for name, value in IDLE_NA.items():
        assert found[name] == pytest.approx(value, rel=0.02)


def test_idle_states_follow_their_own_windows():
    sequence = schedule.retention()
    swapped = dict(zip(IDLE_NA, reversed(list(IDLE_NA.values()))))
    found = macro.idle_figures(sequence, Signals(idle_run(sequence, swapped)))[0]
    for name, value in swapped.items():
        assert found[name] == pytest.approx(value, rel=0.02)


def test_idle_state_with_the_clock_moving_fails():
    sequence = schedule.retention()
    vectors = idle_run(sequence, IDLE_NA)
    end, _ = sequence.idle_states["idle_low_after_read_na"]
    time = vectors["time"] * 1e9
    vectors["v(clk)"][(time > end - 5000) & (time < end - 4000)] = VDD
    with pytest.raises(MeasureError):
        macro.idle_figures(sequence, Signals(vectors))


def test_idle_states_garbled_current_fails():
    sequence = schedule.retention()
    vectors = idle_run(sequence, IDLE_NA)
    vectors["i(vmacro)"][-5] = np.inf
    with pytest.raises(MeasureError):
        macro.idle_figures(sequence, Signals(vectors))


def test_idle_states_short_run_or_missing_current_fails():
    sequence = schedule.retention()
    vectors = idle_run(sequence, IDLE_NA)
    keep = vectors["time"] * 1e9 < sequence.end_ns() - 20_000
    short = {name: value[keep] for name, value in vectors.items()}
    with pytest.raises(MeasureError):
        macro.idle_figures(sequence, Signals(short))
    del vectors["i(vmacro)"]
    with pytest.raises(MeasureError):
        macro.idle_figures(sequence, Signals(vectors))


# ------------------------------------------------------------------------------
# Word lines through the supply ramp
# ------------------------------------------------------------------------------

def test_powerup_margin_known_answer():
    found = figures(Run(first_write_sequence()))[0]
    assert found["powerup_wl_below_vt_v"] == pytest.approx(VT, abs=1e-9)


@pytest.mark.parametrize("words", [(2, 9), (9, 2)])
def test_powerup_margin_takes_the_highest_line_in_either_order(words):
    run = Run(first_write_sequence())
    sequence = run.sequence
    for word, height in zip(words, (0.4, 1.5)):
        line = run.vectors[f"v(xdut.wwl{word})"]
        line += run.pulse(1.0, 3.0, 0.0, height)
    assert figures(run)[0]["powerup_wl_below_vt_v"] == pytest.approx(VT - 1.5, abs=1e-6)
    # a pulse after the first rising edge belongs to a cycle, not to the ramp
    late = Run(first_write_sequence())
    late.vectors["v(xdut.wwl5)"] += late.pulse(sequence.rise_ns(0) + 12.0, sequence.rise_ns(0) + 13.0)
    assert figures(late)[0]["powerup_wl_below_vt_v"] == pytest.approx(VT, abs=1e-9)


def test_powerup_margin_missing_line_fails():
    run = Run(first_write_sequence())
    del run.vectors["v(xdut.wwl7)"]
    with pytest.raises(MeasureError):
        figures(run)


# ------------------------------------------------------------------------------
# Clock held high after a write
# ------------------------------------------------------------------------------

def held_high_run(sequence, bitline_ends=None):
    """A write whose bitlines fall BL_OFF after CLK rising, or at the given time."""
    time = np.linspace(0, sequence.end_ns(), 40001)
    rise = sequence.rise_ns(0)
    clock = np.where(time >= rise, VDD, 0.0)
    vectors = {"time": time * 1e-9, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD),
               "v(xdut.wl_end)": np.where((time > rise + 5) & (time < rise + 6), VDD, 0.0)}
    for b in range(16):
        vectors[f"v(xdut.bl{b})"] = np.where((time > rise + 1) & (time < rise + BL_OFF), VDD, 0.0)
    vectors["v(xdut.rbl1)"] = vectors["v(xdut.bl0)"].copy()
    for name, end in (bitline_ends or {}).items():
        vectors[name] = np.where((time > rise + 1) & (time < end), VDD, 0.0)
    return vectors


def test_held_high_known_answer():
    sequence = schedule.held_high()
    found, notes = macro.held_high_figures(sequence, Signals(held_high_run(sequence)))
    assert notes == []
    assert found["bitline_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["write_ended_by_wl_end"] == 1


@pytest.mark.parametrize("name", ["v(xdut.bl9)", "v(xdut.rbl1)"])
def test_held_high_bitline_left_up_is_seen(name):
    sequence = schedule.held_high()
    end = sequence.end_ns()
    vectors = held_high_run(sequence, {name: end + 1})
    assert macro.held_high_figures(sequence, Signals(vectors))[0]["bitline_max_v"] == VDD
    # a bitline that falls before the window is not
    vectors = held_high_run(sequence, {name: end - schedule.HELD_WINDOW_NS - 5})
    assert macro.held_high_figures(sequence, Signals(vectors))[0]["bitline_max_v"] == 0.0


def test_held_high_clock_falling_or_short_run_fails():
    sequence = schedule.held_high()
    vectors = held_high_run(sequence)
    time = vectors["time"] * 1e9
    vectors["v(clk)"][time > sequence.end_ns() - 50] = 0.0
    with pytest.raises(MeasureError):
        macro.held_high_figures(sequence, Signals(vectors))
    vectors = held_high_run(sequence)
    keep = vectors["time"] * 1e9 < sequence.end_ns() - 20
    with pytest.raises(MeasureError):
        macro.held_high_figures(sequence, Signals({k: v[keep] for k, v in vectors.items()}))
    vectors = held_high_run(sequence)
    del vectors["v(xdut.bl3)"]
    with pytest.raises(MeasureError):
        macro.held_high_figures(sequence, Signals(vectors))

