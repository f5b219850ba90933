* ------------------------------------------------------------------------
* lna_bias.spice  wide-swing replica bias with enable
* ------------------------------------------------------------------------
* The replica is M1 scaled down by 9.6 (five fingers of 4 um) and the
* conducting width of M2 by 12 (four fingers), each finger its own
* instance so that the layout can spread them through M1 and M2, with
* 9.6 times the DC resistance of Lm
* between them, so it sees the same VDS as M1. The 10 uA reference is
* copied at half into each branch and multiplied there. vb2 comes from its own diode on an
* rppd level shift, fed by a wide PMOS that stays in saturation at 1.08 V.

.subckt lna_bias iref en vb1 vb2 vdd vss

* enable inverter
xmpinv enb en   vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ minimum CMOS, en is static
xmninv enb en   vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum CMOS

* reference mirror, 10 uA in
* The diode and both outputs share one foot switch, so they see the same
* source and the pin rises to the reference's rail when en is low.
xmref  iref iref nrs vss sg13_lv_nmos w=8u   l=8u  ng=2      $ diode, two fingers of 4 um, 8 um long for matching at 5 uA a copy
xmno1  npa  iref nrs vss sg13_lv_nmos w=4u   l=8u            $ 5 uA to the replica mirror, one finger of the diode, few uA for the bias budget
xmno2  npb  iref nrs vss sg13_lv_nmos w=4u   l=8u            $ 5 uA to the vb2 mirror, one finger of the diode
xmsw0  nrs  en   vss vss sg13_lv_nmos w=10u  l=0.13u          $ 25 uA foot, a few mV

* replica feed, 83 uA
xmpa   npa  npa  vdd vdd sg13_lv_pmos w=8u   l=2u  ng=2      $ diode, two units of 4 um by 2 um, short so that npa settles within the wake-up
xmpr   nt   npa  vdd vdd sg13_lv_pmos w=112u l=2u  ng=28     $ 28 units, 83 uA at tt, sets the core current near 0.8 mA

* replica stack
* The foot switch drops about as much as the DC resistance of Ls under M1.
xm2r_1 nt   vb2  nr2 vss sg13_lv_nmos w=4u   l=0.13u          $ M2 finger, replica of the six conducting units at 1/12, 25 % denser than the units
xm2r_2 nt   vb2  nr2 vss sg13_lv_nmos w=4u   l=0.13u          $ M2 finger
xm2r_3 nt   vb2  nr2 vss sg13_lv_nmos w=4u   l=0.13u          $ M2 finger
xm2r_4 nt   vb2  nr2 vss sg13_lv_nmos w=4u   l=0.13u          $ M2 finger
xrlm   nr2  nr1  vss rppd w=2u l=0.52u b=0                     $ 9.6 x 10.7 ohm, DC drop of Lm
xm1r_1 nr1  nt   nf  vss sg13_lv_nmos w=4u   l=0.13u          $ M1 finger, replica of M1 at 1/9.6, sets vb1
xm1r_2 nr1  nt   nf  vss sg13_lv_nmos w=4u   l=0.13u          $ M1 finger, five for a supply-current spread near 4.2 %
xm1r_3 nr1  nt   nf  vss sg13_lv_nmos w=4u   l=0.13u          $ M1 finger
xm1r_4 nr1  nt   nf  vss sg13_lv_nmos w=4u   l=0.13u          $ M1 finger
xm1r_5 nr1  nt   nf  vss sg13_lv_nmos w=4u   l=0.13u          $ M1 finger
xmsw   nf   en   vss vss sg13_lv_nmos w=40u  l=0.13u ng=10    $ about 20 ohm, as Ls under M1

* start-up clamp
* Until vb2 rises, the replica cascode is off and the feed would pull nt
* and Cin towards vdd, so the core current would overshoot by two. The
* clamp passes that current into Cbyp instead and is reverse biased once
* the bias has settled.
xmst   nt   nt   vb2 vss sg13_lv_nmos w=8u   l=0.13u          $ holds nt near vb1 and charges vb2 with the feed current

* vb1 gate
* A transmission gate, because an NMOS alone is nearly off at 1.08 V and
* -20 C and then charges Cin over microseconds.
xmiso  nt   en   vb1 vss sg13_lv_nmos w=10u  l=0.13u          $ NMOS half
xmisop nt   enb  vb1 vdd sg13_lv_pmos w=10u  l=0.13u          $ PMOS half, on when the NMOS is weak

* vb2 branch, 25 uA
xmpb   npb  npb  vdd vdd sg13_lv_pmos w=20u  l=1u  ng=2      $ diode, wide so the source has a low VDsat
xmp2   vb2  npb  vdd vdd sg13_lv_pmos w=100u l=1u  ng=10     $ 25 uA, so that vb2's time constant on the 3 pF Cbyp is near 60 ns
xrls   vb2  n3   vss rppd w=0.5u l=30u b=0                     $ 16 kohm at 25 uA, 0.4 V shift, VDS of M1 above 0.3 V at ss_cold
xm3    n3   n3   vss vss sg13_lv_nmos w=4u   l=0.13u          $ diode, one finger at 25 uA, near the density of M2

* disable pull-downs
xmpd1  vb1  enb  vss vss sg13_lv_nmos w=1u   l=0.13u          $ holds M1 off
xmpd2  vb2  enb  vss vss sg13_lv_nmos w=1u   l=0.13u          $ holds M2 off
xmpua  npa  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ holds the replica feed off
xmpub  npb  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ holds the vb2 source off

.ends lna_bias
