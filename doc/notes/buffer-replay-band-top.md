# Buffer: the drawn cell does not divide on the replayed tank swing

The buffer bench of `signoff/buffer.toml` drives the two buffers, joined as in the analog top and each loaded by a TSPC divider, from the tank swing that the tune bench recorded at slow, code 0 and VTUNE 0.9 V (2.557 GHz). On the extraction of the drawn `buffer_core`, CKP rose only to 0.12 V and CKN to 0.12 V of the 1.08 V rail, neither divider toggled, and both divide ratios read 0, in the run as played and 5% faster. The tune record that the swing came from shows the same: in it CKP and CKN stay below 0.19 V.

The drawn cell still has the first inverter of 5 um over 3.33 um, its 6 um header and the smaller neutralising and matching MIMs, which the schematic has since doubled for the drawn wiring at the band's top at slow. LVS reports exactly these differences.

The present schematic on the same swing divides by 0.5000 on both sides, with duty cycles of 0.518 and a least clock swing over one period of 1.225 V, and it still divides when the swing is played 5% faster (2.685 GHz, duty cycles of 0.517 and 0.518, least swing 1.217 V). The drawn cell is being redrawn to the schematic. The replayed swing carries the load of buffers that did not switch, so it is taken again with `make tank-replay` once the drawn cell matches.

## Since

The drawn cell now matches the schematic, and the replay was taken again from the tune bench at slow, code 0 and VTUNE 0.9 V with the present buffer (2.547 GHz, `python -m skavco.tank_replay` on that run's record, as its header says). The drawn buffer divides on it, with a duty cycle of 0.495 to 0.498, and 5% faster with 0.562 to 0.567 (note on the buffers stopping the divider on their drawn wiring).
