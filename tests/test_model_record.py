# ============================================================================
# test_model_record.py    reading the model bench's runs for the record
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

from skavco.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_record", ROOT / "scripts" / "model_record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

HEADER = "* tt vdd=0.26\n.option seed=1\n.temp 27\n.param vdd=0.26\n.param vdd12=1.2\n"
LOG = ("f_code0_ghz = 2.5\nfreq_err_pct = 0.338\npn_2m5_dbc = -119.91\npn_code = 0\n"
       "fom_dbc = 187.44\npushing_mhz_per_v = 2.69\nnote: an estimate\n")


def test_conditions_and_figures_of_a_run(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "command.log").write_text(LOG)
    assert record.run_conditions(tmp_path) == ("tt", 0.26, 27.0)
    figures = record.run_figures(tmp_path)
    assert figures["pn_2m5_dbc"] == pytest.approx(-119.91)
    assert figures["fom_dbc"] == pytest.approx(187.44)


def test_a_run_without_its_figures_fails(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER.replace(".temp 27\n", ""))
    (tmp_path / "command.log").write_text(LOG.replace("fom_dbc = 187.44\n", ""))
    with pytest.raises(DatasheetError):
        record.run_conditions(tmp_path)
    with pytest.raises(DatasheetError):
        record.run_figures(tmp_path)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        record.run_figures(tmp_path)
