channel: pt_channel with pt_ctrl in d_cosim, two calibrations and eight frames
* ==========================================================================
* channel.sp   whole channel: two calibrations, eight frames
* ==========================================================================
.include ../cells/pt_afe.spice
.include ../cells/pt_channel.spice
.param vdd=1.2
.param tw=5n                  $ detector current pulse width, 1 ns edges
.param i1={1f/(tw-1n)}        $ current of a 1 fC pulse
.param tf0={tsettle+1.9u}     $ first frame, after the tail of the settle pulse
.param tpos=0.1u              $ pulse position inside a frame
.param mode=0                 $ 0: the specification's mode, 1: matrix mode
.param vbl=0.45
* Mode 1 calibrates on the live shaper output, so the 10 fC pulse on an MSB
* decision goes to the first calibration and the settle pulse waits for the
* last vote of the second (CAL falls near 6.89 us, CAL_DONE near 6.99 us).
.param tdist={mode > 0.5 ? 4.1u : 6.1u}
.param tsettle={mode > 0.5 ? 6.92u : 6.6u}

vdd vdd 0 {vdd}
iref vdd iref dc 5u
ciref iref 0 0.5p
cdet det 0 1p
vdm dsrc det dc 0
* detector: 1 fC and 10 fC with EN low, 10 fC on an MSB decision, and 10 fC
* still on the shaper when the second calibration ends
iqa 0 dsrc pwl(0 0 1u 0 {1u+1n} {i1} {1u+tw-1n} {i1} {1u+tw} 0
+ 2.6u 0 {2.6u+1n} {10*i1} {2.6u+tw-1n} {10*i1} {2.6u+tw} 0
+ {tdist} 0 {tdist+1n} {10*i1} {tdist+tw-1n} {10*i1} {tdist+tw} 0
+ {tsettle} 0 {tsettle+1n} {10*i1} {tsettle+tw-1n} {10*i1} {tsettle+tw} 0)
* frames: 2 fC in frames 0, 1, 4 and 6
iqf 0 dsrc pwl(0 0
+ {tf0+0u+tpos} 0 {tf0+0u+tpos+1n} {2*i1} {tf0+0u+tpos+tw-1n} {2*i1} {tf0+0u+tpos+tw} 0
+ {tf0+1u+tpos} 0 {tf0+1u+tpos+1n} {2*i1} {tf0+1u+tpos+tw-1n} {2*i1} {tf0+1u+tpos+tw} 0
+ {tf0+4u+tpos} 0 {tf0+4u+tpos+1n} {2*i1} {tf0+4u+tpos+tw-1n} {2*i1} {tf0+4u+tpos+tw} 0
+ {tf0+6u+tpos} 0 {tf0+6u+tpos+1n} {2*i1} {tf0+6u+tpos+tw-1n} {2*i1} {tf0+6u+tpos+tw} 0)
* threshold: the 1 fC peak measured at 2.4 us (mode 0), VBL plus its step (mode 1)
vvth vthsrc 0 dc 0.9
rvth vthsrc vth 10k
cvth vth 0 1p
* VBL through 10 kOhm with 1 pF at the pin
vvbl vblsrc 0 dc {vbl}
rvbl vblsrc vbl 10k
cvbl vbl 0 1p
* clock, EN and MODE, 200 ps edges
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 12.3n 25n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 4u 0 {4u+200p} {vdd} 5.5u {vdd} {5.5u+200p} 0 6u 0 {6u+200p} {vdd})
ren ensrc en 50
vmode modesrc 0 dc {mode*vdd}
rmode modesrc mode 50
xch vdd 0 det iref vth clk en hit cal_done trim4 trim3 trim2 trim1 trim0 mode vbl pt_channel
.csparam tf0={tf0}
* output loads, kit buffers
xlh  hitb  hit      vdd 0 sg13g2_buf_1
xlc  cdb   cal_done vdd 0 sg13g2_buf_1
xl4  t4b   trim4    vdd 0 sg13g2_buf_1
xl3  t3b   trim3    vdd 0 sg13g2_buf_1
xl2  t2b   trim2    vdd 0 sg13g2_buf_1
xl1  t1b   trim1    vdd 0 sg13g2_buf_1
xl0  t0b   trim0    vdd 0 sg13g2_buf_1

.control
set num_threads=1
* The d_cosim bridges make ngspice lower trtol to 1 for the whole circuit,
* a 1.5 times slower run. They are digital, so the analog default of 7 is
* kept; the trip points came out equal under both.
set xtrtol=7
save v(xch.xafe.shp) v(hit) v(cal_done) v(en) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vth) v(vdd) v(mode) v(vbl) i(vdd)
stop when time > 2.4u
tran 1n 16.9u
meas tran baseline avg v(xch.xafe.shp) from=0.7u to=0.95u
meas tran peak1 max v(xch.xafe.shp) from=1u to=2.3u
let vddv = v(vdd)[length(v(vdd))-1]
let m = v(mode)[length(v(mode))-1] gt vddv/2
if m
  let vthv = v(vbl)[length(v(vbl))-1] + peak1 - baseline
else
  let vthv = peak1
end
alter vvth dc = $&vthv
delete all
resume
let q1_mv = (peak1-baseline)*1000
print q1_mv
* supply current over frames 2 and 3, which are empty
let t_idd0 = tf0 + 2e-6
let t_idd1 = tf0 + 4e-6
meas tran idd_avg avg i(vdd) from=$&t_idd0 to=$&t_idd1
let idd_ua = -idd_avg*1e6
print idd_ua
let disturbed = 2 - m
echo vdd $&vddv > channel.sched
echo period 25e-9 >> channel.sched
echo disturbed $&disturbed >> channel.sched
echo en_rise 4.0001e-6 >> channel.sched
echo en_rise 6.0001e-6 >> channel.sched
let k = 0
let expect = 0*vector(8)
let expect[0] = 1
let expect[1] = 1
let expect[4] = 1
let expect[6] = 1
while k < 8
  let ts = tf0 + k*1e-6
  let te = ts + 1e-6
  let ex = expect[k]
  echo frame $&ts $&te $&ex >> channel.sched
  let k = k + 1
end
linearize v(hit) v(cal_done) v(en) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xch.xafe.shp)
wrdata channel.dat v(hit) v(cal_done) v(en) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
wrdata channel_shp.dat v(xch.xafe.shp)
.endc
.end
