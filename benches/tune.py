# ============================================================================
# tune.py                 band coverage figures from the tune runs
# ============================================================================
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skavco import measure  # noqa: E402

CODES                  = 16
ENDS                   = ("lo", "hi")
SIDES                  = ("p", "n")
COLUMNS                = ("v(xdut.tankp)", "v(xdut.tankn)", "v(ckp)", "v(ckn)",
                          "v(divp)", "v(divn)")
BAND_HZ                = (2.36e9, 2.52e9)
WINDOW_S               = 8e-9
SETTLED_LIMIT          = 0.002
MINIMUM_AMPLITUDE      = 0.1
HYSTERESIS_V           = 0.05
LOGIC_HYSTERESIS       = 0.1
MINIMUM_LOGIC_SWING_V  = 0.3
GAIN_CODE              = 0
GAIN_TUNINGS_MV        = (200, 300, 400, 500, 600, 700, 800, 900)


@dataclass(frozen=True)
class Run:
    tank_hz:  float
    division: dict[str, float]
    duty:     dict[str, float]


def logic_level(signal: np.ndarray) -> tuple[float, float]:
    """Mid level and hysteresis of a logic waveform from its own swing."""
    low, high = float(np.min(signal)), float(np.max(signal))
    return (low + high) / 2, LOGIC_HYSTERESIS * (high - low)


def divided_hz(time: np.ndarray, signal: np.ndarray, start: float, stop: float) -> float:
    """Divider output frequency, 0 for an output that does not toggle."""
    inside = time >= start
    if np.ptp(signal[inside]) < MINIMUM_LOGIC_SWING_V:
        return 0.0
    level, hysteresis = logic_level(signal[inside])
    try:
        return measure.frequency_hz(time, signal, start, stop, level=level, hysteresis=hysteresis)
    except measure.MeasurementError:
        return 0.0


def settled_hz(name: str, time: np.ndarray, tank: np.ndarray) -> float:
    """Tank frequency over the last 8 ns, checked for settling and amplitude."""
    stop = time[-1]
    start = stop - WINDOW_S
    middle = stop - WINDOW_S / 2

    # A dead tank still rings at its own numerical noise, so the swing and
    # the hysteresis both demand a real oscillation.
    inside = time >= start
    amplitude = (np.max(tank[inside]) - np.min(tank[inside])) / 2
    if amplitude < MINIMUM_AMPLITUDE:
        raise measure.MeasurementError(
            f"{name}: differential amplitude {amplitude:.3g} V, the tank is not oscillating")

    whole = measure.frequency_hz(time, tank, start, stop, hysteresis=HYSTERESIS_V)
    first = measure.frequency_hz(time, tank, start, middle, hysteresis=HYSTERESIS_V)
    second = measure.frequency_hz(time, tank, middle, stop, hysteresis=HYSTERESIS_V)
    drift = abs(second - first) / whole
    if drift > SETTLED_LIMIT:
        raise measure.MeasurementError(
            f"{name}: frequency moves {100 * drift:.2f}% between the halves of the "
            f"window, more than {100 * SETTLED_LIMIT:.1f}%, so it has not settled")
    return whole


def oscillation_hz(path: Path) -> float:
    """Settled tank frequency of a record that holds only the tank nodes."""
    waves = measure.read_wrdata(path, COLUMNS[:2])
    tank = measure.differential(waves, *COLUMNS[:2])
    return settled_hz(path.name, waves["time"], tank)


def one_run(path: Path) -> Run:
    """Settled tank frequency, with the buffers' duty cycle and the dividers'
    ratio to it."""
    waves = measure.read_wrdata(path, COLUMNS)
    time = waves["time"]
    tank = measure.differential(waves, *COLUMNS[:2])
    whole = settled_hz(path.name, time, tank)
    stop = time[-1]
    start = stop - WINDOW_S
    inside = time >= start

    # A buffer that does not toggle fails its duty cycle, and a divider that
    # does not toggle reads a ratio of 0, so both fail their figures.
    division, duty = {}, {}
    for side in SIDES:
        division[side] = divided_hz(time, waves[f"v(div{side})"], start, stop) / whole
        clock = waves[f"v(ck{side})"]
        if np.ptp(clock[inside]) < MINIMUM_LOGIC_SWING_V:
            raise measure.MeasurementError(f"{path.name}: CK{side.upper()} does not toggle")
        level, hysteresis = logic_level(clock[inside])
        duty[side] = measure.duty_cycle(time, clock, start, stop, level=level,
                                        hysteresis=hysteresis)
    return Run(whole, division, duty)


