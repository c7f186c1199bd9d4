# ============================================================================
# test_measure.py         waveform measurements on synthetic signals
# ============================================================================
import math
import subprocess

import numpy as np
import pytest

from skavco import measure
from skavco.measure import MeasurementError

CARRIER_HZ = 2.4e9
PERIOD_S   = 1 / CARRIER_HZ
STEP_S     = 5e-12
VDDC_V     = 0.28


def sine(time_s, amplitude_v, frequency_hz=CARRIER_HZ, phase=0.0):
    return amplitude_v * np.sin(2 * np.pi * frequency_hz * time_s + phase)


def logistic_growth(time_s, release_s, final_v, start_v, growth_s):
    elapsed_s = np.clip(time_s - release_s, 0, None)
    amplitude_v = final_v / (1 + (final_v / start_v - 1) * np.exp(-elapsed_s / growth_s))
    return np.where(time_s < release_s, 0.0, amplitude_v)


def narrowband_noise(time_s, rms_v, seed):
    """Carrier with a slowly wandering amplitude and phase, like tank-filtered noise."""
    generator = np.random.default_rng(seed)
    knots_s = np.arange(time_s[0], time_s[-1] + 10e-9, 10e-9)
    amplitude_v = np.interp(time_s, knots_s, np.abs(generator.normal(0, 1, knots_s.size)))
    phase = np.interp(time_s, knots_s, generator.uniform(0, 2 * np.pi, knots_s.size))
    scale = rms_v * math.sqrt(2) / math.sqrt(np.mean(amplitude_v ** 2))
    return scale * amplitude_v * np.sin(2 * np.pi * CARRIER_HZ * time_s + phase)


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------
GOOD_FILE = (
    " time              v(tankp)          v(tankn)          \n"
    " 0.0000000000e+00  2.8000000000e-01  2.8000000000e-01  \n"
    " 1.0000000000e-12  2.8050000000e-01  2.7950000000e-01  \n"
    " 2.0000000000e-12  2.8100000000e-01  2.7900000000e-01  \n"
)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reader_returns_columns_by_name(tmp_path):
    waves = measure.read_wrdata(write(tmp_path, GOOD_FILE), columns=["v(tankp)", "V(TANKN)"])
    assert list(waves) == ["time", "v(tankp)", "v(tankn)"]
    assert waves["time"][2] == pytest.approx(2e-12)
    assert waves["V(TankP)"][1] == pytest.approx(0.2805)
    assert measure.differential(waves, "v(tankp)", "v(tankn)") == pytest.approx([0, 1e-3, 2e-3])


def test_reader_missing_column(tmp_path):
    path = write(tmp_path, GOOD_FILE)
    with pytest.raises(MeasurementError, match="v\\(gatep\\)"):
        measure.read_wrdata(path, columns=["v(tankp)", "v(gatep)"])
    with pytest.raises(MeasurementError, match="no column"):
        measure.read_wrdata(path)["v(gatep)"]


