Design review record
====================

The table holds every failing case found by the reviews of the plan (R1 to
R10), of the landed channel (R11 to R17), of the signed-off channel (R18 to
R32) and of the plan's power-up sequence (S1), with the fix and the test or
run that covers it. Rows are the ones of ``signoff/pace_tally.toml`` unless a
configuration is named. An item marked open has no fix yet, and the piece of
work that will bring it is named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - CSA return as fast as the shaper: CR-RC of an exponential peaks at 12.5 mV/fC and 115 ns, 35 % undershoot
     - high
     - Rf a subthreshold NMOS above 100 MOhm with OUT as its source; Rpz is the Rf device repeated C1/Cf times on VGF; CSA and shaper on one VREF
     - rows gain, peaking, enc; channel bench (pulses in consecutive frames)
   * - R2
     - a charge during calibration drives both preamplifier inputs above the pair's input range
     - high
     - matched NMOS switches put both inputs on VCAL (the buffer output, not VREF) while CAL is 1
     - channel bench: code_quiet and code_disturbed (10 fC on the MSB decision)
   * - R3
     - trim step moves 1.41 times with temperature and unit mismatch
     - high
     - unit current from a gm replica of the preamplifier pair; units sized for sigma(I_u) under 1 %
     - rows trim_range, offset_trimmed (20 seeds), trim_dnl
   * - R4
     - comp sampled on the clock edge that starts the next decision (hold race at fast)
     - high
     - pt_ctrl captures comp on the CLK fall and acts on the rise
     - logic bench; channel bench; flow_hold row (slow and fast, 5 % derate)
   * - R5
     - diode-loaded preamplifier reaches no gain of 4 to 6 with 0.45 V inputs
     - medium
     - diode loads carry about a fifth of the pair current, bleed sinks the rest; output common mode 0.4 V
     - rows offset_untrimmed (printed), decision
   * - R6
     - a NAND set-reset latch after a latch that resets low forces DOUT to 1 every reset phase
     - high
     - S and R, low in reset, each drive an equal inverter into a NAND set-reset latch that idles high and holds; the decision bench checks that DOUT holds through reset
     - rows decision, hits_typical
   * - R7
     - decision bench can time the wrong edge or the preamplifier's settling
     - medium
     - every 1 mV cycle follows a 20 mV cycle of the opposite sign, set half a cycle before CK; CK 50 % to DOUT 50 %, worse polarity
     - row decision (schematic and extracted)
   * - R8
     - ENC budget left out the folding sinks, R1 and R2, and the shaper OTA's broadband noise
     - high
     - pair 2 x 90 uA, long folding sinks, R1 115 kOhm, OTA gain-bandwidth set by its output capacitor
     - row enc, with the extracted discriminator as load
   * - R9
     - R1 loads the CSA: 10 to 17 % of peak lost, moving with 1/gm
     - medium
     - CSA gm above 2 mS and R1 of 115 kOhm; R2/R1 = 3.5 takes up the rest
     - row gain
   * - R10
     - shaper OTA too weak on 35 uA
     - medium
     - OTA pair 2 x 30 uA with a cascoded mirror (DC gain about 125); its loop gain at 1/tau is about 18, bounded by the noise budget's gain-bandwidth, and the gain row holds at every corner
     - rows shaper_phase_margin, gain
   * - R11
     - the VCAL buffer and the VGF replica loop have no stability figure
     - medium
     - loop benches by double injection with their real loads
     - own rows vcal_phase_margin, vgf_phase_margin
   * - R12
     - CI at its time limit before the extracted core; the offset bench is 145 of 180 CPU-minutes
     - medium
     - lock lists the longest benches first; offset bench with nine probes a search and a wait for CAL_DONE in place of a fixed 1.5 us; trtol kept at 7 beside the d_cosim bridges; the extracted core simulated with its parallel fingers merged; the small configurations run beside the main one
     - CI wall time in each closing note; 34 to 36 min with the model bench, whose slow corner (8 min) starts last and runs again for the model fault
   * - R13
     - mid-scale DNL of the trim DAC: steps of 2.52 and 1.82 mV at codes 15 to 17 against a 2.00 mV mean
     - medium
     - every cell built from one repeated unit with its own switches, so drain voltage and capacitance a unit are the same in every cell
     - own row trim_dnl (steps between codes 14 and 18, within 0.2 of a step); make trim-curve (doc/trim_curve.md)
   * - R14
     - a pulse in progress at CAL_DONE is counted as a hit
     - medium
     - HIT is armed only by the first decision below threshold after CAL_DONE; the channel bench adds a 10 fC pulse about 400 ns before the second CAL_DONE, and its frames start at 8.5 us, after that pulse's tail
     - own row settle_hits (channel bench); logic bench (tb/tb_logic.sv)
   * - R15
     - trim range falls to 23.7 mV at ss with low-resistance passives
     - high
     - the DAC's reference voltage is IREF x R taken across an rppd in the reference current's own path, and the replica difference is taken with matched drain voltages, so the step follows the rppd alone
     - crossing rows trim_range and trim_dnl in signoff/crossings.toml; make crossings (doc/crossings.md)
   * - R16
     - a circuit fault planted in pt_disc's schematic is never simulated once pt_disc is extracted
     - medium
     - circuit faults go in blocks that stay schematic; the trim reference resistor sits in pt_bias; a test holds the resistor and capacitor sizes the layout script draws equal to the schematic's
     - fault vcal_mirror_ratio (pt_bias); fault shaper_r2_length (pt_shaper, caught by a model row); tests/test_layout_sizes.py
   * - R17
     - the model's agreement row cannot see a slip that scales both model and transistors
     - medium
     - the model bench prints the model's own gain, peaking time, trim step, range, step error and ENC, held by own rows to the specification's limits; the model's DAC takes the measured trip point of every code from the transistor trim curve
     - own rows model_gain, model_peaking, model_trim_range, model_trim_dnl, model_enc; fault shaper_r2_length (caught by model_gain)
   * - S1
     - first enable after power-up calibrates while the filtered VREF still settles
     - medium
     - pin rule: EN rises 1.5 ms or more after VDD and IREF are valid
     - own rows vref_powerup and baseline_powerup (powerup bench)
   * - R18
     - the self-trim leaves the threshold spread between channels at the baseline's spread, about 9 mV rms (VREF's own mismatch), against a VTH common to every channel
     - high
     - matrix mode (MODE = 1): the VCAL buffer follows a baseline reference VBL common to the chip, and during CAL the discriminator compares the live shaper output with VBL, so the trim takes up the shaper's and buffer's offsets with its own; mode 0 stays the specification's channel
     - own rows spread_residual and spread_residual_sigma (spread bench, 20 draws of the whole front end, every corner; with the discriminator's revision B the sigma row is met at slow and fast, 0.63 and 0.61 mV, and pending at tt, 0.74 mV against 0.7, after four attempts), spread_baseline, spread_trip0_sigma (mode 0 at tt, stretch); vbl_vcal with fault vbl_select_stuck; matrix_* rows (channel bench in mode 1); make spread-record (doc/threshold_spread.md); make model-spread (doc/model_spread.md)
   * - R19
     - the discriminator remembers its last decision, about 1.5 mV at the input at slow, extracted
     - high
     - revision B: a 0.9 um2 input pair (the memory was mostly the INP step coupled through the common source into the VTH-side gate, held by VTH's 10 kOhm and 1 pF), resistor loads split about the DAC, a latch twice as strong; 30 fF on each preamplifier input against the unequal source impedances
     - own rows memory, kick_vth, kick_inp (memory bench, pt_disc extracted, every corner); decision and decision_fast_latch (1.5 ns at slow, signoff/pt_disc.toml); doc/preamp_budget.md
   * - R20
     - the kick on VTH is not measured and leaves about 0.3 mV at the next decision
     - medium
     - measured (memory bench); the residue scales with the pair's gate area, and the small pair leaves about 0.1 mV; the datasheet gives the charge per decision
     - own rows kick_vth and kick_inp
   * - R21
     - the trim step error triples on the extracted core (0.13 step at slow, 0.17 at ss with bcs passives)
     - medium
     - the DAC on the middle of the split loads, behind 18 kOhm of the latch's common-mode kick (the switched cells' capacitance turned it into a code-dependent error); the slow corner's top codes still grow, because the tail leaves saturation there (notes/failures.md)
     - own rows trim_dnl (0.1 step) and trim_curve_dnl (all 31 steps, 0.2 step), both also at the crossings (signoff/crossings.toml)
   * - R22
     - pt_disc is drawn at 5.7 times the planned area
     - low
     - redrawn at 1,813 um2 with both modes' switches, common-centroid pair, matched loads, DAC array about its centre and symmetric latch
     - own row area (pt_disc.area_um2 at most 2,500 um2, signoff/pt_disc.toml)
   * - R23
     - the two layout-rule rows of pt_disc waited as 'tool:' rows
     - medium
     - the rules bench (layout/rules.py) is a no-corner command bench of the main configuration, with rows lu_b and wide_metal_space; both 'tool:' rows are gone from signoff/pending
     - rows lu_b and wide_metal_space (signoff/pace_tally.toml)
   * - R24
     - the ENC row leaves out the flicker below 1 kHz that the bias tree sends into VREF
     - medium
     - open: baseline holder and test pulse (ENC from 1 Hz, flicker removed at its source)
     - none yet
   * - R25
     - detector leakage rails the CSA (-1 nA) or lifts the baseline 13 mV per nA
     - high
     - open: baseline holder and test pulse
     - none yet
   * - R26
     - supply rejection has no figure
     - low
     - open: baseline holder and test pulse (supply transfer in the datasheet)
     - none yet
   * - R27
     - a leakage loop that holds the CSA output's mean treats the signal's mean as leakage
     - high
     - open: baseline holder and test pulse (holder frozen above threshold, or sign-limited)
     - none yet
   * - R28
     - the planned leakage loop's only damping is Rf, which is one-sided
     - high
     - open: baseline holder and test pulse (the holder's own damping)
     - none yet
   * - R29
     - the revision-B options ignore the preamplifier's gain-bandwidth and the DAC replica
     - medium
     - the preamplifier budgeted as tau = A C_out / gm_in (gain 4.2 to 5.1, resistor loads, C_out itemised at slow); the replica pair and tail scaled with the preamplifier's, the unit doubled for the half-R DAC node
     - doc/preamp_budget.md (make preamp-budget); trim_range, trim_dnl, trim_curve_dnl, memory and kick rows
   * - R30
     - ENC within 150 e- at every corner cannot close within 500 uA
     - medium
     - open: baseline holder and test pulse (a fast-corner ENC budget; 150 e- stays the stretch row enc_stretch)
     - enc_stretch row, printed
   * - R31
     - MIM capacitors over the front end couple the supply and signals into IN
     - medium
     - open: the drawn front end (pt_bias, pt_csa, pt_shaper drawn, with shielding under every capacitor over IN)
     - none yet
   * - R32
     - datasheet gave revision A's threshold range and model agreement at 3 fC only
     - medium
     - sections 7, 10 give the range (slow fails at 100 mV, typical 250 mV) and model errors at 5, 10 fC
     - make datasheet, model-linearity
