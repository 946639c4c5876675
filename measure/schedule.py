# ==============================================================================
# schedule.py    access sequences of the whole-macro benches
# ==============================================================================
"""Cycle-by-cycle sequences shared by the deck generator and the measurements.

CLK falls at FIRST_FALL_NS after the supply ramp, and each cycle then takes its
low phase, its rising edge and its high phase. Inputs for a cycle change at
the falling edge before it, or LOW_NS before its rising edge after a stopped
clock. In a stopped clock the inputs are held low.
"""

from dataclasses import dataclass, field

WORDS = 16
BITS = 16
Q_WORDS = 15
PERIOD_NS = 20.0
HIGH_NS = 10.0
LOW_NS = PERIOD_NS - HIGH_NS
FIRST_RISE_NS = 20.0
FIRST_FALL_NS = FIRST_RISE_NS - LOW_NS
LOW_MIN_NS = 5.0
EDGE_NS = 0.2
RAMP_NS = 8.0
SAMPLE_BEFORE_NS = 0.1
HOLD_NS = 100_000.0
IDLE_WINDOW_NS = 10_000.0
DELAY_CODE = 0
MASK = (1 << BITS) - 1


@dataclass(frozen=True)
class Cycle:
    op: str                     # idle, write or read
    word: int = 0
    data: int = 0
    low_ns: float = LOW_NS      # CLK low before the rising edge
    high_ns: float = HIGH_NS    # CLK high after it


@dataclass
class Sequence:
    name: str
    cycles: list[Cycle]
    ramp: bool                          # supply ramp with replicas preset wrong
    preload: dict[int, int] = field(default_factory=dict)
    q_checks: list[int] = field(default_factory=list)       # cycles after which every Q is compared
    q_read_checks: list[int] = field(default_factory=list)  # the same, kept out of bits_ok
    idle_states: dict[str, tuple[float, int]] = field(default_factory=dict)  # (end ns, CLK level)
    stop_ns: float | None = None

    def rise_ns(self, cycle: int) -> float:
        time = FIRST_FALL_NS
        for k in range(cycle):
            time += self.cycles[k].low_ns + self.cycles[k].high_ns
        low = self.cycles[cycle].low_ns if cycle < len(self.cycles) else LOW_NS
        return time + low

    def fall_ns(self, cycle: int) -> float:
        return self.rise_ns(cycle) + self.cycles[cycle].high_ns

    def launch_ns(self, cycle: int) -> float:
        """When the inputs of a cycle are applied."""
        return self.rise_ns(cycle) - min(self.cycles[cycle].low_ns, LOW_NS)

    def release_ns(self, cycle: int) -> float | None:
        """When the inputs return low ahead of a stopped clock, or None."""
        stopped_high = self.cycles[cycle].high_ns > HIGH_NS
        stopped_low = cycle + 1 < len(self.cycles) and self.cycles[cycle + 1].low_ns > LOW_NS
        return self.rise_ns(cycle) + HIGH_NS if stopped_high or stopped_low else None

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

    def held_zeros(self) -> list[tuple[int, int]]:
        """Word and bit of every preloaded 0 in words 0 to 14."""
        memory = self.preload
        return [(w, b) for w in range(Q_WORDS) if w in memory
                for b in range(BITS) if not (memory[w] >> b) & 1]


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


def fill(data=checkerboard) -> list[Cycle]:
    return [Cycle("write", w, data(w)) for w in range(WORDS)]


def macro() -> Sequence:
    cycles = [Cycle("idle")] + fill()
    cycles += [Cycle("read", w) for w in range(WORDS)]
    cycles += fill(lambda w: checkerboard(w) ^ MASK)
    cycles += [Cycle("read", w) for w in range(WORDS)]
    return Sequence("macro", cycles, ramp=True, q_checks=[16, 48], q_read_checks=[32, 64])


def short() -> Sequence:
    """Four cycles, for timing the macro deck and for quick checks."""
    cycles = [Cycle("idle"), Cycle("write", 0, checkerboard(0)), Cycle("read", 0),
              Cycle("write", 15, checkerboard(15))]
    return Sequence("short", cycles, ramp=True, q_checks=[1], q_read_checks=[2])


def first_write() -> Sequence:
    """The first write follows the ramp after one clock-low phase of LOW_MIN_NS.

    The replicas leave the ramp in their written state, so that phase alone must
    clear them before the write.
    """
    cycles = [Cycle("write", 0, checkerboard(0), low_ns=LOW_MIN_NS), Cycle("read", 0),
              Cycle("write", 15, checkerboard(15))]
    return Sequence("first_write", cycles, ramp=True, q_checks=[0], q_read_checks=[1])


def unique() -> Sequence:
    codes = distinct_codes()
    cycles = [Cycle("idle")] + fill(lambda w: codes[w])
    cycles += [Cycle("read", w) for w in range(WORDS)]
    return Sequence("unique", cycles, ramp=True, q_checks=[16], q_read_checks=[32])


def disturb() -> Sequence:
    """Toggling writes to word 15, each followed by a read of word 14 or 13.

    The two words hold opposite data, so every read line toggles in every read.
    """
    cycles = [Cycle("idle")]
    for k in range(16):
        cycles.append(Cycle("write", 15, MASK if k % 2 == 0 else 0))
        cycles.append(Cycle("read", 14 if k % 2 == 0 else 13))
    preload = {w: checkerboard(w) for w in range(WORDS)}
    return Sequence("disturb", cycles, ramp=False, preload=preload)


def retention() -> Sequence:
    """Every word written after the supply ramp, then the clock stopped low.

    Writing rather than preloading by .ic takes every cell out of its power-up
    state and needs no operating point of the macro at full supply.
    """
    cycles = [Cycle("idle")] + fill() + [Cycle("idle")]
    return Sequence("retention", cycles, ramp=True, stop_ns=HOLD_NS)


def idle_states() -> Sequence:
    """Every word written, then three stopped clocks, each held for HOLD_NS with the
    inputs low: high after a write, low after a read and high after a read.
    """
    cycles = [Cycle("idle")] + fill()[:-1]
    cycles.append(Cycle("write", 15, checkerboard(15), high_ns=HIGH_NS + HOLD_NS))
    cycles.append(Cycle("read", 14))
    cycles.append(Cycle("read", 13, low_ns=LOW_NS + HOLD_NS, high_ns=HIGH_NS + HOLD_NS))
    sequence = Sequence("idle_states", cycles, ramp=True)
    last = len(cycles) - 1
    sequence.stop_ns = sequence.fall_ns(last)
    sequence.idle_states = {
        "idle_high_after_write_na": (sequence.fall_ns(last - 2), 1),
        "idle_low_after_read_na": (sequence.launch_ns(last), 0),
        "idle_high_after_read_na": (sequence.stop_ns, 1),
    }
    return sequence


SEQUENCES = {"macro": macro, "short": short, "first_write": first_write, "unique": unique,
             "disturb": disturb, "retention": retention, "idle_states": idle_states}
