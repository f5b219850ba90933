* gazlna trade-off bench: supply power against gain, noise and match
* ------------------------------------------------------------------------
* tradeoff.sp  the reference current swept from half to twice its nominal
*              10 uA at the corner, high gain, one point a raw file
* ------------------------------------------------------------------------
* Each point runs .op, .ac and .noise at 2.44 GHz with the same source and
* fixtures as the ac bench. gazlna.post tradeoff reads tradeoff_N.raw and
* tradeoff_N_noise.raw, and writes tradeoff.csv.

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
vs    src  0   dc 0 ac 1
rs    src  rfin 50 noisy=0

* ------------------------------------------------------------- reference
* The bench mirror of fixtures.spice, drawn here so that its ideal source
* can be altered at the top level.
iref  nd   0   10u
xmpd  nd   nd   vddr vddr sg13_lv_pmos w=4u l=1u                $ mirror diode
xmpo  iref nd   vddr vddr sg13_lv_pmos w=4u l=1u                $ mirror output

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xmixer rfout lo cm 0 mixer_fixture

.control
* Nine points, geometric from 5 to 20 uA, nominal 10 uA in the middle.
* The operating point's figures are kept in variables, because each
* analysis starts a new plot, and written beside the ac result.
let points = vector(9)
let irefs  = 5e-6 * 2 ^ (points / 4)
let n = 0
while n < 9
  let iref_now = irefs[n]
  alter iref dc = $&iref_now
  op
  set idd_now = $&i(vdd)
  set vdd_now = $&v(vdd)
  ac lin 1 2.44g 2.44g
  let idd_ma  = -$idd_now * 1000
  let vdd_v   = $vdd_now
  let iref_ua = $&iref_now * 1e6
  set fname = tradeoff_{$&n}.raw
  write $fname v(rfin) v(rfout) idd_ma vdd_v iref_ua
  noise v(rfout) vs lin 1 2.44g 2.44g 1
  set fname = tradeoff_{$&n}_noise.raw
  write $fname all
  let n = n + 1
end
.endc

.end