@pytest.mark.parametrize("name, text, message", [
    ("empty",         "",                                              "empty"),
    ("blank",         "\n  \n",                                        "empty"),
    ("header only",   GOOD_FILE.splitlines(True)[0],                   "fewer than two"),
    ("text value",    GOOD_FILE + " 3e-12  0.28  oops\n",              "not a number"),
    ("nan",           GOOD_FILE + " 3e-12  nan  0.28\n",               "NaN"),
    ("infinite",      GOOD_FILE + " 3e-12  0.28  inf\n",               "NaN or infinite"),
    ("short row",     GOOD_FILE + " 3e-12  0.28\n",                    "2 values"),
    ("cut number",    GOOD_FILE + " 3e-12  0.28  2.8e-\n",             "not a number"),
    ("backwards",     GOOD_FILE + " 1.5e-12  0.28  0.28\n",            "time does not increase"),
    ("repeated time", GOOD_FILE + " 2e-12  0.28  0.28\n",              "time does not increase"),
    ("long row",      GOOD_FILE + " 3e-12  0.28  0.28  0.1\n",         "4 values"),
    ("short header",  GOOD_FILE.replace("v(tankn)", "", 1),            "3 values"),
    ("no time",       GOOD_FILE.replace("time", "v(in)", 1),           "not 'time'"),
    ("no singlescale", " time  v(a)  time  v(b)\n 0 1 0 1\n 1 1 1 1\n", "repeated"),
])
def test_reader_rejects_bad_file(tmp_path, name, text, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(write(tmp_path, text))


def test_reader_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_reader_reports_line_number(tmp_path):
    with pytest.raises(MeasurementError, match=":3:"):
        measure.read_wrdata(write(tmp_path, GOOD_FILE.replace("2.7950000000e-01", "nan")))


NGSPICE_DECK = """wrdata format check
vsource a 0 sin(0 0.5 2.4e9 0 0 90)
.control
set wr_singlescale
set wr_vecnames
tran 2p 5n 0 2p
wrdata wave.txt v(a) i(vsource)
.endc
.end
"""


def test_reader_on_ngspice_output(tmp_path):
    (tmp_path / "deck.sp").write_text(NGSPICE_DECK)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    waves = measure.read_wrdata(tmp_path / "wave.txt", columns=["v(a)", "i(vsource)"])
    assert measure.frequency_hz(waves["time"], waves["v(a)"], 0.1e-9, 4.9e-9) == pytest.approx(
        CARRIER_HZ, rel=1e-4)
    assert measure.cycles(waves["time"], waves["v(a)"]).amplitude == pytest.approx(0.5, rel=1e-3)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_rising_and_falling_crossing_times():
    time_s = np.arange(0, 5 * PERIOD_S, STEP_S)
    signal = sine(time_s, 0.5, phase=-np.pi / 4)
    rising = measure.rising_crossings(time_s, signal)
    falling = measure.falling_crossings(time_s, signal)
    assert rising == pytest.approx(PERIOD_S / 8 + PERIOD_S * np.arange(5), abs=1e-13)
    assert falling == pytest.approx(5 * PERIOD_S / 8 + PERIOD_S * np.arange(5), abs=1e-13)


def test_crossing_through_level():
    time_s = np.arange(0, 3 * PERIOD_S, STEP_S)
    rising = measure.rising_crossings(time_s, sine(time_s, 1.0), level=0.5)
    assert rising == pytest.approx(PERIOD_S / 12 + PERIOD_S * np.arange(3), abs=2e-13)


def test_hysteresis_ignores_noise_on_a_slow_edge():
    time_s = np.linspace(0, 10e-9, 2001)
    ramp = 0.2 * (time_s / 10e-9 - 0.5) + 1e-3 * np.sin(2 * np.pi * 20e9 * time_s)
    assert measure.rising_crossings(time_s, ramp).size > 1
    crossing = measure.rising_crossings(time_s, ramp, hysteresis=0.01)
    assert crossing.size == 1
    assert crossing[0] == pytest.approx(5e-9, abs=0.1e-9)


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------
def test_frequency_of_a_sine():
    time_s = np.arange(0, 20e-9, STEP_S)
    signal = sine(time_s, 0.8, phase=1.0)
    assert measure.frequency_hz(time_s, signal, 2e-9, 18e-9) == pytest.approx(CARRIER_HZ, rel=1e-6)


def test_frequency_only_inside_window():
    time_s = np.arange(0, 20e-9, STEP_S)
    phase = 2 * np.pi * np.where(time_s < 10e-9, 2.0e9 * time_s, 2.0e9 * 10e-9 + 2.5e9 * (time_s - 10e-9))
    signal = np.sin(phase)
    assert measure.frequency_hz(time_s, signal, 1e-9, 9e-9) == pytest.approx(2.0e9, rel=1e-5)
    assert measure.frequency_hz(time_s, signal, 11e-9, 19e-9) == pytest.approx(2.5e9, rel=1e-5)


def test_frequency_needs_whole_periods():
    time_s = np.arange(0, 20e-9, STEP_S)
    signal = sine(time_s, 0.8)
    with pytest.raises(MeasurementError, match="fewer than 3"):
        measure.frequency_hz(time_s, signal, 1e-9, 1e-9 + 2.5 * PERIOD_S)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.frequency_hz(time_s, signal, 10e-9, 25e-9)
    with pytest.raises(MeasurementError, match="fewer than 3"):
        measure.frequency_hz(time_s, np.full_like(time_s, 0.3), 1e-9, 19e-9)


def test_settled_frequency_of_the_last_window():
    time_s = np.arange(0, 40e-9, STEP_S)
    phase = 2 * np.pi * np.where(time_s < 20e-9, 2.0e9 * time_s,
                                 2.0e9 * 20e-9 + 2.4e9 * (time_s - 20e-9))
    frequency = measure.settled_frequency_hz(time_s, 0.5 * np.sin(phase), 15e-9, 0.1, 0.002, 0.05)
    assert frequency == pytest.approx(2.4e9, rel=1e-5)


def test_settled_frequency_fails_on_drift_swing_or_length():
    time_s = np.arange(0, 40e-9, STEP_S)
    # 1e15 Hz/s moves the halves of a 15 ns window 0.31% apart
    chirp = 0.5 * np.sin(2 * np.pi * (2.4e9 * time_s + 0.5 * 1e15 * time_s ** 2))
    with pytest.raises(MeasurementError, match="moves 0.3"):
        measure.settled_frequency_hz(time_s, chirp, 15e-9, 0.1, 0.002)
    assert measure.settled_frequency_hz(time_s, chirp, 15e-9, 0.1, 0.004) == pytest.approx(
        2.4e9 + 1e15 * 32.5e-9, rel=1e-4)
    with pytest.raises(MeasurementError, match="not oscillating"):
        measure.settled_frequency_hz(time_s, sine(time_s, 0.09), 15e-9, 0.1, 0.002)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.settled_frequency_hz(time_s, sine(time_s, 0.5), 50e-9, 0.1, 0.002)


def test_bad_samples_raise():
    time_s = np.arange(0, 5e-9, STEP_S)
    signal = sine(time_s, 0.8)
    with pytest.raises(MeasurementError, match="one length"):
        measure.frequency_hz(time_s, signal[:-1], 0, 4e-9)
    signal[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.frequency_hz(time_s, signal, 0, 4e-9)
    with pytest.raises(MeasurementError, match="does not increase"):
        measure.rising_crossings(time_s[::-1], sine(time_s, 0.8))


# ----------------------------------------------------------------------------
# Cycle amplitude and envelope
# ----------------------------------------------------------------------------
def class_d_nodes(time_s):
    """Drains of an ideal class-D pair, half sines to pi times the rail."""
    carrier = sine(time_s, math.pi * VDDC_V)
    return np.clip(carrier, 0, None), np.clip(-carrier, 0, None)


def test_class_d_single_ended_and_differential_amplitude():
    time_s = np.arange(0, 10e-9, STEP_S)
    tankp, tankn = class_d_nodes(time_s)

    single = measure.cycles(time_s, tankp, level=0.1)
    assert single.peak == pytest.approx(math.pi * VDDC_V, rel=1e-3)
    assert single.trough == pytest.approx(0, abs=1e-9)
    assert single.amplitude == pytest.approx(math.pi * VDDC_V / 2, rel=1e-3)

    both = measure.cycles(time_s, tankp - tankn)
    assert both.amplitude == pytest.approx(math.pi * VDDC_V, rel=1e-3)
    assert both.peak == pytest.approx(math.pi * VDDC_V, rel=1e-3)
    assert both.trough == pytest.approx(-math.pi * VDDC_V, rel=1e-3)


def test_cycle_peak_between_coarse_steps():
    steps_s = np.random.default_rng(7).uniform(0.5, 1.5, 240) * PERIOD_S / 10
    time_s = np.cumsum(steps_s)
    result = measure.cycles(time_s, sine(time_s, 0.9))
    assert result.amplitude == pytest.approx(0.9, rel=0.01)


def test_cycle_bounds_are_rising_crossings():
    time_s = np.arange(0, 4 * PERIOD_S + 1e-11, STEP_S)
    result = measure.cycles(time_s, sine(time_s, 0.5, phase=-np.pi / 2))
    assert result.start_s == pytest.approx(PERIOD_S / 4 + PERIOD_S * np.arange(3), abs=1e-13)
    assert result.peak_time_s == pytest.approx(PERIOD_S / 2 + PERIOD_S * np.arange(3), abs=1e-13)


def test_envelope_follows_a_linear_ramp():
    time_s = np.arange(0, 20e-9, STEP_S)
    signal = (time_s / 10e-9) * sine(time_s, 1.0)
    cycle_s, amplitude_v = measure.envelope(time_s, signal)
    assert cycle_s.size == 46
    late = cycle_s > 5e-9
    assert amplitude_v[late] == pytest.approx(cycle_s[late] / 10e-9, rel=1e-3)


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------
def test_duty_cycle_of_a_pulse_and_its_inverse():
    time_s = np.arange(0, 20e-9, 1e-12)
    phase = (time_s / 1e-9) % 1
    pulse = np.interp(phase, [0, 0.02, 0.3, 0.32, 1], [0, 1.2, 1.2, 0, 0])
    assert measure.duty_cycle(time_s, pulse, 1e-9, 19e-9, level=0.6) == pytest.approx(0.30, abs=1e-3)
    assert measure.duty_cycle(time_s, 1.2 - pulse, 1e-9, 19e-9, level=0.6) == pytest.approx(0.70, abs=1e-3)


def test_duty_cycle_of_a_class_d_node():
    time_s = np.arange(0, 10e-9, STEP_S)
    tankp, _ = class_d_nodes(time_s)
    duty = measure.duty_cycle(time_s, tankp, 1e-9, 9e-9, level=math.pi * VDDC_V / 2)
    assert duty == pytest.approx(1 / 3, abs=1e-3)


# ----------------------------------------------------------------------------
# Wake-up time
# ----------------------------------------------------------------------------
RELEASE_S = 20e-9


def wake_record(amplitude_v, seed=3):
    time_s = np.arange(0, RELEASE_S + 620e-9, STEP_S)
    noise_v = narrowband_noise(time_s, 1e-5, seed)
    return time_s, sine(time_s, amplitude_v(time_s), phase=0.4) + noise_v


def wake(time_s, signal, **options):
    settings = dict(release_s=RELEASE_S, settled_start_s=450e-9, settled_stop_s=600e-9,
                    minimum_amplitude_v=0.5)
    settings.update(options)
    return measure.wake_up(time_s, signal, **settings)


def test_t90_of_exponential_growth():
    growth_s = 20e-9
    time_s, signal = wake_record(lambda t: logistic_growth(t, RELEASE_S, 0.9, 1e-3, growth_s))
    expected_s = growth_s * math.log(9 * (0.9 / 1e-3 - 1))
    result = wake(time_s, signal)
    assert result.t90_s == pytest.approx(expected_s, abs=PERIOD_S)
    assert result.final_amplitude_v == pytest.approx(0.9, rel=1e-3)


def test_t90_waits_for_the_last_dip():
    envelope_v = lambda t: np.interp(t - RELEASE_S, [0, 100e-9, 150e-9, 250e-9], [0, 1.0, 0.7, 0.9])
    time_s, signal = wake_record(envelope_v)
    assert wake(time_s, signal).t90_s == pytest.approx(205e-9, abs=PERIOD_S)


def offset_then_oscillation(offset_start_s):
    """A 1 mV carrier, then an offset with no zero crossing, then full swing 100 ns after release."""
    time_s, small_v = wake_record(lambda t: np.where(t < RELEASE_S, 0.0, 1e-3))
    offset = (time_s >= RELEASE_S + offset_start_s) & (time_s < RELEASE_S + 100e-9)
    running = time_s >= RELEASE_S + 100e-9
    return time_s, np.where(running, sine(time_s, 0.9), np.where(offset, 0.3, small_v))


@pytest.mark.parametrize("offset_start_s", [0.0, 10e-9])
def test_t90_across_a_stretch_without_crossings(offset_start_s):
    time_s, signal = offset_then_oscillation(offset_start_s)
    assert wake(time_s, signal).t90_s == pytest.approx(100e-9, abs=PERIOD_S)


def test_t90_with_no_cycle_before_the_carrier():
    time_s = np.arange(0, RELEASE_S + 620e-9, STEP_S)
    start_s = RELEASE_S + 100e-9
    signal = np.where(time_s < start_s, 0.0, sine(time_s - start_s, 0.9))
    t90_s = wake(time_s, signal).t90_s
    assert 100e-9 <= t90_s <= 100e-9 + 2 * PERIOD_S


def dead_oscillator(time_s):
    elapsed_s = np.clip(time_s - RELEASE_S, 0, None)
    kick_v = np.where(time_s < RELEASE_S, 0.0, 1e-3 * np.exp(-elapsed_s / 5e-9))
    return sine(time_s, kick_v) + narrowband_noise(time_s, 1e-4, seed=11)


def test_t90_fails_on_a_dead_oscillator():
    time_s = np.arange(0, RELEASE_S + 620e-9, STEP_S)
    with pytest.raises(MeasurementError, match="below 0.5 V"):
        wake(time_s, dead_oscillator(time_s))


def test_t90_fails_on_a_flat_noise_floor():
    time_s = np.arange(0, RELEASE_S + 620e-9, STEP_S)
    elapsed_s = np.clip(time_s - RELEASE_S, 0, None)
    floor_v = 1e-4 + 0.9e-3 * np.exp(-elapsed_s / 5e-9)
    signal = sine(time_s, np.where(time_s < RELEASE_S, 0.0, floor_v))
    with pytest.raises(MeasurementError, match="below 0.5 V"):
        wake(time_s, signal)

    # Without the amplitude floor the same record would pass within tens of ns.
    unchecked = wake(time_s, signal, minimum_amplitude_v=0.0)
    assert unchecked.t90_s < 50e-9


def test_t90_fails_while_still_growing():
    time_s, signal = wake_record(lambda t: logistic_growth(t, RELEASE_S, 0.9, 1e-3, 60e-9))
    with pytest.raises(MeasurementError, match="varies by"):
        wake(time_s, signal)


def test_t90_fails_on_a_short_record():
    time_s, signal = wake_record(lambda t: logistic_growth(t, RELEASE_S, 0.9, 1e-3, 20e-9))
    short = time_s < RELEASE_S + 550e-9
    with pytest.raises(MeasurementError, match="outside the record"):
        wake(time_s[short], signal[short])
    with pytest.raises(MeasurementError, match="release"):
        wake(time_s, signal, release_s=-1e-9)


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, lowest, highest", [
    ([2.4, 2.3], (1, 2.3), (0, 2.4)),
    ([2.3, 2.4], (0, 2.3), (1, 2.4)),
    ({"slow": -0.5, "fast": 1.5}, ("slow", -0.5), ("fast", 1.5)),
    ({"fast": 1.5, "slow": -0.5}, ("slow", -0.5), ("fast", 1.5)),
])
def test_lowest_and_highest_in_both_orders(values, lowest, highest):
    assert measure.lowest(values) == lowest
    assert measure.highest(values) == highest


