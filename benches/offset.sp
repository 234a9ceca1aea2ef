offset: pt_disc with pt_bias and pt_ctrl, trip point before and after calibration
* ==========================================================================
* offset.sp   untrimmed and trimmed offset, one transient
* ==========================================================================
.include ../rtl/pt_ctrl_cosim.spice
.param vdd=1.2
* Trapezoidal integration at half the sign-off's reltol: under gear, and under
* trap at 1e-4, draws on the drawn core stopped at a latch decision with
* "timestep too small" (notes/failures.md).
.option method=trap reltol=5e-5

* supply and bias
vdd   vdd 0 {vdd}
iref  vdd iref dc 5u
ciref iref 0 0.5p
xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf ird 0 0 pt_bias
xdc   ib_csa ib_csa vdd vdd sg13_lv_pmos w=4u l=2u
xds   ib_sh ib_sh vdd vdd sg13_lv_pmos w=2u l=2u

* INP through the shaper's output impedance, VTH through 10 kOhm
vinp  inpsrc 0 dc 0.47
rinp  inpsrc inp 2k
vvth  vthsrc 0 dc 0.47
rvth  vthsrc vth 10k
cvth  vth 0 1p

* 40 MHz clock and EN, 200 ps edges, kit buffers
vclk  clksrc 0 pulse(0 {vdd} 10n 200p 200p 12.3n 25n)
rclk  clksrc clkin 50
xbck  ck clkin vdd 0 sg13g2_buf_4
xbcc  clkc clkin vdd 0 sg13g2_buf_1
ven   ensrc 0 dc 0
ren   ensrc enin 50
xben  eni enin vdd 0 sg13g2_buf_1

* discriminator and controller
xdisc vdd 0 inp vth vcal ck cal t4 t3 t2 t1 t0 ib_pre dout iref ird 0 0 pt_disc
xbcmp comp dout vdd 0 sg13g2_buf_1
xctrl vdd 0 clkc eni comp hit cal_done cal t4 t3 t2 t1 t0 pt_ctrl
xlh   hitb hit vdd 0 sg13g2_buf_1
xlc   cdb cal_done vdd 0 sg13g2_buf_1

.control
set num_threads=1
* The d_cosim bridges make ngspice lower trtol to 1 for the whole circuit,
* a 1.5 times slower run. They are digital, so the analog default of 7 is
* kept; the trip points came out equal under both.
set xtrtol=7
save v(inp) v(vth) v(vref) v(dout) v(cal_done) v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd)

* settle, then the threshold at VREF + 20 mV
* Probes are read 8 ns after a clock rise (rises at 10 ns + k * 25 ns).
let tnext = 118n
stop when time > $&tnext
tran 0.5n 5u
let vddv = v(vdd)[length(v(vdd))-1]
let vhalf = vddv/2
let vr = v(vref)[length(v(vref))-1]
let vt = vr + 0.02
alter vvth dc = $&vt
alter vinp dc = $&vt
let tnext = tnext + 150n
delete all
stop when time > $&tnext
resume

* untrimmed trip point, code 16: nine probes over +-40 mV (0.16 mV)
let lo = -0.04
let hi = 0.04
let k = 0
while k < 9
  let mid = (lo + hi)/2
  let vin = vt + mid
  alter vinp dc = $&vin
  let tnext = tnext + 75n
  delete all
  stop when time > $&tnext
  resume
  let d = v(dout)[length(v(dout))-1] gt vhalf
  echo $&mid $&d >> trip_untrimmed.dat
  if d
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end

* calibrate: EN rises; run to CAL_DONE, then to the fourth clock rise after it
alter vinp dc = $&vt
alter ven dc = $&vddv
delete all
stop when v(cal_done) > $&vhalf
resume
let tcd = time[length(time)-1]
let tnext = 10n + 25n*(floor((tcd - 10n)/25n) + 4) + 8n
delete all
stop when time > $&tnext
resume
let cd = v(cal_done)[length(v(cal_done))-1]
let c4 = v(t4)[length(v(t4))-1] gt vhalf
let c3 = v(t3)[length(v(t3))-1] gt vhalf
let c2 = v(t2)[length(v(t2))-1] gt vhalf
let c1 = v(t1)[length(v(t1))-1] gt vhalf
let c0 = v(t0)[length(v(t0))-1] gt vhalf
let code = 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0
let cal_done_seen = cd gt vhalf
print code cal_done_seen

* trimmed trip point: nine probes over +-40 mV
let lo = -0.04
let hi = 0.04
let k = 0
while k < 9
  let mid = (lo + hi)/2
  let vin = vt + mid
  alter vinp dc = $&vin
  let tnext = tnext + 75n
  delete all
  stop when time > $&tnext
  resume
  let d = v(dout)[length(v(dout))-1] gt vhalf
  echo $&mid $&d >> trip_trimmed.dat
  if d
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
delete all
.endc
.end
