Design review cases
===================

Cases found by reading the plan of record and the specification, with what the
project did about each. The first review's findings (R1 to R10) and their status
are in the review table, docs/review.md; this page holds the cases of the second
review that held for the plan.

S1. First enable after power-up, while the filtered reference still settles
---------------------------------------------------------------------------

Case. VREF, the reference of the CSA and the shaper, is low-pass filtered in
pt_bias so that its noise stays out of the ENC (it enters with the CSA's noise
gain, about 18). A filter slow enough for that takes hundreds of microseconds to
settle from power-up, while a calibration takes about 40 clock cycles (1 us).
Nothing in the plan stopped EN from rising soon after the supply: the
controller would then trim against a baseline that is still moving, raise
CAL_DONE, and keep a wrong code (and a baseline far from the one VTH was set
for) until the next enable.

Held. Yes, for the plan as written: it had no power-up bench and no pin rule
for the time from supply to EN. In the built design (four pseudo-resistors
of the Rf type and 3 pF) VREF comes within 1 mV of its final value 0.60 ms
(fast) to 1.07 ms (slow) after the supply ramp, a thousand times longer than a
calibration.

Fix. A pin rule: EN may rise only 1.5 ms or more after VDD and IREF are valid
(README, pin table). benches/powerup.sp ramps VDD and IREF from zero at each
corner and prints the time for VREF and for the shaper baseline to come within
1 mV of their final values; the project's rows vref_powerup and
baseline_powerup hold both to 1.5 ms at tt, slow and fast. The plan's
alternative, a per-enable bypass of the filter resistor, was built first and
removed: opening and closing it stepped VREF by a few mV, which the CSA repeats
about 18 times at its output, and gave false hits right after CAL_DONE
(notes/failures.md, Channel). Calibration itself no longer touches VREF: the
discriminator's calibration switches sit on VCAL, the buffer's output ahead of
the filter.

Status: fixed.
