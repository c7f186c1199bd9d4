# ============================================================================
# wiring.py               wiring resistance and tank loss of the drawn core
# ============================================================================
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from skavco.merge_fingers import MOS_MODELS, value
from skavco.resistor_network import Network, NetworkError

FREQUENCY_HZ     = 2.4e9
CORE_CURRENT_A   = 1.4e-3
CODES            = 16
BITS             = 4
SIDES            = ("p", "n")
Q_LOSS_AIM_PCT   = 3.0

# cap_cmim at cap_typ: cornerCAP.lib (area) and capacitors_mod.lib (edge)
MIM_AREA_F       = 1.5e-15      # per um2
MIM_EDGE_F       = 40e-18       # per um
# sg13_lv_nmos gate oxide, toxo in sg13g2_moslv_mod.lib at mos_tt
OXIDE_F          = 3.9 * 8.8541878e-12 / 2.2404e-9 * 1e-12    # per um2

KIT_LEF          = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_MAGIC        = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# Magic's resistance classes by the LEF's layer names
MAGIC_LAYERS     = {"allm1": "Metal1", "allm2": "Metal2", "allm3": "Metal3", "allm4": "Metal4",
                    "allm5": "Metal5", "allm6": "TopMetal1", "allm7": "TopMetal2",
                    "alldiffcont": "Cont", "via1": "Via1", "via2": "Via2", "via3": "Via3",
                    "via4": "Via4", "via5": "TopVia1", "via6": "TopVia2"}
# GDS layers of the drawing by the LEF's layer names
LEF_LAYER        = {"cont": "Cont", "v1": "Via1", "v2": "Via2", "v3": "Via3", "v4": "Via4",
                    "tv1": "TopVia1", "tv2": "TopVia2", "m1": "Metal1", "m2": "Metal2",
                    "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1",
                    "tm2": "TopMetal2"}


class WiringError(ValueError):
    """An extraction, schematic or kit file that the estimate cannot use."""


# ----------------------------------------------------------------------------
# RC netlist
# ----------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str
    parameters: dict[str, str]


@dataclass
class Extraction:
    ports: list[str]
    resistors: list[tuple[str, str, float]] = field(default_factory=list)
    devices: list[Device] = field(default_factory=list)


def net(node: str) -> str:
    """Net of an extracted node: the extraction names each piece NET__PIECE."""
    return node.split("__", 1)[0]


def logical_lines(text: str) -> list[list[str]]:
    lines: list[list[str]] = []
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            if not lines:
                raise WiringError("a continuation line has nothing to continue")
            lines[-1] += words[1:]
        elif words[0].startswith("+"):
            if not lines:
                raise WiringError("a continuation line has nothing to continue")
            lines[-1] += [words[0][1:]] + words[1:]
        else:
            lines.append(words)
    return lines


def read_extraction(text: str) -> Extraction:
    """Resistors and devices of a flat extracted subcircuit."""
    extraction = None
    for words in logical_lines(text):
        head = words[0].lower()
        if head == ".subckt":
            if extraction is not None:
                raise WiringError("the netlist holds more than one subcircuit")
            extraction = Extraction(ports=words[2:])
        elif head.startswith(".") or extraction is None:
            continue
        elif head[0] == "r":
            if len(words) < 4:
                raise WiringError(f"{words[0]}: cannot read the resistor")
            extraction.resistors.append((words[1], words[2], value(words[3])))
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 3:
                raise WiringError(f"{words[0]}: cannot read the instance")
            extraction.devices.append(Device(words[0], nodes[:-1], nodes[-1], parameters))
        elif head[0] not in "c":
            raise WiringError(f"{words[0]}: an element the estimate does not read")
    if extraction is None:
        raise WiringError("the netlist holds no subcircuit")
    if not extraction.resistors:
        raise WiringError("the netlist holds no resistor, so it was extracted without resistance")
    return extraction


# ----------------------------------------------------------------------------
# Terminal groups
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Terminals:
    """Source and drain terminals on one net of the MOS whose gates are on the given nets."""
    gates: tuple[str, ...]
    net: str

    def nodes(self, extraction: Extraction) -> list[str]:
        found = [node for device in extraction.devices if device.model in MOS_MODELS
                 and net(device.nodes[1]) in self.gates
                 for node in (device.nodes[0], device.nodes[2]) if net(node) == self.net]
        if not found:
            raise WiringError(f"no MOS gated by {'/'.join(self.gates)} has a terminal on {self.net}")
        return sorted(set(found))


