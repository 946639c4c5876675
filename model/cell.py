# ==============================================================================
# cell.py    write of the loop-cut cell as three node equations
# ==============================================================================

from dataclasses import dataclass
from typing import Callable

import numpy as np
from scipy.integrate import solve_ivp

from model.devices import Mos, nmos_current, pmos_current

SETTLE_FRACTION = 0.1       # Q and B within 10% of the rails they are written to
HORIZON_NS = 20.0


@dataclass(frozen=True)
class Cell:
    """Fitted devices and node capacitances of one cell with its loads."""
    access: Mos         # M1, NMOS, bitline to node A
    cut: Mos            # M2, PMOS, Q to node A, off while the word line is high
    inv1_n: Mos
    inv1_p: Mos
    inv2_n: Mos
    inv2_p: Mos
    c_a: float | tuple[float, float]    # F, or (at VSS, at VDD) for a linear C(V)
    c_b: float | tuple[float, float]
    c_q: float | tuple[float, float]


def capacitance(value, v: float, vdd: float) -> float:
    """A node's capacitance at voltage v: constant, or linear between its values at the rails."""
    if isinstance(value, tuple):
        low, high = value
        return low + (high - low) * min(max(v / vdd, 0.0), 1.0)
    return value


@dataclass(frozen=True)
class Write:
    """Times of one write from the word line rising through half supply, in ns."""
    trip_ns: float      # node A crosses INV1's trip (write 1) or half supply (write 0)
    settle_ns: float    # Q and B both within 10% of their new rails


def word_line(vdd: Callable[[float], float], edge_ns: float):
    """Word line as a linear ramp of edge_ns from 10% to 90%, crossing half supply at 0."""
    full = edge_ns / 0.8

    def level(t_ns):
        return vdd(t_ns) * min(max(0.5 + t_ns / full, 0.0), 1.0)
    return level


def node_currents(cell: Cell, vdd: float, wl: float, bl: float, a: float, b: float, q: float):
    """Net currents into nodes A, B and Q by Kirchhoff's current law.

    C_a dA/dt = I_M1 + I_M2
    C_b dB/dt = I_P1 - I_N1
    C_q dQ/dt = I_P2 - I_N2 - I_M2
    """
    i_m1 = -nmos_current(cell.access, a, wl, bl, 0.0)        # into A from the bitline
    i_m2 = pmos_current(cell.cut, a, wl, q, vdd)              # into A from Q
    i_b = pmos_current(cell.inv1_p, b, a, vdd, vdd) - nmos_current(cell.inv1_n, b, a, 0.0)
    i_q = pmos_current(cell.inv2_p, q, b, vdd, vdd) - nmos_current(cell.inv2_n, q, b, 0.0)
    return i_m1 + i_m2, i_b, i_q - i_m2


def write(cell: Cell, value: int, trip_v: float, edge_ns: float,
          vdd: Callable[[float], float], start_ns: float = 0.0,
          reference: float | None = None) -> Write:
    """Integrate one write of value into a cell holding the other value.

    The word line crosses half supply at start_ns on the supply's time axis,
    so a rippled supply can be met at any phase. Returns times from that crossing.
    The 10% bands are taken about the supply at each instant, or about a fixed
    reference level where one is given, as a bench that reads its thresholds
    once does.
    """
    if value not in (0, 1):
        raise ValueError("a cell is written with 0 or 1")
    full = edge_ns / 0.8
    t0 = -0.5 * full
    wl = word_line(lambda t: vdd(t + start_ns), edge_ns)
    rail = vdd(start_ns + t0)
    state = [0.0, rail, 0.0] if value == 1 else [rail, 0.0, rail]

    def slope(t_ns, y):
        level = vdd(t_ns + start_ns)
        bl = level if value == 1 else 0.0
        currents = node_currents(cell, level, wl(t_ns), bl, *y)
        caps = [capacitance(c, v, level) for c, v in zip((cell.c_a, cell.c_b, cell.c_q), y)]
        return [current / cap * 1e-9 for current, cap in zip(currents, caps)]

    solution = solve_ivp(slope, (t0, HORIZON_NS), state, method="LSODA", max_step=0.01,
                         rtol=1e-6, atol=1e-6, dense_output=True)
    if not solution.success:
        raise RuntimeError(f"the cell equations did not integrate: {solution.message}")

    t = np.linspace(t0, HORIZON_NS, 40001)
    a, b, q = solution.sol(t)
    rails = np.array([vdd(x + start_ns) if reference is None else reference for x in t])
    low, high = SETTLE_FRACTION * rails, (1.0 - SETTLE_FRACTION) * rails
    if value == 1:
        tripped = a >= trip_v
        settled = (q >= high) & (b <= low)
    else:
        tripped = a <= 0.5 * rails
        settled = (q <= low) & (b >= high)
    return Write(trip_ns=_first_lasting(t, tripped), settle_ns=_first_lasting(t, settled))


