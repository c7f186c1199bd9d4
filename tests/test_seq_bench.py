# ============================================================================
# test_seq_bench.py       sequencer bench script reads the Icarus log
# ============================================================================
import importlib.util
import stat
from pathlib import Path

import pytest

from skavco.measure import MeasurementError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "seq.py"


def load():
    spec = importlib.util.spec_from_file_location("bench_seq", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seq = load()

LOG = """\
main at 512.350 ns: BUF_EN 1 READY 0, reference 0 0 (PD 0 REFCLK 1)
main: 3259 comparisons, 47 full sequences
failures = {failures}
unknown_outputs = {unknowns}
benches/seq_tb.sv:489: $finish called at 47719750 (1ps)
"""


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("failures, unknowns", [(3, 0), (0, 7), (0, 0), (1024, 31)])
def test_counts_read_by_name(failures, unknowns):
    text = LOG.format(failures=failures, unknowns=unknowns)
    assert seq.read_figures(text) == {"failures": failures, "unknown_outputs": unknowns}


def test_order_of_lines_does_not_matter():
    text = "unknown_outputs = 4\nfailures = 9\n"
    assert seq.read_figures(text) == {"failures": 9, "unknown_outputs": 4}


def test_longer_names_are_not_figures():
    text = "failures_seen = 5\nfailures = 2\nunknown_outputs = 0\n"
    assert seq.read_figures(text)["failures"] == 2


# ----------------------------------------------------------------------------
# Missing and garbled lines
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "main: 3259 comparisons, 47 full sequences\n",
])
def test_missing_line_fails(text):
    with pytest.raises(MeasurementError, match="no line for"):
        seq.read_figures(text)


@pytest.mark.parametrize("line", [
    "failures = x",
    "failures = 1.5",
    "failures = -1",
    "failures =",
    "failures: 2",
    "failures = 2 3",
    "unknown_outputs = 0x",
])
def test_garbled_line_fails(line):
    text = f"{line}\nfailures = 0\nunknown_outputs = 0\n"
    with pytest.raises(MeasurementError, match="garbled"):
        seq.read_figures(text)


def test_figure_printed_twice_fails():
    text = "failures = 0\nunknown_outputs = 0\nfailures = 3\n"
    with pytest.raises(MeasurementError, match="twice"):
        seq.read_figures(text)


# ----------------------------------------------------------------------------
# Whole script with stand-in simulators
# ----------------------------------------------------------------------------
def stand_in(folder: Path, name: str, body: str) -> None:
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def run_script(tmp_path, monkeypatch, capsys, compiler: str, simulator: str):
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in(tools, "iverilog", compiler)
    stand_in(tools, "vvp", simulator)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    status = seq.main()
    return status, capsys.readouterr().out


def test_script_prints_both_counts(tmp_path, monkeypatch, capsys):
    status, out = run_script(tmp_path, monkeypatch, capsys, "exit 0",
                             "echo 'failures = 2'; echo 'unknown_outputs = 5'")
    assert status == 0
    assert out.splitlines() == ["failures = 2", "unknown_outputs = 5"]


@pytest.mark.parametrize("compiler, simulator", [
    ("echo 'syntax error'; exit 1", "echo 'failures = 0'; echo 'unknown_outputs = 0'"),
    ("exit 0", "echo 'failures = 0'; echo 'unknown_outputs = 0'; exit 1"),
    ("exit 0", "echo 'failures = 0'; kill -SEGV $$"),
    ("exit 0", "echo 'failures = 0'"),
    ("exit 0", "echo 'failures = 0'; echo 'unknown_outputs = z'"),
])
def test_script_prints_no_count_it_did_not_measure(tmp_path, monkeypatch, capsys,
                                                    compiler, simulator):
    status, out = run_script(tmp_path, monkeypatch, capsys, compiler, simulator)
    assert status != 0
    assert out.startswith("error:")
    assert "= 0" not in out
