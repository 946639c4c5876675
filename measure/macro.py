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

def write_figures(sequence, signals: Signals, rises, falls, vdd: float) -> dict:
    vt = float(signals["v(vt_probe)"][0])
    slack = release = to_clock = math.inf
    backstop = unmeasured = 0
    energy = {True: [], False: []}
    power = signals["v(vdd)"] * -signals["i(vmacro)"]
    for k, cycle in enumerate(sequence.cycles):
        if cycle.op != "write":
            continue
        start, stop = rises[k], window_end(sequence, signals, rises, k)
        steady = len(sequence.memory_after(k - 1)) == WORDS
        energy[steady].append(integral(signals.time, power, start, stop) * 1e-9 * 1e12)
        if first_crossing(signals.time, signals["v(xdut.wl_end)"], vdd / 2, "rise",
                          start, falls[k]) is None:
            backstop += 1
        line = signals[f"v(xdut.wwl{cycle.word})"]
        wl_rise = first_crossing(signals.time, line, vdd / 2, "rise", start, stop)
        wl_fall = None if wl_rise is None else first_crossing(
            signals.time, line, vdd / 2, "fall", wl_rise, stop)
        if wl_fall is None:
            unmeasured += 1
            continue
        to_clock = min(to_clock, falls[k] - wl_fall)
        wl_off = first_crossing(signals.time, line, vt, "fall", wl_rise, stop)
        for bit in range(BITS):
            value = (cycle.data >> bit) & 1
            settled = [settle_time(signals.time, node, *band(target, vdd), wl_rise, stop)
                       for node, target in ((signals.q(cycle.word, bit), value),
                                            (signals.b(cycle.word, bit), 1 - value))]
            if None in settled:
                slack = -math.inf
            else:
                slack = min(slack, wl_fall - max(settled))
            if value:
                moved = first_crossing(signals.time, signals[f"v(xdut.bl{bit})"],
                                       (1 - SETTLE_BAND) * vdd, "fall", wl_rise, stop)
                if moved is not None:
                    release = min(release, moved - (wl_off if wl_off is not None else stop))
    return {"slack": slack, "backstop": backstop, "unmeasured": unmeasured,
            "energy_pj": float(np.mean(energy[True])) if energy[True] else None,
            "first_fill_pj": float(np.mean(energy[False])) if energy[False] else None,
            "release": release, "to_clock": to_clock, "vt": vt}


def read_energy(sequence, signals: Signals, rises) -> float | None:
    """Mean supply energy of the reads after the first write made into a full memory, in pJ."""
    power = signals["v(vdd)"] * -signals["i(vmacro)"]
    energy, steady = [], False
    for k, cycle in enumerate(sequence.cycles):
        if cycle.op == "write" and len(sequence.memory_after(k - 1)) == WORDS:
            steady = True
        if cycle.op != "read" or not steady:
            continue
        start, stop = rises[k], window_end(sequence, signals, rises, k)
        energy.append(integral(signals.time, power, start, stop) * 1e-9 * 1e12)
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
    """Figures of the macro and unique benches, and notes on what was withheld."""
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
    figures["backstop_writes"] = writes["backstop"]
    figures["m1_vt_v"] = writes["vt"]
    # Cells come out of power-up with node A near INV1's trip point and draw
    # current until first written, so the energy row takes writes made once
    # every word has been written; the first fill is printed beside it.
    if writes["energy_pj"] is not None:
        figures["write_energy_pj"] = writes["energy_pj"]
    # Reads count from the first such write on, so that the macro bench takes
    # its second read pass, after the second fill.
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

    if faults:
        notes.append(f"bits_ok withheld: {faults} word-line faults (a row other than "
                     "the addressed one rose, or the addressed one did not)")
    elif writes["release"] <= 0:
        notes.append("bits_ok withheld: a bitline moved before its word line was "
                     "below M1's threshold")
    else:
        figures["bits_ok"] = matched
        if sequence.q_read_checks:
            figures["q_after_read_ok"] = read_matched

    if writes["backstop"]:
        notes.append(f"write_slack_ns withheld: {writes['backstop']} writes were ended "
                     "by CLK falling, not by wl_end")
    elif writes["unmeasured"]:
        notes.append(f"write_slack_ns withheld: {writes['unmeasured']} writes had no "
                     "word-line pulse")
    elif not math.isfinite(writes["slack"]):
        notes.append("write_slack_ns withheld: a written cell never settled within 10%")
    else:
        figures["write_slack_ns"] = writes["slack"]

    if sequence.ramp:
        when = schedule.RAMP_NS + 0.4
        r1q = value_at(signals.time, signals["v(xdut.r1q)"], when)
        r0q = value_at(signals.time, signals["v(xdut.r0q)"], when)
        preset = r1q > 0.9 * vdd and r0q < 0.1 * vdd
        figures["replica_preset_ok"] = int(preset)
        figures["powerup_wl_below_vt_v"] = powerup_margin(signals, rises[0], writes["vt"])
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


def disturb_figures(sequence, signals: Signals) -> tuple[dict, list[str]]:
    vdd = supply(signals)
    rises, _ = clock_edges(sequence, signals, vdd)
    start, stop = float(signals.time[0]), float(signals.time[-1])
    held = 0
    for word in range(Q_WORDS):
        if word not in sequence.preload:
            raise MeasureError(f"word {word} is not preloaded")
        expected = sequence.preload[word]
        for bit in range(BITS):
            settled = settle_time(signals.time, signals.q(word, bit),
                                  *band((expected >> bit) & 1, vdd), start, stop)
            held += int(settled == start)
    zeros = sequence.held_zeros()
    if not zeros:
        raise MeasureError("no stored 0 is watched")
    node_a = max(window_max(signals.time, signals.a(w, b), start, stop) for w, b in zeros)
    trip = inv1_trip(signals, vdd)
    matched, compared = compared_bits(sequence, signals, rises, vdd)
    figures = {"bits_held": held, "dout_matched": matched, "dout_compared": compared,
               "row_faults": row_faults(sequence, signals, rises, vdd),
               "node_a_max_v": node_a, "inv1_trip_v": trip, "node_a_margin_v": trip - node_a}
    return figures, []


def retention_figures(sequence, signals: Signals) -> tuple[dict, list[str]]:
    stop = float(signals.time[-1])
    if stop < sequence.end_ns() - 1:
        raise MeasureError(f"the run stopped at {stop:g} ns, before {sequence.end_ns():g} ns")
    start = stop - RETENTION_WINDOW_NS
    charge = integral(signals.time, -signals["i(vmacro)"], start, stop)
    return {"idle_current_na": charge / RETENTION_WINDOW_NS * 1e9}, []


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


FIGURES = {"macro": access_figures, "short": access_figures, "first_write": access_figures,
           "unique": access_figures, "disturb": disturb_figures, "retention": retention_figures,
           "idle_states": idle_figures}
