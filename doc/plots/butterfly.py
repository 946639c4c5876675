# ==============================================================================
# butterfly.py    hold butterfly of one snm run with its squares
# ==============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.snm import _rotated  # noqa: E402
from measure.snm_post import read_curve  # noqa: E402

ROOT2 = np.sqrt(2.0)


# ------------------------------------------------------------------------------
# Squares
# ------------------------------------------------------------------------------

def squares(a_forced, b_read, b_forced, a_read):
    """Largest square of each lobe as (side, a at its left, b at its foot).

    The a-low lobe comes first. The search is the rotated-axes one of
    measure.snm: at the widest gap along the diagonal, the two curve points
    are opposite corners of the square.
    """
    u1, v1 = _rotated(a_forced, b_read)
    u2, v2 = _rotated(a_read, b_forced)

    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not low < high:
        raise ValueError("the two transfer curves do not overlap")
    grid = np.union1d(u1, u2)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)

    found = []
    for sign in (1.0, -1.0):
        k = int(np.argmax(sign * gap))
        u = grid[k]
        corners = [((u + v) / ROOT2, (v - u) / ROOT2)
                   for v in (np.interp(u, u1, v1), np.interp(u, u2, v2))]
        side = max(float(sign * gap[k]), 0.0) / ROOT2
        found.append((side, min(c[0] for c in corners), min(c[1] for c in corners)))
    return found


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def read_run(folder):
    """INV1's curve and the return path of the bitline-low sweeps, and the run's corner."""
    a_forced, b_read = read_curve(folder / "snm_bl_low_force_a.dat")
    a_read, b_forced = read_curve(folder / "snm_bl_low_force_b.dat")

    corner = folder.name
    deck = folder / "run.sp"
    if deck.is_file():
        for line in deck.read_text().split("\n"):
            if line.startswith("* run at "):
                corner = line[len("* run at "):].split(", res")[0]
                break
    return (a_forced, b_read, b_forced, a_read), corner


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(curves, corner, png):
    a_forced, b_read, b_forced, a_read = curves
    lobes = squares(*curves)
    smaller = min(range(2), key=lambda k: lobes[k][0])
    vdd = float(max(a_forced.max(), b_forced.max()))

    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=110)
    axes.plot(a_forced, b_read, color="tab:blue", linewidth=1.4, label="INV1 (b against a)")
    axes.plot(a_read, b_forced, color="tab:orange", linewidth=1.4, label="return path (a against b)")

    for k, (side, a_left, b_foot) in enumerate(lobes):
        edge = "black" if k == smaller else "grey"
        axes.add_patch(Rectangle((a_left, b_foot), side, side, fill=False, edgecolor=edge,
                                 linewidth=1.2 if k == smaller else 0.8,
                                 linestyle="-" if k == smaller else "--"))
        label = f"SNM {side:.3f} V" if k == smaller else f"{side:.3f} V"
        axes.text(a_left + side / 2, b_foot + side / 2, label, ha="center", va="center",
                  fontsize=8)

    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("node a (V)")
    axes.set_ylabel("node b (V)")
    axes.set_title(f"Hold butterfly, bitline at VSS\n{corner}", fontsize=9)
    axes.legend(loc="upper right", bbox_to_anchor=(1.0, 0.93), fontsize=7, frameon=False)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": None})
    plt.close(figure)
    return lobes[smaller][0], lobes


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: butterfly.py SNM_RUN_FOLDER OUTPUT.png")
    folder, png = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        curves, corner = read_run(folder)
        snm, lobes = draw(curves, corner, png)
    except ValueError as error:
        sys.exit(f"butterfly.py: {error}")
    print(f"hold SNM {snm:.4f} V, a-low lobe {lobes[0][0]:.4f} V, a-high lobe {lobes[1][0]:.4f} V")


if __name__ == "__main__":
    main()
