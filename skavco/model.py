# ============================================================================
# model.py                frequency and phase-noise model of the VCO
# ============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np

from skavco import measure

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
BOLTZMANN_J_PER_K     = 1.380649e-23
KELVIN_AT_0_C         = 273.15

COIL_HALF_H           = 3.44e-9      # each coupled half of the tank coil
COIL_COUPLING         = 0.6          # coupling factor k of the two halves
COIL_HALF_OHM         = 7.0          # series loss of each half

BITS                  = 4
CODES                 = 2 ** BITS
VTUNE_MIDDLE_V        = 0.55         # the tank's block simulations run here
VTUNE_RANGE_V         = (0.2, 0.9)
OFFSET_HZ             = 2.5e6        # phase-noise offset of the specification
HARMONICS             = 7            # highest harmonic in the reactive balance
INTEGRATION_POINTS    = 256          # steps over one cycle of the tank swing


class ModelError(ValueError):
    """A block simulation's output that the model cannot use."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def finite(name: str, value: float) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} {value!r} is not finite")
    return number


def positive(name: str, value: float) -> float:
    number = finite(name, value)
    if not number > 0:
        raise ModelError(f"{name} {value!r} is not positive")
    return number


def not_negative(name: str, value: float) -> float:
    number = finite(name, value)
    if number < 0:
        raise ModelError(f"{name} {value!r} is negative")
    return number


def finite_values(name: str, values: Sequence[float], length: int | None = None) -> tuple:
    values = tuple(values)
    if not values:
        raise ModelError(f"{name} is empty")
    if length is not None and len(values) != length:
        raise ModelError(f"{name} holds {len(values)} values, not {length}")
    return tuple(finite(name, value) for value in values)


# ----------------------------------------------------------------------------
# Coil
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Coil:
    half_h:   float = COIL_HALF_H
    coupling: float = COIL_COUPLING
    half_ohm: float = COIL_HALF_OHM

    def __post_init__(self):
        positive("coil half inductance", self.half_h)
        not_negative("coil half loss", self.half_ohm)
        if not 0 <= finite("coil coupling", self.coupling) < 1:
            raise ModelError(f"coil coupling {self.coupling!r} is outside 0 to 1")

    @property
    def differential_h(self) -> float:
        """Series inductance between the tank nodes, 2 L (1 + k)."""
        return 2 * self.half_h * (1 + self.coupling)

    def differential_admittance_s(self, frequency_hz: float) -> complex:
        """Admittance between the tank nodes, the halves' currents aiding."""
        omega = 2 * math.pi * positive("frequency", frequency_hz)
        return 1 / (2 * self.half_ohm + 1j * omega * self.differential_h)

    def common_admittance_s(self, frequency_hz: float) -> complex:
        """Admittance of both tank nodes together to the centre tap.

        In common mode the halves' currents oppose, so each node sees
        L (1 - k) and its own series loss.
        """
        omega = 2 * math.pi * positive("frequency", frequency_hz)
        return 2 / (self.half_ohm + 1j * omega * self.half_h * (1 - self.coupling))


def lc_resonance_hz(inductance_h: float, capacitance_f: float) -> float:
    """Resonance of a lossless LC tank, 1 / (2 pi sqrt(L C))."""
    positive("inductance", inductance_h)
    positive("capacitance", capacitance_f)
    return 1 / (2 * math.pi * math.sqrt(inductance_h * capacitance_f))


