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
- Decision on the drawn core. Symptom: at slow, on the first extracted core,
  every 1 mV decision after a 20 mV one repeated the previous result. Cause:
  the preamplifier outputs (about 30 kOhm, 70 fF on the schematic) settle with
  a 2.1 ns time constant, and the drawn wiring added 40 to 50 fF on each
  output. A preamplifier at twice the current (2.9 ns at slow on the
  schematic, because its larger pair slowed the inputs) and smaller loads
  (2.4 ns, a larger kick on a lighter node) did not help. Fix: bleed sinks of
  8 uA in place of 9, so the loads carry more of the pair current: gain 4.3,
  2.20 ns on the schematic, 2.33 ns with 40 fF added on each output, and a
  wiring budget for the layout.
- Simulation time tripled. Symptom: an offset run took 335 s against 143 s
  for the previous discriminator. Cause: one switch pair and two drivers a
  unit made about 300 devices of pt_disc, and the d_cosim bridges lowered
  ngspice's trtol to 1 for the whole circuit. Fix: cells of unit fingers with
  drivers scaled per bit (the DNL stays below 0.05 step), trtol kept at 7 in
  the benches with d_cosim (the same trip points, 1.5 times faster), and the
  extracted netlist simulated with its parallel fingers merged.
- Runs voided at IREF. Symptom: on the drawn core, 2 of the 60 offset runs
  (slow, two mismatch draws) and then the trim run at tt stopped with
  "timestep too small, trouble with node iref", so their rows gave no figure.
  Cause: numerical. IREF is fed by the bench's ideal current source, and its
  only DC path is the trim reference rppd (an OSDI model) into the NMOS
  diode. 0.01 fF on every node let the offset draws through but not the trim
  run; trtol of 1 or 7 made no difference. Fix: 1 TOhm and 0.01 fF on every
  node (`rshunt=1e12 cshunt=1e-17` in the simulator options of every
  configuration), which draws at most 1 pA from a node and passed the failing
  runs. Pulse and noise at slow and fast, run with and without them, differ
  by 0.2 % or less in gain, peaking time and ENC and by 0.13 mV in baseline.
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

## Discriminator, revision B (pt_disc)

- Memory and VTH kick of revision A traced. Symptom: on the drawn core at
  slow, memory -1.43 mV and a residue of 0.60 mV on VTH before the decision
  after a 20 mV one (memory bench); the charge a cycle on VTH was 1.56 fC,
  but only 0.05 fC of it in the 2.3 ns after a CK rise. Cause: not the
  latch's kick. The 40 mV INP step at the CK fall moves the pair's common
  source by about half, and TAIL couples into the VTH-side gate through its
  Cgs (10 um2 of gate); VTH (10 kOhm, 1 pF) keeps that for the next decision.
  The residue scaled with the gate area (0.55 mV at 10 um2, 0.19 at 4, 0.10
  at 2, schematic, slow). Fix: a 6 um x 0.15 um pair (0.9 um2, W/L 40 as
  before).
- Small pair, slow latch. Symptom: with the small pair and revision A's
  diode loads the 1 mV decision at slow took 1.9 ns (schematic). Cause: the
  diode loads set the outputs at a Vgs (0.46 V at slow), where the latch's
  PMOS inputs are weakly on, and a 4u x 0.3u pair put the tail in triode.
  Fix: rppd loads (36 kOhm a side, gain 4.2 to 5.3) at about 0.35 V, latch
  input, cross pairs and tail doubled: 1.25 ns.
- Trim steps at half size with resistor loads. Symptom: trip points 1.0 mV
  apart per code at fast (2.2 mV in a DC sweep of the outputs), and odd codes
  unlike even ones. Cause: the latch kicks OUTP and OUTN by about 100 mV
  common mode at every CK rise; with the DAC cells on those nodes, the
  switched cells' capacitance (code dependent) turned it into a differential
  error during the decision. Smaller DAC switches made it worse (0.7 mV).
  Fix: each load split in two 18 kOhm halves with the DAC on the middle node
  (MP, MN): trip steps equal the DC steps within 3 %, and a unit is twice
  revision A's (xref 8 units).