def tuning_gains(tunings_v: np.ndarray, frequencies_hz: np.ndarray) -> np.ndarray:
    """Tuning gain in Hz/V between adjacent VTUNE points, signed so that the
    curve's overall direction counts as positive."""
    tunings_v = np.asarray(tunings_v, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if tunings_v.size < 2 or tunings_v.shape != frequencies_hz.shape:
        raise measure.MeasurementError("the tuning gain needs two or more matching points")
    if not (np.all(np.isfinite(tunings_v)) and np.all(np.isfinite(frequencies_hz))):
        raise measure.MeasurementError("a tuning point is not a number")
    if np.any(np.diff(tunings_v) <= 0):
        raise measure.MeasurementError("the VTUNE points do not rise")
    direction = np.sign(frequencies_hz[-1] - frequencies_hz[0])
    if direction == 0:
        raise measure.MeasurementError("the frequency does not move over VTUNE")
    return direction * np.diff(frequencies_hz) / np.diff(tunings_v)


def least_overlap_in_band(edges: np.ndarray) -> tuple[int, float]:
    """Least overlap of adjacent codes whose junction falls inside the band.

    The junction of codes k and k + 1 spans the bottom of k and the top of
    k + 1, in either order. A gap or an overlap counts once any part of it
    lies inside the band.
    """
    overlaps = measure.tuning_overlaps_mhz(edges)
    bottom, top = edges.min(axis=1), edges.max(axis=1)
    low = np.minimum(bottom[:-1], top[1:])
    high = np.maximum(bottom[:-1], top[1:])
    counted = {code: overlaps[code] for code in range(CODES - 1)
               if low[code] <= BAND_HZ[1] and high[code] >= BAND_HZ[0]}
    if not counted:
        raise measure.MeasurementError("no adjacent codes meet inside the band")
    code, overlap = measure.lowest(counted)
    return int(code), float(overlap)


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("error: SIGNOFF_DIR is not set")
        return 1

    # frequencies, duty cycles and divide ratios
    edges = np.empty((CODES, len(ENDS)))
    division, duty = {}, {}
    try:
        for code in range(CODES):
            for column, end in enumerate(ENDS):
                run = one_run(folder / f"tune_code{code}_{end}.dat")
                edges[code, column] = run.tank_hz
                for side in SIDES:
                    division[f"code{code}_{end}_{side}"] = run.division[side]
                    duty[f"code{code}_{end}_{side}"] = run.duty[side]
        gain_hz = [edges[GAIN_CODE, 0]]
        for millivolt in GAIN_TUNINGS_MV[1:-1]:
            gain_hz.append(oscillation_hz(folder / f"tune_code{GAIN_CODE}_{millivolt}mv.dat"))
        gain_hz.append(edges[GAIN_CODE, 1])
        gains = tuning_gains(np.array(GAIN_TUNINGS_MV) / 1e3, np.array(gain_hz))
    except measure.MeasurementError as error:
        print(f"error: {error}")
        return 1

    for code in range(CODES):
        for column, end in enumerate(ENDS):
            print(f"f_code{code}_{end}_ghz = {edges[code, column] / 1e9:.5f}")

    # band figures
    try:
        overlap_code, overlap = least_overlap_in_band(edges)
        ranges_mhz = {code: abs(edges[code, 1] - edges[code, 0]) / 1e6 for code in range(CODES)}
        range_code, range_mhz = measure.lowest(ranges_mhz)
    except measure.MeasurementError as error:
        print(f"error: {error}")
        return 1
    centre = edges.mean(axis=1)
    lsb_mhz = (centre[0] - centre[-1]) / (CODES - 1) / 1e6

    print(f"fmin_ghz = {edges.min() / 1e9:.5f}")
    print(f"fmax_ghz = {edges.max() / 1e9:.5f}")
    print(f"overlap_mhz = {overlap:.2f}")
    print(f"overlap_code = {overlap_code}")
    print(f"lsb_mhz = {lsb_mhz:.2f}")
    print(f"vtune_range_mhz = {range_mhz:.2f}")
    print(f"vtune_range_code = {range_code}")

    # tuning gain at the steepest code
    # A curve that flattens to the step's own error of about 2 MHz can read a
    # gain of zero or below. It then has no ratio, and gain_min_mhz_v shows it.
    for low, high, gain in zip(GAIN_TUNINGS_MV, GAIN_TUNINGS_MV[1:], gains):
        print(f"gain_code{GAIN_CODE}_{low}_{high}mv_mhz_v = {gain / 1e6:.2f}")
    print(f"gain_max_mhz_v = {gains.max() / 1e6:.2f}")
    print(f"gain_min_mhz_v = {gains.min() / 1e6:.2f}")
    if gains.min() > 0:
        print(f"gain_ratio = {gains.max() / gains.min():.3f}")

    # dividers and buffers
    low_run, low = measure.lowest(division)
    high_run, high = measure.highest(division)
    print(f"div_ratio_min = {low:.5f}")
    print(f"div_ratio_min_run = {low_run}")
    print(f"div_ratio_max = {high:.5f}")
    print(f"div_ratio_max_run = {high_run}")
    low_run, low = measure.lowest(duty)
    high_run, high = measure.highest(duty)
    print(f"duty_min = {low:.4f}")
    print(f"duty_min_run = {low_run}")
    print(f"duty_max = {high:.4f}")
    print(f"duty_max_run = {high_run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
