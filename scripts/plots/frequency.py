#!/usr/bin/env python3
# ============================================================================
# frequency.py            frequency against VTUNE for the 16 codes
# ============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

import figure                                    # noqa: E402
from matplotlib import cm, colors                # noqa: E402
from skavco import datasheet                     # noqa: E402
from skavco.datasheet import DatasheetError      # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description="frequency against VTUNE")
    parser.add_argument("csv", type=Path, help="columns code, vtune_v, freq_ghz")
    parser.add_argument("--run", required=True, help="command and corner that made the CSV")
    parser.add_argument("--config", type=Path, default=Path("signoff/skavco.toml"))
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    try:
        curves = datasheet.frequency_curves(options.csv)
        rows = {row.name: row for row in datasheet.read_rows(options.config)}
        band_ghz = (rows["tuning_low"].maximum, rows["tuning_high"].minimum)
    except (DatasheetError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    plot, axes = figure.new_figure(right=0.9)
    scale = colors.Normalize(vmin=0, vmax=datasheet.CODES - 1)
    palette = cm.viridis

    # band
    axes.axhspan(*band_ghz, color="tab:orange", alpha=0.15, linewidth=0)
    axes.text(0.01, band_ghz[1], f" band {band_ghz[0]:g} to {band_ghz[1]:g} GHz",
              transform=axes.get_yaxis_transform(), va="bottom", fontsize=7, color="tab:orange")

    # codes
    for code, (vtune_v, freq_ghz) in curves.items():
        axes.plot(vtune_v, freq_ghz, color=palette(scale(code)), linewidth=1)

    bar = plot.colorbar(cm.ScalarMappable(norm=scale, cmap=palette), ax=axes,
                        fraction=0.04, pad=0.02, ticks=[0, 3, 6, 9, 12, 15])
    bar.set_label("CODE")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("Frequency (GHz)")
    figure.save(plot, options.out, options.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
