flagic noise: output noise 100 Hz to 50 kHz, band-pass, F = 7, Q code 16: an ESTIMATE
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise with the clock held high: each held FBR carries a bench resistor of its
* equivalent resistance 1/(4 fclk C_R) (runit = 1/(4 fclk C_Ru), C_Ru = 2u = 99.3 fF), whose
* thermal noise stands for the FBR's sampled kT/C noise in the band, beside the op-amps', the
* switches' and the bias's own .noise sources. The held FBR capacitors stay in, a 3 % change of
* the response at 20 kHz. The clock's sampling folds the noise above fclk/2 (the op-amps'
* wideband noise, up to their closed-loop bandwidth) into 0 to fclk/2, its power spread evenly
* over it as white noise's is, so the band takes its share 50 kHz / (fclk/2). Prints
* vn_band_uvrms (100 Hz to 50 kHz), vn_fold_uvrms (the folded share of fclk/2 to 200 MHz) and
* vn_uvrms_estimate, their root sum of squares.
.include cells/flagic.spice
.include benches/fixture.inc
.param clkhold=1 vin_ac=1 runit={1/(4*fclk*99.3f)}
.include benches/held.inc
.control
op
noise v(vout) vtone dec 20 100 50k
setplot noise2
let vn = 1e6*onoise_total
echo "vn_band_uvrms = $&vn"
noise v(vout) vtone dec 20 500k 200meg
setplot noise4
let vf = 1e6*onoise_total*sqrt(50k/500k)
echo "vn_fold_uvrms = $&vf"
let vt = sqrt(1e12*noise2.onoise_total*noise2.onoise_total + vf*vf)
echo "vn_uvrms_estimate = $&vt"
.endc
.end
