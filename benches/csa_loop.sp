csa_loop: CSA feedback loop gain by Middlebrook's double injection (.ac)
* ==========================================================================
* csa_loop.sp   CSA feedback loop gain with its neighbours
* ==========================================================================
* Include the cell file for pt_csa_amp and pt_csa_fb, because pt_csa itself
* is not instantiated.
.include ../cells/pt_csa.spice

* supply and static inputs
vdd   vdd 0 {vdd}
iref  vdd iref dc 5u
ciref iref 0 0.5p
xlo   lo vdd 0 sg13g2_tielo
xhi   hi vdd 0 sg13g2_tiehi

* bias currents and references
xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf ird 0 0 pt_bias

* pt_csa opened at its output
xamp  vdd 0 det vref csa ib_csa pt_csa_amp
vinj  fbk csa dc 0 ac 0
iinj  0 csa dc 0 ac 0
xfb   det fbk vgf 0 pt_csa_fb

* shaper and discriminator load
xsh   vdd 0 csa shp vref vgf ib_sh pt_shaper
xdisc vdd 0 shp vth vcal lo lo hi lo lo lo lo ib_pre dout iref ird 0 0 pt_disc
xbout doutb dout vdd 0 sg13g2_buf_1

* detector and threshold
cdet  det 0 1p
vvth  vthsrc 0 dc 0.48
rvth  vthsrc vth 10k
cvth  vth 0 1p

.control
set num_threads=1
save v(csa) v(fbk) i(vinj)

* voltage injection
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1k 2g
let va = v(csa)
let vf = v(fbk)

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
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf

* crossover and phase margin
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phu
print ugf_mhz pm_deg
.endc
.end