@pytest.mark.parametrize("values", [[], [2.4, float("nan")], [None, 2.3], {"tt": "2.4 GHz"}])
def test_worst_of_bad_values_raises(values):
    with pytest.raises(MeasurementError):
        measure.lowest(values)


def test_overlap_and_gap_signs():
    edges_hz = [(2.50e9, 2.55e9), (2.47e9, 2.52e9), (2.40e9, 2.46e9)]
    assert measure.tuning_overlaps_mhz(edges_hz) == pytest.approx([20, -10])
    flipped_hz = [(high, low) for low, high in edges_hz]
    assert measure.tuning_overlaps_mhz(flipped_hz) == pytest.approx([20, -10])


@pytest.mark.parametrize("edges_hz, expected", [
    ([(2.50e9, 2.55e9), (2.47e9, 2.505e9), (2.40e9, 2.48e9)], (0, 5.0)),
    ([(2.50e9, 2.55e9), (2.47e9, 2.52e9), (2.40e9, 2.475e9)], (1, 5.0)),
])
def test_least_overlap_in_both_orders(edges_hz, expected):
    code, overlap_mhz = measure.least_overlap_mhz(edges_hz)
    assert code == expected[0]
    assert overlap_mhz == pytest.approx(expected[1])


def test_overlap_rejects_a_code_running_higher():
    edges_hz = [(2.40e9, 2.46e9), (2.47e9, 2.52e9), (2.50e9, 2.55e9)]
    with pytest.raises(MeasurementError, match="code 1 does not run below code 0"):
        measure.tuning_overlaps_mhz(edges_hz)
    with pytest.raises(MeasurementError):
        measure.tuning_overlaps_mhz([(2.4e9, 2.5e9)])


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def test_settling_time_of_exponential():
    time_s = np.linspace(0, 600e-9, 60001)
    tau_s = 20e-9
    rising = 0.5 * (1 - np.exp(-np.clip(time_s - 10e-9, 0, None) / tau_s))
    falling = 0.5 + 0.5 * np.exp(-np.clip(time_s - 10e-9, 0, None) / tau_s)
    expected_s = tau_s * math.log(50)
    for signal in (rising, falling):
        settled_s = measure.settling_time_s(time_s, signal, 10e-9, 400e-9, 600e-9, 0.02)
        assert settled_s == pytest.approx(expected_s, abs=0.05e-9)


