# ============================================================================
# measure.py              zero-crossing and peak measurements on waveforms
# ============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

MINIMUM_PERIODS     = 3
RIPPLE_LIMIT        = 0.05
THRESHOLD_FRACTION  = 0.9


class MeasurementError(ValueError):
    """A waveform or argument that does not allow the measurement."""


# ----------------------------------------------------------------------------
# Reading ngspice wrdata files
# ----------------------------------------------------------------------------
class Waveforms(dict):
    """Columns of one wrdata file by vector name, looked up case-insensitively."""

    def __init__(self, columns: Mapping[str, np.ndarray], source: str):
        super().__init__(columns)
        self.source = source

    def __missing__(self, name: str) -> np.ndarray:
        if isinstance(name, str) and name.lower() in self:
            return self[name.lower()]
        raise MeasurementError(
            f"{self.source}: no column {name!r}, columns are {', '.join(self)}")


def read_wrdata(path: str | Path, columns: Sequence[str] = ()) -> Waveforms:
    """Read a file that ngspice wrote with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read waveform file ({error.strerror})") from error

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: waveform file is empty")

    # header
    header_line, header = lines[0]
    names = header.lower().split()
    if names[0] != "time":
        raise MeasurementError(
            f"{path}:{header_line}: first column is {names[0]!r}, not 'time' "
            "(write with wr_singlescale and wr_vecnames set)")
    if len(set(names)) != len(names):
        raise MeasurementError(
            f"{path}:{header_line}: repeated column names, so wr_singlescale was not set")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")

    # Rows are parsed in one call, and only a file that fails is read again
    # line by line to name the line at fault.
    try:
        values = np.loadtxt([line for _, line in rows], comments=None, ndmin=2)
    except ValueError:
        values = None
    if values is None or values.shape[1] != len(names):
        _diagnose(path, rows, len(names))
    bad = ~np.all(np.isfinite(values), axis=1)
    if np.any(bad):
        raise MeasurementError(f"{path}:{rows[int(np.argmax(bad))][0]}: NaN or infinite value")

    # time axis
    steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"{path}:{rows[first][0]}: time does not increase")

    waveforms = Waveforms({name: values[:, index] for index, name in enumerate(names)}, str(path))
    missing = [name for name in columns if name.lower() not in waveforms]
    if missing:
        raise MeasurementError(
            f"{path}: no column {', '.join(map(repr, missing))}, columns are {', '.join(names)}")
    return waveforms


def _diagnose(path: Path, rows: list[tuple[int, str]], width: int) -> None:
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} values where the header has {width}")
        try:
            [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: value that is not a number") from None
    raise MeasurementError(f"{path}: data rows cannot be read")


def differential(waveforms: Mapping[str, np.ndarray], positive: str, negative: str) -> np.ndarray:
    """The difference v(positive) - v(negative)."""
    return np.asarray(waveforms[positive]) - np.asarray(waveforms[negative])


# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------
def _checked(time_s, signal) -> tuple[np.ndarray, np.ndarray]:
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.ndim != 1 or signal.shape != time_s.shape:
        raise MeasurementError(
            f"time and signal must be 1-D of one length, not {time_s.shape} and {signal.shape}")
    if time_s.size < 2:
        raise MeasurementError("fewer than two samples")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(signal))):
        raise MeasurementError("NaN or infinite sample")
    if np.any(np.diff(time_s) <= 0):
        raise MeasurementError("time does not increase")
    return time_s, signal


def _check_window(time_s: np.ndarray, start_s: float, stop_s: float) -> None:
    if not start_s < stop_s:
        raise MeasurementError(f"window start {start_s:.4g} s is not before its stop {stop_s:.4g} s")
    if start_s < time_s[0] or stop_s > time_s[-1]:
        raise MeasurementError(
            f"window {start_s:.4g} to {stop_s:.4g} s is outside the record "
            f"{time_s[0]:.4g} to {time_s[-1]:.4g} s")


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def _rising(time_s: np.ndarray, signal: np.ndarray, level: float,
            hysteresis: float) -> tuple[np.ndarray, np.ndarray]:
    """Sample index before each rising crossing, and its interpolated time."""
    if hysteresis < 0:
        raise MeasurementError("hysteresis must not be negative")
    below = signal < level
    candidates = np.flatnonzero(below[:-1] & ~below[1:])

    # A crossing counts only once the signal has been below level - hysteresis
    # since the last one, so noise on a slow edge gives one crossing.
    if hysteresis > 0 and candidates.size:
        armed = np.cumsum(signal < level - hysteresis)
        kept = []
        last = -1
        for index in candidates:
            if armed[index] > (armed[last] if last >= 0 else 0):
                kept.append(index)
                last = index
        candidates = np.asarray(kept, dtype=int)

    before, after = signal[candidates], signal[candidates + 1]
    fraction = (level - before) / (after - before)
    times = time_s[candidates] + fraction * (time_s[candidates + 1] - time_s[candidates])
    return candidates, times


def rising_crossings(time_s, signal, level: float = 0.0, hysteresis: float = 0.0) -> np.ndarray:
    """Times of the rising crossings through level, interpolated between samples."""
    time_s, signal = _checked(time_s, signal)
    return _rising(time_s, signal, level, hysteresis)[1]


def falling_crossings(time_s, signal, level: float = 0.0, hysteresis: float = 0.0) -> np.ndarray:
    """Times of the falling crossings through level, interpolated between samples."""
    time_s, signal = _checked(time_s, signal)
    return _rising(time_s, -signal, -level, hysteresis)[1]


def _crossings_in(crossings: np.ndarray, start_s: float, stop_s: float) -> np.ndarray:
    return crossings[(crossings >= start_s) & (crossings <= stop_s)]


# ----------------------------------------------------------------------------
# Frequency and duty cycle
# ----------------------------------------------------------------------------
def frequency_hz(time_s, signal, start_s: float, stop_s: float, level: float = 0.0,
                 hysteresis: float = 0.0, minimum_periods: int = MINIMUM_PERIODS) -> float:
    """Mean frequency over the whole periods between rising crossings in a window."""
    time_s, signal = _checked(time_s, signal)
    _check_window(time_s, start_s, stop_s)
    crossings = _crossings_in(_rising(time_s, signal, level, hysteresis)[1], start_s, stop_s)
    periods = crossings.size - 1
    if periods < minimum_periods:
        raise MeasurementError(
            f"{max(periods, 0)} whole periods between {start_s:.4g} and {stop_s:.4g} s, "
            f"fewer than {minimum_periods}")
    return float(periods / (crossings[-1] - crossings[0]))


def settled_frequency_hz(time_s, signal, window_s: float, minimum_amplitude_v: float,
                         settled_limit: float, hysteresis: float = 0.0) -> float:
    """Frequency over the last window_s of a record, checked for swing and drift.

    The half peak-to-peak swing in the window must reach minimum_amplitude_v,
    and the frequencies of the window's two halves must agree within
    settled_limit of the whole window's.
    """
    time_s, signal = _checked(time_s, signal)
    stop_s = float(time_s[-1])
    start_s = stop_s - window_s
    _check_window(time_s, start_s, stop_s)

    # A dead tank still rings at its own numerical noise.
    inside = time_s >= start_s
    amplitude_v = float(np.ptp(signal[inside])) / 2
    if amplitude_v < minimum_amplitude_v:
        raise MeasurementError(f"amplitude {amplitude_v:.3g} V is below "
                               f"{minimum_amplitude_v:.3g} V, so it is not oscillating")

    middle_s = stop_s - window_s / 2
    whole = frequency_hz(time_s, signal, start_s, stop_s, hysteresis=hysteresis)
    first = frequency_hz(time_s, signal, start_s, middle_s, hysteresis=hysteresis)
    second = frequency_hz(time_s, signal, middle_s, stop_s, hysteresis=hysteresis)
    drift = abs(second - first) / whole
    if drift > settled_limit:
        raise MeasurementError(
            f"frequency moves {100 * drift:.2f}% between the halves of the window, "
            f"more than {100 * settled_limit:.2f}%, so it has not settled")
    return whole


def duty_cycle(time_s, signal, start_s: float, stop_s: float, level: float = 0.0,
               hysteresis: float = 0.0, minimum_periods: int = MINIMUM_PERIODS) -> float:
    """Fraction of the whole periods in a window that the signal spends above level."""
    time_s, signal = _checked(time_s, signal)
    _check_window(time_s, start_s, stop_s)
    rising = _crossings_in(_rising(time_s, signal, level, hysteresis)[1], start_s, stop_s)
    falling = _rising(time_s, -signal, -level, hysteresis)[1]
    periods = rising.size - 1
    if periods < minimum_periods:
        raise MeasurementError(
            f"{max(periods, 0)} whole periods between {start_s:.4g} and {stop_s:.4g} s, "
            f"fewer than {minimum_periods}")

    # one falling edge inside every period
    first = np.searchsorted(falling, rising[:-1], side="right")
    last = np.searchsorted(falling, rising[1:], side="left")
    if np.any(last - first != 1):
        raise MeasurementError("a period without exactly one falling crossing")
    high_s = falling[first] - rising[:-1]
    return float(np.sum(high_s) / (rising[-1] - rising[0]))


# ----------------------------------------------------------------------------
# Cycle amplitude and envelope
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Cycles:
    """One entry per period between adjacent rising crossings."""

    start_s:       np.ndarray
    stop_s:        np.ndarray
    peak_time_s:   np.ndarray
    peak:          np.ndarray
    trough_time_s: np.ndarray
    trough:        np.ndarray

    @property
    def amplitude(self) -> np.ndarray:
        """Half of peak-to-peak."""
        return (self.peak - self.trough) / 2

    @property
    def time_s(self) -> np.ndarray:
        """Time of each cycle, midway between its peak and its trough."""
        return (self.peak_time_s + self.trough_time_s) / 2


def _extremum(time_s: np.ndarray, signal: np.ndarray, index: int) -> tuple[float, float]:
    """Vertex of the parabola through a local maximum and its two neighbours."""
    if index == 0 or index == signal.size - 1:
        return time_s[index], signal[index]
    t0, t1, t2 = time_s[index - 1:index + 2]
    y0, y1, y2 = signal[index - 1:index + 2]

    # A flat top or the corner of a clipped half sine is taken as sampled,
    # because a parabola through a corner overshoots it.
    if not (y1 > y0 and y1 > y2):
        return t1, y1
    slope_left = (y1 - y0) / (t1 - t0)
    slope_right = (y2 - y1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)
    if curvature >= 0:
        return t1, y1
    vertex_s = (t0 + t1) / 2 - slope_left / (2 * curvature)
    value = y1 + slope_left * (vertex_s - t1) + curvature * (vertex_s - t0) * (vertex_s - t1)
    return vertex_s, value


def cycles(time_s, signal, level: float = 0.0, hysteresis: float = 0.0) -> Cycles:
    """Peak and trough of every period between rising crossings."""
    time_s, signal = _checked(time_s, signal)
    indices, crossings = _rising(time_s, signal, level, hysteresis)
    count = max(crossings.size - 1, 0)
    peak_time_s, peak = np.empty(count), np.empty(count)
    trough_time_s, trough = np.empty(count), np.empty(count)

    # Cycle k holds samples indices[k] + 1 to indices[k + 1]. A parabola
    # through the top three samples recovers a peak that falls between steps.
    for cycle in range(count):
        first, last = indices[cycle] + 1, indices[cycle + 1] + 1
        top = first + int(np.argmax(signal[first:last]))
        bottom = first + int(np.argmin(signal[first:last]))
        peak_time_s[cycle], peak[cycle] = _extremum(time_s, signal, top)
        trough_time_s[cycle], low = _extremum(time_s, -signal, bottom)
        trough[cycle] = -low

    return Cycles(start_s=crossings[:-1], stop_s=crossings[1:], peak_time_s=peak_time_s,
                  peak=peak, trough_time_s=trough_time_s, trough=trough)


def envelope(time_s, signal, level: float = 0.0,
             hysteresis: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """Half peak-to-peak amplitude against time, one point per cycle."""
    result = cycles(time_s, signal, level, hysteresis)
    return result.time_s, result.amplitude


# ----------------------------------------------------------------------------
# Wake-up time
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class WakeUp:
    t90_s:             float
    final_amplitude_v: float
    ripple:            float


def wake_up(time_s, differential_v, release_s: float, settled_start_s: float,
            settled_stop_s: float, minimum_amplitude_v: float,
            ripple_limit: float = RIPPLE_LIMIT,
            threshold_fraction: float = THRESHOLD_FRACTION) -> WakeUp:
    """Time from release until the envelope reaches and keeps 90% of its final value.

    The settled window is given from release. The final amplitude is the mean
    envelope in that window, whose peak-to-peak ripple must stay within
    ripple_limit of the mean and whose mean must reach minimum_amplitude_v.
    """
    time_s, differential_v = _checked(time_s, differential_v)
    if not time_s[0] <= release_s < time_s[-1]:
        raise MeasurementError(f"release at {release_s:.4g} s is outside the record")
    if not 0 < settled_start_s < settled_stop_s:
        raise MeasurementError("settled window must start after release and before its stop")
    _check_window(time_s, release_s + settled_start_s, release_s + settled_stop_s)

    # final amplitude
    cycle_s, amplitude_v = envelope(time_s, differential_v)
    settled = (cycle_s >= release_s + settled_start_s) & (cycle_s <= release_s + settled_stop_s)
    if np.count_nonzero(settled) < MINIMUM_PERIODS:
        raise MeasurementError(
            f"{np.count_nonzero(settled)} cycles in the settled window, fewer than "
            f"{MINIMUM_PERIODS}, so the oscillator is not running")
    final_v = float(np.mean(amplitude_v[settled]))
    ripple = float(np.ptp(amplitude_v[settled]) / final_v)

    # A dead oscillator still shows a flat noise envelope that passes the 90%
    # test early, so the settled window must also hold a real amplitude.
    faults = []
    if ripple > ripple_limit:
        faults.append(f"envelope varies by {100 * ripple:.1f}% of its mean, "
                      f"more than {100 * ripple_limit:.1f}%")
    if final_v < minimum_amplitude_v:
        faults.append(f"final amplitude {final_v:.4g} V is below {minimum_amplitude_v:.4g} V")
    if faults:
        raise MeasurementError("settled window fails: " + "; ".join(faults))

    # last cycle below the threshold
    threshold_v = threshold_fraction * final_v
    inside = (cycle_s >= release_s) & (cycle_s <= release_s + settled_stop_s)
    cycle_s, amplitude_v = cycle_s[inside], amplitude_v[inside]
    below = np.flatnonzero(amplitude_v < threshold_v)
    if below.size == 0:
        return WakeUp(max(float(cycle_s[0] - release_s), 0.0), final_v, ripple)
    last = int(below[-1])
    if last == amplitude_v.size - 1:
        raise MeasurementError("envelope is below its threshold at the end of the settled window")

    # Interpolate only between adjacent cycles. Across a gap with no crossings
    # (an offset larger than the swing) the first cycle above the threshold is
    # taken, which errs late. The same holds for a gap right after release.
    period_s = float(np.median(np.diff(cycle_s[settled[inside]])))
    before_s, after_s = cycle_s[last], cycle_s[last + 1]
    if after_s - before_s <= 1.5 * period_s:
        share = (threshold_v - amplitude_v[last]) / (amplitude_v[last + 1] - amplitude_v[last])
        reached_s = before_s + share * (after_s - before_s)
    else:
        reached_s = after_s
    return WakeUp(max(float(reached_s - release_s), 0.0), final_v, ripple)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def period_average(time_s, signal, period_s: float) -> tuple[np.ndarray, np.ndarray]:
    """Mean over the period that ends at each sample, from one period on."""
    time_s, signal = _checked(time_s, signal)
    if not period_s > 0:
        raise MeasurementError("the averaging period must be positive")
    if time_s[-1] - time_s[0] < period_s:
        raise MeasurementError("the record is shorter than one averaging period")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time_s) * (signal[1:] + signal[:-1]) / 2)))
    kept = time_s - period_s >= time_s[0]
    earlier = np.interp(time_s[kept] - period_s, time_s, integral)
    return time_s[kept], (integral[kept] - earlier) / period_s


def settling_time_s(time_s, signal, start_s: float, settled_start_s: float,
                    settled_stop_s: float, fraction: float = 0.02) -> float:
    """Time from start until the signal stays within fraction of its settled mean.

    The settled mean is taken between settled_start_s and settled_stop_s,
    both absolute times. A signal that leaves its band inside that window
    has not settled, and a mean of 0 V gives no band.
    """
    time_s, signal = _checked(time_s, signal)
    _check_window(time_s, settled_start_s, settled_stop_s)
    if not time_s[0] <= start_s < settled_start_s:
        raise MeasurementError("the start must lie in the record, before the settled window")
    settled = (time_s >= settled_start_s) & (time_s <= settled_stop_s)
    final = float(np.mean(signal[settled]))
    if final == 0:
        raise MeasurementError("the signal settles at 0 V, so a fraction of it is no band")

    inside = (time_s >= start_s) & (time_s <= settled_stop_s)
    time_s, signal = time_s[inside], signal[inside]
    outside = np.flatnonzero(np.abs(signal - final) > fraction * abs(final))
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if time_s[last] >= settled_start_s:
        raise MeasurementError("the signal leaves its band inside the settled window")
    return float(time_s[last + 1] - start_s)


# ----------------------------------------------------------------------------
# State at an instant
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class StateBound:
    """How far a node may stray from its expected value, which is a column or a voltage."""

    name:        str
    column:      str
    expected:    str | float
    tolerance_v: float


def _column(waveforms: Mapping[str, np.ndarray], name: str) -> np.ndarray:
    try:
        return waveforms[name]
    except KeyError:
        raise MeasurementError(f"no column {name!r}") from None


def value_at(time_s, signal, at_s: float) -> float:
    """Signal interpolated at one instant inside the record."""
    time_s, signal = _checked(time_s, signal)
    if not time_s[0] <= at_s <= time_s[-1]:
        raise MeasurementError(
            f"instant {at_s:.4g} s is outside the record {time_s[0]:.4g} to {time_s[-1]:.4g} s")
    return float(np.interp(at_s, time_s, signal))


def state_deviations(waveforms: Mapping[str, np.ndarray], at_s: float,
                     bounds: Sequence[StateBound]) -> dict[str, float]:
    """Each node's offset from its expected value at at_s, checked against its bound.

    Every node is read before any miss is raised, so the error names all of them.
    """
    if not bounds:
        raise MeasurementError("no nodes to check")
    time_s = _column(waveforms, "time")
    deviations, misses = {}, []
    for bound in bounds:
        if not bound.tolerance_v > 0:
            raise MeasurementError(f"{bound.name}: tolerance must be positive")
        value_v = value_at(time_s, _column(waveforms, bound.column), at_s)
        if isinstance(bound.expected, str):
            expected_v = value_at(time_s, _column(waveforms, bound.expected), at_s)
            against = bound.expected
        else:
            expected_v = float(bound.expected)
            against = f"{expected_v:.4g} V"
        deviation_v = value_v - expected_v
        deviations[bound.name] = deviation_v
        if abs(deviation_v) > bound.tolerance_v:
            misses.append(f"{bound.name} is {1e3 * deviation_v:+.2f} mV from {against}, "
                          f"outside +/-{1e3 * bound.tolerance_v:.2f} mV")
    if misses:
        raise MeasurementError(f"state at {at_s:.4g} s: " + "; ".join(misses))
    return deviations


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------
def _items(values) -> list[tuple[object, float]]:
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise MeasurementError("no values to choose from")
    numbers = []
    for key, value in items:
        try:
            number = math.nan if isinstance(value, (str, bytes, bool)) else float(value)
        except (TypeError, ValueError):
            number = math.nan
        if not math.isfinite(number):
            raise MeasurementError(f"value {value!r} at {key!r} is not a finite number")
        numbers.append((int(key) if isinstance(key, np.integer) else key, number))
    return numbers


def lowest(values) -> tuple[object, float]:
    """Key (or index) and value of the lowest entry."""
    return min(_items(values), key=lambda item: item[1])


def highest(values) -> tuple[object, float]:
    """Key (or index) and value of the highest entry."""
    return max(_items(values), key=lambda item: item[1])


def tuning_overlaps_mhz(band_edges_hz: Sequence[Sequence[float]]) -> np.ndarray:
    """Overlap of each pair of adjacent codes, negative for a gap.

    Entry k of band_edges_hz holds code k's frequency at the two tuning ends,
    in either order. A higher code adds capacitance and runs lower, so the
    overlap of codes k and k + 1 is the top of k + 1 less the bottom of k.
    """
    edges = np.asarray(band_edges_hz, dtype=float)
    if edges.ndim != 2 or edges.shape[1] != 2 or edges.shape[0] < 2:
        raise MeasurementError(f"need two tuning ends for at least two codes, not {edges.shape}")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("NaN or infinite band edge")
    bottom, top = edges.min(axis=1), edges.max(axis=1)
    centre = (bottom + top) / 2
    rising = np.flatnonzero(np.diff(centre) >= 0)
    if rising.size:
        code = int(rising[0])
        raise MeasurementError(f"code {code + 1} does not run below code {code}")
    return (top[1:] - bottom[:-1]) / 1e6


def least_overlap_mhz(band_edges_hz: Sequence[Sequence[float]]) -> tuple[int, float]:
    """Lower code of the adjacent pair with the least overlap, and that overlap."""
    code, overlap = lowest(tuning_overlaps_mhz(band_edges_hz))
    return int(code), float(overlap)
