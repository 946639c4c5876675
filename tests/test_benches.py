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

def test_macro_keeps_the_fifty_megahertz_grid_after_its_short_first_phase():
    sequence = schedule.macro()
    assert LOW_MIN_NS == 5.0
    assert sequence.rise_ns(0) == schedule.FIRST_FALL_NS + LOW_MIN_NS
    assert sequence.launch_ns(0) == schedule.FIRST_FALL_NS
    assert [sequence.rise_ns(k) for k in (1, 79)] == [35.0, 1595.0]
    assert sequence.fall_ns(3) == 85.0
    assert sequence.launch_ns(5) == sequence.fall_ns(4)
    assert sequence.release_ns(5) is None
    assert sequence.end_ns() == 1615.0
    assert sequence.first_write == 0
    assert sequence.cycles[0].op == "write" and sequence.cycles[0].word == 0


def test_macro_fills_reads_and_compares_q_after_each_pass():
    sequence = schedule.macro()
    cycles = sequence.cycles
    assert len(cycles) == 80
    assert [(c.op, c.word, c.data) for c in cycles[:16]] == [
        ("write", w, checkerboard(w)) for w in range(16)]
    assert [(c.op, c.word, c.data) for c in cycles[32:48]] == [
        ("write", w, checkerboard(w) ^ MASK) for w in range(16)]
    assert sequence.q_checks == [15, 47]
    assert sequence.q_read_checks == [31, 78]
    assert (cycles[31].op, cycles[31].word) == ("read", 15)
    assert (cycles[78].op, cycles[78].word) == ("read", 14)
    assert [c.word for c in cycles[16:32]] == list(range(16))
    # every word is read back with its checkerboard and with its inverse
    reads = {}
    for k, c in enumerate(cycles):
        if c.op == "read":
            reads.setdefault(c.word, []).append(sequence.memory_after(k - 1)[c.word])
    assert reads == {w: [checkerboard(w), checkerboard(w) ^ MASK] for w in range(16)}
    # the energy row takes the writes of the inverse fill, each of which toggles all 16 bits
    assert sequence.energy_cycles == list(range(32, 48))


def test_macro_disturb_part_interleaves_toggling_writes_and_reads():
    sequence = schedule.macro()
    part = sequence.cycles[sequence.disturb_from:]
    assert sequence.disturb_from == 48
    reads, writes = part[0::2], part[1::2]
    assert all(c.op == "write" and c.word == 15 for c in writes)
    assert [c.data for c in writes] == [MASK, 0] * 8
    assert [(c.op, c.word) for c in reads] == [("read", w) for w in [15] + list(range(15))]
    # consecutive reads return opposite data, so every read line toggles
    memory = sequence.memory_after(sequence.disturb_from - 1)
    order = [15] + list(range(15))
    for first, second in zip(order, order[1:]):
        assert memory[first] ^ memory[second] == MASK
    assert sorted(sequence.held()) == list(range(Q_WORDS))


def test_held_zeros_are_the_stored_zeros_of_the_q_words():
    zeros = schedule.macro().held_zeros()
    assert len(zeros) == Q_WORDS * BITS // 2
    # after the inverse fill word 0 holds 0x5555
    assert (0, 1) in zeros and (0, 0) not in zeros
    assert (13, 0) in zeros and (13, 1) not in zeros
    assert all(w < Q_WORDS for w, _ in zeros)


def test_retention_writes_codes_and_holds_each_idle_state_for_its_time():
    sequence = schedule.retention()
    cycles = sequence.cycles
    codes = schedule.distinct_codes()
    assert len(set(codes)) == 16
    assert [(c.op, c.word, c.data) for c in cycles[:16]] == [
        ("write", w, codes[w]) for w in range(16)]
    assert [(c.op, c.word) for c in cycles[16:]] == [("read", w) for w in range(16)]
    states = sequence.idle_states
    assert list(states) == ["idle_high_after_write_na", "idle_current_na",
                            "idle_high_after_read_na", "idle_low_after_read_na"]

    # stopped high after the last write: from its release to CLK falling
    end, level = states["idle_high_after_write_na"]
    assert level == 1 and end - sequence.release_ns(15) == HOLD_NS
    # then stopped low after that write: from CLK falling to the next launch
    end, level = states["idle_current_na"]
    assert level == 0 and end - sequence.fall_ns(15) == HOLD_NS
    # stopped high after the last read
    end, level = states["idle_high_after_read_na"]
    assert level == 1 and end - sequence.release_ns(31) == HOLD_NS
    # stopped low after it, to the end of the run
    end, level = states["idle_low_after_read_na"]
    assert level == 0 and end == sequence.end_ns() == sequence.fall_ns(31) + HOLD_NS
    assert sequence.q_checks == [15] and sequence.q_read_checks == [31]


