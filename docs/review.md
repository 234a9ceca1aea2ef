# Review table

The project's own record of the findings of the design review of the plan of
record (R1 to R10) and of the second review's cases (S1, listed in
doc/design_review.rst): where each fix is built, and the bench, row or test that
shows it closed. Status is from `signoff sim` runs of each bench at tt, slow and fast
(schematic; offset with 20 mismatch seeds at each corner) unless it says
otherwise. "Open" items are in `signoff/pending`.

| id | finding (short) | where the fix is built | shown by | status |
|---|---|---|---|---|
| R1 | CSA return as fast as the shaper, no pole-zero cancellation | pt_csa: Cf 50 fF with Rf a subthreshold NMOS (OUT as source, 150-200 MOhm, tau_f ~8 us); pt_shaper: Rpz = the Rf device repeated 35 times (C1 = 35 Cf) on the same VGF; CSA and shaper on one VREF | pulse rows gain and peaking; noise row enc; pile-up: channel bench (missed_hits, false_hits with pulses in consecutive frames) | gain, peaking and enc met at tt, slow and fast. The model row (3 fC against a model fitted at 1 fC) is not built: pending |
| R2 | A charge during calibration drives both preamp inputs out of range | pt_disc: during CAL both preamp inputs leave INP and VTH through four matched NMOS switches and sit on the reference. Changed from the plan: they sit on VCAL (pt_bias's buffer output), not on the filtered VREF, because switch charge on VREF reached the CSA output ~18 times larger (notes/failures.md, Channel) | channel bench: code_quiet, code_disturbed (10 fC on the MSB decision), calibrated twice | codes equal at tt, slow and fast (15 and 15). The figures are printed; no locked row judges their difference |
| R3 | Trim step moves with temperature and unit mismatch | pt_disc_dac: I_u from a half-size gm replica of the preamp pair unbalanced by 5 uA through an rppd; 1-2-4-8-16 unit cells; half-step cell on while CAL | trim row trim_range (and step_mv printed); offset rows offset_trimmed, offset_untrimmed (20 seeds) | step 2.00 mV tt, 1.91 slow, 2.09 fast; range met at every corner. Crossings not run: pending (crossings) |
| R4 | Hold race: comp sampled on the edge that starts the next decision | rtl/pt_ctrl.sv captures comp on the CLK fall and acts on the rise | tests/test_pt_ctrl.py (controller bench in Icarus: its behavioural latch changes comp a delay after each CLK rise, and the end codes of 20 calibrations are checked; no case there targets the capture edge alone); channel bench in d_cosim | the controller bench and the channel bench pass; the flow's hold row (flow_hold) is not built: pending |
| R5 | Diode-loaded preamp cannot reach gain 4-6 at ~0.45 V input | pt_disc_preamp: NMOS diode loads carry ~1/6 of the pair current, bleed sinks take the rest; output CM ~0.4 V | offset rows (untrimmed offset printed); decision row | the preamp gain (5.3-5.6 over corners, pt_disc_preamp's comments) is printed by no bench; the untrimmed offset is within the trim range on every seed run; decision met |
| R6 | SR latch type does not fit the latch's reset level | pt_disc_latch: PMOS-input StrongARM that resets low into a NOR set-reset latch | decision bench (DOUT held through the reset phase: h0-h7 printed), frames row hits_typical | 0 frame errors at tt, slow and fast; the decision bench's hold probes (h0-h7) read the held level at every corner run |
| R7 | Decision bench can time the wrong edge | benches/decision.sp: every 1 mV cycle follows a 20 mV cycle of the opposite sign; the 1 mV input lands half a cycle before CK; CK 50 % to DOUT 50 %, worse polarity | decision row | met: 0.66 ns tt; 1.93 ns slow (row 3 ns); the stretch row (1.5 ns at slow) is missed; a stretch row is printed and gates nothing |
| R8 | ENC budget left out three sources | pt_csa: PMOS pair 2 x 90 uA, long folding sinks (L 4 um), filtered bias lines; pt_shaper: R1 115 kOhm, OTA GBW set by its output capacitor | noise row enc (and enc_stretch) | 141 e- tt, 120 slow, 172 fast: enc met; enc_stretch (150) missed at fast (printed; a stretch row gates nothing) |
| R9 | R1 loads the CSA | CSA input pair 2 x 90 uA (the R8 pair), R1 115 kOhm; R2/R1 3.5 takes up the rest of the loss | pulse row gain | 20.0 mV/fC tt, 19.0 slow, 20.7 fast: met |
| R10 | Shaper OTA too weak | pt_shaper: OTA PMOS pair 2 x 30 uA, cascoded NMOS mirror, DC gain ~125 | shaper_loop row (pm_deg; t_tau, the loop gain at 1/tau, printed); pulse row | phase margin met; loop gain at 1/tau ~18 against the plan's 30 (bounded by the GBW the noise budget allows); the gain row is met at every corner, so the figure the finding protects holds. Not a locked row |
| S1 | First enable after power-up can calibrate while the filtered VREF still settles | pin rule in README: EN only 1.5 ms or more after VDD and IREF are valid | benches/powerup.sp, own rows vref_powerup and baseline_powerup (max 1500 us) at tt, slow and fast | met: VREF settles within 1 mV in 0.82 ms tt, 1.07 ms slow, 0.60 ms fast |

Figures above are from the schematic. The drawn discriminator, the channel
model, the controller's flow and the planted faults are not built; their rows
and parts are in `signoff/pending`.
