# ============================================================================
# func.py                 divider over tank frequency after READY
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skavco import measure  # noqa: E402

RELEASE_S   = 20e-9
SETTLE_S    = 20e-9
VDD12_V     = float(os.environ.get("SIGNOFF_VDD12", "nan"))


def main() -> int:
    try:
        waves = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "func.txt")
        time = waves["time"]
        half = 0.5 * VDD12_V
        if not half > 0:
            raise measure.MeasurementError("SIGNOFF_VDD12 is not set")

        ready = measure.rising_crossings(time, waves["v(ready)"], half)
        bufen = measure.rising_crossings(time, waves["v(xdut.buf_en)"], half)
        if ready.size == 0 or bufen.size == 0:
            raise measure.MeasurementError("BUF_EN or READY never rose")

        # the window starts once READY is high and the buffers have settled
        start = ready[0] + SETTLE_S
        stop = time[-1]
        tank = measure.differential(waves, "v(xdut.xanalog.tankp)", "v(xdut.xanalog.tankn)")
        f_tank = measure.frequency_hz(time, tank, start, stop)
        f_divider = measure.frequency_hz(time, waves["v(divp)"], start, stop, level=half)
    except (measure.MeasurementError, KeyError) as error:
        print(f"error: {error}")
        return 1

    print(f"bufen_ns = {(bufen[0] - RELEASE_S) * 1e9:.2f}")
    print(f"ready_ns = {(ready[0] - RELEASE_S) * 1e9:.2f}")
    print(f"f_tank_ghz = {f_tank / 1e9:.5f}")
    print(f"f_divider_ghz = {f_divider / 1e9:.5f}")
    print(f"div_ratio = {f_divider / f_tank:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
