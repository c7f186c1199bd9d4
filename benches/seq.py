#!/usr/bin/env python3
# ============================================================================
# seq.py                  sequencer bench and reset test in Icarus
# ============================================================================
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skavco.measure import MeasurementError     # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/sequencer.sv", "benches/seq_model.sv", "benches/seq_tb.sv")
TOP     = "seq_tb"
FIGURES = ("failures", "unknown_outputs")

FIGURE_START = re.compile(r"\s*(" + "|".join(FIGURES) + r")\b")
FIGURE_LINE  = re.compile(r"(" + "|".join(FIGURES) + r") = (\d+)")


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------
def read_figures(text: str) -> dict[str, int]:
    """Both counts from the bench's log, each printed once as 'name = N'."""
    figures: dict[str, int] = {}
    for line in text.splitlines():
        start = FIGURE_START.match(line)
        if not start:
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"garbled figure line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise MeasurementError(f"{name} printed twice")
        figures[name] = int(value)

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"no line for {', '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------
def run(command: list[str], log: Path, cwd: Path) -> None:
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=output,
                                    stderr=subprocess.STDOUT, check=False)
        except OSError as error:
            raise MeasurementError(f"{command[0]} did not start: {error}") from error
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log}")


def simulate(work: Path) -> dict[str, int]:
    program = work / "seq_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(program),
                       *(str(ROOT / source) for source in SOURCES)]
    run(compile_command, work / "seq_compile.log", work)

    log = work / "seq.log"
    run(["vvp", "-n", str(program)], log, work)
    return read_figures(log.read_text())


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        work = Path(folder).resolve()
    else:
        work = Path(tempfile.mkdtemp(prefix="seq-"))
        print(f"SIGNOFF_DIR is not set, logs go to {work}", file=sys.stderr)

    try:
        work.mkdir(parents=True, exist_ok=True)
        figures = simulate(work)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}")
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
