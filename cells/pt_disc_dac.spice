* pt_disc_dac: five-bit trim DAC of the discriminator, with its unit-current
* reference and the half-step cell (hand-written).
* A code step must be a fixed input voltage, 2 mV, at every corner and
* temperature: step = 2 * I_u / gm(pair). I_u is therefore made from gm itself:
* a half-size replica of the preamp pair, at the same current density, is
* unbalanced by dV = 5 uA * R (rppd, ~14 mV) and its current difference
* gm(pair)/2 * dV feeds a reference of 8 units: I_u ~ gm * dV / 16 and a step of
* dV / 8. The mirror into that reference gains ~6 % (its output sits at 0.6 V,
* its diode at 0.37 V) and the pair's large-signal curve widens the end codes by
* ~5 %: the rppd length is set for a mean step of 2.0 mV at tt (1.91 slow,
* 2.09 fast).
* Cells of 1, 2, 4, 8 and 16 units each steer into OUTN when their bit is 1
* (raising the trip point) and into OUTP when it is 0: the difference is
* (2 * code - 31) * I_u, the trip point (code - 15.5) * 2 mV. The half-step cell
* adds one unit into OUTP while CAL is 1 (trip point lower by half a step).
* Pins: IB is the preamp's bias diode node (PMOS mirror gate).
.subckt pt_disc_dac VDD VSS IB CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN
* ---- dV = I * R: a 5 uA copy of IB through the rppd (~2.8 kOhm) into an NMOS
* diode that sets the replica's inputs near the preamp's input common mode
* (0.40 V tt, 0.45 slow, 0.35 fast).
xmr   RA   IB   VDD VDD sg13_lv_pmos w=10u l=1u ng=2
xrdv  RA   RB   VSS rppd w=1u l=10.6u
xnr   RB   RB   VSS VSS sg13_lv_nmos w=2u l=2u
* ---- Replica pair: half the preamp pair on half its tail (10 uA), same
* bodies-on-source connection, so gm/Id follows the preamp's over corners.
xrt   RT   IB   VDD VDD sg13_lv_pmos w=20u l=1u ng=4
xr1   RX   RB   RT   RT  sg13_lv_pmos w=10u l=0.5u ng=2
xr2   RY   RA   RT   RT  sg13_lv_pmos w=10u l=0.5u ng=2
* ---- Difference I1 - I2: I2 (~4.2 uA) is mirrored out of RX, the rest
* (~1.3 uA) flows into the diode xnu. Long devices, Vgs near equal on both
* mirror sides (xnu is a third of xn2 for a third of the current).
xn2   RY   RY   VSS VSS sg13_lv_nmos w=3u l=3u
xn2m  RX   RY   VSS VSS sg13_lv_nmos w=3u l=3u
xnu   RX   RX   VSS VSS sg13_lv_nmos w=1u l=3u
xnum  VBU  RX   VSS VSS sg13_lv_nmos w=1u l=3u
* ---- Unit reference: 8 units as a PMOS diode carrying 8 * I_u (~1.4 uA).
* Unit: W/L = 0.5/10, moderate-to-strong inversion (gm/Id ~7) with 5 um^2 per
* unit: sigma(Vt) = 1 mV, sigma(I_u)/I_u ~0.7 % (at most 1 %). Multi-unit devices are repeated fingers.
xpu   VBU  VBU  VDD VDD sg13_lv_pmos w=4u l=10u ng=8
* ---- Cells (x1, x2, x4, x8, x16) and their steering switches. Switches are
* NMOS passing current down into the ~0.4 V outputs: Vgs ~0.7 V when on.
xc0   C0   VBU  VDD VDD sg13_lv_pmos w=0.5u l=10u
xc1   C1   VBU  VDD VDD sg13_lv_pmos w=1u l=10u ng=2
xc2   C2   VBU  VDD VDD sg13_lv_pmos w=2u l=10u ng=4
xc3   C3   VBU  VDD VDD sg13_lv_pmos w=4u l=10u ng=8
xc4   C4   VBU  VDD VDD sg13_lv_pmos w=8u l=10u ng=16
xs0n  C0   TRIM0 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u
xs0p  C0   T0B   OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
xs1n  C1   TRIM1 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u
xs1p  C1   T1B   OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
xs2n  C2   TRIM2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u
xs2p  C2   T2B   OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
xs3n  C3   TRIM3 OUTN VSS sg13_lv_nmos w=1u l=0.13u
xs3p  C3   T3B   OUTP VSS sg13_lv_nmos w=1u l=0.13u
xs4n  C4   TRIM4 OUTN VSS sg13_lv_nmos w=1u l=0.13u
xs4p  C4   T4B   OUTP VSS sg13_lv_nmos w=1u l=0.13u
* ---- Half-step cell: one unit into OUTP while CAL, else into VSS.
xch   CH   VBU  VDD VDD sg13_lv_pmos w=0.5u l=10u
xshp  CH   CAL   OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
xshd  CH   CALB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
* ---- Complements of the bits and of CAL: minimum inverters.
xi0n  T0B  TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi0p  T0B  TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xi1n  T1B  TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi1p  T1B  TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xi2n  T2B  TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi2p  T2B  TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xi3n  T3B  TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi3p  T3B  TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xi4n  T4B  TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi4p  T4B  TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xicn  CALB CAL   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xicp  CALB CAL   VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends pt_disc_dac
