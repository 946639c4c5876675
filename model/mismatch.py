# ==============================================================================
# mismatch.py    write margin, fail probability and hold tail from samples
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from scipy import stats

WINDOW_SIGMAS = 4.75    # the trip window's mismatch allowance at the cold corners
TAIL_SIGMAS = 6.0
CONFIDENCE = 0.95


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    samples: int
    normal_p: float     # D'Agostino and Pearson's test; small values speak against a normal law


@dataclass(frozen=True)
class Margin:
    """A sum of independent sampled terms, in V.

    mean_error is the standard error of the mean, and the two degrees of
    freedom are Satterthwaite's for the mean and for the sigma.
    """
    mean: float
    sigma: float
    mean_error: float
    mean_dof: float
    sigma_dof: float

    @property
    def sigmas(self) -> float:
        return self.mean / self.sigma


def spread(values) -> Spread:
    """Mean and sample sigma of one figure over the mismatch samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 20 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs at least twenty finite samples")
    normal_p = float(stats.normaltest(values).pvalue)
    return Spread(float(values.mean()), float(values.std(ddof=1)), int(values.size), normal_p)


def _satterthwaite(variances, dofs) -> float:
    variances = np.asarray(variances, dtype=float)
    return float(variances.sum() ** 2 / np.sum(variances ** 2 / np.asarray(dofs, dtype=float)))


def combine(terms) -> Margin:
    """Margin of independent terms, each (spread, weight, with its mean).

    A term taken without its mean adds only its spread, as the pulse's
    mismatch does about the nominal pulse.
    """
    mean, variances, errors, dofs = 0.0, [], [], []
    for part, weight, with_mean in terms:
        if with_mean:
            mean += weight * part.mean
        variances.append((weight * part.sigma) ** 2)
        errors.append((weight * part.sigma) ** 2 / part.samples if with_mean else 0.0)
        dofs.append(part.samples - 1)
    sigma = float(np.sqrt(np.sum(variances)))
    if not sigma > 0:
        raise ValueError("a margin needs a spread above zero")
    error = float(np.sqrt(np.sum(errors)))
    mean_dof = _satterthwaite(errors, dofs) if error > 0 else np.inf
    return Margin(float(mean), sigma, error, mean_dof, _satterthwaite(variances, dofs))


def margin(passed: Spread, trip: Spread, pulse_v: Spread | None = None) -> Margin:
    """Node A's level less INV1's trip, with the pulse's own spread where given.

    M1, INV1 and the replica cell are different devices, so their mismatch
    adds in quadrature.
    """
    terms = [(passed, 1.0, True), (trip, -1.0, True)]
    if pulse_v is not None:
        terms.append((pulse_v, 1.0, False))
    return combine(terms)


def sigmas_bound(found: Margin, confidence: float = CONFIDENCE) -> float:
    """Lower confidence bound on the margin in sigmas.

    Half of the risk goes to a lower bound on the mean (Student's t) and half
    to an upper bound on the sigma (chi-square), so both hold together at
    least at the stated confidence.
    """
    risk = (1.0 - confidence) / 2.0
    low_mean = found.mean - stats.t.ppf(1.0 - risk, found.mean_dof) * found.mean_error
    high_sigma = found.sigma * np.sqrt(found.sigma_dof / stats.chi2.ppf(risk, found.sigma_dof))
    return float(low_mean / high_sigma)


def fail_probability(found: Margin) -> float:
    """Probability per bit that a further cell's margin is below zero.

    The normal law is assumed beyond the samples, which reach about 2.5
    sigma for 100 samples. The uncertainty of the sampled mean and sigma is
    carried by Student's t for a further sample, so a large margin in sample
    sigmas gives a small but representable probability.
    """
    spread_new = np.hypot(found.sigma, found.mean_error)
    return float(stats.t.sf(found.mean / spread_new, found.sigma_dof))


def window(passed: Spread, trip: Spread, sigmas: float = WINDOW_SIGMAS) -> float:
    """Node A's level less INV1's trip less the allowance for mismatch, in V."""
    found = margin(passed, trip)
    return found.mean - sigmas * found.sigma


def tail(snm: Spread, sigmas: float = TAIL_SIGMAS) -> float:
    """Hold SNM at the given number of sigmas below its mean, by the normal law."""
    return snm.mean - sigmas * snm.sigma