# ----------------------------------------------------------------------------
# Tank capacitance
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Tank:
    """Tank seen by the pair without the coil, from the .ac block simulations.

    The array enters as one capacitance and one conductance step per bit, so
    every code is the base plus its bits. The varactor enters as its
    small-signal C-V against VTUNE, which large_signal_varactor_f averages
    over the swing at its gate.
    """
    base_f:            float
    bit_f:             tuple[float, ...]
    base_s:            float
    bit_s:             tuple[float, ...]
    common_base_f:     float
    common_bit_f:      tuple[float, ...]
    varactor_vtune_v:  tuple[float, ...]
    varactor_f:        tuple[float, ...]
    gate_ratio:        float

    def __post_init__(self):
        positive("base capacitance", self.base_f)
        finite_values("bit capacitances", self.bit_f, BITS)
        finite("base conductance", self.base_s)
        finite_values("bit conductances", self.bit_s, BITS)
        positive("common-mode capacitance", self.common_base_f)
        finite_values("common-mode bit capacitances", self.common_bit_f, BITS)
        vtunes = finite_values("varactor sweep", self.varactor_vtune_v)
        curve = finite_values("varactor capacitance", self.varactor_f, len(vtunes))
        if len(vtunes) < 2 or any(b <= a for a, b in zip(vtunes, vtunes[1:])):
            raise ModelError("the varactor sweep needs two or more rising VTUNE points")
        if min(curve) < 0:
            raise ModelError("the varactor's capacitance is negative in its sweep")
        not_negative("varactor gate ratio", self.gate_ratio)

    def with_varactor(self, varactor_f: Sequence[float]) -> Tank:
        """The same tank with another varactor curve on the same sweep.

        The base moves by the new curve's change at mid tune, since
        differential_f takes the base as measured with the old curve there.
        """
        shifted = Tank(**{**self.__dict__, "varactor_f": tuple(varactor_f)})
        moved = (shifted.small_signal_varactor_f(VTUNE_MIDDLE_V)
                 - self.small_signal_varactor_f(VTUNE_MIDDLE_V))
        return Tank(**{**shifted.__dict__, "base_f": self.base_f + moved})

    def bits(self, code: int) -> tuple[int, ...]:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                or not 0 <= code < CODES:
            raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
        return tuple((code >> bit) & 1 for bit in range(BITS))

    def small_signal_varactor_f(self, vtune_v: float) -> float:
        """Varactor share of the differential capacitance at a DC point.

        Outside the simulated sweep the varactor is taken as fully on or off.
        """
        finite("VTUNE", vtune_v)
        return float(np.interp(vtune_v, self.varactor_vtune_v, self.varactor_f))

    def large_signal_varactor_f(self, vtune_v: float, tank_amplitude_v: float) -> float:
        """Fundamental capacitance of the varactor under the tank swing.

        The gate swings by gate_ratio times each tank node's fundamental,
        half the differential amplitude, so the channel sees VTUNE against a
        gate moving as cos(theta). The fundamental current of C(v) then gives
        C_eff = (1 / pi) * integral over one cycle of C(v(theta)) sin^2(theta).
        """
        finite("VTUNE", vtune_v)
        swing_v = self.gate_ratio * not_negative("tank amplitude", tank_amplitude_v) / 2
        theta = np.linspace(0, 2 * math.pi, INTEGRATION_POINTS, endpoint=False)
        capacitance = np.interp(vtune_v - swing_v * np.cos(theta),
                                self.varactor_vtune_v, self.varactor_f)
        return float(2 * np.mean(capacitance * np.sin(theta) ** 2))

    def differential_f(self, code: int, vtune_v: float, tank_amplitude_v: float) -> float:
        """Differential tank capacitance of a code under the swing."""
        array = sum(on * step for on, step in zip(self.bits(code), self.bit_f))
        varactor = (self.large_signal_varactor_f(vtune_v, tank_amplitude_v)
                    - self.small_signal_varactor_f(VTUNE_MIDDLE_V))
        return positive(f"code {code} differential capacitance", self.base_f + array + varactor)

    def common_f(self, code: int) -> float:
        return positive(f"code {code} common-mode capacitance", self.common_base_f + sum(
            on * step for on, step in zip(self.bits(code), self.common_bit_f)))

    def conductance_s(self, code: int) -> float:
        """Differential conductance of a code at the DC point, pair included."""
        return self.base_s + sum(on * step for on, step in zip(self.bits(code), self.bit_s))


