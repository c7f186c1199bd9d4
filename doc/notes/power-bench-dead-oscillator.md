# Power bench passed a dead oscillator

The power bench averaged the supply currents over the last 40 ns of each run and checked only that the core current held steady across that window. A core whose tank never starts draws a steady idle current too, about 0.14 mW from VDDC, which lies well under the power limit, so a dead oscillator passed the power row with a figure lower than a live one's.

Fix: each run now reads the tank's differential peak in both halves of the window and the twentieth rising edge of each divider output inside it. A run whose tank swings under 0.5 V, the settled amplitude that the wake and stress rows ask for, whose swing moves by more than 2% between the halves, or whose dividers do not toggle prints an error and no total_mw, so the row has no value. The readings are zeroed before each run, because a failed measure in ngspice keeps its value from an earlier run.
