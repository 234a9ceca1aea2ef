* ==========================================================================
* pt_shaper.spice   CR-RC shaper with pole-zero cancellation
* ==========================================================================
.subckt pt_shaper VDD VSS IN OUT VREF VGF IB
xota VDD VSS VG VREF OUT IB pt_shaper_ota
xnet IN VG OUT VGF VSS pt_shaper_net
.ends pt_shaper

* --------------------------------------------------------------------------
* passive network
* --------------------------------------------------------------------------
.subckt pt_shaper_net IN VG OUT VGF VSS

* R1, R2, C2
xr1  X  VG  VSS rppd w=0.5u l=221u b=0              $ 115 kOhm, R1 C1 = 200 ns
xr2  VG OUT VSS rppd w=0.5u l=770u b=0              $ 400 kOhm, R2/R1 = 3.5
xc2  VG OUT cap_cmim w=18.25u l=18.25u              $ 0.5 pF, R2 C2 = 200 ns

* C1: 35 units of the CSA's Cf
xc1_01 IN X cap_cmim w=5.7u l=5.7u
xc1_02 IN X cap_cmim w=5.7u l=5.7u
xc1_03 IN X cap_cmim w=5.7u l=5.7u
xc1_04 IN X cap_cmim w=5.7u l=5.7u
xc1_05 IN X cap_cmim w=5.7u l=5.7u
xc1_06 IN X cap_cmim w=5.7u l=5.7u
xc1_07 IN X cap_cmim w=5.7u l=5.7u
xc1_08 IN X cap_cmim w=5.7u l=5.7u
xc1_09 IN X cap_cmim w=5.7u l=5.7u
xc1_10 IN X cap_cmim w=5.7u l=5.7u
xc1_11 IN X cap_cmim w=5.7u l=5.7u
xc1_12 IN X cap_cmim w=5.7u l=5.7u
xc1_13 IN X cap_cmim w=5.7u l=5.7u
xc1_14 IN X cap_cmim w=5.7u l=5.7u
xc1_15 IN X cap_cmim w=5.7u l=5.7u
xc1_16 IN X cap_cmim w=5.7u l=5.7u
xc1_17 IN X cap_cmim w=5.7u l=5.7u
xc1_18 IN X cap_cmim w=5.7u l=5.7u
xc1_19 IN X cap_cmim w=5.7u l=5.7u
xc1_20 IN X cap_cmim w=5.7u l=5.7u
xc1_21 IN X cap_cmim w=5.7u l=5.7u
xc1_22 IN X cap_cmim w=5.7u l=5.7u
xc1_23 IN X cap_cmim w=5.7u l=5.7u
xc1_24 IN X cap_cmim w=5.7u l=5.7u
xc1_25 IN X cap_cmim w=5.7u l=5.7u
xc1_26 IN X cap_cmim w=5.7u l=5.7u
xc1_27 IN X cap_cmim w=5.7u l=5.7u
xc1_28 IN X cap_cmim w=5.7u l=5.7u
xc1_29 IN X cap_cmim w=5.7u l=5.7u
xc1_30 IN X cap_cmim w=5.7u l=5.7u
xc1_31 IN X cap_cmim w=5.7u l=5.7u
xc1_32 IN X cap_cmim w=5.7u l=5.7u
xc1_33 IN X cap_cmim w=5.7u l=5.7u
xc1_34 IN X cap_cmim w=5.7u l=5.7u
xc1_35 IN X cap_cmim w=5.7u l=5.7u

* Rpz: 35 copies of the CSA's Rf, source on IN as Rf's is on OUT
xrpz01 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz02 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz03 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz04 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz05 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz06 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz07 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz08 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz09 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz10 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz11 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz12 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz13 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz14 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz15 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz16 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz17 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz18 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz19 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz20 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz21 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz22 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz23 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz24 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz25 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz26 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz27 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz28 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz29 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz30 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz31 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz32 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz33 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz34 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u
xrpz35 X VGF IN VSS sg13_lv_nmos w=0.3u l=4u

* estimated wire loads
cw_x   X  VSS 20f
cw_vg  VG VSS 10f
.ends pt_shaper_net

* --------------------------------------------------------------------------
* OTA: INN = VG, INP = VREF
* --------------------------------------------------------------------------
.subckt pt_shaper_ota VDD VSS INN INP OUT IB

* bias diode, 5 uA
xmpb  IB   IB   VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2

* tail gate filter, ~2 kHz
* The replica's sink takes its gate from IB alone: from vcs, which needs pg,
* it would hold the tail off after a supply ramp.
xrpr  pgr  pgr  IB  VDD sg13_lv_pmos w=1u l=1u
xrps  pgr  vsd  VSS VSS sg13_lv_nmos w=0.15u l=30u
xmps  vsd  IB   VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xmsd  vsd  vsd  VSS VSS sg13_lv_nmos w=0.38u l=30u
xrpg  IB   pgr  pg  VDD sg13_lv_pmos w=0.15u l=20u      $ ~40 MOhm pseudo-resistor
xcpg  VDD  pg   cap_cmim w=36.5u l=36.5u

* tail and pair
xmpt  tail pg   VDD VDD sg13_lv_pmos w=120u l=0.5u ng=24  $ 60 uA, Vds 0.14 V at slow
xm1   OUT  INN  tail tail sg13_lv_pmos w=96u l=1u ng=12  $ 30 uA, weak inversion, gm/gds ~100
xm2   dm   INP  tail tail sg13_lv_pmos w=96u l=1u ng=12

* cascoded NMOS mirror
xm3   d3   dm   VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xm4   d4   dm   VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xm3c  dm   vcs  d3  VSS sg13_lv_nmos w=16u l=1u ng=4
xm4c  OUT  vcs  d4  VSS sg13_lv_nmos w=16u l=1u ng=4
xmb1  vcs  pg   VDD VDD sg13_lv_pmos w=5u l=0.5u        $ 2.5 uA: d3, d4 at ~0.2 V
xmb2  vcs  vcs  VSS VSS sg13_lv_nmos w=1u l=8u

* output capacitor
xco   OUT  VSS  cap_cmim w=26u l=26u                    $ 1 pF: GBW ~70 MHz, noise cut there

* estimated wire loads
cw_out  OUT  VSS 10f
cw_tail tail VSS 5f
.ends pt_shaper_ota
