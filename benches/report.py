# ============================================================================
# report.py               typical report figures from the report runs
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from skavco import measure        # noqa: E402
from tune import HYSTERESIS_V, oscillation_hz   # noqa: E402

WINDOW_S       = 15e-9
PUSH_HIGH_V    = 0.30
PUSH_LOW_V     = 0.26
RAIL_STEP_V    = 0.05
CURRENT_STEP_A = 4e-6
TUNING_STEP_V  = 0.05
TANK           = ("v(xdut.tankp)", "v(xdut.tankn)")
CURRENTS       = ("i(vddc)", "i(vdd12)", "i(vib)")


def supply(name: str) -> float:
    try:
        value = float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise measure.MeasurementError(f"SIGNOFF_{name.upper()} is not set") from None
    if not value > 0:
        raise measure.MeasurementError(f"SIGNOFF_{name.upper()} is {value}")
    return value


def period_mean(time: np.ndarray, signal: np.ndarray, start: float, stop: float) -> float:
    """Mean of a signal from start to stop by the trapezoid rule."""
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def step_slope_mhz(folder: Path, name: str, step: float) -> float:
    """Frequency change per unit from the runs either side of mid tune, in MHz."""
    high_hz = oscillation_hz(folder / f"report_{name}_high.dat")
    low_hz = oscillation_hz(folder / f"report_{name}_low.dat")
    return (high_hz - low_hz) / step / 1e6


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set")
        return 1
    folder = Path(folder)

    try:
        vddc = supply("vdd")
        vdd12 = supply("vdd12")

        # swing at mid tune
        path = folder / "report_code8_mid.dat"
        middle_hz = oscillation_hz(path)
        waves = measure.read_wrdata(path, TANK + CURRENTS)
        time = waves["time"]
        inside = time >= time[-1] - WINDOW_S
        tank = measure.differential(waves, *TANK)
        tank_cycles = measure.cycles(time[inside], tank[inside], hysteresis=HYSTERESIS_V)
        amplitude = float(np.max(tank_cycles.peak))
        drain = max(float(np.max(measure.cycles(time[inside], waves[node][inside], vddc,
                                                HYSTERESIS_V).peak))
                    for node in TANK)

        # Supplies are averaged over whole periods of the tank, so a part
        # cycle at either end of the window does not bias the mean.
        start, stop = tank_cycles.start_s[0], tank_cycles.stop_s[-1]
        core_mw = -vddc * period_mean(time, waves["i(vddc)"], start, stop) * 1e3
        vdd12_mw = -vdd12 * period_mean(time, waves["i(vdd12)"], start, stop) * 1e3
        ibias_mw = vdd12 * period_mean(time, waves["i(vib)"], start, stop) * 1e3

        # pushing
        high_hz = oscillation_hz(folder / "report_push_high.dat")
        low_hz = oscillation_hz(folder / "report_push_low.dat")

        # steps either side of mid tune
        slopes = {}
        for name, step in (("rail", 2 * RAIL_STEP_V), ("current", 2 * CURRENT_STEP_A * 1e6),
                           ("tune", 2 * TUNING_STEP_V)):
            slopes[name] = step_slope_mhz(folder, name, step)
    except measure.MeasurementError as error:
        print(f"error: {error}")
        return 1

    print(f"f_code8_mid_ghz = {middle_hz / 1e9:.5f}")
    print(f"amp_diff_v = {amplitude:.4f}")
    print(f"drain_peak_over_vddc = {drain / vddc:.3f}")
    print(f"core_mw = {core_mw:.4f}")
    print(f"vdd12_mw = {vdd12_mw:.4f}")
    print(f"ibias_mw = {ibias_mw:.4f}")
    print(f"total_mw = {core_mw + vdd12_mw + ibias_mw:.4f}")
    print(f"pushing_mhz_per_v = {(high_hz - low_hz) / (PUSH_HIGH_V - PUSH_LOW_V) / 1e6:.1f}")
    print(f"vdd12_pushing_mhz_per_v = {slopes['rail']:.2f}")
    print(f"vdd12_pushing_abs_mhz_per_v = {abs(slopes['rail']):.2f}")
    print(f"ibias_sensitivity_mhz_per_ua = {slopes['current']:.3f}")
    print(f"vtune_gain_mhz_per_v = {slopes['tune']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
