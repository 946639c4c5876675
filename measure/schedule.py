# ==============================================================================
# schedule.py    access sequences of the whole-macro benches
# ==============================================================================
"""Cycle-by-cycle sequences shared by the deck generator and the measurements.

Cycle k starts with CLK rising at FIRST_RISE_NS + k * PERIOD_NS. Inputs for
cycle k change at the falling edge before it.
"""

from dataclasses import dataclass, field

WORDS = 16
BITS = 16
Q_WORDS = 15
PERIOD_NS = 20.0
HIGH_NS = 10.0
FIRST_RISE_NS = 20.0
EDGE_NS = 0.2
RAMP_NS = 8.0
SAMPLE_BEFORE_NS = 0.1
DELAY_CODE = 0
MASK = (1 << BITS) - 1


@dataclass(frozen=True)
class Cycle:
    op: str             # idle, write or read
    word: int = 0
    data: int = 0


@dataclass
class Sequence:
    name: str
    cycles: list[Cycle]
    ramp: bool                          # supply ramp with replicas preset wrong
    preload: dict[int, int] = field(default_factory=dict)
    q_checks: list[int] = field(default_factory=list)   # cycles after which every Q is compared
    stop_ns: float | None = None

    def rise_ns(self, cycle: int) -> float:
        return FIRST_RISE_NS + cycle * PERIOD_NS

    def fall_ns(self, cycle: int) -> float:
        return self.rise_ns(cycle) + HIGH_NS

    def end_ns(self) -> float:
        if self.stop_ns is not None:
            return self.stop_ns
        return self.rise_ns(len(self.cycles))

    def memory_after(self, last: int) -> dict[int, int]:
        """Expected contents once cycles 0..last have run."""
        memory = dict(self.preload)
        for cycle in self.cycles[:last + 1]:
            if cycle.op == "write":
                memory[cycle.word] = cycle.data
        return memory


def checkerboard(word: int) -> int:
    return 0xAAAA if word % 2 == 0 else 0x5555


def distinct_codes() -> list[int]:
    """Sixteen different, non-periodic words from a 16-bit Galois LFSR.

    Every sixteenth state is taken, so that no word is a shifted copy of the last.
    """
    state, codes = 0xACE1, []
    while len(codes) < WORDS:
        for _ in range(BITS):
            state = (state >> 1) ^ (0xB400 if state & 1 else 0)
        if state not in codes and state not in (0, MASK):
            codes.append(state)
    return codes


def macro() -> Sequence:
    cycles = [Cycle("idle")]
    cycles += [Cycle("write", w, checkerboard(w)) for w in range(WORDS)]
    cycles += [Cycle("read", w) for w in range(WORDS)]
    cycles += [Cycle("write", w, checkerboard(w) ^ MASK) for w in range(WORDS)]
    cycles += [Cycle("read", w) for w in range(WORDS)]
    return Sequence("macro", cycles, ramp=True, q_checks=[16, 48])


def short() -> Sequence:
    """Four cycles, for timing the macro deck and for quick checks."""
    cycles = [Cycle("idle"), Cycle("write", 0, checkerboard(0)), Cycle("read", 0),
              Cycle("write", 15, checkerboard(15))]
    return Sequence("short", cycles, ramp=True, q_checks=[1])


def unique() -> Sequence:
    codes = distinct_codes()
    cycles = [Cycle("idle")]
    cycles += [Cycle("write", w, codes[w]) for w in range(WORDS)]
    cycles += [Cycle("read", w) for w in range(WORDS)]
    return Sequence("unique", cycles, ramp=True, q_checks=[16])


def disturb() -> Sequence:
    cycles = [Cycle("idle")]
    for k in range(16):
        cycles.append(Cycle("write", 15, MASK if k % 2 == 0 else 0))
        cycles.append(Cycle("read", 14))
    preload = {w: checkerboard(w) for w in range(WORDS)}
    return Sequence("disturb", cycles, ramp=False, preload=preload)


def retention() -> Sequence:
    """Every word written after the supply ramp, then the clock stopped low.

    Writing rather than preloading by .ic takes every cell out of its power-up
    state and needs no operating point of the macro at full supply.
    """
    cycles = [Cycle("idle")] + [Cycle("write", w, checkerboard(w)) for w in range(WORDS)]
    cycles.append(Cycle("idle"))
    return Sequence("retention", cycles, ramp=True, stop_ns=100_000.0)


SEQUENCES = {"macro": macro, "short": short, "unique": unique, "disturb": disturb, "retention": retention}