@dataclass(frozen=True)
class Gates:
    """Gate terminals of the MOS whose gates are on one net."""
    net: str

    def nodes(self, extraction: Extraction) -> list[str]:
        found = [device.nodes[1] for device in extraction.devices
                 if device.model in MOS_MODELS and net(device.nodes[1]) == self.net]
        if not found:
            raise WiringError(f"no MOS gate is on {self.net}")
        return sorted(set(found))


@dataclass(frozen=True)
class Plates:
    """The terminals on `net` of the MIMs between `net` and `other`."""
    net: str
    other: str

    def nodes(self, extraction: Extraction) -> list[str]:
        found = [node for device in extraction.devices if device.model == "cap_cmim"
                 and {net(n) for n in device.nodes} == {self.net, self.other}
                 for node in device.nodes if net(node) == self.net]
        if not found:
            raise WiringError(f"no MIM joins {self.net} to {self.other}")
        return sorted(set(found))


@dataclass(frozen=True)
class Pin:
    name: str

    def nodes(self, extraction: Extraction) -> list[str]:
        if self.name not in extraction.ports:
            raise WiringError(f"{self.name} is not a port of the extraction")
        return [self.name]


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
FOOTER = ("xfooter_gate",)
PAIR   = ("gatep", "gaten")

# name, between, from, to, DC current
DC_PATHS = [
    ("VSS return",    "footer sources and the vss pin",
     Terminals(FOOTER, "vss"),  Pin("vss"),            CORE_CURRENT_A),
    ("common source", "footer drains and pair sources",
     Terminals(FOOTER, "cs"),   Terminals(PAIR, "cs"), CORE_CURRENT_A),
    ("tankp",         "pair drains and the tankp pin",
     Terminals(PAIR, "tankp"),  Pin("tankp"),          CORE_CURRENT_A / 2),
    ("tankn",         "pair drains and the tankn pin",
     Terminals(PAIR, "tankn"),  Pin("tankn"),          CORE_CURRENT_A / 2),
]


def tank(side: str) -> str:
    return "tank" + side


def other(side: str) -> str:
    return "n" if side == "p" else "p"


# ----------------------------------------------------------------------------
# Schematic capacitances
# ----------------------------------------------------------------------------
def read_instances(path: Path) -> dict[str, tuple[list[str], str, dict[str, float]]]:
    """Instances of a schematic file by name: nodes, model and numeric parameters."""
    instances = {}
    for words in logical_lines(path.read_text()):
        if words[0][0] not in "Xx":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, text = word.split("=", 1)
                try:
                    parameters[key.lower()] = value(text)
                except ValueError:
                    pass
        instances[words[0]] = (nodes[:-1], nodes[-1], parameters)
    return instances


def mim_f(parameters: dict[str, float]) -> float:
    w, l = parameters["w"] * 1e6, parameters["l"] * 1e6
    return MIM_AREA_F * w * l + MIM_EDGE_F * 2 * (w + l)


def gate_oxide_f(parameters: dict[str, float]) -> float:
    """Oxide capacitance over the drawn gate, the most a MOS gate can hold."""
    return OXIDE_F * parameters["w"] * 1e6 * parameters["l"] * 1e6


def series(first: float, second: float) -> float:
    return first * second / (first + second)


@dataclass
class Schematic:
    fixed_f: float
    bit_f: tuple[float, ...]
    bit_units: tuple[int, ...]
    varactor_f: float
    coupling_f: float


