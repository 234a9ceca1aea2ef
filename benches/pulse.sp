pulse: front end with discriminator load, 1 fC into a 1 pF detector
* ==========================================================================
* pulse.sp   shaper response to a 1 fC charge
* ==========================================================================

* supply and static inputs
vdd   vdd 0 {vdd}
iref  vdd iref dc 5u
ciref iref 0 0.5p
xlo   lo vdd 0 sg13g2_tielo
xhi   hi vdd 0 sg13g2_tiehi

* bias, CSA and shaper
xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf ird 0 0 pt_bias
xcsa  vdd 0 det csa vref vgf ib_csa pt_csa
xsh   vdd 0 csa shp vref vgf ib_sh pt_shaper

* discriminator in reset, code 16
xdisc vdd 0 shp vth vcal lo lo hi lo lo lo lo ib_pre dout iref ird 0 0 pt_disc
xbout doutb dout vdd 0 sg13g2_buf_1

* detector, 1 fC through an ammeter
cdet  det 0 1p
idet  0 dsrc dc 0 pulse(0 0.2u 1u 0.5n 0.5n 4.5n 1)
vam   dsrc det dc 0

* threshold 30 mV above baseline
vvth  vthsrc 0 dc 0.48
rvth  vthsrc vth 10k
cvth  vth 0 1p

.control
set num_threads=1
save v(shp) i(vam)

* pulse response
tran 0.5n 2.5u 0 1n
let idet = i(vam)
wrdata pulse.dat v(shp) idet
.endc
.end
