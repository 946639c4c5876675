# ==============================================================================
# synthetic_run.py    piecewise-linear macro runs with known figures
# ==============================================================================

import numpy as np

from measure.schedule import BITS, Q_WORDS, WORDS, Cycle, Sequence

VDD = 3.3
STEP_NS = 0.01
EDGE = 0.1
WL_RISE = 2.0           # after CLK rising
WL_FALL = 6.0
WL_END = 5.5
BL_ON, BL_OFF = 1.0, 7.0
CELL_START = 3.0
CELL_RAMP = 1.0
WRITE_CURRENT = 1e-3    # A, for 1 ns in each write cycle
VT = 0.7
TRIP = 1.2              # spare cell's b falls through VDD/2 at this a
TRIP_WIDTH = 0.1


def short_sequence(slow_bits=None) -> Sequence:
    cycles = [Cycle("idle"), Cycle("write", 3, 0x00FF), Cycle("write", 12, 0xF0F0),
              Cycle("read", 3), Cycle("read", 12)]
    return Sequence("synthetic", cycles, ramp=False, q_checks=[2])


class Run:
    """Waveforms of an ideal macro following a sequence, with hooks to spoil it."""

    def __init__(self, sequence, slow=None, extra_row=None, no_wl_end=None, early_release=None,
                 step_ns=STEP_NS):
        self.sequence = sequence
        self.slow = slow or {}              # cycle -> (bit, extra settling ns)
        self.time = np.arange(0, sequence.end_ns() + step_ns / 2, step_ns)
        self.vectors = {}
        self._build(extra_row, no_wl_end, early_release)

    def pulse(self, start, stop, low=0.0, high=VDD):
        t = self.time
        rise = np.clip((t - start) / EDGE, 0, 1)
        fall = np.clip((t - stop) / EDGE, 0, 1)
        return low + (high - low) * (rise - fall)

    def ramp_to(self, node, start, duration, target):
        """Linear move of node from its value at start to target."""
        t = self.time
        before = node[np.searchsorted(t, start)]
        share = np.clip((t - start) / duration, 0, 1)
        later = t >= start
        node[later] = before + (target - before) * share[later]

    def _build(self, extra_row, no_wl_end, early_release):
        seq, t = self.sequence, self.time
        zero = np.zeros_like(t)
        v = self.vectors
        v["time"] = t * 1e-9
        v["v(vdd)"] = zero + VDD
        v["v(vt_probe)"] = zero + VT
        v["v(xdut.r1q)"] = zero + VDD
        v["v(xdut.r0q)"] = zero.copy()
        v["v(trip_a)"] = VDD * t / t[-1]
        v["v(trip_b)"] = VDD * np.clip((TRIP + TRIP_WIDTH / 2 - v["v(trip_a)"]) / TRIP_WIDTH, 0, 1)
        v["i(vmacro)"] = zero.copy()
        v["v(xdut.wl_end)"] = zero.copy()
        v["v(xdut.rbl1)"] = zero.copy()
        clock = zero.copy()
        for k in range(len(seq.cycles)):
            clock += self.pulse(seq.rise_ns(k), seq.fall_ns(k))
        v["v(clk)"] = clock
        for kind in ("wwl", "rwl"):
            for w in range(WORDS):
                v[f"v(xdut.{kind}{w})"] = zero.copy()
        for b in range(BITS):
            v[f"v(xdut.bl{b})"] = zero.copy()
            v[f"v(dout{b})"] = zero.copy()
        for w in range(WORDS):
            for b in range(BITS):
                q = "q{0}_{1}".format(w, b) if w < Q_WORDS else f"xdut.xarray.q{w}_{b}"
                v[f"v({q})"] = zero.copy()
                v[f"v(xdut.xarray.b{w}_{b})"] = zero + VDD
        self.memory = {}

        for k, cycle in enumerate(seq.cycles):
            rise = seq.rise_ns(k)
            if cycle.op == "write":
                line = v[f"v(xdut.wwl{cycle.word})"]
                line += self.pulse(rise + WL_RISE, rise + WL_FALL)
                if extra_row is not None and extra_row[0] == k:
                    v[f"v(xdut.wwl{extra_row[1]})"] += self.pulse(rise + WL_RISE, rise + WL_FALL)
                if no_wl_end != k:
                    v["v(xdut.wl_end)"] += self.pulse(rise + WL_END, rise + WL_FALL)
                v["i(vmacro)"] -= WRITE_CURRENT * self.pulse(rise + 1, rise + 2, 0, 1)
                release = rise + (WL_RISE + 0.5 if early_release == k else BL_OFF)
                v["v(xdut.rbl1)"] += self.pulse(rise + BL_ON, rise + BL_OFF)
                for b in range(BITS):
                    bit = (cycle.data >> b) & 1
                    if bit:
                        v[f"v(xdut.bl{b})"] += self.pulse(rise + BL_ON, release)
                    start = rise + CELL_START
                    duration = CELL_RAMP
                    if k in self.slow and self.slow[k][0] == b:
                        duration += self.slow[k][1]
                    q = "q{0}_{1}".format(cycle.word, b) if cycle.word < Q_WORDS \
                        else f"xdut.xarray.q{cycle.word}_{b}"
                    self.ramp_to(v[f"v({q})"], start, duration, VDD * bit)
                    self.ramp_to(v[f"v(xdut.xarray.b{cycle.word}_{b})"], start, duration,
                                 VDD * (1 - bit))
                self.memory[cycle.word] = cycle.data
            elif cycle.op == "read":
                v[f"v(xdut.rwl{cycle.word})"] += self.pulse(rise + WL_RISE, rise + 9)
                data = self.memory.get(cycle.word, 0)
                for b in range(BITS):
                    self.ramp_to(v[f"v(dout{b})"], rise + 3, 0.5, VDD * ((data >> b) & 1))

        # node a follows q in hold
        for w in range(WORDS):
            for b in range(BITS):
                q = "q{0}_{1}".format(w, b) if w < Q_WORDS else f"xdut.xarray.q{w}_{b}"
                v[f"v(xdut.xarray.a{w}_{b})"] = v[f"v({q})"].copy()


def settle_of(duration):
    """Time from the ramp's start to 90% of the swing."""
    return CELL_START + 0.9 * duration