def test_settling_time_is_the_last_exit_from_the_band():
    time_s = np.linspace(0, 600e-9, 6001)
    signal = np.ones_like(time_s)
    signal[time_s < 50e-9] = 0.0
    signal[(time_s > 100e-9) & (time_s < 150e-9)] = 0.5
    assert measure.settling_time_s(time_s, signal, 0.0, 400e-9, 600e-9) == \
        pytest.approx(150e-9, abs=0.2e-9)


def test_settling_fails_inside_window_or_at_zero():
    time_s = np.linspace(0, 600e-9, 6001)
    moving = np.where(time_s > 500e-9, 2.0, 1.0)
    with pytest.raises(MeasurementError, match="inside the settled window"):
        measure.settling_time_s(time_s, moving, 0.0, 400e-9, 600e-9)
    with pytest.raises(MeasurementError, match="0 V"):
        measure.settling_time_s(time_s, np.zeros_like(time_s), 0.0, 400e-9, 600e-9)
    with pytest.raises(MeasurementError):
        measure.settling_time_s(time_s, moving, 450e-9, 400e-9, 600e-9)


def test_period_average_removes_the_carrier():
    time_s = np.linspace(0, 20e-9, 20001)
    signal = 0.47 + 0.3 * np.sin(2 * np.pi * 2.4e9 * time_s)
    average_s, average_v = measure.period_average(time_s, signal, 1 / 2.4e9)
    assert average_s[0] == pytest.approx(1 / 2.4e9, abs=2e-12)
    assert np.max(np.abs(average_v - 0.47)) < 1e-4
    with pytest.raises(MeasurementError):
        measure.period_average(time_s, signal, 0.0)
    with pytest.raises(MeasurementError):
        measure.period_average(time_s[:10], signal[:10], 1e-9)


