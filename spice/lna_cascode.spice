* ------------------------------------------------------------------------
* lna_cascode.spice  steered common-gate cascode M2 with gate bypass
* ------------------------------------------------------------------------
* M2 is eleven equal units that share s2. The main unit always drives d2,
* the five high-gain units drive d2 in high gain only, and the five
* steering units, drains on vdd, conduct in low gain only. Six units
* conduct in either mode, so the current of M1 and the pi at s2 stay put
* while the share of the signal that reaches the tank falls to 1/6.

.subckt lna_cascode s2 d2 vb2 vbh vbl vdd vss

* main unit, gate on vb2
xm2_m  d2  vb2 s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ 1/6 of the conducting width, sets the 15.6 dB step

* high-gain units, gate on vbh
xm2_h1 d2  vbh s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ equal to the main unit, so the step is set by a count
xm2_h2 d2  vbh s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ high-gain unit
xm2_h3 d2  vbh s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ high-gain unit
xm2_h4 d2  vbh s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ high-gain unit
xm2_h5 d2  vbh s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ high-gain unit

* steering units, gate on vbl, drain on vdd
xm2_s1 vdd vbl s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ same size as a high-gain unit, so VGS of M2 holds in low gain
xm2_s2 vdd vbl s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ steering unit
xm2_s3 vdd vbl s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ steering unit
xm2_s4 vdd vbl s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ steering unit
xm2_s5 vdd vbl s2 vss sg13_lv_nmos w=64u l=0.13u ng=16 rfmode=1  $ steering unit

* interstage shunt at s2 and gate bypass
xcs2   s2  vss cap_cmim w=24u l=24u            $ 0.87 pF, second half of the pi with the eleven units' source capacitance; sets the step near 15 dB
xcbyp  vb2 vss cap_cmim w=66u l=66u            $ 6.5 pF, ten times a group's gate charge, so vb2 moves by under 10 % at an hg edge

.ends lna_cascode
