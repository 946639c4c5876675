# ==============================================================================
# macro.py    figures of the whole-macro benches
# ==============================================================================

import math

import numpy as np

from measure import schedule
from measure.schedule import BITS, Q_WORDS, WORDS
from measure.waveform import (first_crossing, integral, settle_time, value_at,
                              window_max)

SETTLE_BAND = 0.1
EDGE_SEARCH_NS = 2.0
RETENTION_WINDOW_NS = schedule.IDLE_WINDOW_NS
CLOCK_STOPPED_BAND = 0.1


class MeasureError(Exception):
    pass


class Signals:
    """Named waveforms of one run, with times in ns."""

    def __init__(self, vectors: dict):
        if "time" not in vectors:
            raise MeasureError("the run holds no time vector")
        self.time = np.asarray(vectors["time"]) * 1e9
        self.vectors = vectors

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.vectors:
            raise MeasureError(f"the run did not save {name}")
        vector = np.asarray(self.vectors[key])
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"{name} holds a value that is not a finite number")
        return vector

    def q(self, word: int, bit: int) -> np.ndarray:
        net = f"q{word}_{bit}" if word < Q_WORDS else f"xdut.xarray.q{word}_{bit}"
        return self[f"v({net})"]

    def b(self, word: int, bit: int) -> np.ndarray:
        return self[f"v(xdut.xarray.b{word}_{bit})"]

    def a(self, word: int, bit: int) -> np.ndarray:
        return self[f"v(xdut.xarray.a{word}_{bit})"]


def supply(signals: Signals) -> float:
    return float(signals["v(vdd)"][-1])


def clock_edges(sequence, signals: Signals, vdd: float):
    """Measured CLK rising and falling times of every cycle, in ns."""
    clock = signals["v(clk)"]
    rises, falls = [], []
    for k in range(len(sequence.cycles)):
        nominal_rise, nominal_fall = sequence.rise_ns(k), sequence.fall_ns(k)
        rise = first_crossing(signals.time, clock, vdd / 2, "rise",
                              nominal_rise, nominal_rise + EDGE_SEARCH_NS)
        fall = first_crossing(signals.time, clock, vdd / 2, "fall",
                              nominal_fall, nominal_fall + EDGE_SEARCH_NS)
        if rise is None or fall is None:
            raise MeasureError(f"CLK has no edge near cycle {k} ({nominal_rise:g} ns)")
        rises.append(rise)
        falls.append(fall)
    return rises, falls


def window_end(sequence, signals: Signals, rises: list[float], k: int) -> float:
    return rises[k + 1] if k + 1 < len(rises) else float(signals.time[-1])


def logic(value: float, vdd: float) -> int:
    return int(value > vdd / 2)


def band(bit: int, vdd: float) -> tuple[float, float]:
    return ((1 - SETTLE_BAND) * vdd, math.inf) if bit else (-math.inf, SETTLE_BAND * vdd)


# ------------------------------------------------------------------------------
# Access checks
# ------------------------------------------------------------------------------

def row_faults(sequence, signals: Signals, rises, vdd: float) -> int:
    """Word lines that rise in a cycle other than the addressed one's, or fail to rise."""
    faults = 0
    for k, cycle in enumerate(sequence.cycles):
        start, stop = rises[k], window_end(sequence, signals, rises, k)
        for kind, active in (("wwl", "write"), ("rwl", "read")):
            for word in range(WORDS):
                peak = window_max(signals.time, signals[f"v(xdut.{kind}{word})"], start, stop)
                expected = cycle.op == active and cycle.word == word
                faults += int((peak > vdd / 2) != expected)
    return faults


def q_compared(sequence, signals: Signals, k: int, sample: float, vdd: float) -> tuple[int, int]:
    """Each Q of words 0 to 14 held in memory after cycle k, against its contents."""
    matched = compared = 0
    memory = sequence.memory_after(k)
    for word in [w for w in range(Q_WORDS) if w in memory]:
        for bit in range(BITS):
            seen = logic(value_at(signals.time, signals.q(word, bit), sample), vdd)
            matched += int(seen == (memory[word] >> bit) & 1)
            compared += 1
    return matched, compared


