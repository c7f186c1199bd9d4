#!/usr/bin/env python3
# ============================================================================
# model.py                model bench: block simulations, model and check
# ============================================================================
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from skavco import measure                       # noqa: E402
from skavco import model                         # noqa: E402
from skavco.model import ModelError              # noqa: E402

DECKS                 = ROOT / "benches" / "model"
TANK_HZ               = 2.44e9
VTUNE_SWEEP_V         = tuple(round(0.05 * step, 2) for step in range(25))
TANK                  = ("v(xdut.tankp)", "v(xdut.tankn)")
GATES                 = ("v(xdut.xcore.gatep)", "v(xdut.xcore.gaten)")
CORE_CURRENT          = "i(vddc)"
WINDOW_S              = 15e-9
CHECK_WINDOW_S        = 9.9e-9
SETTLED_LIMIT         = 0.002
STEADY_LIMIT          = 0.005
MINIMUM_AMPLITUDE_V   = 0.1
HYSTERESIS_V          = 0.05
HARMONIC_PERIODS      = 30
RECORD_VTUNE_V        = tuple(round(0.2 + 0.05 * step, 2) for step in range(15))
RECORD_OFFSETS_HZ     = (1e5, 1.6e5, 2.5e5, 4e5, 6.3e5, 1e6, 1.6e6, 2.5e6, 4e6, 6.3e6, 1e7)
PLACEHOLDERS          = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PROJECT_ROOT", "CM_FREQUENCY",
                         "FREQUENCY", "VTUNE_SWEEP", "VARACTOR_GATE", "OPERATING_POINT")
NUMBER                = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------
def write_deck(name: str, folder: Path, words: dict[str, str]) -> Path:
    """Fill in a deck's words in capitals, longest first, and write it."""
    text = (DECKS / f"{name}.sp").read_text()
    for word in sorted(words, key=len, reverse=True):
        text = text.replace(word, words[word])
    leftover = sorted({word for word in PLACEHOLDERS if re.search(rf"\b{word}\b", text)})
    if leftover:
        raise ModelError(f"{name}.sp: words left unfilled: {', '.join(leftover)}")
    path = folder / f"model_{name}_{words['RUN_NAME']}.sp"
    path.write_text(text)
    return path


def run_ngspice(deck: Path) -> str:
    """Run one deck in batch mode and return its output; any error fails."""
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise ModelError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "aborted" in lowered:
            raise ModelError(f"{deck.name}: {line.strip()}")
    return output


