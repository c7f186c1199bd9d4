#!/usr/bin/env python3
# ============================================================================
# synthetic_tank.py       synthetic tune record for the replay tests
# ============================================================================
# The tank nodes swing 0.25 V either side of 0.28 V at 2.5 GHz in antiphase,
# with a second harmonic of 0.05 V in phase on both, so tankp - tankn is a
# 0.5 V sine whose rising zero crossings fall on whole periods. The swing grows from zero over the first
# nanosecond, which a cut from the end of the record must leave out. The
# time step alternates 6 and 10 ps like a simulator's. A wrdata record
# has no room for a notice, so this file is what says that it is synthetic.
from pathlib import Path

import numpy as np

HERE         = Path(__file__).resolve().parent
FREQUENCY_HZ = 2.5e9
MEAN_V       = 0.28
SWING_V      = 0.25
HARMONIC_V   = 0.05
STOP_S       = 3.65e-9

steps = np.resize([6e-12, 10e-12], 460)
time_s = np.concatenate([[0.0], np.cumsum(steps)])
time_s = time_s[time_s <= STOP_S]
growth = 1 - np.exp(-time_s / 0.15e-9)
phase = 2 * np.pi * FREQUENCY_HZ * time_s
fundamental = SWING_V * growth * np.sin(phase)
harmonic = HARMONIC_V * growth * np.cos(2 * phase)
rows = np.column_stack([time_s, MEAN_V + fundamental + harmonic, MEAN_V - fundamental + harmonic,
                        np.full_like(time_s, 1.08), np.zeros_like(time_s)])
header = "time v(xdut.tankp) v(xdut.tankn) v(ckp) v(ckn)"
np.savetxt(HERE / "tank_synthetic.dat", rows, fmt="%.7e", header=header, comments="")
