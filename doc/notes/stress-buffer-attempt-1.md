# stress_buffer, attempt 1: gate held at the core rail while disabled

Record of the first of three attempts at the project's row stress_buffer (peak voltage across any terminal pair of the buffers' devices at most 1.32 V, BUF_EN at the sequencer's time). The attempts are told in full in the note on the buffer's logic nodes beyond the rails.

- Change: the buffer holds its AC-coupled input gate at the core rail while disabled, a 10 fF MIM joins the NOR's header node to VDD12, and the NOR's footer is as wide as MN1 with its gate driven by a minimum inverter.
- Run: the stress bench at fast on the extracted core with the 15 um replica, in the clean-clone sign-off run (`signoff run signoff/skavco.toml`, stress bench, fast).
- Result: the pairs on the AC-coupled gate stay within 1.259 V, but the rail-to-rail output stages at VDD12 = 1.32 V overshoot the rails by their Miller step, 1.375 V at fast. Unmet.

The Miller neutralisation between the two buffers and the wider first inverter that came later (note on VDD12 pushing from the clock buffers) left the figure at 1.375 V at fast (`signoff sim signoff/skavco.toml stress --corner fast --samples 0`).
