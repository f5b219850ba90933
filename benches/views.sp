* gazlna views bench: S-parameters and noise parameters of the block alone
* ------------------------------------------------------------------------
* views.sp  block alone for the Touchstone views, both modes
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

* ------------------------------------------------------------- options
* The same shunt as the sp bench, so both benches solve the same circuit.
.option rshunt=1e12

* ------------------------------------------------------------- ports
* Port 2 holds rfout at the mixer's common mode. No mixer is placed, so
* the files describe gazlna alone.
vp1   rfin  0  dc 0       ac 1 portnum 1 z0 50
vp2   rfout 0  dc {vdd/2} ac 0 portnum 2 z0 50

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror

.control
set num_threads=1
op
sp lin 991 0.1g 10g
write views_sp.raw all
sp lin 31 2.3g 2.6g 1
write views_noise.raw all

* low gain
alter vhg dc = 0
op
sp lin 991 0.1g 10g
write views_sp_low.raw all
sp lin 31 2.3g 2.6g 1
write views_noise_low.raw all
.endc

.end
