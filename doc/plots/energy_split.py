# ==============================================================================
# energy_split.py    bar chart of the write energy of each block
# ==============================================================================

import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "sessiletrimram.limits.toml"

# The deck's array supply feeds the 224 cells left in their power-up state
# (they draw about 6.4 uA each until first written), and the read latches draw
# only leakage in a write, so neither is a block of the split.
BLOCKS = {
    "control":    "control",
    "decoder":    "row decoder, data word line",
    "drivers":    "bitline drivers, bitlines",
    "replica":    "replica column",
    "completion": "completion detector",
    "guard":      "guard delay, code 0",
    "words":      "written word, Q loads",
}

LINE = re.compile(r"^energy_(\w+)_pj\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Energy-split log
# ------------------------------------------------------------------------------

def read_split(path):
    """Energy per write of each block in BLOCKS, in pJ, from the deck's log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None

    found = {}
    for line in text.split("\n"):
        match = LINE.match(line.strip())
        if not match:
            continue
        tag, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}: energy_{tag}_pj is not a number ({word})") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: energy_{tag}_pj is not a finite number")
        if tag in found:
            raise ValueError(f"{path}: energy_{tag}_pj is printed twice")
        found[tag] = value

    missing = [tag for tag in BLOCKS if tag not in found]
    if missing:
        raise ValueError(f"{path} prints no " + ", ".join(f"energy_{tag}_pj" for tag in missing))
    return {tag: found[tag] for tag in BLOCKS}


def write_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "write_energy")


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(split, limit, png):
    labels = [BLOCKS[tag] for tag in split] + ["sum of the blocks"]
    values = list(split.values()) + [sum(split.values())]
    colors = ["tab:blue"] * len(split) + ["tab:grey"]
    rows = range(len(values))

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    axes.barh(rows, values, color=colors, height=0.65)
    for row, value in zip(rows, values):
        axes.text(value + 0.3, row, f"{value:.1f} pJ", va="center", fontsize=8)
    axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1.0)
    axes.text(limit, -0.9, f"limit {limit:g} pJ", color="tab:red", ha="center", fontsize=8)

    axes.set_yticks(list(rows), labels, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlim(0, max(values + [limit]) * 1.18)
    axes.set_ylim(len(values) - 0.5, -1.3)
    axes.set_xlabel("energy per write cycle (pJ)")
    axes.set_title("Write energy by block, tt, 3.3 V, 27 C, every bit flipped", fontsize=9)
    axes.grid(axis="x", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": None})
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: energy_split.py ENERGY_RUN_LOG OUTPUT.png")
    try:
        split = read_split(sys.argv[1])
    except ValueError as error:
        sys.exit(f"energy_split.py: {error}")
    draw(split, write_limit(), sys.argv[2])
    for tag, value in split.items():
        print(f"{BLOCKS[tag]:<30} {value:6.2f} pJ")
    print(f"{'sum':<30} {sum(split.values()):6.2f} pJ")


if __name__ == "__main__":
    main()
