flagic noise: output noise 100 Hz to 50 kHz, band-pass, F = 7, Q code 16: an ESTIMATE
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise with the clock held high: each held FBR carries a bench resistor of its
* equivalent resistance 1/(4 fclk C_R) (runit = 1/(4 fclk C_Ru), C_Ru = 2u = 99.3 fF), whose
* thermal noise stands for the FBR's sampled kT/C noise in the band, beside the op-amps', the
* switches' and the bias's own .noise sources. The held FBR capacitors stay in, a 3 % change of
* the response at 20 kHz. Prints vn_uvrms_estimate and the estimate's gain at f0.
.include cells/flagic.spice
.include benches/fixture.inc
.param clkhold=1 vin_ac=1 runit={1/(4*fclk*99.3f)}
.include benches/held.inc
.control
op
noise v(vout) vtone dec 20 100 50k
setplot noise2
let vn = 1e6*onoise_total
echo "vn_uvrms_estimate = $&vn"
.endc
.end
