# ============================================================================
# test_plots.py           datasheet plot scripts on synthetic inputs
# ============================================================================
import re
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts" / "plots"
CASES   = ROOT / "tests" / "cases"

MAXIMUM_BYTES = 60 * 1024


def run(script, *arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / script), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def png_size(path: Path) -> tuple[int, int]:
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def check_png(path: Path):
    assert png_size(path) == (600, 400)
    assert path.stat().st_size < MAXIMUM_BYTES


# ----------------------------------------------------------------------------
# Frequency and phase noise
# ----------------------------------------------------------------------------
def test_frequency_plot(tmp_path):
    out = tmp_path / "frequency.png"
    result = run("frequency.py", CASES / "frequency_synthetic.csv", "--run", "test", "--out", out)
    assert result.returncode == 0, result.stderr
    check_png(out)


def test_phase_noise_plot_reads_its_limit_offset(tmp_path):
    out = tmp_path / "phase_noise.png"
    result = run("phase_noise.py", CASES / "phase_noise_synthetic.csv", "--run", "test", "--out", out)
    assert result.returncode == 0, result.stderr
    check_png(out)

    # The synthetic curves fall 20 dB a decade from -101 and -99 dBc/Hz at
    # 100 kHz, so 2.5 MHz reads 28 dB lower, less a trace of 1/f^3.
    found = dict(re.findall(r"^(.+): (-?[\d.]+) dBc/Hz at 2.5 MHz$", result.stdout, re.M))
    assert float(found["tt code 0"]) == pytest.approx(-128.9, abs=0.1)
    assert float(found["slow code 15"]) == pytest.approx(-126.9, abs=0.1)


@pytest.mark.parametrize("script", ["frequency.py", "phase_noise.py"])
def test_missing_curve_file_fails(tmp_path, script):
    out = tmp_path / "plot.png"
    result = run(script, tmp_path / "none.csv", "--run", "test", "--out", out)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("script", ["frequency.py", "phase_noise.py"])
def test_garbled_curve_file_fails(tmp_path, script):
    path = tmp_path / "garbled.csv"
    path.write_text("code,vtune_v,freq_ghz,label,offset_hz,pn_dbc_hz\n0,0.2,x,tt,1e5,y\n")
    out = tmp_path / "plot.png"
    result = run(script, path, "--run", "test", "--out", out)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not out.exists()


# ----------------------------------------------------------------------------
# Start-up envelope
# ----------------------------------------------------------------------------
RELEASE_S  = 20e-9
CARRIER_HZ = 1e9
RAMP_S     = 200e-9
FINAL_V    = 0.6


def write_wake_run(folder: Path, corner: str = "slow") -> Path:
    """Tank record whose envelope rises linearly to 0.6 V in 200 ns after release."""
    time_s = np.arange(0, 630e-9, 25e-12)
    fraction = np.clip((time_s - RELEASE_S) / RAMP_S, 1e-3, 1)
    differential_v = FINAL_V * fraction * np.sin(2 * np.pi * CARRIER_HZ * time_s)
    record = folder / "spec" / "wake" / corner
    record.mkdir(parents=True)
    columns = np.column_stack([time_s, 0.26 + differential_v / 2, 0.26 - differential_v / 2])
    np.savetxt(record / "wake.txt", columns, fmt="%.10e",
               header="time v(xdut.tankp) v(xdut.tankn)", comments="")
    return folder


def test_wake_plot_marks_the_90_percent_point(tmp_path):
    out = tmp_path / "wake.png"
    result = run("wake.py", write_wake_run(tmp_path / "run"), "--run-command", "test", "--out", out)
    assert result.returncode == 0, result.stderr
    check_png(out)

    # 90% of a 200 ns linear ramp is 180 ns after release
    t90_ns = float(re.search(r"t90_ns = ([\d.]+)", result.stdout).group(1))
    final_v = float(re.search(r"final_amp_v = ([\d.]+)", result.stdout).group(1))
    assert t90_ns == pytest.approx(180, abs=1)
    assert final_v == pytest.approx(FINAL_V, rel=0.01)
    assert "corner slow" in result.stdout


def test_wake_plot_without_record_fails(tmp_path):
    (tmp_path / "run").mkdir()
    out = tmp_path / "wake.png"
    result = run("wake.py", tmp_path / "run", "--run-command", "test", "--out", out)
    assert result.returncode != 0
    assert "found none" in result.stderr
    assert not out.exists()


def test_wake_plot_with_two_corners_needs_one(tmp_path):
    folder = write_wake_run(tmp_path / "run", "slow")
    write_wake_run(folder.parent / "other", "tt")
    (folder / "spec" / "wake" / "tt").symlink_to(folder.parent / "other" / "spec" / "wake" / "tt")
    out = tmp_path / "wake.png"
    result = run("wake.py", folder, "--run-command", "test", "--out", out)
    assert result.returncode != 0 and "slow, tt" in result.stderr
    result = run("wake.py", folder, "--corner", "tt", "--run-command", "test", "--out", out)
    assert result.returncode == 0, result.stderr


def test_wake_plot_with_garbled_record_fails(tmp_path):
    folder = write_wake_run(tmp_path / "run")
    path = folder / "spec" / "wake" / "slow" / "wake.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    out = tmp_path / "wake.png"
    result = run("wake.py", folder, "--run-command", "test", "--out", out)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not out.exists()