def compared_bits(sequence, signals: Signals, rises, vdd: float) -> tuple[int, int]:
    """DOUT of every read and each Q after each fill, against the expected contents."""
    matched = compared = 0
    for k, cycle in enumerate(sequence.cycles):
        sample = window_end(sequence, signals, rises, k) - schedule.SAMPLE_BEFORE_NS
        if cycle.op == "read":
            expected = sequence.memory_after(k - 1).get(cycle.word)
            for bit in range(BITS):
                seen = logic(value_at(signals.time, signals[f"v(dout{bit})"], sample), vdd)
                matched += int(expected is not None and seen == (expected >> bit) & 1)
                compared += 1
        if k in sequence.q_checks:
            found = q_compared(sequence, signals, k, sample, vdd)
            matched += found[0]
            compared += found[1]
    return matched, compared


def q_after_reads(sequence, signals: Signals, rises, vdd: float) -> tuple[int, int]:
    """Each Q after the read passes, compared apart from bits_ok."""
    matched = compared = 0
    for k in sequence.q_read_checks:
        sample = window_end(sequence, signals, rises, k) - schedule.SAMPLE_BEFORE_NS
        found = q_compared(sequence, signals, k, sample, vdd)
        matched += found[0]
        compared += found[1]
    return matched, compared


# ------------------------------------------------------------------------------
# Writes
# ------------------------------------------------------------------------------

def cycle_energy(signals: Signals, rises, k: int, stop: float) -> float:
    """Supply energy of cycle k over one period from its rising edge, in pJ."""
    power = signals["v(vdd)"] * -signals["i(vmacro)"]
    end = min(stop, rises[k] + schedule.PERIOD_NS)
    return integral(signals.time, power, rises[k], end) * 1e-9 * 1e12


def write_figures(sequence, signals: Signals, rises, falls, vdd: float) -> dict:
    vt = float(signals["v(vt_probe)"][-1])
    release = to_clock = math.inf
    slack, backstop = {}, []
    unmeasured = 0
    energy = {"steady": [], "first_fill": []}
    for k, cycle in enumerate(sequence.cycles):
        if cycle.op != "write":
            continue
        start, stop = rises[k], window_end(sequence, signals, rises, k)
        if k in sequence.energy_cycles:
            energy["steady"].append(cycle_energy(signals, rises, k, stop))
        elif len(sequence.memory_after(k - 1)) < WORDS:
            energy["first_fill"].append(cycle_energy(signals, rises, k, stop))
        if first_crossing(signals.time, signals["v(xdut.wl_end)"], vdd / 2, "rise",
                          start, falls[k]) is None:
            backstop.append(k)
        line = signals[f"v(xdut.wwl{cycle.word})"]
        wl_rise = first_crossing(signals.time, line, vdd / 2, "rise", start, stop)
        wl_fall = None if wl_rise is None else first_crossing(
            signals.time, line, vdd / 2, "fall", wl_rise, stop)
        if wl_fall is None:
            unmeasured += 1
            continue
        to_clock = min(to_clock, falls[k] - wl_fall)
        wl_off = first_crossing(signals.time, line, vt, "fall", wl_rise, stop)
        slack[k] = math.inf
        for bit in range(BITS):
            value = (cycle.data >> bit) & 1
            settled = [settle_time(signals.time, node, *band(target, vdd), wl_rise, stop)
                       for node, target in ((signals.q(cycle.word, bit), value),
                                            (signals.b(cycle.word, bit), 1 - value))]
            if None in settled:
                slack[k] = -math.inf
            else:
                slack[k] = min(slack[k], wl_fall - max(settled))
            if value:
                moved = first_crossing(signals.time, signals[f"v(xdut.bl{bit})"],
                                       (1 - SETTLE_BAND) * vdd, "fall", wl_rise, stop)
                if moved is not None:
                    release = min(release, moved - (wl_off if wl_off is not None else stop))
    return {"slack": slack, "backstop": backstop, "unmeasured": unmeasured,
            "energy_pj": float(np.mean(energy["steady"])) if energy["steady"] else None,
            "first_fill_pj": float(np.mean(energy["first_fill"])) if energy["first_fill"] else None,
            "release": release, "to_clock": to_clock, "vt": vt}


