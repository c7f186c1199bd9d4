# Bench run times above the plan

The plan gave the tune bench 5 CPU minutes a corner and the wake bench 2. The first tune bench, 32 transients of 40 ns with a 2 ps maximum step, took about 16 CPU minutes a corner, and the first wake bench, 650 ns with a 4 ps step and the noise held for 20 ps, took 5 to 6.5 minutes a run, about 130 CPU minutes for its 23 runs.

The tune bench now steps at 4 ps, which reads a code about 2 MHz away from a 2 ps step, and the wake bench at 8 ps with the noise held for 40 ps, which moved t90 at the slow corner by about 1 ns (119.9 to 118.9 ns). The whole sign-off run now takes about 20 minutes on 8 cores, of which the spec check is 1120 s. On 2 cores it will take about three times as long, still inside CI's two hours.

## The extracted core

Magic writes every MOS finger of the drawn core as its own device (191 MOS in the extraction, 79 of them the footer's 5 um fingers), and the benches slowed by about 2.4 times when they switched to it. With the wake bench holding the tank noise over its whole 650 ns and all benches at reltol 1e-4, the CI of the last landing took 4888 s, on a machine whose size is not on record here. Three changes to the wake bench, whose 23 runs are the largest share, brought a clean clone's `.ci/run` to 2314 s on 8 cores, with the figures compared moving by about 0.1% or less:

- reltol 1e-3 in the wake deck alone, where the 8 ps step was held by the truncation error (22% faster, same t90 to 0.01 ns on one seed at slow). The tune, stress and function benches step at their 4 ps cap either way: the same change there saved 3 to 11% with the same figures, and was not taken.
- The transient stops 630 ns after time zero, 10 ns past the settled window, instead of 650 ns.
- The held tank noise stops 200 ns after release (about 20% faster; see the comment in the deck).

The tune bench, over 20 minutes a corner for its 32 transients when all 8 cores are busy, is now the longest single run. The run is still about 8 minutes over the 30 minutes aimed at.

## The model, sequencer and flow benches

With the model bench (three corners), the sequencer's bench and flow, the flow's cells in the pdown bench and two more planted faults, a clean clone's `.ci/run` took 3362 s on 8 cores: 2381 s for the spec check of `signoff/skavco.toml` and 914 s for its three faults, before the drawn core's own configuration. The model bench takes 8 to 11 minutes a corner, most of it in its 16 check transients, and the fault on the coil's loss reruns it at all three corners. In that run the model bench started only after the wake bench's mismatch samples, which come before it in the configuration, so its three runs and then the fault's three ran after the tune bench's. The model bench was then moved ahead of the start-up, stress and wake benches in `signoff/skavco.toml`, and its one transient lengthened from 60 to 120 ns (note on the model bench's first runs). The next clean-clone `.ci/run` took 4204 s, with 2814 s for the spec check and 1315 s for the faults, so the move did not shorten the run; whether the order or the longer transient cost the difference was not measured. The run is about 40 minutes over the 30 minutes aimed at.

## Shorter wake, function and stress runs

With the merged extraction the large benches still summed to about 4.6 CPU-hours a sign-off run, against 2.5 aimed at. Three benches were cut to what their figures read, with every code, corner, seed and row kept and no step or tolerance changed.

- The wake bench reads its settled window from 435 to 465 ns after release, in place of 450 to 600 ns, and stops at 495 ns in place of 630 ns. BUF_EN still rises at 443 ns, and the step it leaves on the swing has settled to 0.01% by 452 ns at slow. The held tank noise still stops at 220 ns. Stopping it once TANKP stood 20 mV above VDDC (151 ns at slow) left t90 within 0.01 ns and saved about 5% more, but moved gate_settle_ns by up to 0.66 ns (0.34%, mismatch sample 2), so it was not taken.
- The function bench ends at 600 ns in place of 700 ns. Its window opens 20 ns after READY, which the REFCLK count raises 485 ns after release at every corner, so it still spans 75 ns.
- The stress bench keeps release, kick, BUF_EN and the code change at 500 ns, and enters power-down at 590 ns in place of 630 ns, ending 20 ns later (610 ns in place of 680 ns). The code-15 swing is read from 555 to 585 ns in place of 590 to 625 ns.

The table below gives the figures that each bench printed before and after, one run each of `signoff sim signoff/skavco.toml BENCH --corner CORNER --samples 0` on the merged extraction. Three of them (function before, stress at slow before, wake after) ran ngspice on a deck that `signoff sim` had written, with the changed lines edited, and post-processed it with the bench's script. The wake bench's tank capacitance, kick and noise density, read before the transient, and its release state at 19.9 ns did not change.

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| wake, slow | t90_ns | 135.91 | 135.91 |
| wake, slow | final_amp_v | 0.5407 | 0.5406 |
| wake, slow | envelope_ripple_pct | 0.01 | 0.01 |
| wake, slow | freq_ghz | 2.1651 | 2.1652 |
| wake, slow | bias_settle_ns | 76.51 | 76.50 |
| wake, slow | gate_settle_ns | 192.75 | 192.66 |
| func, tt | bufen_ns, ready_ns | 422.92, 485.42 | 422.92, 485.42 |
| func, tt | f_tank_ghz, f_divider_ghz, div_ratio | 2.38200, 1.19100, 0.50000 | 2.38200, 1.19100, 0.50000 |
| stress, fast | vgs_array_v | 1.03826 | 1.03825 |
| stress, fast | every other peak, amplitude and frequency | as printed | unchanged |
| stress, slow | amp_code15_v, amp_min_v | 0.5402 | 0.5400 |
| stress, slow | vgs_array_v | 0.83909 | 0.83910 |
| stress, slow | every other figure | as printed | unchanged |

The wake bench's first two mismatch samples at slow (`--samples 2`), read from the old records over the new window, moved t90 by 0.00 ns, final_amp_v by 0.0001 V and freq_ghz by 0.0001 GHz. Their gate_settle_ns moved from 197.29 to 196.94 ns and from 195.25 to 195.22 ns, because the gate's mean still creeps after 450 ns and the 2% band is taken from the window's mean. That is 0.18% on sample 1, inside the figure's spread of 1.2 ns over the two samples, and no row reads it. At fast, the shortened wake bench read t90 57.47 ns and 0.626 V with 0.01% ripple (`signoff sim signoff/skavco.toml wake --corner fast --samples 0`, 197 CPU s); no fast run of the old deck was made.

The next table gives the CPU seconds of one run, user plus system, taken with `/usr/bin/time` while other simulations shared the 8 cores (load 5 to 11), so a run's CPU time varied by up to 15% between repeats. The number of time points that ngspice stored does not depend on the load, and its ratio is the better guide.

| Bench, corner | Before (s) | After (s) | Time points before | Time points after | Ratio |
|---|---|---|---|---|---|
| wake, slow (alone) | 256 | 201 | 95339 | 78464 | 0.82 |
| wake, slow (run side by side) | 317 | 228 | 95339 | 78464 | 0.82 |
| func, tt | 1009 | 701 | 202340 | 171814 | 0.85 |
| stress, fast | 423 to 473 | 448 | 170052 | 152552 | 0.90 |
| stress, slow | 561 | 460 | 170051 | 152551 | 0.90 |

Taking the time-point ratios, a whole sign-off run's simulations of these three benches fall from about 10200 to 8500 CPU seconds: wake's 23 runs from about 5900 to 4800, the function bench's three corners from about 3000 to 2550 and the stress bench's from about 1350 to 1200. With the other large benches unchanged (model 3 x 655 s, report 3 x 450 s, tune 3 x 770 to 1060 s and power 240 s, the per-corner figures of the separate-finger extraction divided by 1.7), the sum comes to about 14900 CPU seconds, or 4.1 CPU-hours, before the smaller benches, the faults and the flow. That is still over the review's 3.5 CPU-hours and well over the 2.5 aimed at.

The rest cannot come from shorter windows without moving a figure by more than 0.1%. The tune and model benches read each code's frequency over the last 8 to 10 ns of a 26 to 32 ns run from near steady state, and their figures are differences of those frequencies: the tuning gap of 12.72 MHz at tt moves by 0.1% for a 13 kHz shift, and the model's frequency error of 0.253% at fast is a difference of 0.25% between two frequencies. The power and report benches were not changed. The wake bench must simulate to 485 ns for its window to follow BUF_EN at the sequencer's time, and its noise already stops at 220 ns. KLU in place of Sparse 1.3 took the same time on a 120 ns stress run at fast (59 and 61 s), and it breaks .noise.

## Clean-clone run after the rebuild

A clean clone of the landing with the rebuilt varactor bias, the pair's megohm gate feeds and the merged extraction ran `.ci/run` on 8 cores with an empty HOME from 20:08 UTC. It took 3802 s of wall time and 25794 s of user plus 214 s of system CPU time (`/usr/bin/time` around `.ci/run`), about 7.2 CPU-hours. The spec check of `signoff/skavco.toml` took 3452 s and its three faults 204 s; it ended SIGNOFF OPEN, and `signoff/core.toml` ended SIGNOFF PASS. The longest runs were the tune bench, about 14 to 15 minutes a corner, and the model bench at each corner. The run is over both the 30 minutes and the 3.5 CPU-hours aimed at, which stay on the pending list.

## Gates started at their levels, shorter runs and a faster machine

The next changes kept every code, corner, seed and row.

- Every pair and varactor gate of the tune, report, model, sweep and power benches now starts at its own level (note on benches started with the gates off their levels), so frequency and swing settle within 4 ns. At tt the tune bench's frequencies over 7.5 to 11.5 ns and over 12 to 16 ns then agreed within 2.6 ppm in all 38 runs. Each tune and model check run is 16 ns long and read from 7 ns, in place of 32 ns read from 23 ns. The model's own transient is 30 ns in place of 120 ns. The report bench's mid-tune run is 30 ns and its eight step runs 16 ns, and it leaves the band edges to the tune bench. The power runs are 48 ns, read over 8 to 48 ns. A 12 ns tune run at slow kept every frequency within 10 kHz but moved the divider's figures (div_ratio 0.49938), so the runs stay at 16 ns.
- The function bench steps at up to 8 ps with reltol 1e-3. Its row reads the divide ratio, 0.50000 either way, and at tt f_tank_ghz read 2.34656 against 2.35404 at 4 ps. The stress bench at 8 ps moved the pair's peaks by 0.6 to 0.8% and stays at 4 ps.
- The wake bench steps at up to 10 ps and holds its tank noise for 80 ps, with the noise's deviation raised to make up the hold's sinc loss at the carrier. On the nominal die at slow it read t90 165.35 ns and 0.5314 V against 166.83 ns and 0.5310 V, in about 30% less time.

Running one tune transient with 4 and with 8 simulations side by side on the 8 cores took 28.5 s and 37 to 39 s of user time, so a run's CPU time grows about 1.3 times when every core is busy.

A clean clone of the present design ran `.ci/run` with an empty HOME on this machine (8 cores, AMD EPYC) from 00:35 UTC on 2026-12-25. It took 1107 s of wall time and 6856 s of user plus 84 s of system CPU time (`/usr/bin/time` around `.ci/run`), 1.93 CPU-hours. The runs' own durations in the sign-off's logs (each log's command file to its log) add up to 6940 s. The spec check of `signoff/skavco.toml` took 922 s and its three faults 82 s. Both aims, 30 minutes and 3.5 CPU-hours, are met in this run.

| Bench | Runs | Sum of run times (s) |
|---|---|---|
| wake | 23 | 2486 |
| tune | 3 | 1215 |
| stress | 3 | 970 |
| model | 3 | 744 |
| func | 3 | 680 |
| report | 3 | 291 |
| fault coil_half_loss_doubled | 3 | 163 |
| every other bench and fault | | 391 |

The five longest runs were the tune bench at fast, tt and slow (419, 405 and 390 s) and the stress bench at tt and fast (337 and 322 s).

A clean clone of the next landing, whose power-down bench goes straight to gmin stepping, ran `.ci/run` from 01:37 UTC while other simulations of about three cores shared the machine. It took 1370 s of wall time and 7343 s of user CPU time, ended the same way and read every row's figure the same to five digits. Its times are not a measure of the sign-off alone.

A clean clone of the landing after it, which changed only documents and the text of the open items, ran `.ci/run` from 02:04 UTC on the otherwise idle machine. It took 1126 s of wall time and 6870 s of user plus 88 s of system CPU time, 1.93 CPU-hours, and its runs' durations add up to 6967 s. It ended SIGNOFF OPEN with 29 of 30 rows met and the same figures, only stress_buffer open, three faults caught, and `signoff/core.toml` SIGNOFF PASS.

This machine is not the one of the earlier runs. Benches whose decks did not change ran 1.7 to 2.9 times faster here than in the clean-clone run after the rebuild (startup 66 to 39 s, flow 114 to 50 s, pdown 101 to 35 s), so part of the gain is the machine's. Scaled by those ratios, the same run would take about 12000 to 20000 CPU seconds on the earlier machine, 3.3 to 5.6 CPU-hours, around and over the 3.5 aimed at. That scaling is an estimate; the present design was not run on the earlier machine.

After the buffers' cross wire was modelled (5 fF on each buffer gate, first inverter 5 um over 3.33 um) and two project rows were added to hold the dividers at every code, a clean clone ran `.ci/run` from 02:42 UTC on the same machine. It took 1139 s of wall time and 7069 s of user plus 86 s of system CPU time, 1.99 CPU-hours, and its runs' durations add up to 7187 s. For about the first minute of the run, a 55 s build of the flow shared the machine. The run ended SIGNOFF OPEN with 31 of 32 rows met, only stress_buffer open, three faults caught, and `signoff/core.toml` SIGNOFF PASS. The longest runs were again the tune bench (388 to 399 s a corner) and the stress bench (320 to 327 s). Both aims, 30 minutes and 3.5 CPU-hours, are met on this machine.

A clean clone of the next landing, which changed only the flow recipe's make flags, the plot's prerequisites and documents, ran `.ci/run` from 03:24 UTC on the idle machine. It took 1017 s of wall time and 6406 s of user plus 79 s of system CPU time, 1.80 CPU-hours, and its runs' durations add up to 6499 s. It read every row's figure the same as the run before and ended the same way.

With the core's wiring rebuilt, the buffers drawn and simulated from their extraction, and the buffer's own configuration added to `make test`, a clean-clone `.ci/run` on 8 cores with an empty HOME took 1103 s and 6033 CPU-s (1.68 h, user and system time of the whole run), with SIGNOFF OPEN on signoff/skavco.toml (31 of 32 rows) and SIGNOFF PASS on signoff/core.toml and signoff/buffer.toml.

## Wake-up after power-up and a short power-down

The benches powerup and pdpulse add eight runs: the release 1 us after the rail ramp and the 1 us power-down of a running tank at each corner, and the two failing cases at slow. Each holds the wake bench's 10 ps step over records of 0.6 to 1.5 us, most of it with PD high. A 20 ps cap halved a run but moved the settled amplitude at slow from 0.529 to 0.523 V (comment in the powerup deck), so the cap was kept.

A clean clone of that design ran `.ci/run` with an empty HOME on 8 cores from 18:32 UTC on 2026-12-25. It took 2892 s of wall time and 17307 s of user plus 161 s of system CPU time, 4.85 CPU-hours, with 2329 s for the spec check of `signoff/skavco.toml` and 194 s for its faults. It ended SIGNOFF OPEN with 33 of 36 rows met (stress_buffer open, and the two failing sequences as listed misses), three faults caught, and SIGNOFF PASS on `signoff/core.toml` and `signoff/buffer.toml`. Every figure of the rows that were in the run before read the same as in the last landing's run.

| Bench | Runs | Sum of run times (s) | This run against the landing's |
|---|---|---|---|
| wake | 23 | 4998 | 2.01 |
| tune | 3 | 2359 | 1.94 |
| stress | 3 | 1855 | 1.91 |
| pdpulse | 4 | 1751 | new |
| model | 3 | 1639 | 2.20 |
| powerup | 4 | 1568 | new |
| func | 3 | 1351 | 1.99 |
| every other bench and fault | | 1760 | |

The sums hold each run's deck and its script. The benches whose decks did not change ran 1.9 to 2.2 times as long as in the last landing's run, so this machine, not the change, sets most of the rise. Without the two new benches the run would have used about 13960 CPU seconds, 3.9 CPU-hours, already over the 3.5 aimed at. Scaled by the same ratio, the whole run would take about 8600 CPU seconds on the earlier machine, 2.4 CPU-hours, which was not run there. Both aims stay on the pending list.

## Wide-line spacings of the drawn core

After the core's Metal3 and Metal5 wide-line spacings were drawn to the kit's rules, which moved the extraction's wiring capacitance from 949.95 to 945.82 fF, a clean clone ran `.ci/run` with an empty HOME on 8 cores from 08:59 UTC on 2026-12-26. It took 1341 s of wall time and 8048 s of user plus 95 s of system CPU time (`/usr/bin/time` around `.ci/run`), 2.26 CPU-hours, with 1072 s for the spec check of `signoff/skavco.toml` and 79 s for its faults. It ended SIGNOFF OPEN with 33 of 36 rows met (stress_buffer open, and the two failing sequences as listed misses), three faults caught, and SIGNOFF PASS on `signoff/core.toml` and `signoff/buffer.toml`. Both aims, 30 minutes and 3.5 CPU-hours, are met in this run.

| Bench | Runs | Sum of run times (s) | This run against the one before |
|---|---|---|---|
| wake | 23 | 2159 | 0.43 |
| tune | 3 | 1122 | 0.48 |
| stress | 3 | 895 | 0.48 |
| pdpulse | 4 | 865 | 0.49 |
| powerup | 4 | 800 | 0.51 |
| model | 3 | 786 | 0.48 |
| func | 3 | 628 | 0.46 |
| every other bench and fault | | 762 | |

The decks did not change, so the machine sets the fall: its runs took 0.43 to 0.51 times as long as on the machine of the run before, near the times of the landing before that one (wake 2486 s, tune 1215 s). On the slower machine the same run took 4.85 CPU-hours, so the aims hold on a machine of about this speed, not on every machine that CI may get.

A clean clone of the next landing, which retook the buffer configuration's replayed tank swing from the tune bench on that core and changed documents, ran `.ci/run` the same way from 09:54 UTC. It took 1346 s of wall time and 8349 s of user plus 91 s of system CPU time, 2.34 CPU-hours, with 1093 s for the spec check and 82 s for its faults, ended the same way, and read every row of `signoff/skavco.toml` the same as the run before.
