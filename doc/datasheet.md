# pace-tally datasheet

## 1. Description

pace-tally is a charge-sensitive readout channel for a photon-counting pixel
chip on IHP SG13G2 at 1.2 V. A charge-sensitive amplifier (CSA) integrates the
detector charge on a MIM feedback capacitor, a CR-RC shaper with pole-zero
cancellation forms a pulse of about 20 mV/fC that peaks after about 225 ns, and
a preamplifier-latch discriminator compares the pulse with the threshold VTH at
every rise of the 40 MHz clock. A five-bit current DAC at the middle of the
preamplifier's resistor loads trims the discriminator offset. The SystemVerilog controller pt_ctrl
finds the trim code by itself each time EN rises and then reports one HIT bit
a clock cycle.

The channel has two modes, chosen by the static pin MODE. Mode 0 is the
channel of the specification: the shaper rests on its own reference VREF
(IREF times a resistor, filtered), and during calibration both discriminator
inputs sit on the buffered reference VCAL, so the trim cancels the
discriminator's offset alone. Mode 1 (matrix mode) is meant for a chip of many
channels that share one VTH. VREF and VCAL then follow VBL, a baseline
reference common to every channel, and during calibration the discriminator
compares the live shaper output with VBL itself. The trim then also takes up
the offsets of the shaper and of the VCAL buffer, so that every channel's
threshold lies at VTH - VBL above its own baseline (section 8).

```
 DET ──► pt_csa ──► pt_shaper ──SHP──► pt_disc (preamp, latch, 5-bit DAC) ──DOUT──► pt_ctrl ──► HIT
  1 pF       ▲           ▲           VTH ──►   ▲ ▲ ▲ CK, CAL, TRIM4..0 ◄────────┤    ──► CAL_DONE
             │           │           VBL ──────┼─┘ │                CLK, EN ──►┘    ──► TRIM4..0
             └───────────┴── pt_bias ◄── IREF, VBL, MODE (MODE also to pt_disc)
```

The discriminator core pt_disc is drawn, and every testbench simulates its
extracted netlist. pt_bias, pt_csa and pt_shaper are hand-written transistor schematics,
and pt_ctrl is synthesised and routed with the kit's standard cells.

## 2. Pins

The channel's pins are listed below.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| DET | analog in | detector, 1 pF; a positive charge gives a positive pulse at the shaper output |
| IREF | analog in | 5 uA reference current into the pin; it also sets the trim step |
| VTH | analog in | threshold at the shaper output, set above the shaper baseline |
| CLK | digital in | 40 MHz; the latch decides on the rise, pt_ctrl captures DOUT on the fall |
| EN | digital in | asynchronous; low resets the controller, each rise starts a calibration |
| HIT | digital out | 1 in the cycle after a decision above VTH, once armed after CAL_DONE |
| CAL_DONE | digital out | 1 when the trim code is found |
| TRIM4..0 | digital out | trim code in use, 16 at mid-scale |
| MODE | digital in | static; 0 = the specification's channel, 1 = matrix mode |
| VBL | analog in | mode 1: baseline reference common to every channel of a chip, 0.42 to 0.48 V (0.45 V typical) |

The following rules apply to the pins:

- EN must rise 1.5 ms or more after VDD and IREF are valid. The filtered VREF
  and the shaper baseline settle to 1 mV within 1.08 ms at the slow corner.
- In mode 0, VTH is set as a step above the shaper baseline measured at the
  corner, and must stay inside the threshold range of section 7.
- In mode 1, VTH is set to VBL plus the step (the charge times the gain of
  section 4). VBL must be held within 0.42 to 0.48 V, where VCAL follows it
  within 5 mV. It drives only MOS gates and may come through 10 kOhm (the
  testbenches use 10 kOhm and 1 pF).
- In mode 0, VBL is not used and may be tied to VSS or held within 0.42 to
  0.48 V.
