#!/usr/bin/env python3
# ==============================================================================
# make_benches.py    types out the whole-macro benches
# ==============================================================================
"""Write the whole-macro decks named in measure/schedule.py into benches/.

The decks are regular (one PWL source per pin, one load per output), so they
are typed out from measure/schedule.py, which the measurements read too. Run `python3 benches/make_benches.py` after changing it.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import schedule  # noqa: E402
from measure.schedule import BITS, EDGE_NS, Q_WORDS, RAMP_NS, WORDS  # noqa: E402

Q_LOAD_FF = 20
DOUT_LOAD_FF = 20
PRESET_UA = 30
VT_PROBE_NA = 100       # constant-current threshold, per square of M1
PACE_NS = 2.0
IDLE_MAX_STEP = "1u"
ACCESS_MAX_STEP = "2n"

TITLES = {
    "macro": "macro bench: checkerboard, inverse and the disturb run at 50 MHz",
    "short": "short bench: four cycles of the macro bench, for timing and quick checks",
    "retention": "retention bench: a code in every word and four stopped clocks",
    "held_high": "held_high bench: a write with the clock then held high",
}


def m1_size() -> tuple[str, str]:
    """Width and length of the cell's access device, read from bitcell.sp."""
    text = (ROOT / "circuit" / "bitcell.sp").read_text().lower()
    match = re.search(r"^xm1\s+.*sg13_hv_nmos.*\bw=(\S+)\s+l=(\S+)", text, re.MULTILINE)
    if not match:
        raise SystemExit("circuit/bitcell.sp: no access device xm1 with w= and l= found")
    return match.group(1), match.group(2)


def microns(text: str) -> float:
    return float(text.rstrip("u"))


def nanoseconds(time: float) -> str:
    return f"{time:.3f}".rstrip("0").rstrip(".") + "n"


def pwl(points: list[tuple[float, str]]) -> str:
    return "pwl(" + " ".join(f"{nanoseconds(t)} {level}" for t, level in points) + ")"


def level(bit: int) -> str:
    return "{vdd}" if bit else "0"


def input_events(sequence) -> dict[str, list[tuple[float, int]]]:
    """Times at which each input pin takes a new logic level."""
    pins = {name: [] for name in ["en", "we"] + [f"a{i}" for i in range(4)]
            + [f"d{i}" for i in range(BITS)]}
    for k, cycle in enumerate(sequence.cycles):
        active = cycle.op != "idle"
        levels = {"en": int(active), "we": int(cycle.op == "write")}
        for i in range(4):
            levels[f"a{i}"] = (cycle.word >> i) & 1 if active else 0
        for i in range(BITS):
            levels[f"d{i}"] = (cycle.data >> i) & 1 if cycle.op == "write" else 0
        launch, release = sequence.launch_ns(k), sequence.release_ns(k)
        for name, bit in levels.items():
            pins[name].append((launch, bit))
            if release is not None:
                pins[name].append((release, 0))
    return pins


def input_source(name: str, events: list[tuple[float, int]]) -> str:
    points = [(0.0, level(0))]
    current = 0
    for time, bit in events:
        if bit != current:
            points += [(time, level(current)), (time + EDGE_NS, level(bit))]
            current = bit
    return f"vin_{name} {name}_in 0 {pwl(points)}"


def clock_source(sequence) -> str:
    points = [(0.0, level(0))]
    if sequence.ramp:
        # CLK is held high from power-up: it rises with the bench supply.
        points += [(RAMP_NS, level(1))]
        fall = schedule.FIRST_FALL_NS
        points += [(fall, level(1)), (fall + EDGE_NS, level(0))]
    for k in range(len(sequence.cycles)):
        rise, fall = sequence.rise_ns(k), sequence.fall_ns(k)
        points += [(rise, level(0)), (rise + EDGE_NS, level(1))]
        if fall < sequence.end_ns():
            points += [(fall, level(1)), (fall + EDGE_NS, level(0))]
    return f"vin_clk clk_in 0 {pwl(points)}"


