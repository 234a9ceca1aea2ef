* ==========================================================================
* pt_afe.spice   analog top: bias, CSA, shaper, discriminator
* ==========================================================================
.subckt pt_afe VDD VSS DET IREF VTH CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUT MODE VBL
xbias VDD VSS IREF IB_CSA IB_SH IB_PRE VREF VCAL VGF IRD MODE VBL pt_bias
xcsa  VDD VSS DET CSA VREF VGF IB_CSA pt_csa
xsh   VDD VSS CSA SHP VREF VGF IB_SH pt_shaper
xdisc VDD VSS SHP VTH VCAL CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_PRE DOUT IREF IRD MODE VBL pt_disc

* estimated wire loads, 0.2 fF/um on Metal2 plus pins
cw_det  DET    VSS 10f    $ ~50 um
cw_csa  CSA    VSS 8f     $ ~40 um
cw_shp  SHP    VSS 10f    $ ~50 um
cw_vref VREF   VSS 15f    $ ~75 um, to the CSA and shaper
cw_vcal VCAL   VSS 10f    $ ~50 um
cw_vgf  VGF    VSS 12f    $ ~60 um
cw_vth  VTH    VSS 10f    $ ~50 um
cw_vbl  VBL    VSS 15f    $ ~75 um, to the bias buffer and the discriminator
cw_mode MODE   VSS 10f
cw_ck   CK     VSS 12f    $ ~60 um
cw_ibc  IB_CSA VSS 8f     $ ~40 um
cw_ibs  IB_SH  VSS 8f
cw_ibp  IB_PRE VSS 8f
cw_iref IREF   VSS 10f    $ ~50 um, pin to the DAC replica
cw_ird  IRD    VSS 10f
.ends pt_afe
