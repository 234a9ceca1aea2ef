* pt_shaper: inverting CR-RC shaper with pole-zero cancellation.
*
* IN (CSA output) -> C1 || Rpz -> X -> R1 -> VG (virtual ground of the OTA,
* non-inverting input on VREF); feedback R2 || C2 from OUT to VG.
*   tau = R1 C1 = R2 C2 ~ 200 ns, peaking ~225 ns with the CSA and OTA.
*   C1 = 35 unit caps, each the CSA's Cf (5.7 um square cap_cmim): C1 = 35 Cf.
*   Rpz = 35 copies of the CSA's Rf device on the same VGF: Rpz = Rf/35, so
*   Rpz C1 = Rf Cf and the zero cancels the CSA's return pole at every corner
*   (the copies rest at Vds = 0 like Rf and follow the same exponential law).
*   R2/R1 = 3.5: e x 1.28 for 20 mV/fC at the peak; the 28 % make up the
*   CSA's finite gain into R1 (its output step is ~Q/(1.2 Cf)) and the OTA's
*   finite loop gain (~18 at 1/tau).
* OTA: single stage, PMOS pair 2 x 30 uA, cascoded NMOS mirror load, output cap
* sets the unity-gain frequency near 70 MHz (its broadband noise is cut there).
* A positive charge (CSA output down) drives OUT up from its baseline (~VREF).
* The OTA and the passive network are two subcircuits so that the loop bench
* can open the loop between them; pt_shaper is the block.

.subckt pt_shaper VDD VSS IN OUT VREF VGF IB
xota VDD VSS VG VREF OUT IB pt_shaper_ota
xnet IN VG OUT VGF VSS pt_shaper_net
.ends pt_shaper

* ---- passive network: C1, Rpz, R1, R2, C2 ----
.subckt pt_shaper_net IN VG OUT VGF VSS
* R1: rppd 0.5 um x 221 um, 442 squares = 115 kOhm
xr1  X  VG VSS rppd w=0.5u l=221u b=0
* R2: rppd 0.5 um x 770 um, 1540 squares = 400 kOhm
xr2  VG OUT VSS rppd w=0.5u l=770u b=0
* C2: 0.5 pF (18.25 um square), R2 C2 = 200 ns
xc2  VG OUT cap_cmim w=18.25u l=18.25u
* C1: 35 units of the CSA's Cf, 1.74 pF; R1 C1 = 200 ns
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
* Rpz: 35 copies of the CSA's Rf device (drain X, source IN like Rf's OUT)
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

* ---- OTA: INN = VG (inverting), INP = VREF ----
.subckt pt_shaper_ota VDD VSS INN INP OUT IB
* bias: IB sunk by pt_bias (5 uA) ends on this diode
xmpb  IB   IB   VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
* low-pass on the tail gate (~2 kHz): subthreshold PMOS pseudo-resistor on a
* replica gate and 2 pF, as in pt_csa; the diode's noise, x12 in the tail,
* would reach VG through the pair's Cgs
xrpr  pgr  pgr  IB  VDD sg13_lv_pmos w=1u l=1u
xrps  pgr  vsd  VSS VSS sg13_lv_nmos w=0.15u l=30u
* The replica's sink takes its gate from IB alone (xmps 1/20 of the IB diode,
* ~0.25 uA, into a diode of xrps's length at the same density), not from vcs,
* which needs pg: no loop to hold the tail off after a supply ramp.
xmps  vsd  IB   VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xmsd  vsd  vsd  VSS VSS sg13_lv_nmos w=0.38u l=30u
xrpg  IB   pgr  pg  VDD sg13_lv_pmos w=0.15u l=20u
xcpg  VDD  pg   cap_cmim w=36.5u l=36.5u
* tail 60 uA = 12 x the diode; wide for Vdsat ~0.1 V (Vds ~0.14 V at slow)
xmpt  tail pg   VDD VDD sg13_lv_pmos w=120u l=0.5u ng=24
* pair 2 x 30 uA, weak inversion, bulk on source (headroom at slow);
* L = 1 um: gm/gds ~100 at Vds 0.5 V sets the DC gain
xm1   OUT  INN  tail tail sg13_lv_pmos w=96u l=1u ng=12
xm2   dm   INP  tail tail sg13_lv_pmos w=96u l=1u ng=12
* NMOS mirror, cascoded (this NMOS alone has gm/gds ~30): bottom pair L = 2 um,
* gates on the diode-side cascode drain dm (wide-swing); cascodes at vcs
xm3   d3   dm   VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xm4   d4   dm   VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xm3c  dm   vcs  d3  VSS sg13_lv_nmos w=16u l=1u ng=4
xm4c  OUT  vcs  d4  VSS sg13_lv_nmos w=16u l=1u ng=4
* vcs: 2.5 uA from the tail gate line into a low-density diode, so that
* V(d3, d4) ~0.2 V
xmb1  vcs  pg   VDD VDD sg13_lv_pmos w=5u l=0.5u
xmb2  vcs  vcs  VSS VSS sg13_lv_nmos w=1u l=8u
* output capacitor: 1 pF sets GBW ~70 MHz with gm ~0.54 mS (loop unity gain
* ~29 MHz, phase margin ~84 deg)
xco   OUT  VSS  cap_cmim w=26u l=26u
* estimated wire loads
cw_out  OUT  VSS 10f
cw_tail tail VSS 5f
.ends pt_shaper_ota
