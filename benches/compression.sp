* gazlna compression bench: one tone from -30 to -5 dBm in both modes
* ------------------------------------------------------------------------
* compression.sp  gain, swings, VDS of M1 and M2 against input level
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
* The EMF is set before each run from the available power.
vs    src  0   sin(0 20m 2.44g)
rs    src  rfin 50

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

* ------------------------------------------------------------- analysis
* Each level runs 24 cycles of the tone from the operating point, and
* gazlna.post takes the last 12. Up to -20 dBm the gain is settled to
* 0.001 dB after 5 ns. Above about -10 dBm the rectified current of M1
* still raises the gain by a few tenths of a dB over tens of ns, so the
* gain there, and a 1 dB point up in that range, are read a little low.
* If the gain has not fallen by 1 dB at -5 dBm, p1db_dbm is printed as
* -5 with p1db_above_range = 1; no row judges it.
*
* reltol is 1e-3 here: at -20 dBm it gives the gain of reltol 1e-4 within
* 0.001 dB, while at -5 dBm reltol 1e-4 shrinks the steps so far that 5 ns
* take over a minute. The 5 ps step limit holds the damping of the gear
* method on the tank below 0.01 dB.
.control
option reltol=1e-3
save v(rfout) v(xdut.d1) v(xdut.ls) v(xdut.d2) v(xdut.s2) v(vdd)
echo "* hg level_dbm emf_v" > compression_runs.txt
foreach hg 1 0
  if $hg = 0
    alter vhg dc = 0
  end
  set index = 1
  foreach level -30 -27.5 -25 -22.5 -20 -17.5 -15 -12.5 -10 -7.5 -5
    let emf = sqrt(8 * 50 * 1e-3 * 10 ^ ($level / 10))
    set emf_v = $&emf
    alter @vs[sin] = [ 0 $emf_v 2.44g ]
    tran 5p 9.836066n 0 5p
    write compression_hg{$hg}_{$index}.raw v(rfout) v(xdut.d1) v(xdut.ls) v(xdut.d2) v(xdut.s2) v(vdd)
    echo "$hg $level $emf_v" >> compression_runs.txt
    let next = $index + 1
    set index = $&next
  end
end
.endc

.end
