# ============================================================================
# test_bench_scripts.py   bench scripts load, and read a synthetic record
# ============================================================================
# A bench whose figures no row reads is not run by the sign-off, so a broken
# import in its script would go unseen there. Each script is loaded here.
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from skavco.measure import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SCRIPTS = sorted(BENCHES.glob("*.py"))


def load(path: Path):
    sys.path.insert(0, str(BENCHES))
    try:
        spec = importlib.util.spec_from_file_location(f"bench_{path.stem}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    finally:
        sys.path.remove(str(BENCHES))


def test_every_bench_has_a_script():
    assert {p.stem for p in SCRIPTS} >= {"func", "report", "stress", "tune", "wake"}


@pytest.mark.parametrize("path", SCRIPTS, ids=[p.stem for p in SCRIPTS])
def test_script_loads(path):
    assert callable(load(path).main)


def write_tank(path: Path, frequency_hz: float, amplitude_v: float, stop_s: float = 40e-9):
    """wrdata record of the two tank nodes, single time scale with names."""
    time_s = np.arange(0, stop_s, 2e-12)
    half = amplitude_v / 2 * np.sin(2 * np.pi * frequency_hz * time_s)
    rows = np.column_stack([time_s, 0.28 + half, 0.28 - half])
    header = "time v(xdut.tankp) v(xdut.tankn)"
    np.savetxt(path, rows, header=header, comments="")


def test_tank_only_record_frequency(tmp_path):
    tune = load(BENCHES / "tune.py")
    path = tmp_path / "tank.dat"
    write_tank(path, 2.4e9, 0.6)
    assert tune.oscillation_hz(path) == pytest.approx(2.4e9, rel=1e-4)


def test_tank_only_record_dead_tank_fails(tmp_path):
    tune = load(BENCHES / "tune.py")
    path = tmp_path / "tank.dat"
    write_tank(path, 2.4e9, 0.01)
    with pytest.raises(MeasurementError, match="not oscillating"):
        tune.oscillation_hz(path)


@pytest.mark.parametrize("high_hz, low_hz", [(2.4010e9, 2.3990e9), (2.3990e9, 2.4010e9)])
def test_report_step_slope_sign(tmp_path, high_hz, low_hz):
    report = load(BENCHES / "report.py")
    write_tank(tmp_path / "report_rail_high.dat", high_hz, 0.6)
    write_tank(tmp_path / "report_rail_low.dat", low_hz, 0.6)
    slope = report.step_slope_mhz(tmp_path, "rail", 0.1)
    assert slope == pytest.approx((high_hz - low_hz) / 0.1 / 1e6, rel=0.02)


def test_report_step_slope_missing_run_fails(tmp_path):
    report = load(BENCHES / "report.py")
    write_tank(tmp_path / "report_current_high.dat", 2.4e9, 0.6)
    with pytest.raises((MeasurementError, OSError)):
        report.step_slope_mhz(tmp_path, "current", 8.0)


def test_tuning_gain_ratio_known_curve():
    tune = load(BENCHES / "tune.py")
    tunings = np.array([0.2, 0.3, 0.4, 0.5])
    rising = 2.4e9 + np.cumsum([0.0, 10e6, 5e6, 2e6])
    gains = tune.tuning_gains(tunings, rising)
    assert gains == pytest.approx([100e6, 50e6, 20e6])
    assert gains.max() / gains.min() == pytest.approx(5.0)


def test_tuning_gain_falling_curve_counts_positive():
    tune = load(BENCHES / "tune.py")
    tunings = np.array([0.2, 0.3, 0.4])
    falling = np.array([2.5e9, 2.49e9, 2.488e9])
    gains = tune.tuning_gains(tunings, falling)
    assert gains == pytest.approx([100e6, 20e6])


def test_tuning_gain_reversal_reads_negative():
    tune = load(BENCHES / "tune.py")
    gains = tune.tuning_gains(np.array([0.2, 0.3, 0.4]), np.array([2.40e9, 2.41e9, 2.409e9]))
    assert gains.min() < 0


@pytest.mark.parametrize("tunings, frequencies", [
    ([0.2], [2.4e9]),
    ([0.2, 0.3], [2.4e9, float("nan")]),
    ([0.3, 0.2], [2.4e9, 2.41e9]),
    ([0.2, 0.3], [2.4e9, 2.4e9]),
])
def test_tuning_gain_refuses_bad_points(tunings, frequencies):
    tune = load(BENCHES / "tune.py")
    with pytest.raises(MeasurementError):
        tune.tuning_gains(np.array(tunings), np.array(frequencies))
