# Extracted against schematic

pt_disc is the one drawn block. `make compare-extracted`, after a whole
`make test`, reruns the offset, decision, memory, trim and trim_curve benches
with pt_disc from its schematic (`signoff sim ... --schematic`, the other
blocks are schematic in both runs) and compares them with the sign-off run,
where pt_disc is the merged extracted netlist (Magic, capacitance only). It
also reruns the crossing configuration's trim and trim_curve benches (ss with
bcs passives, ff with wcs passives) on the schematic. The table it writes is
doc/extracted_table.md.

## Revision B

The comparison was not rerun for the discriminator's revision B, so
doc/extracted_table.md and the sections after this one still hold revision
A. The figures below come from single runs made while revision B was drawn;
each names its schematic, because the input capacitors changed from 100 to 60
to 30 fF on the way.

| row | corner | schematic | extracted | change | why |
|---|---|---|---|---|---|
| decision | slow | 1.27 ns (100 fF input capacitors) | 1.33 ns (30 fF) | +5 % | the latch and preamplifier nodes carry a few fF of wiring each (OUTP and OUTN 12 fF in all, doc/preamp_budget.md); revision A lost 34 % here |
| memory | slow | -0.12 mV (60 fF) | -0.23 mV (60 fF), -0.17 mV (30 fF) | +92 % | the part of the memory that the extracted core adds is the VTH residue of the INP step (0.08 mV each way on the drawn core), and the input capacitors slow INP's side where its switch is near cut-off; without them the drawn core gave -0.15 mV (notes/failures.md) |
| kick_vth | fast | 0.10 mV (60 fF) | 0.09 mV (30 fF) | -10 % | less capacitor, less of the INP step held on GN |
| trim_curve_dnl | slow | 0.18 step (no input capacitors) | 0.16 step (30 fF) | -11 % | the top codes' steps grow on both netlists, because the tail leaves saturation at slow (notes/failures.md); the capacitors and wiring do not take part |

At tt and fast the largest error of any of the 31 steps is 0.08 and 0.03 step
on the drawn core, against 0.02 on the schematic without the input
capacitors.

## What the extraction adds (revision A)

Capacitance only: at DC the extracted core is the schematic, device for
device (LVS match; pt_disc has no resistor or capacitor, drawn or in the
schematic, tests/test_layout_sizes.py). Everything
that moves is dynamic. The largest wiring loads sit on the preamplifier
outputs, the latch inputs: 29 fF on OUTP and 32 fF on OUTN, 5.5 fF of it
between them (summed from build/extracted/pt_disc_merged.spice); the inputs
INP and VTH carry 1 to 2 fF.

## Changes above 10 % (revision A)

| row | corner | schematic | extracted | change | why |
|---|---|---|---|---|---|
| decision | slow | 2.21 ns | 2.95 ns | +34 % | the preamplifier outputs, the latch inputs, settle more slowly with 29 to 32 fF of wiring each, so after each 20 mV cycle of the opposite sign the 1 mV decision starts further from balance (notes/failures.md, decision on the drawn core). Met against 3 ns with 0.06 ns of margin; the stretch limit of 1.5 ns is missed on both netlists |
| offset_trimmed | slow | 1.17 mV | 1.33 mV | +13 % | one probe step of the offset bench (0.156 mV). The 20 mismatch draws are not the same chips in the two runs (the extracted netlist holds other devices, so a seed draws other values), and the worst of 20 moves by a step or two between draws; the rms over the 20 draws is 0.62 and 0.73 mV |
| offset_untrimmed | slow, fast | 3.52, 7.58 mV | 4.14, 9.92 mV | +18 %, +31 % | other draws, as above. Over all 60 draws the rms untrimmed offset is 2.95 mV on the schematic and 3.03 mV extracted; this is a stretch row (met, at most 25 mV) |
| trim_dnl | tt, fast, ff_wcs (crossing) | 0.032, 0.028, 0.019 step | 0.020, 0.021, 0.017 step | -37 %, -27 %, -13 % | about 0.01 of a step either way, the size of the trim bench's bisection resolution (0.02 mV) against a 2 mV step plus the scatter described below |
| trim_dnl | slow | 0.041 step | 0.129 step | +212 % | see below |
| trim_dnl | ss_bcs (crossing) | 0.017 step | 0.170 step | +905 % | see below |

ENC and supply current move by less than 0.1 %: the discriminator's input
switches load the shaper output with nearly the same capacitance drawn or not,
and capacitance does not change the supply current.

## Trim step error on the extracted core (revision A)

At tt and fast the largest deviation of a step between codes 14 and 18 stays
near 0.02 of a step, as on the schematic. At slow and at the crossing ss with
bcs passives it grows to 0.13 and 0.17 of a step (limit 0.2, met). It is not
a weight error of one DAC cell: the two steps that switch bit 0 on alone
(codes 14 to 15 and 16 to 17) are 2.25 and 2.01 mV at slow (1.56 and 1.82 mV
at ss with bcs passives), so one cell gives two different steps. The capacitance on the preamplifier outputs
is not its cause either: the schematic with 23 fF and 26 fF added to ground
on OUTP and OUTN and 5.5 fF between them gives 0.045 of a step at slow (trim
bench, one run). The extra load that does cause it is not found; a trip point
that moves by 0.1 to 0.2 mV with the order of the bench's probes, as the
latch's decision memory once did on the schematic (notes/failures.md), would
give this pattern, but that is not shown. The trimmed offset, which the same
latch and DAC set, is met at every corner with its 20 draws (1.33 mV at
worst against 2 mV).
