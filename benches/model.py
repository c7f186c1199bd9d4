#!/usr/bin/env python3
# ============================================================================
# model.py                model and noise benches: block simulations, model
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
CORE                  = "xdut.xcore."
GATE_NODES            = {"p": "xvar_gatep", "n": "xvar_gaten"}
SHARED_NODE           = "xvar_vgb"
SINGLE_NODES          = {"bias": "bias", "cs": "cs"}
SWITCH_NODES          = {f"sw{bit}{side}": f"xarray_sw{bit}{side}"
                         for bit in range(4) for side in "pn"}
PAIR_GATE_NODES       = {"pgp": "gatep", "pgn": "gaten"}
STATE_CODES           = {"off": 0, "on": 15}
HOLD_STEP_V           = 0.01
HOLD_CLOSED_OHM       = "1m"
HOLD_OPEN_OHM         = "1e15"
FM_POINTS_PER_DECADE  = 10
FM_OFFSETS_HZ         = (1e5, 1e7)
FM_CODE               = 0
PLACEHOLDERS          = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PROJECT_ROOT", "CM_FREQUENCY",
                         "FREQUENCY", "VTUNE_SWEEP", "VARACTOR_GATE", "OPERATING_POINT",
                         "FM_RUNS", "HOLD_ELEMENTS", "HOLD_RUNS")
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


def check_fm_nodes(lines: list[list[str]]) -> None:
    """Every node that moves the frequency must be in the core's netlist."""
    nodes = {node for words in lines for node in words[1:5]}
    wanted = [*GATE_NODES.values(), SHARED_NODE, *SINGLE_NODES.values(), *SWITCH_NODES.values(),
              *PAIR_GATE_NODES.values()]
    missing = [node for node in wanted if node not in nodes]
    if missing:
        raise ModelError(f"no node {', '.join(missing)} in the core's netlist")


# ----------------------------------------------------------------------------
# Frequency-modulation decks
# ----------------------------------------------------------------------------
def fm_outputs(pairs: dict[str, tuple[str, str]], singles: dict[str, str]) -> list[tuple[str, str]]:
    """.noise outputs: each node of a pair, their difference, and single nodes."""
    outputs = []
    for label, (one, other) in pairs.items():
        outputs += [(f"{label}p", f"v({CORE}{one})"), (f"{label}n", f"v({CORE}{other})"),
                    (label, f"v({CORE}{one},{CORE}{other})")]
    outputs += [(label, f"v({CORE}{node})") for label, node in singles.items()]
    return outputs


def fm_runs(vtunes: tuple[float, ...]) -> str:
    """Control lines of fm.sp: gates over VTUNE at code 0, the rest per state."""
    gates = fm_outputs({"gate": (GATE_NODES["p"], GATE_NODES["n"])}, {"vgb": SHARED_NODE})
    switches = {f"sw{bit}": (SWITCH_NODES[f"sw{bit}p"], SWITCH_NODES[f"sw{bit}n"])
                for bit in range(model.BITS)}
    switches["pg"] = (PAIR_GATE_NODES["pgp"], PAIR_GATE_NODES["pgn"])
    nodes = fm_outputs(switches, SINGLE_NODES)
    points = [(FM_CODE, vtune, gates) for vtune in vtunes]
    points += [(code, model.VTUNE_MIDDLE_V, nodes) for code in STATE_CODES.values()]
    lines = []
    for code, vtune, outputs in points:
        lines += ["", f"* code {code}, VTUNE {vtune:.2f} V", f"alterparam code = {code}",
                  f"alterparam tuning = {vtune:.2f}", "reset"]
        for label, expression in outputs:
            lines += [f"noise {expression} ITEST dec {FM_POINTS_PER_DECADE} "
                      f"{FM_OFFSETS_HZ[0]:g} {FM_OFFSETS_HZ[1]:g}",
                      "setplot noise1",
                      "let offset = real(frequency)",
                      "let density = onoise_spectrum",
                      "let k = 0",
                      "while k < length(offset)",
                      "  let at = offset[k]",
                      "  let value = density[k]",
                      f'  echo "fm_noise {code} {vtune:.2f} {label} $&at $&value"',
                      "  let k = k + 1",
                      "end",
                      "destroy all"]
    return "\n".join(lines)


