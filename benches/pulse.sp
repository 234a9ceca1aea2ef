pulse: bias, CSA, shaper and discriminator load; 1 fC into a 1 pF detector
* The detector is a 1 pF capacitor at DET with a 5 ns current pulse of 1 fC
* (0.2 uA, 0.5 ns edges) into it through a 0 V ammeter. The shaper output drives
* pt_disc (trim code 16, CAL low, CK low from kit tie cells). Writes pulse.dat (t, v(shp), t, idet);
* meas.pulse prints gain_mv_fc, peaking_ns and baseline_v.

vdd vdd 0 {vdd}
* reference current from a high-impedance source, 0.5 pF at the pin
iref vdd iref dc 5u
ciref iref 0 0.5p
* static digital inputs from kit tie cells
xlo lo vdd 0 sg13g2_tielo
xhi hi vdd 0 sg13g2_tiehi

xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf pt_bias
xcsa  vdd 0 det csa vref vgf ib_csa pt_csa
xsh   vdd 0 csa shp vref vgf ib_sh pt_shaper
xdisc vdd 0 shp vth vcal lo lo hi lo lo lo lo ib_pre dout pt_disc
* DOUT drives a kit buffer
xbout doutb dout vdd 0 sg13g2_buf_1

* detector: 1 pF, the charge as a current pulse through a 0 V ammeter
cdet det 0 1p
idet 0 dsrc dc 0 pulse(0 0.2u 1u 0.5n 0.5n 4.5n 1)
vam  dsrc det dc 0
* threshold 30 mV above the typical baseline, through 10 kOhm, 1 pF at the pin
vvth vthsrc 0 dc 0.48
rvth vthsrc vth 10k
cvth vth 0 1p

.control
set num_threads=1
save v(shp) i(vam)
tran 0.5n 2.5u 0 1n
let idet = i(vam)
wrdata pulse.dat v(shp) idet
.endc
.end
