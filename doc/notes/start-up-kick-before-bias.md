# Start-up kick before the bias

The function and stress benches place a 1 mV differential kick on the tank at the PD release, and the function bench's comment read as if the oscillation grew from it. A whole-macro run of the function bench at the slow corner (`signoff sim signoff/skavco.toml func --corner slow`, extracted core, 15 um replica), read sample by sample, shows otherwise. The kick peaks at 1.03 mV at 20 ns and has decayed to 0.6 uV by 30 ns, because the bias node takes about 80 ns to charge and the pair has no gain yet. The differential voltage then sits between 0.1 and 5 uV up to 140 ns, grows from there at the pair's full rate (about 0.7 ns per e-fold), passes 0.1 V at 161.9 ns and 0.5 V at 163.8 ns, reaches 0.543 V by 190 ns, and holds 0.553 to 0.555 V peak from 400 ns to the end. BUF_EN rises at 443 ns with no step in the swing, and READY at 505 ns.

So the start in these two benches comes from the small differential step that the release itself leaves on the tank, not from the kick. Neither figure depends on when the growth starts: the function bench measures from 20 ns after READY, 340 ns after the tank reached its swing here, and the stress bench judges peaks up to power-down entry. A tank that never started would fail both, so no figure can pass on a dead oscillator. The wake bench, whose figure is the start-up time, injects the tank's own seeded noise and is not affected.

Fix: both benches now apply the kick 80 ns after release, at 100 ns in the function bench and at 90 ns in the stress bench. By then the bias node has settled (76.56 ns at slow in the wake bench), and the growth from the release's residue has not begun, so the oscillation grows from the kick as the comments say. The figures that each bench reads after the growth are compared in the note on bench run times above the plan.
