* ----------------------------------------------------------------------------
* core_flat.spice: small gazlna, flat extracted core, one line a PCell
* ----------------------------------------------------------------------------
* Hand-written in the form of the merged extraction: every schematic MOS is
* one line with its ng, Magic's wiring capacitors are kept, and nets are
* named as the extraction names them. X14 is written source first, as the
* merge writes a device whose source name sorts ahead of its drain. Cw1 joins
* the input to the cascode away from d1, net_9 is a floating piece of metal
* near d2, and Rfloat0 ties a floating net to ground.

.subckt lna_core lg ls d1 s2 d2 rfout iref en hg vdd vss
X1  lg xinput_g1 cap_cmim w=10u l=10u
X2  vb1 xinput_g1 vss rppd w=0.5u l=38u
X3  d1 xinput_g1 ls vss sg13_lv_nmos ad=3.1p as=3.4p pd=20u ps=22u w=16u l=0.13u ng=4 rfmode=1
X4  d1 vss cap_cmim w=5u l=5u
X5  d2 vb2 s2 vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
X13 d2 vbh s2 vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
X14 s2 vbl vdd vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
X6  s2 vss cap_cmim w=5u l=5u
X7  d2 vdd vss rppd w=4u l=8u
X8  d2 rfout cap_cmim w=20u l=20u
X9  iref iref xbias_nr vss sg13_lv_nmos w=4u l=1u
X10 xbias_nr en vss vss sg13_lv_nmos w=4u l=0.13u
X11 vb1 vb2 vss rppd w=0.5u l=10u
X12 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
X15 xstep_hgn hg vdd vdd sg13_lv_pmos w=1u l=0.13u
X16 xstep_hgn hg vss vss sg13_lv_nmos w=1u l=0.13u
X17 xstep_hgp xstep_hgn vss vss sg13_lv_nmos w=0.5u l=0.13u
X18 vb2 xstep_hgn vbh vdd sg13_lv_pmos w=60u l=0.13u ng=12
X19 vb2 xstep_hgp vbl vdd sg13_lv_pmos w=60u l=0.13u ng=12
X20 vbh xstep_hgn vss vss sg13_lv_nmos w=0.5u l=4u
Cw1 xinput_g1 s2 2e-15
Cw2 d1 d2 3e-15
Cw3 net_9 vss 1e-15
Cw4 net_9 d2 1e-15
Cw5 vb2 s2 4e-15
Cw6 vdd vss 8e-15
Cw7 vbh d2 1.5f
Rfloat0 net_12 0 1e15
.ends lna_core

.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil

.subckt gazlna rfin rfout iref en hg vdd vss
xlg   rfin lg  coil l=5n
xls   ls   vss coil l=1.75n
xlm   d1   s2  coil l=7n
xld   vdd  d2  coil l=4n
xcore lg ls d1 s2 d2 rfout iref en hg vdd vss lna_core
.ends gazlna
