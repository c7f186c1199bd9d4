# Wake bench stopping at the release on four mismatch seeds

In the first clean-clone sign-off run with the drawn buffers, 4 of the 20 mismatch runs of the wake bench at slow (samples 9, 10, 17 and 20) stopped at the release, 20 ns into the run: ngspice reported a time step too small, with the trouble on VDD12's branch current. The rows wake_up_mismatch and wake_amplitude_mismatch got no value from them.

## 1. Cause

The run stops on the release's breakpoint itself, whatever the edges there. A copy of sample 9's deck, cut to 30 ns, stopped the same way with the PD edge at 50 ps, 100 ps or 200 ps, with the tank kick moved 50 ps later or spread over 5 ps edges, and with itl4 = 100 or maxord = 2. The current that VDD12 supplies steps by tens of microamps as the footer, bias and switches turn on, and the Newton iteration did not meet the default absolute current tolerance of 1 pA on that branch.

## 2. Fix

The wake bench sets abstol to 10 pA, which the same copy passed, as did the whole run of sample 9 (t90 173.78 ns, final amplitude 0.5262 V). A whole run of sample 1, which had passed in the sign-off run, read the same figures at both tolerances (t90 167.44 ns, 0.5282 V). 10 pA is far below the tank's noise current of about 0.35 uA and the 40 uA kick.
