# ==============================================================================
# write_time.py    write time against supply, model and transistors
# ==============================================================================

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

TEMPERATURES = {"tt_cold": -40, "tt_room": 27, "tt_hot": 125}
COLOURS = {"tt_cold": "tab:blue", "tt_room": "tab:green", "tt_hot": "tab:red"}
PARTS = [("settle", "word line rising to the farthest cell settled"),
         ("pulse", "word line rising to the word line falling")]


def read(path: Path) -> dict[str, list[dict]]:
    """Rows of the records table at typical devices, by corner, in rising supply."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no records table")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    found = {}
    for row in rows:
        if row["corner"] in TEMPERATURES:
            try:
                point = {key: float(row[key]) for key in
                         ("vdd", "model_settle_ns", "transistor_settle_ns", "model_pulse_ns",
                          "transistor_pulse_ns")}
            except (KeyError, ValueError) as error:
                raise ValueError(f"{path}: a row of {row.get('corner')} is incomplete") from error
            found.setdefault(row["corner"], []).append(point)
    if not found:
        raise ValueError(f"{path}: no typical-corner rows")
    return {corner: sorted(points, key=lambda p: p["vdd"]) for corner, points in found.items()}


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: write_time.py RECORDS.csv OUT.png", file=sys.stderr)
        return 2
    series = read(Path(argv[0]))

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharex=True)
    for axis, (part, title) in zip(axes, PARTS):
        for corner in [name for name in TEMPERATURES if name in series]:
            points = series[corner]
            vdd = [p["vdd"] for p in points]
            label = f"{TEMPERATURES[corner]} C"
            axis.plot(vdd, [p[f"model_{part}_ns"] for p in points], "-", color=COLOURS[corner],
                      label=f"model, {label}")
            axis.plot(vdd, [p[f"transistor_{part}_ns"] for p in points], "o", color=COLOURS[corner],
                      mfc="none", label=f"transistors, {label}")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("VDD (V)")
        axis.set_ylabel("time (ns)")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(argv[1], dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