def test_held_high_holds_the_clock_high_after_one_write():
    sequence = schedule.held_high()
    assert [(c.op, c.word) for c in sequence.cycles] == [("write", 0)]
    assert sequence.end_ns() == sequence.rise_ns(0) + schedule.HIGH_NS + schedule.HELD_HIGH_NS
    assert sequence.release_ns(0) == sequence.rise_ns(0) + schedule.HIGH_NS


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


def test_macro_clock_and_inputs_after_the_ramp():
    lines = deck_lines("macro")
    clock = pwl_points(source(lines, "clk"))
    # CLK rises with the supply ramp and is held high until the first falling edge
    assert clock[:7] == [(0.0, "0"), (8.0, "{vdd}"), (10.0, "{vdd}"), (10.2, "0"), (15.0, "0"),
                         (15.2, "{vdd}"), (25.0, "{vdd}")]
    # EN and WE of the first write launched at the first falling edge
    for pin in ("en", "we"):
        assert pwl_points(source(lines, pin))[1:3] == [(10.0, "0"), (10.2, "{vdd}")]
    # the replica presets start from zero with the supply
    preset = next(line for line in lines if line.startswith("ipreset_r1q "))
    assert pwl_points(preset)[0] == (0.0, "0")
    assert pwl_points(preset)[-1] == (8.5, "0")


def test_retention_inputs_are_low_and_clock_held_in_every_window():
    sequence = schedule.retention()
    lines = deck_lines("retention")
    clock = pwl_points(source(lines, "clk"))
    pins = ["en", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)]
    for end, level in sequence.idle_states.values():
        for time in (end - HOLD_NS + 1, end - 1):
            assert level_at(clock, time) == ("{vdd}" if level else "0")
            for pin in pins:
                assert level_at(pwl_points(source(lines, pin)), time) == "0", (pin, time)
    assert f".tran 0.1n {sequence.end_ns():g}n 0 {make_benches.IDLE_MAX_STEP}" in lines


def test_held_high_deck_keeps_the_clock_high_to_the_end():
    sequence = schedule.held_high()
    lines = deck_lines("held_high")
    clock = pwl_points(source(lines, "clk"))
    assert clock[-1] == (sequence.rise_ns(0) + schedule.EDGE_NS, "{vdd}")
    assert level_at(pwl_points(source(lines, "en")), sequence.end_ns() - 1) == "0"
    saved = " ".join(line for line in lines if line.startswith("save "))
    assert "v(xdut.rbl1)" in saved and "v(xdut.bl15)" in saved


def test_macro_deck_watches_node_a_with_no_shunt_and_a_low_gmin():
    lines = deck_lines("macro")
    text = "\n".join(lines)
    assert "rshunt" not in text
    assert ".option gmin=1e-15" in lines
    assert "xtrip 0 0 0 vbench 0 trip_q trip_a trip_b vbench 0 bitcell" in lines
    saved = " ".join(line for line in lines if line.startswith("save "))
    for word, bit in schedule.macro().held_zeros():
        assert f"v(xdut.xarray.a{word}_{bit})" in saved
    assert "v(trip_a)" in saved and "v(trip_b)" in saved and "v(xdut.rbl1)" in saved
    for name in ("short", "retention", "held_high"):
        assert ".option gmin=1e-15" not in deck_lines(name)


def test_snm_deck_has_no_shunt_and_a_low_gmin():
    text = (ROOT / "benches" / "snm.sp").read_text()
    assert "rshunt" not in text
    assert ".option gmin=1e-15" in text.splitlines()


@pytest.mark.parametrize("time, text", [(10.2, "10.2n"), (100350.2, "100350.2n"), (20.0, "20n"),
                                        (0.0, "0n")])
def test_long_times_keep_their_decimals(time, text):
    assert make_benches.nanoseconds(time) == text


def test_pace_covers_every_running_clock_and_no_stopped_one():
    sequence = schedule.retention()
    ticks = pace_ticks("retention")
    gaps = [(a, b) for a, b in zip(ticks, ticks[1:]) if b - a > make_benches.PACE_NS]
    assert all(b - a == pytest.approx(make_benches.PACE_NS) for a, b in zip(ticks, ticks[1:])
               if (a, b) not in gaps)
    # the gap is the two stopped clocks after the last write; the run ends in the last two
    assert gaps == [(sequence.rise_ns(15) + schedule.PERIOD_NS, sequence.launch_ns(16))]
    assert ticks[0] == 0.0
    assert ticks[-1] == sequence.rise_ns(31) + schedule.PERIOD_NS


def test_access_decks_have_no_pace():
    for name in ("macro", "short"):
        assert not any(line.startswith("vpace ") for line in deck_lines(name))
