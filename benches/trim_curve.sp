trim_curve: trip point of pt_disc at every trim code
* ==========================================================================
* trim_curve.sp   trim transfer curve, all 32 codes
* ==========================================================================
.param vdd=1.2
* Trapezoidal integration: under gear, runs at slow on the drawn core stopped
* at a latch decision with "timestep too small" (notes/failures.md).
.option method=trap

* supply and bias
vdd   vdd 0 {vdd}
iref  vdd iref dc 5u
ciref iref 0 0.5p
xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf ird 0 0 pt_bias
xdc   ib_csa ib_csa vdd vdd sg13_lv_pmos w=4u l=2u
xds   ib_sh ib_sh vdd vdd sg13_lv_pmos w=2u l=2u
xlo   tlo vdd 0 sg13g2_tielo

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

* trim bits from kit buffers
vb4   b4s 0 dc {vdd}
vb3   b3s 0 dc 0
vb2   b2s 0 dc 0
vb1   b1s 0 dc 0
vb0   b0s 0 dc 0
rb4   b4s b4i 1k
rb3   b3s b3i 1k
rb2   b2s b2i 1k
rb1   b1s b1i 1k
rb0   b0s b0i 1k
xbt4  t4 b4i vdd 0 sg13g2_buf_1
xbt3  t3 b3i vdd 0 sg13g2_buf_1
xbt2  t2 b2i vdd 0 sg13g2_buf_1
xbt1  t1 b1i vdd 0 sg13g2_buf_1
xbt0  t0 b0i vdd 0 sg13g2_buf_1

* discriminator and its load
xdisc vdd 0 inp vth vcal ck tlo t4 t3 t2 t1 t0 ib_pre dout iref ird 0 0 pt_disc
xbout doutb dout vdd 0 sg13g2_buf_1
cdoutb doutb 0 5f

.control
set num_threads=1
save v(vref) v(vdd) v(dout)

* settle, then the threshold at VREF + 20 mV
* Probes are read 8 ns after a clock rise (rises at 10 ns + k * 25 ns).
let tnext = 118n
stop when time > $&tnext
tran 0.5n 25u
let vddv = v(vdd)[length(v(vdd))-1]
let vhalf = vddv/2
let vt = v(vref)[length(v(vref))-1] + 0.02
alter vvth dc = $&vt
echo trim_curve: threshold VREF + 20 mV, in V: $&vt

* codes 16, 17 to 31, then 15 down to 0
* Each code's bracket lies 0.5 to 6 mV beyond the trip point of the code
* before it, so a step outside that range fails the run.
let codes = vector(32)
let ic = 0
while ic < 32
  if ic < 16
    let codes[ic] = 16 + ic
  else
    let codes[ic] = 31 - ic
  end
  let ic = ic + 1
end
let trips = vector(32)
let ic = 0

while ic < 32
  let code = codes[ic]
  let c4 = vddv*floor(code/16)
  let c3 = vddv*(floor(code/8) - 2*floor(code/16))
  let c2 = vddv*(floor(code/4) - 2*floor(code/8))
  let c1 = vddv*(floor(code/2) - 2*floor(code/4))
  let c0 = vddv*(code - 2*floor(code/2))
  alter vb4 dc = $&c4
  alter vb3 dc = $&c3
  alter vb2 dc = $&c2
  alter vb1 dc = $&c1
  alter vb0 dc = $&c0
  if code < 10
    set fname = trip_code0{$&code}.dat
  else
    set fname = trip_code{$&code}.dat
  end

  * bracket and probe count
  let nprobe = 8
  if ic = 0
    let s_lo = -0.04
    let s_hi = 0.04
    let nprobe = 11
  end
  if ic > 0
    let s_lo = trips[ic-1] + 0.0005
    let s_hi = trips[ic-1] + 0.006
  end
  if ic = 16
    let s_lo = trips[0] - 0.006
    let s_hi = trips[0] - 0.0005
  end
  if ic > 16
    let s_lo = trips[ic-1] - 0.006
    let s_hi = trips[ic-1] - 0.0005
  end

  * two cycles for the new code to settle
  let tnext = tnext + 50n

  * bisection, one clock cycle a probe
  let k = 0
  while k < nprobe
    let mid = (s_lo + s_hi)/2
    let vin = vt + mid
    alter vinp dc = $&vin
    let tnext = tnext + 25n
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
  let trips[ic] = (s_lo + s_hi)/2
  let ic = ic + 1
end
delete all
.endc
.end
