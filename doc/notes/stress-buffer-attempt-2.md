# stress_buffer, attempt 2: a slower stage before the output inverter

Record of the second of three attempts at the project's row stress_buffer. The attempts are told in full in the note on the buffer's logic nodes beyond the rails.

- Change: a weaker stage before the output inverter, so that the output inverter's input rises more slowly and its Miller step is smaller.
- Run: a scratch deck that replays the real tank waveform at fast into the buffer and divider, and the same deck at slow.
- Result: 1.354 V at fast, still over 1.32 V, and at slow the duty cycle reached 0.68 and the divider stopped at the band's top. Unmet, and not kept, since the macro must divide at every corner.
