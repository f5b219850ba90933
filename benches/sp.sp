* gazlna sp bench: match and stability from 0.1 to 10 GHz, both modes
* ------------------------------------------------------------------------
* sp.sp  S-parameters from 0.1 to 10 GHz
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

* ------------------------------------------------------------- ports
* Port 2 holds rfout at the mixer's common mode, so the switches keep
* their operating point.
vp1   rfin  0  dc 0       ac 1 portnum 1 z0 50
vp2   rfout 0  dc {vdd/2} ac 0 portnum 2 z0 50

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

.control
op
let v_rfout_op = v(rfout)
print v_rfout_op

sp lin 991 0.1g 10g
write sp.raw all

* low gain
alter vhg dc = 0
op
sp lin 991 0.1g 10g
write sp_low.raw all
.endc

.end
