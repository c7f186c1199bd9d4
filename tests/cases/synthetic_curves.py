#!/usr/bin/env python3
# ============================================================================
# synthetic_curves.py     synthetic model CSVs for the plot tests
# ============================================================================
# The curves only have the shape of the real ones: a tanh tuning step per
# code and a 1/f^3, 1/f^2 and floor phase-noise profile. No figure of the
# macro comes from them.
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTICE = "# synthetic test input, written by tests/cases/synthetic_curves.py\n"

# ----------------------------------------------------------------------------
# Frequency against VTUNE
# ----------------------------------------------------------------------------
lines = ["code,vtune_v,freq_ghz"]
for code in range(16):
    for step in range(15):
        vtune_v = 0.2 + 0.05 * step
        freq_ghz = 2.66 - 0.028 * code + 0.02 * (1 + math.tanh((vtune_v - 0.55) / 0.12))
        lines.append(f"{code},{vtune_v:.2f},{freq_ghz:.5f}")
(HERE / "frequency_synthetic.csv").write_text(NOTICE + "\n".join(lines) + "\n")

# ----------------------------------------------------------------------------
# Phase noise against offset
# ----------------------------------------------------------------------------
lines = ["label,offset_hz,pn_dbc_hz"]
for label, at_100k_dbc in (("tt code 0", -101.0), ("slow code 15", -99.0)):
    for step in range(21):
        offset_hz = 10 ** (4 + step / 5)
        thermal = 10 ** (at_100k_dbc / 10) * (1e5 / offset_hz) ** 2
        flicker = thermal * 30e3 / offset_hz
        floor = 10 ** (-155 / 10)
        lines.append(f"{label},{offset_hz:.6g},{10 * math.log10(thermal + flicker + floor):.3f}")
(HERE / "phase_noise_synthetic.csv").write_text(NOTICE + "\n".join(lines) + "\n")
