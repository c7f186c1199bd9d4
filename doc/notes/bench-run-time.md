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