def pace_source(sequence) -> str:
    """Breakpoints every PACE_NS from each cycle's input launch to a period after its edge."""
    ticks = set()
    for k in range(len(sequence.cycles)):
        start = 0.0 if k == 0 else sequence.launch_ns(k)
        stop = min(sequence.rise_ns(k) + schedule.PERIOD_NS, sequence.end_ns())
        first, last = round(start / PACE_NS), round(stop / PACE_NS)
        ticks.update(range(first, last + 1))
    return f"vpace pace 0 {pwl([(tick * PACE_NS, '0') for tick in sorted(ticks)])}"


def q_net(word: int, bit: int) -> str:
    return f"q{word}_{bit}" if word < Q_WORDS else f"xdut.xarray.q{word}_{bit}"


def saved_vectors(sequence) -> list[str]:
    if sequence.name == "held_high":
        return (["v(vdd)", "v(clk)", "v(xdut.wl_end)", "v(xdut.rbl1)"]
                + [f"v(xdut.bl{b})" for b in range(BITS)])
    names = ["v(vdd)", "v(clk)", "v(xdut.wl_end)", "v(vt_probe)", "i(vmacro)",
             "v(xdut.r1q)", "v(xdut.r0q)", "v(xdut.rbl1)"]
    names += [f"v(xdut.wwl{w})" for w in range(WORDS)]
    names += [f"v(xdut.rwl{w})" for w in range(WORDS)]
    names += [f"v(xdut.bl{b})" for b in range(BITS)]
    names += [f"v(dout{b})" for b in range(BITS)]
    for w in sorted({c.word for c in sequence.cycles if c.op == "write"}):
        names += [f"v({q_net(w, b)})" for b in range(BITS)]
        names += [f"v(xdut.xarray.b{w}_{b})" for b in range(BITS)]
    for w in range(Q_WORDS):
        names += [f"v({q_net(w, b)})" for b in range(BITS)]
    if sequence.disturb_from is not None:
        names += [f"v(xdut.xarray.a{w}_{b})" for w, b in sequence.held_zeros()]
        names += ["v(trip_a)", "v(trip_b)"]
    return list(dict.fromkeys(names))


