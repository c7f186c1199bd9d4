# Bench run times above the plan

The plan gave the tune bench 5 CPU minutes a corner and the wake bench 2. The first tune bench, 32 transients of 40 ns with a 2 ps maximum step, took about 16 CPU minutes a corner, and the first wake bench, 650 ns with a 4 ps step and the noise held for 20 ps, took 5 to 6.5 minutes a run, about 130 CPU minutes for its 23 runs.

The tune bench now steps at 4 ps, which reads a code about 2 MHz away from a 2 ps step, and the wake bench at 8 ps with the noise held for 40 ps, which moved t90 at the slow corner by about 1 ns (119.9 to 118.9 ns). The whole sign-off run now takes about 20 minutes on 8 cores, of which the spec check is 1120 s. On 2 cores it will take about three times as long, still inside CI's two hours.
