* ==========================================================================
* pt_csa.spice   folded-cascode charge-sensitive amplifier
* ==========================================================================
.subckt pt_csa VDD VSS IN OUT VREF VGF IB
xamp VDD VSS IN VREF OUT IB pt_csa_amp
xfb  IN OUT VGF VSS pt_csa_fb
.ends pt_csa

* --------------------------------------------------------------------------
* feedback: Cf and Rf
* --------------------------------------------------------------------------
.subckt pt_csa_fb IN OUT VGF VSS
xcf  IN OUT cap_cmim w=5.7u l=5.7u                     $ 49.6 fF with edge, 20.2 mV/fC
xrf  IN VGF OUT VSS sg13_lv_nmos w=0.3u l=4u           $ unit Rf: source OUT, 150-200 MOhm
.ends pt_csa_fb

* --------------------------------------------------------------------------
* folded-cascode amplifier: INN = IN, INP = VREF
* --------------------------------------------------------------------------
.subckt pt_csa_amp VDD VSS INN INP OUT IB

* bias diode, 10 uA
xmpb  IB   IB   VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2

* tail gate filter, ~2 kHz
* The replica's sink takes its gate from IB alone: from vbd it would need the
* tail on, and a supply ramp at slow held the tail off for milliseconds.
xrpr  pgr  pgr  IB  VDD sg13_lv_pmos w=1u l=1u
xrps  pgr  vsd  VSS VSS sg13_lv_nmos w=0.4u l=16u
xmps  vsd  IB   VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xmsd  vsd  vsd  VSS VSS sg13_lv_nmos w=2.2u l=16u
xrpg  IB   pgr  pg  VDD sg13_lv_pmos w=0.15u l=20u      $ ~40 MOhm pseudo-resistor
xcpg  VDD  pg   cap_cmim w=36.5u l=36.5u

* tail and input pair
xmpt  tail pg   VDD VDD sg13_lv_pmos w=180u l=0.5u ng=36   $ 180 uA, Vds >= 0.15 V at slow
xm1   f1   INN  tail tail sg13_lv_pmos w=320u l=0.25u ng=32  $ gm ~2.2 mS, Cgg ~Cdet/4
xm2   f2   INP  tail tail sg13_lv_pmos w=320u l=0.25u ng=32

* folding sinks and NMOS cascodes
xm3   f1   vbn  VSS VSS sg13_lv_nmos w=120u l=4u ng=30   $ 107 uA; L = 4 um for gm/gds
xm4   f2   vbn  VSS VSS sg13_lv_nmos w=120u l=4u ng=30
xm5   OUT  vcn  f1  VSS sg13_lv_nmos w=40u l=2u ng=8     $ 15 uA, weak inversion
xm6   d2   vcn  f2  VSS sg13_lv_nmos w=40u l=2u ng=8

* PMOS mirror, wide-swing cascode
xm7   s7   d2   VDD VDD sg13_lv_pmos w=8u l=2u ng=2      $ long, Vov ~0.25 V: low gm and noise
xm8   s8   d2   VDD VDD sg13_lv_pmos w=8u l=2u ng=2
xm9   d2   vcp  s7  VDD sg13_lv_pmos w=20u l=0.5u ng=4
xm10  OUT  vcp  s8  VDD sg13_lv_pmos w=20u l=0.5u ng=4

* sink bias vbn, filtered ~40 kHz
xmb1  vbd  pg   VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
xmb2  vbd  vbd  VSS VSS sg13_lv_nmos w=12u l=4u ng=3     $ 1/10 sink replica
xrbs  vbg  pg   VDD VDD sg13_lv_pmos w=2u l=0.5u
xrbr  vbg  vbg  vbd VSS sg13_lv_nmos w=1u l=1u
xrbn  vbd  vbg  vbn VSS sg13_lv_nmos w=0.15u l=15u       $ ~1.3 MOhm, passes sink gate leakage
xcbn  vbn  VSS  cap_cmim w=44.7u l=44.7u

* cascode bias vcn, filtered ~30 kHz
xmb3  vcd  pg   VDD VDD sg13_lv_pmos w=4u l=0.5u
xmb4  vcd  vcd  VSS VSS sg13_lv_nmos w=2u l=4u
xrcs  vcg  pg   VDD VDD sg13_lv_pmos w=1u l=0.5u
xrcr  vcg  vcg  vcd VSS sg13_lv_nmos w=1u l=1u
xrcn  vcd  vcg  vcn VSS sg13_lv_nmos w=0.15u l=15u
xccn  vcn  VSS  cap_cmim w=36.5u l=36.5u

* cascode bias vcp
xmb5  vcp  vbd  VSS VSS sg13_lv_nmos w=4u l=4u
xmb6  vcp  vcp  VDD VDD sg13_lv_pmos w=2u l=4u

* output compensation
xco   OUT  VSS  cap_cmim w=8.2u l=8.2u                   $ 100 fF: 65 deg at slow

* estimated wire loads
cw_inn  INN  VSS 20f
cw_out  OUT  VSS 10f
cw_f1   f1   VSS 10f
cw_f2   f2   VSS 10f
cw_tail tail VSS 10f
.ends pt_csa_amp