def hold_nodes() -> dict[str, str]:
    return {"gatep": GATE_NODES["p"], "gaten": GATE_NODES["n"], **SINGLE_NODES, **SWITCH_NODES,
            **PAIR_GATE_NODES}


def hold_elements() -> str:
    lines = []
    for name, node in hold_nodes().items():
        lines += [f"VH{name}  hold_{name}   0             dc 0",
                  f"RH{name}  hold_{name}   choke_{name}  {HOLD_OPEN_OHM}",
                  f"LH{name}  choke_{name}  {CORE}{node}  1"]
    return "\n".join(lines)


def hold_point(code: int, vtune: float, holds: list[tuple[str, str, dict[str, str]]]) -> list[str]:
    """One operating point: read the levels, then one .ac per hold."""
    lines = ["", f"* code {code}, VTUNE {vtune:.2f} V", f"alterparam code = {code}",
             f"alterparam tuning = {vtune:.2f}", "reset", "op"]
    for name, node in hold_nodes().items():
        for where, shift in (("at", ""), ("up", f" + {HOLD_STEP_V:g}"),
                             ("down", f" - {HOLD_STEP_V:g}")):
            lines += [f"let level = v({CORE}{node}){shift}", f'set {where}_{name} = "$&level"']
    lines.append("destroy all")
    for name, step, held in holds:
        for node, where in held.items():
            lines += [f"alter RH{node} = {HOLD_CLOSED_OHM}", f"alter VH{node} dc = ${where}_{node}"]
        lines += [f"ac lin 1 {TANK_HZ:.6g} {TANK_HZ:.6g}",
                  "let z = v(xdut.tankp) - v(xdut.tankn)",
                  "let zr = real(z)",
                  "let zi = imag(z)",
                  f'echo "hold {name} {step} {code} {vtune:.2f} {TANK_HZ:.6g} $&zr $&zi"',
                  "destroy all"]
        lines += [f"alter RH{node} = {HOLD_OPEN_OHM}" for node in held]
    return lines


def hold_runs(sweep: tuple[float, ...]) -> str:
    """Control lines of hold.sp: gates over the sweep at code 8, the rest per state."""
    gate_holds = []
    for side, other in (("p", "n"), ("n", "p")):
        for step in ("up", "down"):
            gate_holds.append((f"gate{side}", step, {f"gate{side}": step, f"gate{other}": "at"}))
    node_holds = []
    for name in SINGLE_NODES:
        node_holds += [(name, step, {name: step}) for step in ("up", "down")]
    for pair in [*(f"sw{bit}" for bit in range(model.BITS)), "pg"]:
        for side, other in (("p", "n"), ("n", "p")):
            node_holds += [(f"{pair}{side}", step, {f"{pair}{side}": step, f"{pair}{other}": "at"})
                           for step in ("up", "down")]
    lines = []
    for vtune in sweep:
        lines += hold_point(8, vtune, gate_holds)
    for code in STATE_CODES.values():
        lines += hold_point(code, model.VTUNE_MIDDLE_V, node_holds)
    return "\n".join(lines)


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


