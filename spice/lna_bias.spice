* ------------------------------------------------------------------------
* lna_bias.spice  wide-swing replica bias with enable
* ------------------------------------------------------------------------
* The replica is M1 and the conducting width of M2 scaled down by 16 (four
* and six fingers of 4 um, each its own instance so that the layout can
* spread them through M1 and M2), with 16 times the DC resistance of Lm
* between them, so it sees the same VDS as M1. The 10 uA reference is
* multiplied by 10.5 into the replica. vb2 comes from its own diode on an
* rppd level shift, fed by a wide PMOS that stays in saturation at 1.08 V.

.subckt lna_bias iref en vb1 vb2 vdd vss

* enable inverter
xmpinv enb en   vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ minimum CMOS, en is static
xmninv enb en   vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum CMOS

* reference mirror, 10 uA in
* The diode and both outputs share one foot switch, so they see the same
* source and the pin rises to the reference's rail when en is low.
xmref  iref iref nrs vss sg13_lv_nmos w=8u   l=4u  ng=2      $ diode, two fingers of 4 um, long and large for matching
xmno1  npa  iref nrs vss sg13_lv_nmos w=8u   l=4u  ng=2      $ 10 uA to the replica mirror
xmno2  npb  iref nrs vss sg13_lv_nmos w=4u   l=4u            $ 5 uA to the vb2 mirror, one finger of the diode
xmsw0  nrs  en   vss vss sg13_lv_nmos w=10u  l=0.13u          $ 25 uA foot, a few mV

* replica feed, 105 uA
xmpa   npa  npa  vdd vdd sg13_lv_pmos w=8u   l=2u  ng=2      $ diode, two units of 4 um by 2 um
xmpr   nt   npa  vdd vdd sg13_lv_pmos w=84u  l=2u  ng=21     $ 21 units, 113 uA at tt, sets the core current near 1.8 mA

* replica stack
* The foot switch drops about as much as the DC resistance of Ls under M1.
xm2r_1 nt   vb2  nr2 vss sg13_lv_nmos w=4u   l=0.13u          $ M2 finger, replica of the six conducting units at 1/16
xm2r_2 nt   vb2  nr2 vss sg13_lv_nmos w=4u   l=0.13u          $ M2 finger
xm2r_3 nt   vb2  nr2 vss sg13_lv_nmos w=4u   l=0.13u          $ M2 finger
xm2r_4 nt   vb2  nr2 vss sg13_lv_nmos w=4u   l=0.13u          $ M2 finger
xm2r_5 nt   vb2  nr2 vss sg13_lv_nmos w=4u   l=0.13u          $ M2 finger
xm2r_6 nt   vb2  nr2 vss sg13_lv_nmos w=4u   l=0.13u          $ M2 finger
xrlm   nr2  nr1  vss rppd w=2u l=1.05u b=0                     $ 16 x 10.7 ohm, DC drop of Lm
xm1r_1 nr1  nt   nf  vss sg13_lv_nmos w=4u   l=0.13u          $ M1 finger, replica of M1 at 1/16, sets vb1
xm1r_2 nr1  nt   nf  vss sg13_lv_nmos w=4u   l=0.13u          $ M1 finger, four for a 3 % current spread
xm1r_3 nr1  nt   nf  vss sg13_lv_nmos w=4u   l=0.13u          $ M1 finger
xm1r_4 nr1  nt   nf  vss sg13_lv_nmos w=4u   l=0.13u          $ M1 finger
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

* vb2 branch, 40 uA
xmpb   npb  npb  vdd vdd sg13_lv_pmos w=20u  l=1u  ng=2      $ diode, wide so the source has a low VDsat
xmp2   vb2  npb  vdd vdd sg13_lv_pmos w=160u l=1u  ng=16     $ 40 uA, so that vb2's time constant on the 6.5 pF Cbyp is near 70 ns
xrls   vb2  n3   vss rppd w=0.5u l=19u b=0                     $ 10 kohm at 40 uA, the same shift, VDS of M1 above 0.3 V at ss_cold
xm3    n3   n3   vss vss sg13_lv_nmos w=8u   l=0.13u ng=2     $ diode, two fingers at 40 uA, near the density of M2

* disable pull-downs
xmpd1  vb1  enb  vss vss sg13_lv_nmos w=1u   l=0.13u          $ holds M1 off
xmpd2  vb2  enb  vss vss sg13_lv_nmos w=1u   l=0.13u          $ holds M2 off
xmpua  npa  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ holds the replica feed off
xmpub  npb  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ holds the vb2 source off

.ends lna_bias
