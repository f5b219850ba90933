* gazlna tran bench: wake-up, gain and supply power
* ------------------------------------------------------------------------
* tran.sp  enable at 50 ns, -40 dBm tone at 2.44 GHz, both modes
* ------------------------------------------------------------------------

.include ../spice/gazlna.spice
.include fixtures.spice

.param vdd=1.2

* ------------------------------------------------------------- supplies
vdd   vdd  0   {vdd}
vref  vddr 0   {vdd}
ven   en0  0   pwl(0 0 50n 0 51n {vdd})
ren   en0  en  1k
vhg   hg0  0   {vdd}
rhg   hg0  hg  1k
vlo   lo   0   {vdd/2}
vcm   cm   0   {vdd/2}

* ------------------------------------------------------------- source
* -40 dBm available from 50 ohm is 6.325 mV of EMF. The tone starts at
* 0.55 us, after the wake-up, so that the steps of the wake-up are not
* held to the tone's.
vs    src  0   sin(0 6.325m 2.44g 0.55u)
rs    src  rfin 50

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

* ------------------------------------------------------------- analysis
* Gain and supply power are taken from 0.6 to 0.75 us, after the wake-up,
* so each run ends at 0.75 us.
*
* trtol is 2 in place of 7 and the step is left to the truncation error:
* the gear method then damps the tank by under 0.1 dB against .ac, and a
* run takes a third of the time of a fixed 10 ps step.
*
* chgtol is 1e-12 C. The non-quasi-static model of the rfmode units holds
* the off group in picosecond steps at -20 C, and neither run ended within
* 30 minutes at ss_cold or ff_cold with the default. Power and wake-up do
* not move, but the gain reads about 0.3 dB low in high gain and 0.8 dB low
* in low gain at tt; the gain itself is judged on the ac bench, and here
* only through the function rows.
.control
option trtol=2 chgtol=1e-12
save v(rfin) v(rfout) i(vdd) v(iref) v(xdut.xcore.vb2)
tran 1n 0.75u
meas tran idd_off avg i(vdd) from=10n to=45n
meas tran v_iref_off find v(iref) at=45n
let idd_off_ua = -idd_off * 1e6
print idd_off_ua v_iref_off
write tran.raw v(rfin) v(rfout) i(vdd) v(xdut.xcore.vb2)

* low gain throughout
alter vhg dc = 0
tran 1n 0.75u
write tran_low.raw v(rfin) v(rfout) i(vdd) v(xdut.xcore.vb2)

* disabled, hg floating at mid-supply
* hg is held at vdd/2 through 1 Gohm and en is low (ven is 0 at the
* operating point), so the NAND must keep every path of lna_step shut.
let vhg_mid = @vdd[dc] / 2
alter vhg dc = $&vhg_mid
alter rhg = 1e9
save i(vdd) v(hg)
op
let idd_off_hgmid_ua = -i(vdd) * 1e6
let v_hg_mid = v(hg)
print idd_off_hgmid_ua v_hg_mid

* enabled operating point in high gain
* The ac bench's definition of the supply power, beside the transient's.
let vdd_now = @vdd[dc]
set vdd_level = $&vdd_now
alter vhg dc = $&vdd_now
alter rhg = 1e3
alter @ven[pwl] = [ 0 $&vdd_now 1n $&vdd_now ]
op
let power_op_mw = -i(vdd) * $vdd_level * 1000
print power_op_mw
write tran_op.raw power_op_mw
.endc

.end