# ----------------------------------------------------------------------------
# Oscillation frequency
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Waveform:
    """Shape of the steady tank voltage from the one transient.

    differential_v holds the amplitude of each harmonic of TANKP - TANKN
    (index 1 is the fundamental) and common_v that of (TANKP + TANKN) / 2.
    """
    differential_v: tuple[float, ...]
    common_v:       tuple[float, ...]

    def __post_init__(self):
        differential = finite_values("differential harmonics", self.differential_v)
        common = finite_values("common-mode harmonics", self.common_v, len(differential))
        if len(differential) < 2 or not differential[1] > 0:
            raise ModelError("the waveform has no fundamental")
        if min(differential + common) < 0:
            raise ModelError("a harmonic amplitude is negative")

    @property
    def amplitude_v(self) -> float:
        return self.differential_v[1]


def reactive_power_var(frequency_hz: float, differential_f: float, common_f: float,
                       waveform: Waveform, coil: Coil) -> float:
    """Net reactive power of the tank over the harmonics of its voltage.

    The odd harmonics are differential and see the differential tank, the
    even ones are common-mode and see both nodes against the coil's centre
    tap. In steady state the sum is zero (Groszkowski), which sets the
    class-D waveform's frequency below or above the linear resonance.
    """
    positive("frequency", frequency_hz)
    positive("differential capacitance", differential_f)
    positive("common-mode capacitance", common_f)
    total = 0.0
    for harmonic in range(1, len(waveform.differential_v)):
        frequency = harmonic * frequency_hz
        omega = 2 * math.pi * frequency
        if harmonic % 2:
            amplitude = waveform.differential_v[harmonic]
            susceptance = omega * differential_f + coil.differential_admittance_s(frequency).imag
        else:
            amplitude = waveform.common_v[harmonic]
            susceptance = omega * common_f + coil.common_admittance_s(frequency).imag
        total += amplitude ** 2 * susceptance / 2
    return total