def read_schematic(folder: Path) -> Schematic:
    """Per-side branch capacitances of the tank, checked equal on both sides."""
    core = read_instances(folder / "core.sp")
    array = read_instances(folder / "array.sp")
    varactor = read_instances(folder / "varactor.sp")
    pair = read_instances(folder / "pair.sp")

    def instance(table, name, model):
        if name not in table or table[name][1] != model:
            raise WiringError(f"the schematic has no {model} named {name}")
        return table[name][2]

    def one_value(name, values):
        if max(values) - min(values) > 1e-6 * max(values):
            raise WiringError(f"the two sides' {name} differ: {values}")
        return values[0]

    fixed = one_value("fixed MIMs", [mim_f(instance(core, "XCF" + s.upper(), "cap_cmim"))
                                     for s in SIDES])
    bit_f, units = [], []
    for bit in range(BITS):
        per_side = []
        for side in SIDES:
            names = [name for name in array
                     if re.fullmatch(rf"XC{bit}{side}\d+", name) and array[name][1] == "cap_cmim"]
            if not names:
                raise WiringError(f"the schematic has no unit MIM of bit {bit}, side {side}")
            per_side.append((len(names), sum(mim_f(array[name][2]) for name in names)))
        if per_side[0][0] != per_side[1][0]:
            raise WiringError(f"bit {bit} has unequal unit counts on its two sides")
        units.append(per_side[0][0])
        bit_f.append(one_value(f"bit {bit} MIMs", [f for _, f in per_side]))
    varactor_f = one_value("varactor branches", [
        series(mim_f(instance(varactor, "XCV" + s.upper(), "cap_cmim")),
               gate_oxide_f(instance(varactor, "XMV" + s.upper(), "sg13_lv_nmos"))) for s in SIDES])
    coupling_f = one_value("pair coupling branches", [
        series(mim_f(instance(pair, name, "cap_cmim")), gate_oxide_f(instance(pair, device, "sg13_lv_nmos")))
        for name, device in (("XCC2", "XM2"), ("XCC1", "XM1"))])
    return Schematic(fixed, tuple(bit_f), tuple(units), varactor_f, coupling_f)


# ----------------------------------------------------------------------------
# Coil
# ----------------------------------------------------------------------------
@dataclass
class Coil:
    inductance_h: float
    resistance: float

    def parallel_s(self, frequency_hz: float) -> float:
        """Parallel conductance across the tank of the series inductance and loss."""
        reactance = 2 * math.pi * frequency_hz * self.inductance_h
        return self.resistance / (self.resistance ** 2 + reactance ** 2)

    def q(self, frequency_hz: float) -> float:
        return 2 * math.pi * frequency_hz * self.inductance_h / self.resistance


def read_coil(path: Path) -> Coil:
    """The two coupled halves in series between the tank nodes, with their loss."""
    inductors, coupling, resistance = {}, None, 0.0
    for words in logical_lines(path.read_text()):
        head = words[0].upper()
        if head[0] == "L":
            inductors[head] = value(words[3])
        elif head[0] == "K":
            coupling = value(words[3])
        elif head[0] == "R":
            resistance += value(words[3])
    if len(inductors) != 2 or coupling is None or resistance <= 0:
        raise WiringError(f"{path}: expected two coupled inductors and their series loss")
    first, second = inductors.values()
    return Coil(first + second + 2 * coupling * math.sqrt(first * second), resistance)


# ----------------------------------------------------------------------------
# Kit resistances and limits
# ----------------------------------------------------------------------------
@dataclass
class LefLayer:
    per_square: float | None = None
    per_cut: float | None = None
    limit: float | None = None        # mA per um of width, or mA per cut


def read_lef(path: Path) -> dict[str, LefLayer]:
    layers: dict[str, LefLayer] = {}
    current = None
    for raw in path.read_text().splitlines():
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) > 1:
            current = layers.setdefault(words[1], LefLayer())
        elif words[0] == "END" or words[0] in ("VIA", "Via", "VIARULE", "SITE", "MACRO"):
            current = None
        elif current is not None and words[0] == "RESISTANCE":
            if words[1] == "RPERSQ":
                current.per_square = float(words[2])
            else:
                current.per_cut = float(words[1])
        elif current is not None and words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            current.limit = float(words[2])
    if not layers:
        raise WiringError(f"{path}: no layer read")
    return layers


def read_magic_resistance(path: Path) -> dict[str, float]:
    """Sheet and cut resistance, ohms, of the extraction style that signoff runs."""
    found: dict[str, float] = {}
    inside = False
    for raw in path.read_text().splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            inside = "()" in " ".join(words[1:]).replace(" ", "").split(",")
            continue
        if not inside:
            continue
        if words[0] == "resist" and len(words) >= 3:
            name = words[1].split("/")[0].strip("()")
            if name in MAGIC_LAYERS:
                found[MAGIC_LAYERS[name]] = float(words[2]) / 1000
        elif words[0] == "contact" and len(words) >= 3 and words[1] in MAGIC_LAYERS:
            found[MAGIC_LAYERS[words[1]]] = float(words[2]) / 1000
    missing = sorted(set(MAGIC_LAYERS.values()) - set(found))
    if missing:
        raise WiringError(f"{path}: no resistance read for {', '.join(missing)}")
    return found


