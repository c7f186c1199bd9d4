# Buffer: logic nodes beyond the rails at the fast corner

At the fast corner VDD12 is 1.32 V, the same as the oxide goal, so every node that swings from rail to rail has no margin at all. Two kinds of excursion take such nodes past the rails.

The first is the Miller step of each inverter. When an inverter's input starts to rise, its gate-drain capacitance lifts the output above VDD12 before the NMOS pulls it down, and a falling input pushes it below VSS. With the real tank at the fast corner, the output inverter's input reaches 1.361 V and CKP or CKN 1.383 V against VSS. In a scratch deck that replays the real tank waveform into the buffer and divider, a weaker stage before the output inverter slowed its input and lowered the step to 1.354 V, but the slow corner's duty cycle then reached 0.68 and the divider stopped at the top of the band. An output inverter twice as wide gave 1.360 V. The sizes kept are those that divide at every corner, and this step stays.

The second is charge pushed into nodes that float once BUF_EN falls. With out1 high at that moment, the NOR's header node head2 floats and the header's rising gate lifts it above VDD12. A short scratch deck of the stress sequence at fast, with BUF_EN falling at four phases of the tank, read head2 up to 1.402 V, and 1.371 V with a 10 fF MIM from head2 to VDD12, which the buffer now has. A 4 um footer pulled out1 to 65 mV below VSS through its gate overlap as it turned off. The footer is now as wide as MN1 and its gate is driven by a minimum inverter, and out1 stays above -40 mV in the same deck.

A copy of the stress bench's deck at fast, which counts every terminal pair of the buffers' devices, reads 1.383 V at most, CKN against VSS, from the Miller step. Its pairs on the AC-coupled gate read at most 1.261 V.

## On the drawn buffer

With the buffers drawn and simulated from their extraction, the first inverter is 10 um over 6.67 um and the NOR's pull-up 2.1 um (note on the buffers stopping the divider on their drawn wiring). The stress row reads 1.366 V at fast in the clean-clone sign-off run and 1.368 V at the fast, cold crossing (`make crossings`), against 1.374 V and 1.385 V before, still over 1.32 V by the output stages' Miller step. The three recorded attempts stand.
