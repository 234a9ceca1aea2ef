trim: pt_disc with pt_bias, trip point of INP at trim codes 0, 16 and 31
* The threshold sits at the threshold's common mode, VREF + 20 mV (VREF read
* from an operating point first). For each code the trip point of INP - VTH is
* found by bisection: each probe sets INP, then runs three 40 MHz clock cycles
* and reads DOUT 8 ns after the third CK rise. Every probe is appended as
* "INP - VTH (V)  decision (0/1)" to trip_codeNN.dat; meas.trip prints the
* range (the smaller end, mV) and the mean step (mV).
.param vdd=1.2
.param vinp_v=0.47     $ INP source, set by the search
.param vth_v=0.47      $ threshold source, set from VREF
.param b4=1 b3=0 b2=0 b1=0 b0=0   $ trim code bits (code 16)

vdd vdd 0 {vdd}
* Reference current into IREF from a high-impedance source (pin capacitance 0.5 pF).
iref vdd iref dc 5u
ciref iref 0 0.5p
xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf pt_bias
* The CSA and shaper bias outputs end on their blocks' PMOS diodes.
xdc ib_csa ib_csa vdd vdd sg13_lv_pmos w=4u l=2u
xds ib_sh ib_sh vdd vdd sg13_lv_pmos w=2u l=2u
* CAL low, from a kit tie cell.
xlo tlo vdd 0 sg13g2_tielo
* INP as the shaper drives it (about 2 kOhm at the latch's frequencies); the
* threshold through 10 kOhm with 1 pF at the pin.
vinp inpsrc 0 dc {vinp_v}
rinp inpsrc inp 2k
vvth vthsrc 0 dc {vth_v}
rvth vthsrc vth 10k
cvth vth 0 1p
* 40 MHz clock with 200 ps edges through 50 Ohm into a kit buffer.
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 12.3n 25n)
rclk clksrc clkin 50
xbck ck clkin vdd 0 sg13g2_buf_4
* Trim bits from kit buffers whose inputs the bench sets through 1 kOhm.
vb4 b4s 0 dc {b4*vdd}
vb3 b3s 0 dc {b3*vdd}
vb2 b2s 0 dc {b2*vdd}
vb1 b1s 0 dc {b1*vdd}
vb0 b0s 0 dc {b0*vdd}
rb4 b4s b4i 1k
rb3 b3s b3i 1k
rb2 b2s b2i 1k
rb1 b1s b1i 1k
rb0 b0s b0i 1k
xbt4 t4 b4i vdd 0 sg13g2_buf_1
xbt3 t3 b3i vdd 0 sg13g2_buf_1
xbt2 t2 b2i vdd 0 sg13g2_buf_1
xbt1 t1 b1i vdd 0 sg13g2_buf_1
xbt0 t0 b0i vdd 0 sg13g2_buf_1
xdisc vdd 0 inp vth vcal ck tlo t4 t3 t2 t1 t0 ib_pre dout pt_disc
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
let codes = vector(3)
let codes[1] = 16
let codes[2] = 31
let ic = 0
let code = 0
let c4 = 0
let c3 = 0
let c2 = 0
let c1 = 0
let c0 = 0
let s_lo = 0
let s_hi = 0
let mid = 0
let vin = 0
let d = 0
let k = 0
alterparam vth_v = $&vt
echo trim: threshold VREF + 20 mV, in V: $&vt
while ic < 3
  let code = codes[ic]
  let c4 = floor(code/16)
  let c3 = floor(code/8) - 2*floor(code/16)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c0 = code - 2*floor(code/2)
  alterparam b4 = $&c4
  alterparam b3 = $&c3
  alterparam b2 = $&c2
  alterparam b1 = $&c1
  alterparam b0 = $&c0
  if code < 10
    set fname = trip_code0{$&code}.dat
  else
    set fname = trip_code{$&code}.dat
  end
  let s_lo = -0.06
  let s_hi = 0.06
  let k = 0
  while k < 12
    let mid = (s_lo + s_hi)/2
    let vin = vt + mid
    alterparam vinp_v = $&vin
    reset
    save v(dout)
    * Step limit: a probe near the trip point leaves the latch near balance,
    * where unlimited steps stalled the transient.
    tran 0.1n 68n 0 50p
    let d = v(dout)[length(v(dout))-1] gt vddv/2
    echo $&mid $&d >> $fname
    if d
      let s_hi = mid + 0
    else
      let s_lo = mid + 0
    end
    destroy all
    let k = k + 1
  end
  let ic = ic + 1
end
.endc
.end
