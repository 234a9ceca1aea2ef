# pace-tally blocks

## 1. Conventions

Each block is one hand-written SPICE file in `cells/` with the reason for each
size beside its device. Devices are `sg13_lv_nmos` and `sg13_lv_pmos` (d g s b;
w, l, ng), `rppd` (1 2 bn; w, l, b) and `cap_cmim` (PLUS MINUS; w, l, with PLUS
the top plate). No ideal source, switch, delay or amplifier sits inside or
between blocks. A repeated device is a repeated instance, never `m=` on a
subcircuit of the project. Wires between blocks are estimated loads named
`cw_<net>`; a drawn block carries none, because its extracted netlist replaces
them.

The supply is 1.08 to 1.32 V and the temperature range -20 to 85 C. pt_bias
takes IREF = 5 uA into its pin and sinks a current from the IB pin of each
block. Every block ends its IB pin on a local diode-connected PMOS and mirrors
from it.

| pin | current sunk by pt_bias | block |
|---|---|---|
| IB_CSA | 10 uA | pt_csa |
| IB_SH | 5 uA | pt_shaper |
| IB_PRE | 5 uA | pt_disc |

Three references leave pt_bias. VREF (about 0.45 V) is the low-pass filtered
reference of the CSA and the shaper, so their Rf and Rpz devices rest at
Vds = 0. Nothing switches on it, because a step on VREF reaches the CSA output
with the noise gain 1 + CT/Cf (about 20). VCAL is the same level ahead of the
filter, at the low-impedance output of the buffer, and holds the
discriminator's calibration switches. IREF and IRD are the two ends of an rppd
that carries the reference current itself, so their difference (IREF x R,
about 17 mV) follows the rppd sheet alone. It sets the trim step.

## 2. Pins

The subcircuit lines below define every block's pin order.

```
.subckt pt_bias    VDD VSS IREF IB_CSA IB_SH IB_PRE VREF VCAL VGF IRD MODE VBL
.subckt pt_csa     VDD VSS IN OUT VREF VGF IB
.subckt pt_shaper  VDD VSS IN OUT VREF VGF IB
.subckt pt_disc    VDD VSS INP VTH VCAL CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_PRE DOUT DVP DVN MODE VBL
.subckt pt_afe     VDD VSS DET IREF VTH CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUT MODE VBL
.subckt pt_channel VDD VSS DET IREF VTH CLK EN HIT CAL_DONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE VBL
```

pt_disc is one leaf in four files: `pt_disc.spice` (input switches and the
level above), `pt_disc_preamp.spice`, `pt_disc_latch.spice` and
`pt_disc_dac.spice`. In pt_afe its DVP and DVN pins are tied to IREF and IRD.

## 3. Polarity and levels

A positive charge (current into DET) steps the CSA output down by Q/Cf, and
the shaper output rises above its baseline (about VREF). DOUT is 1 when INP is
above VTH plus the offset at the CK rise, and the set-reset latch holds DOUT
while the latch resets (CK low). With CAL = 1 and MODE = 0 both preamplifier
inputs leave INP and VTH through matched switches and sit on VCAL. With CAL = 1
and MODE = 1 the positive input stays on INP and the negative input leaves VTH
for VBL. The half-step unit is on while CAL is 1 in both modes. A larger TRIM code raises the trip point by about 2.1 mV a step at INP, with
code 16 at mid-scale. The half-step unit lowers the trip point by half a step
during calibration, so the successive approximation ends on the code nearest
zero. CK, CAL and TRIM are CMOS levels from kit standard cells, and DOUT drives
a kit standard cell.

## 4. pt_bias

### 4.1 Design

pt_bias derives every bias current and reference level of the channel from the
5 uA reference current IREF. The current enters the IREF pin and flows through
an rppd resistor (xrdv) into a long NMOS diode, whose gate node is IRD. The
drop from IREF to IRD is the reference voltage of the trim DAC, so the DAC step
follows the rppd sheet resistance. NMOS copies of the diode sink the bias
current of each block, and every block ends its IB pin on a PMOS diode of its
own and mirrors locally from it.

A PMOS copy of the reference current drives an 81 kOhm rppd resistor, which
sets the reference level of about 0.45 V. A unity-gain OTA (PMOS pair of
2 x 15 uA, NMOS mirror, output capacitor xcb) buffers this level onto VCAL.
In mode 1 two long NMOS switches at the OTA's input (pt_bias_select) take the
input from VBL instead, so VCAL and VREF follow the chip's common baseline
reference. The switches carry no DC current, and the OTA's own offset stays
in VCAL - VBL (within 5 mV over VBL 0.42 to 0.48 V, vbl testbench).
VCAL is the unfiltered, low-impedance copy of the reference and carries the
charge of the discriminator's calibration switches.

