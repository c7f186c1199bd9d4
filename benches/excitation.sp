* ============================================================================
* excitation.sp           start-up kick and tank noise from the tank itself
* ============================================================================
* Included by the start-up benches ahead of their own control block. It reads
* the tank at the deck's first operating point, which must be power-down at
* full supply, and leaves kick_value, step_value and sigma_value for the
* transient's IKICK and TRRANDOM source. The deck holds IKICK across the tank
* with ac 1.
.control
* tank impedance in power-down
ac lin 401 1.6e9 3.2e9
let zdiff = v(xdut.tankp) - v(xdut.tankn)
let zreal = real(zdiff)
let zimag = imag(zdiff)
let bdiff = imag(1 / zdiff)
meas ac tank_f_hz when zimag=0 cross=1
meas ac tank_r_ohm find zreal at=tank_f_hz
let f_low  = tank_f_hz - 20e6
let f_high = tank_f_hz + 20e6
meas ac tank_b_low_s  find bdiff at=$&f_low
meas ac tank_b_high_s find bdiff at=$&f_high

* A parallel LC has dB/dw = 2 C at resonance.
let ctank    = (tank_b_high_s - tank_b_low_s) / (2 * pi * (f_high - f_low)) / 2
let kick     = 1e-3 * ctank / 10e-12
let ctank_ff = ctank * 1e15
let kick_ua  = kick * 1e6
echo "tank_c_ff = $&ctank_ff"
echo "kick_ua = $&kick_ua"
set kick_value   = "$&kick_ua"
set rtank_value  = "$&tank_r_ohm"
set f_low_value  = "$&f_low"
set f_high_value = "$&f_high"

* noise current density at resonance
* Each held value is a breakpoint that cuts the time step, so values are
* held for 80 ps. The held spectrum falls as sinc^2 of the carrier frequency
* times the hold, 10% at 2.2 GHz, which the deviation makes up at the
* carrier.
let step = 80e-12
set step_value = "$&step"
noise v(xdut.tankp, xdut.tankn) ikick lin 3 $f_low_value $f_high_value
setplot noise1
let density = onoise_spectrum[1] ^ 2 / $rtank_value ^ 2
let hold_phase = pi * ($f_low_value + $f_high_value) / 2 * $step_value
let sigma   = sqrt(density / (2 * $step_value)) * hold_phase / sin(hold_phase)
let noise_pa_rthz  = sqrt(density) * 1e12
let noise_sigma_ua = sigma * 1e6
echo "noise_pa_rthz = $&noise_pa_rthz"
echo "noise_sigma_ua = $&noise_sigma_ua"
set sigma_value = "$&noise_sigma_ua"
.endc
