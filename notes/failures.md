# Design failures

Each failure met while designing: symptom, cause, fix.

## Front end (pt_bias, pt_csa, pt_shaper)

- VREF pulled 0.17 V high. Symptom: VREF 0.62 V against 0.45 V at the
  buffer. Cause: the input pairs' gates leak 40-80 pA each (gate-overlap
  tunnelling, more at 85 C) into VREF, and a chain of six Rf-type
  pseudo-resistors (~1 GOhm) could not pass it. Fix: four Rf-type devices in
  parallel (~40 MOhm) and 3 pF; drop ~2 mV at typical.
- Rf at 44 MOhm at fast. Symptom: Rf a third of its design value at ff, 85 C.
  Cause: the diode-connected replica had Vgs = Vds of only 12 mV there, so it
  sat in triode and I = UT/R no longer held. Fix: the replica's drain drives a
  source follower onto VGF, so the replica stays saturated.
- Replica current off by 5x over corners. Symptom: 2.4 to 12 nA for a 5 nA
  design. Cause: the nA chain took its ratios from narrow devices of unlike
  widths. Fix: ratios from identical unit fingers only, in parallel in the
  diodes and in series stacks at the outputs.
- Gain 15 mV/fC. Symptom: the CSA step was Q/(1.3 Cf). Cause: this NMOS has
  gm/gds ~20-30 at Vds 0.2 V, so the folded cascode's output resistance was
  ~130 kOhm and its open-loop gain ~250 against CT/Cf ~27, with R1 loading it.
  Fix: sinks L = 4 um, NMOS cascodes L = 2 um; R2/R1 raised to 3.5 for the
  rest.
- ENC 168 e-. Symptom: the CSA's bias diode and pt_bias's mirrors gave ~55 e-.
  Cause: their noise, x18 in the tail, moves the tail node, and the pair's Cgs
  turns that into charge at IN (IN and VREF see unequal impedances); the sinks'
  bias line (x10) converts likewise through the unequal loads of the two
  cascodes. Fix: low-pass filters on the tail gate and on the sink and cascode
  gate lines.
- Operating point lost at slow; gate current at fast. Symptom: at ss the DC
  solution failed (gmin and source stepping) and the transient OP left the CSA
  unbiased; at ff the sinks drew 85 % too much. Cause: the filters' triode MOS
  resistors with gates on a rail: a PMOS with Vsg ~|Vt| is off at cold ss, and
  an NMOS with Vgs ~1 V tunnels ~12 nA from its gate into the line at 85 C.
  Fix: subthreshold pseudo-resistors whose gate sits one replica Vgs from the
  line (resistance UT/I at every corner, gate tunnelling negligible).
- Shaper loop gain 14 at 1/tau. Symptom: plan asks 30. Cause: the 5T OTA's
  NMOS mirror (gm/gds ~30) held the DC gain near 30. Fix: cascoded NMOS mirror
  and L = 1 um pair: DC gain ~125; the loop gain at 1/tau is now ~18, bounded
  by the GBW that the noise budget allows (still short of the plan's 30).
- Sinks 20 % high. Symptom: 127 uA for 107. Cause: the filter replicas' bias
  currents add to the diodes they hang from. Fix: the diodes' feeds reduced by
  those currents.
- VREF settling slower with a boosted buffer. Symptom: 0.3 us instead of
  0.1 us. Cause: switching a second 60 uA tail on pulled charge from the PMOS
  reference gate, and the reference resistor's node dropped 0.2 V. Fix: no
  boost; static 30 uA buffer and a wider switch (~90 ns to 1 mV at typical).
- No noise data. Symptom: "no data saved for Noise analysis". Cause: a save
  list before .noise. Fix: the noise bench runs .noise before its save.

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