def oscillation_hz(differential_f: float, common_f: float, waveform: Waveform,
                   coil: Coil = Coil()) -> float:
    """Frequency at which the tank's reactive power balances."""
    guess = lc_resonance_hz(coil.differential_h, differential_f)
    low, high = 0.5 * guess, 1.5 * guess

    def balance(frequency: float) -> float:
        return reactive_power_var(frequency, differential_f, common_f, waveform, coil)

    if balance(low) >= 0 or balance(high) <= 0:
        raise ModelError("the tank's reactive power does not change sign within half "
                         "an octave of its LC resonance")
    for _ in range(200):
        middle = (low + high) / 2
        if balance(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------
def thermal_noise_w_per_hz(temperature_c: float) -> float:
    if not finite("temperature", temperature_c) > -KELVIN_AT_0_C:
        raise ModelError(f"temperature {temperature_c!r} C is below absolute zero")
    return BOLTZMANN_J_PER_K * (temperature_c + KELVIN_AT_0_C)


def loaded_resistance_ohm(amplitude_v: float, core_power_w: float) -> float:
    """Parallel tank loss that dissipates the core's power at the amplitude.

    In steady state the core's DC power goes into the coil, the array, the
    switches' on-resistance and the footer, so A^2 / (2 Rp) = P gives the
    loaded Rp averaged over a cycle.
    """
    positive("amplitude", amplitude_v)
    positive("core power", core_power_w)
    return amplitude_v ** 2 / (2 * core_power_w)


def loaded_q(resistance_ohm: float, capacitance_f: float, frequency_hz: float) -> float:
    positive("loaded resistance", resistance_ohm)
    positive("capacitance", capacitance_f)
    positive("frequency", frequency_hz)
    return resistance_ohm * 2 * math.pi * frequency_hz * capacitance_f


def noise_factor(port_noise_a2_per_hz: float, resistance_ohm: float,
                 temperature_c: float) -> float:
    """Noise current at the tank's port over that of the loaded tank alone.

    The port noise counts every device at one operating point of the pair,
    as if that point held for the whole cycle.
    """
    positive("port noise", port_noise_a2_per_hz)
    positive("loaded resistance", resistance_ohm)
    return port_noise_a2_per_hz * resistance_ohm / (4 * thermal_noise_w_per_hz(temperature_c))


def leeson_dbc_hz(offset_hz: float, carrier_hz: float, q: float, signal_power_w: float,
                  factor: float, temperature_c: float) -> float:
    """L = 10 log10[(2 F k T / Ps) (f0 / (2 Q df))^2]."""
    for name, value in (("offset", offset_hz), ("carrier", carrier_hz), ("Q", q),
                        ("signal power", signal_power_w), ("noise factor", factor)):
        positive(name, value)
    ratio = (2 * factor * thermal_noise_w_per_hz(temperature_c) / signal_power_w
             * (carrier_hz / (2 * q * offset_hz)) ** 2)
    return 10 * math.log10(ratio)


def fom_dbc_hz(phase_noise_dbc_hz: float, carrier_hz: float, offset_hz: float,
               power_w: float) -> float:
    """FOM = -L + 20 log10(f0 / df) - 10 log10(P / 1 mW)."""
    finite("phase noise", phase_noise_dbc_hz)
    positive("carrier", carrier_hz)
    positive("offset", offset_hz)
    positive("power", power_w)
    return (-phase_noise_dbc_hz + 20 * math.log10(carrier_hz / offset_hz)
            - 10 * math.log10(power_w / 1e-3))


# ----------------------------------------------------------------------------
# Whole oscillator
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Oscillator:
    """The model at one corner, from that corner's block simulations.

    The transient at code 8 and mid tune gives the waveform and the core
    power, and .noise at code 8 the noise current at the tank's port
    (port_noise, A^2/Hz). Every other code keeps that amplitude, the class-D
    swing being set by the rail, and adds the thermal noise of its own loss
    step from the .ac conductance.
    """
    tank:            Tank
    waveform:        Waveform
    core_power_w:    float
    vddc_v:          float
    temperature_c:   float
    port_noise:      float
    reference_code:  int = 8
    coil:            Coil = Coil()

    def __post_init__(self):
        positive("core power", self.core_power_w)
        positive("VDDC", self.vddc_v)
        thermal_noise_w_per_hz(self.temperature_c)
        positive("port noise", self.port_noise)
        self.tank.bits(self.reference_code)

    def amplitude_v(self, vddc_v: float | None = None) -> float:
        scale = 1.0 if vddc_v is None else positive("VDDC", vddc_v) / self.vddc_v
        return self.waveform.amplitude_v * scale

    def frequency_hz(self, code: int, vtune_v: float = VTUNE_MIDDLE_V,
                     vddc_v: float | None = None, extra_f: float = 0.0,
                     tank: Tank | None = None) -> float:
        """Frequency of a code, with extra differential capacitance or another tank."""
        tank = self.tank if tank is None else tank
        amplitude = self.amplitude_v(vddc_v)
        scale = amplitude / self.waveform.amplitude_v
        waveform = Waveform(tuple(v * scale for v in self.waveform.differential_v),
                            tuple(v * scale for v in self.waveform.common_v))
        capacitance = tank.differential_f(code, vtune_v, amplitude) + finite("extra", extra_f)
        return oscillation_hz(positive("capacitance", capacitance), tank.common_f(code),
                              waveform, self.coil)

    def linear_hz(self, code: int, vtune_v: float = VTUNE_MIDDLE_V) -> float:
        """Resonance of the same tank with its coil loss and no harmonics."""
        fundamental = Waveform((0.0, self.waveform.amplitude_v), (0.0, 0.0))
        return oscillation_hz(
            self.tank.differential_f(code, vtune_v, self.waveform.amplitude_v),
            self.tank.common_f(code), fundamental, self.coil)

    def pushing_hz_per_v(self, code: int, step_v: float = 0.01) -> float:
        """df/dVDDC through the swing's effect on the varactor and harmonics."""
        positive("step", step_v)
        high = self.frequency_hz(code, vddc_v=self.vddc_v + step_v)
        low = self.frequency_hz(code, vddc_v=self.vddc_v - step_v)
        return (high - low) / (2 * step_v)

    def loaded_resistance_ohm(self, code: int) -> float:
        reference = loaded_resistance_ohm(self.waveform.amplitude_v, self.core_power_w)
        conductance = (1 / reference + self.tank.conductance_s(code)
                       - self.tank.conductance_s(self.reference_code))
        if conductance <= 0:
            raise ModelError(f"code {code}: loaded conductance {conductance:.4g} S "
                             f"is not positive")
        return 1 / conductance

    def signal_power_w(self, code: int) -> float:
        return self.waveform.amplitude_v ** 2 / (2 * self.loaded_resistance_ohm(code))

    def noise_factor(self, code: int) -> float:
        step = self.tank.conductance_s(code) - self.tank.conductance_s(self.reference_code)
        noise = self.port_noise + 4 * thermal_noise_w_per_hz(self.temperature_c) * step
        return noise_factor(noise, self.loaded_resistance_ohm(code), self.temperature_c)

    def q(self, code: int, vtune_v: float = VTUNE_MIDDLE_V) -> float:
        capacitance = self.tank.differential_f(code, vtune_v, self.waveform.amplitude_v)
        return loaded_q(self.loaded_resistance_ohm(code), capacitance,
                        self.frequency_hz(code, vtune_v))

    def phase_noise_dbc_hz(self, code: int, vtune_v: float = VTUNE_MIDDLE_V,
                           offset_hz: float = OFFSET_HZ) -> float:
        return leeson_dbc_hz(offset_hz, self.frequency_hz(code, vtune_v),
                             self.q(code, vtune_v), self.signal_power_w(code),
                             self.noise_factor(code), self.temperature_c)

    def fom_dbc_hz(self, code: int, vtune_v: float = VTUNE_MIDDLE_V,
                   offset_hz: float = OFFSET_HZ) -> float:
        return fom_dbc_hz(self.phase_noise_dbc_hz(code, vtune_v, offset_hz),
                          self.frequency_hz(code, vtune_v), offset_hz,
                          self.signal_power_w(code))


# ----------------------------------------------------------------------------
# Frequency modulation by node noise
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Spectrum:
    """Noise density of one node against offset, V/sqrt(Hz), from .noise."""
    offsets_hz: tuple[float, ...]
    density_v:  tuple[float, ...]

    def __post_init__(self):
        offsets = finite_values("offsets", self.offsets_hz)
        densities = finite_values("noise densities", self.density_v, len(offsets))
        if min(offsets) <= 0 or any(b <= a for a, b in zip(offsets, offsets[1:])):
            raise ModelError("the offsets must be positive and rising")
        if min(densities) < 0:
            raise ModelError("a noise density is negative")

    def at(self, offset_hz: float) -> float:
        """Density at an offset, interpolated on logarithmic axes."""
        offset = positive("offset", offset_hz)
        first, last = self.offsets_hz[0], self.offsets_hz[-1]
        if not first * (1 - 1e-9) <= offset <= last * (1 + 1e-9):
            raise ModelError(f"offset {offset:.4g} Hz is outside the spectrum's "
                             f"{first:.4g} to {last:.4g} Hz")
        offset = min(max(offset, first), last)
        if len(self.offsets_hz) == 1:
            return self.density_v[0]
        axis = np.log(self.offsets_hz)
        if min(self.density_v) > 0:
            return float(np.exp(np.interp(math.log(offset), axis, np.log(self.density_v))))
        return float(np.interp(math.log(offset), axis, self.density_v))


def fm_noise_per_hz(sensitivity_hz_per_v: float, density_v: float, offset_hz: float) -> float:
    """L_FM = (K v_n)^2 / (2 df^2), the sideband power over the carrier per hertz."""
    sensitivity = finite("sensitivity", sensitivity_hz_per_v)
    density = not_negative("noise density", density_v)
    offset = positive("offset", offset_hz)
    return (sensitivity * density) ** 2 / (2 * offset ** 2)


def pair_fm_noise_per_hz(sensitivity_p: float, sensitivity_n: float, density_p: float,
                         density_n: float, density_difference: float,
                         offset_hz: float) -> tuple[float, float]:
    """Own and shared parts of the frequency modulation by a pair of nodes.

    .noise gives each node's density and that of their difference, so the
    real part of their cross spectrum, the noise both see alike, is
    S_c = (S_p + S_n - S_d) / 2. The shared part moves the frequency by both
    sides' sensitivities together and each node's own rest by its own:
    own = Kp^2 (S_p - S_c) + Kn^2 (S_n - S_c), shared = (Kp + Kn)^2 S_c.
    """
    k_p = finite("sensitivity", sensitivity_p)
    k_n = finite("sensitivity", sensitivity_n)
    s_p = not_negative("noise density", density_p) ** 2
    s_n = not_negative("noise density", density_n) ** 2
    s_d = not_negative("noise density", density_difference) ** 2
    offset = positive("offset", offset_hz)
    shared = (s_p + s_n - s_d) / 2
    if abs(shared) > math.sqrt(s_p * s_n) * (1 + 1e-6) + 1e-30:
        raise ModelError(f"densities {density_p:.4g}, {density_n:.4g} and difference "
                         f"{density_difference:.4g} V/sqrt(Hz) cannot come from two nodes")
    own = k_p ** 2 * (s_p - shared) + k_n ** 2 * (s_n - shared)
    together = (k_p + k_n) ** 2 * shared
    scale = 2 * offset ** 2
    return own / scale, together / scale


def dbc_hz(ratio_per_hz: float) -> float:
    return 10 * math.log10(positive("noise power ratio", ratio_per_hz))


def power_sum_dbc_hz(terms_dbc_hz: Sequence[float]) -> float:
    """Phase-noise terms added as powers."""
    terms = finite_values("phase-noise terms", terms_dbc_hz)
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


def sensitivity_hz_per_v(high_hz: float, low_hz: float, step_v: float) -> float:
    """df/dV from the frequencies a step above and below the level."""
    positive("frequency", high_hz)
    positive("frequency", low_hz)
    return (high_hz - low_hz) / (2 * positive("step", step_v))


NODE_STATES  = ("off", "on")       # block runs at code 0 and code 15
SINGLE_NODES = ("bias", "cs")
PAIR_GATES   = ("pgp", "pgn")     # the pair's gates, whose difference is pg
FM_TERMS     = ("leeson", "vargate", "varshared", "pairgate", "cs", "array")


@dataclass(frozen=True)
class NodeNoise:
    """What moves the frequency at one corner, from its block simulations.

    gate_up_f and gate_down_f hold the varactor curve of tank.sp (code 8,
    same sweep) with one gate ("p" or "n") held step_v above or below its
    level. gate_spectra maps VTUNE to the densities of "p", "n" and their
    "difference" at code 0. capacitance_slope_f_per_v and node_spectra map
    (node, state) to the differential capacitance's slope and the node's
    noise, the state "off" from code 0 and "on" from code 15; the nodes are
    bias, cs, the pair's gates pgp and pgn, whose difference is pg, and the
    array's swKp and swKn, whose difference is swK.
    """
    step_v:                     float
    gate_up_f:                  Mapping[str, Sequence[float]]
    gate_down_f:                Mapping[str, Sequence[float]]
    gate_spectra:               Mapping[float, Mapping[str, Spectrum]]
    capacitance_slope_f_per_v:  Mapping[tuple[str, str], float]
    node_spectra:               Mapping[tuple[str, str], Spectrum]

    def __post_init__(self):
        positive("hold step", self.step_v)
        for side in ("p", "n"):
            if side not in self.gate_up_f or side not in self.gate_down_f:
                raise ModelError(f"no held varactor curve for gate {side}")
        if not self.gate_spectra:
            raise ModelError("no varactor gate noise")
        for state in NODE_STATES:
            for bit in range(BITS):
                for node in (f"sw{bit}p", f"sw{bit}n"):
                    finite(f"{node} slope", self.capacitance_slope_f_per_v[(node, state)])
                    self.node_spectra[(node, state)]
                self.node_spectra[(f"sw{bit}", state)]
            for node in [*SINGLE_NODES, *PAIR_GATES]:
                finite(f"{node} slope", self.capacitance_slope_f_per_v[(node, state)])
                self.node_spectra[(node, state)]
            self.node_spectra[("pg", state)]

    def gate_noise(self, vtune_v: float) -> Mapping[str, Spectrum]:
        key = round(finite("VTUNE", vtune_v), 2)
        if key not in self.gate_spectra:
            raise ModelError(f"no varactor gate noise at VTUNE = {vtune_v!r} V")
        return self.gate_spectra[key]

    def sensitivities(self, oscillator: Oscillator, code: int,
                      vtune_v: float) -> dict[str, float]:
        """df/dV of each node, Hz/V, through the model's tank equation.

        A gate's held curves give its own; the other nodes' capacitance slopes
        are turned into frequency by the tank's df/dC at the point.
        """
        result = {}
        for side in ("p", "n"):
            up = oscillator.frequency_hz(code, vtune_v,
                                         tank=oscillator.tank.with_varactor(self.gate_up_f[side]))
            down = oscillator.frequency_hz(
                code, vtune_v, tank=oscillator.tank.with_varactor(self.gate_down_f[side]))
            result[f"gate{side}"] = sensitivity_hz_per_v(up, down, self.step_v)
        step_f = 1e-15
        per_farad = (oscillator.frequency_hz(code, vtune_v, extra_f=step_f)
                     - oscillator.frequency_hz(code, vtune_v, extra_f=-step_f)) / (2 * step_f)
        for (node, state), slope in self.capacitance_slope_f_per_v.items():
            result[f"{node}_{state}"] = per_farad * slope
        return result

    def terms_per_hz(self, oscillator: Oscillator, code: int, vtune_v: float,
                     offset_hz: float = OFFSET_HZ,
                     sensitivities: Mapping[str, float] | None = None) -> dict[str, float]:
        """Leeson term and each frequency-modulation term, as power ratios per hertz.

        The pair's gate-bias node acts on the frequency through the pair's
        gates, so it is read there: the gates' shared noise is the bias
        node's as it reaches them, and each gate's own is its feed's. Both
        parts make one term, because behind megohm feeds the two gates' noise
        can be slightly anti-correlated, and the shared part alone is then
        negative. The bias node's own density and sensitivity are kept for
        the record but make no term of their own, which would count the
        shared part twice.
        The pair's gates and cs take the larger of their two states' terms;
        each array bit takes the state that the code sets.
        """
        k = sensitivities or self.sensitivities(oscillator, code, vtune_v)
        gates = self.gate_noise(vtune_v)
        own, shared = pair_fm_noise_per_hz(k["gatep"], k["gaten"], gates["p"].at(offset_hz),
                                           gates["n"].at(offset_hz),
                                           gates["difference"].at(offset_hz), offset_hz)
        terms = {"leeson": 10 ** (oscillator.phase_noise_dbc_hz(code, vtune_v, offset_hz) / 10),
                 "vargate": own + min(shared, 0.0), "varshared": max(shared, 0.0)}
        pair = [pair_fm_noise_per_hz(
                    k[f"pgp_{state}"], k[f"pgn_{state}"],
                    self.node_spectra[("pgp", state)].at(offset_hz),
                    self.node_spectra[("pgn", state)].at(offset_hz),
                    self.node_spectra[("pg", state)].at(offset_hz), offset_hz)
                for state in NODE_STATES]
        terms["pairgate"] = max(sum(parts) for parts in pair)
        terms["cs"] = max(fm_noise_per_hz(k[f"cs_{state}"],
                                          self.node_spectra[("cs", state)].at(offset_hz),
                                          offset_hz)
                          for state in NODE_STATES)
        terms["array"] = 0.0
        for bit, on in enumerate(oscillator.tank.bits(code)):
            state = NODE_STATES[on]
            parts = pair_fm_noise_per_hz(
                k[f"sw{bit}p_{state}"], k[f"sw{bit}n_{state}"],
                self.node_spectra[(f"sw{bit}p", state)].at(offset_hz),
                self.node_spectra[(f"sw{bit}n", state)].at(offset_hz),
                self.node_spectra[(f"sw{bit}", state)].at(offset_hz), offset_hz)
            terms["array"] += sum(parts)
        return terms

    def phase_noise_dbc_hz(self, oscillator: Oscillator, code: int, vtune_v: float,
                           offset_hz: float = OFFSET_HZ,
                           sensitivities: Mapping[str, float] | None = None) -> float:
        """Leeson term and every frequency-modulation term, powers added."""
        terms = self.terms_per_hz(oscillator, code, vtune_v, offset_hz, sensitivities)
        return dbc_hz(sum(terms.values()))


# ----------------------------------------------------------------------------
# Picking the worst
# ----------------------------------------------------------------------------
def worst_highest(values: Mapping[object, float] | Sequence[float]) -> tuple[object, float]:
    """Key and value of the highest entry (phase noise, error)."""
    try:
        return measure.highest(values)
    except measure.MeasurementError as error:
        raise ModelError(str(error)) from None


def worst_lowest(values: Mapping[object, float] | Sequence[float]) -> tuple[object, float]:
    """Key and value of the lowest entry (figure of merit)."""
    try:
        return measure.lowest(values)
    except measure.MeasurementError as error:
        raise ModelError(str(error)) from None


def frequency_errors_pct(model_hz: Mapping[int, float],
                         transistor_hz: Mapping[int, float]) -> dict[int, float]:
    """Model against transistors, in percent of the transistors' frequency."""
    if not model_hz or not transistor_hz:
        raise ModelError("no codes to compare")
    if set(model_hz) != set(transistor_hz):
        raise ModelError(f"codes differ: model {sorted(model_hz)}, "
                         f"transistors {sorted(transistor_hz)}")
    errors = {}
    for code in sorted(model_hz):
        positive(f"code {code} transistor frequency", transistor_hz[code])
        positive(f"code {code} model frequency", model_hz[code])
        errors[code] = 100 * (model_hz[code] / transistor_hz[code] - 1)
    return errors


# ----------------------------------------------------------------------------
# Harmonics of a record
# ----------------------------------------------------------------------------
def harmonic_amplitudes_v(time_s: np.ndarray, signal: np.ndarray, frequency_hz: float,
                          periods: int, harmonics: int = HARMONICS) -> tuple[float, ...]:
    """Amplitude of harmonics 0 to harmonics over the last whole periods.

    The record is resampled evenly, since ngspice's steps are not.
    """
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.ndim != 1 or time_s.size < 2 or signal.shape != time_s.shape:
        raise ModelError(f"record of {time_s.shape} times and {signal.shape} values")
    if not np.all(np.isfinite(time_s)) or not np.all(np.isfinite(signal)):
        raise ModelError("NaN or infinite sample in the record")
    if np.any(np.diff(time_s) <= 0):
        raise ModelError("the record's times do not rise")
    positive("frequency", frequency_hz)
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1 \
            or isinstance(harmonics, bool) or not isinstance(harmonics, int) or harmonics < 1:
        raise ModelError(f"{periods!r} periods and {harmonics!r} harmonics must be whole and positive")
    stop = time_s[-1]
    start = stop - periods / frequency_hz
    if start < time_s[0]:
        raise ModelError(f"{periods} periods at {frequency_hz:.4g} Hz do not fit in the "
                         f"record of {time_s[-1] - time_s[0]:.4g} s")
    samples = 64 * periods * (harmonics + 1)
    even = np.linspace(start, stop, samples, endpoint=False)
    values = np.interp(even, time_s, signal)
    phase = 2 * math.pi * frequency_hz * (even - start)
    amplitudes = [abs(float(np.mean(values)))]
    for harmonic in range(1, harmonics + 1):
        component = 2 * np.mean(values * np.exp(-1j * harmonic * phase))
        amplitudes.append(float(abs(component)))
    return tuple(amplitudes)
