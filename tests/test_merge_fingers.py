# ============================================================================
# test_merge_fingers.py   parallel fingers of an extraction merged with m
# ============================================================================
import pytest

from skavco import merge_fingers
from skavco.merge_fingers import MergeError

NMOS = "sg13_lv_nmos"


def finger(name, drain, gate, source, ad="0.76p", as_="1.36p", w="5u", l="0.13u", model=NMOS):
    return (f"{name} {drain} {gate} {source} vss {model} ad={ad} pd=4.38u as={as_} ps=8.76u "
            f"w={w} l={l} pre_layout=0\n")


def subckt(*lines):
    return [".subckt core a b c\n", *lines, "C0 a vss 1f\n", ".ends core\n"]


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_three_fingers_one_device():
    lines, before, after = merge_fingers.merge(subckt(*(finger(f"X{i}", "a", "g", "b") for i in range(3))))
    assert (before, after) == (3, 1)
    (words,) = devices(lines)
    assert words[1:6] == ["a", "g", "b", "vss", NMOS]
    assert parameters(words)["m"] == "3"
    assert parameters(words)["w"] == "5u"
    assert "C0 a vss 1f\n" in lines


def test_flipped_finger_swaps_its_diffusion():
    lines, _, after = merge_fingers.merge(subckt(finger("X0", "a", "g", "b", ad="1p", as_="3p"),
                                                 finger("X1", "b", "g", "a", ad="1p", as_="3p")))
    assert after == 1
    p = parameters(devices(lines)[0])
    assert float(p["ad"]) == pytest.approx(2e-12)
    assert float(p["as"]) == pytest.approx(2e-12)


def test_unequal_diffusion_is_averaged_in_either_order():
    for order in ((("1p", "1p"), ("3p", "3p")), (("3p", "3p"), ("1p", "1p"))):
        lines, _, _ = merge_fingers.merge(subckt(*(finger(f"X{i}", "a", "g", "b", ad=ad, as_=as_)
                                                   for i, (ad, as_) in enumerate(order))))
        assert float(parameters(devices(lines)[0])["ad"]) == pytest.approx(2e-12)


@pytest.mark.parametrize("second", [
    finger("X1", "a", "h", "b"),
    finger("X1", "a", "g", "c"),
    finger("X1", "a", "g", "b", w="4u"),
    finger("X1", "a", "g", "b", l="0.25u"),
    finger("X1", "a", "g", "b", model="sg13_lv_pmos"),
])
def test_different_devices_stay_apart(second):
    _, before, after = merge_fingers.merge(subckt(finger("X0", "a", "g", "b"), second))
    assert (before, after) == (2, 2)


@pytest.mark.parametrize("bad", [
    "X0 a g b vss sg13_lv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=5u\n",
    "X0 a g b vss sg13_lv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=5u l=0.13u m=2\n",
    "X0 a g b vss sg13_lv_nmos ad=nan pd=4u as=0.7p ps=4u w=5u l=0.13u\n",
    "X0 a g b vss sg13_lv_nmos ad=0.7q pd=4u as=0.7p ps=4u w=5u l=0.13u\n",
    "X0 a g b vss sg13_lv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=-5u l=0.13u\n",
])
def test_unreadable_device_fails(bad):
    with pytest.raises(MergeError):
        merge_fingers.merge(subckt(bad))


def test_netlist_without_devices_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge(subckt())


def test_unclosed_subcircuit_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge([".subckt core a\n", finger("X0", "a", "g", "b")])
