powerup: pt_afe from a supply ramp, settling of VREF and the shaper baseline
* VDD and IREF ramp together from zero over 10 us (IREF comes from a reference
* on the same supply). The latch's clock is held low and CAL is low: this is
* the channel before its first enable. The run lasts 3 ms; the values at its
* end are taken as final. The deck prints the time, from the end of the ramp,
* after which VREF and the shaper output stay within 1 mV of their final
* values: a calibration started later sees the reference and the baseline of a
* long-settled channel. The README's pin table takes its least time from a
* valid supply to EN from these figures.
.include ../cells/pt_afe.spice
.param vdd=1.2
.param tramp=10u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref pwl(0 0 {tramp} 5u)
ciref iref 0 0.5p
cdet det 0 1p
* Threshold pin: a source through 10 kOhm with 1 pF at the pin.
vvth vthsrc 0 pwl(0 0 {tramp} 0.5)
rvth vthsrc vth 10k
cvth vth 0 1p
* Clock held low, CAL low, trim code 16, from kit tie cells.
xlo lo vdd 0 sg13g2_tielo
xhi t4 vdd 0 sg13g2_tiehi
xafe vdd 0 det iref vth lo lo t4 lo lo lo lo dout 0 0 pt_afe
xbout doutb dout vdd 0 sg13g2_buf_1
cdoutb doutb 0 5f

.control
set num_threads=1
save v(xafe.vref) v(xafe.shp) v(xafe.vgf) v(xafe.csa)
tran 1u 3m 0 2u
let nend = length(v(xafe.vref)) - 1
let vref_end = v(xafe.vref)[nend]
let shp_end = v(xafe.shp)[nend]
let err_vref = abs(v(xafe.vref) - vref_end)
let err_shp = abs(v(xafe.shp) - shp_end)
meas tran t_vref when err_vref=1m cross=last
meas tran t_shp when err_shp=1m cross=last
let vref_settle_us = (t_vref - 10u)*1e6
let base_settle_us = (t_shp - 10u)*1e6
print vref_end shp_end vref_settle_us base_settle_us
.endc
.end
