* ------------------------------------------------------------------------
* lna_bias.spice  wide-swing replica bias with enable
* ------------------------------------------------------------------------
* The replica is M1 and M2 scaled down by 176 (one 1 um finger each), with
* 176 times the DC resistance of Lm between them, so it sees the same VDS
* as M1. vb2 comes from its own diode on an rppd level shift.

.subckt lna_bias iref en vb1 vb2 vdd vss

* enable inverter
xmpinv enb en   vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ minimum CMOS, en is static
xmninv enb en   vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum CMOS

* reference and bias switches
* The replica is opened at its foot, where the switch has the full supply on
* its gate. The gate to vb1 is a transmission gate, because an NMOS alone is
* nearly off at 1.08 V and -20 C and then charges Cin over microseconds.
xmsw   nf   en  vss vss sg13_lv_nmos w=10u  l=0.13u          $ 1 mV at 10 uA, replica foot
xmiso  iref en  vb1 vss sg13_lv_nmos w=10u  l=0.13u          $ NMOS half of the vb1 gate
xmisop iref enb vb1 vdd sg13_lv_pmos w=10u  l=0.13u          $ PMOS half, on when the NMOS is weak

* replica stack, 10 uA
xm2r   iref vb2 nr2 vss sg13_lv_nmos w=1u   l=0.13u          $ one finger of M2
xrlm   nr2 nr1 vss rppd w=2u l=16.4u b=0                      $ 176 x 12.3 ohm, DC drop of Lm
xm1r   nr1 iref nf vss sg13_lv_nmos w=1u   l=0.13u          $ one finger of M1, sets vb1

* vb2 branch, 20 uA mirrored from the replica
xm3n   np  vb1 vss vss sg13_lv_nmos w=1u   l=0.13u          $ copy of the replica finger
xmp1   np  np  vdd vdd sg13_lv_pmos w=2u   l=0.5u           $ PMOS mirror, long for matching
xmp2   vb2 np  vdd vdd sg13_lv_pmos w=4u   l=0.5u           $ 20 uA, charges Cbyp within the wake budget
xrls   vb2 n3  vss rppd w=0.5u l=60u b=0                     $ 31 kohm at 20 uA, VDS of M1 above 0.3 V at ss_cold over mismatch
xm3    n3  n3  vss vss sg13_lv_nmos w=2u   l=0.13u ng=2        $ diode at the density of M2, two fingers at 20 uA

* disable pull-downs
xmpd1  vb1 enb  vss vss sg13_lv_nmos w=1u   l=0.13u          $ holds M1 off
xmpd2  vb2 enb  vss vss sg13_lv_nmos w=1u   l=0.13u          $ holds M2 off
xmpu   np  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ holds the PMOS mirror off

.ends lna_bias
