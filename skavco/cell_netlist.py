# ============================================================================
# cell_netlist.py         flow netlist to a SPICE subcircuit of kit cells
# ============================================================================
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_CELLS     = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
POWER_PIN     = "VDD"
GROUND_PIN    = "VSS"
# LEF classes of cells that only fill rows or hold wells
PHYSICAL_ONLY = ("CORE SPACER", "CORE WELLTAP", "ENDCAP")


class NetlistError(ValueError):
    """A netlist, cell library or parasitics file that cannot be converted."""


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict[str, str]


@dataclass
class Module:
    name: str
    ports: list[str]
    directions: dict[str, str] = field(default_factory=dict)
    instances: list[Instance] = field(default_factory=list)
    aliases: list[tuple[str, str]] = field(default_factory=list)


@dataclass
class CellView:
    pins: list[str] | None
    directions: dict[str, str]
    lef_class: str


# ----------------------------------------------------------------------------
# Structural Verilog
# ----------------------------------------------------------------------------
TOKEN = re.compile(r"""
      (?P<escaped>\\\S+)
    | (?P<constant>\d*'[bB][01])
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<number>\d+)
    | (?P<symbol>[()\[\]{},;:.=])
    | (?P<space>\s+)
    | (?P<other>.)
""", re.VERBOSE)


def tokens(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    result = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r} in the netlist")
        value = match.group()
        result.append(value[1:] if kind == "escaped" else value)
    return result


class Reader:
    def __init__(self, items: list[str]):
        self.items = items
        self.position = 0

    def peek(self) -> str | None:
        return self.items[self.position] if self.position < len(self.items) else None

    def next(self) -> str:
        if self.position >= len(self.items):
            raise NetlistError("netlist ends inside a statement")
        self.position += 1
        return self.items[self.position - 1]

    def expect(self, value: str) -> None:
        found = self.next()
        if found != value:
            raise NetlistError(f"expected {value!r}, found {found!r}")

    def net(self) -> str:
        name = self.next()
        if name in "()[]{},;:.=":
            raise NetlistError(f"expected a net, found {name!r}")
        if self.peek() == "[":
            self.next()
            index = self.next()
            self.expect("]")
            name = f"{name}[{index}]"
        return name


def bus_range(reader: Reader) -> list[int] | None:
    if reader.peek() != "[":
        return None
    reader.next()
    high = int(reader.next())
    reader.expect(":")
    low = int(reader.next())
    reader.expect("]")
    step = -1 if high >= low else 1
    return list(range(high, low + step, step))


def read_verilog(text: str, top: str | None = None) -> Module:
    """Read the single flat module (or the one named top) of a structural netlist."""
    reader = Reader(tokens(text))
    modules = []
    while reader.peek() is not None:
        keyword = reader.next()
        if keyword != "module":
            raise NetlistError(f"expected 'module', found {keyword!r}")
        modules.append(read_module(reader))
    if not modules:
        raise NetlistError("the netlist holds no module")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"the netlist holds {len(modules)} modules, name the top one")
        return modules[0]
    for module in modules:
        if module.name == top:
            return module
    raise NetlistError(f"the netlist has no module {top!r}")


def read_module(reader: Reader) -> Module:
    module = Module(reader.next(), [])
    header = []
    if reader.peek() == "(":
        reader.next()
        while (item := reader.next()) != ")":
            if item != ",":
                header.append(item)
    reader.expect(";")

    while True:
        keyword = reader.next()
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            indices = bus_range(reader)
            while True:
                name = reader.next()
                if keyword != "wire":
                    bits = [f"{name}[{i}]" for i in indices] if indices else [name]
                    for bit in bits:
                        module.directions[bit] = keyword
                    if indices:
                        module.directions[name] = "bus"
                separator = reader.next()
                if separator == ";":
                    break
                if separator != ",":
                    raise NetlistError(f"expected ',' or ';' after {name!r}")
        elif keyword == "assign":
            left = reader.net()
            reader.expect("=")
            right = reader.net()
            reader.expect(";")
            module.aliases.append((left, right))
        else:
            module.instances.append(read_instance(reader, keyword))

    for name in header:
        if module.directions.get(name) == "bus":
            module.ports += [bit for bit, kind in module.directions.items()
                             if bit.startswith(name + "[") and kind != "bus"]
        elif name in module.directions:
            module.ports.append(name)
        else:
            raise NetlistError(f"port {name!r} of {module.name} has no direction")
    module.directions = {k: v for k, v in module.directions.items() if v != "bus"}
    return module


