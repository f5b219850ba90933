* gazlna interstage bench: resonance of the Cd1-Lm-Cs2 pi
* ------------------------------------------------------------------------
* interstage.sp  impedance at s2 from 1 to 20 GHz
* ------------------------------------------------------------------------
* The top is built here from lna_core and the coils of gazlna, so that a
* test current can be fed into s2. Below the pi resonance the Lm branch is
* inductive and the impedance at s2 leads; the resonance is where its
* phase falls through zero. The sweep reaches 20 GHz, so that a pi whose Lm
* has shrunk towards a wire still gives a figure, which the row then fails.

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

* ------------------------------------------------------------- circuit
rs    rfin 0   50
xlg   rfin lg  coil l={coil_lg}
xls   ls   0   coil l={coil_ls}
xlm   d1   s2  coil l={coil_lm}
xld   vdd  d2  coil l={coil_ld}
xcore lg ls d1 s2 d2 rfout iref en hg vdd 0 lna_core
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture
itest 0    s2  dc 0 ac 1

.control
ac lin 3801 1g 20g
let phase_s2 = ph(v(s2))
meas ac fint_hz when phase_s2=0 fall=last
let fint_ghz = fint_hz / 1e9
let z_s2_ohm = mag(v(s2))
meas ac zpeak_ohm max z_s2_ohm
print fint_ghz
.endc

.end
