# Benches started with the gates off their levels

The tune, report, model and sweep benches start near steady state: the tank is held 35 mV either side of VDDC under `.ic`, so that the operating point drives about 5 mA through each coil half. Every other node took its level from that operating point. Since the pair's gates hang on 2.4 Mohm and the varactor's on 28 to 35 Mohm, the charge that each coupling MIM took with its tank node 35 mV off VDDC stays for microseconds once the tank swings about VDDC. The power bench started the tank 0.3 V either side and moved only the pair's gates by all of it.

## What it did

A copy of the report bench's deck from the clean-clone sign-off run at tt (code 8, VTUNE 0.55 V, 120 ns), run with ngspice and averaged over whole periods, kept the pair's gates 23.5 mV above and 30.8 mV below the bias node, and the varactor's gates at 0.683 and 0.741 V against their level of 0.719 V, from 5 ns to the end of the run. The figures that it moved were small at most codes, but not nil.

## Fix

Each pair and varactor gate now starts at its own DC level, read from an operating point at the run's code and tuning before each run (the bias node for the pair, the level diode's node for the varactor), moved by 0.8 of its tank node's offset. That share is the coupling MIM's part of the gate's capacitance, so that the gate sits at its level once the tank swings about VDDC. The gates then start within a few millivolts of where the function bench's own release puts the pair's gates (3.5 mV below the bias node, common to both sides), and frequency and swing settle within 4 ns. In the tune bench at tt, the frequency over 7.5 to 11.5 ns and over 12 to 16 ns differed by at most 2.6 parts per million over all 38 runs, so the runs were shortened (see the note on bench run times).

The table below compares the clean-clone sign-off run at tt with one run of each bench at tt after the change (`signoff sim signoff/skavco.toml BENCH --corner tt --samples 0`).

| Bench | Figure | Before | After |
|---|---|---|---|
| tune | fmin_ghz, fmax_ghz | 2.18508, 2.57183 | 2.18533, 2.57239 |
| tune | overlap_mhz | 36.59 | 36.87 |
| tune | gain_ratio | 131.2 | 150.9 |
| report | f_code8_mid_ghz | 2.36214 | 2.36280 |
| report | core_mw | 0.1953 | 0.1916 |
| report | pushing_mhz_per_v (VDDC) | 30.0 | 26.2 |
| report | vdd12_pushing_mhz_per_v | -11.12 | -11.16 |
| report | vtune_gain_mhz_per_v | 119.7 | 121.2 |
| power | total_mw | 0.679 | 0.649 |
| model | freq_err_pct | 0.275 | 0.334 |
| model | pn_2m5_dbc | -119.79 | -119.89 |

The tuning gain ratio rose because its least gain, between 0.8 and 0.9 V at code 0, fell from 1.56 to 1.37 MHz/V; both are near the 2 MHz error of the 4 ps step. The power bench's core power fell most, since its old start left each varactor gate's MIM charged for a 0.3 V offset.

The function bench's release left the varactor's gates some 60 mV above their level, since the release bypass pumped them, and this was repaired in the core (note on the varactor gates pumped above the level by the release bypass); after the repair they sit 8 to 13 mV above it at the end of the function bench's run at tt. The benches that start near steady state read the gates at the level from which the feeds start, not where the feeds settle under the swing after several microseconds, which was not simulated.
