#!/usr/bin/env python3
# ============================================================================
# wake.py                 start-up envelope of a wake bench run
# ============================================================================
import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

import figure                                    # noqa: E402
from skavco import measure                       # noqa: E402
from skavco.measure import MeasurementError      # noqa: E402


def wake_bench():
    """The wake bench's script, for its release time and settled window."""
    spec = importlib.util.spec_from_file_location("wake_bench", ROOT / "benches" / "wake.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(run: Path, corner: str | None) -> tuple[str, Path]:
    """Corner and wake.txt of a signoff sim folder of the wake bench."""
    folders = sorted(path.parent for path in (run / "spec" / "wake").glob("*/wake.txt"))
    if corner is not None:
        folders = [folder for folder in folders if folder.name == corner]
    if len(folders) != 1:
        found = ", ".join(folder.name for folder in folders) or "none"
        raise MeasurementError(
            f"{run}: need one wake run{f' at {corner}' if corner else ''}, found {found}")
    return folders[0].name, folders[0] / "wake.txt"


def main() -> int:
    parser = argparse.ArgumentParser(description="start-up envelope of a wake run")
    parser.add_argument("run", type=Path, help="folder given to signoff sim --out")
    parser.add_argument("--corner", help="corner folder, if the run holds several")
    parser.add_argument("--run-command", required=True, help="command that made the run")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    bench = wake_bench()
    try:
        corner, path = record(options.run, options.corner)
        waves = measure.read_wrdata(path, (bench.TANKP, bench.TANKN))
        time_s = waves["time"]
        differential_v = measure.differential(waves, bench.TANKP, bench.TANKN)
        result = measure.wake_up(time_s, differential_v, bench.RELEASE_S, bench.SETTLED_START_S,
                                 bench.SETTLED_STOP_S, bench.MINIMUM_AMPLITUDE_V)
        cycle_s, amplitude_v = measure.envelope(time_s, differential_v)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"corner {corner}: t90_ns = {result.t90_s * 1e9:.2f}, "
          f"final_amp_v = {result.final_amplitude_v:.4f}")

    plot, axes = figure.new_figure()
    release_ns = bench.RELEASE_S * 1e9
    time_ns = time_s * 1e9 - release_ns
    cycle_ns = cycle_s * 1e9 - release_ns
    threshold_v = measure.THRESHOLD_FRACTION * result.final_amplitude_v
    t90_ns = result.t90_s * 1e9

    # settled window
    for edge_s, label in ((bench.SETTLED_START_S, "settled window"), (bench.SETTLED_STOP_S, None)):
        axes.axvline(edge_s * 1e9, color="0.4", linewidth=0.8, linestyle="--", label=label)

    # waveform and envelope
    # The carrier is far finer than a pixel, so the trace is drawn as a
    # raster band; the envelope on top carries the figure.
    axes.plot(time_ns, differential_v, color="tab:blue", linewidth=0.3, alpha=0.5,
              rasterized=True, label="TANKP - TANKN")
    axes.plot(cycle_ns, amplitude_v, color="black", linewidth=1, label="envelope")
    axes.plot(cycle_ns, -amplitude_v, color="black", linewidth=1)

    # 90% point
    axes.axhline(threshold_v, color="tab:red", linewidth=0.6, linestyle=":")
    axes.plot([t90_ns], [threshold_v], marker="o", markersize=5, color="tab:red",
              linestyle="none", label=f"90% of {result.final_amplitude_v:.4f} V "
                                      f"at {t90_ns:.1f} ns")

    axes.set_xlim(-10, bench.SETTLED_STOP_S * 1e9 + 10)
    axes.set_xlabel(f"Time from PD release (ns), {corner} corner")
    axes.set_ylabel("Differential tank voltage (V)")
    legend = axes.legend(loc="upper left", bbox_to_anchor=(0.0, 0.88))
    for handle in legend.legend_handles:
        if handle.get_label() == "TANKP - TANKN":
            handle.set_linewidth(3)
    figure.save(plot, options.out, options.run_command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