def read_fm_noise(output: str, vtunes: tuple[float, ...]) -> tuple[dict, dict]:
    """Gate spectra per VTUNE at code 0, and the other nodes' per state."""
    rows: dict[tuple[int, float, str], list[tuple[float, float]]] = {}
    for code, vtune, label, offset, density in numbers_after(output, "fm_noise", 5):
        rows.setdefault((int(code), round(as_float(vtune), 2), label), []).append(
            (as_float(offset), as_float(density)))
    points = round(FM_POINTS_PER_DECADE * np.log10(FM_OFFSETS_HZ[1] / FM_OFFSETS_HZ[0])) + 1

    def spectrum(key: tuple[int, float, str]) -> model.Spectrum:
        if key not in rows:
            raise ModelError(f"no .noise output of {key[2]} at code {key[0]}, VTUNE {key[1]} V")
        pairs = sorted(rows[key])
        if len(pairs) != points or not np.isclose(pairs[0][0], FM_OFFSETS_HZ[0]) \
                or not np.isclose(pairs[-1][0], FM_OFFSETS_HZ[1]):
            raise ModelError(f"{key[2]} at code {key[0]}, VTUNE {key[1]} V: {len(pairs)} offsets "
                             f"from {pairs[0][0]:.4g} Hz, expected {points} from "
                             f"{FM_OFFSETS_HZ[0]:.4g} to {FM_OFFSETS_HZ[1]:.4g} Hz")
        return model.Spectrum(tuple(p[0] for p in pairs), tuple(p[1] for p in pairs))

    gates = {round(vtune, 2): {"p": spectrum((FM_CODE, round(vtune, 2), "gatep")),
                               "n": spectrum((FM_CODE, round(vtune, 2), "gaten")),
                               "difference": spectrum((FM_CODE, round(vtune, 2), "gate")),
                               "vgb": spectrum((FM_CODE, round(vtune, 2), "vgb"))}
             for vtune in vtunes}
    nodes = {}
    labels = [*SINGLE_NODES, *SWITCH_NODES, *(f"sw{bit}" for bit in range(model.BITS)),
              *PAIR_GATE_NODES, "pg"]
    for state, code in STATE_CODES.items():
        for label in labels:
            nodes[(label, state)] = spectrum((code, model.VTUNE_MIDDLE_V, label))
    return gates, nodes


def read_holds(output: str, coil: model.Coil,
               sweep: tuple[float, ...]) -> tuple[dict, dict, dict]:
    """Held varactor curves of each gate, and the other nodes' capacitance slopes."""
    capacitance: dict[tuple[str, str, int, float], float] = {}
    for name, step, code, vtune, frequency, real, imaginary in numbers_after(output, "hold", 7):
        if step not in ("up", "down"):
            raise ModelError(f"hold {name}: unknown step {step!r}")
        impedance = complex(as_float(real), as_float(imaginary))
        if impedance == 0:
            raise ModelError(f"hold {name} {step} code {code}: zero impedance")
        frequency = as_float(frequency)
        admittance = 1 / impedance - coil.differential_admittance_s(frequency)
        capacitance[(name, step, int(code), round(as_float(vtune), 2))] = \
            admittance.imag / (2 * np.pi * frequency)

    def held(name: str, step: str, code: int, vtune: float) -> float:
        key = (name, step, code, round(vtune, 2))
        if key not in capacitance:
            raise ModelError(f"no hold {name} {step} at code {code}, VTUNE {vtune:.2f} V")
        return capacitance[key]

    up = {side: tuple(held(f"gate{side}", "up", 8, v) for v in sweep) for side in "pn"}
    down = {side: tuple(held(f"gate{side}", "down", 8, v) for v in sweep) for side in "pn"}
    slopes = {}
    for state, code in STATE_CODES.items():
        for name in [*SINGLE_NODES, *SWITCH_NODES, *PAIR_GATE_NODES]:
            slopes[(name, state)] = (held(name, "up", code, model.VTUNE_MIDDLE_V)
                                     - held(name, "down", code, model.VTUNE_MIDDLE_V)) \
                / (2 * HOLD_STEP_V)
    return up, down, slopes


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


