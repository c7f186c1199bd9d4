# ============================================================================
# test_model.py           known answers of the VCO model
# ============================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from skavco import model
from skavco.model import ModelError

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench()
LOSSLESS = model.Coil(half_ohm=0.0)


# ----------------------------------------------------------------------------
# Tank equation
# ----------------------------------------------------------------------------
def test_lc_resonance_of_1_nh_and_1_pf():
    assert model.lc_resonance_hz(1e-9, 1e-12) == pytest.approx(5.0329212104487e9, rel=1e-12)


def test_lossless_tank_with_a_sine_oscillates_at_its_lc_resonance():
    capacitance = 400e-15
    sine = model.Waveform((0.0, 0.6), (0.0, 0.0))
    expected = 1 / (2 * math.pi * math.sqrt(LOSSLESS.differential_h * capacitance))
    assert model.oscillation_hz(capacitance, 800e-15, sine, LOSSLESS) == pytest.approx(
        expected, rel=1e-9)


def test_differential_inductance_is_11_nh():
    assert model.Coil().differential_h == pytest.approx(11.008e-9, rel=1e-12)


def test_coil_loss_lowers_the_resonance_by_its_q():
    capacitance = 400e-15
    sine = model.Waveform((0.0, 0.6), (0.0, 0.0))
    lossy = model.oscillation_hz(capacitance, 800e-15, sine, model.Coil())
    lossless = model.oscillation_hz(capacitance, 800e-15, sine, LOSSLESS)
    # a series R L resonates where w^2 = 1 / (L C) - (R / L)^2
    resistance, inductance = 14.0, model.Coil().differential_h
    expected = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)
    assert lossy == pytest.approx(expected, rel=1e-9)
    assert lossy < lossless


def test_third_harmonic_pulls_the_frequency_down():
    capacitance = 400e-15
    sine = model.Waveform((0.0, 0.6), (0.0, 0.0))
    with_third = model.Waveform((0.0, 0.6, 0.0, 0.1), (0.0, 0.0, 0.0, 0.0))
    plain = model.oscillation_hz(capacitance, 800e-15, sine, LOSSLESS)
    pulled = model.oscillation_hz(capacitance, 800e-15, with_third, LOSSLESS)
    # B(w) + (1/6)^2 B(3w) = 0 with B = w C - 1/(w L), solved by hand:
    # w^2 L C (1 + 3 r) = 1 + r / 3 with r = 1/36
    ratio = 1 / 36
    expected = plain * math.sqrt((1 + ratio / 3) / (1 + 3 * ratio))
    assert pulled == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Varactor
# ----------------------------------------------------------------------------
def tank_with_varactor(low_f: float, high_f: float, gate_ratio: float) -> model.Tank:
    return model.Tank(base_f=300e-15, bit_f=(10e-15, 20e-15, 40e-15, 80e-15),
                      base_s=1e-3, bit_s=(1e-5, 2e-5, 4e-5, 8e-5),
                      common_base_f=700e-15, common_bit_f=(1e-15, 2e-15, 3e-15, 4e-15),
                      varactor_vtune_v=(0.0, 0.5499, 0.5501, 1.2),
                      varactor_f=(low_f, low_f, high_f, high_f), gate_ratio=gate_ratio)


def test_flat_varactor_keeps_its_capacitance_under_swing():
    tank = tank_with_varactor(50e-15, 50e-15, 0.8)
    assert tank.large_signal_varactor_f(0.55, 0.6) == pytest.approx(50e-15, rel=1e-9)


def test_step_varactor_centred_on_vtune_averages_its_two_values():
    tank = tank_with_varactor(20e-15, 60e-15, 0.8)
    assert tank.large_signal_varactor_f(0.55, 0.6) == pytest.approx(40e-15, rel=1e-3)


