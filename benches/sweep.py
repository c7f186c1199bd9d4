# ============================================================================
# sweep.py                tuning curve figures at code 8
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skavco import measure  # noqa: E402

TUNINGS_V          = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
TANKP              = "v(xdut.tankp)"
TANKN              = "v(xdut.tankn)"
WINDOW_S           = 8e-9
SETTLED_LIMIT      = 0.002
MINIMUM_AMPLITUDE  = 0.1
HYSTERESIS_V       = 0.05


def oscillation_hz(path: Path) -> float:
    """Tank frequency over the last 15 ns, as the tune bench reads it."""
    waves = measure.read_wrdata(path, (TANKP, TANKN))
    tank = measure.differential(waves, TANKP, TANKN)
    try:
        return measure.settled_frequency_hz(waves["time"], tank, WINDOW_S, MINIMUM_AMPLITUDE,
                                            SETTLED_LIMIT, HYSTERESIS_V)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path.name}: {error}") from None


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("error: SIGNOFF_DIR is not set")
        return 1

    # frequencies
    try:
        frequency_hz = np.array([oscillation_hz(folder / f"sweep_{k}.dat")
                                 for k in range(1, len(TUNINGS_V) + 1)])
    except measure.MeasurementError as error:
        print(f"error: {error}")
        return 1
    for tuning_v, value_hz in zip(TUNINGS_V, frequency_hz):
        print(f"f_vtune{round(tuning_v * 1000)}_ghz = {value_hz / 1e9:.5f}")

    # Each 0.1 V step must raise the frequency. The steepest step marks the
    # varactor's C-V step, which must lie inside the range, not at either end.
    steps_mhz = np.diff(frequency_hz) / 1e6
    centres_v = (np.array(TUNINGS_V[:-1]) + np.array(TUNINGS_V[1:])) / 2
    steepest = int(np.argmax(steps_mhz))
    print(f"range_mhz = {(frequency_hz[-1] - frequency_hz[0]) / 1e6:.2f}")
    print(f"rise_min_mhz = {steps_mhz.min():.2f}")
    print(f"steepest_mhz = {steps_mhz[steepest]:.2f}")
    print(f"steepest_v = {centres_v[steepest]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
