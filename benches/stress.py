# ============================================================================
# stress.py               steady amplitude and enable step of the stress run
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skavco import measure  # noqa: E402

# steady stretches at code 0 and code 15, before each code change
WINDOWS_S = {"code0": (450e-9, 495e-9), "code15": (555e-9, 585e-9)}

# code 0 just before and after BUF_EN rises at 433 ns
DISABLED_S = (385e-9, 430e-9)
ENABLED_S  = (440e-9, 495e-9)


def main() -> int:
    try:
        waves = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "stress.txt")
        time = waves["time"]
        tank = measure.differential(waves, "v(xdut.tankp)", "v(xdut.tankn)")
        cycle_s, amplitude_v = measure.envelope(time, tank)
        amplitude = {}
        for code, (start, stop) in WINDOWS_S.items():
            inside = (cycle_s >= start) & (cycle_s <= stop)
            if inside.sum() < measure.MINIMUM_PERIODS:
                raise measure.MeasurementError(f"the tank is not oscillating at {code}")
            amplitude[code] = float(amplitude_v[inside].mean())
        disabled_hz = measure.frequency_hz(time, tank, *DISABLED_S)
        enabled_hz = measure.frequency_hz(time, tank, *ENABLED_S)
    except (measure.MeasurementError, KeyError) as error:
        print(f"error: {error}")
        return 1

    for code, value in amplitude.items():
        print(f"amp_{code}_v = {value:.4f}")
    print(f"amp_min_v = {min(amplitude.values()):.4f}")
    print(f"f_disabled_ghz = {disabled_hz / 1e9:.5f}")
    print(f"f_enabled_ghz = {enabled_hz / 1e9:.5f}")
    print(f"enable_step_mhz = {(enabled_hz - disabled_hz) / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
