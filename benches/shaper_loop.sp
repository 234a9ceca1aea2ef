shaper_loop: shaper feedback loop gain by Middlebrook's double injection (.ac)
* ==========================================================================
* shaper_loop.sp   shaper feedback loop gain with its neighbours
* ==========================================================================
* Include the cell file for pt_shaper_ota and pt_shaper_net, because pt_shaper
* itself is not instantiated.
.include ../cells/pt_shaper.spice

* supply and static inputs
vdd   vdd 0 {vdd}
iref  vdd iref dc 5u
ciref iref 0 0.5p
xlo   lo vdd 0 sg13g2_tielo
xhi   hi vdd 0 sg13g2_tiehi

* bias and CSA
xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf ird 0 0 pt_bias
xcsa  vdd 0 det csa vref vgf ib_csa pt_csa

* pt_shaper opened at the OTA output
xota  vdd 0 vg vref shp ib_sh pt_shaper_ota
vinj  net shp dc 0 ac 0
iinj  0 shp dc 0 ac 0
xnet  csa vg net vgf 0 pt_shaper_net

* discriminator load
xdisc vdd 0 shp vth vcal lo lo hi lo lo lo lo ib_pre dout iref ird 0 0 pt_disc
xbout doutb dout vdd 0 sg13g2_buf_1

* detector and threshold
cdet  det 0 1p
vvth  vthsrc 0 dc 0.48
rvth  vthsrc vth 10k
cvth  vth 0 1p

.control
set num_threads=1
save v(shp) v(net) i(vinj)

* voltage injection
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1k 2g
let va = v(shp)
let vf = v(net)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 2g

* loop gain, (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -ac1.va/ac1.vf
let ifb = -i(vinj)
let iamp = 1 + i(vinj)
let ti = iamp/ifb
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tmag = mag(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf

* loop gain at 1/(2 pi tau), 0.8 MHz
meas ac t_tau find tmag at=8e5

* crossover and phase margin
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phu
print ugf_mhz pm_deg
.endc
.end