# ----------------------------------------------------------------------------
# State at an instant
# ----------------------------------------------------------------------------
STATE_HEADER = " time  v(bias)  v(tankp)  v(vddc)  v(ibias)  v(vdd12)\n"
STATE_BOUNDS = (
    measure.StateBound("bias",  "v(bias)",  0.0,       0.010),
    measure.StateBound("tankp", "v(tankp)", "v(vddc)", 0.001),
    measure.StateBound("ibias", "v(ibias)", "v(vdd12)", 0.050),
)


def state_file(tmp_path, bias_v=0.002, tankp_v=0.2802, ibias_v=1.075):
    """Nodes that hold still to 19 ns and then start to move."""
    rows = [(0.0,    bias_v, tankp_v, 0.28, ibias_v, 1.08),
            (19e-9,  bias_v, tankp_v, 0.28, ibias_v, 1.08),
            (21e-9,  0.3,    0.3,     0.28, 0.6,     1.08)]
    text = STATE_HEADER + "".join(" " + "  ".join(f"{value:.6e}" for value in row) + "\n"
                                  for row in rows)
    return measure.read_wrdata(write(tmp_path, text))


def test_state_deviations_are_signed_offsets(tmp_path):
    deviations = measure.state_deviations(state_file(tmp_path), 18e-9, STATE_BOUNDS)
    assert deviations["bias"] == pytest.approx(0.002, abs=1e-9)
    assert deviations["tankp"] == pytest.approx(0.0002, abs=1e-9)
    assert deviations["ibias"] == pytest.approx(-0.005, abs=1e-9)


