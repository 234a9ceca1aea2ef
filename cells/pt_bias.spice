* pt_bias: mirror tree, filtered reference VREF and the Rf gate bias VGF.
*
* IREF (5 uA, into the pin) sets every current. The IB_* pins are sunk:
* each block ends its pin on its own PMOS diode and mirrors from it.
*   IB_CSA 10 uA, IB_SH 5 uA, IB_PRE 5 uA.
* VREF = IREF copy x rppd (~0.45 V), buffered by a unity-gain OTA (VCAL),
* then low-pass filtered by a pseudo-resistor (four Rf devices in parallel on
* VGF, ~40 MOhm at Vds = 0) into 3 pF cmim: pole near 1.3 kHz, so the buffer
* and the rppd noise sit far below the shaper band. VREF feeds only the CSA and
* shaper reference inputs: the CSA repeats any step on it with its noise gain,
* 1 + CT/Cf ~ 20, so nothing switches on this node. Its power-up settling sets
* the least time from a valid supply to EN (benches/powerup.sp).
* VCAL: the buffer output, a pin: the same reference unfiltered and at low
* impedance, for the discriminator's calibration switches: their charge lands
* here, never on VREF. It differs from VREF by the gate leakage drop across the
* filter (a few mV), a common-mode shift the discriminator rejects.
* VGF: replica of the Rf device (9 copies, sources on VCAL, held saturated)
* fed a nA current from a ratio chain off IREF: each Rf copy resting at Vds = 0
* then conducts gds = I_copy/UT (weak inversion), ~150 MOhm at 27 C; it follows
* UT/IREF at every corner.
* No self-biased loop: no start-up circuit is needed.
.subckt pt_bias VDD VSS IREF IB_CSA IB_SH IB_PRE VREF VCAL VGF

* ---- NMOS reference: IREF into a long diode (Vgs ~0.45 V at 5 uA) ----
* unit = 2 um x 4 um finger; L = 4 um for matching and output resistance.
xmn0   IREF   IREF VSS VSS sg13_lv_nmos w=4u l=4u ng=2
* block currents: 10 uA = 4 fingers, 5 uA = 2 fingers
xmncsa IB_CSA IREF VSS VSS sg13_lv_nmos w=8u l=4u ng=4
xmnsh  IB_SH  IREF VSS VSS sg13_lv_nmos w=4u l=4u ng=2
xmnpre IB_PRE IREF VSS VSS sg13_lv_nmos w=4u l=4u ng=2
* 5 uA into the local PMOS reference
xmnp   pd     IREF VSS VSS sg13_lv_nmos w=4u l=4u ng=2

* ---- PMOS reference (5 uA) and its copies ----
* diode: 4 fingers of 2.5 um, L = 1 um (Vdsat ~0.1 V: the buffer tail keeps
* Vds ~0.13 V at slow)
xmpd   pd   pd VDD VDD sg13_lv_pmos w=10u l=1u ng=4
* 5 uA into the reference resistor
xmpr   vr   pd VDD VDD sg13_lv_pmos w=10u l=1u ng=4
* 30 uA tail of the buffer OTA
xmpt   bt   pd VDD VDD sg13_lv_pmos w=60u l=1u ng=24

* ---- reference resistor: 5.5 uA x 81 kOhm = 0.45 V (rppd, 260 Ohm/sq) ----
* 313 squares (5.5 uA from the mirror at Vds 0.45 V), w = 1 um; its noise is
* removed by the filter below.
xrr    vr VSS VSS rppd w=1u l=313u b=0

* ---- buffer OTA: PMOS pair 2 x 15 uA, NMOS mirror, unity gain ----
* pair wide (weak inversion) with bulks on their source (no body effect):
* the tail keeps Vds ~0.15 V at slow. gm ~0.37 mS into ~100 fF: the
* discriminator's switch charge on VCAL settles within a few ns.
xmb1   bm   vr    bt bt sg13_lv_pmos w=60u l=0.5u ng=12
xmb2   VCAL VCAL bt bt sg13_lv_pmos w=60u l=0.5u ng=12
xmb3   bm   bm    VSS VSS sg13_lv_nmos w=6u l=2u ng=3
xmb4   VCAL bm   VSS VSS sg13_lv_nmos w=6u l=2u ng=3
* output pole: holds VCAL against the calibration switches' charge
xcb    VCAL VSS cap_cmim w=8u l=8u

