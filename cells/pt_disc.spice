* ==========================================================================
* pt_disc.spice   discriminator: input switches, preamp, latch, trim DAC
* ==========================================================================
.subckt pt_disc VDD VSS INP VTH VCAL CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_PRE DOUT DVP DVN

* CAL complement
xcin  CALB CAL  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xcip  CALB CAL  VDD  VDD sg13_lv_pmos w=1u l=0.13u

* input switches: INP and VTH, or VCAL while CAL
xsa   INP  CALB GP   VSS sg13_lv_nmos w=4u l=0.13u ng=2   $ 6.6 kOhm at slow, 1 ns into the pair
xsb   VTH  CALB GN   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsc   VCAL CAL  GP   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsd   VCAL CAL  GN   VSS sg13_lv_nmos w=4u l=0.13u ng=2

* blocks
xpre  VDD VSS GP GN OUTP OUTN IB_PRE pt_disc_preamp
xlat  VDD VSS OUTP OUTN CK DOUT pt_disc_latch
xdac  VDD VSS IB_PRE CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN DVP DVN pt_disc_dac
.ends pt_disc
