* ==========================================================================
* pt_bias.spice   mirror tree, VCAL buffer, VREF filter, VGF loop
* ==========================================================================

* --------------------------------------------------------------------------
* block
* --------------------------------------------------------------------------
.subckt pt_bias VDD VSS IREF IB_CSA IB_SH IB_PRE VREF VCAL VGF IRD MODE VBL
xtree VDD VSS IREF IRD IB_CSA IB_SH IB_PRE pd vr rd VGF pt_bias_tree
xsel  VDD VSS MODE vr VBL bi pt_bias_select
xbuf  VDD VSS bi VCAL VCAL pd pt_bias_buf
xfilt VSS VCAL VGF VREF pt_bias_filter
xvgf  VDD VSS VCAL VGF VGF rd pt_bias_vgf
.ends pt_bias

* --------------------------------------------------------------------------
* mirror tree and nA chain
* --------------------------------------------------------------------------
.subckt pt_bias_tree VDD VSS IREF IRD IB_CSA IB_SH IB_PRE PD VR RD VGF

* trim reference
xrdv   IREF IRD VSS rppd w=1u l=13.3u                     $ ~17.4 mV at tt, a DAC step of 2.1 mV

* NMOS reference and block currents
xmn0   IRD    IRD VSS VSS sg13_lv_nmos w=4u l=4u ng=2     $ 5 uA at Vgs ~0.45 V, long for matching
xmncsa IB_CSA IRD VSS VSS sg13_lv_nmos w=8u l=4u ng=4     $ 10 uA
xmnsh  IB_SH  IRD VSS VSS sg13_lv_nmos w=4u l=4u ng=2     $ 5 uA
xmnpre IB_PRE IRD VSS VSS sg13_lv_nmos w=4u l=4u ng=2     $ 5 uA
xmnp   PD     IRD VSS VSS sg13_lv_nmos w=4u l=4u ng=2     $ 5 uA into the PMOS reference

* PMOS reference
xmpd   PD   PD  VDD VDD sg13_lv_pmos w=10u l=1u ng=4      $ Vdsat ~0.1 V, headroom for the buffer tail
xmpr   VR   PD  VDD VDD sg13_lv_pmos w=10u l=1u ng=4

* reference resistor
xrr    VR   VSS VSS rppd w=1u l=313u b=0                  $ 5.5 uA into 81 kOhm, 0.45 V

* nA chain, 5 uA to 1.56 nA
* Ratios come from identical unit fingers only, in parallel in each diode and
* in series stacks at each output, so they hold at every corner.
xmc1a  c1   IRD c1b VSS sg13_lv_nmos w=2u l=4u            $ 1/8 of xmn0
xmc1b  c1b  IRD c1c VSS sg13_lv_nmos w=2u l=4u
xmc1c  c1c  IRD c1d VSS sg13_lv_nmos w=2u l=4u
xmc1d  c1d  IRD VSS VSS sg13_lv_nmos w=2u l=4u
xmc2   c1   c1  VDD VDD sg13_lv_pmos w=4u l=4u ng=4
xmc3a  c3   c1  c3b VDD sg13_lv_pmos w=1u l=4u            $ 1/20 of xmc2
xmc3b  c3b  c1  c3c VDD sg13_lv_pmos w=1u l=4u
xmc3c  c3c  c1  c3d VDD sg13_lv_pmos w=1u l=4u
xmc3d  c3d  c1  c3e VDD sg13_lv_pmos w=1u l=4u
xmc3e  c3e  c1  VDD VDD sg13_lv_pmos w=1u l=4u
xmc4   c3   c3  VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xmc5a  c5   c3  c5b VSS sg13_lv_nmos w=1u l=4u            $ 1/10 of xmc4
xmc5b  c5b  c3  c5c VSS sg13_lv_nmos w=1u l=4u
xmc5c  c5c  c3  c5d VSS sg13_lv_nmos w=1u l=4u
xmc5d  c5d  c3  c5e VSS sg13_lv_nmos w=1u l=4u
xmc5e  c5e  c3  VSS VSS sg13_lv_nmos w=1u l=4u
xmc6   c5   c5  VDD VDD sg13_lv_pmos w=1u l=4u
xmc7a  RD   c5  c7b VDD sg13_lv_pmos w=1u l=4u            $ 1/2 of xmc6, into the replica
xmc7b  c7b  c5  VDD VDD sg13_lv_pmos w=1u l=4u

