# skavco frequency and phase-noise model

The model in `skavco/model.py` gives the oscillation frequency of every code against VTUNE and VDDC, a phase-noise estimate of a Leeson term and frequency-modulation terms, and the figure of merit on core power. Its parameters come from block simulations of the extracted core at the corner being judged, which the command bench `model` (`benches/model.py`) runs through the sign-off's header and netlist. The same bench compares the model's frequency with 16 transients of the analog top, one for each code at VTUNE = 0.55 V. The command bench `noise` (`benches/model.py noise`) runs the same block simulations without those transients and prints the same phase-noise figures.

ngspice has no periodic noise analysis, and its devices are silent in transient. The phase noise is therefore an estimate from .noise at frozen operating points of the core, not from a periodic noise analysis, and the bench says so in its output.

## 1. Equations

### 1.1 Tank capacitance

The differential tank capacitance of a code is a base value plus one step for each bit that is on, with the varactor's share replaced by its large-signal value.

    C(code, VTUNE, A) = C0 + sum of b_k dC_k + Cvar,ls(VTUNE, A) - Cvar(0.55 V)

C0 and the four steps dC_k come from .ac at codes 0, 1, 2, 4 and 8, so the 16 codes test the binary superposition too. The varactor's small-signal share Cvar(VTUNE) comes from .ac at code 8 with VTUNE swept from 0 to 1.2 V. Under the swing the varactor's gate moves by r A / 2 cos(theta) about its DC point, where A is the differential amplitude of the fundamental and r is the ratio of the varactor gate's swing to the tank node's, taken from the same .ac. The fundamental capacitance is

    Cvar,ls = (1 / pi) * integral over one cycle of Cvar(VTUNE - r A / 2 cos(theta)) sin^2(theta) dtheta

### 1.2 Coil and frequency

The coil's two halves of L = 3.44 nH with R = 7.0 ohm each and k = 0.6 present 2R + j omega 2L(1 + k) between the tank nodes and, in common mode, R + j omega L(1 - k) from each node to the centre tap. The class-D drain waveform carries harmonics, the odd ones differential and the even ones common-mode. In steady state the tank's reactive power over all harmonics is zero (Groszkowski), so the frequency solves

    sum over odd n of |Vd,n|^2 Bd(n f) + sum over even n of |Vc,n|^2 Bc(n f) = 0

where Bd and Bc are the differential and common-mode susceptances of the tank with its coil, and Vd,n and Vc,n are the harmonic amplitudes of the differential and common-mode tank voltage, up to the seventh, from the one transient at code 8. With the fundamental alone the equation gives the resonance of the lossy LC tank, and with no coil loss it gives 1 / (2 pi sqrt(L C)) exactly. The common-mode capacitance comes from .ac with both nodes driven, at twice the carrier.

The amplitude is taken as the transient's at every code and scales with VDDC, as a class-D swing does. Pushing is then df/dVDDC through the varactor's large-signal capacitance and the harmonics. Temperature enters through the block simulations, which run at the corner's temperature, so a sweep of temperature reruns them (section 4).

### 1.3 Phase noise and figure of merit

The loaded tank resistance follows from the energy balance of the one transient, A^2 / (2 Rp) = VDDC x I(VDDC), so it holds the coil, the array, the switches' on-resistance and the footer averaged over a cycle. Another code adds the difference of its .ac conductance from code 8's. The loaded Q is Rp omega C.

The noise factor is the noise current across the tank's port, from .noise with every device active, over 4kT / Rp. The bench runs .noise at two operating points of the pair: its DC point and the point at the differential zero crossing, where the transient's gate and drain voltages are held for the operating point alone by 1 H chokes from ideal sources, which are open at the carrier and noiseless. The larger of the two is taken. The pair's transconductance noise is at its largest at these points, and the estimate holds it over the whole cycle, so it errs high.

    L(df) = 10 log10[(2 F k T / Ps) (f0 / (2 Q df))^2],  Ps = A^2 / (2 Rp)
    FOM = -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW),  P = Ps

### 1.4 Frequency modulation by node noise

The Leeson term holds only the noise that adds to the carrier. Noise at the offset on a node that sets the tank's capacitance moves the frequency instead, and appears as phase noise at the same offset. For each such node the model adds

    L_FM(df) = (K v_n(df))^2 / (2 df^2)

where v_n(df) is the node's noise density at the offset and K the frequency's sensitivity to the node in Hz/V. The nodes are named as in the extracted core under the analog top (xdut.xcore.NODE) and are listed below.