def lef_ratio(magic: dict[str, float], lef: dict[str, LefLayer]) -> tuple[float, float]:
    """Least and greatest ratio of the LEF's resistance to Magic's over the layers."""
    ratios = []
    for layer, ohms in magic.items():
        entry = lef.get(layer)
        lef_ohms = entry and (entry.per_square if entry.per_square is not None else entry.per_cut)
        if not lef_ohms:
            raise WiringError(f"the LEF gives no resistance for {layer}")
        ratios.append(lef_ohms / ohms)
    return min(ratios), max(ratios)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
@dataclass
class DcPath:
    name: str
    ohms: float
    current_a: float


@dataclass
class Branch:
    """One tank capacitance in series with its wiring on each side."""
    name: str
    capacitance_f: float
    ohms: dict[str, float]
    bit: int | None = None

    def loss_s(self, omega: float, code: int) -> dict[str, float]:
        """Each side's share of the loss across the tank, (omega C)^2 R / 4.

        The tank sees the branch as C, the p side's R, the n side's R and C
        in series, so each side's single-ended (omega C)^2 R counts a quarter.
        """
        if self.bit is not None and not (code >> self.bit) & 1:
            return {side: 0.0 for side in SIDES}
        return {side: (omega * self.capacitance_f) ** 2 * self.ohms[side] / 4 for side in SIDES}


@dataclass
class Estimate:
    frequency_hz: float
    dc: list[DcPath]
    branches: list[Branch]
    fixed_to_pin: dict[str, float]
    run_ohms: dict[int, dict[str, float]]
    run_f: dict[int, dict[str, float]]
    coil: Coil
    lef_span: tuple[float, float]

    @property
    def omega(self) -> float:
        return 2 * math.pi * self.frequency_hz

    def run_loss_s(self, code: int) -> dict[str, float]:
        return {side: (self.omega * self.run_f[code][side]) ** 2 * self.run_ohms[code][side] / 4
                for side in SIDES}

    def wiring_s(self, code: int) -> float:
        return (sum(sum(branch.loss_s(self.omega, code).values()) for branch in self.branches)
                + sum(self.run_loss_s(code).values()))

    def q_lost_pct(self, code: int) -> float:
        coil = self.coil.parallel_s(self.frequency_hz)
        return 100 * self.wiring_s(code) / (coil + self.wiring_s(code))


def estimate(extraction: Extraction, schematic: Schematic, coil: Coil,
             lef_span: tuple[float, float], frequency_hz: float = FREQUENCY_HZ) -> Estimate:
    network = Network(extraction.resistors)

    def ohms(group_a, group_b) -> float:
        a, b = group_a.nodes(extraction), group_b.nodes(extraction)
        if set(a) & set(b):
            raise WiringError(f"{a[0]} is a terminal of both sides, so its net carries no "
                              "resistance in the extraction")
        try:
            return network.resistance(a, b)
        except NetworkError as error:
            raise WiringError(f"{group_a} to {group_b}: {error}") from None

    dc = [DcPath(name, ohms(start, end), amps) for name, _, start, end, amps in DC_PATHS]

    across = ohms(Plates("vss", "tankp"), Plates("vss", "tankn"))
    fixed_to_pin = {side: ohms(Plates("vss", tank(side)), Pin("vss")) for side in SIDES}
    branches = [Branch("fixed MIM return, plate to plate", schematic.fixed_f,
                       {side: across / 2 for side in SIDES})]
    for bit in range(BITS):
        branches.append(Branch(f"bit {bit} plates to switch", schematic.bit_f[bit], {
            side: ohms(Plates(f"xarray_sw{bit}{side}", tank(side)),
                       Terminals((f"xarray_gate{bit}",), f"xarray_sw{bit}{side}"))
            for side in SIDES}, bit))
    branches.append(Branch("varactor MIM to gates", schematic.varactor_f, {
        side: ohms(Plates(f"xvar_gate{side}", tank(side)), Gates(f"xvar_gate{side}"))
        for side in SIDES}))
    vtune = ohms(Terminals(("xvar_gatep",), "vtune"), Terminals(("xvar_gaten",), "vtune"))
    branches.append(Branch("varactor channels across VTUNE", schematic.varactor_f,
                           {side: vtune / 2 for side in SIDES}))
    branches.append(Branch("pair coupling MIM to gates", schematic.coupling_f, {
        side: ohms(Plates("gate" + other(side), tank(side)), Gates("gate" + other(side)))
        for side in SIDES}))

    run_ohms: dict[int, dict[str, float]] = {}
    run_f: dict[int, dict[str, float]] = {}
    for code in range(CODES):
        run_ohms[code], run_f[code] = {}, {}
        for side in SIDES:
            weights = tank_weights(extraction, schematic, side, code)
            try:
                run_ohms[code][side] = network.weighted_resistance(weights, [tank(side)])
            except NetworkError as error:
                raise WiringError(f"{tank(side)} run: {error}") from None
            run_f[code][side] = sum(weights.values())
    return Estimate(frequency_hz, dc, branches, fixed_to_pin, run_ohms, run_f, coil, lef_span)


