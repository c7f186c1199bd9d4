# ============================================================================
# test_datasheet.py       datasheet readers on small known files
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from skavco import datasheet
from skavco.datasheet import DatasheetError, Row, Value

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet.toml"
VALUES = CASES / "values_small.csv"


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def rows():
    return datasheet.read_rows(CONFIG, ROOT)


def by_name(summaries):
    return {summary.row.name: summary for summary in summaries}


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def test_rows_follow_the_include_first():
    names = [row.name for row in rows()]
    assert names == ["function", "wake_up", "startup_margin", "fom",
                     "wake_amplitude", "wake_up_mismatch"]


def test_row_limits_and_bench():
    found = {row.name: row for row in rows()}
    assert found["wake_up"].maximum == 400 and found["wake_up"].minimum is None
    assert found["wake_up"].bench == "wake"
    assert found["function"].limit == "0.4975 to 0.5025"
    assert found["startup_margin"].limit == "at least 2"
    assert found["wake_up"].limit == "at most 400"
    assert found["fom"].limit == "at least 188 (stretch)"


def test_project_configuration_reads():
    found = {row.name: row for row in datasheet.read_rows(ROOT / "signoff" / "skavco.toml", ROOT)}
    assert found["tuning_low"].maximum == 2.36
    assert found["tuning_high"].minimum == 2.52
    assert found["phase_noise"].maximum == -118


def test_missing_include_fails(tmp_path):
    config = write(tmp_path, 'include = "nowhere.toml"\n', "config.toml")
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_rows(config, tmp_path)


def test_garbled_configuration_fails(tmp_path):
    config = write(tmp_path, "[[spec]\nname = 'x'\n", "config.toml")
    with pytest.raises(DatasheetError):
        datasheet.read_rows(config, tmp_path)


def test_row_without_limit_fails(tmp_path):
    config = write(tmp_path, '[[spec]]\nname = "x"\nfigure = "wake.t90_ns"\n', "config.toml")
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.read_rows(config, tmp_path)


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
def test_known_values_file():
    values = datasheet.read_values(VALUES)
    assert len(values) == 13
    assert values[0] == Value("function", "tt", 0.5, "", "schematic")
    assert values[7] == Value("startup_margin", "slow temp=85", 2.5, "", "schematic")
    assert values[7].corner == "slow"
    assert values[12].corner == "slow" and values[12].value == 160


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("row,where,value,unit,netlist\n", "no data rows"),
    ("row,where,value,unit\nwake_up,tt,100,ns\n", "no column netlist"),
    ("row,where,value,unit,netlist\nwake_up,tt,fast,ns,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nwake_up,tt,nan,ns,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nwake_up,tt,100,ns\n", "4 fields"),
    ("row,where,value,unit,netlist\n,tt,100,ns,schematic\n", "empty row name"),
    ("\x00\x01binary\n\x02", "no column"),
])
def test_garbled_values_file_fails(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(write(tmp_path, text))


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1], ids=["as written", "reversed"])
def test_least_and_greatest_in_both_orders(order):
    summaries = by_name(datasheet.summarise(rows(), datasheet.read_values(VALUES)[::order]))

    wake = summaries["wake_up"]
    assert (wake.least.value, wake.least.where) == (50, "fast")
    assert (wake.greatest.value, wake.greatest.where) == (150, "slow")
    assert wake.typical.value == 100

    margin = summaries["startup_margin"]
    assert (margin.least.value, margin.least.where) == (2.5, "slow temp=85")
    assert (margin.greatest.value, margin.greatest.where) == (3, "slow temp=-20")
    assert margin.typical is None

    mismatch = summaries["wake_up_mismatch"]
    assert (mismatch.least.where, mismatch.greatest.where) == ("slow sample 1", "slow sample 2")


def test_row_without_values_has_no_figures():
    summary = by_name(datasheet.summarise(rows(), datasheet.read_values(VALUES)))["fom"]
    assert summary.least is summary.typical is summary.greatest is None
    assert summary.source == "model"


@pytest.mark.parametrize("limits, values, expected", [
    ({"maximum": 400}, [90, 110], 110),
    ({"maximum": 400}, [110, 90], 110),
    ({"minimum": 0.5}, [0.6, 0.55], 0.55),
    ({"minimum": 0.5}, [0.55, 0.6], 0.55),
    ({"minimum": 0.4975, "maximum": 0.5025}, [0.501, 0.4985], 0.4985),
    ({"minimum": 0.4975, "maximum": 0.5025}, [0.4985, 0.501], 0.4985),
])
def test_typical_measured_twice_takes_its_worst(limits, values, expected):
    row = Row(name="row", figure="wake.t90_ns", **limits)
    found = [Value("row", "tt", value, "", "schematic") for value in values]
    assert datasheet.summarise([row], found)[0].typical.value == expected


def test_typical_under_the_rows_own_fixed_condition():
    row = Row(name="row", figure="powerup.t90_ns", maximum=400, unit="ns", fixed=("release_ns",))
    found = [Value("row", "slow release_ns=1000.0", 165.0, "ns", "schematic"),
             Value("row", "tt release_ns=1000.0", 102.0, "ns", "schematic")]
    summary = datasheet.summarise([row], found)[0]
    assert summary.typical.value == 102.0
    assert summary.greatest.where == "slow release_ns=1000.0"


def test_typical_not_taken_under_a_swept_condition():
    row = Row(name="row", figure="startup.gm_ratio", minimum=2, fixed=())
    found = [Value("row", "tt temp=85", 2.5, "", "schematic"),
             Value("row", "tt temp=-20", 3.0, "", "schematic")]
    assert datasheet.summarise([row], found)[0].typical is None