| Node | Term | Sensitivity taken from |
|---|---|---|
| xvar_gatep, xvar_gaten | varactor gates, each its own noise | each gate held in turn, at code 8 over the VTUNE sweep |
| both gates alike (fed from xvar_vgb) | varactor shared level | the two gates' sensitivities added |
| gatep, gaten | pair gates, each its own noise and the bias node's as it reaches them, one term | each gate held in turn, codes 0 and 15 |
| cs | common source | cs held, codes 0 and 15 |
| xarray_sw0p to xarray_sw3n | array switch nodes | each node held in turn, codes 0 and 15 |

The noise densities come from .noise from 100 kHz to 10 MHz, ten points a decade, with the core at its DC operating point with PD low, and are interpolated on logarithmic axes. The gates are run at code 0 at each VTUNE of the judged set, and the other nodes at VTUNE = 0.55 V at code 0, where every switch is off, and at code 15, where every switch is on.

A sensitivity comes from the tank's .ac rerun with the node's DC level held 10 mV above and then below its own level by a 1 H choke from an ideal source, which is open at the carrier. A pair's other node is held at its own level meanwhile, because the varactor feeds share xvar_vgb and an on switch joins its two nodes. For a gate, the held runs give a shifted varactor curve, and the model's tank equation with the large-signal capacitance of section 1.1 turns the two curves into df at each code and VTUNE. For every other node the held runs give a slope of the differential capacitance, which the tank equation turns into df through df/dC at the code and VTUNE.