def test_codes_add_their_bits():
    tank = tank_with_varactor(50e-15, 50e-15, 0.8)
    assert tank.differential_f(0, 0.55, 0.6) == pytest.approx(300e-15, rel=1e-9)
    assert tank.differential_f(15, 0.55, 0.6) == pytest.approx(450e-15, rel=1e-9)
    assert tank.differential_f(5, 0.55, 0.6) == pytest.approx(350e-15, rel=1e-9)
    assert tank.conductance_s(10) == pytest.approx(1.1e-3, rel=1e-9)
    with pytest.raises(ModelError):
        tank.differential_f(16, 0.55, 0.6)


# ----------------------------------------------------------------------------
# Phase noise and figure of merit
# ----------------------------------------------------------------------------
def test_leeson_against_a_hand_calculation():
    # A = 0.85 V, Rp = 1260 ohm, Q = 7.5, F = 2, 27 C, 2.44 GHz at 2.5 MHz:
    # Ps = 0.7225 / 2520 = 2.8671e-4 W, 2 F k T / Ps = 5.7816e-17 /Hz,
    # (f0 / (2 Q df))^2 = 65.067^2 = 4233.7, product 2.4478e-13 = -126.11 dBc/Hz
    power = model.loaded_resistance_ohm(0.85, 2.8671e-4)
    assert power == pytest.approx(1260, rel=1e-4)
    estimate = model.leeson_dbc_hz(2.5e6, 2.44e9, 7.5, 0.85 ** 2 / (2 * 1260), 2.0, 27.0)
    assert estimate == pytest.approx(-126.11, abs=0.1)


def test_leeson_doubles_with_the_noise_factor_and_the_offset_halved():
    base = model.leeson_dbc_hz(2.5e6, 2.44e9, 7.5, 2.8e-4, 2.0, 27.0)
    assert model.leeson_dbc_hz(2.5e6, 2.44e9, 7.5, 2.8e-4, 4.0, 27.0) - base == pytest.approx(
        10 * math.log10(2), abs=1e-9)
    assert model.leeson_dbc_hz(1.25e6, 2.44e9, 7.5, 2.8e-4, 2.0, 27.0) - base == pytest.approx(
        20 * math.log10(2), abs=1e-9)


def test_fom_against_a_hand_calculation():
    # 120 + 20 log10(2.4e9 / 2.5e6) - 10 log10(0.2 mW / 1 mW)
    # = 120 + 59.645 + 6.990 = 186.635
    assert model.fom_dbc_hz(-120.0, 2.4e9, 2.5e6, 0.2e-3) == pytest.approx(186.635, abs=0.001)


def test_noise_factor_of_the_loaded_tank_alone_is_one():
    kt = model.thermal_noise_w_per_hz(27.0)
    assert model.noise_factor(4 * kt / 970.0, 970.0, 27.0) == pytest.approx(1.0)
    assert model.noise_factor(2 * 4 * kt / 970.0, 970.0, 27.0) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        model.noise_factor(float("nan"), 970.0, 27.0)
    with pytest.raises(ModelError):
        model.noise_factor(1e-23, 0.0, 27.0)


# ----------------------------------------------------------------------------
# Worst code
# ----------------------------------------------------------------------------
def test_worst_phase_noise_in_both_orders():
    assert model.worst_highest({3: -121.0, 12: -118.5}) == (12, -118.5)
    assert model.worst_highest({12: -118.5, 3: -121.0}) == (12, -118.5)
    assert model.worst_highest([-118.5, -121.0]) == (0, -118.5)
    assert model.worst_highest([-121.0, -118.5]) == (1, -118.5)


def test_worst_fom_in_both_orders():
    assert model.worst_lowest({0: 189.0, 15: 187.5}) == (15, 187.5)
    assert model.worst_lowest({15: 187.5, 0: 189.0}) == (15, 187.5)


def test_frequency_errors_sign_and_size():
    errors = model.frequency_errors_pct({0: 2.02e9, 1: 1.98e9}, {0: 2.0e9, 1: 2.0e9})
    assert errors[0] == pytest.approx(1.0)
    assert errors[1] == pytest.approx(-1.0)
    with pytest.raises(ModelError):
        model.frequency_errors_pct({0: 2.0e9}, {1: 2.0e9})


