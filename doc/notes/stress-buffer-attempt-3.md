# stress_buffer, attempt 3: an output inverter twice as wide

Record of the third of three attempts at the project's row stress_buffer. The attempts are told in full in the note on the buffer's logic nodes beyond the rails.

- Change: the output inverter made twice as wide, so that it pulls its output back sooner after the Miller step.
- Run: the scratch deck of attempt 2, which replays the real tank waveform at fast into the buffer and divider.
- Result: 1.360 V at fast, over 1.32 V. Unmet, and not kept.

The buffer is drawn later, and the row is judged again then.
