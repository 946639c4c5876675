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
HELD_HIGH_NS = 300.0
HELD_WINDOW_NS = 100.0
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
    q_checks: list[int] = field(default_factory=list)       # cycles after which every Q is compared
    q_read_checks: list[int] = field(default_factory=list)  # the same, kept out of bits_ok
    idle_states: dict[str, tuple[float, int]] = field(default_factory=dict)  # (end ns, CLK level)
    stop_ns: float | None = None
    energy_cycles: list[int] = field(default_factory=list)  # writes whose mean is the energy row
    disturb_from: int | None = None     # cycle from whose rising edge words 0 to 14 must hold
    first_write: int | None = None      # the write that meets stale replicas after power-up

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
        memory = {}
        for cycle in self.cycles[:last + 1]:
            if cycle.op == "write":
                memory[cycle.word] = cycle.data
        return memory

    def held(self) -> dict[int, int]:
        """Contents that words 0 to 14 must hold through the disturb part of the run."""
        if self.disturb_from is None:
            return {}
        memory = self.memory_after(self.disturb_from - 1)
        return {w: memory[w] for w in range(Q_WORDS) if w in memory}

    def held_zeros(self) -> list[tuple[int, int]]:
        """Word and bit of every stored 0 in words 0 to 14 through the disturb part."""
        return [(w, b) for w, data in self.held().items()
                for b in range(BITS) if not (data >> b) & 1]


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
    """Checkerboard and inverse through every word, with the disturb run in the second read pass.

    The first write follows the ramp after one clock-low phase of LOW_MIN_NS,
    with both replicas left in their written state, so that phase alone must
    clear them. The second read pass starts with word 15, which still holds
    its inverse checkerboard, and each of its other reads follows a write of
    toggling data to word 15; one more such write ends the run. Words 0 to 14
    thus hold through 16 toggling writes and 16 reads, in which every read
    line toggles, and every word is read back with both checkerboards.
    """
    cycles = [Cycle("write", 0, checkerboard(0), low_ns=LOW_MIN_NS)] + fill()[1:]
    cycles += [Cycle("read", w) for w in range(WORDS)]
    cycles += fill(lambda w: checkerboard(w) ^ MASK)
    disturb_from = len(cycles)
    cycles.append(Cycle("read", WORDS - 1))
    toggles = [MASK if k % 2 == 0 else 0 for k in range(WORDS)]
    for w in range(WORDS - 1):
        cycles += [Cycle("write", WORDS - 1, toggles[w]), Cycle("read", w)]
    cycles.append(Cycle("write", WORDS - 1, toggles[-1]))
    last_read = len(cycles) - 2
    return Sequence("macro", cycles, ramp=True, q_checks=[WORDS - 1, 3 * WORDS - 1],
                    q_read_checks=[2 * WORDS - 1, last_read],
                    energy_cycles=list(range(2 * WORDS, 3 * WORDS)),
                    disturb_from=disturb_from, first_write=0)


def short() -> Sequence:
    """Four cycles, for timing the macro deck and for quick checks."""
    cycles = [Cycle("idle"), Cycle("write", 0, checkerboard(0)), Cycle("read", 0),
              Cycle("write", 15, checkerboard(15))]
    return Sequence("short", cycles, ramp=True, q_checks=[1], q_read_checks=[2])


def retention() -> Sequence:
    """A different code in every word, read back, with the four idle states held for HOLD_NS.

    The clock stops high after the last write, then low, then high after the
    last read, then low, with the inputs low in each stop. Writing rather than
    preloading by .ic takes every cell out of its power-up state and needs no
    operating point of the macro at full supply.
    """
    codes = distinct_codes()
    cycles = [Cycle("write", w, codes[w]) for w in range(WORDS - 1)]
    cycles.append(Cycle("write", WORDS - 1, codes[WORDS - 1], high_ns=HIGH_NS + HOLD_NS))
    cycles.append(Cycle("read", 0, low_ns=LOW_NS + HOLD_NS))
    cycles += [Cycle("read", w) for w in range(1, WORDS - 1)]
    cycles.append(Cycle("read", WORDS - 1, high_ns=HIGH_NS + HOLD_NS))
    last = len(cycles) - 1
    sequence = Sequence("retention", cycles, ramp=True, q_checks=[WORDS - 1],
                        q_read_checks=[last])
    sequence.stop_ns = sequence.fall_ns(last) + HOLD_NS
    sequence.idle_states = {
        "idle_high_after_write_na": (sequence.fall_ns(WORDS - 1), 1),
        "idle_current_na": (sequence.launch_ns(WORDS), 0),
        "idle_high_after_read_na": (sequence.fall_ns(last), 1),
        "idle_low_after_read_na": (sequence.stop_ns, 0),
    }
    return sequence


def held_high() -> Sequence:
    """One write after the ramp, with CLK then held high for HELD_HIGH_NS."""
    cycles = [Cycle("write", 0, checkerboard(0), high_ns=HIGH_NS + HELD_HIGH_NS)]
    sequence = Sequence("held_high", cycles, ramp=True, q_checks=[0])
    sequence.stop_ns = sequence.fall_ns(0)
    return sequence


SEQUENCES = {"macro": macro, "short": short, "retention": retention, "held_high": held_high}
