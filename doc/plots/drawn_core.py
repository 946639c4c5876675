# ==============================================================================
# drawn_core.py    the three drawn blocks side by side at one scale
# ==============================================================================

import sys
import tempfile
from pathlib import Path

import klayout.db as db
import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import plot as layout_plot  # noqa: E402

SCALE_UM = 20
COLOURS = 64
BLANK = 250   # grey level above which a pixel counts as background

TITLES = {"replica_column": "replica column", "completion": "completion detector",
          "guard_delay": "guard delay"}


# ------------------------------------------------------------------------------
# Picture to um
# ------------------------------------------------------------------------------

def outlines(gds):
    """Box (left, bottom, right, top) in um of the layers that plot.py shows,
    and the width and height of the whole cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = db.DBox()
    for layer, datatype in layout_plot.SHOWN:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            box += top.dbbox(index)
    if box.empty():
        raise ValueError(f"{gds} holds none of the layers shown")
    whole = top.dbbox()
    return (box.left, box.bottom, box.right, box.top), (whole.width(), whole.height())


def extent(picture, outline):
    """The picture's (left, right, bottom, top) in um.

    klayout's zoom_fit leaves a margin of a few per cent around the drawing, so
    the drawn pixels are found and laid on the shown layers' outline.
    """
    grey = np.asarray(picture, dtype=float)
    if grey.ndim == 3:
        grey = grey[..., :3].min(axis=2)
    rows, columns = np.nonzero(grey < BLANK)
    if rows.size == 0:
        raise ValueError("the picture is blank")
    left, bottom, right, top = outline
    if not (right > left and top > bottom):
        raise ValueError("the outline is empty")

    scale = (columns.max() + 1 - columns.min()) / (right - left)
    height, width = grey.shape
    x0 = left - columns.min() / scale
    y1 = top + rows.min() / scale
    return x0, x0 + width / scale, y1 - height / scale, y1


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) < 3:
        sys.exit("usage: drawn_core.py BLOCK.gds [BLOCK.gds ...] OUTPUT.png")
    blocks, png = [Path(name) for name in sys.argv[1:-1]], sys.argv[-1]
    for gds in blocks:
        if not gds.is_file():
            sys.exit(f"drawn_core.py: {gds} is not there; make layout draws it")

    try:
        found = [outlines(gds) for gds in blocks]
    except (ValueError, RuntimeError) as error:
        sys.exit(f"drawn_core.py: {error}")
    shown = [box for box, _ in found]
    widths = [right - left for left, _, right, _ in shown]
    tallest = max(top - bottom for _, bottom, _, top in shown)

    # each block keeps its own width share, so all share one um scale
    figure, axes = plt.subplots(1, len(blocks), figsize=(11.0, 2.3), dpi=110,
                                gridspec_kw={"width_ratios": widths})
    axes = list(axes) if len(blocks) > 1 else [axes]
    with tempfile.TemporaryDirectory() as folder:
        for gds, (outline, (width, height)), panel in zip(blocks, found, axes):
            picture_path = Path(folder) / f"{gds.stem}.png"
            layout_plot.main(str(gds), str(picture_path))
            picture = np.asarray(Image.open(picture_path).convert("RGB"))
            panel.imshow(picture, extent=extent(picture, outline), interpolation="antialiased")
            panel.set_xlim(outline[0], outline[2])
            panel.set_ylim(outline[1], outline[1] + tallest)
            panel.set_aspect("equal", anchor="S")
            panel.set_title(f"{TITLES.get(gds.stem, gds.stem)}, {width:.1f} x {height:.1f} um",
                            fontsize=8)
            panel.axis("off")

    # scale bar in the free space above the first block
    first, (left, bottom, _, _) = axes[0], shown[0]
    level = bottom + tallest * 0.85
    first.add_line(Line2D([left, left + SCALE_UM], [level, level], color="black", linewidth=1.5))
    first.text(left + SCALE_UM / 2, level + tallest * 0.03, f"{SCALE_UM} um", ha="center",
               va="bottom", fontsize=7)

    figure.suptitle("Drawn core at one scale", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": None})
    plt.close(figure)

    # The hatched layers make a large true-colour file, so the picture is
    # stored with an adaptive palette.
    Image.open(png).convert("RGB").quantize(colors=COLOURS).save(png, optimize=True)


if __name__ == "__main__":
    main()
