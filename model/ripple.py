# ==============================================================================
# ripple.py    write time and hold margin under supply ripple
# ==============================================================================

import numpy as np

from model.cell import Cell, replica_settle, settle
from model.chain import Chain, pulse

PHASES = 12


def supply(vdd: float, amplitude: float, frequency: float, phase: float):
    """VDD(t) = vdd + amplitude sin(2 pi f t + phase), t in ns."""
    def level(t_ns):
        return vdd + amplitude * np.sin(2 * np.pi * frequency * t_ns * 1e-9 + phase)
    return level


def write_time(cell: Cell, replica_loads: dict, chain: Chain, trip_v: float, edge_ns: float,
               vdd: float, amplitude: float, frequency: float, phase: float,
               reference: float | None = None) -> tuple[float, float]:
    """Settle and word-line pulse of a write that starts at the given ripple phase.

    The cell sees the rippled supply in its node equations; the chain's blocks
    are scaled at the supply they see when the replica has flipped. A reference
    level fixes the settling bands, as in a bench that reads them once.
    """
    level = supply(vdd, amplitude, frequency, phase)
    settled = settle(cell, trip_v, edge_ns, level, reference=reference)
    flipped = replica_settle(cell, replica_loads, trip_v, edge_ns, level, reference=reference)
    return settled, pulse(cell, chain, flipped, float(level(flipped)))


def worst_write(cell: Cell, replica_loads: dict, chain: Chain, trip_v: float, edge_ns: float,
                vdd: float, amplitude: float, frequency: float) -> tuple[float, float, float]:
    """The slowest settle over evenly spaced phases, with its pulse and phase."""
    phases = np.linspace(0, 2 * np.pi, PHASES, endpoint=False)
    results = [(*write_time(cell, replica_loads, chain, trip_v, edge_ns, vdd, amplitude,
                            frequency, p), p)
               for p in phases]
    return max(results, key=lambda r: r[0])


def hold_margin(snm_at, vdd: float, amplitude: float) -> float:
    """Hold SNM at the ripple's trough.

    The cell's loop responds in well under a nanosecond, so for ripple up to
    tens of MHz the butterfly follows the supply and the trough sets the margin.
    """
    return snm_at(vdd - amplitude)
