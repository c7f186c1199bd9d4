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


# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------
NAN = float("nan")
INF = float("inf")


def plain_oscillator(**changes) -> model.Oscillator:
    tank = tank_with_varactor(20e-15, 60e-15, 0.8)
    waveform = model.Waveform((0.0, 0.6, 0.0, 0.05), (0.3, 0.0, 0.04, 0.0))
    fields = dict(tank=tank, waveform=waveform, core_power_w=0.2e-3, vddc_v=0.28,
                  temperature_c=27.0, port_noise=4e-23)
    fields.update(changes)
    return model.Oscillator(**fields)


@pytest.mark.parametrize("call", [
    lambda: model.lc_resonance_hz(1e-9, NAN),
    lambda: model.lc_resonance_hz(INF, 1e-12),
    lambda: model.lc_resonance_hz(-1e-9, 1e-12),
    lambda: model.loaded_q(970.0, -400e-15, 2.4e9),
    lambda: model.loaded_q(NAN, 400e-15, 2.4e9),
    lambda: model.loaded_resistance_ohm(NAN, 0.2e-3),
    lambda: model.loaded_resistance_ohm(0.6, -0.2e-3),
    lambda: model.noise_factor(INF, 970.0, 27.0),
    lambda: model.leeson_dbc_hz(2.5e6, 2.44e9, INF, 2.8e-4, 2.0, 27.0),
    lambda: model.leeson_dbc_hz(2.5e6, 2.44e9, 7.5, 2.8e-4, 2.0, NAN),
    lambda: model.fom_dbc_hz(NAN, 2.4e9, 2.5e6, 0.2e-3),
    lambda: model.fom_dbc_hz(-120.0, 2.4e9, 0.0, 0.2e-3),
    lambda: model.thermal_noise_w_per_hz(-300.0),
    lambda: model.frequency_errors_pct({}, {}),
    lambda: model.frequency_errors_pct({0: NAN}, {0: 2.0e9}),
    lambda: model.worst_highest({}),
    lambda: model.worst_highest({0: -120.0, 1: NAN}),
    lambda: model.worst_lowest([]),
    lambda: model.Coil(half_h=-1e-9),
    lambda: model.Coil(coupling=1.2),
    lambda: model.Coil(half_ohm=NAN),
    lambda: model.Coil().differential_admittance_s(NAN),
    lambda: model.Waveform((), ()),
    lambda: model.Waveform((0.0, NAN), (0.0, 0.0)),
    lambda: model.Waveform((0.0, 0.6), (0.0,)),
    lambda: model.Waveform((0.0, 0.6), (0.0, -0.1)),
    lambda: tank_with_varactor(NAN, 60e-15, 0.8),
    lambda: tank_with_varactor(-20e-15, 60e-15, 0.8),
    lambda: tank_with_varactor(20e-15, 60e-15, -0.8),
    lambda: tank_with_varactor(20e-15, 60e-15, 0.8).large_signal_varactor_f(0.55, -0.6),
    lambda: tank_with_varactor(20e-15, 60e-15, 0.8).small_signal_varactor_f(NAN),
    lambda: tank_with_varactor(20e-15, 60e-15, 0.8).differential_f(2.5, 0.55, 0.6),
    lambda: model.reactive_power_var(2.4e9, -400e-15, 800e-15,
                                     model.Waveform((0.0, 0.6), (0.0, 0.0)), model.Coil()),
    lambda: model.oscillation_hz(NAN, 800e-15, model.Waveform((0.0, 0.6), (0.0, 0.0))),
    lambda: model.harmonic_amplitudes_v(np.array([]), np.array([]), 2.4e9, 1),
    lambda: model.harmonic_amplitudes_v(np.linspace(0, 1e-8, 100), np.full(100, NAN), 2.4e9, 1),
    lambda: model.harmonic_amplitudes_v(np.linspace(0, 1e-8, 100), np.zeros(100), NAN, 1),
    lambda: model.harmonic_amplitudes_v(np.linspace(0, 1e-8, 100), np.zeros(100), 2.4e9, 0),
    lambda: plain_oscillator(core_power_w=-0.2e-3),
    lambda: plain_oscillator(port_noise=NAN),
    lambda: plain_oscillator(reference_code=16),
    lambda: plain_oscillator().frequency_hz(0, 0.55, extra_f=NAN),
    lambda: plain_oscillator().pushing_hz_per_v(8, step_v=0.0),
])
def test_bad_input_is_refused(call):
    with pytest.raises(ModelError):
        call()