- Output common mode of the split load. Symptom: with the DAC on the middle
  nodes the decision at slow went from 1.24 to 1.49 ns. Cause: the DAC's
  7 uA a side raised the outputs to about 0.44 V. Fix: 6 uA bleed sinks on
  the middle nodes (xbln, xblp from xmbr): 0.31 V and 1.20 ns (schematic).
- Trim range at ss with bcs passives. Symptom: 24.4 mV (limit 25) with a
  1.62 mV step. Cause: the step follows IREF x xrdv (rppd, 10 % low at bcs),
  and the pair's gm moves with the output level. Fix: xnum 1.08 times xnu:
  26 mV at ss_bcs, step 2.3 mV at slow.
- Trim curve bowed at slow. Symptom: steps from 2.2 mV at code 0 to 2.8 mV
  at code 31 (schematic, slow; INL 1.0 step, largest step error 0.18 step);
  tt, fast and ss with bcs passives flat. Cause: the high codes trip at INP
  up to 37 mV above VTH, which lifts the common source, and at 1.08 V with
  VTH at 0.49 V (wcs) the tail keeps 70 mV: it leaves saturation. An ideal
  tail gave flat steps (0.06 step). A tail three times wider gave 0.165 step,
  a pair of W/L 53 to 67 no better; the short pair needs 40 mV more Vsg than
  one of L 0.3 to 0.5 um, whose gate area would bring back the kick. Fix:
  none yet; the largest step error stays below the 0.2 step of its row on
  the schematic.

- Trimmed offset beyond 2 mV at tt. Symptom: over 20 draws at tt every
  trimmed offset was negative (-2.27 to -0.08 mV), four beyond the limit, and
  one draw kept code 16 where 17 was right. Cause: the calibration sees both
  preamplifier inputs on VCAL, the counting trip point sees INP through
  2 kOhm and VTH on 1 pF. The latch's common-mode kick reaches GP and GN
  through the pair's Cgd during the decision, and the unequal source
  impedances made it a -1.13 mV offset at tt (nominal code-16 trip +0.02 mV
  against +1.15 mV with equal sources), half a step against the
  calibration. Fix: a 100 fF cap_cmim from each of GP and GN to VSS (trip
  +1.07 mV, 20-draw worst 1.33 mV at tt). With 100 fF behind the 2 um input
  switch, INP's side settled slowly at slow (the switch near cut-off at
  0.5 V) and the memory grew to -0.18 mV; 4 um switches cost 0.12 mV of kick
  residue at fast instead. With 60 fF (6.3 um square) the memory at slow was
  -0.12 mV on the schematic but -0.23 mV on the drawn core (limit 0.2; -0.15
  without the capacitors, -0.18 with 30 fF, -0.21 with 45 fF). Fix: 30 fF
  (4.5 um square), 0.3 mV of the offset left at tt on the schematic.

- Offset draw voided under trap on revision B. Symptom: draw 8 at tt stopped
  at a CK rise (2.385 us) with "timestep too small", cause unrecorded. Cause:
  numerical, at a latch decision, as before; the new core meets it at other
  draws. Gear, a 0.25 ns step limit and trap at reltol 5e-5 each ran the draw
  through. Fix: the offset bench integrates trapezoidally at reltol 5e-5.

## Layout (layout/pt_disc.py)

- Contacts of the bit inverters too close (Cnt.b). Symptom: 6 Cnt.b errors,
  one in each DAC bit inverter. Cause: the PMOS and NMOS gate bars face each
  other across a 0.92 um gap and each carried a contact, 0.10 um apart. Fix:
  only the PMOS bar has a contact. The NMOS gate reaches it by a plain poly
  bar, and both pads share one Metal1 pad.
- Gate stubs of the input pair rows meet (M1.b). Symptom: 14 M1.b errors in
  the gate region of both pair blocks. Cause: A in one row sits over B in the
  other. Both rows had their contact at the gate's centre, so a stub down to
  GN and a stub up to GP lay on the same x, 0.16 um apart at their via pads.
  Fix: contacts at the left end of the gate in the lower row and at the right
  end in the upper row. The stubs are now 0.5 um apart.
