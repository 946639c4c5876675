#!/usr/bin/env python3
# ==============================================================================
# make_energy.py    types out the energy-split deck
# ==============================================================================
"""Write benches/energy.sp, the macro with one supply source for each block.

The deck takes its stimulus from make_benches.py and its netlists from
circuit/array.sp and circuit/sessiletrimram.sp, rewritten so that every block
draws from its own source. Words 0 and 1 have their own source too, so the
cells of the other words, which keep their power-up state, are kept out of
the figures. The deck prints the energy of each block per write, as the mean
over the last two of four writes that each flip all 16 bits of a word.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import make_benches  # noqa: E402
from measure.schedule import MASK, Cycle, Sequence, checkerboard  # noqa: E402

BLOCKS = {"control": "control", "row_decoder": "decoder", "write_driver": "drivers",
          "replica_column": "replica", "completion": "completion",
          "guard_delay": "guard", "read_latch": "read_latches"}
MEASURED = (3, 4)


def sequence() -> Sequence:
    cycles = [Cycle("idle")]
    for k in range(4):
        word = k % 2
        cycles.append(Cycle("write", word, checkerboard(word) ^ (MASK if k // 2 else 0)))
    return Sequence("energy", cycles, ramp=True)


def split_array(text: str) -> str:
    text = text.replace(".subckt array\n+ vdd vss", ".subckt array_energy\n+ vdd vdd_words vss", 1)
    text = text.replace(".ends array", ".ends array_energy")
    return re.sub(r"^(xr[01]c\d+ .*) vdd vss bitcell$", r"\1 vdd_words vss bitcell", text, flags=re.M)


def split_top(text: str) -> str:
    supplies = " ".join(f"vdd_{tag}" for tag in BLOCKS.values())
    text = text.replace(".subckt sessiletrimram\n+ vdd vss",
                        f".subckt sessiletrimram_energy\n+ vdd vss {supplies} vdd_array vdd_words", 1)
    text = text.replace(".ends sessiletrimram", ".ends sessiletrimram_energy")
    for block, tag in BLOCKS.items():
        text = re.sub(rf" vdd(\s*\n\+\s*|\s+)vss(\s*\n\+\s*|\s+){block}$", rf" vdd_{tag}\1vss\2{block}",
                      text, flags=re.M)
    text = text.replace("xarray\n+ vdd vss", "xarray\n+ vdd_array vdd_words vss", 1)
    return text.replace(" array\n", " array_energy\n")


def deck() -> str:
    seq = sequence()
    make_benches.TITLES["energy"] = "energy bench: supply energy of each block per write"
    text = make_benches.deck(seq)
    text = text.replace("* Typed out by make_benches.py from measure/schedule.py; edit those, not this file.",
                        "* Typed out by make_energy.py; edit it, not this file.")
    netlists = (split_array((ROOT / "circuit" / "array.sp").read_text()) + "\n"
                + split_top((ROOT / "circuit" / "sessiletrimram.sp").read_text()))
    text = text.replace(".include ../circuit/array.sp\n.include ../circuit/sessiletrimram.sp\n", netlists)
    tags = list(BLOCKS.values()) + ["array", "words"]
    sources = "\n".join(f"vsup_{tag} vdd_{tag} 0 pwl(0 0 {make_benches.RAMP_NS:g}n {{vdd}})" for tag in tags)
    text, found = re.subn(r"^(vbench vbench 0 .*)$", lambda m: m.group(1) + "\n" + sources, text,
                          count=1, flags=re.M)
    if not found:
        raise SystemExit("make_energy.py: the macro deck has no bench supply line")
    text = text.replace("xdut\n+ vdd 0 ", "xdut\n+ vdd 0 " + " ".join(f"vdd_{tag}" for tag in tags) + " ", 1)
    text = text.replace("\n+ sessiletrimram\n", "\n+ sessiletrimram_energy\n", 1)

    start, stop = seq.rise_ns(MEASURED[0]), seq.rise_ns(MEASURED[-1] + 1)
    lines = [line for line in text.split("\n") if not line.startswith("save ")]
    at = lines.index("run")
    lines[at:at + 1] = (["save v(vdd) " + " ".join(f"i(vsup_{tag})" for tag in tags), "run",
                         "let vsupply = vecmax(v(vdd))"]
                        + [f"meas tran charge_{tag} integ i(vsup_{tag}) from={start:g}n to={stop:g}n"
                           for tag in tags]
                        + [f"let energy_{tag}_pj = -charge_{tag} * vsupply / {len(MEASURED)} * 1e12"
                           for tag in tags]
                        + [f'echo "energy_{tag}_pj = $&energy_{tag}_pj"' for tag in tags])
    lines = [line for line in lines if not line.startswith("set filetype") and not line.startswith("write ")]
    return "\n".join(lines)


def main() -> None:
    (ROOT / "benches" / "energy.sp").write_text(deck())


if __name__ == "__main__":
    main()
