#!/usr/bin/env python3
# ============================================================================
# table.py                crossings table from the signoff sim runs
# ============================================================================
import argparse
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR  = re.compile(r"^\s*error\b", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------
def read_figures(folder: Path) -> tuple[dict[str, str], list[str]]:
    """Figures printed as 'name = number' in a run's logs, and its error lines."""
    figures, errors = {}, []
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = match.group(2)
            elif ERROR.match(line):
                errors.append(line.strip())
    return figures, errors


def read_table(path: Path) -> dict[str, dict[str, str]]:
    """Rows of signoff's spec/table.md by their 'about' text."""
    if not path.is_file():
        return {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        return {}
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        row = dict(zip(header, cells))
        rows[row.get("Row", "")] = row
    return rows


def number(text: str) -> str:
    value = float(text)
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        return f"{value:.4g}"
    return f"{value:.5g}"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def markdown(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def corner_table(corners: list[dict]) -> list[str]:
    rows = []
    for corner in corners:
        passives = {corner.get(key, "typical") for key in ("res", "cap", "hbt")}
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f} V",
                     f"{corner.get('params', {}).get('vdd12', 1.2):.2f} V",
                     f"{corner['temp']} C", ", ".join(sorted(passives))])
    return markdown(["Crossing", "Process", "VDDC", "VDD12", "Temperature", "Passives"], rows)


def row_table(specs: list[dict], corners: list[dict], runs: Path) -> list[str]:
    tables = {corner["name"]: read_table(runs / corner["name"] / "spec" / "table.md")
              for corner in corners}
    rows = []
    for spec in specs:
        limit = ""
        cells = []
        for corner in corners:
            row = tables[corner["name"]].get(spec.get("about", spec["name"]))
            if row is None:
                cells.append("not run")
                continue
            limit = limit or row.get("Limit", "")
            status = row.get("Status", "").replace(" on the schematic", "")
            cells.append(f"{row.get('Worst', '')} {status}".strip())
        unit = spec.get("unit", "")
        rows.append([spec["name"], f"{limit} {unit}".strip()] + cells)
    return markdown(["Row", "Limit"] + [corner["name"] for corner in corners], rows)


def verdicts(corners: list[dict], runs: Path) -> list[str]:
    """signoff's verdict lines of every row not met, from each crossing's log."""
    lines = []
    for corner in corners:
        path = runs / f"{corner['name']}.log"
        if not path.is_file():
            lines.append(f"{corner['name']}: no log of signoff sim")
            continue
        for line in path.read_text(errors="replace").splitlines():
            verdict = line.split(":", 1)[0]
            if line.startswith("row ") and ", met " not in verdict:
                lines.append(f"{corner['name']}: {line[4:]}")
    return lines


def figure_table(benches: list[str], corners: list[dict],
                 runs: Path) -> tuple[list[str], list[str]]:
    rows, failures = [], []
    for bench in benches:
        figures = {}
        for corner in corners:
            folder = runs / corner["name"] / "spec" / bench / corner["name"]
            figures[corner["name"]], errors = read_figures(folder)
            if not folder.is_dir():
                failures.append(f"{bench} at {corner['name']}: not run")
            elif errors:
                failures.append(f"{bench} at {corner['name']}: {errors[0]}")
        names = []
        for corner in corners:
            names += [name for name in figures[corner["name"]] if name not in names]
        if not names:
            rows.append([f"{bench} (no figure)"] + ["no value"] * len(corners))
        for name in names:
            rows.append([f"{bench}.{name}"] + [
                number(figures[corner["name"]][name]) if name in figures[corner["name"]]
                else "no value" for corner in corners])
    return markdown(["Figure"] + [corner["name"] for corner in corners], rows), failures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path)
    parser.add_argument("runs", type=Path, help="folder holding one signoff sim run per crossing")
    parser.add_argument("--command", required=True, help="command that made the runs")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    config = tomllib.loads(options.config.read_text())
    corners = config["corner"]
    benches = [bench["name"] for bench in config["bench"]]
    specs = config.get("spec", [])
    figures, failures = figure_table(benches, corners, options.runs)

    lines = [
        "# skavco at the crossings",
        "",
        f"This file is generated by crossings/table.py from the runs of `{options.command}`. "
        "Do not edit it by hand.",
        "",
        "Each block's shortest bench runs once at every crossing below, on the extracted "
        "core with the other blocks as schematics, outside CI. The rows restate the specification's limits and the project's goals, "
        "and signoff judges each of them at each crossing.",
        "",
        "## 1. Crossings",
        "",
        "The crossings are set as follows.",
        "",
        *corner_table(corners),
        "",
        "## 2. Rows",
        "",
        "Each row below gives the figure that signoff judged at each crossing and its verdict.",
        "",
        *row_table(specs, corners, options.runs),
        "",
        "## 3. Figures",
        "",
        "Every figure that each bench printed is listed below, and a run that printed none "
        "reads no value.",
        "",
        *figures,
        "",
        "## 4. Misses and failed runs",
        "",
    ]
    misses = verdicts(corners, options.runs)
    if misses:
        lines += ["signoff gave the verdicts below for the rows that were not met.", ""]
        lines += [f"- {miss}" for miss in misses]
    else:
        lines += ["signoff found every row met at every crossing."]
    lines += [""]
    if failures:
        lines += ["The runs below stopped with an error, or reported one.", ""]
        lines += [f"- {failure}" for failure in failures]
    else:
        lines += ["No run stopped with an error."]
    options.out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