def slack_figure(writes: dict, cycles) -> tuple[float | None, str | None]:
    """Least slack over the given write cycles, or None with the reason it is withheld."""
    backstop = [k for k in writes["backstop"] if k in cycles]
    if backstop:
        return None, f"{len(backstop)} writes were ended by CLK falling, not by wl_end"
    missing = [k for k in cycles if k not in writes["slack"]]
    if missing:
        return None, f"{len(missing)} writes had no word-line pulse"
    least = min(writes["slack"][k] for k in cycles)
    if not math.isfinite(least):
        return None, "a written cell never settled within 10%"
    return least, None


def replica_bitline_margin(sequence, signals: Signals, rises, vt: float) -> float | None:
    """M1's threshold less the replica bitline at each CLK rising that follows a write.

    Below the threshold the sense inverter's NMOS is off, so WLEN cannot rise
    at that edge before the replica bitline has been driven again.
    """
    line = signals["v(xdut.rbl1)"]
    margins = [vt - value_at(signals.time, line, rises[k])
               for k in range(1, len(sequence.cycles)) if sequence.cycles[k - 1].op == "write"]
    return min(margins) if margins else None


def read_energy(sequence, signals: Signals, rises) -> float | None:
    """Mean supply energy of the reads after the first write of the energy row, in pJ."""
    if not sequence.energy_cycles:
        return None
    first = min(sequence.energy_cycles)
    energy = [cycle_energy(signals, rises, k, window_end(sequence, signals, rises, k))
              for k, cycle in enumerate(sequence.cycles) if cycle.op == "read" and k > first]
    return float(np.mean(energy)) if energy else None


def read_access(sequence, signals: Signals, rises, vdd: float) -> float:
    """Longest CLK rising to DOUT within 10% of its final rail, over every read."""
    worst = 0.0
    for k, cycle in enumerate(sequence.cycles):
        if cycle.op != "read":
            continue
        start = rises[k]
        sample = window_end(sequence, signals, rises, k) - schedule.SAMPLE_BEFORE_NS
        expected = sequence.memory_after(k - 1).get(cycle.word, 0)
        for bit in range(BITS):
            settled = settle_time(signals.time, signals[f"v(dout{bit})"],
                                  *band((expected >> bit) & 1, vdd), start, sample)
            if settled is None:
                return math.inf
            worst = max(worst, settled - start)
    return worst


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def access_figures(sequence, signals: Signals) -> tuple[dict, list[str]]:
    """Figures of the access benches, and notes on what was withheld."""
    vdd = supply(signals)
    rises, falls = clock_edges(sequence, signals, vdd)
    figures, notes = {}, []

    faults = row_faults(sequence, signals, rises, vdd)
    matched, compared = compared_bits(sequence, signals, rises, vdd)
    read_matched, read_compared = q_after_reads(sequence, signals, rises, vdd)
    writes = write_figures(sequence, signals, rises, falls, vdd)

    figures["bits_compared"] = compared
    figures["bits_matched"] = matched
    if sequence.q_read_checks:
        figures["q_after_read_compared"] = read_compared
    figures["row_faults"] = faults
    figures["backstop_writes"] = len(writes["backstop"])
    figures["m1_vt_v"] = writes["vt"]
    # Cells come out of power-up with node A near INV1's trip point and draw
    # current until first written, so the energy row takes the writes of a
    # fill made once every word has been written; the first fill is printed
    # beside it.
    if writes["energy_pj"] is not None:
        figures["write_energy_pj"] = writes["energy_pj"]
    # Reads count from the first of those writes on, which in the macro bench
    # are the reads of the second pass.
    reads = read_energy(sequence, signals, rises)
    if reads is not None:
        figures["read_energy_pj"] = reads
    if writes["first_fill_pj"] is not None:
        figures["write_energy_first_fill_pj"] = writes["first_fill_pj"]
    if math.isfinite(writes["release"]):
        figures["bl_release_margin_ns"] = writes["release"]
    if math.isfinite(writes["to_clock"]):
        figures["wl_to_clk_fall_ns"] = writes["to_clock"]
    access = read_access(sequence, signals, rises, vdd)
    if math.isfinite(access):
        figures["read_access_ns"] = access
    if any(c.op == "write" for c in sequence.cycles[:-1]):
        margin = replica_bitline_margin(sequence, signals, rises, writes["vt"])
        if margin is not None:
            figures["rbl_below_vt_at_clk_v"] = margin

    valid = False
    if faults:
        notes.append(f"bits_ok withheld: {faults} word-line faults (a row other than "
                     "the addressed one rose, or the addressed one did not)")
    elif writes["release"] <= 0:
        notes.append("bits_ok withheld: a bitline moved before its word line was "
                     "below M1's threshold")
    else:
        valid = True
        figures["bits_ok"] = matched
        if sequence.q_read_checks:
            figures["q_after_read_ok"] = read_matched

    all_writes = [k for k, c in enumerate(sequence.cycles) if c.op == "write"]
    slack, reason = slack_figure(writes, all_writes)
    if reason:
        notes.append(f"write_slack_ns withheld: {reason}")
    else:
        figures["write_slack_ns"] = slack

    if sequence.ramp:
        when = schedule.RAMP_NS + 0.4
        r1q = value_at(signals.time, signals["v(xdut.r1q)"], when)
        r0q = value_at(signals.time, signals["v(xdut.r0q)"], when)
        preset = r1q > 0.9 * vdd and r0q < 0.1 * vdd
        figures["replica_preset_ok"] = int(preset)
        figures["powerup_wl_below_vt_v"] = powerup_margin(signals, rises[0], writes["vt"])

    if sequence.first_write is not None:
        found, found_notes = first_write_figures(sequence, signals, rises, writes, vdd, valid)
        figures.update(found)
        notes += found_notes
    if sequence.disturb_from is not None:
        figures.update(disturb_figures(sequence, signals, rises))
    return figures, notes