def tank_weights(extraction: Extraction, schematic: Schematic, side: str, code: int) -> dict[str, float]:
    """Each MIM's tank-side terminal weighted by the capacitance its branch carries at a code."""
    node = tank(side)
    per_plate = {"vss": schematic.fixed_f, f"xvar_gate{side}": schematic.varactor_f,
                 "gate" + other(side): schematic.coupling_f}
    for bit in range(BITS):
        on = (code >> bit) & 1
        per_plate[f"xarray_sw{bit}{side}"] = on * schematic.bit_f[bit] / schematic.bit_units[bit]
    weights: dict[str, float] = {}
    counts = {name: 0 for name in per_plate}
    for device in extraction.devices:
        if device.model != "cap_cmim" or len(device.nodes) != 2 or net(device.nodes[0]) != node:
            continue
        plate = net(device.nodes[1])
        if plate not in per_plate:
            raise WiringError(f"{device.name}: a MIM from {node} to {plate} that the estimate does not know")
        counts[plate] += 1
        weights[device.nodes[0]] = weights.get(device.nodes[0], 0.0) + per_plate[plate]
    expected = {"vss": 1, f"xvar_gate{side}": 1, "gate" + other(side): 1}
    expected.update({f"xarray_sw{bit}{side}": schematic.bit_units[bit] for bit in range(BITS)})
    for plate, count in counts.items():
        if count != expected[plate]:
            raise WiringError(f"{node}: {count} MIMs to {plate} in the extraction, "
                              f"{expected[plate]} in the schematic")
    return weights


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    aligned = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |"
               for row in [header] + rows]
    aligned.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return aligned


