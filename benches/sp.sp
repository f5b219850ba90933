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

* ------------------------------------------------------------- options
* 1 Tohm from every node to ground. Without it the operating point of a
* block with Ls returned to vdd (fault F1) does not converge at -20 C with
* the kit's diodevss_2kv at rfin, and the run hangs in its transient
* operating point. The figures of the intact block do not move.
.option rshunt=1e12

* ------------------------------------------------------------- ports
* Port 2 holds rfout at the mixer's common mode, so the switches keep
* their operating point.
vp1   rfin  0  dc 0       ac 1 portnum 1 z0 50
vp2   rfout 0  dc {vdd/2} ac 0 portnum 2 z0 50

* ------------------------------------------------------------- pad
* The integrator's bond pad and its wiring, 100 fF in the last run only.
cpad  rfin 0   1a

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

.control
op
let v_rfout_op = v(rfout)
print v_rfout_op

* hg level of high gain
* Kept in a variable, because the control language does not evaluate
* {vdd} in alter and a new op starts a new plot.
set hg_high = $&v(hg0)

sp lin 991 0.1g 10g
write sp.raw all

* low gain
alter vhg dc = 0
op
sp lin 991 0.1g 10g
write sp_low.raw all

* high gain with the pad
alter vhg dc = $hg_high
alter cpad = 100f
op
sp lin 991 0.1g 10g
write sp_pad.raw all
.endc

.end
