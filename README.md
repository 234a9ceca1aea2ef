# pace-tally

pace-tally is one charge-sensitive readout channel for a pixel or strip
detector on the IHP SG13G2 kit (1.2 V, `sg13_lv` devices): a charge-sensitive
amplifier (CSA), a CR-RC shaper with pole-zero cancellation, a
preamplifier-latch discriminator with a 5-bit trim DAC, and a small
SystemVerilog controller that trims the discriminator's offset by itself each
time the channel is enabled. The discriminator compares the shaper output with
the threshold VTH at every rise of the 40 MHz clock; HIT is 1 in the clock cycle
after each decision that found the pulse above VTH, so a charge above threshold
gives HIT for as long as its pulse stays above VTH.

```
           IREF (5 uA)
              |
          +---v----+  IB_CSA, IB_SH, IB_PRE, VREF (filtered), VCAL, VGF
          |pt_bias |-----------------------------------------------+
          +--------+                                               |
 DET      +--------+  CSA   +-----------+  SHP   +---------------+   |
 ---+---->| pt_csa |------->| pt_shaper |------->|    pt_disc    |<--+
    |     | Cf, Rf |        | CR-RC, PZ |   VTH->| preamp, latch |
  1 pF    +--------+        +-----------+        | 5-bit DAC     |
 detector                                 CK,CAL,| DOUT          |
                                          TRIM-->+-------+-------+
                                                         | comp
                          CLK (40 MHz), EN ---->+--------v-------+
                                                | pt_ctrl (SV)   |---> HIT
                                                | sync, SAR x3   |---> CAL_DONE
                                                +----------------+---> TRIM4..0
 pt_afe = bias + CSA + shaper + discriminator;  pt_channel = pt_afe + pt_ctrl + pin buffers
```

## Results

Each figure names the bench (`benches/NAME.sp`) that printed it, run by
`signoff sim` at each corner; `make test` runs them all again. All figures are
from the **schematic** (hand-written transistor netlists with estimated wire loads, kit
models); nothing here is extracted, and no channel model exists yet.
tt = typical, 1.2 V, 27 C; slow = ss, 1.08 V, -20 C, high passives;
fast = ff, 1.32 V, 85 C, low passives. The table of every row at every corner,
as the last whole run judged it, is `build/signoff/pace_tally/spec/table.md`
after `make test`; what is still missed is listed in `signoff/pending`.

| row (specification) | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| gain, mV/fC | 15 to 25 | 20.02 | 18.97 | 20.74 | pulse |
| peaking time, ns | 150 to 300 | 224.7 | 264.3 | 190.2 | pulse |
| ENC, e- rms (1 kHz to 1 GHz, from .noise) | <= 250 (stretch 150) | 141.2 | 119.6 | 172.2 (stretch missed) | noise |
| CSA loop phase margin, deg | >= 60 | 77.9 | 73.9 | 84.3 | csa_loop |
| shaper loop phase margin, deg | >= 60 | 83.9 | 84.1 | 83.8 | shaper_loop |
| trim range (smaller end), mV | >= 25 | 29.74 | 28.95 | 31.14 | trim |
| trim step, mV (printed) | | 2.003 | 1.908 | 2.094 | trim |
| offset after calibration, worst of 20 seeds, mV | <= 2 | 1.355 | 0.989 | 1.458 | offset |
| offset before calibration, worst of 20 seeds, mV | <= 25 (stretch) | 7.33 | 4.10 | 12.92 | offset |
| decision time at 1 mV, ns (row at slow) | <= 3 (stretch 1.5) | 0.665 | 1.924 (stretch missed) | 0.391 | decision |
| frame errors, fixed trim code | 0 (row at tt) | 0 | 0 | 0 | frames |
| CAL_DONE after EN, cycles (worse of two enables) | <= 128 | 39.4 | 39.4 | 39.4 | channel |
| missed / false hits in 8 frames | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | channel |
| early hits (before the second CAL_DONE, pulses with EN low included) | 0 | 0 | 0 | 0 | channel |
| trim code, quiet / with 10 fC on the MSB decision (printed) | | 15 / 15 | 15 / 15 | 15 / 15 | channel |
| supply current, uA (row at tt) | <= 500 | 424.3 | 380.0 | 452.5 | channel |
| VREF settled to 1 mV after power-up, us (own row) | <= 1500 | 817.9 | 1067.0 | 601.8 | powerup |
| shaper baseline settled to 1 mV after power-up, us (own row) | <= 1500 | 831.5 | 1081.6 | 613.7 | powerup |

Not built yet, and listed in `signoff/pending`: the channel model and its
agreement row, the logic bench, the reset row, the controller's flow (setup,
hold, violations), the drawn discriminator, the datasheet and the four planted
faults. The ENC of a clocked circuit here is an estimate from .noise of the
front end (ngspice has no periodic noise analysis).

![channel at typical](docs/plots/channel_tt.png)

The plot (from `make channel`): the shaper output with the 1 fC and 10 fC pulses
while EN is low, the two calibrations (the second one with 10 fC on its MSB
decision) and eight frames with 2 fC pulses in frames 0, 1, 4 and 6.

## Pins and use

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| DET | in | detector; positive charge gives a positive pulse at the shaper |
| IREF | in | 5 uA reference current into the pin |
| VTH | in | threshold at the shaper output (baseline ~0.45 V plus the wanted charge times ~20 mV/fC) |
| CLK | in | 40 MHz frame clock; the latch decides on the rise, the controller takes DOUT on the fall |
| EN | in | high: calibrate, then count. **EN may rise only 1.5 ms or more after VDD and IREF are valid** (the filtered VREF and the baseline settle within 1.07 ms at slow, benches/powerup.sp) |
| HIT | out | 1 in the cycle after each decision that found the shaper output above VTH; held low until CAL_DONE |
| CAL_DONE | out | 1 once the trim code is found, about 40 clock cycles after EN |
| TRIM4..0 | out | the trim code found (16 is mid-scale, about 2 mV at the shaper output a step) |

Each rise of EN recalibrates. Keep the detector quiet during the 40 cycles of a
calibration if the best trim is wanted; a 10 fC pulse during the MSB decision
moves the code by at most one step (channel bench).

## Set-up

Two commands do all of it, from a clone of this repository:

```
make channel    # the whole channel at typical: build, simulate, plot (build/channel/, docs/plots/channel_tt.png)
make test       # the tests: Python tests, the controller's bench, and `signoff run` on each configuration
```

`.ci/run` installs what the project uses (Python packages from
`requirements.txt`, make if missing) and calls `make test`. They need, on the
machine: ngspice 45 (with d_cosim), Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`, and **signoff**, the sign-off command this project is judged by.
`signoff run` ends with its verdict on the last line; only **SIGNOFF PASS** is
signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Layout of the repository

| folder | holds |
|---|---|
| `cells/` | hand-written SPICE, one block a file: pt_bias, pt_csa, pt_shaper, pt_disc (+ _preamp, _latch, _dac), pt_afe, pt_channel |
| `rtl/` | pt_ctrl.sv (controller), its d_cosim wrapper and the SPICE subcircuit around it |
| `benches/` | plain ngspice decks, one a bench (docs/benches.md says what each writes) |
| `meas/` | measurement code: peak and peaking time, ENC, trip point and offset, frames and hits |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, and tests/cases/ with the controller's bench |
| `docs/` | block contract (blocks.md), bench files (benches.md), the review table (review.md), plots |
| `doc/` | design_review.rst: cases from reviews of the plan and what became of them |
| `notes/` | failures.md: each design failure met (symptom, cause, fix) |