def first_write_figures(sequence, signals: Signals, rises, writes, vdd: float,
                        valid: bool) -> tuple[dict, list[str]]:
    """The write that meets stale replicas: its Q, its first read-back and its slack."""
    k = sequence.first_write
    cycle = sequence.cycles[k]
    if cycle.op != "write" or cycle.low_ns != schedule.LOW_MIN_NS:
        raise MeasureError(f"cycle {k} is not a write after a {schedule.LOW_MIN_NS:g} ns low phase")
    readback = next((j for j in range(k + 1, len(sequence.cycles))
                     if sequence.cycles[j].op == "read" and sequence.cycles[j].word == cycle.word),
                    None)
    if readback is None:
        raise MeasureError(f"word {cycle.word} is not read back after cycle {k}")
    if any(c.op == "write" and c.word == cycle.word for c in sequence.cycles[k + 1:readback]):
        raise MeasureError(f"word {cycle.word} is written again before its read-back")

    matched = 0
    sample = rises[k + 1] - schedule.SAMPLE_BEFORE_NS
    for bit in range(BITS):
        seen = logic(value_at(signals.time, signals.q(cycle.word, bit), sample), vdd)
        matched += int(seen == (cycle.data >> bit) & 1)
        seen = logic(value_at(signals.time, signals[f"v(dout{bit})"],
                              window_end(sequence, signals, rises, readback)
                              - schedule.SAMPLE_BEFORE_NS), vdd)
        matched += int(seen == (cycle.data >> bit) & 1)

    figures, notes = {}, []
    if valid:
        figures["first_write_bits_ok"] = matched
    else:
        notes.append("first_write_bits_ok withheld with bits_ok")
    slack, reason = slack_figure(writes, [k])
    if reason:
        notes.append(f"first_write_slack_ns withheld: {reason}")
    else:
        figures["first_write_slack_ns"] = slack
    return figures, notes


def powerup_margin(signals: Signals, first_rise: float, vt: float) -> float:
    """M1's threshold less the highest word line from the supply ramp to the first CLK rising."""
    start = float(signals.time[0])
    highest = max(window_max(signals.time, signals[f"v(xdut.wwl{word})"], start, first_rise)
                  for word in range(WORDS))
    return vt - highest


def inv1_trip(signals: Signals, vdd: float) -> float:
    """Node a of the spare cell where its b falls through half supply."""
    when = first_crossing(signals.time, signals["v(trip_b)"], vdd / 2, "fall",
                          float(signals.time[0]))
    if when is None:
        raise MeasureError("the spare cell's b never falls through half supply")
    return value_at(signals.time, signals["v(trip_a)"], when)


