# ============================================================================
# bufdrive.py             divide ratio, duty cycle and swing on the replay
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skavco import measure                                      # noqa: E402
from tune import HYSTERESIS_V, MINIMUM_LOGIC_SWING_V, divided_hz, logic_level  # noqa: E402

RUNS     = {"": "bufdrive.dat", "_fast5": "bufdrive_fast5.dat"}
SIDES    = ("p", "n")
COLUMNS  = ("v(tankp)", "v(tankn)", "v(ckp)", "v(ckn)", "v(divp)", "v(divn)")


def duty(time: np.ndarray, clock: np.ndarray, start: float, stop: float) -> float:
    """Duty cycle at the clock's own mid level, 0 for a clock that does not
    toggle once a period."""
    inside = time >= start
    if np.ptp(clock[inside]) < MINIMUM_LOGIC_SWING_V:
        return 0.0
    level, hysteresis = logic_level(clock[inside])
    try:
        return measure.duty_cycle(time, clock, start, stop, level=level, hysteresis=hysteresis)
    except measure.MeasurementError:
        return 0.0


def least_swing(time: np.ndarray, clock: np.ndarray, edges: np.ndarray) -> float:
    """Least peak-to-peak swing over any one tank period."""
    swings = []
    for first, last in zip(edges, edges[1:]):
        period = (time >= first) & (time <= last)
        swings.append(np.ptp(clock[period]))
    return float(min(swings))


def figures(path: Path) -> dict[str, float]:
    waves = measure.read_wrdata(path, COLUMNS)
    time = waves["time"]
    start, stop = float(time[0]), float(time[-1])

    # The replayed tank runs at replay_hz times replay_speed, which is read
    # back here from the nodes themselves.
    tank = measure.differential(waves, "v(tankp)", "v(tankn)")
    tank_hz = measure.frequency_hz(time, tank, start, stop, hysteresis=HYSTERESIS_V)
    edges = measure.rising_crossings(time, tank, hysteresis=HYSTERESIS_V)

    # A divider that does not toggle reads a ratio of 0, and a clock that
    # does not toggle a duty cycle of 0, so that the figures show it.
    ratios = [divided_hz(time, waves[f"v(div{side})"], start, stop) / tank_hz for side in SIDES]
    duties = [duty(time, waves[f"v(ck{side})"], start, stop) for side in SIDES]
    swings = [least_swing(time, waves[f"v(ck{side})"], edges) for side in SIDES]
    return {
        "tank_ghz":      tank_hz / 1e9,
        "div_ratio_min": min(ratios),
        "div_ratio_max": max(ratios),
        "duty_min":      min(duties),
        "duty_max":      max(duties),
        "swing_min_v":   min(swings),
    }


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("error: SIGNOFF_DIR is not set")
        return 1

    try:
        runs = {suffix: figures(folder / name) for suffix, name in RUNS.items()}
    except measure.MeasurementError as error:
        print(f"error: {error}")
        return 1

    for suffix, values in runs.items():
        for name, value in values.items():
            digits = 5 if name.startswith(("tank", "div")) else 4
            print(f"{name}{suffix} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
