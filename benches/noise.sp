noise: ENC of the front end with the discriminator as load, 1 pF detector
* The circuit of the pulse bench. A transient with 1 fC (0.2 uA for 5 ns) writes
* noise_tran.dat for the peak gain; .noise at the shaper output, with the
* detector current source as the input, writes noise_spec.dat from 1 kHz to
* 1 GHz (default solver: KLU breaks .noise). meas.enc prints enc_e. ngspice has
* no periodic noise analysis: the discriminator's clock is held low (reset), and
* the figure is a .noise estimate.

vdd vdd 0 {vdd}
iref vdd iref dc 5u
ciref iref 0 0.5p
xlo lo vdd 0 sg13g2_tielo
xhi hi vdd 0 sg13g2_tiehi

xbias vdd 0 iref ib_csa ib_sh ib_pre vref vcal vgf pt_bias
xcsa  vdd 0 det csa vref vgf ib_csa pt_csa
xsh   vdd 0 csa shp vref vgf ib_sh pt_shaper
xdisc vdd 0 shp vth vcal lo lo hi lo lo lo lo ib_pre dout pt_disc
xbout doutb dout vdd 0 sg13g2_buf_1

cdet det 0 1p
idet 0 dsrc dc 0 ac 1 pulse(0 0.2u 1u 0.5n 0.5n 4.5n 1)
vam  dsrc det dc 0
vvth vthsrc 0 dc 0.48
rvth vthsrc vth 10k
cvth vth 0 1p

.control
set num_threads=1
* .noise first: a save list would leave it without its noise vectors
noise v(shp) idet dec 20 1k 1g
setplot noise1
wrdata noise_spec.dat onoise_spectrum
save v(shp) i(vam)
tran 0.5n 2.5u 0 1n
let idet = i(vam)
wrdata noise_tran.dat v(shp) idet
.endc
.end
