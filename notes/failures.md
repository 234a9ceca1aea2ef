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

- VGF loop gain 5 at slow. Symptom: the VGF replica loop has a DC gain of
  about 50 at tt and 26 at fast but 5.3 at slow, and the replica draws
  1.25 nA where the chain's ratio gives 1.41 nA. Cause: at 1.08 V and -20 C
  the replica drain rd sits at 1.03 V (VCAL plus the replica's and the
  follower's Vgs, both with body effect), leaving 48 mV across the two-unit
  PMOS source xmc7, which is then out of saturation. Fix: none. The phase
  margin stays above 90 degrees and Rf and Rpz share VGF. A follower four
  times wider raises the slow loop gain to 23 but drops the fast one to 7,
  because the replica then has only 80 mV of Vds at 85 C.
- Planted fault not caught. Symptom: the VCAL buffer's output capacitor xcb
  drawn at a tenth of its size left vcal_phase_margin met (72.1, 74.5 and
  71.1 degrees against 69.9, 71.9 and 68.4). Cause: the margin is set by the
  buffer's NMOS mirror and input stage, and xcb is only part of the
  capacitance on VCAL, so a smaller xcb moves the crossover to where the phase
  recovers. Fix: the fault is a mirror ratio slip instead (xmb4 six times its
  diode), which gives 55.6, 57.3 and 54.9 degrees.
- Phase margin of 400 degrees. Symptom: a loop-bench variant with the output
  capacitor wired to the buffer's non-inverting input printed pm_deg near 400
  and met the row. Cause: the unwrapped phase cph(t) climbed above zero at
  crossover. Fix: both loop benches fold the crossover phase into (-360, 0]
  before adding 180 degrees.

## Discriminator (pt_disc)

- PMOS far weaker than its width. Symptom: a 40 um single-finger PMOS drew
  9.5 uA where 8 fingers of 5 um drew 69 uA at the same bias. Cause: single
  fingers wider than ~10 um lie outside what the model fits. Fix: every
  wide device in 2-5 um fingers (ng).
- Input switches leaking into VREF. Symptom: in an operating point at fast,
  a transmission gate's PMOS pushed ~30 pA into a 0.45 V node. Cause: its
  drain junction sits in the VDD well and leaks at 85 C; VREF is filtered in
  pt_bias through tens of MOhm. Fix: NMOS-only input switches (<1 pA each);
  an NMOS cuts off above ~0.6 V, only on pulse tops far above any threshold.
- Wrong 1 mV decisions at slow. Symptom: after a 20 mV cycle of the opposite
  sign, DOUT kept the old decision for one cycle. Cause: 1 um NMOS input
  switches at Vgs 0.6 V (Vt 0.57 V with body effect at ss, -20 C) were
  ~35 kOhm; with ~100 fF of pair gate the preamp inputs settled with a 3.7 ns
  time constant and the latch's kick on the VTH side did not recover in the
  12.5 ns half-cycle. Fix: 4 um switches (~6.6 kOhm at slow).
- Kickback 0.66 fC at INP. Symptom: 6.4 mV peaks through the 2 kOhm source at
  each CK rise. Cause: the latch tail's step couples through the latch input
  pair's Cgs (4 um x 0.25 um) into the preamp outputs (~70 mV) and through the
  preamp's Cgd to its inputs. Fix: 2 um x 0.13 um latch inputs: 0.27 fC
  (0.3 mV on 1 pF), ~30 mV at the preamp outputs; the slow decision went from
  1.6 to 1.9 ns.
- Mid-scale step error of the trim DAC. Symptom: trip points of -1.04,
  +1.48 and +3.30 mV at codes 15, 16 and 17 (steps 2.52 and 1.82 mV), while a
  DC sweep of the preamplifier outputs gave even 2.03 mV steps. Cause: cells
  of different device sizes (multi-finger sources, switches of two widths) put
  capacitance on OUTP and OUTN that is not proportional to their current, and
  the latch's kickback at each decision turned that imbalance into a
  code-dependent offset that jumps at the MSB. Fix: every cell built from one
  repeated unit with its own pair of switches.
- Trim step spread of 0.87 to 1.16 over corners. Symptom: 1.56 mV at ss with
  low-resistance passives (range 23.7 mV) and 2.56 mV at ff with high ones.
  Cause: the replica's input voltage came from a PMOS copy of IB_PRE (pt_bias's
  copies move by 4 % over the supply range, the PMOS copy by more) and the
  difference current passed an NMOS mirror whose output sat 0.2 to 0.4 V above
  its diode. Fix: the reference voltage is IREF x R across an rppd in the
  reference current's own path (no copy), the replica is a full copy of the
  preamplifier pair, and the difference mirror is 10 um long with a cascode.
  The step now follows the rppd within a few percent.
