* pt_disc_preamp: differential preamplifier of the discriminator (hand-written).
* PMOS input pair on 20 uA, diode-connected NMOS loads that carry only part of
* the pair's current: bleed sinks beside them take the rest, so the loads' gm is
* small against the pair's (gain ~5.3) while their Vgs puts the output common mode
* near 0.4 V. The trim DAC injects its currents into OUTP and OUTN.
* Pins:  IP, IN   inputs (from the input switches)
*        OUTP     output that rises as IP - IN rises (drain of the IN device)
*        OUTN     output that falls as IP - IN rises (drain of the IP device)
*        IB       bias: pt_bias sinks 5 uA from it out of the local PMOS diode,
*                 whose gate is the reference of every PMOS copy in pt_disc
.subckt pt_disc_preamp VDD VSS IP IN OUTP OUTN IB
* Bias: IB ends on a PMOS diode, the unit of every PMOS copy in pt_disc
* (W/L = 10 at 5 uA: Vsg ~0.5 V tt, Vdsat 0.13 to 0.16 V). At slow the tail
* keeps 0.13 V above the pair's source, at the edge of saturation.
xmb   IB   IB   VDD VDD sg13_lv_pmos w=10u l=1u ng=2
* Tail: four units, 20 uA (18.3 uA at slow).
xmt   TAIL IB   VDD VDD sg13_lv_pmos w=40u l=1u ng=8
* Input pair: W/L = 40 in 5 um fingers, weak inversion (gm/Id ~17 to 21 over
* corners, gm ~0.19 mS at tt); bodies on the common source in their own well, for
* headroom: inputs at ~0.45 V put the source at ~0.93 V at slow (1.08 V).
* Area 10 um^2 each: sigma(Vt) = 2.2 mV*um / sqrt(10) = 0.7 mV.
xmp   OUTN IP   TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=4
xmn   OUTP IN   TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=4
* Loads: NMOS diodes, W/L = 0.67: ~3.3 uA at Vgs ~0.38 V tt (0.42 slow, 0.33
* fast), gm/Id 9 to 12.5: gain = gm(pair) / gm(load) = 5.3 to 5.6 over corners.
xln   OUTN OUTN VSS VSS sg13_lv_nmos w=2u l=3u
xlp   OUTP OUTP VSS VSS sg13_lv_nmos w=2u l=3u
* Bleed sinks: 9 uA each (9/5 of a 5 uA copy of IB in an NMOS diode), so each
* load keeps 10 uA + ~2.9 uA of DAC current - 9 uA. Long (36 um^2, sigma(Vt)
* 0.65 mV) with gm/Id ~11: their mismatch reaches the input scaled by
* 9 uA * gm/Id / gm(pair) ~0.55, ~0.5 mV; Vdsat 0.15 to 0.2 V, below the lowest
* output common mode (0.33 V, fast).
xmbr  NB   IB   VDD VDD sg13_lv_pmos w=10u l=1u ng=2
xnb   NB   NB   VSS VSS sg13_lv_nmos w=5u l=4u ng=5
xbln  OUTN NB   VSS VSS sg13_lv_nmos w=9u l=4u ng=9
xblp  OUTP NB   VSS VSS sg13_lv_nmos w=9u l=4u ng=9
.ends pt_disc_preamp
