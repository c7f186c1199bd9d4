# Report bench lost its frequency reader

The report bench's script imports the tank-frequency reader of the tune bench. When the tune bench learnt to check the buffers' duty cycle and the dividers' ratio, its reader was folded into one function that also reads the clock and divider columns, and the old name went away. The report runs write only the tank nodes and the supply currents, so `signoff sim signoff/skavco.toml report --corner tt` ended with an ImportError in its script and printed no figure. No row reads the report's figures, so nothing else failed.

Fix: the settled-frequency check (amplitude, 15 ns window, drift between its halves) is its own function in the tune bench's script, used by the tune runs and by a reader of tank-only records that the report imports again. After the fix the report's script read the run folder of the failed run and printed its figures (2.38797 GHz at code 8, mid tune, 0.6124 V differential amplitude, with the 10 um replica).