def test_tank_sweep_must_rise():
    tank = tank_with_varactor(20e-15, 60e-15, 0.8)
    with pytest.raises(ModelError):
        model.Tank(**{**tank.__dict__, "varactor_vtune_v": (0.0, 0.6, 0.5, 1.2)})
    with pytest.raises(ModelError):
        model.Tank(**{**tank.__dict__, "bit_f": (1e-15, 2e-15, 3e-15)})


# ----------------------------------------------------------------------------
# Frequency modulation
# ----------------------------------------------------------------------------
def test_fm_term_against_a_hand_calculation():
    # (100 MHz/V x 38 nV)^2 / (2 x (2.5 MHz)^2) = 14.44 / 1.25e13 = 1.1552e-12,
    # -119.37 dBc/Hz; twice the gain is 6.02 dB more and the sign does not count
    term = model.fm_noise_per_hz(100e6, 38e-9, 2.5e6)
    assert term == pytest.approx(1.1552e-12, rel=1e-9)
    assert model.dbc_hz(term) == pytest.approx(-119.374, abs=1e-3)
    assert model.dbc_hz(model.fm_noise_per_hz(200e6, 38e-9, 2.5e6)) - model.dbc_hz(term) \
        == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert model.fm_noise_per_hz(-100e6, 38e-9, 2.5e6) == pytest.approx(term, rel=1e-12)
    assert model.fm_noise_per_hz(100e6, 38e-9, 1.25e6) == pytest.approx(4 * term, rel=1e-12)


@pytest.mark.parametrize("arguments", [(NAN, 38e-9, 2.5e6), (100e6, -38e-9, 2.5e6),
                                       (100e6, 38e-9, 0.0), (100e6, INF, 2.5e6)])
def test_fm_term_refuses_bad_input(arguments):
    with pytest.raises(ModelError):
        model.fm_noise_per_hz(*arguments)


def test_pair_of_gates_against_a_hand_calculation():
    # 39 nV own on each gate, 38 nV shared, 50 MHz/V a side:
    # own = 2 (50 MHz/V x 39 nV)^2 / (2 df^2) = 1.95^2 / 6.25e12 = 6.084e-13, -122.16
    # shared = (100 MHz/V x 38 nV)^2 / (2 df^2) = 1.1552e-12, -119.37
    own_v, shared_v = 39e-9, 38e-9
    node = math.sqrt(own_v ** 2 + shared_v ** 2)
    difference = math.sqrt(2) * own_v
    own, shared = model.pair_fm_noise_per_hz(50e6, 50e6, node, node, difference, 2.5e6)
    assert own == pytest.approx(6.084e-13, rel=1e-9)
    assert shared == pytest.approx(1.1552e-12, rel=1e-9)
    assert model.dbc_hz(own) == pytest.approx(-122.158, abs=1e-3)


def test_shared_noise_cancels_between_opposite_sensitivities():
    own, shared = model.pair_fm_noise_per_hz(50e6, -50e6, 38e-9, 38e-9, 0.0, 2.5e6)
    assert shared == pytest.approx(0.0, abs=1e-30)
    assert own == pytest.approx(0.0, abs=1e-30)
    own, shared = model.pair_fm_noise_per_hz(50e6, 50e6, 38e-9, 38e-9, 0.0, 2.5e6)
    assert shared == pytest.approx(model.fm_noise_per_hz(100e6, 38e-9, 2.5e6), rel=1e-9)


def test_uncorrelated_sides_count_once_each():
    # no shared part: each side with its own gain, 30 and 70 MHz/V
    own, shared = model.pair_fm_noise_per_hz(30e6, 70e6, 40e-9, 20e-9,
                                             math.hypot(40e-9, 20e-9), 1e6)
    assert shared == pytest.approx(0.0, abs=1e-25)
    assert own == pytest.approx(model.fm_noise_per_hz(30e6, 40e-9, 1e6)
                                + model.fm_noise_per_hz(70e6, 20e-9, 1e6), rel=1e-9)