- One-pin track under the Metal2 minimum area (M2.d). Symptom: one M2.d error
  at the clock inverter's CKB track. Cause: a track with one strip and its
  lane on the same x is only 0.29 um long (0.064 um2 against 0.144 um2). Fix:
  every track grows to at least 0.7 um. The grown CKB track then came within
  0.19 um of the QD track (M2.b), so CKB moved to the second track level above
  the NMOS row.
- Label pin wider than its line (Pin.e). Symptom: two Pin.e errors at the CK
  label. Cause: the 0.2 um pin box stuck out of the 0.16 um Metal1 line. Fix:
  pin boxes are 0.16 um square.
- NB stub next to a switch stub (M1.b). Symptom: one M1.b error between xnb
  and the input switches. Cause: xnb's stub up to the NB trunk and xsc's stub
  down to the CAL trunk ended on nearly the same x, their via pads 0.16 um
  apart diagonally. Fix: xnb reaches the NB trunk from its last contact, far
  from the switches.
- LVS: two NMOS and two PMOS short in the layout. Symptom: 98 NMOS and 60 PMOS
  in the layout against 100 and 62; VDD and VSS short of two bodies each.
  Cause: the latch was drawn from the NOR set-reset version of
  pt_disc_latch.spice. The file had since become a NAND set-reset latch with
  inverters on S and R. Fix: the latch is drawn from a table of its S half
  (size, place, strip nets, gate), mirrored for the R half, so a change in the
  file is a change in the table.
- Driver supply strips under the Metal1 minimum area (M1.d). Symptom: 32 M1.d
  errors, one at each switch driver's NMOS. Cause: the middle strip of the
  two-finger driver NMOS (0.3 um fingers) is boxed in by the SB and ST lines,
  so only a via pad sits on it: 0.06 um2. Fix: a 0.26 x 0.40 um Metal1 pad
  over the strip, within the 0.18 um space left to the SB and ST lines.
- Off-grid SB and ST vias; a via without Metal2 (OffGrid, M2.c1). Symptom: 256
  off-grid Metal1 and Via1 shapes and 12 M2.c1 errors in the switch row.
  Cause: the vias sat at the centre of a join whose ends are on the 5 nm grid
  but whose centre is not. Units alone in their bit (bit 0, half-step) had the
  via but no track. Fix: vias at fixed grid offsets from the unit's side, and
  none where the bit has one unit.
- Decision on the extracted core: each 1 mV decision repeats the one before.
  Symptom: at slow, the decision bench on the first extracted core printed no
  figure. DOUT followed only the 20 mV decisions; every 1 mV decision gave the
  previous result (t_up1 26.8 ns, one cycle late). The schematic gives 1.94
  ns. Cause: the preamplifier's outputs settle too slowly. After a 20 mV
  decision OUTP - OUTN must swing about 90 mV back within the half cycle (12.5
  ns). The schematic settles with a time constant of 2.1 ns; the first layout
  had 92 fF on each output, 55 fF of it between OUTP and OUTN (adjacent trunks
  in two switch banks and in both sink rows), and settled with 6.7 ns.
  Capacitors added to the schematic bench show the budget: 12 fF to ground and
  4 fF between the outputs pass (2.01 ns), as does 20 fF with none between
  (2.01 ns); 27 fF and 10 fF fail, as does 36 fF and 15 fF. Fix in the layout:
  OUTP and OUTN tracks 0.9 um apart with VSS between them in the switch row,
  one central switch row (the per-bit DAC cell allows it) in place of two
  banks spanning the array, trunks cut to their pins. The outputs now carry 41
  fF (OUTP) and 51 fF (OUTN), 9 fF between them, which is still above the
  budget. Second fix, in the layout again: each DAC source unit sits under
  its own switch unit, so the bits' C nets are short stubs and the output
  tracks pass one row only; the merged extracted netlist then gives 29 fF on
  OUTP and 32 fF on OUTN, 5.5 fF of it between them.
  The decision at slow is then 2.94 ns on the extracted core against 3 ns
  (2.20 ns on the schematic): met, with 0.06 ns of margin. A faster
  preamplifier output pole is the next step if the drawn core moves again.
