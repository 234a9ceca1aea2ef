memory: pt_disc with pt_bias, memory between decisions and kick on VTH and INP
* ==========================================================================
* memory.sp   trip point after a +20 mV and after a -20 mV decision, kick
* ==========================================================================
* Sources as in benches/decision.sp: INP through 2 kOhm (the shaper's output
* impedance), VTH through 10 kOhm with 1 pF, 40 MHz clock through a kit buffer,
* code 16, CAL low. CK rises at 10 ns + k * 25 ns; a level is set at the CK
* fall before the rise that decides it (22.5 ns + k * 25 ns).
*
* Memory: every probe is two cycles at the trip point + pre (pre = +20 mV, or
* -20 mV), then the probe level, decided at the CK rise at 60 ns and read from
* DOUT just before the next rise. memory_mv = trip(pre +20) - trip(pre -20):
* a discriminator that remembers its last decision trips lower after a high
* one, and prints a negative figure.
*
* Kick: at the trip point (pre -20 mV), eight cycles alternating -20 and
* +20 mV, so that every decision flips DOUT. Just before each CK rise from the
* third on (the decisions at 60 to 185 ns), VTH - its source and INP - its
* source: their largest magnitudes are kick_vth_mv and kick_inp_mv, the
* residues that the previous decision leaves on the next one. The peak of
* |VTH - source| is kick_vth_peak_mv, and kick_vth_fc is the largest charge
* that one decision puts on VTH (into the 1 pF and the 10 kOhm, over the
* cycle that follows a CK rise), for the decoupling of a VTH line shared by
* many channels.
.param vdd=1.2
.param vth_v=0.47            $ threshold source, set from VREF
.param vtr=0.47              $ trip point (the search sets it)
.param pre=0.02              $ level of the two cycles before the probe
.param probe=0               $ probe level against the trip point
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

* INP through the shaper's output impedance: pre for two decisions (10 and
* 35 ns), the probe level from 47.5 ns for the decision at 60 ns; then
* alternating -pre and +pre for the kick run (probe = 0 there).
vinp  inpsrc 0 pwl(0 {vtr+pre}
+ {2*tc-2.5n} {vtr+pre}    {2*tc-2.5n+te} {vtr+probe}
+ {3*tc-2.5n} {vtr+probe}  {3*tc-2.5n+te} {vtr+pre}
+ {4*tc-2.5n} {vtr+pre}    {4*tc-2.5n+te} {vtr-pre}
+ {5*tc-2.5n} {vtr-pre}    {5*tc-2.5n+te} {vtr+pre}
+ {6*tc-2.5n} {vtr+pre}    {6*tc-2.5n+te} {vtr-pre}
+ {7*tc-2.5n} {vtr-pre}    {7*tc-2.5n+te} {vtr+pre}
+ {8*tc-2.5n} {vtr+pre}    {8*tc-2.5n+te} {vtr-pre})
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
alterparam vth_v = $&vt
let trips = vector(2)
let pres = vector(2)
let pres[0] = 0.02
let pres[1] = -0.02
let j = 0
let s_lo = 0
let s_hi = 0
let mid = 0
let d = 0
let k = 0
let pr = 0

* trip point after each pre level, 12 probes of three cycles over +-15 mV
* (resolution 7 uV)
while j < 2
  let pr = pres[j]
  alterparam pre = $&pr
  alterparam vtr = $&vt
  let s_lo = -0.015
  let s_hi = 0.015
  let k = 0
  while k < 12
    let mid = (s_lo + s_hi)/2
    alterparam probe = $&mid
    reset
    save v(dout)
    * Steps limited to 50 ps, as in benches/decision.sp.
    tran 0.1n 84n 0 50p
    let d = v(dout)[length(v(dout))-1] gt vddv/2
    if d
      let s_hi = mid + 0
    else
      let s_lo = mid + 0
    end
    destroy all
    let k = k + 1
  end
  let trips[j] = (s_lo + s_hi)/2
  let j = j + 1