VREF is VCAL low-pass filtered by four Rf-type pseudo-resistors in parallel
(about 40 MOhm at Vds = 0) into 3 pF, which places the pole near 1.3 kHz. The
filter removes the noise of the buffer and of the reference resistor from the
shaper band. It must also pass the gate leakage of the PMOS input pairs on VREF
(40 to 80 pA per gate between 27 and 85 C), which it does with a drop of 2 to
12 mV over the corners (section 4.3). VREF feeds only the reference inputs of the CSA and the shaper.
Nothing switches on VREF, because the CSA repeats any step on it with its noise
gain of about 20. VCAL and VREF differ by the leakage drop across the filter, a
common-mode shift that the discriminator rejects.

VGF is the gate bias of the CSA feedback device Rf, of its 35 repeats Rpz in the
shaper and of the VREF filter devices. Nine copies of the Rf device (the
replica), with their sources on VCAL, draw 1.56 nA from a ratio chain. The
chain divides the reference current by 8, 20, 10 and 2, and every ratio is made
of identical unit fingers, in parallel in each diode and in series stacks at
each output, so the ratios hold at every corner. A source follower (xmfo) takes
the replica drain node rd onto VGF, which closes the loop. Each Rf device
resting at Vds = 0 under this gate bias has a small-signal resistance of
UT/I, about 150 MOhm at 27 C, and follows UT/IREF at every corner. The
follower lifts rd one Vgs above VGF, so the replica stays saturated even at
the fast corner, where its own Vgs is slightly negative.

The block contains no self-biased loop and therefore needs no start-up circuit.
After a supply ramp the filtered VREF settles to 1 mV within 1.07 ms at the slow
corner (powerup testbench), which sets the rule that EN rises no sooner than
1.5 ms after VDD and IREF are valid.

### 4.2 Ports

The block has the following ports.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | 5 uA reference current into the pin |
| IRD | out | gate of the NMOS reference diode; IREF minus IRD is the DAC reference voltage |
| IB_CSA | out | 10 uA sunk from the CSA |
| IB_SH | out | 5 uA sunk from the shaper |
| IB_PRE | out | 5 uA sunk from the discriminator preamplifier |
| VCAL | out | buffered reference, about 0.45 V, for the calibration switches |
| VREF | out | filtered reference for the CSA and shaper |
| VGF | out | gate bias of Rf, Rpz and the VREF filter devices |
| MODE | in | 0: the buffer follows IREF x R; 1: it follows VBL |
| VBL | in | baseline reference common to the chip, used in mode 1 |

### 4.3 Reference levels

The levels below are taken from the operating point of the vgf_loop testbench
on the schematic, with the CSA, shaper and discriminator connected.

| quantity | tt | slow | fast |
|---|---|---|---|
| VCAL, V | 0.446 | 0.460 | 0.423 |
| VREF, V | 0.451 | 0.462 | 0.435 |
| VGF, V | 0.548 | 0.669 | 0.405 |
| replica current, nA | 1.61 | 1.25 | 2.02 |

At the slow corner (1.08 V, -20 C) the replica drain sits at 1.03 V, and the
two-unit PMOS source that feeds it is left with 48 mV. That source then
delivers about 11 % less than its mirror ratio, which raises Rf by the same
proportion at that corner, and the DC gain of the VGF loop falls from about 50
at typical to about 5. The pole-zero cancellation is not affected, because
Rf and Rpz share VGF. A wider follower would restore the headroom at slow but
would push the replica towards triode at the fast corner.

### 4.4 Feedback loops

pt_bias contains two feedback loops. The VCAL buffer is a unity-gain OTA whose
dominant pole is at VCAL. The VGF loop has its dominant pole at rd (xcrd) and a
second pole at VGF, set by the follower's transconductance and the gate
capacitance of every Rf, Rpz and filter device. The loop gain of each was
measured by double injection at a single break (vcal_loop and vgf_loop
testbenches). The VCAL loop is broken at the inverting gate of the buffer and
is measured with CAL high, so the closed calibration switches load VCAL with
both preamplifier inputs. The VGF loop is broken at the replica gates, with
the follower and every gate load on the driving side.

The following table gives the phase margin and the unity-gain frequency of both
loops on the schematic. The limit is 60 degrees at every corner.