def test_state_is_read_at_the_instant(tmp_path):
    waves = state_file(tmp_path)
    assert measure.value_at(waves["time"], waves["v(bias)"], 20e-9) == pytest.approx(0.151)
    with pytest.raises(MeasurementError, match="bias is \\+151.00 mV"):
        measure.state_deviations(waves, 20e-9, STATE_BOUNDS)


@pytest.mark.parametrize("node, values, message", [
    ("bias",  {"bias_v": 0.0105},   "bias is \\+10.50 mV from 0 V"),
    ("bias",  {"bias_v": -0.0105},  "bias is -10.50 mV from 0 V"),
    ("tankp", {"tankp_v": 0.2812},  "tankp is \\+1.20 mV from v\\(vddc\\)"),
    ("tankp", {"tankp_v": 0.2788},  "tankp is -1.20 mV from v\\(vddc\\)"),
    ("ibias", {"ibias_v": 1.135},   "ibias is \\+55.00 mV from v\\(vdd12\\)"),
    ("ibias", {"ibias_v": 1.0},     "ibias is -80.00 mV from v\\(vdd12\\)"),
])
def test_state_out_of_bounds_on_either_side(tmp_path, node, values, message):
    with pytest.raises(MeasurementError, match=message):
        measure.state_deviations(state_file(tmp_path, **values), 18e-9, STATE_BOUNDS)


