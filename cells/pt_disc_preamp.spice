* ==========================================================================
* pt_disc_preamp.spice   diode-loaded preamplifier with bleed sinks
* ==========================================================================
.subckt pt_disc_preamp VDD VSS IP IN OUTP OUTN IB

* bias and tail
xmb   IB   IB   VDD VDD sg13_lv_pmos w=10u l=1u ng=2    $ unit of every PMOS copy, 5 uA
xmt   TAIL IB   VDD VDD sg13_lv_pmos w=40u l=1u ng=8    $ 20 uA, 0.13 V headroom at slow

* input pair
xmp   OUTN IP   TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=4  $ weak inversion; 10 um2, sigma(Vt) 0.7 mV
xmn   OUTP IN   TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=4

* diode loads
xln   OUTN OUTN VSS VSS sg13_lv_nmos w=2u l=3u          $ ~5 uA: gain ~4.3, CM ~0.4 V
xlp   OUTP OUTP VSS VSS sg13_lv_nmos w=2u l=3u

* bleed sinks
xmbr  NB   IB   VDD VDD sg13_lv_pmos w=10u l=1u ng=2
xnb   NB   NB   VSS VSS sg13_lv_nmos w=5u l=4u ng=5
xbln  OUTN NB   VSS VSS sg13_lv_nmos w=8u l=4u ng=8     $ 8 uA; long, for sigma(Vt) 0.7 mV
xblp  OUTP NB   VSS VSS sg13_lv_nmos w=8u l=4u ng=8
.ends pt_disc_preamp
