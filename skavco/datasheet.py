# ============================================================================
# datasheet.py            curve files and sign-off values for the datasheet
# ============================================================================
from __future__ import annotations

import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

CODES         = 16
TYPICAL       = "tt"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")

# Benches of the macro simulate the drawn core's and buffers' extractions,
# with the coil model and dividers as schematics.
SOURCES = {
    "func":    "extracted core and buffers",
    "tune":    "extracted core and buffers",
    "startup": "extracted core and buffers",
    "stress":  "extracted core and buffers",
    "wake":    "extracted core and buffers",
    "powerup": "extracted core and buffers",
    "pdpulse": "extracted core and buffers",
    "power":   "extracted core and buffers",
    "pdown":   "extracted core and buffers",
    "bufloop": "extracted buffers",
    "report":  "extracted core and buffers",
    "model":   "model",
    "noise":   "model",
    "seq":     "RTL",
    "flow":    "routed sequencer",
}


class DatasheetError(ValueError):
    """An input file that the datasheet cannot be built from."""


# ----------------------------------------------------------------------------
# CSV reading
# ----------------------------------------------------------------------------
def _read_csv(path: str | Path) -> tuple[Path, list[str], list[tuple[int, dict[str, str]]]]:
    """Header and rows of a CSV file, skipping blank lines and '#' comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise DatasheetError(f"{path}: no header")
    header_number, header_line = lines[0]
    header = [name.strip() for name in next(csv.reader([header_line]))]
    if len(set(header)) != len(header):
        raise DatasheetError(f"{path}:{header_number}: repeated column name")

    rows = []
    for (number, line), fields in zip(lines[1:], csv.reader(line for _, line in lines[1:])):
        if len(fields) != len(header):
            raise DatasheetError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        rows.append((number, dict(zip(header, (field.strip() for field in fields)))))
    if not rows:
        raise DatasheetError(f"{path}: no data rows")
    return path, header, rows


def _require(path: Path, header: list[str], columns: Sequence[str]) -> None:
    missing = [name for name in columns if name not in header]
    if missing:
        raise DatasheetError(
            f"{path}: no column {', '.join(missing)}, columns are {', '.join(header)}")


def _number(path: Path, number: int, column: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}:{number}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{number}: {column} is not finite")
    return value


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
def frequency_curves(path: str | Path) -> dict[int, tuple[np.ndarray, np.ndarray]]:
    """Tuning voltage and frequency of each of the 16 codes, by rising VTUNE."""
    path, header, rows = _read_csv(path)
    _require(path, header, ("code", "vtune_v", "freq_ghz"))

    points: dict[int, dict[float, float]] = {}
    for number, row in rows:
        code = _number(path, number, "code", row["code"])
        if code != int(code) or not 0 <= code < CODES:
            raise DatasheetError(f"{path}:{number}: code {row['code']} is not 0 to {CODES - 1}")
        vtune_v = _number(path, number, "vtune_v", row["vtune_v"])
        freq_ghz = _number(path, number, "freq_ghz", row["freq_ghz"])
        if freq_ghz <= 0:
            raise DatasheetError(f"{path}:{number}: frequency {freq_ghz} GHz is not positive")
        curve = points.setdefault(int(code), {})
        if vtune_v in curve:
            raise DatasheetError(f"{path}:{number}: code {int(code)} repeats VTUNE {vtune_v} V")
        curve[vtune_v] = freq_ghz

    missing = [code for code in range(CODES) if len(points.get(code, {})) < 2]
    if missing:
        raise DatasheetError(
            f"{path}: codes {', '.join(map(str, missing))} have fewer than two VTUNE points")
    return {code: (np.array(sorted(points[code])),
                   np.array([points[code][vtune] for vtune in sorted(points[code])]))
            for code in range(CODES)}


def phase_noise_curves(path: str | Path) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Offset and phase noise of each labelled curve, by rising offset."""
    path, header, rows = _read_csv(path)
    _require(path, header, ("label", "offset_hz", "pn_dbc_hz"))

    points: dict[str, dict[float, float]] = {}
    for number, row in rows:
        label = row["label"]
        if not label:
            raise DatasheetError(f"{path}:{number}: empty label")
        offset_hz = _number(path, number, "offset_hz", row["offset_hz"])
        if offset_hz <= 0:
            raise DatasheetError(f"{path}:{number}: offset {offset_hz} Hz is not positive")
        curve = points.setdefault(label, {})
        if offset_hz in curve:
            raise DatasheetError(f"{path}:{number}: {label} repeats offset {offset_hz} Hz")
        curve[offset_hz] = _number(path, number, "pn_dbc_hz", row["pn_dbc_hz"])

    short = [label for label, curve in points.items() if len(curve) < 2]
    if short:
        raise DatasheetError(f"{path}: {', '.join(short)} have fewer than two offsets")
    return {label: (np.array(sorted(curve)), np.array([curve[offset] for offset in sorted(curve)]))
            for label, curve in points.items()}


