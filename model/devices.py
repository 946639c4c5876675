# ==============================================================================
# devices.py    alpha-power MOS law and its fit
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

THERMAL_V = 0.0257      # kT/q near room temperature; only smooths the threshold
SLOPE = 1.5             # subthreshold slope factor of the smoothing
PHI = 0.9               # surface potential term of the body effect, V


@dataclass(frozen=True)
class Mos:
    """Drain current of one device as the alpha-power law of Sakurai and Newton.

    I_sat  = k * Vov**alpha * (1 + lam * Vds)
    V_dsat = p * Vov**(alpha / 2)
    I      = I_sat * (2 - Vds / V_dsat) * (Vds / V_dsat)     below V_dsat
    Vov    = n Vt ln(1 + exp((Vgs - Vth) / (n Vt)))           smooth at threshold
    Vth    = vt0 + gamma * (sqrt(PHI + Vsb) - sqrt(PHI))      body effect
    Voltages are magnitudes, so one law serves both polarities.
    """
    k: float
    vt0: float
    alpha: float
    p: float
    lam: float
    gamma: float = 0.0

    def threshold(self, vsb):
        return self.vt0 + self.gamma * (np.sqrt(PHI + np.maximum(vsb, 0.0)) - np.sqrt(PHI))

    def current(self, vgs, vds, vsb=0.0):
        """Current from drain to source for Vds >= 0, in A."""
        width = SLOPE * THERMAL_V
        vov = width * np.logaddexp(0.0, (vgs - self.threshold(vsb)) / width)
        vds = np.maximum(vds, 0.0)
        saturated = self.k * vov ** self.alpha * (1.0 + self.lam * vds)
        vdsat = np.maximum(self.p * vov ** (self.alpha / 2.0), 1e-6)
        ratio = np.minimum(vds / vdsat, 1.0)
        return saturated * (2.0 - ratio) * ratio

    def terminal_current(self, vd, vg, vs, vb):
        """Current into the drain terminal for any order of drain and source."""
        forward = np.asarray(vd) >= np.asarray(vs)
        high = np.where(forward, vd, vs)
        low = np.where(forward, vs, vd)
        magnitude = self.current(vg - low, high - low, low - vb)
        return np.where(forward, magnitude, -magnitude)


def nmos_current(device: Mos, vd, vg, vs, vb=0.0):
    """Current into an NMOS drain."""
    return device.terminal_current(vd, vg, vs, vb)


def pmos_current(device: Mos, vd, vg, vs, vb):
    """Current out of a PMOS drain, that is from source to drain when positive."""
    return device.terminal_current(-np.asarray(vd), -np.asarray(vg), -np.asarray(vs), -np.asarray(vb))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(vgs, vds, current, vsb=None, body=False) -> Mos:
    """Least-squares fit of the law to swept magnitudes, weighted relative to each point.

    Points below 1% of the largest current are weighted as if they carried
    that 1%, so that leakage does not steer the fit.
    """
    vgs, vds, current = (np.asarray(x, dtype=float) for x in (vgs, vds, current))
    vsb = np.zeros_like(vgs) if vsb is None else np.asarray(vsb, dtype=float)
    if not (vgs.shape == vds.shape == current.shape == vsb.shape) or vgs.size < 8:
        raise ValueError("a device fit needs equal arrays of at least eight points")
    if not np.all(np.isfinite(current)) or current.max() <= 0:
        raise ValueError("a device fit needs finite currents that rise above zero")
    floor = 0.01 * current.max()

    def law(x):
        return Mos(k=np.exp(x[0]), vt0=x[1], alpha=x[2], p=x[3], lam=x[4],
                   gamma=x[5] if body else 0.0)

    def residual(x):
        return (law(x).current(vgs, vds, vsb) - current) / np.maximum(current, floor)

    on = current > 0.5 * current.max()
    start_vt = 0.7
    start_k = np.log(current.max() / max(vgs.max() - start_vt, 0.1) ** 1.5)
    x0 = [start_k, start_vt, 1.5, 0.8, 0.02] + ([0.5] if body else [])
    lower = [-40.0, 0.0, 0.8, 0.05, 0.0] + ([0.0] if body else [])
    upper = [0.0, 2.0, 2.5, 5.0, 0.5] + ([2.0] if body else [])
    result = least_squares(residual, x0, bounds=(lower, upper))
    if not result.success or not np.any(on):
        raise ValueError("the device fit did not converge")
    return law(result.x)


def fit_error(device: Mos, vgs, vds, current, vsb=None) -> float:
    """Largest relative error of the fitted law over points above 10% of the peak current."""
    vgs, vds, current = (np.asarray(x, dtype=float) for x in (vgs, vds, current))
    vsb = np.zeros_like(vgs) if vsb is None else np.asarray(vsb, dtype=float)
    keep = current > 0.1 * current.max()
    model = device.current(vgs[keep], vds[keep], vsb[keep])
    return float(np.max(np.abs(model - current[keep]) / current[keep]))