def test_pair_densities_that_cannot_be_refused():
    with pytest.raises(ModelError):
        model.pair_fm_noise_per_hz(50e6, 50e6, 10e-9, 10e-9, 50e-9, 2.5e6)
    with pytest.raises(ModelError):
        model.pair_fm_noise_per_hz(50e6, 50e6, NAN, 10e-9, 10e-9, 2.5e6)


def test_terms_add_as_powers():
    # 1.0965e-12 + 1e-13 = 1.1965e-12 for -119.6 and -130
    assert model.power_sum_dbc_hz([-120.0, -120.0]) == pytest.approx(-116.990, abs=1e-3)
    assert model.power_sum_dbc_hz([-119.6, -130.0]) == pytest.approx(-119.2210, abs=1e-3)
    for bad in ([], [-120.0, NAN]):
        with pytest.raises(ModelError):
            model.power_sum_dbc_hz(bad)
    for bad in (0.0, -1e-12, NAN):
        with pytest.raises(ModelError):
            model.dbc_hz(bad)


def test_sensitivity_sign_and_size():
    assert model.sensitivity_hz_per_v(2.401e9, 2.399e9, 0.01) == pytest.approx(100e6)
    assert model.sensitivity_hz_per_v(2.399e9, 2.401e9, 0.01) == pytest.approx(-100e6)
    with pytest.raises(ModelError):
        model.sensitivity_hz_per_v(2.401e9, NAN, 0.01)


def test_spectrum_interpolates_a_flicker_slope_exactly():
    offsets = tuple(1e5 * 10 ** (k / 10) for k in range(21))
    spectrum = model.Spectrum(offsets, tuple(1e-6 / math.sqrt(f) for f in offsets))
    assert spectrum.at(2.5e6) == pytest.approx(1e-6 / math.sqrt(2.5e6), rel=1e-9)
    with pytest.raises(ModelError):
        spectrum.at(2e7)
    with pytest.raises(ModelError):
        model.Spectrum((1e5, 1e6), (1e-9, -1e-9))
    with pytest.raises(ModelError):
        model.Spectrum((1e6, 1e5), (1e-9, 1e-9))
    with pytest.raises(ModelError):
        model.Spectrum((), ())


def test_worst_point_over_codes_and_tuning_in_both_orders():
    points = {(0, 0.45): -117.2, (15, 0.9): -121.0, (3, 0.55): -118.4}
    assert model.worst_highest(points) == ((0, 0.45), -117.2)
    assert model.worst_highest(dict(reversed(list(points.items())))) == ((0, 0.45), -117.2)


def test_tank_with_another_varactor_curve():
    tank = tank_with_varactor(20e-15, 60e-15, 0.8)
    shifted = tank.with_varactor(tuple(c + 5e-15 for c in tank.varactor_f))
    for vtune in (0.2, 0.55, 0.9):
        assert shifted.differential_f(3, vtune, 0.6) - tank.differential_f(3, vtune, 0.6) \
            == pytest.approx(5e-15, rel=1e-6)


def flat_spectrum(density: float) -> model.Spectrum:
    return model.Spectrum((1e5, 1e7), (density, density))


def node_noise(oscillator: model.Oscillator, gate_shift_f: float) -> model.NodeNoise:
    """Gates that each add gate_shift_f per 10 mV up, other nodes silent."""
    curve = oscillator.tank.varactor_f
    up = {side: tuple(c + gate_shift_f for c in curve) for side in "pn"}
    down = {side: tuple(c - gate_shift_f for c in curve) for side in "pn"}
    gates = {0.55: {"p": flat_spectrum(math.hypot(39e-9, 38e-9)),
                    "n": flat_spectrum(math.hypot(39e-9, 38e-9)),
                    "difference": flat_spectrum(math.sqrt(2) * 39e-9)}}
    slopes, spectra = {}, {}
    for state in model.NODE_STATES:
        for bit in range(model.BITS):
            for node in (f"sw{bit}p", f"sw{bit}n"):
                slopes[(node, state)] = 0.0
                spectra[(node, state)] = flat_spectrum(0.0)
            spectra[(f"sw{bit}", state)] = flat_spectrum(0.0)
        slopes[("bias", state)] = 1e-15 if state == "on" else 0.5e-15
        spectra[("bias", state)] = flat_spectrum(10e-9)
        # the pair's gates: 8 nV shared with the other gate and 17 nV of their own,
        # with 0.5 fF/V each at code 15 and half of it at code 0
        for node in ("pgp", "pgn"):
            slopes[(node, state)] = 0.5e-15 if state == "on" else 0.25e-15
            spectra[(node, state)] = flat_spectrum(math.hypot(8e-9, 17e-9))
        spectra[("pg", state)] = flat_spectrum(math.sqrt(2) * 17e-9)
        slopes[("cs", state)] = 0.0
        spectra[("cs", state)] = flat_spectrum(0.0)
    return model.NodeNoise(step_v=0.01, gate_up_f=up, gate_down_f=down, gate_spectra=gates,
                           capacitance_slope_f_per_v=slopes, node_spectra=spectra)


