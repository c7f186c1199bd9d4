=============================================
skavco plan review
=============================================

1. Review table
===============

Before any design work the plan was checked against the requirements alone.
Each finding below was shown with a failing case, and the plan was fixed
before the circuits were written. The table gives the
case, its severity, the fix, and the bench or row of the sign-off
configuration that covers it, with its state in the current design. The
figures come from ``signoff run signoff/skavco.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - DR-1
     - Slow corner, code 15. Charging the bias decoupling and both gate nodes
       from a 10 uA IBIAS, plus three Rg time constants at rhigh's worst
       corner and -20 C, gave a wake-up time of 300 to 740 ns, and READY could
       rise before the tank oscillated.
     - high
     - IBIAS 40 uA, Rg near 20 kohm, bias decoupling 0.5 pF, time line redone
       at -20 C with rhigh at its worst corner. A release boost is added if
       the margin at the slow corner falls under 100 ns.
     - Rows wake_up and wake_up_mismatch (bench wake), which also prints the
       bias-node and gate settling times. Met on the schematic: 118.8 ns at
       the slow corner and 124.3 ns for the worst of 20 seeds. The margin is
       well over 100 ns, so no release boost is added.
   * - DR-2
     - A varactor with its gate on the tank only inverts while the tank
       exceeds VTUNE plus its threshold, so at the slow corner it never
       tunes, and adjacent codes leave gaps of about one LSB.
     - high
     - Each varactor is AC-coupled to its tank node through a MIM, its gate
       biased near 0.9 V from VDD12 through rhigh, source and drain at VTUNE.
     - Row tuning_gap (bench tune) at every corner, met on the schematic
       with 8.9 MHz of least overlap at the fast corner, and 10.25 MHz on
       the extracted core. The model takes the varactor's large-signal
       capacitance over the swing, and its row model_frequency (bench model)
       holds it within 0.50% of the transistors at every code and corner
       (``make model-record``).
   * - DR-3
     - Slow corner, 0.26 V, 85 C, code 15. A diode replica at 0.5 V drain
       set the pair 25 percent low through DIBL, and the margin came to 1.5
       to 1.9.
     - high
     - Pair idles near 0.4 mA per side, replica drain held near VDDC by a
       level-shift resistor, loss budgeted at the slow code-15 frequency
       with the pair's own output conductance.
     - Row startup_margin (bench startup), which also prints the pair's idle
       current. Met on the schematic: 3.21 at 85 C and 3.84 at -20 C, with
       the pair idling at 360 uA per side at 85 C.
   * - DR-4
     - With uncoupled coil halves the common-mode resonance equals the
       differential one, the class-D tank runs at 0.77 of its LC resonance,
       and code 0 at the slow corner lands near 2.0 GHz.
     - high
     - Coil model of two coupled halves, k = 0.6, 11 nH and Q = 12
       differential. Fixed MIM set from a typical transient, typical range
       widened to 2.23 to 2.67 GHz.
     - Rows tuning_high, tuning_low and function (benches tune and func),
       met on the schematic: 2.620 GHz at the slow corner's top, 2.310 GHz
       at the fast corner's bottom, divide ratio 0.5000 at every corner. The
       model's row model_frequency (bench model) reads its class-D factor
       from the harmonics of one transient, 0.997 at each corner, and
       agrees with 16 transients within 0.50% (``make model-record``).
   * - DR-5
     - Fast corner, code 15. An on switch node held at VSS followed the drain
       common mode below ground while its gate sat at 1.32 V, about 1.5 V
       across the oxide.
     - medium
     - Switch nodes held at VDDC through rhigh in both states; the stress
       bench prints every thin-oxide device's peak.
     - Bench stress at every corner, with project rows on the array
       switches, varactors, footer and buffer inputs at 1.32 V. The array
       switches peak at 1.044 V at the fast corner. The footer's gate reads
       1.3199 V there, because it is driven to the VDD12 rail.
   * - DR-6
     - Fast corner, PD high, REFCLK at 32 MHz. Flops held in reset still
       toggled their clock pins, near 4.6 uA against 1 uA.
     - medium
     - PD closes a clock gate at the sequencer's input; REFCLK enters through
       a kit AND cell gated by PD, so nothing behind it toggles.
     - Row power_down_current (bench pdown, REFCLK running), met on the
       schematic with 0.294 uA at the fast corner. With the flow's cell
       netlist of the sequencer in the bench, flops included, it reads
       0.618 uA at the fast corner (``signoff sim signoff/skavco.toml pdown
       --corner fast``). The cells draw 0.33 uA against the 0.15 uA of the
       plan's budget (note on the sequencer cells' leakage).
   * - DR-7
     - An ideal IBIAS source into an open switch either climbed to several
       volts or clamped into VDD12 in power-down, and dumped charge into the
       bias node at release.
     - medium
     - Every bench feeds IBIAS from a PMOS mirror of kit devices on VDD12.
     - Row power_down_current; the wake bench prints the IBIAS pin voltage
       before release, which sits at the VDD12 rail as the mirror's current
       collapses.

