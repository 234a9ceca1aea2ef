* pt_afe: the analog top of the pace-tally channel (hand-written).
* Bias tree, CSA, CR-RC shaper and discriminator with its trim DAC, wired as in
* docs/blocks.md. Wire loads are estimates for a ~60 x 120 um pixel floorplan:
* about 0.2 fF/um on a minimum Metal2 track, plus the pins they reach.
.subckt pt_afe VDD VSS DET IREF VTH CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUT
xbias VDD VSS IREF IB_CSA IB_SH IB_PRE VREF VCAL VGF pt_bias
xcsa  VDD VSS DET CSA VREF VGF IB_CSA pt_csa
xsh   VDD VSS CSA SHP VREF VGF IB_SH pt_shaper
xdisc VDD VSS SHP VTH VCAL CK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_PRE DOUT pt_disc
* Estimated wire loads (named so that a layout can replace them one by one).
cw_det  DET  VSS 10f    $ detector bond to the CSA gate, ~50 um
cw_csa  CSA  VSS 8f     $ CSA output to the shaper input capacitor, ~40 um
cw_shp  SHP  VSS 10f    $ shaper output to the discriminator, ~50 um
cw_vref VREF VSS 15f    $ VREF runs to the CSA and shaper, ~75 um
cw_vcal VCAL VSS 10f    $ VCAL to the discriminator, ~50 um
cw_vgf  VGF  VSS 12f    $ Rf and Rpz gate line, ~60 um
cw_vth  VTH  VSS 10f    $ threshold pin to the discriminator, ~50 um
cw_ck   CK   VSS 12f    $ clock from the pin buffer to the latch, ~60 um
cw_ibc  IB_CSA VSS 8f   $ bias lines, ~40 um each
cw_ibs  IB_SH  VSS 8f
cw_ibp  IB_PRE VSS 8f
.ends pt_afe
