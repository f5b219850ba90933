* gazlna esd bench: strong in-band input against M1 and the ESD pair
* ------------------------------------------------------------------------
* esd.sp  +5 and +10 dBm at 2.44 GHz from 50 ohm, enabled, high gain
* ------------------------------------------------------------------------
* Schematic only, because M1's gate is an inner node of lna_core. Each
* level runs 100 ns from the operating point, and gazlna.post esd takes
* the peaks over the last 20 ns, after Cin has charged through Rb.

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
* +5 dBm available from 50 ohm is 1.125 V of EMF, +10 dBm 2.000 V. The
* tone rises over 5 ns, because a full step of it into the coils stops the
* run on its first cycles.
vamp  amp  0   dc 1.125
bs    src  0   v = v(amp) * sin(2 * 3.14159265 * 2.44e9 * time) * min(1, time / 5n)
rs    src  rfin 50

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

.control
option chgtol=1e-12
save v(rfin) v(xdut.xcore.xinput.g1) v(xdut.d1) v(xdut.ls) i(vdd)
+ @d.xdut.xesdp.diodevdd_2kv[id] @d.xdut.xesdn.diodevss_2kv[id]
tran 2p 100n 0 4p
write esd_p5.raw v(rfin) v(xdut.xcore.xinput.g1) v(xdut.d1) v(xdut.ls) i(vdd)
+ @d.xdut.xesdp.diodevdd_2kv[id] @d.xdut.xesdn.diodevss_2kv[id]

alter vamp dc = 2.0
tran 2p 100n 0 4p
write esd_p10.raw v(rfin) v(xdut.xcore.xinput.g1) v(xdut.d1) v(xdut.ls) i(vdd)
+ @d.xdut.xesdp.diodevdd_2kv[id] @d.xdut.xesdn.diodevss_2kv[id]
.endc

.end
