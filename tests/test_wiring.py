# ============================================================================
# test_wiring.py          wiring estimate on small extractions
# ============================================================================
import math
from pathlib import Path

import pytest

from skavco import wiring
from skavco.resistor_network import Network
from skavco.wiring import Branch, Pin, Terminals, WiringError

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "wiring_small.spice"


def small():
    return wiring.read_extraction(SMALL.read_text())


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
def test_reads_resistors_devices_and_continuations():
    extraction = small()
    assert extraction.ports == ["vss", "cs"]
    assert len(extraction.resistors) == 6
    assert extraction.devices[0].parameters["pre_layout"] == "0"
    assert extraction.devices[0].model == "sg13_lv_nmos"


def test_net_of_an_extracted_node():
    assert wiring.net("vss__label3xt57") == "vss"
    assert wiring.net("xarray_sw3p__label22xt8") == "xarray_sw3p"
    assert wiring.net("tankp") == "tankp"


def test_footer_return_leaves_the_bulk_out():
    extraction = small()
    sources = Terminals(wiring.FOOTER, "vss").nodes(extraction)
    assert sources == ["vss__label3xt1", "vss__label3xt2"]
    network = Network(extraction.resistors)
    assert network.resistance(sources, Pin("vss").nodes(extraction)) == pytest.approx(4.0)


def test_drains_of_flipped_fingers_are_found():
    assert Terminals(wiring.FOOTER, "cs").nodes(small()) == ["cs__label4xt1", "cs__label4xt2"]


def test_missing_terminals_are_refused():
    with pytest.raises(WiringError, match="no MOS"):
        Terminals(("gatep",), "tankp").nodes(small())
    with pytest.raises(WiringError, match="not a port"):
        Pin("tankp").nodes(small())


def test_capacitance_only_netlist_is_refused():
    text = ".subckt core a b\nC0 a b 1f\n.ends\n"
    with pytest.raises(WiringError, match="without resistance"):
        wiring.read_extraction(text)


# ----------------------------------------------------------------------------
# Tank loss
# ----------------------------------------------------------------------------
def test_branch_loss_is_a_quarter_of_each_sides_single_ended_loss():
    omega = 2 * math.pi * 2.4e9
    branch = Branch("unit", 100e-15, {"p": 2.0, "n": 6.0})
    loss = branch.loss_s(omega, 0)
    assert loss["p"] == pytest.approx((omega * 100e-15) ** 2 * 2.0 / 4)
    assert sum(loss.values()) == pytest.approx((omega * 50e-15) ** 2 * 8.0)


def test_array_bit_counts_only_when_on():
    omega = 2 * math.pi * 2.4e9
    branch = Branch("bit 2", 80e-15, {"p": 5.0, "n": 5.0}, bit=2)
    assert sum(branch.loss_s(omega, 0b1011).values()) == 0.0
    assert sum(branch.loss_s(omega, 0b0100).values()) > 0.0


def test_mim_capacitance_of_the_kit():
    assert wiring.mim_f({"w": 10e-6, "l": 10e-6}) == pytest.approx(150e-15 + 1.6e-15)


def test_coil_model_has_q_12_at_2_44_ghz():
    coil = wiring.read_coil(ROOT / "spice" / "coil.sp")
    assert coil.inductance_h == pytest.approx(11.008e-9, rel=1e-6)
    assert coil.q(2.44e9) == pytest.approx(12.0, rel=0.01)
    reactance = 2 * math.pi * 2.44e9 * coil.inductance_h
    assert coil.parallel_s(2.44e9) == pytest.approx(14.0 / (14.0 ** 2 + reactance ** 2))