- The DAC schematic changed twice while it was drawn. Symptom: LVS mismatches
  of 58, then 104, NMOS and PMOS. Cause: pt_disc_dac.spice went from shared
  bit inverters to a driver pair in every unit, then to one cell per bit
  (common C, SB and ST nets, n fingers). Fix: each unit keeps one switch pair
  and one driver, grouped by bit in one row, with the bit's C, SB and ST nets
  joined on tracks. LVS merges the parallel fingers into the cell file's
  devices.

- Revision B: the kit's ntap1 cell brings nBuLay. Symptom: 1.5 to 3.2 um
  spacing errors against other wells and ties in the compact floorplan.
  Cause: ntap1 draws nBuLay, whose rules keep other wells away. Fix: the
  NWell ties are drawn in the script, without nBuLay.
- Revision B: X2 shorted to VDD. Symptom: DRC clean, LVS showed X2 and VDD
  as one net. Cause: two Metal3 lanes of the two nets overlapped and merged.
  Fix: the X2 lane moved.
- Revision B: dummy load strips extracted as resistors. Symptom: LVS failed
  on a resistor with one end floating. Cause: Magic extracts the grounded
  dummy rppd strips as rppd. Fix: both ends of each dummy tied to VSS.
- Revision B: PMOS mirror contact strip across its source strips. Symptom:
  found on the plot, not by DRC. Cause: the gate contact strip of the mirror
  row crossed its VDD source strips. Fix: a single gate contact.
- Revision B: a failing layout script looked like a good build. Symptom:
  `klayout -r` exited 0 after the script raised SystemExit with a message.
  Cause: KLayout treats SystemExit as a normal end. Fix: the script raises
  ordinary exceptions, which make klayout exit non-zero.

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
- A pulse in progress at CAL_DONE counted as a hit. Symptom: with a 10 fC
  pulse about 400 ns before the second CAL_DONE, the shaper output is still
  about 190 mV above the baseline when CAL_DONE rises, and HIT would rise one
  cycle later for a charge that arrived while calibration ran. Cause: HIT was
  gated by CAL_DONE alone. Fix: an arm flag, set by the first decision below
  threshold after CAL_DONE, gates HIT; the channel bench keeps the pulse and
  holds settle_hits to 0, and its frames start at 8.5 us, after the tail.

## Matrix mode (MODE, VBL)

- Mode 0 of the spread bench never calibrated. Symptom: after mode 1, the
  second transient of the same run (mode 0, after `reset`) kept TRIM at 0 and
  found no flip point; ngspice warned "mismatched XSPICE/co-simulator input
  counts: 3/0" for the controller. Cause: `reset` does not rebuild the d_cosim
  instance, so the controller no longer ran. Fix: one mode a run, MODE from the
  deck parameter `mode`; the mode-0 rows read the same draws through
  `at = {mode = 0}` (same seeds).
- Spread bench twice as slow as the channel bench per microsecond. Symptom: a
  mode took 2.5 minutes for 1.6 us. Cause: `tran 0.5n` caps the time step at
  0.5 ns through the quiet stretches. Fix: `tran 1n`, as the channel bench; the
  flip points of two draws came out the same to 0.1 mV.
- Mode-1 residual spread above 0.7 mV at slow (attempt 1). Symptom: over the
  draws of the spread bench that ran, sigma 0.738 mV at slow (18 draws;
  0.658 at tt, 0.591 at fast), every draw within 1.25 mV. Cause: the trim's
  quantisation at slow alone is 0.66 mV rms (a 2.28 mV step over the root of
  12), and the step error of the extracted DAC and the discriminator's memory
  (R19, R21) add about 0.33 mV rms. Probing the flip point after a decision of
  0 and after one of 1 moved it by 0.1 to 0.6 mV on three draws, so the
  bisection's own history is not the cause.
