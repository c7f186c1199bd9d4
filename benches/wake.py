#!/usr/bin/env python3
# ============================================================================
# wake.py                 wake-up time and bias settling after release
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skavco import measure                      # noqa: E402
from skavco.measure import MeasurementError     # noqa: E402

# ----------------------------------------------------------------------------
# Bench timing and limits
# ----------------------------------------------------------------------------
RELEASE_S           = 20e-9
SETTLED_START_S     = 435e-9
SETTLED_STOP_S      = 465e-9
MINIMUM_AMPLITUDE_V = 0.5
SETTLE_FRACTION     = 0.02

TANKP = "v(xdut.tankp)"
TANKN = "v(xdut.tankn)"
BIAS  = "v(xdut.xcore.bias)"
GATE  = "v(xdut.xcore.gatep)"
GATEN = "v(xdut.xcore.gaten)"
IBIAS = "v(ibias)"
VDDC  = "v(vddc)"
VDD12 = "v(vdd12)"

# ----------------------------------------------------------------------------
# Power-down state at release
# ----------------------------------------------------------------------------
# The operating point of the power-down state may converge only through
# ngspice's transient fallback, so the state that the release starts from is
# checked and a run that misses is void.
# The bias node and both gates must sit within 5 mV of VSS, 1% of the bias
# that IBIAS charges after release and under 1 ns of wake-up. The gates carry
# only 0.1 mV of tank noise through the coupling caps.
# Each tank node must sit within 1 mV of VDDC. The release kick is 1 mV
# differential and the tank's own noise about 0.05 mV rms a node, so a larger
# offset would start the growth on its own.
# The IBIAS pin must sit within 20 mV of VDD12, under 4% of the 0.5 to 0.9 V
# that it falls at release, whose charge the bias node takes. Leakage leaves
# only microvolts.
STATE_S = RELEASE_S - 0.1e-9
RELEASE_STATE = (
    #                 name       node    power-down value   bound
    measure.StateBound("bias",  BIAS,   0.0,               0.005),
    measure.StateBound("gatep", GATE,   0.0,               0.005),
    measure.StateBound("gaten", GATEN,  0.0,               0.005),
    measure.StateBound("tankp", TANKP,  VDDC,              0.001),
    measure.StateBound("tankn", TANKN,  VDDC,              0.001),
    measure.StateBound("ibias", IBIAS,  VDD12,             0.020),
)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set, so the waveform cannot be found")
        return 1

    try:
        waves = measure.read_wrdata(Path(folder) / "wake.txt",
                                    (TANKP, TANKN, BIAS, GATE, GATEN, IBIAS, VDDC, VDD12))
        state_v = measure.state_deviations(waves, STATE_S, RELEASE_STATE)
        time_s = waves["time"]
        differential_v = measure.differential(waves, TANKP, TANKN)

        # A die that never starts still reaches 90% of its own noise envelope
        # early, so wake_up fails unless the settled window holds a flat
        # envelope of at least 0.5 V.
        result = measure.wake_up(time_s, differential_v, RELEASE_S, SETTLED_START_S,
                                 SETTLED_STOP_S, MINIMUM_AMPLITUDE_V)
        frequency_hz = measure.frequency_hz(time_s, differential_v,
                                            RELEASE_S + SETTLED_START_S,
                                            RELEASE_S + SETTLED_STOP_S)

        # The gate swings with the carrier, so its mean over the last period is
        # what settles. Before oscillation that mean is the gate voltage itself.
        settled = (RELEASE_S + SETTLED_START_S, RELEASE_S + SETTLED_STOP_S)
        average_s, gate_v = measure.period_average(time_s, waves[GATE], 1 / frequency_hz)
        bias_s = measure.settling_time_s(time_s, waves[BIAS], RELEASE_S, *settled,
                                         SETTLE_FRACTION)
        gate_s = measure.settling_time_s(average_s, gate_v, RELEASE_S, *settled,
                                         SETTLE_FRACTION)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1

    for name, offset_v in state_v.items():
        print(f"release_{name}_mv = {offset_v * 1e3:.4f}")

    print(f"t90_ns = {result.t90_s * 1e9:.2f}")
    print(f"final_amp_v = {result.final_amplitude_v:.4f}")
    print(f"envelope_ripple_pct = {result.ripple * 100:.2f}")
    print(f"freq_ghz = {frequency_hz / 1e9:.4f}")
    print(f"bias_settle_ns = {bias_s * 1e9:.2f}")
    print(f"gate_settle_ns = {gate_s * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
