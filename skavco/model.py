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
# Coil
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Coil:
    half_h:   float = COIL_HALF_H
    coupling: float = COIL_COUPLING
    half_ohm: float = COIL_HALF_OHM

    @property
    def differential_h(self) -> float:
        """Series inductance between the tank nodes, 2 L (1 + k)."""
        return 2 * self.half_h * (1 + self.coupling)

    def differential_admittance_s(self, frequency_hz: float) -> complex:
        """Admittance between the tank nodes, the halves' currents aiding."""
        omega = 2 * math.pi * frequency_hz
        return 1 / (2 * self.half_ohm + 1j * omega * self.differential_h)

    def common_admittance_s(self, frequency_hz: float) -> complex:
        """Admittance of both tank nodes together to the centre tap.

        In common mode the halves' currents oppose, so each node sees
        L (1 - k) and its own series loss.
        """
        omega = 2 * math.pi * frequency_hz
        return 2 / (self.half_ohm + 1j * omega * self.half_h * (1 - self.coupling))


def lc_resonance_hz(inductance_h: float, capacitance_f: float) -> float:
    """Resonance of a lossless LC tank, 1 / (2 pi sqrt(L C))."""
    if inductance_h <= 0 or capacitance_f <= 0:
        raise ModelError(f"L = {inductance_h:.4g} H and C = {capacitance_f:.4g} F "
                         f"must both be positive")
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

    def bits(self, code: int) -> tuple[int, ...]:
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
        return tuple((code >> bit) & 1 for bit in range(BITS))

    def small_signal_varactor_f(self, vtune_v: float) -> float:
        """Varactor share of the differential capacitance at a DC point.

        Outside the simulated sweep the varactor is taken as fully on or off.
        """
        return float(np.interp(vtune_v, self.varactor_vtune_v, self.varactor_f))

    def large_signal_varactor_f(self, vtune_v: float, tank_amplitude_v: float) -> float:
        """Fundamental capacitance of the varactor under the tank swing.

        The gate swings by gate_ratio times each tank node's fundamental,
        half the differential amplitude, so the channel sees VTUNE against a
        gate moving as cos(theta). The fundamental current of C(v) then gives
        C_eff = (1 / pi) * integral over one cycle of C(v(theta)) sin^2(theta).
        """
        swing_v = self.gate_ratio * tank_amplitude_v / 2
        theta = np.linspace(0, 2 * math.pi, INTEGRATION_POINTS, endpoint=False)
        capacitance = np.interp(vtune_v - swing_v * np.cos(theta),
                                self.varactor_vtune_v, self.varactor_f)
        return float(2 * np.mean(capacitance * np.sin(theta) ** 2))

    def differential_f(self, code: int, vtune_v: float, tank_amplitude_v: float) -> float:
        """Differential tank capacitance of a code under the swing."""
        array = sum(on * step for on, step in zip(self.bits(code), self.bit_f))
        varactor = (self.large_signal_varactor_f(vtune_v, tank_amplitude_v)
                    - self.small_signal_varactor_f(VTUNE_MIDDLE_V))
        return self.base_f + array + varactor

    def common_f(self, code: int) -> float:
        return self.common_base_f + sum(
            on * step for on, step in zip(self.bits(code), self.common_bit_f))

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
    return BOLTZMANN_J_PER_K * (temperature_c + KELVIN_AT_0_C)


def loaded_resistance_ohm(amplitude_v: float, core_power_w: float) -> float:
    """Parallel tank loss that dissipates the core's power at the amplitude.

    In steady state the core's DC power goes into the coil, the array, the
    switches' on-resistance and the footer, so A^2 / (2 Rp) = P gives the
    loaded Rp averaged over a cycle.
    """
    if amplitude_v <= 0 or core_power_w <= 0:
        raise ModelError(f"amplitude {amplitude_v:.4g} V and core power "
                         f"{core_power_w:.4g} W must both be positive")
    return amplitude_v ** 2 / (2 * core_power_w)


def loaded_q(resistance_ohm: float, capacitance_f: float, frequency_hz: float) -> float:
    return resistance_ohm * 2 * math.pi * frequency_hz * capacitance_f


