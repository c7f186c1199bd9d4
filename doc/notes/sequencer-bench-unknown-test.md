# Sequencer bench counted every known output as unknown

The first run of the sequencer's own bench read unknown_outputs = 15494, one for every comparison, while its failures count was 0, so the outputs always matched the reference model, which is never unknown. The bench tested both outputs at once with `$isunknown({buf_en, ready})`, and Icarus 13 can return 1 for that concatenation when both bits are 0 or 1, as it did there and in a small test module. Each bit on its own gave the right answer.

The bench now tests each output separately with `!== 1'b0 && !== 1'b1`, and reads 0 on the present RTL. The same bench with READY left out of the reset, or with PD reaching the flops through a plain assign, reads 263 and 233 unknown samples.
