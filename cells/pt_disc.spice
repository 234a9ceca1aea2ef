* ==========================================================================
* pt_disc.spice   discriminator: input switches, preamp, latch, trim DAC
* ==========================================================================
.subckt pt_disc VDD VSS INP VTH VCAL CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_PRE DOUT DVP DVN MODE VBL

* CAL and MODE complements
xcin  CALB  CAL   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcip  CALB  CAL   VDD VDD sg13_lv_pmos w=1u l=0.13u
xmdn  MODEB MODE  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmdp  MODEB MODE  VDD VDD sg13_lv_pmos w=1u l=0.13u

* switch selects: CALN = CAL and not MODE, CALM = CAL and MODE
xnan1 CALN  CALB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnan2 CALN  MODE  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnap1 CALN  CALB  nap VDD sg13_lv_pmos w=2u l=0.13u     $ series pair, twice the inverter's width
xnap2 nap   MODE  VDD VDD sg13_lv_pmos w=2u l=0.13u
xnbn1 CALM  CALB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnbn2 CALM  MODEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnbp1 CALM  CALB  nbp VDD sg13_lv_pmos w=2u l=0.13u
xnbp2 nbp   MODEB VDD VDD sg13_lv_pmos w=2u l=0.13u

* input switches, three of one size on each preamp input
* xsf doubles xsa so that GP and GN carry the same switch charge and load.
* Counting: INP and VTH while CAL is low. Mode 0 calibration: both on VCAL.
* Mode 1 calibration: INP stays on the shaper, VTH's side goes to VBL.
xsa   INP  CALB GP   VSS sg13_lv_nmos w=4u l=0.13u ng=2   $ 6.6 kOhm at slow, 1 ns into the pair
xsb   VTH  CALB GN   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsc   VCAL CALN GP   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsd   VCAL CALN GN   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsf   INP  CALM GP   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xse   VBL  CALM GN   VSS sg13_lv_nmos w=4u l=0.13u ng=2

* blocks
xpre  VDD VSS GP GN OUTP OUTN IB_PRE pt_disc_preamp
xlat  VDD VSS OUTP OUTN CK DOUT pt_disc_latch
xdac  VDD VSS IB_PRE CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN DVP DVN pt_disc_dac
.ends pt_disc
