decision: pt_disc with pt_bias, latch decision time at 1 mV overdrive
* 1. The trip point of INP at code 16 (threshold at VREF + 20 mV) is found by
*    bisection, one short transient of three clock cycles a probe.
* 2. One transient of eight 40 MHz cycles. The input for each CK rise is set half a
*    cycle before it (at the CK fall), through the 2 kOhm source. Each 1 mV cycle
*    follows a cycle of 20 mV of the opposite sign, so DOUT must move at every
*    1 mV decision:  -20 mV, +1 mV, +20 mV, -1 mV, and again.
*    The delay is timed from CK at half the supply to DOUT at half the supply, at
*    each of the four 1 mV decisions; the worse is printed.
* 3. Each decision must hold through the reset half-cycle: DOUT is sampled just
*    before the next CK rise and must equal the decision. If any decision is
*    wrong or not held, the deck prints no figure.
.param vdd=1.2
.param vth_v=0.47      $ threshold source, set from VREF
.param vtr=0.47        $ INP at the trip point (the search sets it)
.param dbig=-0.02 dsmall=0   $ overdrives of the timing run (0 during the search)
.param tc=25n          $ clock period
.param te=200p         $ input edges

vdd vdd 0 {vdd}
* Reference current into IREF from a high-impedance source (pin capacitance 0.5 pF).
iref vdd iref dc 5u
ciref iref 0 0.5p
xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf pt_bias
* The CSA and shaper bias outputs end on their blocks' PMOS diodes.
xdc ib_csa ib_csa vdd vdd sg13_lv_pmos w=4u l=2u
xds ib_sh ib_sh vdd vdd sg13_lv_pmos w=2u l=2u
* Code 16, CAL low, VREF filtered: kit tie cells.
xlo tlo vdd 0 sg13g2_tielo
xhi thi vdd 0 sg13g2_tiehi
* INP as the shaper drives it (about 2 kOhm); each level is set at a CK fall
* (22.5 ns + k * 25 ns), half a cycle before the CK rise that decides it.
vinp inpsrc 0 pwl(0 {vtr-dbig*1}
+ {1*tc-2.5n} {vtr-dbig*1}     {1*tc-2.5n+te} {vtr+dsmall}
+ {2*tc-2.5n} {vtr+dsmall}     {2*tc-2.5n+te} {vtr+dbig}
+ {3*tc-2.5n} {vtr+dbig}       {3*tc-2.5n+te} {vtr-dsmall}
+ {4*tc-2.5n} {vtr-dsmall}     {4*tc-2.5n+te} {vtr-dbig}
+ {5*tc-2.5n} {vtr-dbig}       {5*tc-2.5n+te} {vtr+dsmall}
+ {6*tc-2.5n} {vtr+dsmall}     {6*tc-2.5n+te} {vtr+dbig}
+ {7*tc-2.5n} {vtr+dbig}       {7*tc-2.5n+te} {vtr-dsmall})
rinp inpsrc inp 2k
* The threshold through 10 kOhm with 1 pF at the pin.
vvth vthsrc 0 dc {vth_v}
rvth vthsrc vth 10k
cvth vth 0 1p
* 40 MHz clock with 200 ps edges through 50 Ohm into a kit buffer: rises at
* 10 ns + k * 25 ns.
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 12.3n {tc})
rclk clksrc clkin 50
xbck ck clkin vdd 0 sg13g2_buf_4
xdisc vdd 0 inp vth vcal ck tlo thi tlo tlo tlo tlo ib_pre dout pt_disc
* DOUT drives its next stage, a kit buffer.
xbout doutb dout vdd 0 sg13g2_buf_1
cdoutb doutb 0 5f

.control
set num_threads=1
* VREF from the operating point; the threshold goes to VREF + 20 mV. Loop
* variables live in the const plot, which outlasts each probe's transient.
op
let vrefop = v(vref)
let vddop = v(vdd)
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
* 1. trip point at code 16
while k < 12
  let mid = (s_lo + s_hi)/2
  let vin = vt + mid
  alterparam vtr = $&vin
  reset
  save v(dout)
  * Step limit: a probe near the trip point leaves the latch near balance,
  * where unlimited steps stalled the transient.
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
* 2. timing run
alterparam vtr = $&vtrip
alterparam dbig = 0.02
alterparam dsmall = 0.001
reset
save v(dout) v(ck) v(inp)
tran 0.02n 210n 0 20p
* CK rises k = 1, 3, 5, 7 (rise numbers 2, 4, 6, 8) carry the 1 mV inputs.
meas tran t_up1 trig v(ck) val=$&vhalf rise=2 targ v(dout) val=$&vhalf rise=1 td=34n
meas tran t_dn1 trig v(ck) val=$&vhalf rise=4 targ v(dout) val=$&vhalf fall=1 td=84n
meas tran t_up2 trig v(ck) val=$&vhalf rise=6 targ v(dout) val=$&vhalf rise=1 td=134n
meas tran t_dn2 trig v(ck) val=$&vhalf rise=8 targ v(dout) val=$&vhalf fall=1 td=184n
* 3. DOUT just before each next CK rise (k = 0..7 at 34 ns + k * 25 ns).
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
