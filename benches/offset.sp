offset: pt_disc with pt_bias and pt_ctrl in d_cosim, trip point before and after calibration
* One transient, driven from the control section by stop and resume:
*   1. EN low (trim code 16, CAL low): the threshold is set to VREF + 20 mV,
*      the threshold's common mode, and the trip point of INP is found by
*      bisection, one probe every three clock cycles (trip_untrimmed.dat).
*   2. EN rises: pt_ctrl calibrates; its code is read after CAL_DONE.
*   3. The trip point is found again with the calibrated code (trip_trimmed.dat).
* meas.trip prints the magnitudes of both offsets in mV; the deck prints the code.
.include ../rtl/pt_ctrl_cosim.spice
.param vdd=1.2

vdd vdd 0 {vdd}
iref vdd iref dc 5u
ciref iref 0 0.5p
* INP as the shaper drives it (about 2 kOhm at the latch's frequencies), and the
* threshold through 10 kOhm with 1 pF at the pin.
vinp inpsrc 0 dc 0.47
rinp inpsrc inp 2k
vvth vthsrc 0 dc 0.47
rvth vthsrc vth 10k
cvth vth 0 1p
* 40 MHz clock and EN with 200 ps edges through 50 Ohm into kit buffers.
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 12.3n 25n)
rclk clksrc clkin 50
xbck ck clkin vdd 0 sg13g2_buf_4
xbcc clkc clkin vdd 0 sg13g2_buf_1
ven ensrc 0 dc 0
ren ensrc enin 50
xben eni enin vdd 0 sg13g2_buf_1
xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf pt_bias
* The CSA and shaper bias outputs end on their blocks' PMOS diodes.
xdc ib_csa ib_csa vdd vdd sg13_lv_pmos w=4u l=2u
xds ib_sh ib_sh vdd vdd sg13_lv_pmos w=2u l=2u
xdisc vdd 0 inp vth vcal ck cal t4 t3 t2 t1 t0 ib_pre dout pt_disc
xbcmp comp dout vdd 0 sg13g2_buf_1
xctrl vdd 0 clkc eni comp hit cal_done cal t4 t3 t2 t1 t0 pt_ctrl
xlh hitb hit vdd 0 sg13g2_buf_1
xlc cdb cal_done vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(inp) v(vth) v(vref) v(dout) v(cal_done) v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd)
* Probes are read 8 ns after a clock rise (rises at 10 ns + k * 25 ns).
let tnext = 118n
stop when time > $&tnext
tran 0.5n 6u
let vddv = v(vdd)[length(v(vdd))-1]
let vr = v(vref)[length(v(vref))-1]
let vt = vr + 0.02
alter vvth dc = $&vt
alter vinp dc = $&vt
let tnext = tnext + 150n
delete all
stop when time > $&tnext
resume
* 1. untrimmed trip point, code 16
let lo = -0.04
let hi = 0.04
let k = 0
while k < 14
  let mid = (lo + hi)/2
  let vin = vt + mid
  alter vinp dc = $&vin
  let tnext = tnext + 75n
  delete all
  stop when time > $&tnext
  resume
  let dv = v(dout)[length(v(dout))-1]
  let d = dv gt vddv/2
  echo $&mid $&d >> trip_untrimmed.dat
  if d
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
* 2. calibrate: EN rises, CAL_DONE is awaited for 60 cycles
alter vinp dc = $&vt
alter ven dc = $&vddv
let tnext = tnext + 1500n
delete all
stop when time > $&tnext
resume
let cd = v(cal_done)[length(v(cal_done))-1]
let c4 = v(t4)[length(v(t4))-1] gt vddv/2
let c3 = v(t3)[length(v(t3))-1] gt vddv/2
let c2 = v(t2)[length(v(t2))-1] gt vddv/2
let c1 = v(t1)[length(v(t1))-1] gt vddv/2
let c0 = v(t0)[length(v(t0))-1] gt vddv/2
let code = 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0
let cal_done_seen = cd gt vddv/2
print code cal_done_seen
* 3. trimmed trip point
let lo = -0.04
let hi = 0.04
let k = 0
while k < 14
  let mid = (lo + hi)/2
  let vin = vt + mid
  alter vinp dc = $&vin
  let tnext = tnext + 75n
  delete all
  stop when time > $&tnext
  resume
  let dv = v(dout)[length(v(dout))-1]
  let d = dv gt vddv/2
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
