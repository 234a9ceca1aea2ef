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

RESULTS_TABLE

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
verdict is SIGNOFF OPEN, which is the verdict today.

Records too long for CI are make targets whose results are committed in doc/:
`make trim-curve` (trip point at every trim code, doc/trim_curve.md) and
`make crossings` (each block's shortest bench at the crossings of the specified
ranges, doc/crossings.md).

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
