# ==============================================================================
# spice.py    block simulations of the model through ngspice
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    """What signoff sets for one run: the header, the cell netlists and the conditions."""
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls, environ=os.environ) -> "Corner":
        try:
            return cls(name=environ["SIGNOFF_CORNER"], header=Path(environ["SIGNOFF_HEADER"]),
                       netlist=Path(environ["SIGNOFF_NETLIST"]),
                       folder=Path(environ["SIGNOFF_DIR"]),
                       vdd=float(environ["SIGNOFF_VDD"]), temp=float(environ["SIGNOFF_TEMP"]))
        except (KeyError, ValueError) as error:
            raise SimulationError(f"signoff's corner settings are missing or garbled: {error}") from error


def spiceinit(folder: Path) -> None:
    """The kit's OSDI models, loaded by ngspice from the run folder."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def mismatch_header(header_text: str) -> str:
    """The same corner with the kit's mismatch sections of the MOS libraries."""
    def switch(match):
        return f"{match.group(1)}{match.group(2)}_mismatch"
    text, count = re.subn(r"^(\.lib\s+\S+cornerMOS(?:hv|lv)\.lib\s+)(mos_\w\w)\s*$", switch,
                          header_text, flags=re.MULTILINE)
    if count == 0:
        raise SimulationError("the header names no MOS corner library to switch to mismatch")
    return text


def run(corner: Corner, name: str, body: str, mismatch: bool = False, seed: int = 1,
        minutes: float = 20) -> tuple[dict[str, float], Path]:
    """Run one deck in its own folder and return the figures it echoed.

    A deck is the corner's header, the cell netlists and the body. A failed run,
    an ngspice error or a time-out raises.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    header = corner.header.read_text()
    if mismatch:
        header = mismatch_header(header)
    deck = (f"* {name} at {corner.name}\n{header}\n.option seed={seed}\n"
            f".include {corner.netlist}\n{body}\n")
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran out of its {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                         log, flags=re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"{name}: ngspice failed, see {folder / 'run.log'}")
    return figures(log), folder


def figures(log: str) -> dict[str, float]:
    """Every 'name = number' line; a name echoed twice keeps a list of its values."""
    found: dict[str, list[float]] = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return {key: values[0] if len(values) == 1 else values for key, values in found.items()}


def read_table(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise SimulationError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: the table holds fewer than two rows")
    names = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: a row is not numbers") from error
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: rows do not match the {len(names)} named columns")
    return {name: table[:, k] for k, name in enumerate(names)}


def need(found: dict, *names: str) -> list[float]:
    """The named figures, each required."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the block simulation printed no {', '.join(missing)}")
    return [found[name] for name in names]


def subcircuit(netlist_text: str, name: str) -> str:
    """The body of one subcircuit of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"the netlist holds no subcircuit {name}")
    return match.group(1)


def device_sizes(netlist_text: str, cell: str, names: list[str]) -> dict[str, str]:
    """Model and size words of the named devices of a subcircuit, as in the netlist."""
    body = subcircuit(netlist_text, cell)
    sizes = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_[np]mos)\s+([^$\n]*)",
                          body, flags=re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError(f"subcircuit {cell} has no device {name}")
        sizes[name] = f"{match.group(1)} {' '.join(match.group(2).split())}"
    return sizes


def report(title: str, found: dict[str, float]) -> None:
    """The figures as 'name = number' lines under a title line."""
    print(title)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def command(main, what: str) -> None:
    """Run a command bench's main; a failed simulation or fit exits with 1."""
    try:
        sys.exit(main())
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        sys.exit(1)