def test_state_names_every_miss(tmp_path):
    waves = state_file(tmp_path, bias_v=0.5, ibias_v=0.5)
    with pytest.raises(MeasurementError, match="bias is .*; ibias is"):
        measure.state_deviations(waves, 18e-9, STATE_BOUNDS)


def test_state_fails_on_missing_or_bad_input(tmp_path):
    waves = state_file(tmp_path)
    with pytest.raises(MeasurementError, match="v\\(gatep\\)"):
        measure.state_deviations(waves, 18e-9, STATE_BOUNDS + (
            measure.StateBound("gatep", "v(gatep)", 0.0, 0.010),))
    with pytest.raises(MeasurementError, match="v\\(vss\\)"):
        measure.state_deviations(waves, 18e-9, (
            measure.StateBound("bias", "v(bias)", "v(vss)", 0.010),))
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.state_deviations(waves, 25e-9, STATE_BOUNDS)
    with pytest.raises(MeasurementError, match="tolerance"):
        measure.state_deviations(waves, 18e-9, (measure.StateBound("bias", "v(bias)", 0.0, 0.0),))
    with pytest.raises(MeasurementError, match="no nodes"):
        measure.state_deviations(waves, 18e-9, ())
    with pytest.raises(MeasurementError, match="no column"):
        measure.state_deviations({"v(bias)": np.zeros(3)}, 18e-9, STATE_BOUNDS[:1])
    garbled = {name: np.array(column) for name, column in waves.items()}
    garbled["v(bias)"][1] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.state_deviations(garbled, 18e-9, STATE_BOUNDS)
