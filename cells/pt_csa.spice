* pt_csa: charge-sensitive amplifier.
*
* Folded cascode, PMOS input pair 2 x 90 uA (IN inverting, VREF the other
* gate), NMOS folding sinks ~107 uA, cascoded PMOS mirror on top (~15 uA a
* branch), single-ended output OUT at VREF. Feedback: Cf = 50 fF cap_cmim and
* Rf, a subthreshold NMOS (drain IN, source OUT, gate VGF) resting near
* Vds = 0 with 150-200 MOhm small-signal (tau_f ~ 8 us); it also carries the
* pair's gate leakage (~50 pA, ~8 mV across it). A positive charge steps OUT down
* by Q/Cf (20 mV/fC) and Rf, with OUT as its source, returns it, faster for
* larger pulses (exponential law). The shaper's pole-zero device is this Rf
* device repeated C1/Cf times on the same VGF.
* The amplifier and the feedback pair are two subcircuits so that the loop
* bench can open the loop between them; pt_csa is the block.
* Current: 185 uA pair + 2 x 15 uA cascode branches + ~25 uA bias = ~240 uA.

.subckt pt_csa VDD VSS IN OUT VREF VGF IB
xamp VDD VSS IN VREF OUT IB pt_csa_amp
xfb  IN OUT VGF VSS pt_csa_fb
.ends pt_csa

* ---- feedback: Cf and Rf ----
.subckt pt_csa_fb IN OUT VGF VSS
* Cf: 5.7 um square, 48.7 fF area + 0.9 fF edge = 49.6 fF (20.2 mV/fC).
* The shaper's C1 is 35 of this same unit.
xcf  IN OUT cap_cmim w=5.7u l=5.7u
* Rf: the unit also used 35 times as Rpz, 4 times in the VREF filter and 9
* times in the VGF replica of pt_bias; 0.3/4 um keeps its drain leakage and
* its gate coupling small. Source = OUT.
xrf  IN VGF OUT VSS sg13_lv_nmos w=0.3u l=4u
.ends pt_csa_fb