def disturb_figures(sequence, signals: Signals, rises) -> dict:
    """Words 0 to 14 held in their bands, and node A of their stored zeros, from the
    rising edge of the first disturbing cycle to the end of the run."""
    vdd = supply(signals)
    start, stop = rises[sequence.disturb_from], float(signals.time[-1])
    held = sequence.held()
    if sorted(held) != list(range(Q_WORDS)):
        raise MeasureError("words 0 to 14 are not all written before the disturb part")
    bits = 0
    for word, expected in held.items():
        for bit in range(BITS):
            settled = settle_time(signals.time, signals.q(word, bit),
                                  *band((expected >> bit) & 1, vdd), start, stop)
            bits += int(settled == start)
    zeros = sequence.held_zeros()
    if not zeros:
        raise MeasureError("no stored 0 is watched")
    node_a = max(window_max(signals.time, signals.a(w, b), start, stop) for w, b in zeros)
    trip = inv1_trip(signals, vdd)
    return {"disturb_bits_held": bits, "node_a_max_v": node_a, "inv1_trip_v": trip,
            "node_a_margin_v": trip - node_a}


def idle_figures(sequence, signals: Signals) -> tuple[dict, list[str]]:
    """Supply current over the last IDLE_WINDOW_NS of each stopped-clock state."""
    if not sequence.idle_states:
        raise MeasureError("the sequence names no idle state")
    vdd = supply(signals)
    clock, current = signals["v(clk)"], -signals["i(vmacro)"]
    figures = {}
    for name, (end, level) in sequence.idle_states.items():
        start = end - RETENTION_WINDOW_NS
        if start < signals.time[0] or end > signals.time[-1] + 1e-3:
            raise MeasureError(f"{name}: the run does not cover {start:g} to {end:g} ns")
        # the edge that leaves the state starts at the window's end
        inside = (signals.time >= start) & (signals.time <= end - EDGE_SEARCH_NS)
        held = clock[inside] > (1 - CLOCK_STOPPED_BAND) * vdd if level \
            else clock[inside] < CLOCK_STOPPED_BAND * vdd
        if not held.all():
            raise MeasureError(f"{name}: CLK is not held {'high' if level else 'low'} "
                               f"from {start:g} to {end:g} ns")
        charge = integral(signals.time, current, start, end)
        figures[name] = charge / RETENTION_WINDOW_NS * 1e9
    return figures, []


def held_high_figures(sequence, signals: Signals) -> tuple[dict, list[str]]:
    """Highest bitline over the last HELD_WINDOW_NS of a clock held high after a write.

    The supply current is not a figure here: the cells not yet written still
    draw their power-up current.
    """
    vdd = supply(signals)
    stop = float(signals.time[-1])
    if stop < sequence.end_ns() - 1:
        raise MeasureError(f"the run stopped at {stop:g} ns, before {sequence.end_ns():g} ns")
    start = stop - schedule.HELD_WINDOW_NS
    rise = sequence.rise_ns(len(sequence.cycles) - 1)
    if start < rise + schedule.HIGH_NS:
        raise MeasureError("the window starts before the clock is held high")
    clock = signals["v(clk)"]
    inside = signals.time >= rise + EDGE_SEARCH_NS
    if not (clock[inside] > (1 - CLOCK_STOPPED_BAND) * vdd).all():
        raise MeasureError("CLK is not held high after the write")
    lines = [f"v(xdut.bl{b})" for b in range(BITS)] + ["v(xdut.rbl1)"]
    highest = max(window_max(signals.time, signals[name], start, stop) for name in lines)
    ended = first_crossing(signals.time, signals["v(xdut.wl_end)"], vdd / 2, "rise", rise, stop)
    return {"bitline_max_v": highest, "write_ended_by_wl_end": int(ended is not None)}, []


def retention_bench_figures(sequence, signals: Signals) -> tuple[dict, list[str]]:
    figures, notes = access_figures(sequence, signals)
    idle, idle_notes = idle_figures(sequence, signals)
    figures.update(idle)
    return figures, notes + idle_notes


FIGURES = {"macro": access_figures, "short": access_figures,
           "retention": retention_bench_figures, "held_high": held_high_figures}