* ---- VREF filter: four Rf devices in parallel on VGF, 3 pF to VSS ----
* The gates of the PMOS pairs on VREF leak 40-80 pA each (gate-overlap
* tunnelling, 27-85 C); this element must pass that with a few mV of drop:
* 4 x 0.17 nA of forward current at Vds = 0, ~40 MOhm, pole ~1.3 kHz.
* Its current noise sqrt(2q(I + 2 IF)) on 3 pF lies at ~7 nV/rtHz at 100 kHz,
* falling as 1/f through the shaper band.
xmf1   VCAL VGF VREF VSS sg13_lv_nmos w=0.3u l=4u
xmf2   VCAL VGF VREF VSS sg13_lv_nmos w=0.3u l=4u
xmf3   VCAL VGF VREF VSS sg13_lv_nmos w=0.3u l=4u
xmf4   VCAL VGF VREF VSS sg13_lv_nmos w=0.3u l=4u
xcf    VREF VSS cap_cmim w=44.7u l=44.7u


* ---- VGF: nA chain off IREF, then the Rf replica ----
* Ratios from identical unit fingers only (parallel units in the diode, series
* units at the output: in weak inversion a stack of k units acts as one unit
* of length kL), so the ratios hold at every corner.
* 5 uA -> 1/8 -> 625 nA -> 1/20 -> 31 nA -> 1/10 -> 3.1 nA -> 1/2 -> 1.56 nA.
* stage 1: MN0 (2 fingers of 2 um) -> stack of 4 single 2 um fingers
xmc1a  c1   IREF c1b VSS sg13_lv_nmos w=2u l=4u
xmc1b  c1b  IREF c1c VSS sg13_lv_nmos w=2u l=4u
xmc1c  c1c  IREF c1d VSS sg13_lv_nmos w=2u l=4u
xmc1d  c1d  IREF VSS VSS sg13_lv_nmos w=2u l=4u
* stage 2: PMOS diode of 4 units (1 um x 4 um) -> stack of 5 units
xmc2   c1   c1   VDD VDD sg13_lv_pmos w=4u l=4u ng=4
xmc3a  c3   c1   c3b VDD sg13_lv_pmos w=1u l=4u
xmc3b  c3b  c1   c3c VDD sg13_lv_pmos w=1u l=4u
xmc3c  c3c  c1   c3d VDD sg13_lv_pmos w=1u l=4u
xmc3d  c3d  c1   c3e VDD sg13_lv_pmos w=1u l=4u
xmc3e  c3e  c1   VDD VDD sg13_lv_pmos w=1u l=4u
* stage 3: NMOS diode of 2 units (1 um x 4 um) -> stack of 5 units
xmc4   c3   c3   VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xmc5a  c5   c3   c5b VSS sg13_lv_nmos w=1u l=4u
xmc5b  c5b  c3   c5c VSS sg13_lv_nmos w=1u l=4u
xmc5c  c5c  c3   c5d VSS sg13_lv_nmos w=1u l=4u
xmc5d  c5d  c3   c5e VSS sg13_lv_nmos w=1u l=4u
xmc5e  c5e  c3   VSS VSS sg13_lv_nmos w=1u l=4u
* stage 4: PMOS diode of 1 unit -> stack of 2 units, into the replica drain
xmc6   c5   c5   VDD VDD sg13_lv_pmos w=1u l=4u
xmc7a  rd   c5   c7b VDD sg13_lv_pmos w=1u l=4u
xmc7b  c7b  c5   VDD VDD sg13_lv_pmos w=1u l=4u
* replica: 9 copies of the Rf device, gate VGF, sources on VCAL, 1.56 nA in
* all: 0.17 nA each -> Rf = UT/0.17 nA ~ 150 MOhm at 27 C.
* The drain rd drives the follower xmfo, so the replica sits at
* Vds = Vgs + Vgs(xmfo) and stays saturated even at fast and 85 C, where the
* replica's own Vgs is only ~30 mV (a plain diode would then be in triode).
xmr1   rd VGF VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr2   rd VGF VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr3   rd VGF VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr4   rd VGF VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr5   rd VGF VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr6   rd VGF VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr7   rd VGF VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr8   rd VGF VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr9   rd VGF VCAL VSS sg13_lv_nmos w=0.3u l=4u
* follower: rd -> VGF, 625 nA from a 4-unit stack off IREF (as stage 1)
xmfo   VDD  rd   VGF VSS sg13_lv_nmos w=4u l=1u
xmfb1  VGF  IREF fb2 VSS sg13_lv_nmos w=2u l=4u
xmfb2  fb2  IREF fb3 VSS sg13_lv_nmos w=2u l=4u
xmfb3  fb3  IREF fb4 VSS sg13_lv_nmos w=2u l=4u
xmfb4  fb4  IREF VSS VSS sg13_lv_nmos w=2u l=4u
* dominant pole of the replica loop at rd (loop gain ~40, unity ~10 kHz,
* far below the follower pole on VGF)
xcrd   rd   VSS cap_cmim w=18u l=18u
* VGF decoupling: holds the gate against the Rf and Rpz channel coupling
xcg    VGF VSS cap_cmim w=14u l=14u

* estimated wire loads
cw_vref  VREF  VSS 30f
cw_vgf   VGF   VSS 30f
cw_vcal  VCAL  VSS 10f
.ends pt_bias