2. Second review
================

A second reading of the plan raised the two cases below. Each was run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Case
     - Failing case
     - Severity
     - Result
   * - 1
     - A die that never oscillates passes the wake-up row. After the 1 mV
       kick dies, the injected tank noise leaves an envelope near 0.1 mV,
       which reaches 90 percent of its own final value within tens of
       nanoseconds.
     - high
     - Held for the plan, fixed in the measurement. The final amplitude is
       taken from a settled window 450 to 600 ns after release, and the run
       fails unless that window is flat within 5 percent and at least 0.5 V
       differential peak. The measurement tests include a dead oscillator
       and a still-growing one, and both must fail.
   * - 2
     - The array's MIM-switch-MIM bits float between the tank nodes, so in a
       class-D tank, where one node is always grounded, each bit would count
       only half, and code 15 would run near 2.40 GHz.
     - medium
     - Did not hold. The floatcap bench runs three copies of the core and
       coil at code 0: as drawn, with a 200 fF MIM from each tank node to
       ground, and with two 200 fF MIMs in series between the tank nodes.
       At the typical corner (``signoff sim signoff/skavco.toml floatcap
       --corner tt``) they run at 2.6858, 2.3389 and 2.3452 GHz, so the
       floating pair moves the frequency 0.98 times as far as the grounded
       pair. The tank's resonance is set by its differential mode, in which
       a floating capacitor counts twice per side. The array is sized on
       transients of the whole tank, so its figures include the effect
       either way, and the model will take its capacitances from the same
       kind of block simulation. On the core with its rebuilt wiring the
       same bench reads 2.5591, 2.2493 and 2.2559 GHz, a ratio of 0.979.

3. Review of the first working macro
====================================

