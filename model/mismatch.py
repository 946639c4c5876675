# ==============================================================================
# mismatch.py    write-fail probability and hold tail from samples
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from scipy import stats

WINDOW_SIGMAS = 4.75    # the trip window's mismatch allowance at the cold corners
TAIL_SIGMAS = 6.0


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    samples: int
    normal_p: float     # D'Agostino and Pearson's test; small values speak against a normal law


def spread(values) -> Spread:
    """Mean and sample sigma of one figure over the mismatch samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 20 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs at least twenty finite samples")
    normal_p = float(stats.normaltest(values).pvalue)
    return Spread(float(values.mean()), float(values.std(ddof=1)), int(values.size), normal_p)


def margin(passed: Spread, trip: Spread) -> tuple[float, float]:
    """Node A's level less INV1's trip, mean and sigma, the two drawn independently.

    M1 and INV1 are different devices, so their mismatch adds in quadrature.
    """
    return passed.mean - trip.mean, float(np.hypot(passed.sigma, trip.sigma))


def fail_probability(passed: Spread, trip: Spread) -> float:
    """Probability per bit that node A stays below INV1's trip, P = Q(mean / sigma).

    The normal law is extrapolated beyond the samples, which reach about
    2.5 sigma for 100 samples.
    """
    mean, sigma = margin(passed, trip)
    if sigma <= 0:
        raise ValueError("a fail probability needs a spread above zero")
    return float(stats.norm.sf(mean / sigma))


def window(passed: Spread, trip: Spread, sigmas: float = WINDOW_SIGMAS) -> float:
    """Node A's level less INV1's trip less the allowance for mismatch, in V."""
    mean, sigma = margin(passed, trip)
    return mean - sigmas * sigma


def tail(snm: Spread, sigmas: float = TAIL_SIGMAS) -> float:
    """Hold SNM at the given number of sigmas below its mean, by the normal law."""
    return snm.mean - sigmas * snm.sigma
