* gazlna mode bench: gain, bias and supply current after an hg edge
* ------------------------------------------------------------------------
* mode.sp  hg edge at 50 ns in each direction, -40 dBm tone at 2.44 GHz
* ------------------------------------------------------------------------

.include ../spice/gazlna.spice
.include fixtures.spice

.param vdd=1.2

* ------------------------------------------------------------- supplies
* hg falls at 50 ns in the first run and rises at 50 ns in the second.
vdd   vdd  0   {vdd}
vref  vddr 0   {vdd}
ven   en0  0   {vdd}
ren   en0  en  1k
vhg   hg0  0   pwl(0 {vdd} 50n {vdd} 51n 0)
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
* Each run starts from its operating point and ends at 1.2 us, so that a
* settle of up to 1 us and a final window of 244 cycles both fit.
*
* reltol is 1e-3 and the step 20 ps, so that both runs fit the CPU budget.
* The gear method then damps the tank and reads the gain about 0.7 dB low
* in either mode, which the settle time, taken against the run's own
* final gain, does not see.
*
* chgtol is 1e-12 C. The non-quasi-static model of the rfmode units holds
* the off group in picosecond steps at -20 C, and the low-to-high run did
* not end within 30 minutes at ss_cold. At tt the figures are the same as
* with the default to the last digit printed.
.control
option reltol=1e-3 chgtol=1e-12
save v(rfin) v(rfout) i(vdd) v(xdut.xcore.vb2) v(xdut.s2)
tran 20p 1.2u 0 20p
write mode_down.raw v(rfin) v(rfout) i(vdd) v(xdut.xcore.vb2) v(xdut.s2)

let vtop = @vdd[dc]
set top = $&vtop
alter @vhg[pwl] = [ 0 0 50n 0 51n $top ]
tran 20p 1.2u 0 20p
write mode_up.raw v(rfin) v(rfout) i(vdd) v(xdut.xcore.vb2) v(xdut.s2)
.endc

.end