def noise_factor(port_noise_a2_per_hz: float, resistance_ohm: float,
                 temperature_c: float) -> float:
    """Noise current at the tank's port over that of the loaded tank alone.

    The port noise counts every device at one operating point of the pair,
    as if that point held for the whole cycle.
    """
    if not port_noise_a2_per_hz > 0 or not resistance_ohm > 0:
        raise ModelError(f"port noise {port_noise_a2_per_hz!r} A^2/Hz and loaded "
                         f"resistance {resistance_ohm!r} ohm must both be positive")
    return port_noise_a2_per_hz * resistance_ohm / (4 * thermal_noise_w_per_hz(temperature_c))


def leeson_dbc_hz(offset_hz: float, carrier_hz: float, q: float, signal_power_w: float,
                  factor: float, temperature_c: float) -> float:
    """L = 10 log10[(2 F k T / Ps) (f0 / (2 Q df))^2]."""
    for name, value in (("offset", offset_hz), ("carrier", carrier_hz), ("Q", q),
                        ("signal power", signal_power_w), ("noise factor", factor)):
        if not value > 0:
            raise ModelError(f"{name} {value!r} is not positive")
    ratio = (2 * factor * thermal_noise_w_per_hz(temperature_c) / signal_power_w
             * (carrier_hz / (2 * q * offset_hz)) ** 2)
    return 10 * math.log10(ratio)


def fom_dbc_hz(phase_noise_dbc_hz: float, carrier_hz: float, offset_hz: float,
               power_w: float) -> float:
    """FOM = -L + 20 log10(f0 / df) - 10 log10(P / 1 mW)."""
    if not power_w > 0:
        raise ModelError(f"power {power_w!r} W is not positive")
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

    def amplitude_v(self, vddc_v: float | None = None) -> float:
        scale = 1.0 if vddc_v is None else vddc_v / self.vddc_v
        return self.waveform.amplitude_v * scale

    def frequency_hz(self, code: int, vtune_v: float = VTUNE_MIDDLE_V,
                     vddc_v: float | None = None) -> float:
        amplitude = self.amplitude_v(vddc_v)
        scale = amplitude / self.waveform.amplitude_v
        waveform = Waveform(tuple(v * scale for v in self.waveform.differential_v),
                            tuple(v * scale for v in self.waveform.common_v))
        return oscillation_hz(self.tank.differential_f(code, vtune_v, amplitude),
                              self.tank.common_f(code), waveform, self.coil)

    def linear_hz(self, code: int, vtune_v: float = VTUNE_MIDDLE_V) -> float:
        """Resonance of the same tank with its coil loss and no harmonics."""
        fundamental = Waveform((0.0, self.waveform.amplitude_v), (0.0, 0.0))
        return oscillation_hz(
            self.tank.differential_f(code, vtune_v, self.waveform.amplitude_v),
            self.tank.common_f(code), fundamental, self.coil)

    def pushing_hz_per_v(self, code: int, step_v: float = 0.01) -> float:
        """df/dVDDC through the swing's effect on the varactor and harmonics."""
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
# Picking the worst
# ----------------------------------------------------------------------------
def worst_highest(values: Mapping[object, float] | Sequence[float]) -> tuple[object, float]:
    """Key and value of the highest entry (phase noise, error)."""
    return measure.highest(values)


def worst_lowest(values: Mapping[object, float] | Sequence[float]) -> tuple[object, float]:
    """Key and value of the lowest entry (figure of merit)."""
    return measure.lowest(values)


def frequency_errors_pct(model_hz: Mapping[int, float],
                         transistor_hz: Mapping[int, float]) -> dict[int, float]:
    """Model against transistors, in percent of the transistors' frequency."""
    if set(model_hz) != set(transistor_hz):
        raise ModelError(f"codes differ: model {sorted(model_hz)}, "
                         f"transistors {sorted(transistor_hz)}")
    errors = {}
    for code in sorted(model_hz):
        if not transistor_hz[code] > 0:
            raise ModelError(f"code {code}: transistor frequency "
                             f"{transistor_hz[code]!r} is not positive")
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
