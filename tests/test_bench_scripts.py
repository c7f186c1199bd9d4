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


def write_drive(path: Path, frequency_hz: float, divider_toggles: bool = True):
    """bufdrive record: tank, clocks at 0.45 duty, and dividers at half rate."""
    time_s = np.arange(30e-9, 40e-9, 1e-12)
    phase = (frequency_hz * time_s) % 1
    half = 0.25 * np.sin(2 * np.pi * frequency_hz * time_s)
    clock_p = np.where(phase < 0.45, 1.08, 0.0)
    clock_n = np.where((phase + 0.5) % 1 < 0.45, 1.08, 0.0)
    divided = np.where((frequency_hz * time_s / 2) % 1 < 0.5, 1.08, 0.0)
    divider_p = divided if divider_toggles else np.zeros_like(time_s)
    rows = np.column_stack([time_s, 0.26 + half, 0.26 - half, clock_p, clock_n, divider_p, divided])
    header = "time v(tankp) v(tankn) v(ckp) v(ckn) v(divp) v(divn)"
    np.savetxt(path, rows, header=header, comments="")


def test_bufdrive_figures(tmp_path):
    bufdrive = load(BENCHES / "bufdrive.py")
    write_drive(tmp_path / "bufdrive.dat", 2.55e9)
    values = bufdrive.figures(tmp_path / "bufdrive.dat")
    assert values["tank_ghz"] == pytest.approx(2.55, rel=1e-4)
    assert values["div_ratio_min"] == pytest.approx(0.5, abs=1e-4)
    assert values["div_ratio_max"] == pytest.approx(0.5, abs=1e-4)
    assert values["duty_min"] == pytest.approx(0.45, abs=2e-3)
    assert values["duty_max"] == pytest.approx(0.45, abs=2e-3)
    assert values["swing_min_v"] == pytest.approx(1.08)


def test_bufdrive_stopped_divider_reads_zero(tmp_path):
    bufdrive = load(BENCHES / "bufdrive.py")
    write_drive(tmp_path / "bufdrive.dat", 2.55e9, divider_toggles=False)
    values = bufdrive.figures(tmp_path / "bufdrive.dat")
    assert values["div_ratio_min"] == 0
    assert values["div_ratio_max"] == pytest.approx(0.5, abs=1e-4)