def test_node_noise_terms_follow_the_tank_equation():
    oscillator = plain_oscillator()
    nodes = node_noise(oscillator, 0.5e-15)
    per_farad = (oscillator.frequency_hz(5, 0.55, extra_f=1e-15)
                 - oscillator.frequency_hz(5, 0.55, extra_f=-1e-15)) / 2e-15
    assert per_farad < 0
    gains = nodes.sensitivities(oscillator, 5, 0.55)
    # each gate adds 0.5 fF per 10 mV, 50 fF/V
    assert gains["gatep"] == pytest.approx(per_farad * 50e-15, rel=1e-3)
    assert gains["gaten"] == pytest.approx(per_farad * 50e-15, rel=1e-3)
    assert gains["bias_on"] == pytest.approx(per_farad * 1e-15, rel=1e-6)
    terms = nodes.terms_per_hz(oscillator, 5, 0.55, sensitivities=gains)
    own, shared = model.pair_fm_noise_per_hz(gains["gatep"], gains["gaten"],
                                             math.hypot(39e-9, 38e-9), math.hypot(39e-9, 38e-9),
                                             math.sqrt(2) * 39e-9, model.OFFSET_HZ)
    assert terms["vargate"] == pytest.approx(own, rel=1e-9)
    assert terms["varshared"] == pytest.approx(shared, rel=1e-9)
    # the pair's gates at the larger state's terms; the bias node makes no term
    assert gains["pgp_on"] == pytest.approx(per_farad * 0.5e-15, rel=1e-6)
    pair_own, pair_shared = model.pair_fm_noise_per_hz(
        gains["pgp_on"], gains["pgn_on"], math.hypot(8e-9, 17e-9), math.hypot(8e-9, 17e-9),
        math.sqrt(2) * 17e-9, model.OFFSET_HZ)
    assert terms["pairgate"] == pytest.approx(pair_own + pair_shared, rel=1e-9)
    assert pair_own == pytest.approx(2 * model.fm_noise_per_hz(gains["pgp_on"], 17e-9,
                                                               model.OFFSET_HZ), rel=1e-6)
    assert "bias" not in terms
    assert tuple(terms) == model.FM_TERMS
    assert terms["array"] == 0.0
    assert terms["leeson"] == pytest.approx(
        10 ** (oscillator.phase_noise_dbc_hz(5, 0.55) / 10), rel=1e-9)
    assert nodes.phase_noise_dbc_hz(oscillator, 5, 0.55, sensitivities=gains) == pytest.approx(
        model.dbc_hz(sum(terms.values())), rel=1e-12)
    with pytest.raises(ModelError):
        nodes.terms_per_hz(oscillator, 5, 0.6)


# ----------------------------------------------------------------------------
# Reading the frequency-modulation runs
# ----------------------------------------------------------------------------
def fm_offsets() -> list[float]:
    low, high = bench.FM_OFFSETS_HZ
    count = round(bench.FM_POINTS_PER_DECADE * math.log10(high / low)) + 1
    return [low * 10 ** (k / bench.FM_POINTS_PER_DECADE) for k in range(count)]


