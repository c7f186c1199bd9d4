# ============================================================================
# test_resistor_network.py  effective resistance of small known networks
# ============================================================================
import math

import pytest

from skavco.resistor_network import Network, NetworkError


def bridge(middle):
    return Network([("a", "c", 1.0), ("a", "d", 2.0), ("c", "b", 2.0), ("d", "b", 1.0),
                    ("c", "d", middle)])


# ----------------------------------------------------------------------------
# Two terminals
# ----------------------------------------------------------------------------
def test_series_resistors_add():
    network = Network([("a", "m", 2.0), ("m", "b", 3.0)])
    assert network.resistance(["a"], ["b"]) == pytest.approx(5.0, rel=1e-12)


def test_parallel_resistors_between_the_same_nodes():
    network = Network([("a", "b", 2.0), ("a", "b", 3.0), ("b", "a", 6.0)])
    assert network.resistance(["a"], ["b"]) == pytest.approx(1.0, rel=1e-12)


def test_resistance_is_the_same_both_ways():
    network = bridge(1.0)
    assert network.resistance(["a"], ["b"]) == pytest.approx(network.resistance(["b"], ["a"]))


@pytest.mark.parametrize("middle, expected", [(1.0, 21 / 15), (1e-9, 4 / 3), (1e9, 1.5)])
def test_unbalanced_bridge(middle, expected):
    # R = [R1 R2 (R3 + R4) + R3 R4 (R1 + R2) + R5 (R1 + R3)(R2 + R4)]
    #     / [(R1 + R2)(R3 + R4) + R5 (R1 + R2 + R3 + R4)]
    assert bridge(middle).resistance(["a"], ["b"]) == pytest.approx(expected, rel=1e-6)


def test_balanced_bridge_ignores_its_middle_resistor():
    for middle in (0.1, 1.0, 10.0):
        network = Network([("a", "c", 1.0), ("a", "d", 1.0), ("c", "b", 1.0), ("d", "b", 1.0),
                           ("c", "d", middle)])
        assert network.resistance(["a"], ["b"]) == pytest.approx(1.0, rel=1e-12)


def test_dangling_branch_carries_nothing():
    network = Network([("a", "b", 4.0), ("b", "stub", 100.0), ("stub", "end", 7.0)])
    assert network.resistance(["a"], ["b"]) == pytest.approx(4.0, rel=1e-12)


def test_ladder_of_equal_resistors():
    # four 1 ohm sections, rail then rung: a ratio of Fibonacci numbers
    resistors = []
    for k in range(4):
        resistors += [(f"t{k}", f"t{k + 1}", 1.0), (f"t{k + 1}", "g", 1.0)]
    assert Network(resistors).resistance(["t0"], ["g"]) == pytest.approx(34 / 21, rel=1e-12)


# ----------------------------------------------------------------------------
# Shorted groups
# ----------------------------------------------------------------------------
def test_shorted_sources_share_the_common_resistor():
    network = Network([("a1", "m", 1.0), ("a2", "m", 1.0), ("m", "b", 1.0)])
    assert network.resistance(["a1", "a2"], ["b"]) == pytest.approx(1.5, rel=1e-12)
    assert network.resistance(["a1"], ["b"]) == pytest.approx(2.0, rel=1e-12)


def test_both_groups_shorted():
    network = Network([("x1", "y1", 1.0), ("x2", "y2", 1.0), ("x1", "x2", 50.0)])
    assert network.resistance(["x1", "x2"], ["y1", "y2"]) == pytest.approx(0.5, rel=1e-12)


def test_shorting_removes_the_resistor_inside_a_group():
    network = Network([("a1", "a2", 1000.0), ("a2", "b", 3.0)])
    assert network.resistance(["a1", "a2"], ["b"]) == pytest.approx(3.0, rel=1e-12)


# ----------------------------------------------------------------------------
# Spread current
# ----------------------------------------------------------------------------
def test_two_taps_on_a_line():
    # 1 A through the first ohm, half of it through the second: 1.25 W
    network = Network([("pin", "n1", 1.0), ("n1", "n2", 1.0)])
    assert network.weighted_resistance({"n1": 1.0, "n2": 1.0}, ["pin"]) == pytest.approx(1.25)


def test_uniform_taps_approach_a_third_of_the_line():
    sections = 100
    resistors = [(f"n{k}", f"n{k + 1}", 1.0 / sections) for k in range(sections)]
    weights = {f"n{k}": 1.0 for k in range(1, sections + 1)}
    expected = (sections + 1) * (2 * sections + 1) / (6 * sections ** 2)
    result = Network(resistors).weighted_resistance(weights, ["n0"])
    assert result == pytest.approx(expected, rel=1e-9)
    assert result == pytest.approx(1 / 3, rel=0.02)


def test_weights_scale_freely():
    network = Network([("pin", "n1", 1.0), ("n1", "n2", 1.0)])
    assert network.weighted_resistance({"n1": 3e-13, "n2": 1e-13}, ["pin"]) == pytest.approx(
        network.weighted_resistance({"n1": 3.0, "n2": 1.0}, ["pin"]))


def test_currents_meet_at_every_inner_node():
    network = bridge(1.0)
    potential = network.solve({"a": 1.0}, ["b"])
    currents = network.currents(potential)
    for node in ("c", "d"):
        net = sum(amps for first, second, amps in currents if first == node) \
            - sum(amps for first, second, amps in currents if second == node)
        assert net == pytest.approx(0.0, abs=1e-12)
    assert potential["a"] == pytest.approx(21 / 15)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ohms", [0.0, -1.0, math.nan, math.inf])
def test_resistor_must_be_positive_and_finite(ohms):
    with pytest.raises(NetworkError):
        Network([("a", "b", ohms)])


def test_unjoined_groups_are_refused():
    network = Network([("a", "b", 1.0), ("c", "d", 1.0)])
    with pytest.raises(NetworkError, match="no resistor path"):
        network.resistance(["a"], ["d"])


def test_a_node_on_both_sides_is_refused():
    network = Network([("a", "b", 1.0)])
    with pytest.raises(NetworkError, match="both sides"):
        network.resistance(["a", "b"], ["b"])


def test_unknown_node_is_refused():
    with pytest.raises(NetworkError, match="has no resistor"):
        Network([("a", "b", 1.0)]).resistance(["a"], ["z"])


def test_empty_groups_are_refused():
    network = Network([("a", "b", 1.0)])
    with pytest.raises(NetworkError):
        network.resistance([], ["b"])
    with pytest.raises(NetworkError):
        network.resistance(["a"], [])
    with pytest.raises(NetworkError):
        network.weighted_resistance({"a": 0.0}, ["b"])
