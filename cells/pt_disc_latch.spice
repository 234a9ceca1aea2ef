* ==========================================================================
* pt_disc_latch.spice   StrongARM latch, NAND set-reset latch, buffer
* ==========================================================================
.subckt pt_disc_latch VDD VSS INP INN CK DOUT

* clock inverter
xckn  CKB  CK   VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2    $ drives the doubled tail
xckp  CKB  CK   VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* StrongARM, PMOS input
xmt   TL   CKB  VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4    $ twice revision A: regeneration at 1.08 V, -20 C
xm1   X1   INN  TL   VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ its kick lands on the 36 kOhm preamp outputs, not on VTH
xm2   X2   INP  TL   VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm3   S    R    X1   VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm4   R    S    X2   VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm5   S    R    VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=2
xm6   R    S    VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=2

* reset low while CK is low
xr1   S    CKB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xr2   R    CKB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xr3   X1   CKB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xr4   X2   CKB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* S and R inverters: equal loads on S and R in every state
xsn   SB   S    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u      $ weak NMOS: threshold above VDD/2
xsp   SB   S    VDD  VDD sg13_lv_pmos w=1.5u l=0.13u
xrn   RB   R    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
xrp   RB   R    VDD  VDD sg13_lv_pmos w=1.5u l=0.13u

* NAND set-reset latch, inputs idle high
xq1   Q    SB   QM   VSS sg13_lv_nmos w=0.6u l=0.13u
xq2   QM   QB   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u
xq3   Q    SB   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u
xq4   Q    QB   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u
xb1   QB   RB   QBM  VSS sg13_lv_nmos w=0.6u l=0.13u
xb2   QBM  Q    VSS  VSS sg13_lv_nmos w=0.6u l=0.13u
xb3   QB   RB   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u
xb4   QB   Q    VDD  VDD sg13_lv_pmos w=0.6u l=0.13u

* output buffer, and its dummy on Q
xo1n  DOUT QB   VSS  VSS sg13_lv_nmos w=1u l=0.13u
xo1p  DOUT QB   VDD  VDD sg13_lv_pmos w=2u l=0.13u
xodn  QD   Q    VSS  VSS sg13_lv_nmos w=1u l=0.13u
xodp  QD   Q    VDD  VDD sg13_lv_pmos w=2u l=0.13u
.ends pt_disc_latch