- Smaller trim step for the mode-1 spread (attempt 2). Symptom: with the DAC
  reference rppd xrdv in pt_bias shortened from 13.3 to 12.1 um (a step 9 %
  smaller), the trim ranges held (28.5 mV at fast, 25.9 at ss with bcs
  passives) but trim_dnl rose to 0.209 step at slow and 0.237 at ss with bcs
  passives (limit 0.2). Cause: the step error at mid-scale is about 0.3 to
  0.4 mV whatever the step, so a smaller step makes it a larger fraction.
  Fix: none; xrdv is back at 13.3 um.
- Kick at the calibration inputs (attempt 3). Symptom: at slow the mode-1
  residuals of draws with the same code spread over 2.4 mV, more than a step.
  Cause looked for: the latch's kick on the live inputs of a mode-1
  calibration (SHP, and VBL through 10 kOhm). Tried on the four worst draws at
  slow: VBL through 1 kOhm, and 0.5 pF more on SHP. The residuals moved by at
  most 0.3 mV, in both directions, so neither is a fix. With the bench's final
  probes (two cycles, 0.5 ns time step) the sigma at slow is 0.78 mV over 20
  draws (0.65 at tt, 0.58 at fast); the row stays pending with that figure.
- Spread bench runs voided at slow. Symptom: 2 of the 20 mode-1 draws at slow
  stopped with "Timestep too small ... trouble with node iref" during the
  flip-point probes, at a latch decision. Cause: not found. ngspice's own
  trtol of 1 beside the d_cosim bridges let those two draws through but
  stopped another one at slow the same way, near the end of its calibration.
  Fix: the time step held to 0.5 ns (`tran 0.5n`, as the offset bench), with
  trtol 7; the three draws ran through, at the same CPU time as before.
- Runs voided at a latch decision on the drawn core with the matrix-mode
  switches. Symptom: in `make spread-record` one run of 120 (slow, mode 0,
  draw 9) stopped at 136 ns, and in the whole sign-off run one offset draw at
  slow (draw 16) and the model bench's trim curve at slow stopped, each 1.5 to
  4 ns after a CK rise, with "timestep too small". Cause: numerical, at the
  latch's regeneration under gear integration; the drawn core with its new
  switches and gates changed which draws meet it. 100 Newton iterations a time
  point (itl4) did not help. Trapezoidal integration let each stopped run
  tried through, but under it the spread bench stopped at another draw (tt,
  mode 0, draw 6, at 161 ns), so neither method is free of it. Fix: the offset
  and trim_curve benches (whose deck the model bench runs) integrate
  trapezoidally, and the spread bench keeps gear, the method under which
  every run of each of them in the sign-off ran through. The cause is not
  found, and about one run in a hundred at a latch decision may still stop;
  the spread record lists such runs. The sign-off options without cshunt
  passed the stopped runs too, but cshunt is what let the offset draws
  through earlier, so it stays. A near-tie calibration can end one code apart
  under the two methods (draw 2 at slow, spread: code 15 with gear, 16 with
  trap).
- Spread rows judged at tt alone. Symptom: a whole sign-off run printed the
  mode-1 spread rows at tt only, and signoff asked for the pending row of the
  slow sigma to go, as nothing failed under it. Cause: a row with samples
  runs at the typical corner unless it lists its corners. Fix: the three
  mode-1 spread rows list tt, slow and fast, as the offset rows do.
- Mode-1 sigma with the discriminator's revision B (attempt 4). Symptom:
  over 20 draws the sigma fell to 0.63 mV at slow and 0.61 at fast, but rose
  to 0.74 mV at tt (0.65 with revision A). Cause: the step at tt grew from
  2.0 to 2.26 mV (quantisation alone 0.65 mV rms), because the unit was raised
  by 8 % to hold the trim range at ss with bcs passives, where the step is
  lowest; the residuals spread uniformly over about one step. The row stays
  pending with that figure.