def synthetic_fm_output(vtunes=(0.45, 0.55)) -> str:
    lines = []
    labels = {(0, vtune): ("gatep", "gaten", "gate", "vgb") for vtune in vtunes}
    nodes = ["bias", "cs", *bench.SWITCH_NODES, *(f"sw{bit}" for bit in range(4)),
             *bench.PAIR_GATE_NODES, "pg"]
    for code in bench.STATE_CODES.values():
        labels[(code, 0.55)] = labels.get((code, 0.55), ()) + tuple(nodes)
    for (code, vtune), names in labels.items():
        for index, name in enumerate(names):
            for offset in fm_offsets():
                density = (index + 1) * 1e-9 * (1 + code) * math.sqrt(1e6 / offset)
                lines.append(f"fm_noise {code} {vtune:.2f} {name} {offset:.6g} {density:.6e}")
    return "\n".join(lines)


def test_read_fm_noise_recovers_the_densities():
    gates, nodes = bench.read_fm_noise(synthetic_fm_output(), (0.45, 0.55))
    assert gates[0.45]["p"].at(1e6) == pytest.approx(1e-9, rel=1e-5)
    assert gates[0.55]["difference"].at(4e6) == pytest.approx(3e-9 / 2, rel=1e-5)
    assert nodes[("cs", "on")].at(1e6) == pytest.approx(2e-9 * 16, rel=1e-5)
    assert nodes[("sw3", "off")].at(1e6) == pytest.approx(18e-9, rel=1e-5)


def test_read_fm_noise_fails_on_missing_or_garbled_output():
    text = synthetic_fm_output()
    with pytest.raises(ModelError):
        bench.read_fm_noise(text, (0.45, 0.55, 0.9))
    missing = "\n".join(line for line in text.splitlines() if " 15 0.55 sw2n " not in line)
    with pytest.raises(ModelError):
        bench.read_fm_noise(missing, (0.45, 0.55))
    short = "\n".join(line for line in text.splitlines()
                      if not line.startswith("fm_noise 0 0.45 gatep 1e+07"))
    with pytest.raises(ModelError):
        bench.read_fm_noise(short, (0.45, 0.55))
    with pytest.raises(ModelError):
        bench.read_fm_noise(text.replace("fm_noise 0 0.45 gatep 100000 ",
                                         "fm_noise 0 0.45 gatep 100000 nan ", 1), (0.45, 0.55))
    with pytest.raises(ModelError):
        bench.read_fm_noise(text.replace(" vgb 100000 ", " vgb 100000 1e-9 ", 1), (0.45, 0.55))
    with pytest.raises(ModelError):
        bench.read_fm_noise("", (0.45,))


def synthetic_hold_output(sweep=(0.0, 0.6, 1.2), slope_f_per_v=2e-15) -> str:
    coil = model.Coil()
    lines = []

    def line(name, step, code, vtune, capacitance):
        admittance = 1e-3 + 2j * math.pi * bench.TANK_HZ * capacitance
        impedance = 1 / (admittance + coil.differential_admittance_s(bench.TANK_HZ))
        lines.append(f"hold {name} {step} {code} {vtune:.2f} {bench.TANK_HZ:g} "
                     f"{impedance.real:.12e} {impedance.imag:.12e}")

    sign = {"up": 1, "down": -1}
    for vtune in sweep:
        for side in "pn":
            for step in sign:
                line(f"gate{side}", step, 8, vtune, 400e-15 + sign[step] * 0.5e-15)
    for code in bench.STATE_CODES.values():
        for name in [*bench.SINGLE_NODES, *bench.SWITCH_NODES, *bench.PAIR_GATE_NODES]:
            for step in sign:
                line(name, step, code, 0.55,
                     400e-15 + sign[step] * slope_f_per_v * bench.HOLD_STEP_V)
    return "\n".join(lines)


def test_read_holds_recovers_the_slopes():
    up, down, slopes = bench.read_holds(synthetic_hold_output(), model.Coil(), (0.0, 0.6, 1.2))
    assert up["p"] == pytest.approx((400.5e-15,) * 3, rel=1e-6)
    assert down["n"] == pytest.approx((399.5e-15,) * 3, rel=1e-6)
    assert slopes[("sw2n", "on")] == pytest.approx(2e-15, rel=1e-4)
    _, _, falling = bench.read_holds(synthetic_hold_output(slope_f_per_v=-3e-15), model.Coil(),
                                     (0.0, 0.6, 1.2))
    assert falling[("bias", "off")] == pytest.approx(-3e-15, rel=1e-4)