# ----------------------------------------------------------------------------
# Harmonics of a record
# ----------------------------------------------------------------------------
def test_harmonics_of_a_known_signal_on_uneven_steps():
    frequency = 2.4e9
    rng = np.random.default_rng(5)
    time = np.sort(rng.uniform(0, 40 / frequency, 40000))
    signal = 0.3 + 0.5 * np.cos(2 * np.pi * frequency * time + 0.4) \
        + 0.1 * np.cos(4 * np.pi * frequency * time)
    amplitudes = model.harmonic_amplitudes_v(time, signal, frequency, 30, harmonics=3)
    assert amplitudes == pytest.approx((0.3, 0.5, 0.1, 0.0), abs=2e-3)


def test_harmonics_need_the_periods_in_the_record():
    time = np.linspace(0, 1e-9, 1000)
    with pytest.raises(ModelError):
        model.harmonic_amplitudes_v(time, np.sin(2e10 * time), 2.4e9, 30)


# ----------------------------------------------------------------------------
# Reading the block simulations
# ----------------------------------------------------------------------------
def synthetic_tank_output(tank_f: dict[int, float], common_f: dict[int, float],
                          conductance_s: dict[int, float], sweep_f: dict[float, float]) -> str:
    """ngspice lines for a tank of known capacitance, coil included."""
    coil = model.Coil()
    frequency, common_frequency = bench.TANK_HZ, 2 * bench.TANK_HZ
    lines = []
    for code, capacitance in tank_f.items():
        admittance = conductance_s[code] + 2j * math.pi * frequency * capacitance
        impedance = 1 / (admittance + coil.differential_admittance_s(frequency))
        lines.append(f"tank dm {code} 0.55 {frequency:g} {impedance.real:.12e} {impedance.imag:.12e}")
        common = 2j * math.pi * common_frequency * common_f[code] + coil.common_admittance_s(
            common_frequency)
        impedance = 2 / common
        lines.append(f"tank cm {code} 0.55 {common_frequency:g} {impedance.real:.12e} "
                     f"{impedance.imag:.12e}")
    lines.append("varactor_gate_ratio 0.81")
    for vtune, capacitance in sweep_f.items():
        admittance = 1e-3 + 2j * math.pi * frequency * capacitance
        impedance = 1 / (admittance + coil.differential_admittance_s(frequency))
        lines.append(f"tank dm 8 {vtune:g} {frequency:g} {impedance.real:.12e} {impedance.imag:.12e}")
    return "\n".join(lines)


def known_tank_output() -> str:
    tank_f = {0: 340e-15, 1: 347e-15, 2: 354e-15, 4: 368e-15, 8: 396e-15}
    common_f = {0: 900e-15, 1: 901e-15, 2: 902e-15, 4: 904e-15, 8: 908e-15}
    conductance = {0: -1.8e-3, 1: -1.79e-3, 2: -1.78e-3, 4: -1.76e-3, 8: -1.72e-3}
    sweep = {v: 396e-15 + 20e-15 * math.tanh((v - 0.5) / 0.1) for v in bench.VTUNE_SWEEP_V}
    return synthetic_tank_output(tank_f, common_f, conductance, sweep)


def test_read_tank_recovers_the_known_capacitances():
    tank = bench.read_tank(known_tank_output(), model.Coil())
    assert tank.base_f == pytest.approx(340e-15, rel=1e-6)
    assert tank.bit_f == pytest.approx((7e-15, 14e-15, 28e-15, 56e-15), rel=1e-5)
    assert tank.bit_s == pytest.approx((1e-5, 2e-5, 4e-5, 8e-5), rel=1e-4)
    assert tank.common_bit_f == pytest.approx((1e-15, 2e-15, 4e-15, 8e-15), rel=1e-4)
    assert tank.gate_ratio == pytest.approx(0.81)
    assert tank.small_signal_varactor_f(0.9) == pytest.approx(
        396e-15 + 20e-15 * math.tanh(4), rel=1e-6)