def value_at_offset(offset_hz: np.ndarray, pn_dbc_hz: np.ndarray, at_hz: float) -> float:
    """Phase noise at one offset, interpolated on a logarithmic offset axis."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    if not offset_hz[0] <= at_hz <= offset_hz[-1]:
        raise DatasheetError(
            f"{at_hz:.4g} Hz lies outside the curve's offsets "
            f"{offset_hz[0]:.4g} to {offset_hz[-1]:.4g} Hz")
    return float(np.interp(math.log10(at_hz), np.log10(offset_hz), pn_dbc_hz))


# ----------------------------------------------------------------------------
# Sign-off rows
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str
    minimum: float | None = None
    maximum: float | None = None
    unit:    str = ""
    about:   str = ""
    stretch: bool = False
    fixed:   tuple[str, ...] = ()

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def limit(self) -> str:
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}"
        elif self.minimum is not None:
            text = f"at least {self.minimum:g}"
        else:
            text = f"at most {self.maximum:g}"
        return text + " (stretch)" * self.stretch


def _load_toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_rows(config: str | Path, root: str | Path = ".") -> list[Row]:
    """Every [[spec]] row of a sign-off configuration, included files first."""
    config, root = Path(config), Path(root)
    document = _load_toml(config)
    includes = document.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes

    entries = []
    for include in includes:
        entries += _load_toml(root / include).get("spec", [])
    entries += document.get("spec", [])

    rows = []
    for entry in entries:
        name = entry.get("name", "")
        if not name or "." not in entry.get("figure", ""):
            raise DatasheetError(f"{config}: a [[spec]] row lacks its name or its BENCH.NAME figure")
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"{config}: row {name} has no limit")
        # A condition with one value holds at every run of the row, so the
        # row's typical value is its run at tt under that condition.
        fixed = tuple(sorted(key for key, value in entry.get("at", {}).items()
                             if not isinstance(value, list)))
        rows.append(Row(name=name, figure=entry["figure"], minimum=entry.get("min"),
                        maximum=entry.get("max"), unit=entry.get("unit", ""),
                        about=entry.get("about", ""), stretch=bool(entry.get("stretch", False)),
                        fixed=fixed))
    if len({row.name for row in rows}) != len(rows):
        raise DatasheetError(f"{config}: a row name is repeated")
    return rows


# ----------------------------------------------------------------------------
# Sign-off values
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Value:
    row:     str
    where:   str
    value:   float
    unit:    str
    netlist: str

    @property
    def corner(self) -> str:
        return self.where.split()[0]


def read_values(path: str | Path) -> list[Value]:
    """Rows of the spec/values.csv that signoff run and signoff sim leave."""
    path, header, rows = _read_csv(path)
    _require(path, header, VALUE_COLUMNS)

    values = []
    for number, row in rows:
        if not row["row"] or not row["where"]:
            raise DatasheetError(f"{path}:{number}: empty row name or place")
        values.append(Value(row=row["row"], where=row["where"],
                            value=_number(path, number, "value", row["value"]),
                            unit=row["unit"], netlist=row["netlist"]))
    return values


@dataclass(frozen=True)
class Summary:
    row:      Row
    least:    Value | None
    typical:  Value | None
    greatest: Value | None

    @property
    def source(self) -> str:
        return SOURCES[self.row.bench]


def _worst(row: Row, values: list[Value]) -> Value:
    """The value that stands furthest on the failing side of the row's limit."""
    if row.minimum is not None and row.maximum is not None:
        centre = (row.minimum + row.maximum) / 2
        return max(values, key=lambda value: abs(value.value - centre))
    if row.maximum is not None:
        return max(values, key=lambda value: value.value)
    return min(values, key=lambda value: value.value)