| loop | figure | tt | slow | fast |
|---|---|---|---|---|
| VCAL buffer | phase margin, deg | 69.9 | 71.9 | 68.4 |
| VCAL buffer | unity-gain frequency, MHz | 90.3 | 93.4 | 85.3 |
| VGF replica | phase margin, deg | 90.9 | 100.7 | 91.8 |
| VGF replica | unity-gain frequency, kHz | 15.0 | 12.3 | 17.4 |

The margin of the VCAL buffer is set by its NMOS mirror rather than by xcb.
With xcb drawn at a tenth of its size the margin rises slightly (72.1, 74.5
and 71.1 degrees at tt, slow and fast). With the mirror's output device drawn
six times its diode it falls to 55.6, 57.3 and 54.9 degrees, and the planted
fault tests/faults/vcal_mirror_ratio.patch uses this slip.

## 5. pt_csa

The CSA is a folded cascode with a PMOS input pair of 2 x 90 uA (IN inverting,
VREF on the other gate), NMOS folding sinks of about 107 uA and a wide-swing
cascoded PMOS mirror of about 15 uA a branch. Its output rests at VREF. The pair
(320/0.25 um, gm about 2.2 mS in weak inversion) has a gate capacitance near a
quarter of the detector's, and its bulk sits on the common source for headroom
at slow. The folding sinks are 4 um long because this NMOS reaches only
gm/gds of about 20 at 2 um and 0.2 V, and the CSA's open-loop gain must stay
well above CT/Cf (about 27). The output can swing about 165 mV below VREF
(about 10 fC) before the cascode leaves saturation.

Feedback is Cf = 50 fF (cap_cmim, 5.7 um square) and Rf, a subthreshold NMOS
(0.3/4 um) with its drain on IN, its source on OUT and its gate on VGF. Rf rests
near Vds = 0 at 150 to 200 MOhm (a return time constant of about 8 us) and
carries the pair's gate leakage (about 50 pA, 8 mV across it). A positive
charge steps OUT down by Q/Cf, and Rf, with OUT as its source, returns it faster
for larger pulses along its exponential law. The shaper's pole-zero device is
this same Rf unit, repeated C1/Cf times on the same VGF.

The tail, sink and cascode gate lines are low-pass filtered by subthreshold
pseudo-resistors whose gates sit one replica Vgs from the line, so their
resistance is UT/I at every corner and no gate sits on a rail (a triode MOS
with its gate on a rail leaks nA at 85 C). Unfiltered, the noise of the bias
diodes and of pt_bias's mirrors reached IN through the pair's Cgs (about
55 e-). The filter replicas take their sink current from IB alone, so the tail
starts as soon as pt_bias sinks IB. A 100 fF output capacitor keeps the loop's
unity gain (about 30 MHz) below the folding-node pole. The block draws about
240 uA. Amplifier and feedback are two subcircuits, so the loop bench can open
the loop between them.

## 6. pt_shaper

The shaper is an inverting CR-RC stage: IN drives C1 in parallel with Rpz into
R1, which ends on the virtual ground VG of a single-stage OTA (non-inverting
input on VREF) with R2 in parallel with C2 as feedback. R1 C1 = R2 C2 = 200 ns
gives a peaking time near 225 ns with the CSA and the OTA. C1 is 35 units of
the CSA's Cf and Rpz is 35 copies of its Rf device on the same VGF, so
Rpz C1 = Rf Cf and the zero cancels the CSA's return pole at every corner and
amplitude (the copies rest at Vds = 0 like Rf). R2/R1 = 3.5 is e times 1.28:
the 28 % make up the CSA's finite gain into R1 and the OTA's finite loop gain
(about 18 at 1/tau). R1 and R2 are rppd, 115 kOhm and 400 kOhm.

The OTA has a PMOS pair of 2 x 30 uA (1 um long, weak inversion) on a cascoded
NMOS mirror, for a DC gain near 125. A 1 pF output capacitor sets its
gain-bandwidth near 70 MHz, which also cuts its broadband noise there. Its
tail gate is filtered as in pt_csa. OTA and network are two subcircuits, so the
loop bench can open the loop between them.

## 7. pt_disc

### 7.1 Input switches

Six matched NMOS switches (2/0.13 um), three on each preamplifier input,
connect the inputs to INP and VTH, or both to VCAL while CAL is 1 in mode 0,
or to INP and VBL while CAL is 1 in mode 1. Two NOR gates decode CAL and MODE
into the select of each calibration pair, and the extra pair keeps the load of
both inputs equal. Each is about 13 kOhm at slow against 4 fF of pair gate.
NMOS switches leak no well junction current into the inputs at 85 C. Above
about 0.6 V a switch cuts off: on INP (a pulse top) it holds its
preamplifier input high until INP comes back, and on VTH it no longer passes
the threshold, one of the two bounds of the threshold range (datasheet
section 7). Their charge lands on VCAL, a low-impedance buffer output, never
on VREF.

