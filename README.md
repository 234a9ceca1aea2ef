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

The table below holds every row of the sign-off configurations with the worst
value at each corner (and over the 20 mismatch seeds of the offset rows) from
the last whole run, as written to `build/signoff/<configuration>/spec/values.csv`
and turned into this table by `scripts/results_table.py`. The source column
says where a figure comes from. Every transistor bench holds pt_disc (at least
as the shaper's load) and simulates its extracted netlist (Magic, capacitance
only), while pt_bias, pt_csa and pt_shaper stay schematic; signoff calls such a
run "on the schematic". Model figures come from the real-number channel model
(`model/`) with parameters fitted to transistor runs at the same corner. The
controller's rows come from Icarus (RTL) and from the routed layout.

<!-- results_table.py corners: begin -->
<!-- results_table.py corners: end -->

The crossings at ss with bcs passives and ff with wcs passives stand in the
slow and fast columns of their rows. The other crossings are recorded by
`make crossings` in doc/crossings.md, and doc/extracted.md compares the
extracted figures with the all-schematic ones. The rows lu_b and
wide_metal_space are counted by `make rules` (layout/rules.py, 0 and 0), which
`make test` runs, because signoff refuses their command bench (see
signoff/pending). doc/datasheet.md gives the characteristics as a datasheet,
with the noise contributions, the threshold range, the main curves and the
area.

## Set-up

Two commands do all of it, from a clone of this repository:

```
make channel    # the whole channel at typical: layout, extraction, simulation, plot (doc/plots/channel_tt.png)
make test       # Python tests, then `signoff run` on each configuration in signoff/, then signoff/pending
```

`.ci/run` installs what the project uses (Python packages from
`requirements.txt`, make if missing) and calls `make test`. On the machine they
need ngspice 45 (with d_cosim), Icarus Verilog, KLayout, Magic and Netgen,
OpenROAD, Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2),
the IHP SG13G2 kit under `$PDK_ROOT`, and **signoff**, the sign-off command
this project is judged by. `signoff run` ends with its verdict on the last
line, and only **SIGNOFF PASS** is signed off. Today
`signoff/pace_tally.toml` and `signoff/crossings.toml` end SIGNOFF PASS, and
`signoff/pt_disc.toml` ends SIGNOFF OPEN: its two own layout-rule rows stand in
`signoff/pending` because signoff refuses their command bench, and `make
rules` holds their counts at 0 instead.

Records too long for CI are make targets whose results are committed in doc/:

| target | record |
|---|---|
| `make trim-curve` | trip point at every trim code (doc/trim_curve.md) |
| `make crossings` | each block's shortest bench at the crossings of the specified ranges (doc/crossings.md) |
| `make compare-extracted` | schematic against extracted pt_disc, after `make test` (doc/extracted_table.md, explained in doc/extracted.md) |
| `make model-linearity` | peak from 0.25 to 10 fC, transistors against the model (doc/model_linearity.md) |
| `make model-records` | trimmed offset over 1,000 draws and calibration with a pulse at every cycle, on the model (doc/model_offset.md, doc/model_calibration.md) |
| `make datasheet` | threshold range, decision time against overdrive, noise contributions, area and plots, after `make test` (doc/datasheet.md) |

## Pins and use

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| DET | in | detector; positive charge gives a positive pulse at the shaper |
| IREF | in | 5 uA reference current into the pin; it also sets the trim step (IREF x an rppd) |
| VTH | in | threshold at the shaper output (baseline ~0.45 V plus the wanted charge times ~20 mV/fC) |
| CLK | in | 40 MHz frame clock; the latch decides on the rise, the controller takes DOUT on the fall |
| EN | in | high: calibrate, then count. **EN may rise only 1.5 ms or more after VDD and IREF are valid** (the filtered VREF and the baseline settle within 1.07 ms at slow, benches/powerup.sp) |
| HIT | out | 1 in the cycle after each decision that found the shaper output above VTH; armed by the first decision below VTH after CAL_DONE |
| CAL_DONE | out | 1 once the trim code is found, about 40 clock cycles after EN |
| TRIM4..0 | out | the trim code found (16 is mid-scale, about 2.1 mV at the shaper output a step) |

Each rise of EN recalibrates. Keep the detector quiet during the 40 cycles of a
calibration if the best trim is wanted; a 10 fC pulse during the MSB decision
moves the code by at most one step (channel bench). A pulse still in progress
when CAL_DONE rises gives no HIT, because HIT is armed only by the first
decision below VTH after CAL_DONE (channel bench, settle_hits).

## Layout of the repository

| folder | holds |
|---|---|
| `cells/` | hand-written SPICE, one block a file: pt_bias, pt_csa, pt_shaper, pt_disc (+ _preamp, _latch, _dac), pt_afe, pt_channel |
| `layout/` | pt_disc.py (the drawn core), plot_layout.py, rules.py (LU.b and wide-metal space), merge_fingers.py (parallel fingers of the extracted netlist) |
| `rtl/` | pt_ctrl.sv (controller), its d_cosim wrapper and the SPICE subcircuit around it |
| `model/` | real-number SystemVerilog model of the channel (front end, discriminator, top around pt_ctrl) and its bench script |
| `tb/` | SystemVerilog testbenches: the controller's self-checking bench, its reset test and the model's benches |
| `flow/` | the controller's OpenROAD flow: design configuration, constraints and the script that runs and times it |
| `benches/` | plain ngspice decks, one a testbench (doc/benches.md says what each writes) |
| `meas/` | measurement code: peak and peaking time, ENC, trip point, trim steps and offset, frames and hits |
| `signoff/` | the sign-off configurations (pace_tally, pt_disc, crossings), the locked limits and the pending list |
| `scripts/` | plots and records (channel plot, trim curve, crossings table, extracted comparison) |
| `tests/` | Python tests, tests/cases/ with inputs the project writes, tests/faults/ with the planted faults |
| `doc/` | blocks.md (block descriptions), benches.md, design_review.rst (review record), records and plots |
| `notes/` | failures.md: each design failure met (symptom, cause, fix) |
