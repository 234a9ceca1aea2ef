# pace-tally

pace-tally is one charge-sensitive readout channel for a pixel or strip
detector on the IHP SG13G2 kit (1.2 V, `sg13_lv` devices): a charge-sensitive
amplifier (CSA), a CR-RC shaper with pole-zero cancellation, a
preamplifier-latch discriminator with a 5-bit trim DAC, and a small
SystemVerilog controller that trims the discriminator's offset by itself each
time the channel is enabled. The discriminator compares the shaper output with
the threshold VTH at every rise of the 40 MHz clock; HIT is 1 in the clock cycle
after each decision that found the pulse above VTH. The discriminator core
(pt_disc) is drawn and signed off extracted; the rest is schematic.

```
           IREF (5 uA)
              |
          +---v----+  IB_CSA, IB_SH, IB_PRE, VREF (filtered), VCAL, VGF, IRD
          |pt_bias |-----------------------------------------------+
          +--------+                                               |
 DET      +--------+  CSA   +-----------+  SHP   +---------------+   |
 ---+---->| pt_csa |------->| pt_shaper |------->|    pt_disc    |<--+
    |     | Cf, Rf |        | CR-RC, PZ |   VTH->| preamp, latch |<-- IREF, IRD
  1 pF    +--------+        +-----------+        | 5-bit DAC     |    (trim reference)
 detector                                 CK,CAL,| DOUT   drawn  |
                                          TRIM-->+-------+-------+
                                                         | comp
                          CLK (40 MHz), EN ---->+--------v-------+
                                                | pt_ctrl (SV)   |---> HIT
                                                | sync, SAR x3   |---> CAL_DONE
                                                +----------------+---> TRIM4..0
 pt_afe = bias + CSA + shaper + discriminator;  pt_channel = pt_afe + pt_ctrl + pin buffers
```

## Results

Figures from one CI run (`make test` on a clean clone, 16 min wall on 8
cores): each is the worst over its corners (and over the 20 mismatch seeds for
the offset rows) as written to `build/signoff/<configuration>/spec/values.csv`.
Every bench of the configurations `pace_tally` and `crossings` holds pt_disc
(at least as the shaper's load) and simulates its extracted netlist (Magic,
capacitance only), while pt_bias, pt_csa and pt_shaper stay schematic; signoff calls such a mixed run "on the schematic", and
the column *netlist* below says which blocks were extracted. No figure here
comes from a model yet (the channel model is in `signoff/pending`).

| figure | limit | tt | slow | fast | netlist | run (configuration: bench) |
|---|---|---|---|---|---|---|
| conversion gain, mV/fC | 15 to 25 | 20.04 | 18.99 | 20.76 | schematic (pt_disc extracted) | pace_tally: pulse |
| peaking time, ns | 150 to 300 | 225.0 | 264.5 | 190.5 | schematic (pt_disc extracted) | pace_tally: pulse |
| ENC, e- rms (.noise estimate, discriminator as load) | <= 250 (stretch 150) | 141.0 | 119.4 | 172.0 (stretch missed) | schematic (pt_disc extracted) | pace_tally: noise |
| CSA loop phase margin, deg | >= 60 | 77.9 | 73.9 | 84.3 | schematic (pt_disc extracted) | pace_tally: csa_loop |
| shaper loop phase margin, deg | >= 60 | 83.9 | 84.1 | 83.8 | schematic (pt_disc extracted) | pace_tally: shaper_loop |
| VCAL buffer loop phase margin, deg (own row) | >= 60 | 69.2 | 71.2 | 67.7 | schematic (pt_disc extracted) | pace_tally: vcal_loop |
| VGF replica loop phase margin, deg (own row) | >= 60 | 90.9 | 100.7 | 91.8 | schematic (pt_disc extracted) | pace_tally: vgf_loop |
| trim range, smaller end, mV | >= 25 | 32.2 | 34.9 | 30.5 | schematic (pt_disc extracted) | pace_tally: trim |
| largest step error, codes 14 to 18, steps (own row) | <= 0.2 | 0.020 | 0.129 | 0.021 | schematic (pt_disc extracted) | pace_tally: trim |
| offset after calibration, worst of 20 seeds, mV | <= 2 | 1.02 | 1.33 | 1.02 | schematic (pt_disc extracted) | pace_tally: offset |
| offset before calibration, worst of 20 seeds, mV | <= 25 (stretch) | 5.55 | 4.14 | 9.92 | schematic (pt_disc extracted) | pace_tally: offset |
| latch decision at 1 mV overdrive, ns | <= 3 at slow (stretch 1.5, missed) | - | 2.95 | - | schematic (pt_disc extracted) | pace_tally: decision |
| latch decision at 1 mV overdrive, ns | <= 3 at slow | - | 2.94 | - | extracted | pt_disc: decision |
| frames wrong, fixed trim code | 0 at tt | 0 | - | - | schematic (pt_disc extracted) | pace_tally: frames |
| CAL_DONE after EN, cycles | <= 128 | 39.4 | 39.4 | 39.4 | schematic (pt_disc extracted) | pace_tally: channel |
| missed hits / false hits / hits before CAL_DONE | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | schematic (pt_disc extracted) | pace_tally: channel |
| supply current, uA | <= 500 at tt | 432.6 | - | - | schematic (pt_disc extracted) | pace_tally: channel |
| VREF settled to 1 mV after power-up, us (own row) | <= 1500 | 816 | 1065 | 601 | schematic (pt_disc extracted) | pace_tally: powerup |
| baseline settled to 1 mV after power-up, us (own row) | <= 1500 | 830 | 1079 | 613 | schematic (pt_disc extracted) | pace_tally: powerup |
| trim range at ss with bcs passives, mV (crossing) | >= 25 | - | 28.5 | - | schematic (pt_disc extracted) | crossings: trim at ss_bcs |
| step error at ss with bcs / ff with wcs passives, steps | <= 0.2 | - | 0.170 | 0.017 | schematic (pt_disc extracted) | crossings: trim at ss_bcs, ff_wcs |
| DRC errors (kit deck) / LVS | 0 / match | 0 / match | | | layout | pt_disc: drc, lvs |
| LU.b and wide-metal spacing violations (own rules) | 0 | 0 / 0 | | | layout | `make rules` (layout/rules.py; signoff cannot judge them, see pending) |
| pt_disc area, um2 | - | 9100 | | | layout | pt_disc: figures |
| model agreement, controller bench, reset, flow | locked | pending | | | - | not built yet (`signoff/pending`) |