A pair of nodes p and n (the two varactor gates, the two pair gates, or one bit's two switch nodes) is read three times: v(p), v(n) and v(p, n). The real part of their cross spectrum, the noise both see alike, is then S_c = (S_p + S_n - S_d) / 2. The shared part moves the frequency by both sides' sensitivities together, and each node's rest by its own side's alone, about half of the two sides' together:

    L_own = [Kp^2 (S_p - S_c) + Kn^2 (S_n - S_c)] / (2 df^2)
    L_shared = (Kp + Kn)^2 S_c / (2 df^2)

For the varactor gates, L_own is the varactor-gate term and L_shared the shared-level term. For the pair's gates, L_own (each gate's own feed) and L_shared (the bias node's noise as it reaches the gates) are added into one pair-gate term, because behind megohm feeds the two gates' noise can be slightly anti-correlated, which makes L_shared alone negative. The bias node is not a term of its own, since it moves the frequency only through the gates and would count their shared part twice. Its density and sensitivity are still printed. For the array, both parts of every bit are added into one term, each bit in the state that the code sets. The pair-gate and common-source terms take the larger of their two codes' values.

The estimate is the Leeson term plus every L_FM term, added as powers. It is judged at every code and at VTUNE from 0.2 to 0.9 V in 0.05 V steps, which holds each corner's steepest point, and the worst total is the figure. The bench prints each term at that point, the point itself and the gates' sensitivities, so that a review sees which source sets the total.

The terms rest on these assumptions.
1. The noise is that of the DC operating point. The tank's swing, which moves every device through its cycle, is not in it, since ngspice has no periodic noise analysis.
2. A sensitivity is that of the tank's small-signal capacitance at the DC point, turned into frequency by the model's tank equation. For the gates the large-signal averaging over the swing is kept, for the other nodes it is not.
3. The gates' noise does not depend on the code, because the tank nodes sit on VDDC through the coil at the offset. It is taken at code 0.
4. The pair's gate bias is read at the two gates, after their feeds, so each feed's own noise and its filtering of the bias node are both in it. In the first version of these terms it was read at the bias node, before the gates' 20 kohm feeds, and each feed's own noise, about 17 nV/sqrt(Hz) on each gate at fast, was left out.
5. Modulation of the amplitude, and noise at twice the carrier folding down, are not counted.

The worst code and VTUNE are those with the highest total at 2.5 MHz. The figure of merit uses the total and is the lowest over the same points.

## 2. Block simulations

Each run of the bench simulates the blocks below at its corner, in the order given, and fails on any ngspice error or unread line. The noise bench runs all but the last.

| Deck | Circuit | Analysis | Parameters |
|---|---|---|---|
| `benches/model/tank.sp` | analog top (extracted core, coil, buffers) with its divider loads, at the DC point with PD low | .ac at 2.44 GHz, differential at codes 0, 1, 2, 4, 8 and over VTUNE at code 8, common-mode at 4.88 GHz | C0, dC_k, conductance steps, Cvar(VTUNE), r, common-mode capacitance |
| `benches/model/tran.sp` | analog top with its divider loads, code 8, VTUNE 0.55 V | 30 ns transient from near steady state with every gate at its level, last 15 ns read, core current and swing within 0.5% between its halves | harmonic amplitudes, A, core power, the pair's zero-crossing point |
| `benches/model/noise.sp` | as tank.sp, at the DC point and at the zero-crossing point | .noise at 2.44 GHz | noise current across the port |
| `benches/model/fm.sp` | as tank.sp, at the DC point | .noise from 100 kHz to 10 MHz on each node of section 1.4 and each pair's difference | v_n of each node |
| `benches/model/hold.sp` | as tank.sp, with one node held a step either side | .ac at 2.44 GHz, gates at code 8 over VTUNE, other nodes at codes 0 and 15 | held varactor curves, capacitance slopes |
| `benches/model/check.sp` | analog top with its divider loads, every code, VTUNE 0.55 V | 16 ns transients from near steady state with every gate at its level, last 9.9 ns read | the transistors' frequency |

## 3. Agreement and estimates at the corners

### 3.1 Phase noise with the frequency-modulation terms

The terms below come from the model bench at fast in the clean-clone sign-off run, on the extracted core, at its worst point, code 0 with VTUNE = 0.50 V. The gates' sensitivities there are -68.6 and -68.9 MHz/V, and their noise at 2.5 MHz is 9.2 nV/sqrt(Hz) each and 13.0 nV/sqrt(Hz) between them.

| Term | At 2.5 MHz |
|---|---|
| Leeson | -119.79 dBc/Hz |
| Varactor gates, each its own | -131.96 dBc/Hz |
| Varactor shared level | -152.61 dBc/Hz |
| Pair gates, own and bias together | -134.16 dBc/Hz |
| Common source | -160.57 dBc/Hz |
| Array switch nodes | -147.70 dBc/Hz |
| Frequency-modulation terms together | -129.81 dBc/Hz |
| Total | -119.38 dBc/Hz |

The frequency-modulation terms together stay under -126 dBc/Hz at every corner (-130.13 at tt, -130.28 at slow), and the Leeson term sets the total. At slow the shared level's term is folded into the gates' own, because its noise there is anti-correlated with theirs.

The buffers' gates are not among the terms. Their noise was estimated once, on the design with the 4 um first inverter, from copies of the model bench's offset-noise deck and the report bench's deck at fast. The gate's noise at 2.5 MHz read 15.3 nV/sqrt(Hz). A source in series with each buffer's feedback resistor, stepped from -50 to +50 mV, moved both gates by 33 mV and the tank by 0.83 MHz at code 8 and VTUNE 0.55 V, about 12.6 MHz/V for each gate. That gives about -145 dBc/Hz for each buffer, -142 dBc/Hz for the two, which would move the total at fast by under 0.05 dB. It was not rerun on the present buffer.

### 3.2 Agreement and estimate at each corner

The figures below come from the model bench at the three corners in the same run, on the extracted core. The worst frequency error is over the 16 codes at VTUNE = 0.55 V. The phase noise is that of the worst code and VTUNE at 2.5 MHz, with every term.

| Corner | Worst frequency error | Phase noise, worst point | Figure of merit, worst code | F, code 0 | Loaded Q, code 0 | Amplitude | Core power |
|---|---|---|---|---|---|---|---|
| tt | 0.271% (code 0) | -119.78 dBc/Hz (code 0, 0.50 V) | 187.32 dBc/Hz | 3.79 dB | 5.43 | 0.596 V | 0.188 mW |
| slow | 0.441% (code 0) | -119.93 dBc/Hz (code 0, 0.50 V) | 187.93 dBc/Hz | 4.00 dB | 5.48 | 0.555 V | 0.169 mW |
| fast | 0.109% (code 0) | -119.38 dBc/Hz (code 0, 0.50 V) | 186.50 dBc/Hz | 3.64 dB | 5.31 | 0.633 V | 0.211 mW |

The specification's limits are 1.5% for the frequency error and -118 dBc/Hz for the phase noise at the worst corner, and the stretch goal for the figure of merit is 188 dBc/Hz at tt. The figure of merit misses that goal at tt by 0.7 dB with this noise factor. The noise factor of the pair alone, 1 + gamma with gamma from the same .noise referred to the pair's transconductance, read 2.4 dB at every corner in runs of an earlier version of the bench, which were not kept, which would put the figure of merit near 189 at tt. The model keeps the larger noise factor, which counts every device.

Code 0 is the worst code at every corner, because its tank has the least capacitance for the same loss, and so the lowest Q.

## 4. Record over the rail and temperature

`make model-record` runs the bench at the three corners and at tt across VDDC and temperature, and collects the curves that the datasheet draws. Its table is "skavco model record", generated by `scripts/model_record.py`.
