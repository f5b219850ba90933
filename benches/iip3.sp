* gazlna iip3 bench: two tones at 2.44 and 2.45 GHz
* ------------------------------------------------------------------------
* iip3.sp  two-tone intermodulation at two input levels and in low gain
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
* Two tones of -35 dBm and then -27 dBm each, available from 50 ohm, are
* 11.25 mV and 28.25 mV of EMF.
vs1   src  mid sin(0 11.25m 2.44g)
vs2   mid  0   sin(0 11.25m 2.45g)
rs    src  rfin 50

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

* ------------------------------------------------------------- analysis
* The DFT takes 0.1 to 0.2 us, one period of the 10 MHz tone spacing after
* 0.1 us of settling from the operating point.
.control
save v(rfin) v(rfout) v(xdut.d1) v(xdut.d2) v(xdut.ls)
tran 4p 0.2u 0 8p
write iip3_lo.raw v(rfin) v(rfout) v(xdut.d1) v(xdut.d2) v(xdut.ls)
alter @vs1[sin] = [ 0 28.25m 2.44g ]
alter @vs2[sin] = [ 0 28.25m 2.45g ]
tran 4p 0.2u 0 8p
write iip3_hi.raw v(rfin) v(rfout) v(xdut.d1) v(xdut.d2) v(xdut.ls)

* low gain at the lower level
alter vhg dc = 0
alter @vs1[sin] = [ 0 11.25m 2.44g ]
alter @vs2[sin] = [ 0 11.25m 2.45g ]
tran 4p 0.2u 0 8p
write iip3_low.raw v(rfin) v(rfout)
echo "lo 11.25e-3" > iip3_levels.txt
echo "hi 28.25e-3" >> iip3_levels.txt
.endc

.end
