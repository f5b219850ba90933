* gazlna ac bench: gain, noise figure and its shares at 2.44 GHz
* ------------------------------------------------------------------------
* ac.sp  gain, noise figure and operating point at 2.44 GHz
* ------------------------------------------------------------------------

.include ../spice/gazlna.spice
.include fixtures.spice

.param vdd=1.2

* ------------------------------------------------------------- supplies
vdd   vdd  0   {vdd}
vref  vddr 0   {vdd}
ven   en0  0   {vdd}
ren   en0  en  1k
vlo   lo   0   {vdd/2}
vcm   cm   0   {vdd/2}

* ------------------------------------------------------------- source
* Noiseless 50 ohm; the 290 K source noise is added by gazlna.post. The
* bench mirror has its own supply, so idd_ma is the block's alone.
vs    src  0   dc 0 ac 1
rs    src  rfin 50 noisy=0

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

.control
save all
op
let vds_m1 = v(xdut.d1) - v(xdut.ls)
let vds_m2 = v(xdut.d2) - v(xdut.s2)
let v_vb1  = v(xdut.xcore.vb1)
let v_vb2  = v(xdut.xcore.vb2)
let vds_m1r = v(xdut.xcore.xbias.nr1) - v(xdut.xcore.xbias.nf)
let v_iref = v(iref)
let idd_ma = -i(vdd) * 1000
print vds_m1 vds_m1r vds_m2 v_vb1 v_vb2 v_iref idd_ma

ac lin 1 2.44g 2.44g
let gain_db   = db(v(rfout) / v(rfin))
let gain_d1   = mag(v(xdut.d1) / v(rfin))
let zin       = 50 * v(rfin) / (1 - v(rfin))
let re_zin    = real(zin)
let im_zin    = imag(zin)
let s11_ac_db = db((zin - 50) / (zin + 50))
print gain_db gain_d1 re_zin im_zin s11_ac_db

noise v(rfout) vs lin 1 2.44g 2.44g 1
write ac_noise.raw all
.endc

.end
