#!/usr/bin/env python3
# ============================================================================
# release.py              wake-up after power-up or a short power-down
# ============================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skavco import measure                      # noqa: E402
from skavco.measure import MeasurementError     # noqa: E402

# ----------------------------------------------------------------------------
# Bench timing and limits
# ----------------------------------------------------------------------------
# settled window and amplitude of the wake bench, from release
SETTLED_START_S     = 435e-9
SETTLED_STOP_S      = 465e-9
MINIMUM_AMPLITUDE_V = 0.5
STATE_BEFORE_S      = 0.1e-9
RUNNING_WINDOW_S    = 20e-9

TANKP = "v(xdut.tankp)"
TANKN = "v(xdut.tankn)"
PD    = "v(pd)"
BIAS  = "v(xdut.xcore.bias)"
GATEP = "v(xdut.xcore.gatep)"
GATEN = "v(xdut.xcore.gaten)"
HOLD  = "v(xdut.xcore.hold)"


# ----------------------------------------------------------------------------
# Swing before power-down
# ----------------------------------------------------------------------------
def running_amplitude_v(time_s, differential_v, pd_v) -> float:
    """Mean envelope over the last 20 ns before PD rises, which must be a settled swing."""
    rises = measure.rising_crossings(time_s, pd_v, 0.5 * float(np.max(pd_v)))
    if rises.size != 1:
        raise MeasurementError(f"PD rises {rises.size} times in the record, not once")
    cycle_s, amplitude_v = measure.envelope(time_s, differential_v)
    before = (cycle_s >= rises[0] - RUNNING_WINDOW_S) & (cycle_s < rises[0])
    if np.count_nonzero(before) < measure.MINIMUM_PERIODS:
        raise MeasurementError("the tank is not running before PD rises")
    running_v = float(np.mean(amplitude_v[before]))
    ripple = float(np.ptp(amplitude_v[before]) / running_v)
    if running_v < MINIMUM_AMPLITUDE_V or ripple > measure.RIPPLE_LIMIT:
        raise MeasurementError(
            f"the swing before PD rises is {running_v:.4g} V with {100 * ripple:.1f}% ripple, "
            f"not a settled swing of at least {MINIMUM_AMPLITUDE_V} V")
    return running_v


# ----------------------------------------------------------------------------
# Release
# ----------------------------------------------------------------------------
def release_figures(waves, running: bool) -> dict[str, float]:
    """Swing before power-down, release state, bypass opening and wake-up.

    settled reads 0 where the tank does not reach the wake bench's settled
    window.
    """
    time_s = waves["time"]
    differential_v = measure.differential(waves, TANKP, TANKN)
    pd_v = waves[PD]
    figures = {}
    if running:
        figures["running_amp_v"] = running_amplitude_v(time_s, differential_v, pd_v)

    releases = measure.falling_crossings(time_s, pd_v, 0.5 * float(np.max(pd_v)))
    if releases.size != 1:
        raise MeasurementError(f"PD falls {releases.size} times in the record, not once")
    release_s = float(releases[0])
    state_s = release_s - STATE_BEFORE_S
    figures["release_ns"] = release_s * 1e9
    figures["release_bias_mv"] = 1e3 * measure.value_at(time_s, waves[BIAS], state_s)
    figures["release_gatep_mv"] = 1e3 * measure.value_at(time_s, waves[GATEP], state_s)
    figures["release_gaten_mv"] = 1e3 * measure.value_at(time_s, waves[GATEN], state_s)

    # The varactor's and the pair's bypasses conduct while hold is low.
    hold_v = waves[HOLD]
    hold_half_v = 0.5 * float(np.max(hold_v))
    closed = measure.value_at(time_s, hold_v, state_s) < hold_half_v
    if running and closed:
        rise_s = float(measure.rising_crossings(time_s, pd_v, 0.5 * float(np.max(pd_v)))[0])
        closing = measure.falling_crossings(time_s, hold_v, hold_half_v)
        closing = closing[(closing > rise_s) & (closing < release_s)]
        if not closing.size:
            raise MeasurementError("the bypass was already closed when PD rose")
        figures["bypass_close_ns"] = (closing[0] - rise_s) * 1e9
    figures["bypass_closed"] = int(closed)
    if closed:
        opened = measure.rising_crossings(time_s, hold_v, hold_half_v)
        opened = opened[opened > release_s]
        if not opened.size:
            raise MeasurementError("the bypass stays closed to the end of the record")
        figures["bypass_open_ns"] = (opened[0] - release_s) * 1e9

    window = (time_s >= release_s + SETTLED_START_S) & (time_s <= release_s + SETTLED_STOP_S)
    if not np.any(window):
        raise MeasurementError("the record ends before the settled window")
    figures["window_peak_mv"] = 1e3 * float(np.max(np.abs(differential_v[window])))
    try:
        result = measure.wake_up(time_s, differential_v, release_s, SETTLED_START_S,
                                 SETTLED_STOP_S, MINIMUM_AMPLITUDE_V)
    except MeasurementError as error:
        figures["settled"] = 0
        print(f"note: no settled wake-up in the record ({error})")
    else:
        figures["settled"] = 1
        figures["t90_ns"] = result.t90_s * 1e9
        figures["final_amp_v"] = result.final_amplitude_v
        return figures

    # A settled swing is at least 0.5 V, so a tank that never reaches 90% of
    # that has not woken by the end of the record, and t90 reads the record's
    # length after release as its lower bound. A tank that has passed it but
    # not settled gives no t90.
    after = time_s >= release_s
    cycle_s, amplitude_v = measure.envelope(time_s[after], differential_v[after])
    highest_v = float(np.max(amplitude_v)) if amplitude_v.size else 0.0
    if highest_v < measure.THRESHOLD_FRACTION * MINIMUM_AMPLITUDE_V:
        figures["t90_ns"] = (time_s[-1] - release_s) * 1e9
        print(f"note: the swing stays under {highest_v * 1e3:.4g} mV, so t90 is at least the "
              f"record's {figures['t90_ns']:.4g} ns after release")
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--running", action="store_true",
                        help="the tank runs before PD rises, and must have settled")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set, so the waveform cannot be found")
        return 1

    try:
        waves = measure.read_wrdata(Path(folder) / "release.txt",
                                    (TANKP, TANKN, PD, BIAS, GATEP, GATEN, HOLD))
        figures = release_figures(waves, arguments.running)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
