* ==========================================================================
* pt_disc_preamp.spice   resistor-loaded preamplifier, revision B
* ==========================================================================
* Gain A = gm_in * R, settling tau ~ R * C_out = A * C_out / gm_in
* (R = 36 kOhm; doc/preamp_budget.md itemises C_out from the extracted
* netlist). The trim current enters at the middle of R: a unit moved from MN
* to MP changes OUTP - OUTN by I_unit * R, I_unit / gm_in at the input.
.subckt pt_disc_preamp VDD VSS IP IN OUTP OUTN IB MP MN

* bias and tail
xmb   IB   IB   VDD VDD sg13_lv_pmos w=5u l=0.5u        $ unit of every PMOS copy, 5 uA
xmt   TAIL IB   VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4  $ 20 uA; 0.1 V of headroom at slow, which the top trim codes squeeze

* input pair
* Small gate area: an INP step moves TAIL by about half, and TAIL couples
* into the VTH side through Cgs; on the 10 kOhm, 1 pF VTH line that charge
* is the kick left at the next decision (about 0.06 mV per um2 of gate).
* W/L 40 keeps the pair in weak inversion with 0.1 V of tail headroom at slow.
xmp   OUTN IP   TAIL TAIL sg13_lv_pmos w=6u l=0.15u ng=2  $ 0.9 um2: sigma(Vt) ~2.3 mV, inside the trim range
xmn   OUTP IN   TAIL TAIL sg13_lv_pmos w=6u l=0.15u ng=2

* resistor loads, 2 x 18 kOhm a side, the trim DAC on the middle node
* Gain >= 4 at fast (gm lowest, rppd at bcs). The latch kicks OUTP and OUTN
* by ~100 mV common mode at each CK rise; the upper 18 kOhm keeps that kick
* off the DAC cells, whose switched capacitance would otherwise turn it into
* a code-dependent offset (steps at half size on the schematic).
xln   OUTN MN  VSS rppd w=0.5u l=34.6u b=0     $ 69 squares
xln2  MN   VSS VSS rppd w=0.5u l=34.6u b=0
xlp   OUTP MP  VSS rppd w=0.5u l=34.6u b=0
xlp2  MP   VSS VSS rppd w=0.5u l=34.6u b=0

* bleed sinks on the middle nodes, 6 uA each
* They lower the output common mode by 0.1 V (latch 0.3 ns faster at slow)
* and, behind the upper resistor, add no capacitance to OUTP and OUTN.
xmbr  NB   IB   VDD VDD sg13_lv_pmos w=5u l=0.5u        $ 5 uA, as xmb
xnb   NB   NB   VSS VSS sg13_lv_nmos w=2u l=2u
xbln  MN   NB   VSS VSS sg13_lv_nmos w=2.4u l=2u ng=2   $ 6 uA, saturated at 0.18 V (slow)
xblp  MP   NB   VSS VSS sg13_lv_nmos w=2.4u l=2u ng=2
.ends pt_disc_preamp