- Mid-scale step error left with identical units. Symptom: the step from
  code 15 to 16 was 0.2 mV (tt) to 0.35 mV (fast, ff with wcs passives) wider
  than the others. Cause: each bit's switches shared one gate line and one
  driver, so the kickback coupled into the gate lines with a time constant that
  grew with the cell's size, not in proportion to its current. Fix: each unit
  carries its own two switch drivers; the steps between codes 14 and 18 agree
  within 0.05 mV.
- Decision memory of the latch. Symptom: with a constant input 0.15 mV below
  the trip point, DOUT alternated 0, 1, 0, 1, and trim bisections moved by
  0.1 to 0.2 mV between runs. Cause: the NOR set-reset latch loaded S and R
  with gate capacitances that depend on its stored state, so each decision
  biased the next one the other way by about 1.5 mV at the latch input. Fix: S
  and R drive two equal inverters, always in the same state during the
  decision, and a NAND set-reset latch after them.
- Trim search stuck at one probe. Symptom: the bisection repeated one level.
  Cause: control vectors belong to a plot, and after `reset` every net is saved
  again, so `let lo = ...` wrote into the transient's vector of the net "lo",
  not the loop variable. Fix: loop variables in the const plot with names no
  net has, and the save list given again after each reset.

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

- Baseline jumps and a false hit right after CAL_DONE. Symptom: in the first
  whole-channel run the shaper output moved by 20 to 60 mV at each enable, and
  HIT rose 25 ns after CAL_DONE with no charge. Cause: VREF, the CSA's
  reference, stepped by -2.3 mV when the per-enable filter bypass (VREF_FAST)
  opened, by -1.7 mV when CAL fell (the discriminator's input switches sat on
  VREF) and by the gate-leakage drop across the filter (~4.7 mV) whenever the
  bypass closed; the CSA repeats a VREF step with its noise gain, 1 + CT/Cf ~
  18 here, so each mV looked like ~0.9 fC. Fix: nothing switches on VREF any
  more. The discriminator's calibration switches sit on VCAL, the buffer output
  ahead of the filter; the per-enable bypass and the controller's VREF_FAST
  output are gone, and power-up is met by a least time from supply to EN
  (benches/powerup.sp).
- Threshold set below the baseline. Symptom: the channel bench's 1 fC peak
  came out 1.9 mV below its baseline. Cause: the same VREF steps at the first
  clock edge (the controller's outputs leave their unknown start state) threw
  the front end off while the baseline was being measured. Fix: as above; the
  bench now measures the baseline on a settled channel.
- CSA tail off for milliseconds after a supply ramp at slow. Symptom: in the
  power-up bench at slow the shaper output sat at 0.05 to 0.2 V for 3 ms.
  Cause: a self-biased loop in the bias filters of pt_csa and pt_shaper: the
  pseudo-resistor that pulls the tail gate line down took its replica current
  from a node that needs the tail on; the filter capacitor, tied to VDD, holds
  the tail gate at VDD through the ramp. Fix: the replica's sink takes its gate
  from a diode fed from IB alone.
- Frame schedule garbled. Symptom: meas.frames refused the schedule (an
  expected value of 2). Cause: ngspice's vector(8) is 0..7, not zeros. Fix:
  0*vector(8).
- A settle-hit figure that counted real charge. Symptom: one hit between the
  second CAL_DONE and the first frame. Cause: it was the tail of the bench's own
  10 fC pulse, which arrives during that calibration and is still ~27 mV above
  the baseline at CAL_DONE: a real charge reported late, not a false hit. Fix:
  the figure was withdrawn; hits after the quiet calibration, where no charge
  comes, are counted by early_hits.
