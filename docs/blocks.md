# pace-tally blocks: pins, levels and conventions

This page is the contract between the blocks in `cells/`. Each block is one
hand-written SPICE file; the sizes and the reasons for them are in comments
beside the devices.

## Common rules

- Devices: `sg13_lv_nmos` / `sg13_lv_pmos` (d g s b; w, l, ng), `rppd` and
  `rhigh` (1 2 bn; w, l, b), `cap_cmim` (PLUS MINUS; w, l; PLUS is the top
  plate). No ideal source, switch, delay or amplifier inside or between blocks,
  no `m=` on a pt_ subcircuit (repeat the instance), estimated wire loads as
  named capacitors `cw_<net>`.
- Supplies: VDD 1.08 to 1.32 V, VSS 0 V. Temperature -20 to 85 C.
- Bias: pt_bias takes IREF = 5 uA into its pin and *sinks* a current from each
  block's IB pin. Every block ends its IB pin on a local diode-connected PMOS
  (gate = drain = IB, source VDD) and mirrors locally from it.

| pin | current sunk by pt_bias | block |
|---|---|---|
| IB_CSA | 10 uA | pt_csa |
| IB_SH | 5 uA | pt_shaper |
| IB_PRE | 5 uA | pt_disc |

- VREF: one reference, about 0.45 V, for the CSA and the shaper (so the Rf and
  Rpz devices rest at Vds = 0). It is low-pass filtered inside pt_bias: its noise
  and any step on it enter with the CSA's noise gain, 1 + CT/Cf ~ 20, so nothing
  switches on VREF. Its settling after power-up sets the least time from a valid
  supply to EN (pin table in the README; benches/powerup.sp).
- VCAL: the same reference ahead of the filter, at the low-impedance output of
  pt_bias's buffer, for the discriminator's calibration switches. It differs from
  VREF by the gate-leakage drop across the filter (a few mV).
- VGF: gate bias for the CSA feedback device Rf and its repeats Rpz in the
  shaper, from a replica whose source sits at the VREF level.

## Pins

```
.subckt pt_bias    VDD VSS IREF IB_CSA IB_SH IB_PRE VREF VCAL VGF
.subckt pt_csa     VDD VSS IN OUT VREF VGF IB
.subckt pt_shaper  VDD VSS IN OUT VREF VGF IB
.subckt pt_disc    VDD VSS INP VTH VCAL CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_PRE DOUT
.subckt pt_afe     VDD VSS DET IREF VTH CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUT
.subckt pt_channel VDD VSS DET IREF VTH CLK EN HIT CAL_DONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
```

pt_disc is one leaf with four files: `pt_disc.spice` (input switches, the
level above), `pt_disc_preamp.spice`, `pt_disc_latch.spice` (clocked latch, SR
latch, output buffer) and `pt_disc_dac.spice` (trim DAC, gm-replica unit
current, half-step cell).

## Polarity and levels

- Positive charge (current into DET) steps the CSA output down by Q/Cf; the
  shaper output rises above its baseline (about VREF).
- DOUT = 1 when INP > VTH + offset, decided on the CK rise; the SR latch holds
  DOUT while the latch resets (CK low).
- CAL = 1: both preamp inputs leave INP and VTH through matched switches and sit
  on VCAL; the half-step cell is on.
- TRIM: a larger code raises the trip point (DOUT = 1 needs a larger INP - VTH).
  One code step is about 2.0 mV at INP; code 16 is mid-scale; the range is about
  +-31 mV. The half-step cell, on while CAL = 1, lowers the trip point by half a
  code step, so the successive approximation ends on the code nearest zero.
- Digital inputs of the analog blocks (CK, CAL, TRIM) are CMOS levels
  from kit standard cells; DOUT drives a kit standard cell.

## Controller (rtl/pt_ctrl.sv)

`module pt_ctrl(input clk, en, comp, output hit, cal_done, cal, output [4:0] trim)`.
EN passes a two-flop synchroniser; EN low resets everything at once (HIT,
CAL_DONE, CAL low, TRIM 16). On a synchronised rise: CAL = 1, 8 cycles of
wait for the preamp inputs to settle on VCAL; for bits 4 to 0:
set the trial bit, wait one cycle, take three comparisons, keep the bit by
majority; CAL = 0, wait 4 cycles, CAL_DONE = 1. comp is captured on the CLK
fall; the controller acts on the CLK rise. HIT = registered comp AND CAL_DONE.
A trial bit is kept when comp = 1 (trip point still below zero).

The d_cosim wrapper `rtl/pt_ctrl_cosim.sv` has one input vector
`{clk, en, comp}` and one output vector
`{hit, cal_done, cal, trim[4:0]}`; `rtl/pt_ctrl_cosim.spice` holds
the subcircuit `pt_ctrl` around it with its bridges, each bridge reading or
driving a kit standard cell, never an analog node.
