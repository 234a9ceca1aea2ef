* pt_disc_latch: clocked latch, NOR set-reset latch and output buffer of the
* discriminator (hand-written).
* The latch is a PMOS-input StrongARM: its inputs sit at the preamp's ~0.4 V
* output common mode, where NMOS inputs would have no headroom at slow. It
* resets its outputs low while CK is low and decides on the CK rise: the output on
* the side of the lower input rises. A NOR set-reset latch suits outputs that
* reset low: it holds DOUT through the whole reset half-cycle.
* Pins: INP, INN  preamp outputs; DOUT = 1 when INP > INN at the CK rise.
.subckt pt_disc_latch VDD VSS INP INN CK DOUT
* ---- Clock: one inverter; CKB low is the evaluation phase. Sized to drive the
* tail and the four reset devices with ~50 ps edges.
xckn  CKB  CK   VSS VSS sg13_lv_nmos w=1u l=0.13u
xckp  CKB  CK   VDD VDD sg13_lv_pmos w=2u l=0.13u
* ---- StrongARM. Tail: on while CKB is low.
xmt   TL   CKB  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* Input pair: small, because its gate charge is the kickback: the tail's step at
* the CK rise couples through Cgs into the preamp outputs (~30 mV) and on to the
* discriminator inputs (~0.25 fC at INP). W*L = 0.26 um^2: sigma(Vt) = 4.3 mV
* per device, ~1.2 mV at the discriminator input after the preamp's gain of
* ~5.3. INN drives the side whose output S rises when INP > INN.
xm1   X1   INN  TL   VDD sg13_lv_pmos w=2u l=0.13u
xm2   X2   INP  TL   VDD sg13_lv_pmos w=2u l=0.13u
* Cross-coupled inverters: PMOS sources on the input pair's drains.
xm3   S    R    X1   VDD sg13_lv_pmos w=2u l=0.13u
xm4   R    S    X2   VDD sg13_lv_pmos w=2u l=0.13u
xm5   S    R    VSS  VSS sg13_lv_nmos w=1u l=0.13u
xm6   R    S    VSS  VSS sg13_lv_nmos w=1u l=0.13u
* Reset: outputs and inner nodes to VSS while CK is low (no memory of the last
* decision).
xr1   S    CKB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xr2   R    CKB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xr3   X1   CKB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xr4   X2   CKB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
* ---- NOR set-reset latch: Q = NOR(R, QB), QB = NOR(S, Q). Weak NMOS and
* strong series PMOS put the input threshold above half the supply, clear of the
* common-mode rise of S and R before the StrongARM regenerates.
xq1   Q    R    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
xq2   Q    QB   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
xq3   QM   R    VDD  VDD sg13_lv_pmos w=2u l=0.13u
xq4   Q    QB   QM   VDD sg13_lv_pmos w=2u l=0.13u
xb1   QB   S    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
xb2   QB   Q    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
xb3   QBM  S    VDD  VDD sg13_lv_pmos w=2u l=0.13u
xb4   QB   Q    QBM  VDD sg13_lv_pmos w=2u l=0.13u
* ---- Output buffer: one inverter from QB (QB falls first on a set, so a rising
* DOUT waits one gate less than from Q); it drives a kit cell and ~20 fF. A
* dummy inverter on Q loads both SR latch nodes alike.
xo1n  DOUT QB   VSS  VSS sg13_lv_nmos w=1u l=0.13u
xo1p  DOUT QB   VDD  VDD sg13_lv_pmos w=2u l=0.13u
xodn  QD   Q    VSS  VSS sg13_lv_nmos w=1u l=0.13u
xodp  QD   Q    VDD  VDD sg13_lv_pmos w=2u l=0.13u
.ends pt_disc_latch
