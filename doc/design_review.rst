flagic: cases of the second review of the plan
==============================================

The cases of the second review (read from the plan, nothing simulated) that held for the plan,
each in brief with the run that now shows it. The project's whole review table, with the first
review's findings R1 to R9, is docs/review.md.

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
rows hold alt_hc_mv to 0.5 mV in typical (tt) and in each mode at every corner (modes). No
capacitor was added at n3: its stray capacitance (the op-amp A2's input, about 0.25 pF, the
switches of FBR2 and FBR4 and the wire) already holds the pattern well under the limit, as the
measured figures in docs/review.md show.
