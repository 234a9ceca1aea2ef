* ==========================================================================
* pt_disc_dac.spice   five-bit trim DAC with gm-replica unit current
* ==========================================================================

* --------------------------------------------------------------------------
* DAC: replica, reference, cells 1-2-4-8-16, half-step unit
* --------------------------------------------------------------------------
.subckt pt_disc_dac VDD VSS IB CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN DVP DVN
* OUTP and OUTN here are the preamplifier's middle nodes MP and MN.

* replica of the preamp pair and tail
xrt   RT  IB   VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4   $ as the preamp tail
xra   RA  DVP  RT  RT  sg13_lv_pmos w=6u l=0.15u ng=2   $ as the preamp pair, so the step follows its gm
xrb   RB  DVN  RT  RT  sg13_lv_pmos w=6u l=0.15u ng=2

* difference I(xrb) - I(xra) into xnu
xn2   RA  RA   VSS VSS sg13_lv_nmos w=4u l=5u ng=2      $ long, for low output conductance
xn2m  RB  RA   VSS VSS sg13_lv_nmos w=4u l=5u ng=2
xnu   RB  RB   VSS VSS sg13_lv_nmos w=1.5u l=5u ng=1    $ 3/8 of xn2, near its Vgs
xnum  VBC RB   VSS VSS sg13_lv_nmos w=1.62u l=5u ng=1   $ 1.08 x xnu: range 25 mV held at ss with bcs passives
xnumc VBU RT   VBC VSS sg13_lv_nmos w=2u l=1u           $ holds VBC near RB at every corner

* reference diode
xref  VBU VBU  VDD VDD sg13_lv_pmos w=4u l=8u ng=8       $ 8 units: a unit is 1/8 of the replica's difference,
*                                                          twice revision A, as the DAC drives half of R

* bit 0, 1 unit
xsrc0  C0   VBU   VDD  VDD sg13_lv_pmos w=0.5u l=8u ng=1          $ unit 0.5/8 um, 4 um2: sigma(I) ~0.8 %
xswp0  C0   SB0   OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       $ one finger a unit: equal drain voltage and capacitance
xswn0  C0   ST0   OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xi1n0  SB0  TRIM0 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1       $ drive scales with the cell: equal gate-line time constant
xi1p0  SB0  TRIM0 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xi2n0  ST0  SB0   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p0  ST0  SB0   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* bit 1, 2 units
xsrc1  C1   VBU   VDD  VDD sg13_lv_pmos w=1u l=8u ng=2
xswp1  C1   SB1   OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=2
xswn1  C1   ST1   OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=2
xi1n1  SB1  TRIM1 VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
xi1p1  SB1  TRIM1 VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
xi2n1  ST1  SB1   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
xi2p1  ST1  SB1   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=2

* bit 2, 4 units
xsrc2  C2   VBU   VDD  VDD sg13_lv_pmos w=2u l=8u ng=4
xswp2  C2   SB2   OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=4
xswn2  C2   ST2   OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=4
xi1n2  SB2  TRIM2 VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
xi1p2  SB2  TRIM2 VDD  VDD sg13_lv_pmos w=2.4u l=0.13u ng=4
xi2n2  ST2  SB2   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
xi2p2  ST2  SB2   VDD  VDD sg13_lv_pmos w=2.4u l=0.13u ng=4

* bit 3, 8 units
xsrc3  C3   VBU   VDD  VDD sg13_lv_pmos w=4u l=8u ng=8
xswp3  C3   SB3   OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=8
xswn3  C3   ST3   OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=8
xi1n3  SB3  TRIM3 VSS  VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
xi1p3  SB3  TRIM3 VDD  VDD sg13_lv_pmos w=4.8u l=0.13u ng=8
xi2n3  ST3  SB3   VSS  VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
xi2p3  ST3  SB3   VDD  VDD sg13_lv_pmos w=4.8u l=0.13u ng=8

* bit 4, 16 units
xsrc4  C4   VBU   VDD  VDD sg13_lv_pmos w=8u l=8u ng=16
xswp4  C4   SB4   OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=16
xswn4  C4   ST4   OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=16
xi1n4  SB4  TRIM4 VSS  VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
xi1p4  SB4  TRIM4 VDD  VDD sg13_lv_pmos w=9.6u l=0.13u ng=16
xi2n4  ST4  SB4   VSS  VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
xi2p4  ST4  SB4   VDD  VDD sg13_lv_pmos w=9.6u l=0.13u ng=16

* half-step unit: into OUTP while CAL, else to VSS
xsrch  CH   VBU   VDD  VDD sg13_lv_pmos w=0.5u l=8u ng=1
xswph  CH   SBH   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xswnh  CH   STH   OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xi1nh  SBH  CAL   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1ph  SBH  CAL   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xi2nh  STH  SBH   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2ph  STH  SBH   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends pt_disc_dac
