# ==============================================================================
# snm_post.py    hold noise margins from the snm bench's curves
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from measure.snm import lobes, trip

BITLINES = {"low": "", "high": "_bl_high"}


def read_curve(path):
    """Columns v(a) and v(b) of one wrdata file."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    names = lines[0].split() if lines else []
    if "v(a)" not in names or "v(b)" not in names:
        raise ValueError(f"{path} has no header naming v(a) and v(b)")

    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path} holds a line that is not a row of numbers") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(names):
        raise ValueError(f"{path} is not a table of {len(names)} columns with at least 10 rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not a finite number")
    return table[:, names.index("v(a)")], table[:, names.index("v(b)")]


def figures(folder):
    found = {}
    for bitline, suffix in BITLINES.items():
        a_forced, b_read = read_curve(folder / f"snm_bl_{bitline}_force_a.dat")
        a_read, b_forced = read_curve(folder / f"snm_bl_{bitline}_force_b.dat")
        a_low, a_high = lobes(a_forced, b_read, b_forced, a_read)
        found[f"snm{suffix}_v"] = min(a_low, a_high)
        found[f"snm{suffix}_lobe_a_low_v"] = a_low
        found[f"snm{suffix}_lobe_a_high_v"] = a_high

        # a's low level in hold, as the median over the top tenth of b, because
        # cold sweeps can end on a stray point where the currents are femtoamperes
        a_rest = float(np.median(a_read[b_forced >= 0.9 * b_forced.max()]))
        found[f"a_low{suffix}_v"] = a_rest
        found[f"trip_margin{suffix}_v"] = trip(a_forced, b_read) - a_rest

    found["inv1_trip_v"] = trip(*read_curve(folder / "snm_bl_low_force_a.dat"))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("snm_post: SIGNOFF_DIR is not set")
    try:
        found = figures(Path(folder))
    except ValueError as error:
        sys.exit(f"snm_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
