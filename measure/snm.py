# ==============================================================================
# snm.py    butterfly noise margins by the rotated-axes method
# ==============================================================================

import numpy as np

ROOT2 = np.sqrt(2.0)


def _rotated(x, y):
    """The curve in axes turned by 45 degrees, as v(u) with u strictly rising."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("a transfer curve needs two equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a transfer curve holds a value that is not a finite number")

    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    order = np.argsort(u, kind="stable")
    u, first = np.unique(u[order], return_index=True)
    return u, v[order][first]


def lobes(a_forced, b_read, b_forced, a_read):
    """Sides of the largest squares in both lobes, as (a low, a high).

    The first curve is INV1 (b read with a forced), the second is the return
    path (a read with b forced). Both are placed on the plane with a on the
    horizontal axis. A lobe missing from a monostable butterfly gives 0.
    """
    u1, v1 = _rotated(a_forced, b_read)
    u2, v2 = _rotated(a_read, b_forced)

    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not low < high:
        raise ValueError("the two transfer curves do not overlap")
    grid = np.union1d(u1, u2)
    grid = grid[(grid >= low) & (grid <= high)]

    # The a-low lobe lies where INV1's curve is further along the diagonal.
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)
    a_low = max(float(gap.max()), 0.0) / ROOT2
    a_high = max(float(-gap.min()), 0.0) / ROOT2
    return a_low, a_high


def snm(a_forced, b_read, b_forced, a_read):
    """The smaller lobe's square."""
    return min(lobes(a_forced, b_read, b_forced, a_read))


def trip(a_forced, b_read):
    """INV1's switching point, where b equals a."""
    a = np.asarray(a_forced, dtype=float)
    gap = np.asarray(b_read, dtype=float) - a
    crossing = np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))
    if crossing.size == 0:
        raise ValueError("INV1's curve never crosses a = b")
    i = crossing[0]
    return float(a[i] + (a[i + 1] - a[i]) * gap[i] / (gap[i] - gap[i + 1]))
