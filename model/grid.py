# ==============================================================================
# grid.py    collects the model records into one table
# ==============================================================================

import csv
import re
import sys
from pathlib import Path

from model.spice import figures

COLUMNS = ["corner", "vdd", "temp", "model_settle_ns", "transistor_settle_ns", "settle_error_pct",
           "model_pulse_ns", "transistor_pulse_ns", "pulse_error_pct", "write_fail_per_bit",
           "write_margin_sigmas", "write_margin_sigmas_lower_bound", "write_window_v", "snm_mean_v",
           "snm_sigma_v"]
POINT = re.compile(r"^(?P<corner>.+?)(?:_temp_(?P<temp>-?[\d.]+))?(?:_vdd_(?P<vdd>[\d.]+))?$")


def collect(folder: Path, temps: dict[str, float], vdds: dict[str, float]) -> list[dict]:
    """One row for each run folder of the model bench, from its command log."""
    rows = []
    for run in sorted(p for p in folder.iterdir() if (p / "command.log").is_file()):
        match = POINT.match(run.name)
        corner = match.group("corner")
        if corner not in temps:
            raise ValueError(f"{run.name}: corner {corner} is not in the records configuration")
        found = figures((run / "command.log").read_text())
        if "model_settle_ns" not in found:
            raise ValueError(f"{run}: the model bench printed no figures")
        row = {"corner": corner,
               "vdd": float(match.group("vdd") or vdds[corner]),
               "temp": float(match.group("temp") or temps[corner])}
        row.update({name: found.get(name, "") for name in COLUMNS[3:]})
        rows.append(row)
    if not rows:
        raise ValueError(f"{folder}: no run of the model bench")
    return rows


def corners(config: Path) -> tuple[dict[str, float], dict[str, float]]:
    """Temperature and supply of each corner of a configuration."""
    import tomllib
    data = tomllib.loads(config.read_text())
    return ({c["name"]: float(c["temp"]) for c in data["corner"]},
            {c["name"]: float(c["vdd"]) for c in data["corner"]})


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python3 -m model.grid RUN_FOLDER CONFIG OUT.csv", file=sys.stderr)
        return 2
    temps, vdds = corners(Path(argv[1]))
    rows = collect(Path(argv[0]), temps, vdds)
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print("  ".join(f"{row[name]}" if not isinstance(row[name], float) else f"{row[name]:.4g}"
                        for name in COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