def report(result: Estimate, loads: list[tuple[str, float, list, list]], pins: dict[str, int],
           netlist: str, layout: str) -> str:
    omega, f_ghz = result.omega, result.frequency_hz / 1e9
    coil_s = result.coil.parallel_s(result.frequency_hz)
    low, high = result.lef_span
    lines = ["# Wiring resistance of the drawn core", "",
             f"Written by skavco/wiring.py from {netlist} (Magic's resistance extraction with the "
             f"kit's typical sheet and cut resistances) and {layout}.", ""]

    lines += ["## Current paths", "",
              f"Each group of terminals is shorted, so a figure is the wiring's alone. The LEF "
              f"column bounds the same path with the tech LEF's resistances: its cuts alone, with "
              f"every metal ideal, from below, and the extraction times {high:.2f}, the LEF's "
              f"greatest ratio to Magic's over the layers, from above.", ""]
    rows = []
    for path, (name, between, *_), (_, cut_ohms, _, _) in zip(result.dc, DC_PATHS, loads):
        lef_low = max(cut_ohms, path.ohms * low)
        rows.append([name, between, f"{path.ohms:.2f}", f"{path.current_a * 1e3:.2f}",
                     f"{path.ohms * path.current_a * 1e3:.1f}",
                     f"{lef_low:.1f} to {path.ohms * high:.1f}"])
    lines += table(["Path", "Between", "Ohm", "mA", "Drop, mV", "LEF values, ohm"], rows)
    for name, count in sorted(pins.items()):
        if count > 1:
            lines += ["", f"The layout has {count} {name} pins, and the extraction keeps one node for "
                      f"them, at one label, so the figure above runs to that pin alone. The LEF "
                      f"column's lower bound and the currents below take every {name} pin."]

    lines += ["", "## Tank loss", "",
              f"At {f_ghz:g} GHz each side's series resistance R adds (omega C)^2 R / 4 across the "
              f"tank: the single-ended (omega C)^2 R, seen through the tank's two halves in series. "
              f"C is the branch's capacitance from the schematic. A varactor or pair gate counts with "
              f"its oxide over the drawn gate, the most it can hold, in series with its MIM. The "
              f"fixed MIMs' return is taken plate to plate, split evenly between the sides. An "
              f"array bit counts only when it is on.", ""]
    rows = []
    for branch in result.branches:
        share = {side: (omega * branch.capacitance_f) ** 2 * branch.ohms[side] / 4 * 1e6
                 for side in SIDES}
        rows.append([branch.name, f"{branch.capacitance_f * 1e15:.1f}",
                     f"{branch.ohms['p']:.2f}", f"{branch.ohms['n']:.2f}",
                     f"{share['p']:.2f}", f"{share['n']:.2f}",
                     f"{sum(branch.loss_s(omega, 0).values()) * 1e6:.2f}",
                     f"{sum(branch.loss_s(omega, CODES - 1).values()) * 1e6:.2f}"])
    for code in (0, CODES - 1):
        run = result.run_loss_s(code)
        rows.append([f"pin run, code {code}", f"{result.run_f[code]['p'] * 1e15:.1f}",
                     f"{result.run_ohms[code]['p']:.3f}", f"{result.run_ohms[code]['n']:.3f}",
                     f"{run['p'] * 1e6:.2f}", f"{run['n'] * 1e6:.2f}",
                     f"{sum(result.run_loss_s(0).values()) * 1e6:.2f}" if code == 0 else "",
                     f"{sum(result.run_loss_s(CODES - 1).values()) * 1e6:.2f}" if code else ""])
    rows.append(["wiring in all", "", "", "", "", "", f"{result.wiring_s(0) * 1e6:.1f}",
                 f"{result.wiring_s(CODES - 1) * 1e6:.1f}"])
    lines += table(["Branch", "C per side, fF", "R p, ohm", "R n, ohm", "G p, uS", "G n, uS",
                    "G code 0, uS", f"G code {CODES - 1}, uS"], rows)
    lines += ["", f"The pin run is the tank node from the coil pin to every MIM's top plate, each "
              f"plate drawing its branch's share of the current; its C is the side's sum of "
              f"branches at that code. Each fixed MIM's plate is "
              f"{result.fixed_to_pin['p']:.2f} and {result.fixed_to_pin['n']:.2f} ohm from the "
              f"vss pin, which the common mode sees.", "",
              f"The coil model has {result.coil.inductance_h * 1e9:.2f} nH and "
              f"{result.coil.resistance:.1f} ohm in series across the tank, so at {f_ghz:g} GHz "
              f"its Q is {result.coil.q(result.frequency_hz):.2f} and its parallel loss "
              f"{coil_s * 1e6:.0f} uS ({result.coil.q(2.44e9):.2f} and "
              f"{result.coil.parallel_s(2.44e9) * 1e6:.0f} uS at 2.44 GHz). The Q lost is the "
              f"wiring's share of the coil's and the wiring's loss together.", ""]

    rows = []
    for code in range(CODES):
        wiring = result.wiring_s(code)
        q = result.coil.q(result.frequency_hz)
        rows.append([str(code), f"{wiring * 1e6:.1f}", f"{q * coil_s / (coil_s + wiring):.2f}",
                     f"{result.q_lost_pct(code):.1f}"])
    lines += table(["Code", "Wiring G, uS", "Q with wiring", "Q lost, %"], rows)
    worst = max(range(CODES), key=result.q_lost_pct)
    verdict = "within" if result.q_lost_pct(worst) < Q_LOSS_AIM_PCT else "over"
    lines += ["", f"The wiring takes at most {result.q_lost_pct(worst):.1f}% of the coil's Q, at "
              f"code {worst}, {verdict} the {Q_LOSS_AIM_PCT:g}% aimed at.", ""]

    lines += ["## Current in cuts and wires", "",
              "The extraction's resistors are a reduced mesh whose branch currents are not those "
              "of any cut, so these currents come from the GDS. Each merged shape of a conductor is "
              "an ideal node and each via array a resistor of the LEF's resistance per cut over its "
              "cut count, so parallel arrays share a current by their cut counts. A wire's load is "
              "an array's current over the narrower span of the wire it lands on, which holds for "
              "an array at a wire's end and overstates one along its length or in its middle. "
              "Listed: the most loaded array and wire of each path, and every other one at half "
              "its LEF limit or more, with more than three alike ones counted at the first one's place.", ""]
    rows = []
    for name, _, cuts, wires in loads:
        items = [(c.current_a / c.count / c.limit_a if c.limit_a else 0.0, "cut", c) for c in cuts]
        items += [(w.current_a / w.width_um / w.limit_a_per_um if w.limit_a_per_um else 0.0, "wire", w)
                  for w in wires]
        items.sort(key=lambda item: (-round(item[0], 3), item[2].where_um))
        shown: dict[tuple, list] = {}
        for load, kind, item in items:
            size = item.count if kind == "cut" else round(item.width_um, 2)
            key = (kind, item.layer, size, round(item.current_a * 1e6))
            if key in shown:
                shown[key][3].append(item.where_um)
            elif load >= 0.5 or not any(k[0] == kind for k in shown):
                shown[key] = [load, kind, item, [item.where_um]]
        for load, kind, item, places in shown.values():
            where = "; ".join(f"{x:.2f}, {y:.2f}" for x, y in places[:3])
            if len(places) > 3:
                where = f"{places[0][0]:.2f}, {places[0][1]:.2f} and {len(places) - 1} alike"
            if kind == "cut":
                size, per = f"{item.count} cuts", f"{item.current_a / item.count * 1e3:.3f} a cut"
                limit = f"{item.limit_a * 1e3:g} mA a cut" if item.limit_a else "none"
            else:
                size, per = f"{item.width_um:.2f} um", f"{item.current_a / item.width_um * 1e3:.3f} /um"
                limit = f"{item.limit_a_per_um * 1e3:g} mA/um" if item.limit_a_per_um else "none"
            rows.append([name, LEF_LAYER.get(item.layer, item.layer), where, size,
                         f"{item.current_a * 1e3:.3f}", per, limit,
                         f"{load * 100:.0f}" if limit != "none" else ""])
    lines += table(["Path", "Layer", "At, um", "Size", "mA", "Load", "LEF limit", "%"], rows)
    return "\n".join(lines) + "\n"