- MODE must be changed only while EN is low. VREF moves to its new level
  through the 1.3 kHz filter, so EN should rise 1.5 ms or more after a change
  of MODE, as after power-up. The settling after a change of MODE has not
  been simulated.
- In mode 0 the detector should be quiet for the 40 cycles of a calibration.
  A 10 fC pulse during the most significant bit's decisions moves the code by
  at most one step.
- In mode 1 the detector must be quiet during calibration, because the
  discriminator compares the live shaper output with VBL. Any charge that
  reaches the shaper during the 25 decisions is a wrong vote. A 10 fC pulse
  during the most significant bit's decisions drove the code to 31, 11 to 14
  steps from the quiet code (channel bench in mode 1, code_error: 13 at tt,
  14 at slow, 11 at fast). Calibration is then repeated with EN low and high
  again.

## 3. Operating conditions

The channel is specified and simulated under the conditions below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| clock frequency | | 40 | | MHz |
| reference current IREF | | 5 | | uA |
| detector capacitance | | 1 | | pF |

Three corners are simulated. Typical (tt) has typical devices at 1.2 V and
27 C. Slow has ss devices, 1.08 V, -20 C and high-resistance, high-capacitance
passives. Fast has ff devices, 1.32 V, 85 C and low passives. The crossings of
these ranges are recorded in doc/crossings.md.

## 4. Electrical characteristics

The table below holds every row of the sign-off configurations from the last
whole run, except the stretch rows and the crossing cases. Min and max are taken over the three corners, and a mismatch row
holds the worst of its 20 seeds at each corner. The source column says whether
a figure comes from the schematic (with pt_disc extracted), the extracted
layout, the model, the RTL or the routed controller.

The two layout-rule rows of pt_disc (LU.b and wide-metal space) are counts on
the drawn geometry and run at no corner. The decision rows are specified at
the slow corner alone. The rows whose figure starts with "Mode 1" hold the
channel in matrix mode, and every other row holds it in mode 0.