The crossings at ss with bcs passives and ff with wcs passives stand in the
slow and fast columns of their two rows. The other crossings (slow and cold,
fast and hot at 1.08 V) are recorded by `make crossings` in doc/crossings.md.
doc/extracted.md compares the extracted figures with the all-schematic ones.

## Set-up

Two commands do all of it, from a clone of this repository:

```
make channel    # the whole channel at typical: layout, extraction, simulation, plot (doc/plots/channel_tt.png)
make test       # Python tests, then `signoff run` on each configuration in signoff/, then signoff/pending
```

`.ci/run` installs what the project uses (Python packages from
`requirements.txt`, make if missing) and calls `make test`. On the machine they
need ngspice 45 (with d_cosim), Icarus Verilog, KLayout, Magic and Netgen, the
IHP SG13G2 kit under `$PDK_ROOT`, and **signoff**, the sign-off command this
project is judged by. `signoff run` ends with its verdict on the last line; only
**SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the
verdict is SIGNOFF OPEN. Today `signoff/crossings.toml` ends SIGNOFF PASS,
and `signoff/pace_tally.toml` and `signoff/pt_disc.toml` end SIGNOFF OPEN:
the channel model, the controller's bench, reset test and flow are not built
yet, and signoff cannot judge the own layout rules (their counts are checked
by `make rules` instead).

Records too long for CI are make targets whose results are committed in doc/:
`make trim-curve` (trip point at every trim code, doc/trim_curve.md),
`make crossings` (each block's shortest bench at the crossings of the specified
ranges, doc/crossings.md) and, after `make test`, `make compare-extracted`
(schematic against extracted pt_disc, doc/extracted_table.md, explained in
doc/extracted.md).

## Pins and use

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| DET | in | detector; positive charge gives a positive pulse at the shaper |
| IREF | in | 5 uA reference current into the pin; it also sets the trim step (IREF x an rppd) |
| VTH | in | threshold at the shaper output (baseline ~0.45 V plus the wanted charge times ~20 mV/fC) |
| CLK | in | 40 MHz frame clock; the latch decides on the rise, the controller takes DOUT on the fall |
| EN | in | high: calibrate, then count. **EN may rise only 1.5 ms or more after VDD and IREF are valid** (the filtered VREF and the baseline settle within 1.07 ms at slow, benches/powerup.sp) |
| HIT | out | 1 in the cycle after each decision that found the shaper output above VTH; held low until CAL_DONE |
| CAL_DONE | out | 1 once the trim code is found, about 40 clock cycles after EN |
| TRIM4..0 | out | the trim code found (16 is mid-scale, about 2.1 mV at the shaper output a step) |

Each rise of EN recalibrates. Keep the detector quiet during the 40 cycles of a
calibration if the best trim is wanted; a 10 fC pulse during the MSB decision
moves the code by at most one step (channel bench). A pulse still in progress
when CAL_DONE rises can give one HIT; the re-arm that prevents it comes with the
controller's next revision (signoff/pending, hit_rearm).

## Layout of the repository

| folder | holds |
|---|---|
| `cells/` | hand-written SPICE, one block a file: pt_bias, pt_csa, pt_shaper, pt_disc (+ _preamp, _latch, _dac), pt_afe, pt_channel |
| `layout/` | pt_disc.py (the drawn core), plot_layout.py, rules.py (LU.b and wide-metal space), merge_fingers.py (parallel fingers of the extracted netlist) |
| `rtl/` | pt_ctrl.sv (controller), its d_cosim wrapper and the SPICE subcircuit around it |
| `benches/` | plain ngspice decks, one a testbench (doc/benches.md says what each writes) |
| `meas/` | measurement code: peak and peaking time, ENC, trip point, trim steps and offset, frames and hits |
| `signoff/` | the sign-off configurations (pace_tally, pt_disc, crossings), the locked limits and the pending list |
| `scripts/` | plots and records (channel plot, trim curve, crossings table, extracted comparison) |
| `tests/` | Python tests, tests/cases/ with the controller's testbench, tests/faults/ with the planted faults |
| `doc/` | blocks.md (block descriptions), benches.md, design_review.rst (review record), records and plots |
| `notes/` | failures.md: each design failure met (symptom, cause, fix) |
