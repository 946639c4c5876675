# ==============================================================================
# test_benches.py    sequences and typed-out whole-macro decks
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

from measure import schedule
from measure.schedule import BITS, HOLD_NS, LOW_MIN_NS, MASK, Q_WORDS, checkerboard

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_benches  # noqa: E402


def pwl_points(line: str) -> list[tuple[float, str]]:
    """Time in ns and level of each point of a PWL source line."""
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(body[i].rstrip("n")), body[i + 1]) for i in range(0, len(body), 2)]


def level_at(points, time):
    """Level a PWL holds at a time between its points (not inside an edge)."""
    current = points[0][1]
    for when, level in points:
        if when > time:
            break
        current = level
    return current


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def test_uniform_sequence_keeps_the_fifty_megahertz_grid():
    sequence = schedule.macro()
    assert [sequence.rise_ns(k) for k in (0, 1, 64)] == [20.0, 40.0, 1300.0]
    assert sequence.fall_ns(3) == 90.0
    assert sequence.launch_ns(5) == sequence.fall_ns(4)
    assert sequence.release_ns(5) is None
    assert sequence.end_ns() == 1320.0


def test_macro_compares_q_after_each_read_pass():
    sequence = schedule.macro()
    assert sequence.q_checks == [16, 48]
    assert sequence.q_read_checks == [32, 64]
    for k in sequence.q_read_checks:
        assert sequence.cycles[k].op == "read" and sequence.cycles[k].word == 15
        assert sequence.cycles[k - 15].op == "read" and sequence.cycles[k - 15].word == 0


def test_first_write_follows_one_short_low_phase():
    sequence = schedule.first_write()
    assert LOW_MIN_NS == 5.0
    assert sequence.rise_ns(0) == schedule.FIRST_FALL_NS + LOW_MIN_NS
    assert sequence.launch_ns(0) == schedule.FIRST_FALL_NS
    assert sequence.rise_ns(1) - sequence.rise_ns(0) == schedule.PERIOD_NS
    assert sequence.rise_ns(2) - sequence.rise_ns(1) == schedule.PERIOD_NS
    assert [c.op for c in sequence.cycles] == ["write", "read", "write"]
    assert [c.word for c in sequence.cycles] == [0, 0, 15]


def test_disturb_reads_alternate_between_opposite_words():
    sequence = schedule.disturb()
    reads = [c.word for c in sequence.cycles if c.op == "read"]
    assert reads == [14, 13] * 8
    assert sequence.preload[14] ^ sequence.preload[13] == MASK
    writes = [c.data for c in sequence.cycles if c.op == "write"]
    assert writes == [MASK, 0] * 8


def test_held_zeros_are_the_preloaded_zeros_of_the_q_words():
    zeros = schedule.disturb().held_zeros()
    assert len(zeros) == Q_WORDS * BITS // 2
    assert (0, 0) in zeros and (0, 1) not in zeros
    assert (13, 1) in zeros and (13, 0) not in zeros
    assert all(w < Q_WORDS for w, _ in zeros)


def test_idle_states_hold_each_state_for_its_time():
    sequence = schedule.idle_states()
    cycles = sequence.cycles
    assert [c.word for c in cycles[1:17]] == list(range(16))
    assert all(c.op == "write" and c.data == checkerboard(c.word) for c in cycles[1:17])
    states = sequence.idle_states
    assert set(states) == {"idle_high_after_write_na", "idle_low_after_read_na",
                           "idle_high_after_read_na"}

    # stopped high after the last write: from its release to CLK falling
    end, level = states["idle_high_after_write_na"]
    assert level == 1 and end - sequence.release_ns(16) == HOLD_NS
    # stopped low after a read: from CLK falling to the next launch
    end, level = states["idle_low_after_read_na"]
    assert level == 0 and cycles[17].op == "read"
    assert end - sequence.fall_ns(17) == HOLD_NS
    # stopped high after a read, to the end of the run
    end, level = states["idle_high_after_read_na"]
    assert level == 1 and cycles[18].op == "read"
    assert end == sequence.end_ns()
    assert end - sequence.release_ns(18) == HOLD_NS


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_lines(name):
    return make_benches.deck(schedule.SEQUENCES[name]()).splitlines()