### 7.2 Preamplifier

A PMOS input pair on 20 uA (6/0.15 um in two fingers, W/L 40, weak inversion)
drives rppd loads of 36 kOhm a side, each split into two 18 kOhm halves. The
gain, gm R, is about 4.2 at fast and 5 to 6 at slow. The outputs carry about
12 fF each on the drawn core, so A C_out / gm_in is 0.4 ns at slow, and the
whole input-to-output bandwidth, with the INP network, the resistor bodies
and the middle nodes, gives 1.5 ns (doc/preamp_budget.md). Three choices set
the design.

- The pair is small (0.9 um2 of gate, sigma(Vt) about 2.3 mV, inside the trim
  range). An INP step moves the pair's common source by about half, and the
  common source couples into the VTH-side gate through its Cgs; on a
  10 kOhm, 1 pF VTH line that charge is still there at the next decision.
  Revision A's 10 um2 pair left 0.6 mV; this one leaves 0.1 mV.
- The trim DAC feeds the middle nodes MP and MN. The latch kicks OUTP and
  OUTN by about 100 mV common mode at each CK rise, and the DAC cells'
  switched capacitance on those nodes turned that into a code-dependent
  error; behind the upper 18 kOhm the DAC sees little of the kick.
- Bleed sinks of 6 uA on MP and MN (from a 5 uA copy of IB_PRE) hold the
  outputs near 0.31 V at slow, where the latch's PMOS inputs are strongly on.

The pair's bulks sit on their common source for headroom: inputs near 0.47 V
put the source at about 0.98 V at slow, and the tail keeps 0.1 V. At the trim
curve's top codes, which trip with INP 37 mV above VTH, that falls to 70 mV,
and at slow the tail then leaves saturation (the steps there grow by up to
a quarter). The small pair needs a large gate-source voltage, so a threshold
further above the baseline, which raises both inputs, takes the tail out of
saturation: the other bound of the threshold range.

### 7.3 Latch

The latch is a PMOS-input StrongARM whose inputs sit at the preamplifier's
0.3 V output level. It resets its outputs S and R low while CK is low and
decides on the CK rise. Its input pair (4/0.13 um), cross pairs and tail are
twice revision A's, for the 1.08 V, -20 C corner; the input pair's charge
lands on the 18 kOhm preamplifier outputs and no longer reaches VTH in any
measurable amount (0.07 fC in the 2.3 ns after a CK rise). S and R each drive
one inverter, and the inverters drive a NAND set-reset latch whose inputs idle
high, so DOUT holds through the reset half-cycle. The inverters are always in
the same state while the latch decides, so S and R see equal loads whatever
the stored decision is (a set-reset latch on S and R directly made each
decision bias the next). Their weak NMOS puts their threshold above half the
supply, clear of the common-mode rise of S and R before the latch
regenerates. DOUT is buffered from QB, and a dummy inverter on Q loads both
nodes alike. Larger inverters or set-reset gates loaded S and R and made the
decision slower.

### 7.4 Trim DAC

The step must be a fixed input voltage at every corner. A unit moved from MN
to MP changes OUTP - OUTN by I_u R (it flows through the lower half only), or
I_u / gm at the input, where gm is the preamplifier pair's. The unit current is
therefore made from gm itself. A replica of the preamplifier pair and tail
(same devices, same current) sees the voltage IREF x R between IREF and IRD on
its gates, and the difference of its drain currents, gm IREF R, feeds a
reference of 8 units through a mirror of ratio 1.08, so
I_u = 1.08 gm IREF R / 8 and the step is about IREF R / 7.4 (2.1 to 2.4 mV).
Because IREF is the reference current itself, and not a mirror copy, the step
follows the rppd sheet and the pair's output level alone. The difference is
taken by a 5 um long NMOS mirror and a cascode held by the replica's tail
node, so the mirror's drains stay within a few tens of mV of each other at
every corner.

Every cell is built from one repeated unit: a PMOS source finger (0.5/8 um,
4 um2, sigma(I_u) about 0.8 %) with one finger of each steering switch and one
finger of each of its two switch drivers. Cell N is 2^N such fingers on one
node, so its current, its capacitance on MP and MN and the strength of its
gate drive all scale with its weight. Cells of 1, 2, 4, 8 and 16 units steer
into MN when their bit is 1 (raising the trip point) and into MP when it is 0,
so the difference is (2 code - 31) I_u and the trip point (code - 15.5)
steps. The half-step unit adds one unit into MP while CAL is 1 and into VSS
otherwise.