<!-- results_table.py range: begin -->
<!-- generated by scripts/results_table.py range from build/signoff/*/spec/values.csv (make results) -->

| parameter | min | typ | max | limit | source | bench |
|---|---|---|---|---|---|---|
| Calibration done after enable | 39.42 | 39.42 | 39.42 | <= 128 cycles | schematic, pt_disc extracted | channel |
| Frames with a 2 fC pulse and no hit (of 4), threshold 1 fC | 0 | 0 | 0 | <= 0 frames | schematic, pt_disc extracted | channel |
| Empty frames with a hit (of 4), threshold 1 fC | 0 | 0 | 0 | <= 0 frames | schematic, pt_disc extracted | channel |
| Hits before calibration is done, a pulse arriving during calibration | 0 | 0 | 0 | <= 0 hits | schematic, pt_disc extracted | channel |
| Supply current | - | 440.1 | - | <= 500 uA | schematic, pt_disc extracted | channel |
| Frames wrong, fixed trim code (4 with 2 fC, 4 empty, threshold 1 fC) | - | 0 | - | <= 0 frames | schematic, pt_disc extracted | frames |
| Discriminator offset after calibration, at the shaper output | 1.328 | 1.328 | 1.484 | <= 2 mV | schematic, pt_disc extracted | offset |
| Conversion gain at the shaper peak | 18.99 | 20.04 | 20.75 | 15 to 25 mV/fC | schematic, pt_disc extracted | pulse |
| Peaking time | 190.5 | 225 | 264.5 | 150 to 300 ns | schematic, pt_disc extracted | pulse |
| ENC, 1 pF detector (.noise estimate; discriminator as load) | 119.4 | 141 | 172.1 | <= 250 e- rms | schematic, pt_disc extracted | noise |
| CSA feedback loop phase margin | 73.86 | 77.92 | 84.32 | >= 60 deg | schematic, pt_disc extracted | csa_loop |
| Shaper feedback loop phase margin | 83.68 | 83.84 | 84.07 | >= 60 deg | schematic, pt_disc extracted | shaper_loop |
| Trim range, smaller of the two ends, at the shaper output | 33.45 | 34.56 | 37.07 | >= 25 mV | schematic, pt_disc extracted | trim |
| Latch decision at 1 mV overdrive | 1.329 | - | 1.329 | <= 3 ns | schematic, pt_disc extracted | decision |
| Channel model against transistors, peak amplitude at 3 fC | 0.8933 | 0.8933 | 3.062 | <= 5 % | model | model |
| Controller self-checking bench failures | - | 0 | - | <= 0 | RTL (Icarus) | logic |
| Unknown outputs after reset | - | 0 | - | <= 0 | RTL (Icarus) | logic |
| Controller worst setup slack, slow and fast | - | 8.835 | - | >= 0 ns | routed controller | flow |
| Controller worst hold slack, slow and fast | - | 0.116 | - | >= 0 ns | routed controller | flow |
| Controller routing and DRC violations | - | 0 | - | <= 0 | routed controller | flow |
| Mode 1: calibration done after enable | 39.42 | 39.42 | 39.42 | <= 128 cycles | schematic, pt_disc extracted | channel |
| Mode 1: frames with a 2 fC pulse and no hit (of 4), threshold 1 fC | 0 | 0 | 0 | <= 0 frames | schematic, pt_disc extracted | channel |
| Mode 1: empty frames with a hit (of 4), threshold 1 fC | 0 | 0 | 0 | <= 0 frames | schematic, pt_disc extracted | channel |
| Mode 1: hits before calibration is done | 0 | 0 | 0 | <= 0 hits | schematic, pt_disc extracted | channel |
| Mode 1: HIT rises from the last CAL_DONE to the first frame, a 10 fC pulse just after the last vote | 0 | 0 | 0 | <= 0 hits | schematic, pt_disc extracted | channel |
| VCAL buffer loop phase margin, calibration switches closed | 69.95 | 71.15 | 74.96 | >= 60 deg | schematic, pt_disc extracted | vcal_loop |
| VGF replica loop phase margin | 90.86 | 90.86 | 100.7 | >= 60 deg | schematic, pt_disc extracted | vgf_loop |
| Largest deviation of a step between codes 14 and 18 from the mean step | 0.0166 | 0.01833 | 0.04134 | <= 0.1 step | schematic, pt_disc extracted | trim |
| Largest deviation of any of the 31 steps from the mean step (R21) | 0.03214 | 0.07689 | 0.1615 | <= 0.2 step | schematic, pt_disc extracted | trim_curve |
| Trip point after a +20 mV decision minus after a -20 mV one | -0.1685 | -0.1318 | -0.1025 | -0.2 to 0.2 mV | schematic, pt_disc extracted | memory |
| Residue on VTH (10 kOhm, 1 pF) just before the decision after a 20 mV one | 0.0804 | 0.09447 | 0.09447 | <= 0.2 mV | schematic, pt_disc extracted | memory |
| Residue on INP (2 kOhm) just before the decision after a 20 mV one | 0.0003472 | 0.0003472 | 0.001109 | <= 0.2 mV | schematic, pt_disc extracted | memory |
| VREF within 1 mV of its final value after a supply ramp (EN may rise 1.5 ms after a valid supply) | 600.6 | 816.3 | 1065 | <= 1500 us | schematic, pt_disc extracted | powerup |
| Shaper baseline within 1 mV of its final value after a supply ramp | 612.6 | 830 | 1079 | <= 1500 us | schematic, pt_disc extracted | powerup |
| HIT rises from the last CAL_DONE to the first frame, a 10 fC pulse 400 ns before it (R14) | 0 | 0 | 0 | <= 0 hits | schematic, pt_disc extracted | channel |
| Pieces of N+ active in PWell farther than 20 um from a ptap (LU.b) | - | 0 | - | <= 0 | drawn layout | rules |
| Places closer than the wide-line space, Metal1 to Metal5 and TopMetal2 | - | 0 | - | <= 0 | drawn layout | rules |
| Channel model's conversion gain, from its own 1 fC pulse | 18.99 | 20.04 | 20.75 | 15 to 25 mV/fC | model | model |
| Channel model's peaking time, from its own 1 fC pulse | 190.5 | 225 | 264.5 | 150 to 300 ns | model | model |
| Channel model's trim range, smaller end, by bisection on its own comparator | 33.42 | 34.45 | 37.09 | >= 25 mV | model | model |
| Channel model's largest step error between codes 14 and 18, by bisection on its own comparator | 0.01622 | 0.02639 | 0.04157 | <= 0.2 step | model | model |
| Channel model's ENC, from the rms of its own noise | 119.3 | 140.9 | 171.9 | <= 250 e- rms | model | model |
| Mode 1: threshold flip point - VBL after calibration, whole front end, every draw | 1.25 | 1.25 | 1.25 | -2 to 2 mV | schematic, pt_disc extracted | spread |
| Mode 1: rms spread of the flip point over the draws | 0.6069 | 0.7405 | 0.7405 | <= 0.7 mV | schematic, pt_disc extracted | spread |
| Mode 1: resting shaper output - VBL before calibration, every draw (trim headroom) | 3.179 | 4.724 | 9.779 | -15 to 15 mV | schematic, pt_disc extracted | spread |
| Mode 1: VCAL - VBL, largest magnitude over VBL 0.42 to 0.48 V | 0.6491 | 1.61 | 2.826 | <= 5 mV | schematic, pt_disc extracted | vbl |
| Latch decision at 1 mV overdrive, extracted | 1.326 | - | 1.326 | <= 3 ns | extracted | decision |
| Latch decision at 1 mV overdrive, the stretch figure held as a row | 1.326 | - | 1.326 | <= 1.5 ns | extracted | decision |
| Drawn area of the discriminator core | - | 1813 | - | <= 2500 um2 | extracted | pt_disc |
<!-- results_table.py range: end -->

## 5. Calibration sequence and timing

pt_ctrl runs a successive-approximation search over the trim code while CAL
is 1. In mode 0 both preamplifier inputs sit on VCAL. In mode 1 the positive
input stays on the shaper output and the negative input is switched to VBL.
Each bit is decided by a majority of three comparisons. The sequence after a
synchronised EN rise is given below and is the same in both modes.

| clock rise | action |
|---|---|
| E0 | CAL = 1, eight cycles for the preamplifier inputs to settle |
| E8 | bit 4 on trial (code 10000) |
| each bit, 5 cycles | two decisions ignored while the trim settles, three counted; the bit is kept if two or more were 1 |
| E33 | last bit decided, CAL = 0 |
| E37 | CAL_DONE = 1, after four cycles for the inputs to settle on SHP and VTH |

CAL_DONE rises 39 to 40 cycles after EN because of the two-flop synchroniser.
HIT is armed by the first decision below threshold after CAL_DONE, so a pulse
still on the shaper when calibration ends is not counted. EN low resets the
controller at once, and a new rise restarts the search.

## 6. Noise

The ENC is an estimate from a .noise analysis of the CSA and shaper with the
extracted discriminator as load, because ngspice has no periodic noise
analysis. The largest contributions at tt and fast are listed below.

<!-- noise_parts.py: begin -->
<!-- generated by scripts/noise_parts.py from build/signoff/pace_tally/spec/noise (tt, fast) and the enc rows of its values.csv -->

Each contribution is the output noise of a group of devices, integrated from
1 kHz to 1 GHz by the .noise analysis of the noise testbench (an estimate).
The share is its part of the output noise power, and its ENC is the total
ENC scaled by its part of the output noise voltage, so the ENC figures of
the groups add up in quadrature.

| contribution | tt uV rms | tt share, % | tt ENC, e- | fast uV rms | fast share, % | fast ENC, e- |
|---|---|---|---|---|---|---|
| CSA input pair (xm1, xm2) | 318 | 49.6 | 99 | 408 | 51.1 | 123 |
| CSA folding sinks (xm3, xm4) | 154 | 11.6 | 48 | 202 | 12.5 | 61 |
| shaper OTA pair (xm1, xm2) | 125 | 7.7 | 39 | 149 | 6.8 | 45 |
| shaper R1 (xr1) | 100 | 4.9 | 31 | 112 | 3.8 | 34 |
| CSA PMOS mirror (xm7 to xm10) | 96 | 4.5 | 30 | 131 | 5.2 | 39 |
| shaper R2 (xr2) | 86 | 3.6 | 27 | 99 | 3.0 | 30 |
| all other devices | 193 | 18.3 | 60 | 240 | 17.6 | 72 |
| total | 452 | 100.0 | 141 | 571 | 100.0 | 172 |
<!-- noise_parts.py: end -->

## 7. Threshold range

The trimmed offset is measured with the threshold 20 mV above VREF, while the
calibration runs with both inputs on VCAL. At a higher threshold the
preamplifier's common mode rises and the trip point drifts. The threshold
testbench (`make datasheet`: pt_disc extracted, code 16, CAL low, no
mismatch, INP through 2 kOhm, VTH through 10 kOhm with 1 pF, the 40 MHz clock
through the kit buffer) measures the trip point (INP - VTH) at each VTH and
its drift from the value at VREF + 20 mV. The 2 mV budget holds while the
worst trimmed offset of the sign-off run plus the magnitude of the drift stays
within 2 mV; the threshold range is the span above the baseline in which it
holds.

With the discriminator's revision B the range is narrow at slow and typical:

- At slow (ss, 1.08 V, -20 C, wcs passives), a threshold 100 mV above the
  baseline already fails the 2 mV budget, and the discriminator stops firing
  at 200 mV: from VTH = VREF + 200 mV up it never fires, even with INP tens of
  mV above VTH.
- At typical, the budget fails at 250 mV.
- At fast, the budget holds at every level of the testbench, up to
  VREF + 300 mV.

The two bounds, the preamplifier tail leaving saturation and the input
switch cutting off VTH, are described in doc/blocks.md, sections 7.1 and 7.2.

<!-- threshold_range.py: begin -->
<!-- threshold_range.py: end -->

### 7.1 Load on VTH

VTH is a gate of the preamplifier pair behind an NMOS switch, with 30 fF of
MIM to VSS on the inside. It draws no DC current, but each decision and each
step of the shaper output move charge onto it. The memory testbench (VTH
through 10 kOhm with 1 pF, pt_disc extracted) gives the figures below; the
charge of a decision is taken over the 2.3 ns after its CK rise.

| figure | tt | slow | fast |
|---|---|---|---|
| charge of one decision on VTH, fC | 0.030 | 0.045 | 0.029 |
| mean charge a clock cycle, decisions alternating, fC | +0.006 | -0.001 | -0.034 |
| peak VTH excursion after a 40 mV INP step, mV on 1 pF | 0.47 | 0.16 | 0.71 |
| VTH residue at the next decision, mV | 0.09 | 0.08 | 0.09 |

The INP step dominates: the pair's common source follows the larger input,
and its coupling through the VTH-side gate carries up to about 0.7 fC for a
40 mV step. A VTH line shared by many channels sees the sum over the channels
that step together, so its decoupling should hold that sum to the wanted
error. For example, 256 channels stepping at once put about 180 fC on the
line, and 180 pF holds the error to 1 mV.

## 8. Threshold spread and matrix mode

The threshold that a VTH common to many channels sets differs from channel to
channel by the spread of each channel's baseline and by what the trim leaves.
In mode 0 the trim works against VCAL, which moves with the channel's own
VREF, so the spread of VREF (the IREF mirrors and the reference resistor of
every channel) reaches the threshold whole. In mode 1 the trim works against
VBL, and only the quantisation of the trim, its step error and the noise
during the votes remain.

The spread testbench holds the whole front end with the extracted
discriminator and pt_ctrl, and a quiet detector. Each of 20 mismatch draws
calibrates, and the VTH at which the decision flips is then found within
0.1 mV with the shaper at rest. The table gives the spread of each mode
(make spread-record, doc/threshold_spread.md) as recorded with the
discriminator's revision A; the record was not rerun for revision B. The
sign-off run of revision B gives a mode-1 sigma of 0.74, 0.63 and 0.61 mV at
tt, slow and fast, every draw within -1.05 to +1.25 mV. The mode-1 figure is given
against VBL, and the mode-0 figure about the mean of the draws, which is what
a common VTH sees. The testbench has no noise, so the noise during the votes
is not in this table.

<!-- spread_record.py: begin -->
<!-- generated by scripts/spread_record.py (make spread-record) -->

| corner | gain, mV/fC | mode | draws | sigma, mV | worst, mV | sigma, e- rms | worst, e- |
|---|---|---|---|---|---|---|---|
| tt | 20.04 | 0 | 20 | 8.64 | +20.15 | 2691 | +6276 |
| tt | 20.04 | 1 | 20 | 0.65 | -1.05 | 202 | -327 |
| slow | 18.99 | 0 | 19 | 10.48 | +24.51 | 3444 | +8057 |
| slow | 18.99 | 1 | 20 | 0.78 | +1.25 | 256 | +411 |
| fast | 20.76 | 0 | 20 | 6.73 | +15.37 | 2023 | +4621 |
| fast | 20.76 | 1 | 20 | 0.58 | -0.95 | 175 | -286 |
<!-- spread_record.py: end -->

![Threshold spread of both modes over 20 draws](plots/threshold_spread.png)

The noise of the shaper output reaches the votes of a mode-1 calibration,
because the three votes of a bit are taken on consecutive clock cycles,
well within the noise's correlation time of about one peaking time. The
channel model adds it over 1,000 draws at each corner (make model-spread,
doc/model_spread.md). With the noise on, the model's mode-1 sigma is 0.75 to
0.77 mV (232 to 248 e- rms) against 0.59 to 0.67 mV with it off, and 2, 0 and
8 draws of 1,000 lie beyond 2 mV at tt, slow and fast (at most 2.3 mV), with
revision A's trim. With revision B the testbench's mode-1 sigma at tt,
0.74 mV, misses its own 0.7 mV row, which stands in signoff/pending: the
residuals spread evenly over one trim step, and the step at tt is 2.26 mV.

In mode 1 the resting shaper output sits -0.4 to 9.8 mV from VBL over the
draws (at most 4.7 mV at tt, 3.2 mV at slow and 9.8 mV at fast), mostly the
drop that the gate leakage of the CSA and shaper inputs makes across the VREF
filter. The trim takes it up, and with the
discriminator's own offset it used codes 14 to 26 of the 20 draws.

## 9. Typical curves

The shaper pulse for 1 fC at the three corners is shown below (pulse
testbench of the last whole run).

![Shaper pulse at the three corners](plots/pulse_corners.png)

The output noise spectrum at tt and fast comes from the noise testbench. The
ENC in the legend is integrated from 1 kHz to 1 GHz.

![Output noise spectrum](plots/noise_spectrum.png)

The trim transfer curve gives the trip point of every code at the three
corners (make trim-curve, doc/trim_curve.md).

![Trim transfer curve](plots/trim_curve.png)

The decision time is measured from CK to DOUT, each level following 20 mV of
the other sign (make datasheet). Every overdrive from 0.5 mV up is decided
right at both corners, 0.5 mV in 1.44 ns at slow.

![Decision time against overdrive](plots/decision_curve.png)

The whole channel at typical runs two calibrations and eight frames (make
channel). The second calibration has a 10 fC pulse during the most
significant bit's decisions and another about 400 ns before CAL_DONE.

![Calibration and frames at typical](plots/channel_tt.png)

The drawn discriminator core is shown below (make layout-plot).

![Drawn discriminator core](plots/pt_disc_layout.png)

## 10. Channel model

A real-number SystemVerilog model of the channel (model/) runs the RTL of
pt_ctrl around a CR-RC front end and a discriminator. The front end gives
gain times charge times (t/tp) exp(1 - t/tp) for each charge, with the peaking
time tp, the baseline of the corner and pile-up of earlier pulses. A seeded
first-order noise process with the rms of the ENC and a correlation time of tp
is added at the shaper output. The discriminator decides on the clock rise
against the trip point of the code in use, taken for every code from the
transistor trim curve, plus an input offset; during calibration its input is
zero in mode 0 and the shaper output minus VBL in mode 1, and the trip point
is half a mean step lower.

The model bench fits the parameters at each corner to transistor runs of the
pulse (1 fC), the trim curve and the noise, and compares the model with the
transistors at 3 fC, a charge it was not fitted on. The model's own gain,
peaking time, trim step, range and ENC are held to the specification's
limits by their own rows (section 4). The model's front end is linear, and
the transistors' compresses, so the model's peak is more than 5 % high from
5 fC at fast (8.0 %) and at 10 fC at every corner (10.1 % at tt, 14.7 % at
slow, 22.3 % at fast, from the linearity record below). Neither noise nor
charge reaches the model's discriminator while CAL is 1 in mode 0. Longer
records run on the model: linearity from 0.25 to 10 fC
(doc/model_linearity.md), the trimmed offset over 1,000 offset draws at each
corner (doc/model_offset.md) and calibration with a pulse at every cycle of
the search (doc/model_calibration.md), and the threshold spread of both modes
over 1,000 draws with the noise on during the votes (doc/model_spread.md).

## 11. Controller implementation

pt_ctrl is synthesised, placed and routed with the PDK's stock OpenROAD flow
(flow/run_flow.sh) at 60 % core utilisation, with timing repaired at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries. The routed layout is timed
one corner at a time with extracted parasitics and a 5 % derate on early and
late paths. The comp input arrives 3.5 ns after the clock rise at most and is
captured on the fall. The flow's own LVS step fails as installed and is not
run, and the detailed router does not check the enclosure rules of the
contact and via layers.

## 12. Area

The drawn discriminator core is measured by signoff on its layout. The
controller's figure is the routed die of the flow bench, power ring included.
The sum of the table, about 0.053 mm2, is larger than the 60 x 120 um pixel
for which the wire loads of pt_afe are estimated, so those loads must be
revisited when pt_csa and pt_shaper are drawn.

<!-- area_estimate.py: begin -->
<!-- generated by scripts/area_estimate.py from cells/ (pt_bias, pt_csa, pt_shaper), build/signoff/pt_disc/report.json and the flow bench's log of the last sign-off run -->

The area of each block is given below. The blocks that are not drawn yet are
estimated from the gate area of their transistors, the MIM capacitor area and
the resistor bodies with their contact heads, times 2.5 for wiring, spacing,
wells and guard rings.

| block | device area, um2 | area, um2 | source |
|---|---|---|---|
| pt_bias | 3332 | 8330 | estimate from device area |
| pt_csa | 6330 | 15826 | estimate from device area |
| pt_shaper | 4400 | 11001 | estimate from device area |
| pt_disc | | 1813 | drawn, measured by signoff |
| pt_ctrl | | 9052 | routed |
<!-- area_estimate.py: end -->
