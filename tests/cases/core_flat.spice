* ----------------------------------------------------------------------------
* core_flat.spice: small gazlna, flat core with wiring capacitors
* ----------------------------------------------------------------------------
* The nets are named as the extraction names them. cw1 joins the input to
* the cascode away from d1, and net_9 is a floating piece of metal near d2.

.subckt lna_core lg ls d1 s2 d2 rfout iref en vdd vss
X1  lg xinput_g1 cap_cmim w=10u l=10u
X2  vb1 xinput_g1 vss rppd w=0.5u l=38u
X3  d1 xinput_g1 ls vss sg13_lv_nmos w=4u l=0.13u rfmode=1 m=4
X4  d1 vss cap_cmim w=5u l=5u
X5  d2 vb2 s2 vss sg13_lv_nmos w=4u l=0.13u rfmode=1 m=4
X6  s2 vss cap_cmim w=5u l=5u
X7  d2 vdd vss rppd w=4u l=8u
X8  d2 rfout cap_cmim w=20u l=20u
X9  iref iref xbias_nr vss sg13_lv_nmos w=4u l=1u m=1
X10 xbias_nr en vss vss sg13_lv_nmos w=4u l=0.13u m=1
X11 vb1 vb2 vss rppd w=0.5u l=10u
X12 vss vss vss vss sg13_lv_nmos w=4u l=0.13u m=2
Cw1 xinput_g1 s2 2e-15
Cw2 d1 d2 3e-15
Cw3 net_9 vss 1e-15
Cw4 net_9 d2 1e-15
Cw5 vb2 s2 4e-15
Cw6 vdd vss 8e-15
.ends lna_core

.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil

.subckt gazlna rfin rfout iref en vdd vss
xlg   rfin lg  coil l=5n
xls   ls   vss coil l=1.75n
xlm   d1   s2  coil l=7n
xld   vdd  d2  coil l=4n
xcore lg ls d1 s2 d2 rfout iref en vdd vss lna_core
.ends gazlna