def test_bufdrive_prints_both_runs(tmp_path, monkeypatch, capsys):
    bufdrive = load(BENCHES / "bufdrive.py")
    write_drive(tmp_path / "bufdrive.dat", 2.55e9)
    write_drive(tmp_path / "bufdrive_fast5.dat", 1.05 * 2.55e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bufdrive.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tank_ghz_fast5"]) == pytest.approx(1.05 * 2.55, rel=1e-4)
    assert float(printed["div_ratio_min_fast5"]) == pytest.approx(0.5, abs=1e-4)
    assert {"duty_min", "duty_max", "swing_min_v", "swing_min_v_fast5"} <= printed.keys()


# ----------------------------------------------------------------------------
# Release after power-up or a short power-down
# ----------------------------------------------------------------------------
RELEASE_COLUMNS = ("time v(xdut.tankp) v(xdut.tankn) v(pd) v(xdut.xcore.bias) "
                   "v(xdut.xcore.gatep) v(xdut.xcore.gaten) v(xdut.xcore.hold)")


def write_release(path: Path, release_s: float, grow_s: float | None, rise_s: float | None = None,
                  open_s: float = 200e-9, amplitude_v: float = 0.55, stop_s: float = 600e-9,
                  close_s: float = 300e-9):
    """Record of one release of PD at 1.2 V, with the tank growing from grow_s
    (None for a dead tank) as 1 - exp(-t / 10 ns), and running before rise_s.
    The bypass closes close_s before release and opens open_s after it."""
    time_s = np.arange(0, stop_s, 20e-12)
    pd_v = np.where(time_s < release_s, 1.2, 0.0)
    if rise_s is not None:
        pd_v = np.where(time_s < rise_s, 0.0, pd_v)
    envelope_v = np.zeros_like(time_s)
    if rise_s is not None:
        envelope_v = np.where(time_s < rise_s, amplitude_v, 0.0)
    if grow_s is not None:
        growing = time_s >= grow_s
        envelope_v[growing] = amplitude_v * (1 - np.exp(-(time_s[growing] - grow_s) / 10e-9))
    half = envelope_v / 2 * np.sin(2 * np.pi * 0.5e9 * time_s)
    hold_v = np.where((time_s > release_s + open_s) | (time_s < release_s - close_s), 1.2, 0.0)
    gate_v = np.full_like(time_s, 0.54)
    rows = np.column_stack([time_s, 0.26 + half, 0.26 - half, pd_v, gate_v, gate_v, gate_v, hold_v])
    np.savetxt(path, rows, header=RELEASE_COLUMNS, comments="")


def release_waves(path: Path):
    from skavco import measure
    return measure.read_wrdata(path)


def test_release_known_wake_up(tmp_path):
    release = load(BENCHES / "release.py")
    write_release(tmp_path / "release.txt", 100e-9, grow_s=150e-9)
    figures = release.release_figures(release_waves(tmp_path / "release.txt"), running=False)
    assert figures["release_ns"] == pytest.approx(100, abs=0.05)
    assert figures["bypass_closed"] == 1
    assert figures["bypass_open_ns"] == pytest.approx(200, abs=0.05)
    assert figures["settled"] == 1
    # 90% at 10 ns x ln 10 after the growth starts, 50 ns after release
    assert figures["t90_ns"] == pytest.approx(50 + 10 * np.log(10), abs=1.0)
    assert figures["final_amp_v"] == pytest.approx(0.55, rel=0.01)


def test_release_later_growth_reads_later(tmp_path):
    release = load(BENCHES / "release.py")
    write_release(tmp_path / "early.txt", 100e-9, grow_s=150e-9)
    write_release(tmp_path / "late.txt", 100e-9, grow_s=250e-9)
    early = release.release_figures(release_waves(tmp_path / "early.txt"), running=False)
    late = release.release_figures(release_waves(tmp_path / "late.txt"), running=False)
    assert late["t90_ns"] - early["t90_ns"] == pytest.approx(100, abs=1.0)


def test_release_dead_tank_reads_record_length(tmp_path):
    release = load(BENCHES / "release.py")
    write_release(tmp_path / "release.txt", 100e-9, grow_s=None)
    figures = release.release_figures(release_waves(tmp_path / "release.txt"), running=False)
    assert figures["settled"] == 0
    assert figures["t90_ns"] == pytest.approx(500, abs=0.05)
    assert figures["window_peak_mv"] == pytest.approx(0, abs=1e-9)
    assert "final_amp_v" not in figures


def test_release_late_growth_under_threshold_reads_record_length(tmp_path):
    release = load(BENCHES / "release.py")
    write_release(tmp_path / "release.txt", 100e-9, grow_s=590e-9)
    figures = release.release_figures(release_waves(tmp_path / "release.txt"), running=False)
    assert figures["settled"] == 0
    assert figures["t90_ns"] == pytest.approx(500, abs=0.05)


def test_release_low_amplitude_has_no_t90(tmp_path):
    release = load(BENCHES / "release.py")
    write_release(tmp_path / "release.txt", 100e-9, grow_s=150e-9, amplitude_v=0.48)
    figures = release.release_figures(release_waves(tmp_path / "release.txt"), running=False)
    assert figures["settled"] == 0
    assert "t90_ns" not in figures


def test_release_after_running_tank(tmp_path):
    release = load(BENCHES / "release.py")
    write_release(tmp_path / "release.txt", 450e-9, grow_s=500e-9, rise_s=50e-9, stop_s=950e-9,
                  close_s=100e-9)
    figures = release.release_figures(release_waves(tmp_path / "release.txt"), running=True)
    assert figures["running_amp_v"] == pytest.approx(0.55, rel=0.01)
    assert figures["bypass_close_ns"] == pytest.approx(300, abs=0.05)
    assert figures["bypass_open_ns"] == pytest.approx(200, abs=0.05)
    assert figures["t90_ns"] == pytest.approx(50 + 10 * np.log(10), abs=1.0)


def test_release_refuses_bypass_closed_before_power_down(tmp_path):
    release = load(BENCHES / "release.py")
    write_release(tmp_path / "release.txt", 450e-9, grow_s=500e-9, rise_s=50e-9, stop_s=950e-9,
                  close_s=420e-9)
    with pytest.raises(MeasurementError, match="already closed"):
        release.release_figures(release_waves(tmp_path / "release.txt"), running=True)


def test_release_refuses_dead_tank_before_power_down(tmp_path):
    release = load(BENCHES / "release.py")
    write_release(tmp_path / "release.txt", 150e-9, grow_s=200e-9, rise_s=50e-9,
                  amplitude_v=0.55, stop_s=650e-9)
    waves = release_waves(tmp_path / "release.txt")
    waves["v(xdut.tankp)"][waves["time"] < 50e-9] = 0.26
    waves["v(xdut.tankn)"][waves["time"] < 50e-9] = 0.26
    with pytest.raises(MeasurementError, match="not running"):
        release.release_figures(waves, running=True)


def test_release_refuses_record_that_ends_early(tmp_path):
    release = load(BENCHES / "release.py")
    write_release(tmp_path / "release.txt", 100e-9, grow_s=150e-9, stop_s=500e-9)
    with pytest.raises(MeasurementError, match="before the settled window"):
        release.release_figures(release_waves(tmp_path / "release.txt"), running=False)


def test_release_refuses_two_releases(tmp_path):
    release = load(BENCHES / "release.py")
    write_release(tmp_path / "release.txt", 100e-9, grow_s=150e-9)
    waves = release_waves(tmp_path / "release.txt")
    waves["v(pd)"][(waves["time"] > 300e-9) & (waves["time"] < 310e-9)] = 1.2
    with pytest.raises(MeasurementError, match="falls 2 times"):
        release.release_figures(waves, running=False)


def test_release_main_fails_on_missing_column(tmp_path, monkeypatch, capsys):
    release = load(BENCHES / "release.py")
    np.savetxt(tmp_path / "release.txt", np.column_stack([np.arange(3.0), np.ones(3)]),
               header="time v(xdut.tankp)", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["release.py"])
    assert release.main() == 1
    assert "no column" in capsys.readouterr().out