The landed schematic was read block by block and bench by bench, and one
short bench was run where a case needed it. The table gives each case, its
severity, the repair and the run or row that covers it. Figures name the
bench and corner that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Label
     - Failing case
     - Severity
     - Repair
     - Covered by, and state
   * - R1
     - At tt, code 8, the drains peaked at 2.22 times VDDC and sat within
       50 mV of ground for 29 percent of the period.
     - high
     - Three attempts to harden the switching (gate bias raised, a wider
       pair with a larger coupling cap, gate bias lowered) and a first
       phase-noise estimate at tt, slow and fast. The AC-coupled gate
       turns each switch off before the opposite drain returns to ground,
       and a higher bias keeps both switches conducting through the
       crossover, where their noise counts most. A 15 um replica held the
       estimate and lifted the typical figure of merit to 188 dBc/Hz; it
       stopped the first-cut buffer's divider at the slow corner, but with
       the three-stage buffer and the extracted core the divider toggles at
       every code at slow, so the 15 um replica is taken.
     - The note on the pair's operating point (section 5), benches tune,
       func and startup at slow and report at tt. Aim not reached: 2.13
       times VDDC at tt (report bench, extracted), schematic estimate
       -120.6 dBc/Hz at fast, figure of merit 188.0 dBc/Hz at tt. Listed in
       the pending list. The model's estimate, which counts every device's
       noise at the pair's zero crossing, reads -119.6 dBc/Hz at fast and a
       figure of merit of 187.4 dBc/Hz at tt (``make model-record``).
   * - R2
     - At slow, 4 of the 20 wake seeds reached their power-down operating
       point only through the transient fallback, and the release state
       was not checked.
     - medium
     - The wake measurement checks the bias node, both gates, both tank
       nodes and the IBIAS pin 0.1 ns before release against their
       power-down values, and voids a run that misses.
     - Rows wake_up and wake_up_mismatch. ``signoff sim
       signoff/skavco.toml wake --corner slow --samples 20`` voided no run
       (largest offset 0.13 mV), run before the footer gate divider.
   * - R3
     - The start-up bench repeated the core's instances, so it would judge
       the schematic after drawing.
     - medium
     - The margin is measured at the core's tank ports, biased against
       IBIAS cut at the bench source. On the schematic it reads 1 to 3
       percent below the old figure at slow, codes 0 and 15, at both
       temperatures.
     - Row startup_margin, met on the schematic. The note on start-up at
       the core's ports has the comparison.
   * - R4
     - At fast, the footer's gate met its 1.32 V goal by 0.1 mV at the
       VDD12 rail, and missed it by 0.4 mV at ff, -20 C, 0.30 V.
     - low
     - The footer's gate is held at four fifths of VDD12 by a rhigh
       divider, which also filters the PD edge.
     - Project row stress_footer, 1.050 V at fast (``signoff sim
       signoff/skavco.toml stress --corner fast``).
   * - R5
     - The band holds by 8.9 MHz of overlap at fast and 50 MHz at its
       bottom, and the drawn wiring adds capacitance.
     - low
     - Every bench now simulates the extracted core, which moved the band
       down by 6.4 percent (separately simulated MOS fingers and wiring).
       The fixed MIMs were re-centred from 13.2 to 11.6 um in the schematic
       and the layout, on the start-up bench of the core alone.
     - Rows tuning_low, tuning_high and tuning_gap (bench tune) on the
       extracted core. The note on the band of the extracted core has the
       figures.
   * - R6
     - BUF_EN rising into a running tank at fast took the buffer's first
       PMOS to 1.415 V, which the stress bench could not see because it
       enabled at release.
     - medium
     - The stress bench follows the sequencer's timing and reads every
       terminal pair of the buffers. While BUF_EN is low the buffer's gate
       is now held at the core rail, the tank's mean, and the first
       inverter is cut on both sides.
     - Project row stress_buffer (bench stress). The gate pairs read 1.261
       V at fast, but the rail-to-rail output stages overshoot the 1.32 V
       rail by their Miller step, 1.379 V at fast (``signoff sim
       signoff/skavco.toml stress --corner fast``). Open and listed in the
       pending list.
   * - R7
     - The buffer and divider were checked only on ideal half sines, and
       the divider never at the band's top at slow.
     - medium
     - The tune bench saves both dividers and prints the worst divide
       ratio and duty cycle over every code at both VTUNE ends.
     - Bench tune. The NOR now drives two inverters, and the divide ratio
       reads 0.5000 at every code and both VTUNE ends. The bench on ideal
       half sines was removed.
   * - R8
     - At slow the IBIAS pin sat 136 mV above the bias node, leaving 0.39 V
       of the 1.08 V rail to the bias generator.
     - low
     - The switch's PMOS is 32 um at 0.25 um with its n-well on the pin.
       A DC sweep put the drop at 31, 16 and 9 mV at slow, tt and fast.
     - The power bench prints the pin voltage, the switch drop and the
       delivered current: 36, 17 and 9 mV at slow, tt and fast on the
       extracted core with the 15 um replica (pin at 0.574, 0.473 and 0.372
       V, `signoff sim signoff/skavco.toml power`); row power_down_current
       at fast.