def test_read_holds_fails_on_missing_or_garbled_output():
    text = synthetic_hold_output()
    with pytest.raises(ModelError):
        bench.read_holds(text, model.Coil(), (0.0, 0.3, 0.6, 1.2))
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("hold cs up 15"))
    with pytest.raises(ModelError):
        bench.read_holds(missing, model.Coil(), (0.0, 0.6, 1.2))
    with pytest.raises(ModelError):
        bench.read_holds(text.replace("hold bias up", "hold bias sideways", 1), model.Coil(),
                         (0.0, 0.6, 1.2))
    with pytest.raises(ModelError):
        bench.read_holds(text.replace("hold bias up 0 0.55", "hold bias up 0 0.55 x", 1),
                         model.Coil(), (0.0, 0.6, 1.2))


def test_fm_nodes_must_be_in_the_netlist():
    with pytest.raises(ModelError):
        bench.check_fm_nodes(bench.core_lines(NETLIST))


def test_pair_gate_terms_take_the_larger_state_in_either_order():
    oscillator = plain_oscillator()
    for quiet, loud in (("off", "on"), ("on", "off")):
        nodes = node_noise(oscillator, 0.5e-15)
        spectra = dict(nodes.node_spectra)
        spectra[("pgp", quiet)] = spectra[("pgn", quiet)] = flat_spectrum(1e-12)
        spectra[("pg", quiet)] = flat_spectrum(1e-12)
        slopes = dict(nodes.capacitance_slope_f_per_v)
        slopes[("pgp", loud)] = slopes[("pgn", loud)] = 0.5e-15
        nodes = model.NodeNoise(step_v=0.01, gate_up_f=nodes.gate_up_f,
                                gate_down_f=nodes.gate_down_f, gate_spectra=nodes.gate_spectra,
                                capacitance_slope_f_per_v=slopes, node_spectra=spectra)
        gains = nodes.sensitivities(oscillator, 5, 0.55)
        terms = nodes.terms_per_hz(oscillator, 5, 0.55, sensitivities=gains)
        parts = model.pair_fm_noise_per_hz(gains[f"pgp_{loud}"], gains[f"pgn_{loud}"],
                                           math.hypot(8e-9, 17e-9), math.hypot(8e-9, 17e-9),
                                           math.sqrt(2) * 17e-9, model.OFFSET_HZ)
        assert terms["pairgate"] == pytest.approx(sum(parts), rel=1e-9)


def test_node_noise_without_the_pair_gates_fails():
    oscillator = plain_oscillator()
    nodes = node_noise(oscillator, 0.5e-15)
    spectra = {key: value for key, value in nodes.node_spectra.items() if key[0] != "pg"}
    with pytest.raises((ModelError, KeyError)):
        model.NodeNoise(step_v=0.01, gate_up_f=nodes.gate_up_f, gate_down_f=nodes.gate_down_f,
                        gate_spectra=nodes.gate_spectra,
                        capacitance_slope_f_per_v=nodes.capacitance_slope_f_per_v,
                        node_spectra=spectra)


def test_anti_correlated_varactor_gates_fold_into_one_term():
    oscillator = plain_oscillator()
    nodes = node_noise(oscillator, 0.5e-15)
    gates = {0.55: {"p": flat_spectrum(10e-9), "n": flat_spectrum(10e-9),
                    "difference": flat_spectrum(16e-9)}}
    nodes = model.NodeNoise(step_v=0.01, gate_up_f=nodes.gate_up_f, gate_down_f=nodes.gate_down_f,
                            gate_spectra=gates,
                            capacitance_slope_f_per_v=nodes.capacitance_slope_f_per_v,
                            node_spectra=nodes.node_spectra)
    gains = nodes.sensitivities(oscillator, 5, 0.55)
    terms = nodes.terms_per_hz(oscillator, 5, 0.55, sensitivities=gains)
    own, shared = model.pair_fm_noise_per_hz(gains["gatep"], gains["gaten"], 10e-9, 10e-9,
                                             16e-9, model.OFFSET_HZ)
    assert shared < 0
    assert terms["varshared"] == 0.0
    assert terms["vargate"] == pytest.approx(own + shared, rel=1e-9)
    assert terms["vargate"] > 0
