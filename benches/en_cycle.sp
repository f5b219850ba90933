* gazlna en_cycle bench: hg changed while en is low
* ------------------------------------------------------------------------
* en_cycle.sp  en low from 50 to 250 ns, hg falls at 150 ns, -40 dBm tone
* ------------------------------------------------------------------------

.include ../spice/gazlna.spice
.include fixtures.spice

.param vdd=1.2

* ------------------------------------------------------------- supplies
* The run starts in high gain. en falls at 50 ns, hg falls at 150 ns while
* en is low, and en rises again at 250 ns.
vdd   vdd  0   {vdd}
vref  vddr 0   {vdd}
ven   en0  0   pwl(0 {vdd} 50n {vdd} 51n 0 250n 0 251n {vdd})
ren   en0  en  1k
vhg   hg0  0   pwl(0 {vdd} 150n {vdd} 151n 0)
rhg   hg0  hg  1k
vlo   lo   0   {vdd/2}
vcm   cm   0   {vdd/2}

* ------------------------------------------------------------- source
* -40 dBm available from 50 ohm is 6.325 mV of EMF.
vs    src  0   sin(0 6.325m 2.44g)
rs    src  rfin 50

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

* ------------------------------------------------------------- analysis
* Settings of the mode bench, so the gain reads about 0.7 dB low in either
* mode and the step between them is not moved.
.control
option reltol=1e-3 chgtol=1e-12
save v(rfin) v(rfout) i(vdd)
tran 20p 1.2u 0 20p
write en_cycle.raw v(rfin) v(rfout) i(vdd)
.endc

.end