def read_instance(reader: Reader, cell: str) -> Instance:
    name = reader.next()
    instance = Instance(cell, name, {})
    reader.expect("(")
    while True:
        item = reader.next()
        if item == ")":
            break
        if item == ",":
            continue
        if item != ".":
            raise NetlistError(f"instance {name} connects pins by position")
        pin = reader.next()
        reader.expect("(")
        if reader.peek() == ")":
            reader.next()
            continue
        net = reader.net()
        reader.expect(")")
        if pin in instance.pins:
            raise NetlistError(f"pin {pin} of {name} is connected twice")
        instance.pins[pin] = net
    reader.expect(";")
    return instance


# ----------------------------------------------------------------------------
# Kit views
# ----------------------------------------------------------------------------
def read_spice_pins(text: str) -> dict[str, list[str]]:
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not cells:
        raise NetlistError("the SPICE library defines no subcircuit")
    return cells


def read_lef_cells(text: str) -> dict[str, tuple[str, dict[str, str]]]:
    """Class and pin directions of every MACRO in a LEF file."""
    cells = {}
    for match in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        body = match.group(2)
        found = re.search(r"^\s*CLASS\s+([^;]+);", body, re.M)
        lef_class = " ".join(found.group(1).split()) if found else ""
        directions = {}
        for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.M | re.S):
            direction = re.search(r"DIRECTION\s+(\w+)", pin.group(2))
            directions[pin.group(1)] = direction.group(1).lower() if direction else ""
        cells[match.group(1)] = (lef_class, directions)
    if not cells:
        raise NetlistError("the LEF file defines no macro")
    return cells


def cell_views(spice_text: str, lef_text: str) -> dict[str, CellView]:
    pins = read_spice_pins(spice_text)
    lef = read_lef_cells(lef_text)
    views = {}
    for name in set(pins) | set(lef):
        lef_class, directions = lef.get(name, ("", {}))
        views[name] = CellView(pins.get(name), directions, lef_class)
    return views


# ----------------------------------------------------------------------------
# Wire capacitance from SPEF
# ----------------------------------------------------------------------------
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


