# Design failures

Each failure met while designing: symptom, cause, fix.

## Front end (pt_bias, pt_csa, pt_shaper)

## Discriminator (pt_disc)

## Controller and measurement (rtl/, meas/)

- Reset check failed on known outputs. Symptom: the controller bench reported
  an unknown output after reset while every output printed 0 or 1. Cause:
  Icarus 13 evaluates `!$isunknown(...)` wrongly when it is passed straight
  as a task argument. Fix: the check uses the XOR reduction, `(^{...}) !== 1'bx`.
- False hits in the controller bench's frames. Symptom: empty frames held
  hits after a calibration run with decision noise. Cause: the bench's every-
  third-decision inversion (meant for the majority vote) stayed on into the
  frames. Fix: the frames part turns it off.
- Figures lost digits. Symptom: an offset of 7.265625 mV printed as 7.26562.
  Cause: figures printed with 6 significant digits. Fix: 9 significant digits.

## Channel (pt_afe, pt_channel, channel benches)