def main(arguments: list[str]) -> int:
    if arguments not in ([], ["noise"]):
        print(f"error: arguments {arguments!r}; give none for the model bench or 'noise'")
        return 1
    checked = not arguments
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist_path = environment("SIGNOFF_NETLIST")
        vddc = as_float(environment("SIGNOFF_VDD"))
        temperature = as_float(environment("SIGNOFF_TEMP"))
        lines = core_lines(Path(netlist_path).read_text())
        check_fm_nodes(lines)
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

        # noise at the offset on the nodes that move the frequency, and their sensitivity
        fm_output = run_ngspice(write_deck("fm", folder, dict(
            words, FM_RUNS=fm_runs(RECORD_VTUNE_V), RUN_NAME="offset")))
        gate_spectra, node_spectra = read_fm_noise(fm_output, RECORD_VTUNE_V)
        hold_output = run_ngspice(write_deck("hold", folder, dict(
            words, FREQUENCY=f"{TANK_HZ:.6g}", HOLD_ELEMENTS=hold_elements(),
            HOLD_RUNS=hold_runs(VTUNE_SWEEP_V), RUN_NAME="nodes")))
        gate_up, gate_down, slopes = read_holds(hold_output, coil, VTUNE_SWEEP_V)
        nodes = model.NodeNoise(step_v=HOLD_STEP_V, gate_up_f=gate_up, gate_down_f=gate_down,
                                gate_spectra=gate_spectra, capacitance_slope_f_per_v=slopes,
                                node_spectra=node_spectra)

        # phase noise over the codes and the tuning range
        sensitivities, totals = {}, {}
        for code in range(model.CODES):
            for vtune in RECORD_VTUNE_V:
                sensitivities[(code, vtune)] = nodes.sensitivities(oscillator, code, vtune)
                totals[(code, vtune)] = nodes.phase_noise_dbc_hz(
                    oscillator, code, vtune, sensitivities=sensitivities[(code, vtune)])
        (noise_code, noise_vtune), worst_noise = model.worst_highest(totals)
        worst_k = sensitivities[(noise_code, noise_vtune)]
        # an anti-correlated shared level is folded into the gates' own term
        terms = {name: model.dbc_hz(value) for name, value in nodes.terms_per_hz(
            oscillator, noise_code, noise_vtune, sensitivities=worst_k).items() if value > 0}
        fm_total = model.dbc_hz(sum(value for name, value in nodes.terms_per_hz(
            oscillator, noise_code, noise_vtune, sensitivities=worst_k).items()
            if name != "leeson"))
        merit = {key: model.fom_dbc_hz(totals[key], oscillator.frequency_hz(*key), model.OFFSET_HZ,
                                       oscillator.signal_power_w(key[0]))
                 for key in totals}
        (merit_code, merit_vtune), worst_merit = model.worst_lowest(merit)
        write_record(folder, oscillator, nodes, totals, sensitivities, noise_code, noise_vtune,
                     os.environ.get("SIGNOFF_CORNER", "corner"))

        # model against the transistors
        if checked:
            run_ngspice(write_deck("check", folder, dict(words, RUN_NAME="codes")))
            transistor = check_frequencies(folder)
            modelled = {code: oscillator.frequency_hz(code) for code in range(model.CODES)}
            errors = model.frequency_errors_pct(modelled, transistor)
            magnitudes = {code: abs(error) for code, error in errors.items()}
            error_code, _ = model.worst_highest(magnitudes)
    except (ModelError, measure.MeasurementError, OSError) as error:
        print(f"error: {error}")
        return 1

    if checked:
        for code in range(model.CODES):
            print(f"f_code{code}_ghz = {modelled[code] / 1e9:.5f}")
            print(f"f_code{code}_transistors_ghz = {transistor[code] / 1e9:.5f}")
            print(f"error_code{code}_pct = {errors[code]:.3f}")
        print(f"freq_err_pct = {abs(errors[error_code]):.3f}")
        print(f"freq_err_code = {error_code}")
    gates = nodes.gate_noise(noise_vtune)
    print(f"pn_2m5_dbc = {worst_noise:.2f}")
    print(f"pn_code = {noise_code}")
    print(f"pn_vtune_v = {noise_vtune:.2f}")
    print(f"pn_leeson_dbc = {terms['leeson']:.2f}")
    for name in model.FM_TERMS[1:]:
        if name in terms:
            print(f"pn_fm_{name}_dbc = {terms[name]:.2f}")
        else:
            print(f"note: the {name} term is folded into another, its shared noise being anti-correlated")
    print(f"pn_fm_total_dbc = {fm_total:.2f}")
    print(f"k_vargate_p_mhz_per_v = {worst_k['gatep'] / 1e6:.2f}")
    print(f"k_vargate_n_mhz_per_v = {worst_k['gaten'] / 1e6:.2f}")
    for name in [*SINGLE_NODES, *PAIR_GATE_NODES]:
        print(f"k_{name}_mhz_per_v = {max(abs(worst_k[f'{name}_{state}']) for state in STATE_CODES) / 1e6:.3f}")
    for name in [*SINGLE_NODES, *PAIR_GATE_NODES, "pg"]:
        print(f"vn_{name}_nv = {max(nodes.node_spectra[(name, state)].at(model.OFFSET_HZ) for state in STATE_CODES) * 1e9:.2f}")
    for side in ("p", "n"):
        print(f"vn_gate{side}_nv = {gates[side].at(model.OFFSET_HZ) * 1e9:.2f}")
    print(f"vn_gate_difference_nv = {gates['difference'].at(model.OFFSET_HZ) * 1e9:.2f}")
    print(f"vn_vgb_nv = {gates['vgb'].at(model.OFFSET_HZ) * 1e9:.2f}")
    print(f"pn_leeson_mid_tune_dbc = {max(oscillator.phase_noise_dbc_hz(c) for c in range(model.CODES)):.2f}")
    print(f"fom_dbc = {worst_merit:.2f}")
    print(f"fom_code = {merit_code}")
    print(f"fom_vtune_v = {merit_vtune:.2f}")
    print(f"noise_factor_code{noise_code}_db = {10 * np.log10(oscillator.noise_factor(noise_code)):.2f}")
    print(f"port_noise_dc_pa = {np.sqrt(port_noise['dc']) * 1e12:.3f}")
    print(f"port_noise_crossing_pa = {np.sqrt(port_noise['crossing']) * 1e12:.3f}")
    print(f"q_loaded_code{noise_code} = {oscillator.q(noise_code, noise_vtune):.2f}")
    print(f"rp_code{noise_code}_ohm = {oscillator.loaded_resistance_ohm(noise_code):.1f}")
    print(f"amplitude_v = {waveform.amplitude_v:.4f}")
    print(f"core_mw = {core_power * 1e3:.4f}")
    print(f"class_d_factor = {oscillator.frequency_hz(8) / oscillator.linear_hz(8):.5f}")
    print(f"transient_code8_ghz = {transient_hz / 1e9:.5f}")
    print(f"pushing_mhz_per_v = {oscillator.pushing_hz_per_v(8) / 1e6:.2f}")
    print("note: the phase noise is a Leeson estimate with its noise factor from .noise "
          f"at the pair's operating points ({noise_point} worst), plus frequency modulation "
          "by node noise from .noise at the offset at the DC point, not from a periodic "
          "noise analysis, which ngspice lacks")
    return 0


def write_record(folder: Path, oscillator: model.Oscillator, nodes: model.NodeNoise,
                 totals: dict, sensitivities: dict, worst_code: int, worst_vtune: float,
                 corner: str) -> None:
    """Frequency and phase noise over the tuning range, and noise against offset.

    The curves against offset are taken at the worst VTUNE, for codes 0, 8,
    15 and the worst code.
    """
    with (folder / "model_frequency.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "vtune_v", "freq_ghz", "pn_2m5_dbc_hz"])
        for code in range(model.CODES):
            for vtune in RECORD_VTUNE_V:
                writer.writerow([code, f"{vtune:.2f}",
                                 f"{oscillator.frequency_hz(code, vtune) / 1e9:.5f}",
                                 f"{totals[(code, vtune)]:.2f}"])
    with (folder / "model_phase_noise.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["label", "offset_hz", "pn_dbc_hz"])
        for code in sorted({0, 8, 15, worst_code}):
            for offset in RECORD_OFFSETS_HZ:
                writer.writerow([f"{corner} code {code}", f"{offset:.6g}",
                                 f"{nodes.phase_noise_dbc_hz(oscillator, code, worst_vtune, offset, sensitivities[(code, worst_vtune)]):.2f}"])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
