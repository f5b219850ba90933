* gazlna ac bench: gain, noise figure and its shares at 2.44 GHz
* ------------------------------------------------------------------------
* ac.sp  gain, noise figure and operating point at 2.44 GHz, both modes
* ------------------------------------------------------------------------

.include ../spice/gazlna.spice
.include fixtures.spice

.param vdd=1.2

* ------------------------------------------------------------- supplies
vdd   vdd  0   {vdd}
vref  vddr 0   {vdd}
ven   en0  0   {vdd}
ren   en0  en  1k
vhg   hg0  0   {vdd}
rhg   hg0  hg  1k
vlo   lo   0   {vdd/2}
vcm   cm   0   {vdd/2}

* ------------------------------------------------------------- source
* Noiseless 50 ohm; the 290 K source noise is added by gazlna.post. The
* bench mirror has its own supply, so idd_ma is the block's alone.
vs    src  0   dc 0 ac 1
rs    src  rfin 50 noisy=0

* ------------------------------------------------------------- pad
* The integrator's bond pad and its wiring, 100 fF in the last run only.
cpad  rfin 0   1a

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

.control
save all
op
let vds_m1 = v(xdut.d1) - v(xdut.ls)
let vds_m2 = v(xdut.d2) - v(xdut.s2)
let v_vb1  = v(xdut.xcore.vb1)
let v_vb2  = v(xdut.xcore.vb2)
let v_iref = v(iref)
let idd_ma = -i(vdd) * 1000
let power_mw = idd_ma * v(vdd)
let bias_ua = (-i(vdd) - l.xdut.xls.l1#branch) * 1e6
print vds_m1 vds_m2 v_vb1 v_vb2 v_iref idd_ma power_mw bias_ua
set power_op = $&power_mw

* vb2 source headroom
* Device probes and the bias block's inner nets cannot be probed on the
* extracted core, so the replica's VDS and the saturation voltages are
* printed by benches/headroom.sp on the schematic.
let vsd_vb2_source = v(vdd) - v_vb2
print vsd_vb2_source

* supply rejection of vb2
* A second operating point with vdd 30 mV higher, then vdd is restored.
* The first point is kept in variables, because a new op starts a new plot.
set vb2_nominal = $&v_vb2
set vdd_nominal = $&v(vdd)
let vdd_raised  = v(vdd) + 0.03
alter vdd dc = $&vdd_raised
op
let dvb2_dvdd = (v(xdut.xcore.vb2) - $vb2_nominal) / 0.03
print dvb2_dvdd
alter vdd dc = $vdd_nominal

ac lin 1 2.44g 2.44g
let gain_db   = db(v(rfout) / v(rfin))
let gain_d1   = mag(v(xdut.d1) / v(rfin))
let zin       = 50 * v(rfin) / (1 - v(rfin))
let re_zin    = real(zin)
let im_zin    = imag(zin)
let s11_ac_db = db((zin - 50) / (zin + 50))
print gain_db gain_d1 re_zin im_zin s11_ac_db

* negated gain
* signoff's 3sigma statistic is the mean plus three sigma, so a row on the
* negated gain with a negated maximum judges the mean less three sigma.
let gain_neg_db = -gain_db
print gain_neg_db

set gain_high = $&gain_db
set re_zin_high = $&re_zin
let power_mw = $power_op
write ac_gain.raw gain_db power_mw

noise v(rfout) vs lin 1 2.44g 2.44g 1
write ac_noise.raw all

* low gain
* The high-gain gain is kept in a variable above, because each analysis
* starts a new plot.
alter vhg dc = 0
op
let idd_low_ma = -i(vdd) * 1000
print idd_low_ma

ac lin 1 2.44g 2.44g
let gain_low_db   = db(v(rfout) / v(rfin))
let step_db       = $gain_high - gain_low_db
let zin_low       = 50 * v(rfin) / (1 - v(rfin))
let re_zin_low    = real(zin_low)
let im_zin_low    = imag(zin_low)
let s11_ac_low_db = db((zin_low - 50) / (zin_low + 50))
let re_zin_gap = $re_zin_high - re_zin_low
print gain_low_db step_db re_zin_low im_zin_low s11_ac_low_db re_zin_gap

noise v(rfout) vs lin 1 2.44g 2.44g 1
write ac_noise_low.raw all

* high gain with the pad
alter vhg dc = $vdd_nominal
alter cpad = 100f
op
ac lin 1 2.44g 2.44g
let zin_pad    = 50 * v(rfin) / (1 - v(rfin))
let s11_pad_db = db((zin_pad - 50) / (zin_pad + 50))
print s11_pad_db

noise v(rfout) vs lin 1 2.44g 2.44g 1
write ac_noise_pad.raw all
.endc

.end
