# ==============================================================================
# make_vectors.py    stimulus and expected outputs for the SystemVerilog testbench
# ==============================================================================
"""Types out each sequence of measure/schedule.py as a vector file, one record a line.

    TIME clk LEVEL              CLK takes LEVEL
    TIME in EN WE A D           inputs take new values (A and D in hex)
    TIME dout VALUE             DOUT must equal VALUE
    TIME q WORD VALUE           Q of WORD must equal VALUE

TIME is in ps. VALUE is hex, and an x digit marks bits that must be unknown.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import schedule  # noqa: E402
from measure.schedule import BITS, Q_WORDS, RAMP_NS, SAMPLE_BEFORE_NS, Sequence  # noqa: E402

UNKNOWN = "x" * (BITS // 4)


def hex_word(value: int | None) -> str:
    return UNKNOWN if value is None else f"{value:04x}"


def sample_ns(sequence: Sequence, k: int) -> float:
    """Just before the next rising edge, or before the end of the run after the last cycle."""
    end = sequence.rise_ns(k + 1) if k + 1 < len(sequence.cycles) else sequence.end_ns()
    return end - SAMPLE_BEFORE_NS


def q_records(sequence: Sequence, k: int, time: float) -> list[tuple[float, str]]:
    memory = sequence.memory_after(k)
    return [(time, f"q {word} {hex_word(memory.get(word))}") for word in range(Q_WORDS)]


def records(sequence: Sequence) -> list[tuple[float, str]]:
    found = [(0.0, "clk 0"), (0.0, "in 0 0 0 0000")]

    # Clock
    if sequence.ramp:
        found += [(RAMP_NS, "clk 1"), (schedule.FIRST_FALL_NS, "clk 0")]
    for k in range(len(sequence.cycles)):
        found.append((sequence.rise_ns(k), "clk 1"))
        if sequence.fall_ns(k) < sequence.end_ns():
            found.append((sequence.fall_ns(k), "clk 0"))

    # Inputs
    for k, cycle in enumerate(sequence.cycles):
        active = cycle.op != "idle"
        write = cycle.op == "write"
        word = cycle.word if active else 0
        data = cycle.data if write else 0
        found.append((sequence.launch_ns(k), f"in {int(active)} {int(write)} {word:x} {data:04x}"))
        release = sequence.release_ns(k)
        if release is not None:
            found.append((release, "in 0 0 0 0000"))

    # Never-written words before the first cycle
    found += q_records(sequence, -1, sequence.rise_ns(0) - SAMPLE_BEFORE_NS)

    # Every output after every cycle
    held, read = None, False
    for k, cycle in enumerate(sequence.cycles):
        time = sample_ns(sequence, k)
        if cycle.op == "read":
            held, read = sequence.memory_after(k - 1).get(cycle.word), True
        if read:
            found.append((time, f"dout {hex_word(held)}"))
        found += q_records(sequence, k, time)

    return sorted(found, key=lambda record: record[0])


def main(folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.vec"):
        stale.unlink()
    for name, make in schedule.SEQUENCES.items():
        sequence = make()
        lines = [f"{round(time * 1000)} {text}" for time, text in records(sequence)]
        (folder / f"{name}.vec").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_vectors.py FOLDER")
    main(Path(sys.argv[1]))
