flagic: cases of the second review of the plan
==============================================

The cases of the second review (read from the plan, nothing simulated) that held for the plan,
each in brief with the run that now shows it. The project's whole review table, with the first
review's findings R1 to R9, is doc/design_review.rst.

Case 1: the half-clock pattern at n3, looked for at the wrong frequency
----------------------------------------------------------------------

Held. n3 meets only FBR2 and FBR4, and an FBR passes no charge for a voltage that reverses every
half clock, so such a pattern at V2 = n3 = n4 = n5 (with V1 = (1 + Cx/C) V2) is damped only by
the stray capacitance at n3, and any difference between the two phases' injected charge keeps it
going. It repeats every clock, so it sits at fclk (1 MHz), and the plan's benches looked at fclk/2
on once-a-clock samples, where it reads as DC.

What was done: benches/post.py samples VOUT at the end of every half clock and filters the
sequence with (-1 4 -6 4 -1)/16, which passes the pattern with gain 1 and a 20 kHz signal with a
gain of about 2e-6 (alt_hc_mv); the fclk/2 pattern is still printed (alt_c2_mv). The project's
rows hold alt_hc_mv to 0.5 mV in typical (tt) and in each mode at every corner (modes).

Measured (schematic, the first whole run of .ci/run): 0.096 mV at tt in band-pass (0.14 to
0.66 mV over five mismatch samples), 0.068 mV in notch, but 0.96 mV in low-pass and 1.05 mV in high-pass, over
the limit. So the case is fixed in the benches and still open in the circuit for low-pass and
high-pass: the rows stand in signoff/pending. The next attempt is the review's suggestion, a
small fixed capacitor from n3 to VCM with its effect on Q taken into Cx0.
