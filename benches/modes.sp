flagic modes: the step response in each mode, F = 7, Q code 16 (design review R1)
* A 100 mV step at 5 us in band-pass, low-pass, high-pass and notch, 45 us each from the
* filter's own DC point. post: each mode's poles (f0, Q), its gain at DC and at the step's edge
* against the mode table (band-pass 0 and 0, low-pass 1 and 0, high-pass 0 and 1, notch 1 and 1),
* and the patterns at the half clock and at fclk/2, early and late, which must not grow.
.include cells/flagic.spice
.include benches/fixture.inc
.param vstep=0.1
.include benches/filter.inc
.save v(vout) v(vin)
.tran 20n 45u 0 50n
.control
foreach md 0 1 2 3
  alterparam mode = $md
  reset
  run
  write modes_{$md}.raw v(vout) v(vin)
  destroy all
end
.endc
.end