# ----------------------------------------------------------------------------
# Reading the netlist
# ----------------------------------------------------------------------------
def core_lines(netlist: str) -> list[list[str]]:
    """Instance lines of the core subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == "core"
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0] == "+" and lines:
            lines[-1].extend(words[1:])
        else:
            lines.append(words)
    if not lines:
        raise ModelError("the netlist holds no subcircuit core")
    return lines


def varactor_gate(lines: list[list[str]]) -> str:
    nodes = {node for words in lines for node in words[1:5]}
    if "xvar_gatep" not in nodes:
        raise ModelError("no node xvar_gatep in the core's netlist; the model reads the "
                         "drawn core")
    return "xdut.xcore.xvar_gatep"


# ----------------------------------------------------------------------------
# Reading the block simulations
# ----------------------------------------------------------------------------
def numbers_after(output: str, tag: str, count: int) -> list[list[str]]:
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != count + 1:
                raise ModelError(f"garbled line {line.strip()!r}")
            rows.append(words[1:])
    if not rows:
        raise ModelError(f"no line {tag!r} in the output")
    return rows


def as_float(text: str) -> float:
    if not re.fullmatch(NUMBER, text):
        raise ModelError(f"{text!r} is not a number")
    value = float(text)
    if not np.isfinite(value):
        raise ModelError(f"{text!r} is not finite")
    return value


def read_tank(output: str, coil: model.Coil) -> model.Tank:
    """Differential and common-mode capacitance and conductance per bit."""
    differential, common, sweep = {}, {}, {}
    for mode, code, vtune, frequency, real, imaginary in numbers_after(output, "tank", 6):
        impedance = complex(as_float(real), as_float(imaginary))
        if impedance == 0:
            raise ModelError(f"tank {mode} code {code}: zero impedance")
        frequency = as_float(frequency)
        omega = 2 * np.pi * frequency
        if mode == "dm":
            admittance = 1 / impedance - coil.differential_admittance_s(frequency)
            key = (int(code), as_float(vtune))
            if key[1] == model.VTUNE_MIDDLE_V and key[0] in (0, 1, 2, 4, 8) \
                    and key[0] not in differential:
                differential[key[0]] = admittance
            if key[0] == 8:
                sweep[key[1]] = admittance.imag / omega
        elif mode == "cm":
            common[int(code)] = (2 / impedance - coil.common_admittance_s(frequency)).imag / omega
        else:
            raise ModelError(f"unknown tank mode {mode!r}")

    needed = {0, 1, 2, 4, 8}
    if set(differential) != needed or set(common) != needed:
        raise ModelError(f"tank codes read: differential {sorted(differential)}, common "
                         f"{sorted(common)}; expected {sorted(needed)}")
    if len(sweep) < len(VTUNE_SWEEP_V):
        raise ModelError(f"varactor sweep has {len(sweep)} of {len(VTUNE_SWEEP_V)} points")
    omega = 2 * np.pi * TANK_HZ
    base = differential[0]
    steps = [differential[1 << bit] - base for bit in range(model.BITS)]
    vtunes = sorted(sweep)
    ratio = numbers_after(output, "varactor_gate_ratio", 1)
    return model.Tank(
        base_f=base.imag / omega,
        bit_f=tuple(step.imag / omega for step in steps),
        base_s=base.real,
        bit_s=tuple(step.real for step in steps),
        common_base_f=common[0],
        common_bit_f=tuple(common[1 << bit] - common[0] for bit in range(model.BITS)),
        varactor_vtune_v=tuple(vtunes),
        varactor_f=tuple(sweep[v] for v in vtunes),
        gate_ratio=as_float(ratio[-1][0]),
    )


def read_transient(path: Path, vddc_v: float) -> tuple[model.Waveform, float, float, dict]:
    """Waveform, core power and frequency of the one transient at code 8."""
    waves = measure.read_wrdata(path, TANK + GATES + (CORE_CURRENT,))
    time = waves["time"]
    tank = measure.differential(waves, *TANK)
    frequency = measure.settled_frequency_hz(time, tank, WINDOW_S, MINIMUM_AMPLITUDE_V,
                                             SETTLED_LIMIT, HYSTERESIS_V)
    common = (waves[TANK[0]] + waves[TANK[1]]) / 2
    differential = model.harmonic_amplitudes_v(time, tank, frequency, HARMONIC_PERIODS)
    common_v = model.harmonic_amplitudes_v(time, common, frequency, HARMONIC_PERIODS)
    inside = time >= time[-1] - WINDOW_S
    crossings = measure.rising_crossings(time[inside], tank[inside], 0.0, HYSTERESIS_V)
    if crossings.size < 3:
        raise ModelError(f"{path.name}: {crossings.size} rising crossings in the window")

    # core current over whole periods
    current = -mean_between(time, waves[CORE_CURRENT], crossings[0], crossings[-1])
    if not current > 0:
        raise ModelError(f"{path.name}: core current {current!r} A is not positive")
    check_steady(path.name, time, waves[CORE_CURRENT], tank, crossings)

    # pair's operating point at the differential zero crossings
    point = {name: float(np.mean(np.interp(crossings, time, waves[column])))
             for name, column in (("gate_p", GATES[0]), ("gate_n", GATES[1]),
                                  ("drain_p", TANK[0]), ("drain_n", TANK[1]))}
    return (model.Waveform(differential, common_v), current * vddc_v, frequency, point)


def mean_between(time: np.ndarray, signal: np.ndarray, start: float, stop: float) -> float:
    """Mean from start to stop, the integral read at both times exactly."""
    if not time[0] <= start < stop <= time[-1]:
        raise ModelError(f"{start:.4g} to {stop:.4g} s is outside the record")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    return float((np.interp(stop, time, integral) - np.interp(start, time, integral))
                 / (stop - start))


def check_steady(name: str, time: np.ndarray, current: np.ndarray, tank: np.ndarray,
                 crossings: np.ndarray) -> None:
    """The core current and the swing must agree between the window's halves.

    The core current peaks at more than twice its mean within each period,
    so each half spans whole periods.
    """
    middle = crossings[crossings.size // 2]
    halves = ((crossings[0], middle), (middle, crossings[-1]))
    means = [mean_between(time, current, *half) for half in halves]
    swings = [float(np.ptp(tank[(time >= start) & (time <= stop)])) for start, stop in halves]
    for what, (one, other) in (("core current", means), ("swing", swings)):
        if not one or abs(other - one) > STEADY_LIMIT * abs(one):
            raise ModelError(f"{name}: {what} moves from {one:.5g} to {other:.5g} between the "
                             f"halves of the window, more than {100 * STEADY_LIMIT:.1f}%")


def read_port_noise(output: str) -> float:
    """Noise current density at the tank's port, A^2/Hz.

    ITEST drives the port, so the input-referred noise is the noise current
    that every device puts across it.
    """
    total_in, total_out = (as_float(word) for word in numbers_after(output, "noise_total", 2)[-1])
    if not total_out > 0 or not total_in > 0:
        raise ModelError(f"noise totals {total_in!r} and {total_out!r} are not positive")
    return total_in ** 2


def check_frequencies(folder: Path) -> dict[int, float]:
    frequencies = {}
    for code in range(model.CODES):
        path = folder / f"model_check_code{code}.dat"
        waves = measure.read_wrdata(path, TANK)
        tank = measure.differential(waves, *TANK)
        try:
            frequencies[code] = measure.settled_frequency_hz(
                waves["time"], tank, CHECK_WINDOW_S, MINIMUM_AMPLITUDE_V, SETTLED_LIMIT,
                HYSTERESIS_V)
        except measure.MeasurementError as error:
            raise ModelError(f"{path.name}: {error}") from None
    return frequencies


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def main() -> int:
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist_path = environment("SIGNOFF_NETLIST")
        vddc = as_float(environment("SIGNOFF_VDD"))
        temperature = as_float(environment("SIGNOFF_TEMP"))
        lines = core_lines(Path(netlist_path).read_text())
        words = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist_path,
                 "PROJECT_ROOT": str(ROOT)}
        coil = model.Coil()

        # tank and varactor
        tank_words = dict(words, FREQUENCY=f"{TANK_HZ:.6g}", CM_FREQUENCY=f"{2 * TANK_HZ:.6g}",
                          VTUNE_SWEEP=" ".join(f"{v:g}" for v in VTUNE_SWEEP_V),
                          VARACTOR_GATE=varactor_gate(lines), RUN_NAME="ac")
        tank = read_tank(run_ngspice(write_deck("tank", folder, tank_words)), coil)

        # swing and core current
        run_ngspice(write_deck("tran", folder, dict(words, RUN_NAME="code8")))
        waveform, core_power, transient_hz, crossing = read_transient(
            folder / "model_tran.dat", vddc)

        # every device's noise at the pair's DC point and at the swing's zero crossing
        chokes = "\n".join(
            f"V{name} {name}_src 0 {value:.6g}\nL{name} {name}_src {node} 1"
            for name, node, value in (
                ("gp", "xdut.xcore.gatep", crossing["gate_p"]),
                ("gn", "xdut.xcore.gaten", crossing["gate_n"]),
                ("dp", "xdut.tankp", crossing["drain_p"]),
                ("dn", "xdut.tankn", crossing["drain_n"])))
        port_noise = {}
        for point, operating_point in (("dc", ""), ("crossing", chokes)):
            output = run_ngspice(write_deck("noise", folder, dict(
                words, FREQUENCY=f"{TANK_HZ:.6g}", OPERATING_POINT=operating_point,
                RUN_NAME=point)))
            port_noise[point] = read_port_noise(output)
        noise_point, worst_port_noise = model.worst_highest(port_noise)

        oscillator = model.Oscillator(tank=tank, waveform=waveform, core_power_w=core_power,
                                      vddc_v=vddc, temperature_c=temperature,
                                      port_noise=worst_port_noise)

        # model against the transistors
        run_ngspice(write_deck("check", folder, dict(words, RUN_NAME="codes")))
        transistor = check_frequencies(folder)
        modelled = {code: oscillator.frequency_hz(code) for code in range(model.CODES)}
        errors = model.frequency_errors_pct(modelled, transistor)
        magnitudes = {code: abs(error) for code, error in errors.items()}
        error_code, _ = model.worst_highest(magnitudes)

        # phase noise and figure of merit
        noise = {code: oscillator.phase_noise_dbc_hz(code) for code in range(model.CODES)}
        noise_code, worst_noise = model.worst_highest(noise)
        merit = {code: oscillator.fom_dbc_hz(code) for code in range(model.CODES)}
        merit_code, worst_merit = model.worst_lowest(merit)
        write_record(folder, oscillator, os.environ.get("SIGNOFF_CORNER", "corner"))
    except (ModelError, measure.MeasurementError, OSError) as error:
        print(f"error: {error}")
        return 1

    for code in range(model.CODES):
        print(f"f_code{code}_ghz = {modelled[code] / 1e9:.5f}")
        print(f"f_code{code}_transistors_ghz = {transistor[code] / 1e9:.5f}")
        print(f"error_code{code}_pct = {errors[code]:.3f}")
    print(f"freq_err_pct = {abs(errors[error_code]):.3f}")
    print(f"freq_err_code = {error_code}")
    print(f"pn_2m5_dbc = {worst_noise:.2f}")
    print(f"pn_code = {noise_code}")
    print(f"fom_dbc = {worst_merit:.2f}")
    print(f"fom_code = {merit_code}")
    print(f"noise_factor_code{noise_code}_db = {10 * np.log10(oscillator.noise_factor(noise_code)):.2f}")
    print(f"port_noise_dc_pa = {np.sqrt(port_noise['dc']) * 1e12:.3f}")
    print(f"port_noise_crossing_pa = {np.sqrt(port_noise['crossing']) * 1e12:.3f}")
    print(f"q_loaded_code{noise_code} = {oscillator.q(noise_code):.2f}")
    print(f"rp_code{noise_code}_ohm = {oscillator.loaded_resistance_ohm(noise_code):.1f}")
    print(f"amplitude_v = {waveform.amplitude_v:.4f}")
    print(f"core_mw = {core_power * 1e3:.4f}")
    print(f"class_d_factor = {oscillator.frequency_hz(8) / oscillator.linear_hz(8):.5f}")
    print(f"transient_code8_ghz = {transient_hz / 1e9:.5f}")
    print(f"pushing_mhz_per_v = {oscillator.pushing_hz_per_v(8) / 1e6:.2f}")
    print("note: the phase noise is a Leeson estimate with its noise factor from .noise "
          f"at the pair's operating points ({noise_point} worst), not from a periodic noise "
          "analysis, which ngspice lacks")
    return 0


def write_record(folder: Path, oscillator: model.Oscillator, corner: str) -> None:
    """Frequency and phase noise over the tuning range, and noise against offset."""
    with (folder / "model_frequency.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "vtune_v", "freq_ghz", "pn_2m5_dbc_hz"])
        for code in range(model.CODES):
            for vtune in RECORD_VTUNE_V:
                writer.writerow([code, f"{vtune:.2f}",
                                 f"{oscillator.frequency_hz(code, vtune) / 1e9:.5f}",
                                 f"{oscillator.phase_noise_dbc_hz(code, vtune):.2f}"])
    with (folder / "model_phase_noise.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["label", "offset_hz", "pn_dbc_hz"])
        for code in (0, 8, 15):
            for offset in RECORD_OFFSETS_HZ:
                writer.writerow([f"{corner} code {code}", f"{offset:.6g}",
                                 f"{oscillator.phase_noise_dbc_hz(code, offset_hz=offset):.2f}"])


if __name__ == "__main__":
    sys.exit(main())