* follower sink
xmfb1  VGF  IRD fb2 VSS sg13_lv_nmos w=2u l=4u            $ 625 nA, as xmc1
xmfb2  fb2  IRD fb3 VSS sg13_lv_nmos w=2u l=4u
xmfb3  fb3  IRD fb4 VSS sg13_lv_nmos w=2u l=4u
xmfb4  fb4  IRD VSS VSS sg13_lv_nmos w=2u l=4u
.ends pt_bias_tree

* --------------------------------------------------------------------------
* buffer reference: IREF x R in mode 0, VBL in mode 1
* --------------------------------------------------------------------------
.subckt pt_bias_select VDD VSS MODE VR VBL OUT

* MODE complement
xmdn  MODEB MODE  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmdp  MODEB MODE  VDD VDD sg13_lv_pmos w=1u l=0.13u

* switches into the buffer's gate
* No DC current flows, so on-resistance only slows a change of mode. Long
* channels: with VBL tied to VSS in mode 0, xsv leaks from VR at Vgs = 0.
xsr   VR   MODEB OUT VSS sg13_lv_nmos w=1u l=1u
xsv   VBL  MODE  OUT VSS sg13_lv_nmos w=1u l=1u
.ends pt_bias_select

* --------------------------------------------------------------------------
* VCAL buffer, unity gain
* --------------------------------------------------------------------------
.subckt pt_bias_buf VDD VSS INP INN OUT PD

* tail
xmpt   bt   PD  VDD VDD sg13_lv_pmos w=60u l=1u ng=24     $ 30 uA

* pair and mirror
xmb1   bm   INP bt  bt  sg13_lv_pmos w=60u l=0.5u ng=12   $ weak inversion, Vds(tail) ~0.15 V at slow
xmb2   OUT  INN bt  bt  sg13_lv_pmos w=60u l=0.5u ng=12
xmb3   bm   bm  VSS VSS sg13_lv_nmos w=6u l=2u ng=3
xmb4   OUT  bm  VSS VSS sg13_lv_nmos w=6u l=2u ng=3

* output capacitor
xcb    OUT  VSS cap_cmim w=8u l=8u                        $ holds VCAL against the switches' charge

* estimated wire load
cw_vcal OUT VSS 10f
.ends pt_bias_buf

* --------------------------------------------------------------------------
* VREF filter
* --------------------------------------------------------------------------
.subckt pt_bias_filter VSS VCAL VGF VREF

* pseudo-resistor, four Rf units
xmf1   VCAL VGF VREF VSS sg13_lv_nmos w=0.3u l=4u         $ four in parallel pass the gate leakage on VREF
xmf2   VCAL VGF VREF VSS sg13_lv_nmos w=0.3u l=4u
xmf3   VCAL VGF VREF VSS sg13_lv_nmos w=0.3u l=4u
xmf4   VCAL VGF VREF VSS sg13_lv_nmos w=0.3u l=4u

* filter capacitor
xcf    VREF VSS cap_cmim w=44.7u l=44.7u                  $ 3 pF, pole near 1.3 kHz

* estimated wire load
cw_vref VREF VSS 30f
.ends pt_bias_filter

* --------------------------------------------------------------------------
* VGF replica loop
* --------------------------------------------------------------------------
.subckt pt_bias_vgf VDD VSS VCAL G VGF RD

* replica, nine Rf units
xmr1   RD   G   VCAL VSS sg13_lv_nmos w=0.3u l=4u         $ 0.17 nA each, Rf ~150 MOhm at 27 C
xmr2   RD   G   VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr3   RD   G   VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr4   RD   G   VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr5   RD   G   VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr6   RD   G   VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr7   RD   G   VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr8   RD   G   VCAL VSS sg13_lv_nmos w=0.3u l=4u
xmr9   RD   G   VCAL VSS sg13_lv_nmos w=0.3u l=4u

* follower
xmfo   VDD  RD  VGF VSS sg13_lv_nmos w=4u l=1u            $ lifts RD one Vgs, keeps the replica saturated

* compensation and decoupling
xcrd   RD   VSS cap_cmim w=18u l=18u                      $ dominant pole of the loop
xcg    VGF  VSS cap_cmim w=14u l=14u                      $ holds VGF against Rf and Rpz coupling

* estimated wire load
cw_vgf VGF  VSS 30f
.ends pt_bias_vgf
