# skavco frequency and phase-noise model

The model in `skavco/model.py` gives the oscillation frequency of every code against VTUNE and VDDC, a Leeson estimate of the phase noise and the figure of merit on core power. Its parameters come from block simulations of the extracted core at the corner being judged, which the command bench `model` (`benches/model.py`) runs through the sign-off's header and netlist. The same bench compares the model's frequency with 16 transients of the analog top, one for each code at VTUNE = 0.55 V.

ngspice has no periodic noise analysis, and its devices are silent in transient. The phase noise is therefore an estimate from .noise at frozen operating points of the pair, not from a periodic noise analysis, and the bench says so in its output.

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

The worst code is the one with the highest estimate at 2.5 MHz, and the figure of merit is read at its own worst code.

## 2. Block simulations

Each run of the bench simulates the blocks below at its corner, in the order given, and fails on any ngspice error or unread line.

| Deck | Circuit | Analysis | Parameters |
|---|---|---|---|
| `benches/model/tank.sp` | analog top (extracted core, coil, buffers) with its divider loads, at the DC point with PD low | .ac at 2.44 GHz, differential at codes 0, 1, 2, 4, 8 and over VTUNE at code 8, common-mode at 4.88 GHz | C0, dC_k, conductance steps, Cvar(VTUNE), r, common-mode capacitance |
| `benches/model/tran.sp` | analog top with its divider loads, code 8, VTUNE 0.55 V | 120 ns transient from near steady state, last 15 ns read, core current and swing within 0.5% between its halves | harmonic amplitudes, A, core power, the pair's zero-crossing point |
| `benches/model/noise.sp` | as tank.sp, at the DC point and at the zero-crossing point | .noise at 2.44 GHz | noise current across the port |
| `benches/model/check.sp` | analog top with its divider loads, every code, VTUNE 0.55 V | 26 ns transients from near steady state, last 9.9 ns read | the transistors' frequency |

## 3. Agreement and estimates at the corners

The figures below come from `signoff sim signoff/skavco.toml model --corner tt,slow,fast`, run by `make model-record`, on the extracted core. The worst frequency error is over the 16 codes at VTUNE = 0.55 V. The model reads low at code 0 and its error shrinks code by code to under 0.05% at code 15 at every corner. The phase noise is the worst code's at 2.5 MHz.

| Corner | Worst frequency error | Phase noise, worst code | Figure of merit, worst code | F, worst code | Loaded Q, worst code | Amplitude | Core power |
|---|---|---|---|---|---|---|---|
| tt | 0.32% (code 0) | -119.9 dBc/Hz (code 0) | 187.4 dBc/Hz | 4.0 dB | 5.34 | 0.603 V | 0.193 mW |
| slow | 0.50% (code 0) | -120.2 dBc/Hz (code 0) | 188.2 dBc/Hz | 4.1 dB | 5.41 | 0.561 V | 0.172 mW |
| fast | 0.24% (code 0) | -119.6 dBc/Hz (code 0) | 186.7 dBc/Hz | 3.9 dB | 5.32 | 0.643 V | 0.215 mW |

The specification's limits are 1.5% for the frequency error and -118 dBc/Hz for the phase noise at the worst corner, and the stretch goal for the figure of merit is 188 dBc/Hz at tt. The figure of merit misses that goal at tt by 0.6 dB with this noise factor. The noise factor of the pair alone, 1 + gamma with gamma from the same .noise referred to the pair's transconductance, read 2.4 dB at every corner in runs of an earlier version of the bench, which were not kept, which would put the estimate near -121.5 dBc/Hz and the figure of merit near 189 at tt. The model keeps the larger noise factor, which counts every device.

Code 0 is the worst code at every corner, because its tank has the least capacitance for the same loss, and so the lowest Q.

## 4. Record over the rail and temperature

`make model-record` runs the bench at the three corners and at tt across VDDC and temperature, and collects the curves that the datasheet draws. Its table is "skavco model record", generated by `scripts/model_record.py`.