4. Review of the signed-off macro
=================================

The signed-off macro was read again block by block, bench by bench and layer
by layer, and short ``.noise`` decks of the varactor block were run. The plan's
new sections on frequency noise and on the band-select calibration were then
reviewed against the requirements. The table gives each case, its severity,
the repair and the run or row that covers it. R14 and C3 to C5 belong to
the calibration, which is not built yet and stands as open items in the
pending list. Unless named
otherwise, figures come from ``signoff sim signoff/skavco.toml BENCH --corner
CORNER`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Label
     - Failing case
     - Severity
     - Repair
     - Covered by, and state
   * - R9
     - Fast, code 0, steepest VTUNE. The varactor bias's own noise at
       2.5 MHz (38 nV/sqrt(Hz) shared, 39 nV/sqrt(Hz) on each feed) times
       about 100 MHz/V was missing from the estimate, which with it read
       -115.7 dBc/Hz against -118.
     - high
     - Frequency-modulation terms in the model for every node that moves
       the frequency, judged at every code and at VTUNE 0.2 to 0.9 V. The
       varactor gates are fed through 28 to 35 Mohm from a threshold-tracking
       level and bypassed for 100 to 280 ns after release. Reading the pair's
       gates as nodes of their own then showed their 20 kohm feeds adding
       -122.8 dBc/Hz, so they are fed through 2.4 Mohm with the same bypass.
     - Rows phase_noise (model bench) and phase_noise_estimate (noise
       bench). At fast the estimate reads -119.40 dBc/Hz at code 0 and
       VTUNE 0.50 V: Leeson -119.83, varactor gates -131.94, shared level
       -152.16, pair gates -133.79, array -147.00, common source -160.28,
       all modulation terms together -129.65 dBc/Hz (clean-clone sign-off
       run).
   * - C1
     - Tt, code 0: each varactor gate's 100 kohm feed alone gave about
       -122 dBc/Hz.
     - high
     - Megohm feeds with a release bypass, as in R9.
     - Term pn_fm_vargate_dbc of the model and noise benches, -131.94
       dBc/Hz at fast.
   * - R10
     - Slow: the varactor gates sat at 0.75 x VDD12, the tuning gain fell to
       2 MHz/V above 0.7 V, and VDD12 pushed the tank by about 65 MHz/V.
     - medium
     - The gates' level is a thick-oxide diode near weak inversion, 0.25 to
       0.28 V above the pair's bias node, which puts the C-V step at 0.40 to
       0.43 V of VTUNE at every corner and moves 35 mV per volt of VDD12 at
       slow. The report bench prints VDD12 pushing, and a project row holds
       it to 10 MHz/V; the tune bench prints the gain ratio.
     - Row vdd12_pushing: 8.13, 0.53 and 5.82 MHz/V at tt, slow and fast
       (``signoff sim`` on the report bench with the drawn buffer). The
       clock buffers' first inverters drew a charge that grows with VDD12
       through their gate-drain capacitance, -12.7 MHz/V at tt. A MIM from
       each buffer's first-inverter output to the other buffer's gate
       neutralises it. With the buffers drawn, the first inverter is 10 um
       over 6.67 um to drive its drawn wiring at the band's top at slow,
       and the MIM 1.9 um, the most that still lets the divider divide 5%
       above that point (notes on VDD12 pushing from the clock buffers and
       on the buffers stopping the divider on their drawn wiring). The gain
       ratio reads 105 to 193 against an aim of 5 and is listed as open.
   * - C2
     - Adjacent codes overlapped by about 10 MHz, too little for a
       calibration with a 4 MHz count.
     - high
     - Varactor doubled (8 um, four fingers) and the band re-centred with
       10.8 um fixed MIMs.
     - Bench tune in the clean-clone sign-off run: least overlap 45.3,
       40.3 and 40.1 MHz at slow, tt and fast. Code 15 spans 2.39 LSB at
       slow against 2.5 asked, listed as open. A higher varactor gate level
       reached 2.55 LSB but pushed the tank by 59 MHz/V of VDD12 at slow
       and was not kept (note on the varactor range at slow). The overlap
       row comes with the calibration.
   * - R15
     - The power bench passed a dead oscillator, which idles near 0.14 mW.
     - low
     - A run counts only with the settled swing on the tank in both halves
       of its window and both dividers toggling.
     - Row power (bench power), tests of the measurement.
   * - R16
     - The model's functions returned NaN or an unphysical number on bad
       input.
     - low
     - Every function refuses a non-finite, empty or unphysical input.
     - tests/test_model.py, one test for each function.
   * - R17
     - CI took 4204 s on 8 cores, about 7 CPU-hours, against 30 minutes.
     - medium
     - The benches simulate the extraction with each device's parallel
       fingers merged with m (1.7 times faster, the same frequencies within
       0.005%), the footer is drawn in ten fingers, the wake bench holds
       BUF_EN low until the sequencer's time, reads a shorter window, steps
       at up to 10 ps and holds its noise for 80 ps, the function and stress
       runs end sooner, the function bench steps at up to 8 ps, every gate
       starts at its level so that the tune, model, report and power runs
       are half as long or less, and the coil fault reruns the noise bench
       alone.
     - Note on bench run times: a clean-clone ``.ci/run`` on this machine
       took 1139 s and 1.99 CPU-hours. Unchanged benches ran 1.7 to 2.9
       times faster here than on the machine of the earlier runs, so the
       CPU aim would likely not hold there; listed as open.
   * - start_up_kick
     - The function and stress benches kicked the tank before the bias had
       settled.
     - low
     - Both benches kick after the bias settles, as the wake bench does.
     - Rows function and stress_* at three corners in the sign-off run.
   * - gate_start
     - Benches started near steady state held the tank 35 mV off VDDC under
       ``.ic`` and left every other node at its operating point, so the
       megohm-fed gates kept their coupling MIMs' charge: at tt the pair's
       gates sat 23.5 mV above and 30.8 mV below the bias node, and the
       varactor's at 0.683 and 0.741 V against 0.719 V, over a 120 ns run
       (copy of the report deck, ngspice alone).
     - low
     - Each pair and varactor gate starts at its DC level, read by an
       operating point at the run's code and tuning, moved by 0.8 of its
       tank node's offset. The tune, model, report, sweep and power runs were
       then shortened.
     - Note on benches started with the gates off their levels. At tt the
       tune bench's frequencies over 7.5 to 11.5 ns and over 12 to 16 ns
       agreed within 2.6 ppm in all 38 runs.
   * - bypass_pumping
     - Tt, function bench: the varactor's release bypass, tied straight to
       the gates, rectified the gates' swing as it opened into a running
       tank and left them 60 to 72 mV above their level, which the 4 us
       feeds drain only after READY; the macro ran about 9 MHz low.
     - medium
     - Each varactor bypass reaches its gate through 40 kohm of rhigh from a
       switch node held by a 48 fF MIM, as the pair's bypass does.
     - Note on the varactor gates pumped above the level by the release
       bypass: 13.3 and 8.1 mV above the level at the end of the function
       bench's run at tt. Rows function, wake_up and startup_margin in the
       sign-off run.
   * - divide_every_code
     - The tune bench printed the divide ratio of every code at both VTUNE
       ends, but no row judged it, so a buffer that stopped the divider at
       the band's top at slow passed the sign-off (seen with the first
       neutralised buffer, divide ratio 0 at code 0 and VTUNE 0.2 V).
     - medium
     - Two project rows hold the least and greatest divide ratio of the
       tune bench to 0.4975 and 0.5025 at every corner.
     - Rows divide_every_code_low and divide_every_code_high.
   * - R11
     - The whole core current returned through one VSS pin at the bottom
       edge: 32 ohm from the footer's sources, 45 mV at 1.4 mA, and 175%
       of the LEF's current a cut in the last stack.
     - high
     - The footer's sources rise through about 190 cuts a level to a plate
       on Metal4, Metal5 and TopMetal1 over the footer, which runs on
       TopMetal1 to a vss pin at the top edge between the coil pins. The
       common-source MIM's upper plate is that plate.
     - ``make wiring`` (note on the wiring resistance of the drawn core):
       0.20 ohm and 0.3 mV at 1.4 mA; every cut on the high-current paths
       under 10% of its limit.
   * - R12
     - Wiring that the extraction leaves out took tank Q: the fixed MIMs'
       return loop, the array's single stacks and a 3.87 um tank run.
       ``make wiring`` on the first drawing also found the coupling MIMs
       reaching the pair gates through one cut a level (17 and 25 ohm),
       and put the Q lost at 20.4% at code 0 and 24.9% at code 15.
     - medium
     - Fixed MIMs joined across the axis by a Metal5 bar, array rows
       stacked along their length under TopMetal2 bars, 10 um tank runs
       over TopMetal1, Metal5 risers from the coupling MIMs to 0.95 um gate
       buses, a 2 um VTUNE bar and four contacts a varactor finger. The
       band was re-centred with 8.2 um fixed MIMs.
     - ``make wiring``: the Q lost reads 2.3% at code 0 and 4.0% at code
       15, inside the 3% aimed at up to code 7; listed as open
       (core_wiring_q). Row startup_margin_core of the core alone reads
       2.28 at slow and 85 C in the clean-clone sign-off run, at least 2.19
       with the wiring's loss added.
   * - R13
     - The gate buses lay on different metals (GATEP 13.7% heavier than
       GATEN), the bias track ran under CC1, the drain rows were fed from
       one end, and the replica had one dummy.
     - low
     - Both gate buses on Metal3 and Metal4 between two VSS shields, the
       bias track right of CC1's plate, the drain rows strapped on Metal4
       along their length, the common-source straps across both drain
       rows, and the replica between two dummies of the pair's unit.
     - Extraction of the core (``signoff extract signoff/core.toml core``,
       before the fingers are merged): GATEP 54.02 fF against GATEN 52.57
       fF (+2.8%, +6.8% on the first drawing by the same command), TANKP
       103.31 fF against TANKN 105.88 fF (-2.4%), GATEP to TANKN 10.80 fF
       against GATEN to TANKP 7.43 fF (7.01 against 2.10 before), bias to
       GATEP 1.15 fF against 0.54 fF (1.62 against 0.35 before).
   * - R14, C3, C4, C5
     - READY at 485 ns, and the calibration's power, count crossing and
       reset.
     - medium
     - Repaired with the calibration.
     - Open items ready_time and band_calibration.

5. Findings after sign-off
==========================

The released datasheet and the power-down sequence were read again against
the benches, and the drawn core against the kit's rules. The table keeps one
row for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Label
     - Failing case
     - Severity
     - Repair
     - Covered by, and state
   * - R18
     - Slow: 400 ns of PD on a running tank, or release 100 ns after the
       rail ramp: no start.
     - high
     - PD high during the ramp and for at least 1 us.
     - Rows wake_after_powerup, wake_after_pd_pulse; cases kept as listed
       misses.
   * - R19
     - The datasheet offered settled VDDC pushing for budgeting rail noise
       at 2.5 MHz, and gave IBIAS no bound.
     - medium
     - VDDC figures limited to slow changes; rows judged at 40 uA, never
       less.
     - Datasheet, sections 3, 4.2 and 4.4.
   * - R20
     - The drawn core held 46 Metal3 spacings of 0.21 um between two lines
       wider than 0.39 um (M3.e) and one Metal5 spacing of 0.5 um between
       two plates wider than 10 um (M5.f), which the kit's deck as the
       sign-off runs it does not report.
     - medium
     - Pads, array rows and the release delay's MIM drawn 0.25 and
       0.65 um clear.
     - Read by a KLayout script outside the project, none left on Metal1 to
       Metal5 of the core and the buffer; not checked in CI (note on the
       wide-line spacings of the core).