def _is_typical(row: Row, value: Value) -> bool:
    """A value at tt with nothing changed but the row's own fixed conditions."""
    corner, *conditions = value.where.split()
    names = [condition.split("=", 1)[0] for condition in conditions]
    return corner == TYPICAL and all("=" in condition for condition in conditions) \
        and set(names) <= set(row.fixed)


def summarise(rows: Sequence[Row], values: Sequence[Value]) -> list[Summary]:
    """Least, typical and greatest value of every row, in the rows' order.

    The typical value is the one at the tt corner with nothing changed but
    the row's own fixed conditions. A row measured more than once there takes
    its worst value against its limit. A row with no values has none of the
    three.
    """
    by_name = {row.name: row for row in rows}
    unknown = sorted({value.row for value in values} - set(by_name))
    if unknown:
        raise DatasheetError(f"rows {', '.join(unknown)} of the run are not in the configuration")
    benches = sorted({row.bench for row in rows} - set(SOURCES))
    if benches:
        raise DatasheetError(f"no source is known for bench {', '.join(benches)}")

    summaries = []
    for row in rows:
        found = [value for value in values if value.row == row.name]
        units = {value.unit for value in found} - {row.unit}
        if units:
            raise DatasheetError(f"row {row.name} is in {row.unit!r} but the run gives {units.pop()!r}")
        if not found:
            summaries.append(Summary(row, None, None, None))
            continue
        typical = [value for value in found if _is_typical(row, value)]
        summaries.append(Summary(
            row=row,
            least=min(found, key=lambda value: value.value),
            typical=_worst(row, typical) if typical else None,
            greatest=max(found, key=lambda value: value.value)))
    return summaries


# ----------------------------------------------------------------------------
# Markdown table
# ----------------------------------------------------------------------------
def number(value: float) -> str:
    return f"{value:.5g}"


def _cell(value: Value | None, with_place: bool) -> str:
    if value is None:
        return ""
    return number(value.value) + f" ({value.where})" * with_place


def _parameter(row: Row) -> str:
    """The row's about text less its leading source word."""
    if ":" not in row.about:
        return row.about or row.name
    prefix, text = (part.strip() for part in row.about.split(":", 1))
    conditions = prefix.split(",", 1)[1].strip() if "," in prefix else ""
    return f"{conditions}, {text}" if conditions else text


def characteristics_table(summaries: Sequence[Summary]) -> list[str]:
    """Markdown lines of the electrical characteristics."""
    lines = ["| Row | Parameter | Min | Typ | Max | Limit | Unit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for summary in summaries:
        row = summary.row
        parameter = _parameter(row)
        if summary.least is None:
            cells = ["not measured in this run", "", ""]
        else:
            cells = [_cell(summary.least, True), _cell(summary.typical, False),
                     _cell(summary.greatest, True)]
        source = f"{summary.source}, `{row.figure}`"
        lines.append("| " + " | ".join([row.name, parameter.replace("|", r"\|"), *cells,
                                         row.limit, row.unit, source]) + " |")
    return lines
