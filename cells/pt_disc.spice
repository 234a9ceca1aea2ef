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
xsa   INP  CALB GP   VSS sg13_lv_nmos w=2u l=0.13u   $ 13 kOhm at slow, 0.1 ns into the 0.9 um2 pair
xsb   VTH  CALB GN   VSS sg13_lv_nmos w=2u l=0.13u
xsc   VCAL CALN GP   VSS sg13_lv_nmos w=2u l=0.13u
xsd   VCAL CALN GN   VSS sg13_lv_nmos w=2u l=0.13u
xsf   INP  CALM GP   VSS sg13_lv_nmos w=2u l=0.13u
xse   VBL  CALM GN   VSS sg13_lv_nmos w=2u l=0.13u

* equal high-frequency load on both preamp inputs
* The latch kicks the preamp outputs by ~100 mV at each CK rise, and the
* pair's Cgd carries it to GP and GN during the decision. INP's 2 kOhm and
* VTH's 1 pF load the two sides unequally and moved the counting trip point
* by half a step against the calibration's, where both sides sit on VCAL.
xcgp  GP   VSS cap_cmim w=4.5u l=4.5u $ ~30 fF: more slows the INP side at slow (memory)
xcgn  GN   VSS cap_cmim w=4.5u l=4.5u

* blocks
xpre  VDD VSS GP GN OUTP OUTN IB_PRE MP MN pt_disc_preamp
xlat  VDD VSS OUTP OUTN CK DOUT pt_disc_latch
xdac  VDD VSS IB_PRE CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MP MN DVP DVN pt_disc_dac
.ends pt_disc
