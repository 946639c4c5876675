# ==============================================================================
# chain.py    word-line pulse from replica to word line falling
# ==============================================================================

from dataclasses import dataclass

from model.cell import Cell
from model.devices import nmos_current, pmos_current


@dataclass(frozen=True)
class Chain:
    """Delays of the blocks that end a write, from their own benches at supply vdd0.

    detect_ns   last replica node past 90% to done rising (completion detector)
    guard_ns    done rising to wl_end rising, code 0 (guard delay)
    return_ns   wl_end rising to the word line falling (control and decoder)
    lag_ns      data word line rising to the replica word line rising
    """
    vdd0: float
    detect_ns: float
    guard_ns: float
    return_ns: float
    lag_ns: float


def on_current(cell: Cell, vdd: float) -> float:
    """Mean saturation current of INV2's devices, the scale of a logic gate's drive."""
    return 0.5 * (nmos_current(cell.inv2_n, vdd, vdd, 0.0) + pmos_current(cell.inv2_p, 0.0, 0.0, vdd, vdd))


def gate_scale(cell: Cell, vdd: float, vdd0: float) -> float:
    """A gate delay t = C VDD / I_on, relative to its value at vdd0."""
    return (vdd / on_current(cell, vdd)) / (vdd0 / on_current(cell, vdd0))


def starved_scale(cell: Cell, vdd: float, vdd0: float) -> float:
    """The starved stage t = C (VDD/2) / I_foot with I_foot = (VDD - Vgs) / R, relative to vdd0.

    The foot mirrors a diode fed from VDD through the rppd string, whose
    gate-source voltage is taken as the NMOS threshold.
    """
    vgs = cell.inv1_n.vt0

    def delay(v):
        return (v / 2.0) / (v - vgs)
    return delay(vdd) / delay(vdd0)


def pulse(cell: Cell, chain: Chain, replica_ns: float, vdd: float) -> float:
    """Word line rising to falling: the replica flips, then the detector, guard and return.

    The replica cells carry data-like Q loads, so they flip as the data cells
    do, once their own word line has risen.
    """
    gates = gate_scale(cell, vdd, chain.vdd0)
    return (replica_ns + (chain.lag_ns + chain.detect_ns + chain.return_ns) * gates
            + chain.guard_ns * starved_scale(cell, vdd, chain.vdd0))