* ---- folded-cascode amplifier ----
* INN = IN (inverting), INP = VREF. OUT falls when INN rises.
.subckt pt_csa_amp VDD VSS INN INP OUT IB
* bias: IB sunk by pt_bias (10 uA) ends on this diode
xmpb  IB   IB   VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
* low-pass on the PMOS gate line pg (~2 kHz): a subthreshold PMOS
* pseudo-resistor xrpg (0.15/20 um) from IB to pg and 2 pF. Its gate pgr sits
* one replica Vgs below IB: the replica xrpr (1/1 um, ~90 nA from xrps) makes
* xrpg conduct ~0.7 nA at Vds = 0, ~40 MOhm at every corner, with too little
* Vgs for gate tunnelling (a triode MOS with its gate on a rail leaks nA).
* The tail's gate leakage (tens of pA) drops ~1 mV across it.
* Without the filter the diode's and pt_bias's noise, x18 in the tail, reaches
* IN through the pair's Cgs (IN and VREF see unequal impedances): ~55 e-.
xrpr  pgr  pgr  IB  VDD sg13_lv_pmos w=1u l=1u
xrps  pgr  vsd  VSS VSS sg13_lv_nmos w=0.4u l=16u
* The replica's sink takes its gate from IB alone (xmps 1/20 of the IB diode,
* ~0.5 uA, into a diode of xrps's length at the same density): with its gate on
* vbd it would need the tail on, which needs pg pulled down, which needs this
* current; from a supply ramp that loop held the tail off for milliseconds at
* slow. Now pg follows IB as soon as pt_bias sinks the IB current.
xmps  vsd  IB   VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xmsd  vsd  vsd  VSS VSS sg13_lv_nmos w=2.2u l=16u
xrpg  IB   pgr  pg  VDD sg13_lv_pmos w=0.15u l=20u
xcpg  VDD  pg   cap_cmim w=36.5u l=36.5u
* tail 180 uA = 18 x the diode; moderate inversion, Vds >= 0.15 V at slow
xmpt  tail pg   VDD VDD sg13_lv_pmos w=180u l=0.5u ng=36
* input pair: 320/0.25 um, 32 fingers, 90 uA each: gm ~2.2 mS (gm/Id ~24,
* weak inversion), Cgg ~0.25 pF ~ Cdet/4. Bulk on the common source: no body
* effect, ~45 mV more headroom for the tail at slow.
xm1   f1   INN  tail tail sg13_lv_pmos w=320u l=0.25u ng=32
xm2   f2   INP  tail tail sg13_lv_pmos w=320u l=0.25u ng=32
* folding sinks ~107 uA (92 from the pair, ~15 for the cascode branch: small,
* so the PMOS mirror's gm and noise stay low). L = 4 um: this NMOS has gm/gds
* ~20 at L = 2 um and Vds 0.2 V. Vov ~0.12 V keeps them saturated at
* V(f) ~0.2 V; the output floor V(f) + Vdsat(M5) ~0.28 V leaves ~165 mV
* (~10 fC at Q/1.2 Cf) below VREF.
xm3   f1   vbn  VSS VSS sg13_lv_nmos w=120u l=4u ng=30
xm4   f2   vbn  VSS VSS sg13_lv_nmos w=120u l=4u ng=30
* NMOS cascodes, ~15 uA, weak inversion (Vdsat ~0.1 V); L = 2 um for
* gm/gds ~30 at Vds 0.25 V: the CSA's open-loop gain must stay >> CT/Cf ~27
xm5   OUT  vcn  f1  VSS sg13_lv_nmos w=40u l=2u ng=8
xm6   d2   vcn  f2  VSS sg13_lv_nmos w=40u l=2u ng=8
* PMOS mirror (wide-swing cascode): M7/M8 long, Vov ~0.25 V for low gm
xm7   s7   d2   VDD VDD sg13_lv_pmos w=8u l=2u ng=2
xm8   s8   d2   VDD VDD sg13_lv_pmos w=8u l=2u ng=2
xm9   d2   vcp  s7  VDD sg13_lv_pmos w=20u l=0.5u ng=4
xm10  OUT  vcp  s8  VDD sg13_lv_pmos w=20u l=0.5u ng=4
* bias branches
* vbn: 11 uA (9 from xmb1, 2 from the filter's replica xrbs) into a 1/10 sink
* replica (three of the sinks' 4 um fingers): sinks ~107 uA, of which the pair
* takes 92 and the cascode branch ~15. A larger branch current makes the
* cascodes' sources stiffer, so less of the sinks' common noise reaches the
* output through the two sides' unequal loads.
xmb1  vbd  pg   VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
xmb2  vbd  vbd  VSS VSS sg13_lv_nmos w=12u l=4u ng=3
* ... then low-passed (~40 kHz): NMOS pseudo-resistor xrbn (0.15/15 um) on a
* replica gate (xrbr, 1/1 um at 2 uA): ~20 nA at Vds = 0, ~1.3 MOhm, enough
* for the sinks' gate leakage (up to ~4 nA at 85 C) with a few mV of drop.
* Unfiltered, the diode's and xmb1's noise x10 in the sinks cost ~45 e-.
xrbs  vbg  pg   VDD VDD sg13_lv_pmos w=2u l=0.5u
xrbr  vbg  vbg  vbd VSS sg13_lv_nmos w=1u l=1u
xrbn  vbd  vbg  vbn VSS sg13_lv_nmos w=0.15u l=15u
xcbn  vbn  VSS  cap_cmim w=44.7u l=44.7u
* vcn: 5.5 uA (with the replica's 1 uA) into a low-density diode:
* vcn ~ V(f) + Vgs(cascode), low-passed the same way (replica 1 uA, ~10 nA,
* ~2.6 MOhm, 2 pF: ~30 kHz)
xmb3  vcd  pg   VDD VDD sg13_lv_pmos w=4u l=0.5u
xmb4  vcd  vcd  VSS VSS sg13_lv_nmos w=2u l=4u
xrcs  vcg  pg   VDD VDD sg13_lv_pmos w=1u l=0.5u
xrcr  vcg  vcg  vcd VSS sg13_lv_nmos w=1u l=1u
xrcn  vcd  vcg  vcn VSS sg13_lv_nmos w=0.15u l=15u
xccn  vcn  VSS  cap_cmim w=36.5u l=36.5u
* vcp: 3.7 uA (one sink-diode finger) pulled through a low-density PMOS diode:
* vcp ~ VDD - |Vgs(M10)| - 0.3 V
xmb5  vcp  vbd  VSS VSS sg13_lv_nmos w=4u l=4u
xmb6  vcp  vcp  VDD VDD sg13_lv_pmos w=2u l=4u
* output compensation: 100 fF keeps the loop's unity gain (~30 MHz) below the
* folding-node pole with >= 65 deg at slow (~66 deg without it)
xco   OUT  VSS  cap_cmim w=8.2u l=8.2u
* estimated wire loads
cw_inn  INN  VSS 20f
cw_out  OUT  VSS 10f
cw_f1   f1   VSS 10f
cw_f2   f2   VSS 10f
cw_tail tail VSS 10f
.ends pt_csa_amp