def test_read_tank_fails_on_a_missing_code():
    lines = [line for line in known_tank_output().splitlines()
             if not line.startswith("tank cm 4 ")]
    with pytest.raises(ModelError):
        bench.read_tank("\n".join(lines), model.Coil())


def test_read_tank_fails_on_a_garbled_line():
    text = known_tank_output().replace("tank dm 2 0.55", "tank dm 2 0.55 extra", 1)
    with pytest.raises(ModelError):
        bench.read_tank(text, model.Coil())
    text = known_tank_output().replace("varactor_gate_ratio 0.81", "varactor_gate_ratio nan")
    with pytest.raises(ModelError):
        bench.read_tank(text, model.Coil())


def test_read_tank_fails_on_no_output():
    with pytest.raises(ModelError):
        bench.read_tank("", model.Coil())


def test_read_port_noise():
    output = "point 0.46 0.46 0.28 0.28\nnoise_total 6.4e-12 4.7e-09\n"
    assert bench.read_port_noise(output) == pytest.approx(6.4e-12 ** 2)
    with pytest.raises(ModelError):
        bench.read_port_noise("point 0.46 0.46 0.28 0.28\n")
    with pytest.raises(ModelError):
        bench.read_port_noise("noise_total 6.4e-12\n")
    with pytest.raises(ModelError):
        bench.read_port_noise("noise_total 6.4e-12 abc\n")


NETLIST = """* test
.subckt core tankp tankn vddc vdd12 vss ibias pd code0 code1 code2 code3 vtune
X8 tankn gaten cs vss sg13_lv_nmos ad=0.95p w=5u l=0.13u
X16 cs gatep tankp vss sg13_lv_nmos ad=1.7p w=5u l=0.13u
X6 cs xfooter_gate vss vss sg13_lv_nmos w=5u l=0.13u
X9 vtune xvar_gatep vtune vss sg13_lv_nmos w=2u l=1u
.ends core
"""


def test_varactor_gate_of_a_drawn_core():
    assert bench.varactor_gate(bench.core_lines(NETLIST)) == "xdut.xcore.xvar_gatep"


def test_netlist_without_the_drawn_core_fails():
    with pytest.raises(ModelError):
        bench.core_lines(NETLIST.replace("core", "other"))
    schematic = NETLIST.replace("xvar_gatep", "xvar.gatep")
    with pytest.raises(ModelError):
        bench.varactor_gate(bench.core_lines(schematic))


def steady_record(current_drift: float, swing_drift: float):
    frequency = 2.4e9
    time = np.linspace(0, 120e-9, 60001)
    ramp = (time - time[-1]) / bench.WINDOW_S
    # a rectified ripple that peaks at over twice its mean, as the core's does
    current = -0.7e-3 * (1 + current_drift * ramp) * np.pi / 2 * np.abs(
        np.sin(np.pi * frequency * time))
    tank = 0.3 * (1 + swing_drift * ramp) * np.sin(2 * np.pi * frequency * time)
    crossings = np.arange(252, 289) / frequency
    return time, current, tank, crossings


def test_mean_over_whole_periods_of_a_ripple():
    time, current, _, crossings = steady_record(0.0, 0.0)
    assert bench.mean_between(time, current, crossings[0], crossings[-1]) == pytest.approx(
        -0.7e-3, rel=1e-4)
    with pytest.raises(ModelError):
        bench.mean_between(time, current, -1e-9, crossings[-1])


def test_steady_record_passes_and_a_drifting_one_fails():
    bench.check_steady("steady", *steady_record(0.0, 0.0))
    with pytest.raises(ModelError):
        bench.check_steady("current", *steady_record(0.02, 0.0))
    with pytest.raises(ModelError):
        bench.check_steady("current falling", *steady_record(-0.02, 0.0))
    with pytest.raises(ModelError):
        bench.check_steady("swing", *steady_record(0.0, 0.02))