def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Wiring resistance and tank loss of the drawn core.")
    parser.add_argument("netlist", type=Path, help="RC extraction of the core")
    parser.add_argument("--layout", type=Path, required=True)
    parser.add_argument("--spice", type=Path, default=Path("spice"))
    parser.add_argument("--frequency", type=float, default=FREQUENCY_HZ)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    from skavco.cut_currents import CutError, Layout

    try:
        kit = Path(os.environ["PDK_ROOT"])
    except KeyError:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        extraction = read_extraction(options.netlist.read_text())
        schematic = read_schematic(options.spice)
        coil = read_coil(options.spice / "coil.sp")
        lef = read_lef(kit / KIT_LEF)
        span = lef_ratio(read_magic_resistance(kit / KIT_MAGIC), lef)
        result = estimate(extraction, schematic, coil, span, options.frequency)
        drawn = Layout(str(options.layout))
        loads, pins = [], {}
        for name, _, start, end, amps in DC_PATHS:
            ends = [drawn.terminals(group.gates, group.net) if isinstance(group, Terminals)
                    else drawn.pin(group.name) for group in (start, end)]
            if isinstance(end, Pin):
                pins[end.name] = len(ends[1])
            loads.append((name, *drawn.loads(*ends, amps, lef)))
    except (WiringError, CutError, NetworkError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(result, loads, pins, str(options.netlist), str(options.layout))
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(text, end="")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
