threshold: trip point of pt_disc at thresholds 20 to 300 mV above VREF
* ==========================================================================
* threshold.sp   trip point drift against the threshold level
* ==========================================================================
.param vdd=1.2

* supply and bias
vdd   vdd 0 {vdd}
iref  vdd iref dc 5u
ciref iref 0 0.5p
xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf ird 0 0 pt_bias
xdc   ib_csa ib_csa vdd vdd sg13_lv_pmos w=4u l=2u
xds   ib_sh ib_sh vdd vdd sg13_lv_pmos w=2u l=2u

* code 16, CAL low
xlo   tlo vdd 0 sg13g2_tielo
xhi   thi vdd 0 sg13g2_tiehi

* INP through the shaper's output impedance, VTH through 10 kOhm
vinp  inpsrc 0 dc 0.47
rinp  inpsrc inp 2k
vvth  vthsrc 0 dc 0.47
rvth  vthsrc vth 10k
cvth  vth 0 1p

* 40 MHz clock, 200 ps edges, kit buffer
vclk  clksrc 0 pulse(0 {vdd} 10n 200p 200p 12.3n 25n)
rclk  clksrc clkin 50
xbck  ck clkin vdd 0 sg13g2_buf_4

* discriminator and its load
xdisc vdd 0 inp vth vcal ck tlo thi tlo tlo tlo tlo ib_pre dout iref ird 0 0 pt_disc
xbout doutb dout vdd 0 sg13g2_buf_1
cdoutb doutb 0 5f

.control
set num_threads=1
save v(vref) v(vdd) v(dout)

* settle, then record VREF and the supply
* Probes are read 8 ns after a clock rise (rises at 10 ns + k * 25 ns).
let tnext = 118n
stop when time > $&tnext
tran 0.5n 8u
let vddv = v(vdd)[length(v(vdd))-1]
let vhalf = vddv/2
let vr = v(vref)[length(v(vref))-1]
echo $&vr $&vddv > vref.dat

* threshold levels above VREF, mV
let levels = vector(8)
let levels[0] = 20
let levels[1] = 50
let levels[2] = 100
let levels[3] = 150
let levels[4] = 200
let levels[5] = 250
let levels[6] = 275
let levels[7] = 300
let il = 0
let base = 0

while il < 8
  let level = levels[il]
  let vt = vr + level/1000
  alter vvth dc = $&vt
  echo threshold: VTH = VREF + $&level mV, in V: $&vt
  if level < 100
    set fname = trip_vth0{$&level}.dat
  else
    set fname = trip_vth{$&level}.dat
  end

  * +-40 mV about the trip point of the level below, 0.04 mV at the end
  let s_lo = base - 0.04
  let s_hi = base + 0.04

  * four cycles for VTH to settle (10 kOhm into 1 pF)
  let tnext = tnext + 100n

  * bisection, three clock cycles a probe
  let k = 0
  while k < 11
    let mid = (s_lo + s_hi)/2
    let vin = vt + mid
    alter vinp dc = $&vin
    let tnext = tnext + 75n
    delete all
    stop when time > $&tnext
    resume
    let d = v(dout)[length(v(dout))-1] gt vhalf
    echo $&mid $&d >> $fname
    if d
      let s_hi = mid
    else
      let s_lo = mid
    end
    let k = k + 1
  end
  let base = (s_lo + s_hi)/2
  let il = il + 1
end
delete all
.endc
.end
