spread: pt_channel with pt_ctrl in d_cosim, threshold flip point after calibration
* ==========================================================================
* spread.sp   threshold flip point of one drawn channel
* ==========================================================================
.include ../cells/pt_afe.spice
.include ../cells/pt_channel.spice
.param vdd=1.2
.param vbl=0.45
.param mode=1                 $ 1: matrix mode, 0: the specification's mode

* supply, reference current, quiet detector
vdd   vdd 0 {vdd}
iref  vdd iref dc 5u
ciref iref 0 0.5p
cdet  det 0 1p

* VTH and VBL, each through 10 kOhm with 1 pF at the pin
vvth  vthsrc 0 dc {vbl+0.01}
rvth  vthsrc vth 10k
cvth  vth 0 1p
vvbl  vblsrc 0 dc {vbl}
rvbl  vblsrc vbl 10k
cvbl  vbl 0 1p

* clock, EN and MODE, 200 ps edges
vclk  clksrc 0 pulse(0 {vdd} 10n 200p 200p 12.3n 25n)
rclk  clksrc clk 50
ven   ensrc 0 dc 0
ren   ensrc en 50
vmode modesrc 0 dc {mode*vdd}
rmode modesrc mode 50

* channel and its output loads
xch vdd 0 det iref vth clk en hit cal_done trim4 trim3 trim2 trim1 trim0 mode vbl pt_channel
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
* kept. The time step is held to 0.5 ns, as in the offset bench.
set xtrtol=7
save v(xch.xafe.shp) v(xch.xafe.vcal) v(xch.xafe.vref) v(vbl) v(vdd) v(mode) v(xch.dout) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* ==========================================================================
* resting levels, from the operating point
* ==========================================================================
stop when time > 43n
tran 0.5n 3u
let vddv = v(vdd)[length(v(vdd))-1]
let vhalf = vddv/2
let m = v(mode)[length(v(mode))-1] gt vhalf
let shp_rest = v(xch.xafe.shp)[length(v(xch.xafe.shp))-1]
let vcal_rest = v(xch.xafe.vcal)[length(v(xch.xafe.vcal))-1]
let vref_rest = v(xch.xafe.vref)[length(v(xch.xafe.vref))-1]
let vbl_rest = v(vbl)[length(v(vbl))-1]

* VTH on the centre of the search: VBL in mode 1, the resting shaper output
* in mode 0. VTH is not used while CAL is 1, and it settles meanwhile.
if m
  let centre = vbl_rest
else
  let centre = shp_rest
end
alter vvth dc = $&centre

* ==========================================================================
* calibration: EN rises, run to the clock rise after CAL_DONE
* ==========================================================================
alter ven dc = $&vddv
delete all
stop when v(cal_done) > $&vhalf
resume
let tcd = time[length(time)-1]
let tnext = 10n + 25n*(floor((tcd - 10n)/25n) + 1) + 8n
delete all
stop when time > $&tnext
resume
let c4 = v(trim4)[length(v(trim4))-1] gt vhalf
let c3 = v(trim3)[length(v(trim3))-1] gt vhalf
let c2 = v(trim2)[length(v(trim2))-1] gt vhalf
let c1 = v(trim1)[length(v(trim1))-1] gt vhalf
let c0 = v(trim0)[length(v(trim0))-1] gt vhalf
let code = 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0

* ==========================================================================
* bisection on VTH, DOUT read 8 ns after the second clock rise
* ==========================================================================
* Seven probes over +-6.4 mV give 0.1 mV. A probe's step settles through
* 10 kOhm and 1 pF to 1.5 % by its second decision.
let lo = -0.0064
let hi = 0.0064
let k = 0
while k < 7
  let mid = (lo + hi)/2
  let vt = centre + mid
  alter vvth dc = $&vt
  let tnext = tnext + 50n
  delete all
  stop when time > $&tnext
  resume
  let d = v(xch.dout)[length(v(xch.dout))-1] gt vhalf
  echo $&mid $&d >> spread.dat
  if d
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end

* levels in mV
let shp_mv = shp_rest*1000
let vcal_mv = vcal_rest*1000
let vref_mv = vref_rest*1000
let vbl_mv = vbl_rest*1000
let centre_mv = centre*1000
echo mode $&m centre $&centre_mv shp $&shp_mv vcal $&vcal_mv vref $&vref_mv vbl $&vbl_mv code $&code > spread.lvl
.endc
.end
