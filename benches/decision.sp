decision: pt_disc with pt_bias, latch decision time at 1 mV overdrive
* ==========================================================================
* decision.sp   latch decision time at 1 mV overdrive
* ==========================================================================
.param vdd=1.2
.param vth_v=0.47            $ threshold source, set from VREF
.param vtr=0.47              $ INP at the trip point (the search sets it)
.param dbig=-0.02 dsmall=0   $ overdrives of the timing run (0 during the search)
.param tc=25n                $ clock period
.param te=200p               $ input edges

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

* INP through the shaper's output impedance
* Each level is set at a CK fall (22.5 ns + k * 25 ns), half a cycle before the
* CK rise that decides it. Every 1 mV level follows a 20 mV level of the
* opposite sign (-20, +1, +20, -1 mV, repeated) to make DOUT switch at every
* 1 mV decision.
vinp  inpsrc 0 pwl(0 {vtr-dbig*1}
+ {1*tc-2.5n} {vtr-dbig*1}     {1*tc-2.5n+te} {vtr+dsmall}
+ {2*tc-2.5n} {vtr+dsmall}     {2*tc-2.5n+te} {vtr+dbig}
+ {3*tc-2.5n} {vtr+dbig}       {3*tc-2.5n+te} {vtr-dsmall}
+ {4*tc-2.5n} {vtr-dsmall}     {4*tc-2.5n+te} {vtr-dbig}
+ {5*tc-2.5n} {vtr-dbig}       {5*tc-2.5n+te} {vtr+dsmall}
+ {6*tc-2.5n} {vtr+dsmall}     {6*tc-2.5n+te} {vtr+dbig}
+ {7*tc-2.5n} {vtr+dbig}       {7*tc-2.5n+te} {vtr-dsmall})
rinp  inpsrc inp 2k

* VTH through 10 kOhm
vvth  vthsrc 0 dc {vth_v}
rvth  vthsrc vth 10k
cvth  vth 0 1p

* 40 MHz clock, 200 ps edges, kit buffer
vclk  clksrc 0 pulse(0 {vdd} 10n 200p 200p 12.3n {tc})
rclk  clksrc clkin 50
xbck  ck clkin vdd 0 sg13g2_buf_4

* discriminator and its load
xdisc vdd 0 inp vth vcal ck tlo thi tlo tlo tlo tlo ib_pre dout iref ird 0 0 pt_disc
xbout doutb dout vdd 0 sg13g2_buf_1
cdoutb doutb 0 5f

.control
set num_threads=1

* threshold at VREF + 20 mV
op
let vrefop = v(vref)
let vddop = v(vdd)
* Keep the loop variables in the const plot, because it outlasts each probe's
* transient.
setplot const
let vt = op1.vrefop + 0.02
let vddv = op1.vddop
let vhalf = vddv/2
let s_lo = -0.03
let s_hi = 0.03
let mid = 0
let vin = 0
let d = 0
let k = 0
alterparam vth_v = $&vt
alterparam dbig = 0
alterparam dsmall = 0

* trip point, three cycles a probe
while k < 12
  let mid = (s_lo + s_hi)/2
  let vin = vt + mid
  alterparam vtr = $&vin
  reset
  save v(dout)
  * Limit the step to 50 ps. A probe near the trip point leaves the latch near
  * balance, where unlimited steps stalled the transient.
  tran 0.1n 68n 0 50p
  let d = v(dout)[length(v(dout))-1] gt vddv/2
  if d
    let s_hi = mid + 0
  else
    let s_lo = mid + 0
  end
  destroy all
  let k = k + 1
end
let vtrip = vt + (s_lo + s_hi)/2
let trip_mv = 1000*(s_lo + s_hi)/2
echo decision: trip point at code 16, INP - VTH in mV: $&trip_mv

* timing run
alterparam vtr = $&vtrip
alterparam dbig = 0.02
alterparam dsmall = 0.001
reset
save v(dout) v(ck) v(inp)
tran 0.02n 210n 0 20p

* delays at 1 mV
* CK rises k = 1, 3, 5, 7 (rise numbers 2, 4, 6, 8) carry the 1 mV inputs.
meas tran t_up1 trig v(ck) val=$&vhalf rise=2 targ v(dout) val=$&vhalf rise=1 td=34n
meas tran t_dn1 trig v(ck) val=$&vhalf rise=4 targ v(dout) val=$&vhalf fall=1 td=84n
meas tran t_up2 trig v(ck) val=$&vhalf rise=6 targ v(dout) val=$&vhalf rise=1 td=134n
meas tran t_dn2 trig v(ck) val=$&vhalf rise=8 targ v(dout) val=$&vhalf fall=1 td=184n

* DOUT held through reset
* DOUT is sampled just before each next CK rise (34 ns + k * 25 ns) and must
* equal the decision.
meas tran h0 find v(dout) at=34n
meas tran h1 find v(dout) at=59n
meas tran h2 find v(dout) at=84n
meas tran h3 find v(dout) at=109n
meas tran h4 find v(dout) at=134n
meas tran h5 find v(dout) at=159n
meas tran h6 find v(dout) at=184n
meas tran h7 find v(dout) at=209n
let held = (h0 lt vhalf) and (h1 gt vhalf) and (h2 gt vhalf) and (h3 lt vhalf)
let held = held and (h4 lt vhalf) and (h5 gt vhalf) and (h6 gt vhalf) and (h7 lt vhalf)

* Each timed edge must come within the half-cycle in which the latch decides.
let inwin = (t_up1 lt 12n) and (t_dn1 lt 12n) and (t_up2 lt 12n) and (t_dn2 lt 12n)

* worst of four delays
let tmax = t_up1
if t_dn1 gt tmax
  let tmax = t_dn1
end
if t_up2 gt tmax
  let tmax = t_up2
end
if t_dn2 gt tmax
  let tmax = t_dn2
end
let decision_ns = tmax*1e9
if held and inwin
  print decision_ns
else
  echo decision: DOUT wrong or not held through reset; no figure
end
.endc
.end