def deck(sequence) -> str:
    name = sequence.name
    width, length = m1_size()
    vt_current = VT_PROBE_NA * microns(width) / microns(length)
    lines = [TITLES[name], "* " + "=" * 78, f"* {name + '.sp':<18}{TITLES[name].split(': ')[1][:60]}",
             "* " + "=" * 78,
             "* Typed out by make_benches.py from measure/schedule.py; edit those, not this file.",
             "",
             ".include input_buffer.sp",
             ".include ../circuit/array.sp",
             ".include ../circuit/sessiletrimram.sp",
             "", "* " + "-" * 78, "* Supplies", "* " + "-" * 78]
    if sequence.ramp:
        # The input drivers ramp with the macro, as on a chip. With the drivers
        # up and VDD at zero, the operating point at -40 C found no solution
        # once the guard delay's rppd string came from its extracted layout.
        lines.append(f"vmacro vdd 0 pwl(0 0 {RAMP_NS:g}n {{vdd}})")
        lines.append(f"vbench vbench 0 pwl(0 0 {RAMP_NS:g}n {{vdd}})")
    else:
        lines.append("vmacro vdd 0 {vdd}")
        lines.append("vbench vbench 0 {vdd}")

    lines += ["", "* " + "-" * 78, "* Inputs through bench inverter pairs", "* " + "-" * 78]
    lines.append(clock_source(sequence))
    lines.append("xin_clk clk_in clk vbench 0 input_buffer")
    for pin, events in input_events(sequence).items():
        lines.append(input_source(pin, events))
        lines.append(f"xin_{pin} {pin}_in {pin} vbench 0 input_buffer")
    for i in range(3):
        bit = (schedule.DELAY_CODE >> i) & 1
        lines.append(f"vin_dly{i} dly{i}_in 0 {level(bit)}")
        lines.append(f"xin_dly{i} dly{i}_in dly{i} vbench 0 input_buffer")

    pins = (["vdd", "0", "clk", "en", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)]
            + [f"dly{i}" for i in range(3)] + [f"dout{i}" for i in range(BITS)]
            + [f"q{w}_{b}" for w in range(Q_WORDS) for b in range(BITS)])
    lines += ["", "* " + "-" * 78, "* Macro and its loads", "* " + "-" * 78, "xdut"]
    for start in range(0, len(pins), 10):
        lines.append("+ " + " ".join(pins[start:start + 10]))
    lines.append("+ sessiletrimram")
    for w in range(Q_WORDS):
        for b in range(BITS):
            lines.append(f"cload_q{w}_{b} q{w}_{b} 0 {Q_LOAD_FF}f")
    for b in range(BITS):
        lines.append(f"cload_dout{b} dout{b} 0 {DOUT_LOAD_FF}f")

    lines += ["", "* " + "-" * 78, "* M1 threshold probe", "* " + "-" * 78,
              f"ivt vbench vt_probe {vt_current:g}n",
              f"xvt vt_probe vt_probe 0 0 sg13_hv_nmos w={width} l={length}"]

    if sequence.ramp:
        off = RAMP_NS + 0.5
        current = pwl([(0, "0"), (RAMP_NS, f"{PRESET_UA}u"), (off, "0")])
        lines += ["", "* " + "-" * 78, "* Replica cells preset to their written state", "* " + "-" * 78,
                  "* Bench currents hold R1 written to 1 and R0 written to 0 through the",
                  "* supply ramp and fall to zero after it, so they load nothing later.",
                  "* They rise with the supply from zero, so that every source is zero at",
                  "* the operating point and every node starts at VSS.",
                  f"ipreset_r1q 0 xdut.r1q {current}",
                  f"ipreset_r1b xdut.r1b 0 {current}",
                  f"ipreset_r0q xdut.r0q 0 {current}",
                  f"ipreset_r0b 0 xdut.r0b {current}"]
    if sequence.disturb_from is not None:
        lines += ["", "* " + "-" * 78, "* INV1 trip point", "* " + "-" * 78,
                  "* A spare cell in hold on the bench supply, node a ramped over the whole run.",
                  f"vtrip_a trip_a 0 pwl(0 0 {nanoseconds(sequence.end_ns())} {{vdd}})",
                  "xtrip 0 0 0 vbench 0 trip_q trip_a trip_b vbench 0 bitcell",
                  "", "* The kit's MOS model keeps its own 1e-15 S from drain to source. gmin is",
                  "* set no higher and no shunt is used, so that the leakage of the devices",
                  "* alone sets a cold stored level.",
                  ".option gmin=1e-15"]

    if sequence.stop_ns is not None:
        lines += ["", "* Breakpoints every 2 ns while the clock runs cap the time step as in the",
                  "* access benches, and the 1 us cap then serves the stopped clocks alone.",
                  "* Without them the step grew through the supply ramp until the solver",
                  "* failed. At 0.5 ns they doubled the points of each cycle, and the",
                  "* retention bench's figures at ff_hot moved by 0.02 ns or less.",
                  pace_source(sequence)]
        tran = f".tran 0.1n {nanoseconds(sequence.end_ns())} 0 {IDLE_MAX_STEP}"
    else:
        # The PWL corners are breakpoints, so a 2 ns step cap still resolves
        # every edge. The short bench ran 19% faster than with 0.1 ns and its
        # figures moved by 0.03 ns or less.
        tran = f".tran 0.1n {nanoseconds(sequence.end_ns())} 0 {ACCESS_MAX_STEP}"
    lines += ["", tran, ".control", "set num_threads=1"]
    saved = saved_vectors(sequence)
    for start in range(0, len(saved), 8):
        lines.append("save " + " ".join(saved[start:start + 8]))
    lines += ["run", "set filetype=binary", f"write {name}.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def main() -> None:
    for name, build in schedule.SEQUENCES.items():
        (ROOT / "benches" / f"{name}.sp").write_text(deck(build()))


if __name__ == "__main__":
    main()