### 7.5 Layout

pt_disc is drawn by `layout/pt_disc.py` from the kit's PCells, placed and wired
by explicit coordinates (39.94 x 45.4 um, 1,813 um2). The script reads the
four cell files and stops if a drawn size differs from the schematic's. The
matching it needs is drawn as follows.

| group | arrangement |
|---|---|
| preamplifier pair | 2 x 2 common centroid with a dummy at each row end, in its own well tied to the common source; the latch sits straight above it on the same axis |
| DAC replica pair | the same pattern in its own well, beside the DAC mirror (about 30 um from the preamplifier pair) |
| load resistors | one band: dummy, xlp, xln, xln2, xlp2, dummy, so the P and N halves share a centroid and every resistor has neighbours on both sides; the dummies are rppd strips tied to VSS |
| bleed sinks | interdigitated A B B A |
| tail, replica tail and bias copies | xmt and xrt in common centroid in one PMOS row with xmb and xmbr |
| DAC | one row of 40 source units (31 switched, the half-step unit and xref's 8) with two dummies at each end, each bit's units mirrored about the centre; switches and drivers in rows below the load band, away from OUTP and OUTN |
| input capacitors | xcgp and xcgn side by side over the DAC, mirrored about one axis, their Metal5 lower plates one VSS sheet, their top plates wired up to the switch lanes by mirrored routes |
| latch | the two halves mirrored about the axis, each half's nets on their own lanes, S and R each between the other and a CKB track |

Substrate and well ties run in rows between the device rows, and every port
is labelled on metal in the top cell. The extracted netlist is simulated with
its parallel fingers merged into one device each (`layout/merge_fingers.py`)
and its shorted dummies dropped. Its wiring loads on the nodes that set the
speed are small: OUTP and OUTN about 5.6 fF each (doc/preamp_budget.md), S and
R 8.2 and 8.1 fF, X1 and X2 3.2 and 3.1 fF, GP and GN 6.7 and 7.0 fF besides
their capacitors. MP and MN, behind the upper load resistors, carry 28 and
23 fF with 12 fF between them, from the DAC's output tracks.

## 8. pt_afe and pt_channel

pt_afe wires pt_bias, pt_csa, pt_shaper and pt_disc with estimated wire loads
for a 60 x 120 um pixel floorplan (0.2 fF/um on a minimum Metal2 track, plus
pins). pt_channel adds the controller and kit standard-cell buffers at every
digital pin. The controller is the RTL of `rtl/pt_ctrl.sv` run by Icarus in
ngspice's d_cosim. Its bridges read and drive kit cells only. They have
explicit delays (an input pin of a kit flip-flop, 300 ps clock-to-Q, 100 ps
output ramps), and the input bridge has one threshold at VDD/2, because Verilog
would take 0 to x to 1 as two rising edges.

## 9. pt_ctrl

The controller is `module pt_ctrl(input clk, en, comp, output hit, cal_done,
cal, output [4:0] trim)`. EN passes a two-flop synchroniser, and EN low resets
every register at once (HIT, CAL_DONE and CAL low, TRIM 16). A clock edge seen
with EN low clears them too, so no register stays unknown. On a synchronised
rise the sequence below runs, one line a clock cycle count.

| clock rise | action |
|---|---|
| E0 | CAL = 1, 8 cycles for the preamplifier inputs to settle on VCAL |
| E8 | bit 4 on trial (code 10000) |
| each bit | trial set on B0; the decisions made on B0 and B1 are ignored; B2, B3 and B4 are counted; on B5 the bit is kept if at least two were 1, and the next trial bit is set |
| E33 | last bit decided, CAL = 0 |
| E37 | CAL_DONE = 1, after 4 cycles for the inputs to settle on SHP and VTH |

With the synchroniser, CAL_DONE rises 39 to 40 cycles after EN. comp (DOUT,
decided on the CK rise and held by the set-reset latch) is captured on the CLK
fall, half a cycle after the decision, so a new decision never races the
capture. Everything else works on the CLK rise. A trial bit is kept when comp is
1 (the trip point is still below zero).

HIT is the registered decision, gated by an arm flag. The flag is cleared by
reset and set by the first decision below threshold that is captured while
CAL_DONE is 1. A pulse still on the shaper when calibration ends therefore
gives no HIT, and HIT is never 1 while CAL_DONE is 0.
