vbl: front end in mode 1, VCAL, VREF and the shaper baseline against VBL (.dc)
* ==========================================================================
* vbl.sp   mode 1 references following VBL
* ==========================================================================
.include ../cells/pt_afe.spice
.param vbl=0.45

* supply, reference current, quiet detector
vdd   vdd  0    {vdd}
iref  vdd  iref dc 5u
ciref iref 0    0.5p
cdet  det  0    1p
xlo   lo   vdd  0 sg13g2_tielo
xhi   hi   vdd  0 sg13g2_tiehi

* VBL and VTH through 10 kOhm, MODE high, CK and CAL low, mid-scale code
vvbl  vblsrc 0 dc {vbl}
rvbl  vblsrc vbl 10k
vvth  vthsrc 0 dc 0.5
rvth  vthsrc vth 10k
xafe vdd 0 det iref vth lo lo hi lo lo lo lo dout hi vbl pt_afe
xbout doutb dout vdd 0 sg13g2_buf_1

.control
set num_threads=1

* VBL over its range, 0.42 to 0.48 V; the worst of the three points, mV
dc vvbl 0.42 0.48 0.03
let vcal_err_mv = 1000*vecmax(abs(v(xafe.vcal) - v(vbl)))
let vref_err_mv = 1000*vecmax(abs(v(xafe.vref) - v(vbl)))
let base_err_mv = 1000*vecmax(abs(v(xafe.shp) - v(vbl)))
print vcal_err_mv vref_err_mv base_err_mv
.endc
.end
