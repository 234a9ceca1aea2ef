vcal_loop: VCAL buffer loop gain by Middlebrook's double injection (.ac)
* ==========================================================================
* vcal_loop.sp   VCAL buffer loop gain, calibration switches closed
* ==========================================================================
.include ../cells/pt_bias.spice

* --------------------------------------------------------------------------
* supply, reference current, static inputs
* --------------------------------------------------------------------------
vdd   vdd  0   {vdd}
iref  vdd  iref dc 5u
ciref iref 0   0.5p
xlo   lo   vdd 0 sg13g2_tielo
xhi   hi   vdd 0 sg13g2_tiehi

* --------------------------------------------------------------------------
* pt_bias, opened at the buffer's inverting gate
* --------------------------------------------------------------------------
xtree vdd 0 iref ird ib_csa ib_sh ib_pre pd vr rd vgf pt_bias_tree
xsel  vdd 0 0 vr 0 bi pt_bias_select
xbuf  vdd 0 bi fb vcal pd pt_bias_buf
vinj  fb   vcal dc 0 ac 0
iinj  0    vcal dc 0 ac 0
xfilt 0 vcal vgf vref pt_bias_filter
xvgf  vdd 0 vcal vgf vgf rd pt_bias_vgf

* --------------------------------------------------------------------------
* neighbours
* --------------------------------------------------------------------------
* CAL is held high: the closed input switches hang both preamp inputs on
* VCAL, its heaviest load and the state in which it must settle.
xcsa  vdd 0 det csa vref vgf ib_csa pt_csa
xsh   vdd 0 csa shp vref vgf ib_sh pt_shaper
xdisc vdd 0 shp vth vcal lo hi hi lo lo lo lo ib_pre dout iref ird 0 0 pt_disc
xbout doutb dout vdd 0 sg13g2_buf_1
cdet  det    0 1p
vvth  vthsrc 0 dc 0.48
rvth  vthsrc vth 10k
cvth  vth    0 1p

* pt_afe wire loads
cw_vref vref 0 15f
cw_vcal vcal 0 10f
cw_vgf  vgf  0 12f

.control
set num_threads=1
save v(vcal) v(fb) i(vinj)

* voltage injection
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1k 10g
let va = v(vcal)
let vf = v(fb)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g

* loop gain, (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -ac1.va/ac1.vf
let ifb = -i(vinj)
let ibuf = 1 + i(vinj)
let ti = ibuf/ifb
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf

* crossover phase folded into (-360, 0]
let phw = phu - 360*ceil(phu/360)
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phw
print ugf_mhz pm_deg
.endc
.end
