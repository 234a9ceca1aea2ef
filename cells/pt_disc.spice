* pt_disc: discriminator of the pace-tally channel (hand-written).
* Input switches, preamplifier, clocked latch with its set-reset latch, and the
* five-bit trim DAC (pt_disc_preamp, pt_disc_latch, pt_disc_dac).
* DOUT = 1 when INP > VTH + offset, decided on the CK rise and held while CK is
* low. While CAL = 1 both preamp inputs leave INP and VTH and sit on VCAL (the
* channel's reference, unfiltered, from pt_bias's buffer), and the
* half-step cell is on. A larger TRIM code raises the trip point by ~2 mV a step.
.subckt pt_disc VDD VSS INP VTH VCAL CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_PRE DOUT
* ---- Input switches: four matched NMOS switches, so both preamp inputs see
* the same charge and resistance in either state. Their charge lands on VCAL, a
* low-impedance buffer output, and on INP and VTH; never on the CSA's filtered
* VREF. NMOS only: no well junction leaks into the inputs at 85 C.
* 4 um: at slow (Vgs 0.6 V, Vt 0.57 V
* with body effect) ~6.6 kOhm, so the ~100 fF preamp input settles within a
* nanosecond and recovers from the latch's kick. Above ~0.6 V (a pulse top far
* above any threshold) the switch cuts off and holds the preamp input high until
* INP comes back.
xcin  CALB CAL  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xcip  CALB CAL  VDD  VDD sg13_lv_pmos w=1u l=0.13u
xsa   INP  CALB GP   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsb   VTH  CALB GN   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsc   VCAL CAL  GP   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsd   VCAL CAL  GN   VSS sg13_lv_nmos w=4u l=0.13u ng=2
* ---- Blocks.
xpre  VDD VSS GP GN OUTP OUTN IB_PRE pt_disc_preamp
xlat  VDD VSS OUTP OUTN CK DOUT pt_disc_latch
xdac  VDD VSS IB_PRE CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN pt_disc_dac
* ---- Estimated wire loads inside the ~40 x 40 um block.
cw_gp   GP   VSS 3f
cw_gn   GN   VSS 3f
cw_outp OUTP VSS 4f
cw_outn OUTN VSS 4f
.ends pt_disc
