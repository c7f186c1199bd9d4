# ============================================================================
# floatcap.py             frequencies of the floating-capacitance bench
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skavco import measure  # noqa: E402

WINDOW_S = (25e-9, 40e-9)


def main() -> int:
    try:
        waves = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "floatcap.txt")
        time = waves["time"]
        frequency = {}
        for copy, name in (("a", "drawn"), ("b", "grounded"), ("c", "floating")):
            tank = measure.differential(waves, f"v(tp{copy})", f"v(tn{copy})")
            frequency[name] = measure.frequency_hz(time, tank, *WINDOW_S)
    except (measure.MeasurementError, KeyError) as error:
        print(f"error: {error}")
        return 1

    for name, value in frequency.items():
        print(f"f_{name}_ghz = {value / 1e9:.4f}")

    # a floating capacitor that counted only half would shift the frequency
    # half as much as the grounded pair
    shift_grounded = frequency["drawn"] - frequency["grounded"]
    shift_floating = frequency["drawn"] - frequency["floating"]
    print(f"floating_over_grounded_shift = {shift_floating / shift_grounded:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
