frames: pt_afe at trim code 16, threshold at the 1 fC peak, eight 1 us frames
* The whole analog channel on transistors with a fixed trim code. First a 1 fC
* pulse gives the baseline and the 1 fC peak at this corner; the threshold is
* set to that peak (baseline + 1 fC) in the same run; then eight frames of 1 us
* carry 2 fC, 2 fC, 0, 0, 2 fC, 0, 2 fC, 0. meas.frames counts the frames whose
* decision is wrong.
.include ../cells/pt_afe.spice
.param vdd=1.2
.param tq1=1u        $ the 1 fC pulse
.param tset=2.4u     $ threshold set here
.param tf0=3u        $ first frame
.param tframe=1u
.param tpos=0.1u     $ pulse position inside a frame
.param qpulse=2f
.param tw=5n         $ detector current pulse width (1 ns edges)
.param ipk={qpulse/(tw-1n)}

vdd vdd 0 {vdd}
* Reference current into IREF from a high-impedance source (pin capacitance 0.5 pF).
iref vdd iref dc 5u
ciref iref 0 0.5p
* Detector: 1 pF with the charge as a current pulse; vdm is the ammeter.
cdet det 0 1p
vdm dsrc det dc 0
iq1 0 dsrc pwl(0 0 {tq1} 0 {tq1+1n} {0.5*ipk} {tq1+tw-1n} {0.5*ipk} {tq1+tw} 0)
iq2 0 dsrc pwl(0 0
+ {tf0+0*tframe+tpos} 0 {tf0+0*tframe+tpos+1n} {ipk} {tf0+0*tframe+tpos+tw-1n} {ipk} {tf0+0*tframe+tpos+tw} 0
+ {tf0+1*tframe+tpos} 0 {tf0+1*tframe+tpos+1n} {ipk} {tf0+1*tframe+tpos+tw-1n} {ipk} {tf0+1*tframe+tpos+tw} 0
+ {tf0+4*tframe+tpos} 0 {tf0+4*tframe+tpos+1n} {ipk} {tf0+4*tframe+tpos+tw-1n} {ipk} {tf0+4*tframe+tpos+tw} 0
+ {tf0+6*tframe+tpos} 0 {tf0+6*tframe+tpos+1n} {ipk} {tf0+6*tframe+tpos+tw-1n} {ipk} {tf0+6*tframe+tpos+tw} 0)
* Threshold: a source through 10 kOhm with 1 pF of decoupling at the pin;
* starts high and is set from the measured 1 fC peak.
vvth vthsrc 0 dc 0.9
rvth vthsrc vth 10k
cvth vth 0 1p
* 40 MHz clock with 200 ps edges through 50 Ohm into a kit buffer.
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 12.3n 25n)
rclk clksrc clkin 50
xbck ck clkin vdd 0 sg13g2_buf_4
* Fixed code 16 and CAL low, from kit tie cells.
xhi t4 vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo
xafe vdd 0 det iref vth ck lo t4 lo lo lo lo dout 0 0 pt_afe
* DOUT drives its next stage, a kit buffer.
xbout doutb dout vdd 0 sg13g2_buf_1
cdoutb doutb 0 5f

.control
set num_threads=1
save v(xafe.shp) v(dout) v(vth) v(vdd)
stop when time > 2.4u
tran 1n 11.1u
meas tran baseline avg v(xafe.shp) from=0.7u to=0.95u
meas tran peak1 max v(xafe.shp) from=1u to=2.3u
let vthv = peak1
alter vvth dc = $&vthv
delete all
resume
meas tran vth_used find v(vth) at=2.9u
let q1_mv = (peak1-baseline)*1000
print q1_mv
let vddv = v(vdd)[length(v(vdd))-1]
echo vdd $&vddv > frames.sched
let k = 0
let expect = 0*vector(8)
let expect[0] = 1
let expect[1] = 1
let expect[4] = 1
let expect[6] = 1
while k < 8
  let ts = 3e-6 + k*1e-6
  let te = ts + 1e-6
  let ex = expect[k]
  echo frame $&ts $&te $&ex >> frames.sched
  let k = k + 1
end
linearize v(dout) v(xafe.shp)
wrdata frames.dat v(dout)
wrdata frames_shp.dat v(xafe.shp)
.endc
.end