def unescape_spef(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def read_spef_totals(text: str) -> dict[str, float]:
    """Total capacitance of each net in farads, from its *D_NET line."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit.group(2).upper() not in UNITS:
        raise NetlistError("the SPEF file has no readable *C_UNIT")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)(?=^\*(?!\d)|\Z)", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0].startswith("*"):
                names[fields[0]] = unescape_spef(fields[1])
            elif fields:
                raise NetlistError(f"unreadable name map line {line.strip()!r}")

    totals = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        key, value = match.groups()
        name = names.get(key, unescape_spef(key)) if key.startswith("*") else unescape_spef(key)
        if key.startswith("*") and key not in names:
            raise NetlistError(f"SPEF net {key} is not in the name map")
        try:
            totals[name] = float(value) * scale
        except ValueError:
            raise NetlistError(f"SPEF net {name}: capacitance {value!r} is not a number") from None
    if not totals:
        raise NetlistError("the SPEF file holds no *D_NET")
    return totals


# ----------------------------------------------------------------------------
# SPICE subcircuit
# ----------------------------------------------------------------------------
def spice_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


@dataclass
class Result:
    text: str
    cells: int
    skipped: dict[str, int]
    capacitors: int


def to_spice(module: Module, views: dict[str, CellView], subckt: str, ports: list[str],
             supplies: tuple[str, str], wire_caps: dict[str, float] | None = None,
             header: str = "") -> Result:
    if sorted(ports) != sorted(module.ports):
        raise NetlistError(f"ports {ports} do not match the module's {module.ports}")
    power, ground = supplies

    # nets joined by assign statements take one name, a port's if there is one
    parent: dict[str, str] = {}

    def root(net: str) -> str:
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module.aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in module.ports and b in module.ports:
            raise NetlistError(f"ports {left} and {right} are joined by an assign")
        if b in module.ports:
            a, b = b, a
        parent[b] = a

    constants = {"1'b0": spice_name(ground), "1'b1": spice_name(power),
                 "'b0": spice_name(ground), "'b1": spice_name(power)}
    used: dict[str, str] = {}

    def node(net: str) -> str:
        if net in constants:
            return constants[net]
        net = root(net)
        name = spice_name(net)
        if name in (spice_name(power), spice_name(ground)) and net not in (power, ground):
            raise NetlistError(f"net {net} would short a supply")
        if used.setdefault(name, net) != net:
            raise NetlistError(f"nets {used[name]} and {net} both map to {name}")
        return name

    lines = []
    skipped: dict[str, int] = {}
    instance_names: set[str] = set()
    for instance in module.instances:
        view = views.get(instance.cell)
        if view is None:
            raise NetlistError(f"cell {instance.cell} of {instance.name} is not a kit cell")
        if view.pins is None:
            if view.lef_class.startswith(PHYSICAL_ONLY):
                skipped[instance.cell] = skipped.get(instance.cell, 0) + 1
                continue
            raise NetlistError(f"cell {instance.cell} of {instance.name} has no SPICE model")

        unknown = set(instance.pins) - set(view.pins)
        if unknown:
            raise NetlistError(f"{instance.name} connects {sorted(unknown)}, "
                               f"which {instance.cell} does not have")
        nodes = []
        for pin in view.pins:
            if pin in instance.pins:
                nodes.append(node(instance.pins[pin]))
            elif pin == POWER_PIN:
                nodes.append(spice_name(power))
            elif pin == GROUND_PIN:
                nodes.append(spice_name(ground))
            elif view.directions.get(pin) == "output":
                nodes.append(spice_name(f"open_{instance.name}_{pin}"))
            else:
                raise NetlistError(f"input {pin} of {instance.name} ({instance.cell}) is open")
        name = "x" + spice_name(instance.name)
        if name in instance_names:
            raise NetlistError(f"two instances map to {name}")
        instance_names.add(name)
        lines.append(" ".join([name, *nodes, instance.cell]))

    capacitors = []
    if wire_caps is not None:
        for net in sorted(wire_caps):
            spice = spice_name(root(net))
            if spice not in used:
                raise NetlistError(f"SPEF net {net} is not in the netlist")
            capacitors.append(f"cw_{spice} {spice} {spice_name(ground)} {wire_caps[net]:.4g}")

    port_nodes = [node(p) for p in ports] + [spice_name(power), spice_name(ground)]
    skipped_text = ", ".join(f"{count} {cell}" for cell, count in sorted(skipped.items()))
    body = [
        header,
        f"* {len(lines)} kit cells, skipped without a SPICE model: {skipped_text or 'none'}",
        f".subckt {subckt} {' '.join(port_nodes)}",
        *lines,
    ]
    if capacitors:
        body += ["* wire capacitance to ground, totals from the extraction", *capacitors]
    body += [f".ends {subckt}", ""]
    return Result("\n".join(line for line in body if line), len(lines), skipped,
                  len(capacitors))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    parser = argparse.ArgumentParser(description="flow netlist to a SPICE subcircuit of kit cells")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--ports", nargs="+", required=True)
    parser.add_argument("--supplies", nargs=2, default=["vdd", "vss"])
    parser.add_argument("--spef", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--spice-library", type=Path, default=kit / "spice/sg13g2_stdcell.spice")
    parser.add_argument("--lef", type=Path, default=kit / "lef/sg13g2_stdcell.lef")
    args = parser.parse_args(argv)

    try:
        module = read_verilog(args.verilog.read_text(), args.top)
        views = cell_views(args.spice_library.read_text(), args.lef.read_text())
        wire_caps = read_spef_totals(args.spef.read_text()) if args.spef else None
        header = (f"* Generated by skavco/cell_netlist.py from {args.verilog}"
                  f"{' and ' + str(args.spef) if args.spef else ''}. Do not edit.")
        result = to_spice(module, views, args.subckt, args.ports, tuple(args.supplies),
                          wire_caps, header)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(result.text)
    skipped = sum(result.skipped.values())
    print(f"{args.out}: {result.cells} cells, {skipped} fill or tap cells skipped, "
          f"{result.capacitors} wire capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