def test_fixed_conditions_read_from_the_configuration():
    found = {row.name: row for row in datasheet.read_rows(ROOT / "signoff" / "skavco.toml", ROOT)}
    assert found["wake_after_powerup"].fixed == ("release_ns",)
    assert found["startup_margin"].fixed == ()


def test_value_of_unknown_row_fails():
    found = [Value("nosuchrow", "tt", 1.0, "", "schematic")]
    with pytest.raises(DatasheetError, match="nosuchrow"):
        datasheet.summarise(rows(), found)


def test_unit_disagreement_fails():
    found = [Value("wake_up", "tt", 0.1, "us", "schematic")]
    with pytest.raises(DatasheetError, match="'us'"):
        datasheet.summarise(rows(), found)


def test_bench_without_source_fails():
    row = Row(name="row", figure="nobench.value", maximum=1)
    with pytest.raises(DatasheetError, match="nobench"):
        datasheet.summarise([row], [])


def test_table_lines():
    summaries = datasheet.summarise(rows(), datasheet.read_values(VALUES))
    lines = {line.split(" | ")[0].lstrip("| "): line
             for line in datasheet.characteristics_table(summaries)[2:]}
    assert lines["wake_up"] == ("| wake_up | time from power-down release to 90% of the final "
                                "differential amplitude | 50 (fast) | 100 | 150 (slow) | at most 400 "
                                "| ns | extracted core and buffers, `wake.t90_ns` |")
    assert "| not measured in this run |" in lines["fom"]
    assert lines["wake_up_mismatch"].split(" | ")[1] == (
        "20 fixed-seed mismatch samples, time from release to 90% amplitude")


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
FREQUENCY_HEADER = "code,vtune_v,freq_ghz\n"


def frequency_text(skip_code=None, extra=""):
    lines = [f"{code},{vtune},{2.6 - 0.02 * code + 0.1 * vtune:.4f}"
             for code in range(16) if code != skip_code for vtune in (0.9, 0.2, 0.55)]
    return FREQUENCY_HEADER + "\n".join(lines) + "\n" + extra


def test_synthetic_frequency_case():
    curves = datasheet.frequency_curves(CASES / "frequency_synthetic.csv")
    assert sorted(curves) == list(range(16))
    vtune_v, freq_ghz = curves[15]
    assert vtune_v[0] == pytest.approx(0.2) and vtune_v[-1] == pytest.approx(0.9)
    assert freq_ghz[-1] > freq_ghz[0]


def test_frequency_points_sorted_by_vtune(tmp_path):
    vtune_v, freq_ghz = datasheet.frequency_curves(write(tmp_path, frequency_text()))[3]
    assert list(vtune_v) == [0.2, 0.55, 0.9]
    assert list(freq_ghz) == pytest.approx([2.56, 2.595, 2.63])


@pytest.mark.parametrize("text, message", [
    (frequency_text(skip_code=7), "codes 7 have fewer"),
    (frequency_text(extra="3,0.2,2.5\n"), "repeats VTUNE"),
    (frequency_text(extra="16,0.2,2.5\n"), "not 0 to 15"),
    (frequency_text(extra="2.5,0.2,2.5\n"), "not 0 to 15"),
    (frequency_text(extra="3,0.3,-2.5\n"), "not positive"),
    (frequency_text(extra="3,0.3,GHz\n"), "not a number"),
    ("code,vtune,freq_ghz\n0,0.2,2.5\n", "no column vtune_v"),
])
def test_bad_frequency_file_fails(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.frequency_curves(write(tmp_path, text))


def test_missing_frequency_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.frequency_curves(tmp_path / "frequency.csv")


def test_phase_noise_at_offset_known_answer(tmp_path):
    # -20 dB a decade through -100 dBc/Hz at 100 kHz
    lines = [f"tt,{offset:g},{-100 - 20 * math.log10(offset / 1e5):.6f}"
             for offset in (1e7, 1e5, 1e6)]
    path = write(tmp_path, "label,offset_hz,pn_dbc_hz\n" + "\n".join(lines) + "\n")
    offset_hz, pn_dbc_hz = datasheet.phase_noise_curves(path)["tt"]
    assert list(offset_hz) == [1e5, 1e6, 1e7]
    assert datasheet.value_at_offset(offset_hz, pn_dbc_hz, 2.5e6) == pytest.approx(-127.959, abs=1e-3)


def test_phase_noise_outside_its_offsets_fails():
    with pytest.raises(DatasheetError, match="outside"):
        datasheet.value_at_offset(np.array([1e5, 1e6]), np.array([-100.0, -120.0]), 2.5e6)


def test_synthetic_phase_noise_case():
    curves = datasheet.phase_noise_curves(CASES / "phase_noise_synthetic.csv")
    assert sorted(curves) == ["slow code 15", "tt code 0"]


@pytest.mark.parametrize("text, message", [
    ("offset_hz,pn_dbc_hz\n1e5,-100\n1e6,-120\n", "no column label"),
    ("label,offset_hz,pn_dbc_hz\ntt,1e5,-100\n", "fewer than two offsets"),
    ("label,offset_hz,pn_dbc_hz\ntt,1e5,-100\ntt,1e5,-101\n", "repeats offset"),
    ("label,offset_hz,pn_dbc_hz\ntt,0,-100\ntt,1e5,-101\n", "not positive"),
    ("label,offset_hz,pn_dbc_hz\ntt,1e5,-100\n,1e6,-120\n", "empty label"),
    ("label,offset_hz,pn_dbc_hz\ntt,1e5,-100\ntt,1e6\n", "2 fields"),
])
def test_bad_phase_noise_file_fails(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.phase_noise_curves(write(tmp_path, text))
