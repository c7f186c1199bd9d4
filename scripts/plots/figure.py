# ============================================================================
# figure.py               common size and style of the datasheet plots
# ============================================================================
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt      # noqa: E402

WIDTH_PX  = 600
HEIGHT_PX = 400
DPI       = 100

plt.rcParams.update({
    "font.size":       8,
    "axes.grid":       True,
    "grid.color":      "0.85",
    "grid.linewidth":  0.5,
    "legend.fontsize": 7,
    "legend.frameon":  False,
})


def new_figure(right: float = 0.97):
    """600 x 400 px figure with one axes and room for the run's footnote."""
    figure, axes = plt.subplots(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    figure.subplots_adjust(left=0.11, right=right, bottom=0.18, top=0.96)
    return figure, axes


def save(figure, path: Path, run: str) -> None:
    """Write the PNG with the run that made its data in the bottom-left corner."""
    figure.text(0.01, 0.015, run, fontsize=6, color="0.35")
    path.parent.mkdir(parents=True, exist_ok=True)

    # No version stamp in the PNG, so that a rerun with the same data leaves
    # the committed file unchanged.
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size / 1024:.1f} kB)")