def _first_lasting(t, flags) -> float:
    """First time from which flags stay true to the end of the horizon."""
    if not flags[-1]:
        return float("inf")
    false = np.flatnonzero(~flags)
    return float(t[0] if false.size == 0 else t[false[-1] + 1])


def settle(cell: Cell, trip_v: float, edge_ns: float, vdd: Callable[[float], float],
           start_ns: float = 0.0, reference: float | None = None) -> float:
    """Farthest cell settled: the slower of a write of 1 and a write of 0, in ns."""
    return max(write(cell, 1, trip_v, edge_ns, vdd, start_ns, reference).settle_ns,
               write(cell, 0, trip_v, edge_ns, vdd, start_ns, reference).settle_ns)


def replica_settle(cell: Cell, loads: dict[str, float], trip_v: float, edge_ns: float,
                   vdd: Callable[[float], float], start_ns: float = 0.0,
                   reference: float | None = None) -> float:
    """Both replicas flipped: R1 writes 1 and R0 writes 0, each with its own B and Q loads.

    The replica nodes also carry the detector's gates and the drawn wiring.
    """
    from dataclasses import replace
    r1 = replace(cell, c_b=loads["r1b"], c_q=loads["r1q"])
    r0 = replace(cell, c_b=loads["r0b"], c_q=loads["r0q"])
    return max(write(r1, 1, trip_v, edge_ns, vdd, start_ns, reference).settle_ns,
               write(r0, 0, trip_v, edge_ns, vdd, start_ns, reference).settle_ns)


def passed_high(cell: Cell, edge_ns: float, vdd: float, after_ns: float) -> float:
    """Node A after_ns after the word line crosses half supply, bitline high.

    M1 alone charges C_a, as in the first part of a write of 1:
    C_a dA/dt = I_M1(WL(t), VDD, A)
    """
    wl = word_line(lambda t: vdd, edge_ns)
    full = edge_ns / 0.8

    def slope(t_ns, y):
        return [-nmos_current(cell.access, y[0], wl(t_ns), vdd, 0.0)
                / capacitance(cell.c_a, y[0], vdd) * 1e-9]

    solution = solve_ivp(slope, (-0.5 * full, after_ns), [0.0], method="LSODA",
                         max_step=0.01, rtol=1e-6, atol=1e-6)
    if not solution.success:
        raise RuntimeError(f"the node A equation did not integrate: {solution.message}")
    return float(solution.y[0][-1])


# ------------------------------------------------------------------------------
# Hold
# ------------------------------------------------------------------------------

def inverter(n: Mos, p: Mos, vdd: float, inputs) -> np.ndarray:
    """Output of an inverter for each input, where I_P(in, out) = I_N(in, out)."""
    from scipy.optimize import brentq

    def balance(out, vin):
        return pmos_current(p, out, vin, vdd, vdd) - nmos_current(n, out, vin, 0.0)
    return np.array([brentq(balance, 0.0, vdd, args=(float(v),), xtol=1e-6) for v in inputs])


def trip(cell: Cell, vdd: float) -> float:
    """INV1's switching point, where its output equals its input."""
    from scipy.optimize import brentq

    def balance(v):
        return pmos_current(cell.inv1_p, v, v, vdd, vdd) - nmos_current(cell.inv1_n, v, v, 0.0)
    return float(brentq(balance, 1e-3, vdd - 1e-3, xtol=1e-6))


def hold_snm(cell: Cell, vdd: float, points: int = 271) -> float:
    """Smaller lobe of the hold butterfly of INV1 and INV2.

    In hold M2 passes Q to node A, so the return curve is INV2's, A = Q(B).
    """
    from measure.snm import snm

    grid = np.linspace(0.0, vdd, points)
    return snm(grid, inverter(cell.inv1_n, cell.inv1_p, vdd, grid),
               grid, inverter(cell.inv2_n, cell.inv2_p, vdd, grid))
