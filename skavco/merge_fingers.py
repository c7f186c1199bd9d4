# ============================================================================
# merge_fingers.py        parallel MOS fingers of an extraction as one device
# ============================================================================
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
DIFFUSION  = ("ad", "as", "pd", "ps")
SCALE      = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER     = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class MergeError(ValueError):
    """An extracted netlist whose devices cannot be read or merged."""


def value(text: str) -> float:
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"cannot read the number {text!r}")
    number = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(number):
        raise MergeError(f"{text!r} is not a finite number")
    return number


@dataclass
class Group:
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: str
    length: str
    extra: dict[str, str]
    fingers: list[dict[str, float]] = field(default_factory=list)

    def line(self, name: str) -> str:
        count = len(self.fingers)
        mean = {key: sum(f[key] for f in self.fingers) / count for key in DIFFUSION}
        words = [name, self.drain, self.gate, self.source, self.body, self.model,
                 f"w={self.width}", f"l={self.length}", f"m={count}"]
        words += [f"{key}={mean[key]:.6g}" for key in DIFFUSION]
        words += [f"{key}={text}" for key, text in self.extra.items()]
        return " ".join(words)


def mos_fields(words: list[str]) -> tuple[list[str], dict[str, str]] | None:
    """Nodes and parameters of a MOS instance line, or None for any other line."""
    if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{words[0]}: cannot read the parameter {word!r}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    if "m" in parameters or "ng" in parameters:
        raise MergeError(f"{words[0]}: already carries m or ng")
    for key in ("w", "l") + DIFFUSION:
        if key not in parameters:
            raise MergeError(f"{words[0]}: has no {key}")
    return words[1:5], parameters


def merge(lines: list[str]) -> tuple[list[str], int, int]:
    """Lines with every set of parallel equal fingers in a subcircuit as one device with m."""
    output: list[str] = []
    groups: dict[tuple, Group] = {}
    inside = False
    before = after = 0
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise MergeError("a subcircuit opens inside another")
            inside = True
        elif head == ".ends":
            if not inside:
                raise MergeError(".ends without .subckt")
            output += [group.line(f"XM{index}") + "\n" for index, group in enumerate(groups.values())]
            after += len(groups)
            groups = {}
            inside = False
        elif inside and line[:1] == "+":
            raise MergeError("continuation lines are not read")
        fields = mos_fields(words) if inside else None
        if fields is None:
            output.append(line)
            continue

        (drain, gate, source, body), parameters = fields
        finger = {key: value(parameters[key]) for key in DIFFUSION}
        if min(finger.values()) < 0 or value(parameters["w"]) <= 0 or value(parameters["l"]) <= 0:
            raise MergeError(f"{words[0]}: negative or zero size")
        extra = {k: v for k, v in parameters.items() if k not in ("w", "l") + DIFFUSION}
        key = (frozenset((drain, source)), gate, body, words[5], value(parameters["w"]),
               value(parameters["l"]), tuple(sorted(extra.items())))
        group = groups.get(key)
        if group is None:
            group = groups[key] = Group(drain, gate, source, body, words[5],
                                        parameters["w"], parameters["l"], extra)
        elif drain != group.drain:
            finger = {"ad": finger["as"], "as": finger["ad"], "pd": finger["ps"], "ps": finger["pd"]}
        group.fingers.append(finger)
        before += 1
    if inside:
        raise MergeError("the last subcircuit has no .ends")
    if before == 0:
        raise MergeError("no MOS device found")
    return output, before, after


def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        lines, before, after = merge(options.netlist.read_text().splitlines(keepends=True))
    except (MergeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by skavco/merge_fingers.py from {options.netlist}: parallel fingers\n"
              f"* of equal size merged with m, {before} MOS fingers in {after} devices.\n")
    options.out.write_text(header + "".join(lines))
    print(f"{options.out}: {before} MOS fingers in {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
