#!/usr/bin/env python3
# ============================================================================
# phase_noise.py          phase-noise estimate against offset
# ============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

import figure                                    # noqa: E402
from skavco import datasheet                     # noqa: E402
from skavco.datasheet import DatasheetError      # noqa: E402

LIMIT_OFFSET_HZ = 2.5e6


def main() -> int:
    parser = argparse.ArgumentParser(description="phase noise against offset")
    parser.add_argument("csv", type=Path, help="columns label, offset_hz, pn_dbc_hz")
    parser.add_argument("--run", required=True, help="command and corner that made the CSV")
    parser.add_argument("--config", type=Path, default=Path("signoff/skavco.toml"))
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    try:
        curves = datasheet.phase_noise_curves(options.csv)
        limit_dbc = {row.name: row for row in datasheet.read_rows(options.config)}["phase_noise"].maximum
        at_limit = {label: datasheet.value_at_offset(*curve, LIMIT_OFFSET_HZ)
                    for label, curve in curves.items()}
    except (DatasheetError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    plot, axes = figure.new_figure()

    # curves
    for label, (offset_hz, pn_dbc_hz) in curves.items():
        axes.semilogx(offset_hz, pn_dbc_hz, linewidth=1,
                      label=f"{label}: {at_limit[label]:.1f} dBc/Hz at 2.5 MHz")
        print(f"{label}: {at_limit[label]:.2f} dBc/Hz at {LIMIT_OFFSET_HZ / 1e6:g} MHz")

    # limit
    axes.plot([LIMIT_OFFSET_HZ], [limit_dbc], marker="v", markersize=7, color="tab:red",
              linestyle="none", label=f"limit {limit_dbc:g} dBc/Hz at 2.5 MHz")
    axes.axvline(LIMIT_OFFSET_HZ, color="tab:red", linewidth=0.6, linestyle=":")
    axes.axhline(limit_dbc, color="tab:red", linewidth=0.6, linestyle=":")

    axes.set_xlabel("Offset from carrier (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.legend(loc="upper right")
    figure.save(plot, options.out, options.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