def source(lines, name):
    return next(line for line in lines if line.startswith(f"vin_{name} "))


def pace_ticks(name):
    line = next(line for line in deck_lines(name) if line.startswith("vpace "))
    return [time for time, _ in pwl_points(line)]


def test_first_write_clock_and_inputs():
    lines = deck_lines("first_write")
    clock = pwl_points(source(lines, "clk"))
    # CLK rises with the supply ramp and is held high until the first falling edge
    assert clock[:7] == [(0.0, "0"), (8.0, "{vdd}"), (10.0, "{vdd}"), (10.2, "0"), (15.0, "0"),
                         (15.2, "{vdd}"), (25.0, "{vdd}")]
    # EN and WE of the first write launched at the first falling edge
    for pin in ("en", "we"):
        assert pwl_points(source(lines, pin))[1:3] == [(10.0, "0"), (10.2, "{vdd}")]
    assert any(line.startswith("ipreset_r1q ") for line in lines)


def test_idle_states_inputs_are_low_and_clock_held_in_every_window():
    sequence = schedule.idle_states()
    lines = deck_lines("idle_states")
    clock = pwl_points(source(lines, "clk"))
    pins = ["en", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)]
    for end, level in sequence.idle_states.values():
        for time in (end - HOLD_NS + 1, end - 1):
            assert level_at(clock, time) == ("{vdd}" if level else "0")
            for pin in pins:
                assert level_at(pwl_points(source(lines, pin)), time) == "0", (pin, time)
    assert f".tran 0.1n {sequence.end_ns():.0f}n 0 100n" in lines


def test_disturb_deck_has_no_shunt_and_a_low_gmin():
    lines = deck_lines("disturb")
    text = "\n".join(lines)
    assert "rshunt" not in text
    assert ".option gmin=1e-15" in lines
    assert "xtrip 0 0 0 vbench 0 trip_q trip_a trip_b vbench 0 bitcell" in lines
    saved = " ".join(line for line in lines if line.startswith("save "))
    for word, bit in schedule.disturb().held_zeros():
        assert f"v(xdut.xarray.a{word}_{bit})" in saved
    assert "v(trip_a)" in saved and "v(trip_b)" in saved


def test_snm_deck_has_no_shunt_and_a_low_gmin():
    text = (ROOT / "benches" / "snm.sp").read_text()
    assert "rshunt" not in text
    assert ".option gmin=1e-15" in text.splitlines()


@pytest.mark.parametrize("time, text", [(10.2, "10.2n"), (100350.2, "100350.2n"), (20.0, "20n"),
                                        (0.0, "0n")])
def test_long_times_keep_their_decimals(time, text):
    assert make_benches.nanoseconds(time) == text


def test_pace_covers_every_running_clock_and_no_stopped_one():
    sequence = schedule.idle_states()
    ticks = pace_ticks("idle_states")
    gaps = [(a, b) for a, b in zip(ticks, ticks[1:]) if b - a > make_benches.PACE_NS]
    assert all(b - a == pytest.approx(make_benches.PACE_NS) for a, b in zip(ticks, ticks[1:])
               if (a, b) not in gaps)
    # the two gaps are the stopped clocks after the last write and after the first read
    assert gaps == [(sequence.rise_ns(16) + schedule.PERIOD_NS, sequence.launch_ns(17)),
                    (sequence.rise_ns(17) + schedule.PERIOD_NS, sequence.launch_ns(18))]
    assert ticks[0] == 0.0
    assert ticks[-1] == sequence.rise_ns(18) + schedule.PERIOD_NS


def test_retention_paces_its_writes_only():
    ticks = pace_ticks("retention")
    sequence = schedule.retention()
    assert ticks[-1] == sequence.rise_ns(len(sequence.cycles) - 1) + schedule.PERIOD_NS
    assert ".tran 0.1n 100000n 0 100n" in deck_lines("retention")


def test_access_decks_have_no_pace():
    for name in ("macro", "short", "first_write", "unique", "disturb"):
        assert not any(line.startswith("vpace ") for line in deck_lines(name))