end
let memory_mv = 1000*(trips[0] - trips[1])
let trip_up_mv = 1000*trips[0]
let trip_dn_mv = 1000*trips[1]
echo memory: trip point after +20 mV $&trip_up_mv mV, after -20 mV $&trip_dn_mv mV (INP - VTH)

* kick run at the trip point after -20 mV
let vtrip = vt + trips[1]
alterparam vtr = $&vtrip
alterparam pre = -0.02
alterparam probe = 0.02
reset
save v(dout) v(ck) v(vth) v(inp) v(inpsrc)
tran 0.02n 210n 0 20p
let dvth = v(vth) - vt
let dinp = v(inp) - v(inpsrc)
* kick current into VTH: into the 1 pF and out through the 10 kOhm
let ikick = 1p*deriv(v(vth)) + dvth/10k

* residues 0.3 ns before the CK rises at 60, 85, ... 185 ns
meas tran rv2 find dvth at=59.7n
meas tran rv3 find dvth at=84.7n
meas tran rv4 find dvth at=109.7n
meas tran rv5 find dvth at=134.7n
meas tran rv6 find dvth at=159.7n
meas tran rv7 find dvth at=184.7n
meas tran ri2 find dinp at=59.7n
meas tran ri3 find dinp at=84.7n
meas tran ri4 find dinp at=109.7n
meas tran ri5 find dinp at=134.7n
meas tran ri6 find dinp at=159.7n
meas tran ri7 find dinp at=184.7n
let rv = abs(vector(6))
let rv[0] = abs(rv2)
let rv[1] = abs(rv3)
let rv[2] = abs(rv4)
let rv[3] = abs(rv5)
let rv[4] = abs(rv6)
let rv[5] = abs(rv7)
let ri = abs(vector(6))
let ri[0] = abs(ri2)
let ri[1] = abs(ri3)
let ri[2] = abs(ri4)
let ri[3] = abs(ri5)
let ri[4] = abs(ri6)
let ri[5] = abs(ri7)
let kick_vth_mv = 1000*maximum(rv)
let kick_inp_mv = 1000*maximum(ri)

* peak of the kick and charge of each decision, CK rises at 60 to 160 ns
meas tran vmax max dvth from=55n to=185n
meas tran vmin min dvth from=55n to=185n
let kick_vth_peak_mv = 1000*abs(vmax)
if abs(vmin) gt abs(vmax)
  let kick_vth_peak_mv = 1000*abs(vmin)
end
meas tran q3 integ ikick from=59.7n to=84.7n
meas tran q4 integ ikick from=84.7n to=109.7n
meas tran q5 integ ikick from=109.7n to=134.7n
meas tran q6 integ ikick from=134.7n to=159.7n
meas tran qu3 integ ikick from=59.7n to=62n
meas tran qu4 integ ikick from=84.7n to=87n
meas tran qu5 integ ikick from=109.7n to=112n
meas tran qu6 integ ikick from=134.7n to=137n
let qk = abs(vector(4))
let qk[0] = abs(qu3)
let qk[1] = abs(qu4)
let qk[2] = abs(qu5)
let qk[3] = abs(qu6)
let kick_vth_fc = 1e15*maximum(qk)
let qnet_fc = 1e15*(q3 + q4 + q5 + q6)/4
echo memory: mean net charge a cycle into VTH $&qnet_fc fC

* the decisions of the kick run must alternate: 0 at 60 ns, 1 at 85 ns ...
meas tran h2 find v(dout) at=84.5n
meas tran h3 find v(dout) at=109.5n
meas tran h4 find v(dout) at=134.5n
meas tran h5 find v(dout) at=159.5n
let alt = (h2 gt vhalf) and (h3 lt vhalf) and (h4 gt vhalf) and (h5 lt vhalf)
if alt
  print memory_mv kick_vth_mv kick_inp_mv kick_vth_peak_mv kick_vth_fc
else
  echo memory: the kick run's decisions do not alternate; no figure
end
.endc
.end
